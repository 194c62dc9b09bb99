.subckt pentac_sa_ntail_svt INP INN CK OUTP OUTM DM DP VDD VSS wpair=12 lpair=0.6 wcross=24 lcross=0.15 wtail=6
* INPUT PAIR
* Standard Vt from tap 19 (1.03 V) up, where the gate leaves an lvt pair most of the supply as
* overdrive and an integration gain of 1 to 2. nfet_01v8 keeps a lower overdrive and a higher
* gm/Id there, so the cross-coupled pair's mismatch and the drawn couplings reach the input
* divided down. The core grades W/L at 7.2 um2 a device (spice/sizes.py); defaults are the
* tap-31 sizes, 12/0.6.
XM1 DM INP TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}

* TAIL
* saturated at these taps, its width sets the integration time
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}

* CROSS-COUPLED PAIRS
XM3 OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8 w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM4 OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8 w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM5 OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
XM7 OUTM CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 DM CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 DP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EQUALISERS
* Both node pairs are shorted in reset, so no decision leaves a trace on the next.
XM11 OUTM CK OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 DM CK DP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
