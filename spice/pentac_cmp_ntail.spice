.subckt pentac_cmp_ntail VIN VREF CK Q QB VDDA VSSA
XSA VIN VREF CK OUTP OUTM VDDA VSSA pentac_sa_ntail
XSR OUTM OUTP Q QB VDDA VSSA pentac_sr_nand

* ESTIMATED WIRE LOAD
XCWM OUTM VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
