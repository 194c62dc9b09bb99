.subckt pentac_sa_ptail INP INN CKB OUTP OUTM DM DP VDD VSS wpair=24 lpair=0.5 wcross=6 lcross=0.35 wtail=4
* INPUT PAIR
* 12 um2 a device at every tap gives 3.1 mV sigma (10.89 mV.um), 4.4 mV for the pair. The core
* grades W/L with the tap: a short, wide pair gives the current needed near tap 12, and a long pair
* keeps its gain near tap 1, where the overdrive is large (spice/sizes.py). Defaults are the tap-12 sizes.
XM1 DM INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
XM2 DP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}

* TAIL
* Triode switch at tap 12, saturated near tap 1, where the core widens it. High Vt turns it on later in the CKB edge, after
* M9 and M10 have mostly let go of DM and DP, so less of their mismatch is integrated.
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wtail} l=0.15 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}

* CROSS-COUPLED PAIRS
* M3 and M4 are lvt so that they conduct once DM and DP pass about 0.7 V, while the input pair
* still integrates at tap 1. Standard Vt (1.14 V at ss, -20 C) let the latch decide on its own.
* 6/0.35 loads OUTM and OUTP less than 8/0.5 and speeds tap 1 by 0.4 ns with drawn wiring.
XM3 OUTM OUTP DM VDD sky130_fd_pr__pfet_01v8_lvt w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM4 OUTP OUTM DP VDD sky130_fd_pr__pfet_01v8_lvt w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM5 OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DISCHARGE
XM7 OUTM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OUTP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M9 and M10 still hold DM and DP while the tail turns on, so their threshold mismatch reaches the
* input at tap 1 (about 5 mV at 0.42/0.15, where the kit puts 55 mV on each device). 1/0.5 has 7 mV.
XM9 DM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
