.subckt pentac_sr_nor S R Q QB VDD VSS
* The input-gated PMOS sits at the rail end of each stack. Its source and drain stay near VDD in
* both states, so the load on the latch output does not depend on the last decision (no hysteresis).
* The input NMOS drives QB directly, so it is kept small and short, and the wide PMOS stacks hold
* QB high while the latch outputs rise together. QB falls once its input is over 0.79 V at ss,
* 1.62 V, -20 C (0.90 V at tt, 1.03 V at ff, 1.98 V, 85 C, slow ramp with the other input low),
* above the outputs' common-mode rise, and the wide stack then pulls Q up through the thermometer
* buffer and wire. The feedback NMOS is strong, to finish the set quickly.

* QB SIDE
XMP1 PQB S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 QB Q PQB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q SIDE
XMP3 PQ R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 Q QB PQ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMN4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
