# Times in ps and loads in fF, as in the asap7 Liberty.

# CLOCKS
create_clock -name ck1g -period 1000 [get_ports ck1g]

# A generated clock on the divider's own output crashes the clock tree builder, so the word clock is created on the
# inverter that follows it. The kit's flops have only an inverted output, and synthesis may put buffers between.
proc word_clock_gate {} {
    set pin [get_pins -of_objects [get_cells {deser.word_clk$*}] -filter "direction == output"]
    for {set step 0} {$step < 8} {incr step} {
        set loads [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
        set next ""
        foreach load $loads {
            set cell [get_cells -of_objects $load]
            if {[string match {INV*} [get_property $cell ref_name]]} {
                return [get_pins -of_objects $cell -filter "direction == output"]
            }
            if {[string match {BUF*} [get_property $cell ref_name]]} {
                set next [get_pins -of_objects $cell -filter "direction == output"]
            }
        }
        if {$next eq ""} {
            break
        }
        set pin $next
    }
    error "no inverter found behind the word clock divider"
}
set word_clock_pin [word_clock_gate]
create_generated_clock -name word_clk -source [get_ports ck1g] -divide_by 2 $word_clock_pin

# The word_clk port hangs on the root of the word clock tree, so the link layer and the register port master see
# the edges of word_clk at its source. A second clock on that net would stop the tree builder (CTS-0114).

# The lanes change state midway between ck1g edges, so a 2 GHz virtual clock with its rising edges a quarter
# period of ck1g after each edge stands for the lane transitions.
create_clock -name lanes -period 500 -waveform {250 500}

set_clock_uncertainty -setup 20 [get_clocks {ck1g word_clk}]
set_clock_uncertainty -hold 10 [get_clocks {ck1g word_clk}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set register_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set link_outputs [get_ports {prdata[*] pready data_word[*] done cal_fail clip timeout prbs_lock}]
set analog_outputs [get_ports {code_ep[*] code_em[*] code_op[*] code_om[*] code_err[*] code_tap2[*] code_boost[*] \
    cal_short sel_force[*] sel_value[*]}]

set_driving_cell -lib_cell BUFx4f_ASAP7_75t_R -pin Y [get_ports ck1g]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {d[*] e[*] rst line_quiet}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $register_inputs
set_load 3 $link_outputs
set_load 3 [get_ports word_clk]
set_load 2 $analog_outputs

# LANES
# Lane edges may sit up to 100 ps either side of midway between ck1g edges.
set_input_delay -clock lanes -max 100 [get_ports {d[*] e[*]}]
set_input_delay -clock lanes -min -100 [get_ports {d[*] e[*]}]

# REGISTER PORT AND LINK LAYER
# The outside logic takes a fifth of the word clock period on each side. prdata follows paddr through the read
# mux, so that path is left the other three fifths.
set_input_delay -clock word_clk -max 400 $register_inputs
set_input_delay -clock word_clk -min 50 $register_inputs
set_output_delay -clock word_clk -max 400 $link_outputs
set_output_delay -clock word_clk -min 0 $link_outputs

# SLICER CONTROLS
# The codes and selects set static CMOS DAC, tap and mux inputs, which settle over many word clock periods.
set_output_delay -clock word_clk -max 1000 $analog_outputs
set_output_delay -clock word_clk -min 0 $analog_outputs

# WORD CROSSING
# held_d and held_e load only on the ck1g edge where word_clk falls, so they stay put for a whole ck1g period after
# the word clock edge that takes them into data_word and err_word. The hold check moves one ck1g period to match.
set_multicycle_path -hold 1 -start -from [get_clocks ck1g] -to [get_clocks word_clk]

# ASYNCHRONOUS INPUTS
# rst and line_quiet enter through two-register synchronisers.
set_false_path -from [get_ports {rst line_quiet}]
