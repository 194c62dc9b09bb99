input-referred latch noise of the extracted slice at the start of evaluation
@HEADER@
@NETLIST@

* METHOD
* The tails are on and the pairs' gates are held at their taps by sources on the hold
* nodes, while 0 V sources keep the latch outputs at their reset level, so the operating
* point is the latch just after the clock edge and the output current difference is what
* the integration collects. .noise refers that current's noise to the gate source, and
* the script integrates it under the window of the integration time.

* SUPPLIES AND CLOCKS
VDDA vdda 0 {vdd}
.param lsb={(vrefp-vrefn)/32}
VT11 tap11 0 {vrefn+11*lsb}
VT13 tap13 0 {vrefn+13*lsb}
VCK ck 0 {vdd}
VCKB ckb 0 0
VSMP smp 0 0
VSMPB smpb 0 {vdd}
VIN vin 0 {vrefn+12.5*lsb}

* SLICE AND LOAD
XSLICE vin ck ckb smp smpb tap11 tap12 tap13 q12 qb12 q13 qb13 vdda 0 pentac_slice
XB1 q12 0 0 vdda vdda q12buf sky130_fd_sc_hd__buf_2
XB2 qb12 0 0 vdda vdda qb12buf sky130_fd_sc_hd__buf_2
XB3 q13 0 0 vdda vdda q13buf sky130_fd_sc_hd__buf_2
XB4 qb13 0 0 vdda vdda qb13buf sky130_fd_sc_hd__buf_2

* HELD INPUTS
* The tap-12 comparator's gates at tap 12, the tap-13 comparator's at tap 13
VHIN12 xslice.hin12 0 dc {vrefn+12*lsb} ac 1
VHREF12 xslice.href12 0 {vrefn+12*lsb}
VHIN13 xslice.hin13 0 dc {vrefn+13*lsb} ac 1
VHREF13 xslice.href13 0 {vrefn+13*lsb}

* OUTPUTS AT THEIR RESET LEVEL
* PMOS-tail outputs rest low, NMOS-tail outputs high
VOP12 xslice.outp12 0 0
VOM12 xslice.outm12 0 0
VOP13 xslice.outp13 0 {vdd}
VOM13 xslice.outm13 0 {vdd}
BDIFF12 diff12 0 v=i(VOP12)-i(VOM12)
BDIFF13 diff13 0 v=i(VOP13)-i(VOM13)

.control
set num_threads=1
option sparse
op
let plus12 = i(VOP12)
let minus12 = i(VOM12)
let plus13 = i(VOP13)
let minus13 = i(VOM13)
let tail12 = v(xslice.xsa12_tail)
let tail13 = v(xslice.xsa13_tail)
echo "current 12 $&plus12 $&minus12 $&tail12"
echo "current 13 $&plus13 $&minus13 $&tail13"
set wr_singlescale
set wr_vecnames
noise v(diff12) VHIN12 dec 20 1k 100G
setplot noise1
wrdata noise12.txt inoise_spectrum onoise_spectrum
noise v(diff13) VHIN13 dec 20 1k 100G
setplot noise3
wrdata noise13.txt inoise_spectrum onoise_spectrum
.endc
.end
