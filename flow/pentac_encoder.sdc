# CLOCK
# CKD from the clock generator, 100 MHz. Port delays below count from its edge at the clk pin,
# so the tree's insertion delay inside the encoder is charged to the registers.
create_clock -name ckd -period 10.0 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# THERMOMETER INPUTS
# Each bit leaves an SR latch through a sky130_fd_sc_hd__buf_2 in the core. The driving cell
# adds only the load-dependent part of its delay, so its delay at no load is added to the
# latch's here: 0.32 ns falling at ss_n40C_1v60 from a 0.22 ns edge, 0.045 ns rising at
# ff_n40C_1v95 from a 10 ps edge. Decisions count from the comparator clock, which CKD leads
# by 41 to 71 ps (clkgen.ckd_lag_ps), so the largest lead is taken off the fastest decision
# and added to the slowest.
# Slowest decision: 2.98 ns, slice_delay on the extracted slice at ss_cold, NMOS tail at 2 mV.
# Fastest decision: 0.325 ns, flow/decide_fast.sp (make decide-fast) at ff_hot on the slice
# schematic (0.595 ns extracted), Q of tap 12 or 13 with VIN at a ladder end. The schematic
# figure is taken because the core's other comparators are not drawn.
# The wire from a comparator to the encoder is taken as up to 0.02 pF, about 150 um of met2.
set thermometer [get_ports {thermometer[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $thermometer
set_load -max 0.02 $thermometer
set_load -min 0.0 $thermometer
set_input_delay -clock ckd -max [expr {2.98 + 0.32 + 0.071}] $thermometer
set_input_delay -clock ckd -min [expr {0.325 + 0.045 - 0.071}] $thermometer

# CLEAR
# clear_n is ENA, a buffered copy of EN that is asynchronous to CKD and reaches only the
# registers' reset pins. Its release is bounded to half a cycle and has no hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clear_n]
set_input_delay -clock ckd 0 [get_ports clear_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports clear_n]
set_false_path -hold -from [get_ports clear_n]

# OUTPUT
# DOUT leaves the macro for the host's capture register, which gets 3 ns of the cycle.
set_output_delay -clock ckd -max 3.0 [get_ports {dout[*]}]
set_output_delay -clock ckd -min 0.0 [get_ports {dout[*]}]
set_load 0.02 [get_ports {dout[*]}]
