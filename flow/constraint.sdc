# ==============================================================================
# constraint.sdc            ormatch_logic clocks, ports and word paths
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set word_period  6.0
set rt_period    [expr {$word_period / 2.0}]

# No system clock is specified, so pclk takes the period at which the logic
# bench runs the register block against an unrelated clock (7.3 ns).
set pclk_period  7.3

create_clock -name clk_rt -period $rt_period   [get_ports clk_rt]
create_clock -name pclk   -period $pclk_period [get_ports pclk]

# The register block meets the word side only through its synchronisers.
set_clock_groups -asynchronous -group [get_clocks clk_rt] -group [get_clocks pclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

# The word input delays count from the clk_rt edge at the port, so the clock
# ports get a transition and no driver, whose delay would fall on the capture
# side alone.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_input_transition 0.15 [get_ports {clk_rt pclk}]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports to the sampler
# ------------------------------------------------------------------------------

# The sampler's clk_rt reaches this block at the clk_rt port, ahead of the
# block's own tree, so these ports count from the clock edge at the port.

# word comes from the sampler's retimer and clk_word from its divider, both
# clocked by clk_rt, 0.05 to 0.5 ns after the edge.
set word_inputs [get_ports {word[*] clk_word}]
set_input_delay -clock clk_rt -min 0.05 $word_inputs
set_input_delay -clock clk_rt -max 0.5  $word_inputs

# The analog samples none of its codes. Each code must settle at its port
# within the clk_rt period in which it was launched, so that the DAC, the CTLE
# and the DLL see every bit of one step change inside that period, a word
# ahead of the next step.
set analog_outputs [get_ports {phase_code[*] ctle_code[*] dll_rst}]
set_output_delay -clock clk_rt -min 0.0 $analog_outputs
set_output_delay -clock clk_rt -max 0.0 $analog_outputs

# Both resets assert at once and are released through their synchronisers,
# and dll_lock enters through a two-flop synchroniser, so none has a bound.
set_false_path -from [get_ports {rst_n presetn dll_lock}]

# ------------------------------------------------------------------------------
# Ports to the system
# ------------------------------------------------------------------------------

# The system's registers sit behind its own trees, which the integration
# balances against this block's, so these ports count from the mean clock
# arrival at this block's registers. The APB master and the bus take half of
# every pclk period on either side, and the registers that take rx_data and
# rx_valid half of a clk_rt period.
source /opt/signoff/sdc.tcl

set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set apb_clock   [at_mean_arrival pclk]
set_input_delay  {*}$apb_clock -min 0.0 $apb_inputs
set_input_delay  {*}$apb_clock -max [expr {0.5 * $pclk_period}] $apb_inputs
set_output_delay {*}$apb_clock -min 0.0 $apb_outputs
set_output_delay {*}$apb_clock -max [expr {0.5 * $pclk_period}] $apb_outputs

set rx_outputs [get_ports {rx_data[*] rx_valid}]
set rx_clock   [at_mean_arrival clk_rt]
set_output_delay {*}$rx_clock -min 0.0 $rx_outputs
set_output_delay {*}$rx_clock -max [expr {0.5 * $rt_period}] $rx_outputs

# ------------------------------------------------------------------------------
# Word paths
# ------------------------------------------------------------------------------

# A clk_rt register whose name begins with rt_ loads at every edge. Every
# other clk_rt register loads only on the word enable, which is high in at
# most one period of two, so a path between two of them is given the word
# period as a multicycle of two.
set rt_registers   {}
set word_registers {}
foreach register [all_registers -cells -clock clk_rt] {
    if {[regexp {(^|[./\\])rt_} [get_full_name $register]]} {
        lappend rt_registers $register
    } else {
        lappend word_registers $register
    }
}
set clocked [expr {[llength $rt_registers] + [llength $word_registers]
                    + [llength [all_registers -cells -clock pclk]]}]
if {[llength $rt_registers] == 0 || [llength $word_registers] == 0} {
    error "constraint.sdc: [llength $rt_registers] rt_ and [llength $word_registers]\
        word registers on clk_rt, and both must be found"
}
if {$clocked != [llength [all_registers -cells]]} {
    error "constraint.sdc: [expr {[llength [all_registers -cells]] - $clocked}] registers\
        on neither clk_rt nor pclk"
}

set_multicycle_path -setup 2 -from $word_registers -to $word_registers
set_multicycle_path -hold  1 -from $word_registers -to $word_registers
