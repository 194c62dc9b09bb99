.subckt pentac_sa_ptail INP INN CKB OUTP OUTM VDD VSS
* INPUT PAIR
* 12 um2 a device gives 3.1 mV sigma (10.89 mV.um), 4.4 mV for the pair. W/L of 48 gives the
* current needed at tap 12.
XM1 DM INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 DP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* TAIL
* triode switch at tap 12, saturated near tap 1
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED PAIRS
* At tap 1 the pair is in deep triode during evaluation, so M3 and M4 decide: about 3.7 times their
* mismatch reaches the input there, against 0.5 at tap 12.
XM3 OUTM OUTP DM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 OUTP OUTM DP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DISCHARGE
XM7 OUTM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OUTP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 DM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
