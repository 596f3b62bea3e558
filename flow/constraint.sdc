# Calibration controller constraints

current_design calibration_controller

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports {clk rst_n}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time sa_out from the amplifier's output in a calibration cycle, not from the 6 ns access
# limit. The controller samples it on the falling edge at 5 ns. The slow Liberty corner is
# at 100 C, so it takes the macro's arrival at ss, 1.62 V and 105 C: in a 12-cycle macro run
# with the latch outputs saved (flow/arrival.sh 105, first drawing of the sense column,
# 2026-12-25) dout changed 3.64 ns after the clock edge in a calibration cycle. The column
# with isolated amplifier inputs gives 3.26 ns (2026-12-27), so 3.65 ns keeps 0.39 ns in
# hand. The fast corner (ff, 1.95 V, -40 C) gets the same figure, because no arrival was
# measured at ff. At ss, 1.62 V and -40 C (flow/arrival.sh -40) resolved decisions reach dout
# at 4.09 ns, but the third decision stays unresolved, which no input delay bounds.
set sa_out_latest 3.65
set_input_delay -clock clk -max $sa_out_latest [get_ports {sa_out[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {sa_out[*]}]

# worst dout slew at ss_cold, 20% to 80%, full macro run
set_input_transition 0.44 [get_ports {sa_out[*]}]

# Time the release of rst_n as an input launched by the rising edge and held to recovery and
# removal at the falling-edge registers. Its assertion is asynchronous and needs no timing.
# The macro bench releases it 2.5 ns after a rising edge.
set_input_delay -clock clk -max 2.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Keep 1.5 ns before the rising edge for each output to settle in the core. That covers the
# kit buffer that drives it (0.41 ns at the slow Liberty corner into the 20 fF of the sign
# net) and the sense amplifier's steering gates or the core register's setup.
set outputs [get_ports {trim[*] cal_mode cal_done}]
set_output_delay -clock clk -max 1.5 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# load of one sky130_fd_sc_hd__buf_2 input
set_load 0.0018 $outputs
