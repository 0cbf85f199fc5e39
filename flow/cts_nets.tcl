# Clock roots of pw_corr for CTS
set block [ord::get_db_block]
set roots {}
# CLK's one inverter, not cloned: clk_n is a root
set clk_loads [[$block findNet clk] getITerms]
foreach iterm $clk_loads {
  set inst [$iterm getInst]
  if { [string match "sg13g2_inv_*" [[$inst getMaster] getName]] } {
    set_dont_touch [get_cells [$inst getName]]
    lappend roots [[$inst findITerm Y] getNet]
  }
}
if { [llength $clk_loads] != 1 || [llength $roots] != 1 } {
  error "cts_nets: CLK drives [llength $clk_loads] pins and [llength $roots] inverters, not one inverter"
}
# gated clocks of more than 8 sinks; a gate drives up to 8 itself
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_lgcp_1" } {
    set net [[$inst findITerm GCLK] getNet]
    if { [llength [$net getITerms]] > 9 } {
      lappend roots $net
    }
  }
}
set names {}
foreach net $roots {
  lappend names [$net getName]
}
set ::env(CTS_ARGS) [concat $::env(CTS_ARGS) [list -clk_nets [join $names " "]]]
