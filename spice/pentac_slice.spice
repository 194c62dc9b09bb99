.subckt pentac_slice VIN CK CKB SMP SMPB TAP11 TAP12 TAP13 Q12 QB12 Q13 QB13 VDDA VSSA

* LADDER UNITS
* Two 5.73/2.0 res_high_po in parallel, the ladder's 94 ohm unit
XR12A TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=2.0
XR12B TAP11 TAP12 VSSA sky130_fd_pr__res_high_po w=5.73 l=2.0
XR13A TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=2.0
XR13B TAP12 TAP13 VSSA sky130_fd_pr__res_high_po w=5.73 l=2.0

* TAP DECOUPLING
* One 1 pF square a tap, as in the ladder
XC12 TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XC13 TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* COMPARATORS
* The core's sizes at taps 12 and 13
XCMP12 VIN TAP12 CKB SMP SMPB Q12 QB12 VDDA VSSA pentac_cmp_ptail wsn=2.8 wsp=0.42 wpair=24 lpair=0.5
XCMP13 VIN TAP13 CK SMP SMPB Q13 QB13 VDDA VSSA pentac_cmp_ntail wsn=5.2 wsp=2

* WIRE ESTIMATES
* Same per-comparator shares as the core, as MIM squares at 2 fF/um2, removed
* once the slice is drawn
XCWVIN VIN VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWTAP12 TAP12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWTAP13 TAP13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCWCK CK VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWCKB CKB VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWSMP SMP VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWSMPB SMPB VSSA sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCWQ12 Q12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQB12 QB12 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQ13 Q13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWQB13 QB13 VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends pentac_slice
