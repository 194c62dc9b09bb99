.subckt pentac_sa_ntail INP INN CK OUTP OUTM DM DP VDD VSS wpair=24 lpair=0.3 wcross=8 lcross=0.15 wtail=3
* INPUT PAIR
* 7.2 um2 a device gives 2.0 mV sigma (5.456 mV.um), 2.9 mV for the pair. The core grades W/L with
* the tap (spice/sizes.py): short and wide near tap 13 for current at little overdrive, long near
* tap 31 to keep the integration gain. Defaults are the tap-13 sizes.
XM1 DM INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}

* TAIL
* triode switch at tap 13, saturated near tap 31
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}

* CROSS-COUPLED PAIRS
* At tap 31 about 0.9 of the M3-M4 mismatch reaches the input, and the kit scales nfet_01v8
* mismatch up for small devices (about 3.1 mV at 16/0.15), so M3-M4 grow with the tap.
* M5-M6 end the common-mode dip early, and almost none of their mismatch reaches the input.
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
* The precharge devices alone leave OUTM and OUTP about 8 mV apart at the next edge, and the
* pair's low gain at tap 31 passes that to the input as 7.6 mV of hysteresis. Shorting both
* node pairs in reset removes the last decision's trace.
XM11 OUTM CK OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 DM CK DP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
