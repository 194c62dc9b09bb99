.subckt pentac_clkgen CLK EN CK CKB CKD ENA SMP SMPB VDDA VSSA

* ENABLE LATCH
* A set-reset latch in place of a kit latch, because the kit latch's clock inverters
* toggle with CLK while dark. The set path conducts only while CLK is low, so EN rising
* in a high phase waits for the next full pulse. EN low clears it at once, so CK parks
* low even with CLK stopped high. Only the high state has a keeper, because an hvt set
* path loses to a pull-down keeper at ss_cold. The low state floats for at most the rest
* of one high phase after EN rises.
XMNEB en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPEB en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMPS1 set_mid CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; CLK at the rail end, so the middle node stays charged while dark
XMPS2 enabled en_b set_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR enabled en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

XMNH1 enabled_b enabled VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH1 enabled_b enabled VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH2 enabled enabled_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; long keeper, so the reset path overpowers it

* CLOCK GATE
* The kit NAND has its B input at the ground end, so its inner node holds still while dark.
XGATE CLK enabled VSSA VSSA VDDA VDDA gate_n sky130_fd_sc_hd__nand2_1
XMN0 gate gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 gate gate_n VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLING DELAY
* Three long inverters and a driver hold CK back behind gate, so the sampling switches
* open at least 150 ps before the tails fire at ff_hot. An even count keeps the duty cycle.
XMND1 late1 gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 late1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 late2 late1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 late2 late1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 late3 late2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 late3 late2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND4 late late3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; drives the split
XMPD4 late late3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SPLIT
* One branch inverts, the other passes through an always-on transmission gate of about
* the same delay. Weak cross-coupled inverters pull the two crossings together.
XMN1 phase_ck late VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 phase_ck late VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

XMNT late VDDA phase_ckb VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPT late VSSA phase_ckb VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; hvt like the CK pull-up, which it races on the rising edge

XMNK1 phase_ckb phase_ck VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK1 phase_ckb phase_ck VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 phase_ck phase_ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK2 phase_ck phase_ckb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DRIVERS
* Pull-ups that are off while dark are hvt, because a standard PMOS leaks about 44 nA/um
* at ff_hot.
XMNCK CK phase_ck VSSA VSSA sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     ; 19 NMOS tails, their precharge gates and wire
XMPCK CK phase_ck VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

XMNCKB CKB phase_ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58     ; 12 PMOS tails, their discharge gates and wire
XMPCKB CKB phase_ckb VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58

* CKD is taken from the CK phase with a lighter load per width than CK, so the encoder
* registers sample the old code before CK launches the next.
XMNCKD CKD phase_ck VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; ten flip-flop clock pins and wire
XMPCKD CKD phase_ck VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SAMPLING SWITCH DRIVERS
* The switches open on gate, ahead of the delay, and close only once CK has fallen, so
* they stay open for the whole evaluation.
XMNO1 open_n gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNO2 open_n CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPO1 open_mid gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPO2 open_n CK open_mid VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; CK last, nearest the output, because it arrives last on the return

XMNSB SMPB open_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 62 PMOS switch gates (230 fF) and wire
XMPSB SMPB open_n VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

XMNO3 open open_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPO3 open open_n VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS SMP open VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; 62 NMOS switch gates (110 fF) and wire
XMPS SMP open VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ENABLE BUFFER
XENA EN VSSA VSSA VDDA VDDA ENA sky130_fd_sc_hd__buf_4

.ends pentac_clkgen
