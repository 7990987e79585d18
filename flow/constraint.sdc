source /opt/signoff/sdc.tcl

set ref_period 20.0
set r4_period 2.5                       ;# ring/4 in the fastest band
set ref_port_max 6.0
set r4_port_max 0.5

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk_r4 -period $r4_period [get_ports clk_r4]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]              ;# analog inputs and their wires

# REGISTER PORT AND CONTROL OUTPUTS
set ref_edge [at_mean_arrival ref_clk]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set ref_outputs [get_ports {reg_rdata[*] band[*] p[*] vc_preset cp_en rstpfd out_en locked cal_fail}]
set_input_delay {*}$ref_edge -max $ref_port_max $register_inputs
set_input_delay {*}$ref_edge -min 0.0 $register_inputs
set_output_delay {*}$ref_edge -max $ref_port_max $ref_outputs
set_output_delay {*}$ref_edge -min 0.0 $ref_outputs

set r4_edge [at_mean_arrival clk_r4]
set_output_delay {*}$r4_edge -max $r4_port_max [get_ports lor]
set_output_delay {*}$r4_edge -min 0.0 [get_ports lor]

# RESET
# rst_n is asynchronous and reaches only the two reset synchronisers, which
# take a release near a clock edge. The bound keeps its net buffered.
set synchroniser_resets [get_pins {u_rst_ref.*/RESET_B u_rst_r4.*/RESET_B}]
set_input_delay {*}$ref_edge 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports rst_n] -to $synchroniser_resets
set_false_path -hold -from [get_ports rst_n] -to $synchroniser_resets

# CLOCK CROSSINGS
# Each crossing ends on the first flop of a synchroniser. The bound of one
# clk_r4 period keeps the skew across a Gray word or the lordet limit bus
# below one sample, so a word is never seen two bits apart.
set to_r4 [get_pins {u_lordet.u_ref_sync.meta*/D u_lordet.u_clear_sync.meta*/D u_lordet.limit_meta*/D}]
set to_ref [get_pins {u_edgecount.gray_meta*/D}]
set_max_delay -ignore_clock_latency $r4_period -from [get_clocks ref_clk] -to $to_r4
set_false_path -hold -from [get_clocks ref_clk] -to $to_r4
set_max_delay -ignore_clock_latency $r4_period -from [get_clocks clk_r4] -to $to_ref
set_false_path -hold -from [get_clocks clk_r4] -to $to_ref

# LOSS OF REFERENCE
# The flag sets lorsync's two flops directly and is released on clk_r4, so
# their recovery and removal against ref_clk are a crossing. The second flop
# takes a release near a ref_clk edge.
set flag [get_cells {u_lordet.lor$*}]
set flag_sync [get_pins {u_lorsync.*/RESET_B}]
set_max_delay -ignore_clock_latency $r4_period -from $flag -to $flag_sync
set_false_path -hold -from $flag -to $flag_sync

# The flag forces cp_en, rstpfd and out_en as plain levels in no clock's time.
# OpenSTA takes the ports' output delay from this bound, so it is added back.
set forced [get_ports {cp_en rstpfd out_en}]
set_max_delay -ignore_clock_latency [expr {$ref_port_max + $r4_period}] -from $flag -to $forced
set_false_path -hold -from $flag -to $forced
