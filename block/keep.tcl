foreach cell $::env(LIBRARY_CELLS) {
  set_dont_touch [get_cells -filter "ref_name == $cell" *]
}
set_dont_touch [get_nets {clk clk_buffered clk_inverted clk_restored clk_register}]
