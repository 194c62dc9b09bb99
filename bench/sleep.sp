Pentac powered-down current, CLK running and then stopped high

* INCLUDE
.include $ROOT/spice/pentac_core.spice
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc
.include $ROOT/bench/core.inc

* SOURCES
* The dark state is reached by converting mid-scale for 60 ns. CLK runs for
* 160 periods and then stays high, the case in which EN must still hold
* every latch in reset. The 9.9 kohm ladder floats up to VREFP with a time
* constant near 125 ns at ff_hot, so the averages start 1.1 us after EN falls.
VCLK clk_src 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n 160)
VIN vsrc 0 {0.5*(vrefp + vrefn)}
VEN en_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

* CLOCK GENERATOR SHARE
* A second clock generator on its own supply, driven by the same CLK and EN and
* loaded like the one in the core, gives the generator's share in the same run.
* Its loads sit on a bench rail of their own, so their leakage stays out of it.
VGEN_SRC vgen 0 {vdd}
VLOAD_SRC vload 0 {vdd}
VHELD held 0 {0.5*(vrefp + vrefn)}
XGENCOPY clk en ck_copy ckb_copy ckd_copy ena_copy smp_copy smpb_copy vgen 0 pentac_clkgen
XTNCOPY 0 ck_copy 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XPRECOPY vload ck_copy vload vload sky130_fd_pr__pfet_01v8 w=72.96 l=0.15 ad=21.16 as=21.16 pd=146.5 ps=146.5
XWCKCOPY ck_copy 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XTPCOPY vload ckb_copy vload vload sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XDISCOPY 0 ckb_copy 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
XWCKBCOPY ckb_copy 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XSWNCOPY held smp_copy held 0 sky130_fd_pr__nfet_01v8_lvt w=124 l=0.15 ad=35.96 as=35.96 pd=248.58 ps=248.58
XWSMPCOPY smp_copy 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XSWPCOPY held smpb_copy held vload sky130_fd_pr__pfet_01v8_lvt w=248 l=0.35 ad=71.92 as=71.92 pd=496.58 ps=496.58
XWSMPBCOPY smpb_copy 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XSWCOPY 0 ena_copy 0 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58
XWENACOPY ena_copy 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XWCKDCOPY ckd_copy 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

.tran 100p 2200n
.save v(clk) v(en) v(xcore.ck) v(xcore.ckb) i(vdda_src) i(vddd_src) i(vrefp_src) i(vrefn_src) i(vgen_src)

.control
set num_threads=1
set xtrtol=7
run
let ck = v(xcore.ck)
let ckb = v(xcore.ckb)
let i_vdda = -i(vdda_src)
let i_vddd = -i(vddd_src)
let i_vrefp = -i(vrefp_src)
let i_vrefn = -i(vrefn_src)
let i_clkgen = -i(vgen_src)
meas tran ck_parked_v max v(xcore.ck) from=1700n to=2200n
meas tran ckb_parked_v min v(xcore.ckb) from=1700n to=2200n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sleep.txt clk en ck ckb i_vdda i_vddd i_vrefp i_vrefn i_clkgen
.endc
.end
