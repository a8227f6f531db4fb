# Netlist of the routed ctrl for OpenSTA, with the antenna diodes kept
foreach name {FLOW_ODB FLOW_NETLIST} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

# The flow's 6_final.v leaves out every physical-only cell, and with them the
# antenna diodes, whose pins the SPEF still lists on their nets. OpenSTA then
# drops those nets' parasitics, so only cells without a signal pin go here.
read_db $::env(FLOW_ODB)
set removed {}
foreach library [[::ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    set signal 0
    foreach terminal [$master getMTerms] {
      if {[$terminal getSigType] ni {POWER GROUND}} { set signal 1 }
    }
    if {!$signal} { lappend removed [$master getName] }
  }
}
write_verilog -remove_cells $removed $::env(FLOW_NETLIST)
