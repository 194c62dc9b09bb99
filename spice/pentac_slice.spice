.subckt pentac_slice VIN CK CKB SMP SMPB TAP11 TAP12 TAP13 Q12 QB12 Q13 QB13 VDDA VSSA

* LADDER UNITS
* Two 5.73/2.8 res_high_po in parallel, the ladder's 139 ohm unit
XR12A TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=3.6
XR12B TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=3.6
XR13A TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=3.6
XR13B TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=3.6

* TAP DECOUPLING
* One 1 pF square a tap, as in the ladder
XC12 TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC13 TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* COMPARATORS
* The front end, latch and SR latch of pentac_cmp_ptail and pentac_cmp_ntail at the core's
* tap 12 and tap 13 sizes, placed here directly because those wrappers carry estimated
* wire loads that the drawn slice replaces with its extracted wiring.
XSW12IN VIN SMP HIN12 VSSA sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XSW12IP VIN SMPB HIN12 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW12RN TAP12 SMP HREF12 VSSA sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XSW12RP TAP12 SMPB HREF12 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH12IN HIN12 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCH12REF HREF12 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSA12 HIN12 HREF12 CKB OUTP12 OUTM12 VDDA VSSA pentac_sa_ptail wpair=24 lpair=0.5
XSR12 OUTP12 OUTM12 Q12 QB12 VDDA VSSA pentac_sr_nor

XSW13IN VIN SMP HIN13 VSSA sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XSW13IP VIN SMPB HIN13 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW13RN TAP13 SMP HREF13 VSSA sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XSW13RP TAP13 SMPB HREF13 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH13IN HIN13 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCH13REF HREF13 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSA13 HIN13 HREF13 CK OUTP13 OUTM13 VDDA VSSA pentac_sa_ntail
XSR13 OUTM13 OUTP13 Q13 QB13 VDDA VSSA pentac_sr_nand
.ends pentac_slice
