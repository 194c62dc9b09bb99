.subckt pentac_cmp_ptail_svt VIN VREF CKB SMP SMPB Q QB VDDA VSSA wsn=0.44 wsp=0.42 wpair=24 lpair=0.5 wcross=6 lcross=0.35 wtail=8

* SAMPLING SWITCHES
* As in the lvt comparator, with the NMOS half carrying the current at these taps.
* Defaults are the tap-1 sizes.
XSWIN VIN SMP HIN VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWIP VIN SMPB HIN VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XSWRN VREF SMP HREF VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWRP VREF SMPB HREF VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}

* HOLD CAPACITORS
XCHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LATCHES
XSA HIN HREF CKB OUTP OUTM DM DP VDDA VSSA pentac_sa_ptail_svt wpair={wpair} lpair={lpair} wcross={wcross} lcross={lcross} wtail={wtail}
XSR OUTP OUTM Q QB VDDA VSSA pentac_sr_nor

* ESTIMATED WIRE LOAD
* From the extraction of the drawn comparators of this tail, as MIM squares at 2 fF/um2:
* 7.7 fF from each latch output and 7.9 fF from DM and DP to the rails and the
* other nets, 4.6 fF between OUTM and OUTP, 1.75 fF from each drain node to the output on
* its side and 0.95 fF to the other, 2 fF between DM and DP, and 27.5 fF on each hold
XCWM OUTM VSSA sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
XCWP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
XCWDM DM VSSA sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
XCWDP DP VSSA sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
XCWOUT OUTM OUTP sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52
XCWDOM DM OUTM sky130_fd_pr__cap_mim_m3_1 w=0.935 l=0.935
XCWDOP DP OUTP sky130_fd_pr__cap_mim_m3_1 w=0.935 l=0.935
XCWDMP DM OUTP sky130_fd_pr__cap_mim_m3_1 w=0.689 l=0.689
XCWDPM DP OUTM sky130_fd_pr__cap_mim_m3_1 w=0.689 l=0.689
XCWDD DM DP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71
XCWHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71
.ends
