.subckt pentac_sa_ptail_svt INP INN CKB OUTP OUTM DM DP VDD VSS wpair=24 lpair=0.5 wcross=6 lcross=0.35 wtail=8
* INPUT PAIR
* Standard Vt at taps 1 and 2, where a 0.24 V or 0.29 V gate leaves an lvt pair most of the
* supply as overdrive and an integration gain of 1 to 2. pfet_01v8 runs there at about 0.1 V
* to 0.2 V of overdrive (ss, 1.62 V, -20 C) with a higher gm/Id, so the latch devices' mismatch
* and the drawn couplings are divided down before regeneration. Further in, the decision at
* 2 mV takes over 2.5 ns at ss_cold. 24/0.5 keeps the lvt pair's 12 um2 a device.
XM1 DM INP TAIL VDD sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
XM2 DP INN TAIL VDD sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}

* TAIL
* Saturated at these taps. High Vt turns it on late in the CKB edge, after M9 and M10 have
* mostly let go of DM and DP.
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wtail} l=0.15 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58}

* CROSS-COUPLED PAIRS
* M3 and M4 stay lvt, so they conduct once DM and DP pass about 0.7 V while the pair integrates.
XM3 OUTM OUTP DM VDD sky130_fd_pr__pfet_01v8_lvt w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM4 OUTP OUTM DP VDD sky130_fd_pr__pfet_01v8_lvt w={wcross} l={lcross} ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58}
XM5 OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DISCHARGE
XM7 OUTM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OUTP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 DM CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
