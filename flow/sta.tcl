# Timing of fd_ctrl's final layout at one corner, that corner's Liberty loaded alone.
# openroad -no_init -exit flow/sta.tcl, with the environment:
#   FD_ODB    the flow's 6_final.odb          FD_LIB    the corner's stdcell Liberty
#   FD_SDC    flow/fd_ctrl.sdc                FD_RULES  the kit's OpenRCX rules (IHP, nominal)
#   FD_CSCALE capacitance scale of the corner FD_SPEF   where the corner's parasitics go
# Parasitics are extracted afresh from the routed database and their capacitance scaled for
# the corner (1.12 slow, 0.88 fast: the spread of the kit's other extraction sets, as signoff
# uses). Clocks are propagated; recovery and removal are timed with setup and hold.
# Prints "fd_setup_slack_ns V", "fd_hold_slack_ns V" (worst over every path group, the
# asynchronous one included), "fd_sdc_warnings N" and "fd_electrical N" for benches/flow.sh,
# with the worst paths of each group before them.

foreach name {FD_ODB FD_LIB FD_SDC FD_RULES FD_CSCALE FD_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}

read_liberty $::env(FD_LIB)
read_db $::env(FD_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FD_RULES)
set raw $::env(FD_SPEF).raw
write_spef $raw
set f [open $raw]; set text [read $f]; close $f
if {[string first "*C_UNIT 1 PF" $text] < 0 || [string first "*D_NET" $text] < 0} {
  error "sta.tcl: the extraction wrote no parasitics in pF"
}
set text [string map [list "*C_UNIT 1 PF" "*C_UNIT $::env(FD_CSCALE) PF"] $text]
set f [open $::env(FD_SPEF) w]; puts -nonewline $f $text; close $f
file delete $raw

read_sdc $::env(FD_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
# The layout is flat: a slash in a name is part of it, not a module's boundary.
if {[regexp -line {^\*\d+ \S*[^\\\s]/} [string range $text 0 [string first "*D_NET" $text]]]} {
  set text [string map {"*DIVIDER /" "*DIVIDER |"} $text]
  set f [open $::env(FD_SPEF) w]; puts -nonewline $f $text; close $f
  sta::set_path_divider |
  read_spef $::env(FD_SPEF)
  sta::set_path_divider /
} else {
  read_spef $::env(FD_SPEF)
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# The serial interface's checks one by one (the datasheet's timing): SDI to SCLK, SDO after
# falling SCLK, the shift register into the holding register (LE against SCLK, R2-1), LE to
# L, X and t, and RST_N's release.
puts "fd_interface begin"
report_checks -path_delay min_max -from [get_ports sdi] -digits 3
report_checks -path_delay min_max -to [get_ports sdo] -digits 3
report_checks -path_delay min_max -from [all_registers -clock sclk] -to [all_registers -clock le] -digits 3
report_checks -path_delay min_max -to [get_ports {l[*] x[*] t[*]}] -digits 3
report_checks -path_delay min_max -from [get_ports rst_n] -digits 3
puts "fd_interface end"

# What the SDC leaves out: check_setup's warnings (unconstrained endpoints, unclocked
# registers, combinational loops, registers with several clocks), one for each kind found.
set checked $::env(FD_SPEF).check_setup
check_setup -verbose > $checked
set f [open $checked]; set warnings [regexp -all -line {^Warning} [read $f]]; close $f
puts "fd_sdc_warnings $warnings"
# Slew, capacitance and fanout limits (Liberty's and the SDC's).
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "fd_electrical $electrical"

puts [format "fd_setup_slack_ns %.4f" [worst_slack -max]]
puts [format "fd_hold_slack_ns %.4f" [worst_slack -min]]
