.subckt latch OUTM OUTP VSS
C0 OUTM OUTP 1.2f
C1 OUTM VSS 1.5x
C2 OUTP VSS 1.5f
.ends latch
