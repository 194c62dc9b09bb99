Pentac kickback on the taps and on VIN

* INCLUDE
.include $ROOT/spice/pentac_core.spice
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc
.include $ROOT/bench/core.inc

* PARAMETERS
.param lsb = {(vrefp - vrefn)/32}

* SOURCES
* VIN steps through taps 1, 12, 13 and 31, eight cycles on each
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
VEN en_src 0 {vdd}
VIN vsrc 0 pwl(0 {vrefn + lsb} 97n {vrefn + lsb} 97.2n {vrefn + 12*lsb}
+ 177n {vrefn + 12*lsb} 177.2n {vrefn + 13*lsb} 257n {vrefn + 13*lsb} 257.2n {vrefn + 31*lsb})

.tran 20p 340n
.save v(vin) v(vsrc) v(xcore.ck) v(xcore.tap1) v(xcore.tap12) v(xcore.tap13) v(xcore.tap31)
+ v(xcore.xcmp1.hin) v(xcore.xcmp1.href) v(xcore.xcmp12.hin) v(xcore.xcmp12.href) v(xcore.xcmp13.hin) v(xcore.xcmp13.href) v(xcore.xcmp31.hin) v(xcore.xcmp31.href)

.control
set num_threads=1
set xtrtol=7
run
let ck = v(xcore.ck)
let tap1 = v(xcore.tap1)
let tap12 = v(xcore.tap12)
let tap13 = v(xcore.tap13)
let tap31 = v(xcore.tap31)
let hin1 = v(xcore.xcmp1.hin)
let href1 = v(xcore.xcmp1.href)
let hin12 = v(xcore.xcmp12.hin)
let href12 = v(xcore.xcmp12.href)
let hin13 = v(xcore.xcmp13.hin)
let href13 = v(xcore.xcmp13.href)
let hin31 = v(xcore.xcmp31.hin)
let href31 = v(xcore.xcmp31.href)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata kickback.txt ck vin vsrc tap1 tap12 tap13 tap31 hin1 href1 hin12 href12 hin13 href13 hin31 href31
.endc
.end
