# Control logic constraints (asap7 units: ps and fF)

# clocks
set ref_period 4000
create_clock -name clk -period $ref_period [get_ports clk]

# fb reaches about 1.4 GHz (band 127, M = 8, fast corner). We time it at 600 ps (1.67 GHz) so the
# fb domain keeps some margin over that estimate.
set fb_period 600
create_clock -name fb -period $fb_period [get_ports fb]

# Each fire pulse clocks its own Gray counter. The closest pulse spacing is about 0.5 ns.
set fire_period 500
create_clock -name fire_p -period $fire_period [get_ports fire_p]
create_clock -name fire_n -period $fire_period [get_ports fire_n]

# register port
set port_delay [expr {0.2 * $ref_period}]
set_input_delay $port_delay -clock clk [get_ports {we addr[*] wdata[*]}]
set_output_delay $port_delay -clock clk [get_ports {rdata[*]}]

# outputs to the analog blocks
set analog_outputs [get_ports {en cal vsel[*] pfd_en arm band[*] m[*] trim[*] tp[*] tn[*] irq}]
set_output_delay [expr {0.25 * $ref_period}] -clock clk $analog_outputs

# reset
set_input_delay $port_delay -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_clocks {fb fire_p fire_n}]

# Analog flags into their first synchroniser flops. They change at any time, so only their wire
# delay is bounded and hold is not checked.
set async_inputs [get_ports {inwin dc_hi trip_p trip_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 300 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings. Each is bounded as a data path alone and never checked for hold. The fb snapshot is
# read only after its answer has passed two reference flops, so one reference period is its bound.
# The three Gray bits of each fire counter must reach their first flops well within the 500 ps
# between pulses, so each bit gets 200 ps from its launching flop.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_max_delay 200 -ignore_clock_latency -from [get_clocks fire_p] -to [get_clocks clk]
set_max_delay 200 -ignore_clock_latency -from [get_clocks fire_n] -to [get_clocks clk]
foreach {launch capture} {clk fb fb clk fire_p clk fire_n clk} {
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# drive, load and fanout
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# The kit's Liberty sets no fanout limit, so we set the usual one here for the flow to repair.
set_max_fanout 16 [current_design]
