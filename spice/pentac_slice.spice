.subckt pentac_slice VIN CK CKB TAP11 TAP12 TAP13 Q12 QB12 Q13 QB13 VDDA VSSA

* LADDER UNITS
* Two 5.73/1.0 res_high_po in parallel, the ladder's 65 ohm unit
XR12A TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=1.0
XR12B TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=1.0
XR13A TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=1.0
XR13B TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=1.0

* TAP DECOUPLING
* 5 pF on the PMOS-tail tap, 2 pF on the NMOS-tail tap, in 1 pF squares
XC12A TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC12B TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC12C TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC12D TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC12E TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC13A TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC13B TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* COMPARATORS
* The latches and SR latches are placed here directly, not through pentac_cmp_ptail and
* pentac_cmp_ntail, because those wrappers carry estimated wire loads that the drawn
* slice replaces with its extracted wiring.
XSA12 VIN TAP12 CKB OUTP12 OUTM12 VDDA VSSA pentac_sa_ptail
XSR12 OUTP12 OUTM12 Q12 QB12 VDDA VSSA pentac_sr_nor
XSA13 VIN TAP13 CK OUTP13 OUTM13 VDDA VSSA pentac_sa_ntail
XSR13 OUTM13 OUTP13 Q13 QB13 VDDA VSSA pentac_sr_nand
.ends pentac_slice
