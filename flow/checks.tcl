# Antenna check and cell count of fd_ctrl's final layout (corner-independent).
# openroad -no_init -exit flow/checks.tcl, with FD_ODB (the flow's 6_final.odb) and FD_REPORT
# (where check_antennas writes its report). Prints check_antennas' own "Found N net
# violations" and "Found N pin violations" lines and "fd_cells N": instances other than
# fill and tap cells (logic, buffers, clock buffers, ties, antenna diodes).
foreach name {FD_ODB FD_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "checks.tcl: $name is not set" }
}
read_db $::env(FD_ODB)
check_antennas -verbose -report_file $::env(FD_REPORT)

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} continue
  incr cells
}
puts "fd_cells $cells"
