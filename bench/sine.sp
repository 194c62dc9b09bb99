Pentac 64-sample sine, worst code error

* INCLUDE
.include $ROOT/spice/pentac_core.spice
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc

* PARAMETERS
* 4.6875 MHz is 3 cycles in 64 samples at 100 MS/s; the small phase keeps
* samples off the peaks
.param t_first = 100n
.param amplitude = {0.5*(vrefp - vrefn)*pow(10, -0.5/20)}

* SOURCES
VIN vsrc 0 sin({0.5*(vrefp + vrefn)} {amplitude} 4.6875meg {t_first - 10n} 0 7)
VEN en_src 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

.tran 100p 790n
.save v(vin) v(vsrc) v(xcore.ck) v(en) v(d0) v(d1) v(d2) v(d3) v(d4)
+ i(vdda_src) i(vddd_src) i(vrefp_src) i(vrefn_src)
+ v(xcore.xcmp1.hin) v(xcore.xcmp2.hin) v(xcore.xcmp3.hin) v(xcore.xcmp4.hin) v(xcore.xcmp5.hin) v(xcore.xcmp6.hin) v(xcore.xcmp7.hin) v(xcore.xcmp8.hin) v(xcore.xcmp9.hin) v(xcore.xcmp10.hin) v(xcore.xcmp11.hin) v(xcore.xcmp12.hin) v(xcore.xcmp13.hin) v(xcore.xcmp14.hin) v(xcore.xcmp15.hin) v(xcore.xcmp16.hin) v(xcore.xcmp17.hin) v(xcore.xcmp18.hin) v(xcore.xcmp19.hin) v(xcore.xcmp20.hin) v(xcore.xcmp21.hin) v(xcore.xcmp22.hin) v(xcore.xcmp23.hin) v(xcore.xcmp24.hin) v(xcore.xcmp25.hin) v(xcore.xcmp26.hin) v(xcore.xcmp27.hin) v(xcore.xcmp28.hin) v(xcore.xcmp29.hin) v(xcore.xcmp30.hin) v(xcore.xcmp31.hin)

.control
set num_threads=1
run
let ck = v(xcore.ck)
let hin1 = v(xcore.xcmp1.hin)
let hin2 = v(xcore.xcmp2.hin)
let hin3 = v(xcore.xcmp3.hin)
let hin4 = v(xcore.xcmp4.hin)
let hin5 = v(xcore.xcmp5.hin)
let hin6 = v(xcore.xcmp6.hin)
let hin7 = v(xcore.xcmp7.hin)
let hin8 = v(xcore.xcmp8.hin)
let hin9 = v(xcore.xcmp9.hin)
let hin10 = v(xcore.xcmp10.hin)
let hin11 = v(xcore.xcmp11.hin)
let hin12 = v(xcore.xcmp12.hin)
let hin13 = v(xcore.xcmp13.hin)
let hin14 = v(xcore.xcmp14.hin)
let hin15 = v(xcore.xcmp15.hin)
let hin16 = v(xcore.xcmp16.hin)
let hin17 = v(xcore.xcmp17.hin)
let hin18 = v(xcore.xcmp18.hin)
let hin19 = v(xcore.xcmp19.hin)
let hin20 = v(xcore.xcmp20.hin)
let hin21 = v(xcore.xcmp21.hin)
let hin22 = v(xcore.xcmp22.hin)
let hin23 = v(xcore.xcmp23.hin)
let hin24 = v(xcore.xcmp24.hin)
let hin25 = v(xcore.xcmp25.hin)
let hin26 = v(xcore.xcmp26.hin)
let hin27 = v(xcore.xcmp27.hin)
let hin28 = v(xcore.xcmp28.hin)
let hin29 = v(xcore.xcmp29.hin)
let hin30 = v(xcore.xcmp30.hin)
let hin31 = v(xcore.xcmp31.hin)
let i_vdda = -i(vdda_src)
let i_vddd = -i(vddd_src)
let i_vrefp = -i(vrefp_src)
let i_vrefn = -i(vrefn_src)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sine.txt vin vsrc ck hin1 hin2 hin3 hin4 hin5 hin6 hin7 hin8 hin9 hin10 hin11 hin12 hin13 hin14 hin15 hin16 hin17 hin18 hin19 hin20 hin21 hin22 hin23 hin24 hin25 hin26 hin27 hin28 hin29 hin30 hin31 en d0 d1 d2 d3 d4 i_vdda i_vddd i_vrefp i_vrefn
.endc
.end
