# The word clock is created on the inverter behind its divider. repair_clock_inverters would clone that inverter
# away and leave the clock with no source pin, which crashes clock tree synthesis, and buffer_ports would put a
# timing buffer at the root of the tree, which makes the tree builder skip the whole word clock. dont_touch on the
# inverter stops both.
foreach source [get_property [get_clocks word_clk] sources] {
    set_dont_touch [get_cells -of_objects $source]
}
