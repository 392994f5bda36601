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
# Inputs
# ------------------------------------------------------------------------------

# word comes from the sampler's retimer and clk_word from its divider, both
# clocked by clk_rt, 0.05 to 0.5 ns after the edge at this block's port.
set word_inputs [get_ports {word[*] clk_word}]
set_input_delay -clock clk_rt -min 0.05 $word_inputs
set_input_delay -clock clk_rt -max 0.5  $word_inputs

# Both resets assert at once and are released through their synchronisers,
# and dll_lock enters through a two-flop synchroniser, so none has a bound.
set_false_path -from [get_ports {rst_n presetn dll_lock}]

# The APB master and the bus take half of every pclk period on either side.
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set_input_delay  -clock pclk -min 0.0 $apb_inputs
set_input_delay  -clock pclk -max [expr {0.5 * $pclk_period}] $apb_inputs
set_output_delay -clock pclk -min 0.0 $apb_outputs
set_output_delay -clock pclk -max [expr {0.5 * $pclk_period}] $apb_outputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The codes to the DAC, the CTLE and the DLL reset must settle at their ports
# within half a clk_rt period of the edge, so that every bit of a code lands
# inside one window and the analog sees a single step, long before the next
# word can move it. rx_data and rx_valid get the same half period, and the
# other half is left for the wire and the setup of the registers they feed.
set code_outputs [get_ports {phase_code[*] ctle_code[*] dll_rst rx_data[*] rx_valid}]
set_output_delay -clock clk_rt -min 0.0 $code_outputs
set_output_delay -clock clk_rt -max [expr {0.5 * $rt_period}] $code_outputs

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
