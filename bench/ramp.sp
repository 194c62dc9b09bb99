Pentac 128-cycle ramp, codes, DNL and power by block

* INCLUDE
* The core comes lifted out of its subcircuits, with ammeters from .probe on the
* supply pins of its blocks (spice/gen_core.py).
.include $ROOT/bench/ramp_core.inc
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc

* PARAMETERS
* First sample on the CLK edge at 100 ns; the ramp rises 1/4 LSB a sample,
* offset by 1/8 LSB so that no sample sits on a tap
.param lsb = {(vrefp - vrefn)/32}
.param t_first = 100n
.param period = 10n

* SOURCES
VIN vsrc 0 pwl(0 {vrefn - 0.375*lsb} {t_first - 2*period} {vrefn - 0.375*lsb}
+ {t_first + 130*period} {vrefn + (130/4 + 0.125)*lsb})
VEN en_src 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

.tran 100p 1410n
.save v(vin) v(vsrc) v(xcore.ck) v(en) v(d0) v(d1) v(d2) v(d3) v(d4)
+ i(vdda_src) i(vddd_src) i(vrefp_src) i(vrefn_src)

.control
set num_threads=1
set xtrtol=7
run
let ck = v(xcore.ck)
let i_vdda = -i(vdda_src)
let i_vddd = -i(vddd_src)
let i_vrefp = -i(vrefp_src)
let i_vrefn = -i(vrefn_src)

* VDDA BY BLOCK
* Each comparator's share is its latch and the wells of its two PMOS switches.
let i_clkgen = i(xcore.xclock:vdda)
set blocks = ( i_clkgen )
let tap = 1
while tap <= 31
  set k = "$&tap"
  let i_cmp$k = i(xcore.xcmp{$k}.xsa:vdd) + i(xcore.xcmp{$k}.xswip:b) + i(xcore.xcmp{$k}.xswrp:b)
  let i_sr$k = i(xcore.xcmp{$k}.xsr:vdd)
  set blocks = ( $blocks i_cmp$k i_sr$k )
  let tap = tap + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ramp.txt vin vsrc ck en d0 d1 d2 d3 d4 i_vdda i_vddd i_vrefp i_vrefn $blocks
.endc
.end
