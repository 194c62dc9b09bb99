.subckt pentac_cmp_ptail VIN VREF CKB SMP SMPB Q QB VDDA VSSA wsn=2.8 wsp=0.42 wpair=24 lpair=0.5 wcross=6 lcross=0.35 wtail=4

* SAMPLING SWITCHES
* As in the NMOS-tail comparator. At these taps (0.24 V to 0.73 V) the NMOS half carries
* the current and the PMOS half is kept at minimum. Defaults are the tap-12 sizes.
XSWIN VIN SMP HIN VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWIP VIN SMPB HIN VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XSWRN VREF SMP HREF VSSA sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.15 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSWRP VREF SMPB HREF VDDA sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}

* HOLD CAPACITORS
XCHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LATCHES
XSA HIN HREF CKB OUTP OUTM DM DP VDDA VSSA pentac_sa_ptail wpair={wpair} lpair={lpair} wcross={wcross} lcross={lcross} wtail={wtail}
XSR OUTP OUTM Q QB VDDA VSSA pentac_sr_nor

* ESTIMATED WIRE LOAD
* From the extraction of the drawn slice: about 14 fF on each latch output, 28 fF on each hold
* node and 8 fF on DM and DP to ground, with 3 fF between OUTM and OUTP and 2.7 fF from each
* output to the drain node on its side, as MIM squares at 2 fF/um2
XCWM OUTM VSSA sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XCWP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XCWDM DM VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCWDP DP VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCWOUT OUTM OUTP sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWDOM DM OUTM sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XCWDOP DP OUTP sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XCWHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
XCWHREF HREF VSSA sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
.ends
