.subckt latch OUTM OUTP VDD VSS
X0 OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends latch
