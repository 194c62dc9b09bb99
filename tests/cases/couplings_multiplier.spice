.subckt latch OUTM OUTP VSS
C0 OUTM VSS 1f m=2
C1 OUTP VSS 2f
.ends latch
