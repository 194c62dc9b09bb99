
* SOLVER AND STEP CONTROL
* KLU solves the core's matrix faster than Sparse 1.3. The encoder's d_cosim makes ngspice
* lower trtol from 7 to 1 for the whole circuit; every deck that includes this file sets
* xtrtol=7 in its .control, the truncation control of every bench without XSPICE, under its
* own maximum step. Both together gave the same 128 codes on the ramp at tt in half the time
* (design notes, section "Margins, time steps and CI time").
.option klu

* SUPPLIES AND REFERENCES
VDDA_SRC vdda 0 {vdd}
VDDD_SRC vddd 0 {vdd}
VBENCH vbench 0 {vdd}
VREFP_SRC vrefp_src 0 {vrefp}
VREFN_SRC vrefn_src 0 {vrefn}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10

* INPUT
RVIN vsrc vin 100

* CLOCK AND ENABLE DRIVERS
* Kit inverters on their own supply give real edges and keep their power out
* of the figures. The deck drives clk_src and en_src.
XCLKDRV1 clk_src 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_2
XCLKDRV2 clk_b 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
XENDRV1 en_src 0 0 vbench vbench en_b sky130_fd_sc_hd__inv_2
XENDRV2 en_b 0 0 vbench vbench en sky130_fd_sc_hd__inv_2

* ENCODER
XENC t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ckd ena d0 d1 d2 d3 d4 vddd 0 pentac_encoder_cosim
