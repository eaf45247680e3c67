# OpenSTA on the routed block at its sign-off corner: the kit's Liberty and ours (when it exists) of that corner,
# routed netlist and RCX parasitics from flow/openroad/block.tcl, the constraints of spec/scint.yaml.
# usage: BLOCK_OUT=DIR BLOCK_SDC=FILE BLOCK_CORNER=FILE sta -no_init -exit sta.tcl
#   (BLOCK_SDC, BLOCK_CORNER: written by flow/openroad/block_sdc.py)
# Prints 'sta: key = value' lines read by flow/openroad/check_block.py.
set out $::env(BLOCK_OUT)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
source [file join [file dirname [info script]] corner.tcl]
read_block_corner $::env(BLOCK_CORNER) corner
read_liberty $kit/lib/sg13g2_stdcell_$corner(liberty).lib
set scv_lib lib/scv_$corner(liberty).lib
set have_scv [file exists $scv_lib]
if {$have_scv} { read_liberty $scv_lib }
puts "sta: scv_liberty = [expr {$have_scv ? $scv_lib : "none"}]"
read_verilog $out/block_nopg.v
link_design block_pixels
read_spef $out/block.spef
read_sdc $::env(BLOCK_SDC)
puts "sta: corner = $corner(corner)"
puts "sta: clock_period_ns = [format %g [get_property [get_clocks clk] period]]"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
# worst slacks (not clamped at 0 like report_wns), seconds -> ns
puts "sta: wns_ns = [format %.3f [expr 1e9 * [sta::worst_slack_cmd max]]]"
puts "sta: whs_ns = [format %.3f [expr 1e9 * [sta::worst_slack_cmd min]]]"
puts "sta: tns_ns = [format %.3f [expr 1e9 * [sta::total_negative_slack_cmd max]]]"
# the threshold flops (tap/fill are physical only) are timed only with our Liberty; without it they are black boxes
set black {}
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {[string match scv_tlff* $ref] && [llength [get_lib_cells -quiet */$ref]] == 0} { lappend black [get_property $inst name] }
}
puts "sta: untimed_scv_instances = [llength $black]"
# the paths through the threshold flops themselves: launched at their CLK (CLK->Y arc into kit logic) and
# captured at their data pins (setup/hold against CLK), worst of each
set tl [get_cells -quiet -filter "ref_name =~ scv_tlff*" *]
if {[llength $tl] > 0 && [llength $black] == 0} {
  puts "sta: paths from the threshold flops"
  report_checks -path_delay max -from [get_pins -of_objects $tl -filter "direction == input && name == CLK"] -digits 3
  puts "sta: paths into the threshold flops"
  report_checks -path_delay max -to $tl -digits 3
  report_checks -path_delay min -to $tl -digits 3
  set s1 [sta::worst_slack_cmd max]
  puts "sta: scv_launch_slack_ns = [format %.3f [expr 1.0 * [get_property [lindex [find_timing_paths -from [get_pins -of_objects $tl -filter "name == CLK"] -path_delay max] 0] slack]]]"
}
