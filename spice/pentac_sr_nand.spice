.subckt pentac_sr_nand SB RB Q QB VDD VSS
* The input-gated NMOS sits at the rail end of each stack. Its source and drain stay near VSS in
* both states, so the load on the latch output does not depend on the last decision (no hysteresis).
* The input PMOS drives Q directly, so it is kept small and short. High Vt makes it weak while its
* gate is still in the latch outputs' common-mode dip and strong once the input has fallen, and the
* wide NMOS stacks hold Q low until then. Q sets once its input is under 0.57 V at ss, 1.62 V,
* -20 C (0.70 V at tt, 0.74 V at ff, 1.98 V, 85 C, slow ramp with the other input high). The
* feedback PMOS is strong, to finish the set quickly.

* Q SIDE
XMP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 NQ SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 Q QB NQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* QB SIDE
XMP3 QB RB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 NQB RB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 QB Q NQB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
