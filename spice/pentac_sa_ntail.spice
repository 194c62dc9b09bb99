.subckt pentac_sa_ntail INP INN CK OUTP OUTM VDD VSS
* INPUT PAIR
* 7.2 um2 a device gives 2.0 mV sigma (5.456 mV.um), 2.9 mV for the pair. That leaves room for the
* cross-coupled pair's share at tap 31. W/L of 20 gives the current that tap 13 needs to decide
* in time with drawn wiring on OUTM, OUTP, DM and DP (8.5/0.85 was 0.66 ns slower at ss, -20 C).
XM1 DM INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAIL
* triode switch at tap 13, saturated near tap 31
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CROSS-COUPLED PAIRS
* At tap 31 about 0.9 of the M3-M4 mismatch reaches the input, and short L keeps it there. The kit
* scales nfet_01v8 mismatch up for small devices, to about 3.1 mV at 16/0.15.
* M5-M6 end the common-mode dip early, and almost none of their mismatch reaches the input.
XM3 OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5 OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
XM7 OUTM CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 DM CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 DP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
