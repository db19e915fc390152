foreach cell $::env(LIBRARY_CELLS) {
  unset_dont_touch [get_cells -filter "ref_name == $cell" *]
}
