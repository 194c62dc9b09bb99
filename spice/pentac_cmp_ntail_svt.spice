.subckt pentac_cmp_ntail_svt VIN VREF CK SMP SMPB Q QB VDDA VSSA wsn=0.42 wsp=2.3 wpair=12 lpair=0.6 wcross=24 lcross=0.15 wtail=6

* SAMPLING SWITCHES
* As in the lvt comparator, with the PMOS half carrying the current at these taps.
* Defaults are the tap-31 sizes.
XSWIN VIN SMP HIN VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWIP VIN SMPB HIN VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XSWRN VREF SMP HREF VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWRP VREF SMPB HREF VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}

* HOLD CAPACITORS
XCHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LATCHES
XSA HIN HREF CK OUTP OUTM DM DP VDDA VSSA pentac_sa_ntail_svt wpair={wpair} lpair={lpair} wcross={wcross} lcross={lcross} wtail={wtail}
XSR OUTM OUTP Q QB VDDA VSSA pentac_sr_nand

* ESTIMATED WIRE LOAD
* From the extraction of the drawn comparators of this tail, as MIM squares at 2 fF/um2:
* 7.6 fF from each latch output and 9.6 fF from DM and DP to the rails and the
* other nets, 5.3 fF between OUTM and OUTP, 3.6 fF from each drain node to the output on
* its side and 1.2 fF to the other, 3.7 fF between DM and DP, and 27 fF on each hold
XCWM OUTM VSSA sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95
XCWP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95
XCWDM DM VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCWDP DP VSSA sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19
XCWOUT OUTM OUTP sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63
XCWDOM DM OUTM sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34
XCWDOP DP OUTP sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34
XCWDMP DM OUTP sky130_fd_pr__cap_mim_m3_1 w=0.775 l=0.775
XCWDPM DP OUTM sky130_fd_pr__cap_mim_m3_1 w=0.775 l=0.775
XCWDD DM DP sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
XCWHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67
XCWHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67
.ends
