# CLOCKS
# Every clock is timed at its fastest. FB and ring/4 take the ring's highest frequency over every
# band and corner (1111 MHz in the ring bench, band 31 at fast), rounded up to 1150 MHz and divided
# by 8 and by 4. REF and BYP are at the top of their ranges, 75 and 600 MHz.
create_clock -name ref_clk -period 13.333 [get_ports ref_clk]
create_clock -name fb_clk -period 6.957 [get_ports fb_clk]
create_clock -name ring4_clk -period 3.478 [get_ports ring4_clk]
create_clock -name byp_clk -period 1.667 [get_ports byp_clk]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT DELAYS
source /opt/signoff/sdc.tcl

set ref_outputs [get_ports {band[*] cal clr_pll}]
set fb_outputs [get_ports {sel clr_byp mux_rst_n locked lost_ref ack rdata[*]}]

# The outputs go to the analog core beside the block, which reads them on its own clocks or as
# levels. A fifth of the period is left for the wire and the receiving gate.
set ref_clock [at_mean_arrival ref_clk]
set fb_clock [at_mean_arrival fb_clk]
set_output_delay {*}$ref_clock -max [expr {0.2 * 13.333}] $ref_outputs
set_output_delay {*}$ref_clock -min 0.0 $ref_outputs
set_output_delay {*}$fb_clock -max [expr {0.2 * 6.957}] $fb_outputs
set_output_delay {*}$fb_clock -min 0.0 $fb_outputs

# Every input is asynchronous and is given the clock of the domain that takes it in. lo and hi
# come from the converter, REQ, WE, ADDR and WDATA from the bus, RST_N from the pin.
set_input_delay 0.0 -clock ref_clk [get_ports {lo hi}]
set_input_delay 0.0 -clock fb_clk [get_ports {rst_n req we addr[*] wdata[*]}]

# ASYNCHRONOUS INPUTS
# lo and hi enter through flag_sync. The delay to its first flop is bounded by one REF period and
# has no hold check, because the flag may change at any time.
set_max_delay 13.333 -ignore_clock_latency -from [get_ports {lo hi}]
set_false_path -hold -from [get_ports {lo hi}]

# REQ enters through req_sync and RST_N through late_reset. RST_N also clears the select at once.
# WE, ADDR and WDATA are held while REQ is high and are sampled only after REQ has passed req_sync.
# Each is bounded by one FB period and has no hold check.
set_max_delay 6.957 -ignore_clock_latency -from [get_ports {rst_n req we addr[*] wdata[*]}]
set_false_path -hold -from [get_ports {rst_n req we addr[*] wdata[*]}]

# CROSSINGS INTO REF
# First flops of the two-flop synchronisers clocked by REF, which also sample the FB and ring/4
# clocks as levels. The delay into each is bounded by one REF period, with no hold check.
set ref_sync [get_pins {flag_sync.meta*/D lost_sync.meta*/D off_sync.meta*/D phase_sync.meta*/D
    freq_counter.gray_sync.meta*/D config_sync.request_sync.meta*/D status_sync.ack_sync.meta*/D}]
set_max_delay 13.333 -ignore_clock_latency -to $ref_sync
set_false_path -hold -to $ref_sync

# The configuration word is held in FB until REF has seen its request through request_sync, so the
# word's delay is bounded by one REF period, with no hold check.
set_max_delay 13.333 -ignore_clock_latency -from [get_cells config_sync.hold*] -to [get_pins config_sync.dst_data*/D]
set_false_path -hold -from [get_cells config_sync.hold*] -to [get_pins config_sync.dst_data*/D]

# CROSSINGS INTO FB
# First flops of the two-flop synchronisers clocked by FB. The delay into each is bounded by one FB
# period, with no hold check.
set fb_sync [get_pins {late_reset.meta*/D lost_echo_sync.meta*/D cal_sync.meta*/D
    bypass_control.locked_sync.meta*/D register_port.req_sync.meta*/D ref_monitor.gray_sync.meta*/D
    byp_monitor.gray_sync.meta*/D config_sync.ack_sync.meta*/D status_sync.request_sync.meta*/D}]
set_max_delay 6.957 -ignore_clock_latency -to $fb_sync
set_false_path -hold -to $fb_sync

# The status word is held in REF until FB has seen its request through request_sync, so the
# word's delay is bounded by one FB period, with no hold check.
set_max_delay 6.957 -ignore_clock_latency -from [get_cells status_sync.hold*] -to [get_pins status_sync.dst_data*/D]
set_false_path -hold -from [get_cells status_sync.hold*] -to [get_pins status_sync.dst_data*/D]

# RESET SYNCHRONISERS
# The late reset clears both flops of each domain's reset synchroniser asynchronously, and only
# their release is synchronised. The delay to each clear is bounded by the period of the
# synchroniser's own clock, with no removal check.
set ref_reset [get_pins {ref_reset.*/RESET_B}]
set_max_delay 13.333 -ignore_clock_latency -to $ref_reset
set_false_path -hold -to $ref_reset

set fb_reset [get_pins {fb_reset.*/RESET_B}]
set_max_delay 6.957 -ignore_clock_latency -to $fb_reset
set_false_path -hold -to $fb_reset

set ring4_reset [get_pins {ring4_reset.*/RESET_B}]
set_max_delay 3.478 -ignore_clock_latency -to $ring4_reset
set_false_path -hold -to $ring4_reset

set byp_reset [get_pins {byp_reset.*/RESET_B}]
set_max_delay 1.667 -ignore_clock_latency -to $byp_reset
set_false_path -hold -to $byp_reset

# SELECT
# sel is the FB select forced to BYP by the REF ring watchdog. The mux synchronises it on its own
# clocks, so the REF part is bounded by one FB period like the rest of sel, with no hold check.
set_max_delay 6.957 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_ports sel]
set_false_path -hold -from [get_clocks ref_clk] -to [get_ports sel]
