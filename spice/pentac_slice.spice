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
XCMP12 VIN TAP12 CKB Q12 QB12 VDDA VSSA pentac_cmp_ptail
XCMP13 VIN TAP13 CK Q13 QB13 VDDA VSSA pentac_cmp_ntail

* WIRE ESTIMATES
* Same per-comparator shares as the core, as MIM squares at 2 fF/um2, removed
* once the slice is drawn
XCWVIN VIN VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWTAP12 TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWTAP13 TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWCK CK VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWCKB CKB VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWQ12 Q12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQB12 QB12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQ13 Q13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQB13 QB13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends pentac_slice
