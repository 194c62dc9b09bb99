.subckt pentac_cmp_ptail VIN VREF CKB Q QB VDDA VSSA wpair=24 lpair=0.5
XSA VIN VREF CKB OUTP OUTM VDDA VSSA pentac_sa_ptail wpair={wpair} lpair={lpair}
XSR OUTP OUTM Q QB VDDA VSSA pentac_sr_nor

* ESTIMATED WIRE LOAD
XCWM OUTM VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
