
* COMPARATOR CLOCKS
* CK rises and CKB falls at t_edge and every 10 ns after, for 5 ns. SMP falls and
* SMPB rises 0.3 ns earlier, near the lead that the clock generator keeps, and both
* return 0.2 ns after CK falls. Every phase comes through two kit inverters on vdda.
VCLK clk_src 0 pulse(0 {vdd} {t_edge} 50p 50p 4.95n 10n)
VCLKN clkn_src 0 pulse({vdd} 0 {t_edge} 50p 50p 4.95n 10n)
VSMP smp_src 0 pulse({vdd} 0 {t_edge - 0.3n} 50p 50p 5.45n 10n)
VSMPB smpb_src 0 pulse(0 {vdd} {t_edge - 0.3n} 50p 50p 5.45n 10n)
XCK1 clk_src 0 0 vdda vdda clk_b sky130_fd_sc_hd__inv_2
XCK2 clk_b 0 0 vdda vdda ck sky130_fd_sc_hd__inv_4
XCKB1 clkn_src 0 0 vdda vdda clkn_b sky130_fd_sc_hd__inv_2
XCKB2 clkn_b 0 0 vdda vdda ckb sky130_fd_sc_hd__inv_4
XSMP1 smp_src 0 0 vdda vdda smp_b sky130_fd_sc_hd__inv_2
XSMP2 smp_b 0 0 vdda vdda smp sky130_fd_sc_hd__inv_2
XSMPB1 smpb_src 0 0 vdda vdda smpb_b sky130_fd_sc_hd__inv_2
XSMPB2 smpb_b 0 0 vdda vdda smpb sky130_fd_sc_hd__inv_2
