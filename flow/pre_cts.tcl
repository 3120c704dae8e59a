# The wordline nets stay out of CTS: WL is a clock pin of the bit, and a tree on WL alone would
# split it from WL_B. So do the nets of the word clock gates, which drive a word's px_wld_2 or,
# in the kit references, the GATE pins of its latches directly. CTS still builds the trees of the
# flip-flops and the clock gates.
set drivers {px_wld_2 sg13g2_lgcp_1}
set wordlines {}
foreach instance [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $drivers [[$instance getMaster] getName]] >= 0 } {
    foreach term [$instance getITerms] {
      if { [$term isOutputSignal] && [$term getNet] != "NULL" } {
        lappend wordlines [[$term getNet] getName]
      }
    }
  }
}
set_cts_config -skip_nets $wordlines
puts "pre_cts: [llength $wordlines] wordline and word clock nets left out of CTS"
