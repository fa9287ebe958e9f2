# ------------------------------------------------------------------------------
# constraint.sdc   pll_ctrl clocks, ports and crossings, in ps and fF
# ------------------------------------------------------------------------------

current_design pll_ctrl

set ref_period    4000
set fb_period     1000
set input_share   0.4
set output_share  0.25
set port_load     5
set port_driver   BUFx2_ASAP7_75t_R

# Clocks
create_clock -name ref_clk -period $ref_period -waveform [list 0 [expr {$ref_period / 2}]] [get_ports ref_clk]
create_clock -name fb      -period $fb_period  -waveform [list 0 [expr {$fb_period / 2}]]  [get_ports fb]

# Drivers and loads
set_driving_cell -lib_cell $port_driver -pin Y [all_inputs]
set_load $port_load [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Register bus
# The bus is launched outside on the rising reference edge. The maximum delay
# leaves 60% of the period inside, and the minimum is zero because the bus can
# come from registers whose clock arrives ahead of ours.
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max [expr {$ref_period * $input_share}] $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs

# Outputs
# A quarter period is kept outside for the wires to the analog blocks and the
# bus, which take their values on the next rising reference edge. osc_en,
# div_rst and delay_code leave the falling-edge bank, so theirs is a
# half-period path, a quarter period inside. The IP's flops retime osc_en and
# div_rst on that rising edge, and delay_code moves only while the dividers
# are held.
set_output_delay -clock ref_clk -max [expr {$ref_period * $output_share}] [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# Sampler
# early is asynchronous, a reading of the sampler at the IP, and two flops on
# the rising edge retime it. A zero input delay bounds it by one period, and
# it has no hold check.
set_input_delay -clock ref_clk 0 [get_ports early]
set_false_path -hold -from [get_ports early]

# Reset
# rst_n is asynchronous, and the reset synchroniser retimes its release. The
# fb counter is released on any fb edge, because only differences of its count
# are used.
set_input_delay -clock ref_clk 0 [get_ports rst_n]

# Asynchronous reset bound: one fb period, so that an assertion reaches every
# register within one fb cycle.
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]

# No removal check on the asynchronous reset, whose release is retimed or
# harmless.
set_false_path -hold -from [get_ports rst_n]

# fb to ref crossing
# The Gray count changes one bit an fb edge, and gray_meta takes it on the
# falling reference edge as the first of two stages. The fb registers include
# the top Gray bit, which synthesis merges with the top binary bit.

# Crossing bound: one fb period, so that a sample is never more than one count old.
set_max_delay -ignore_clock_latency $fb_period -from [all_registers -clock fb] -to [get_cells gray_meta*]

# No hold check across the crossing, since the two clocks have no fixed phase.
set_false_path -hold -from [all_registers -clock fb] -to [get_cells gray_meta*]

# Trees built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
