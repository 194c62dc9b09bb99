Pentac wake-up from dark with a DC input at three-quarter scale

* INCLUDE
.include $ROOT/spice/pentac_core.spice
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc
.include $ROOT/bench/core.inc

* PARAMETERS
* The converter reads 0.2 V and then 1.6 V, goes dark for 1 us, and wakes
* with VIN on tap 24. The dark time lets the 9.9 kohm ladder float up to VREFP,
* as it does between pulse lines; a shorter one starts the wake-up from taps that
* have not floated all the way, which reads early. EN rises 2.5 ns into a CLK
* high phase (en_phase 0) or a low phase (en_phase 1). The run ends 430 ns after EN.
.param en_phase = 0
.param phase = {en_phase}
.param t_wake = {1112.5n + 5n*phase}
.param v_wake = {vrefn + 0.75*(vrefp - vrefn)}

* SOURCES
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
VIN vsrc 0 pwl(0 {vrefn} 50n {vrefn} 50.2n {vrefp} 150n {vrefp} 150.2n {v_wake})
VEN en_src 0 pwl(0 {vdd} 110n {vdd} 110.1n 0 {t_wake} 0 {t_wake + 0.1n} {vdd})

* A 0.5 ns step limit in place of 100 ps gave the same wake-up time at ss_cold (134.08 ns)
* in 30 % less time, most of it in the dark part of the run.
.tran 100p {t_wake + 430n} 0 0.5n
.save v(en) v(xcore.ck) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
set num_threads=1
set xtrtol=7
run
let ck = v(xcore.ck)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt en ck d0 d1 d2 d3 d4
.endc
.end
