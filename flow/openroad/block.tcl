# Place and route of the issue-7 block (tests/cases/block_pixels.v) with plain OpenROAD.
# usage: openroad -exit -no_init flow/openroad/block.tcl
#   (env: BLOCK_OUT, BLOCK_CORNER (flow/openroad/block_sdc.py), PDK_ROOT, FLOW_HOME; run from the repo root)
# Mixed rows: kit CoreSite rows (3.78 um) and our CoreSiteDbl rows (7.56 um). The threshold flops sit on the double
# rows between our tap cells; the rest of each double row is filled with our fill cells and taps at most
# TAP_PITCH sites apart. Kit cells (self-tapped) are placed by global/detailed placement on the other rows.
# Writes to $BLOCK_OUT: block.def, block.odb, block.v (with power), block_pnr.rpt (key = value lines), drt.rpt.
set out $::env(BLOCK_OUT)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
set t_start [clock milliseconds]
file mkdir $out
set rpt [open $out/block_pnr.rpt w]
proc kv {k v} { global rpt; puts $rpt "$k = $v"; flush $rpt; puts "block: $k = $v" }

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
# routing abstract of lib/scv.lef (flow/openroad/pin_access_lef.py): our signal pins reached on their Metal2 pads
read_lef $::env(SCV_ROUTE_LEF)
# the sign-off corner's Liberty name and RC file (flow/openroad/block_sdc.py from spec/scint.yaml)
source [file join [file dirname [info script]] corner.tcl]
read_block_corner $::env(BLOCK_CORNER) corner
read_liberty $kit/lib/sg13g2_stdcell_$corner(liberty).lib
# our Liberty of that corner, when it exists
foreach lib [lsort [glob -nocomplain lib/scv_$corner(liberty).lib]] { read_liberty $lib; kv scv_liberty $lib }
read_verilog tests/cases/block_pixels.v
link_design block_pixels

# ---- floorplan: 5 row pairs; pairs 1 and 3 are double rows holding the threshold flops ----
set site_w 0.48
set pair_h 7.56
set core_sites 210
set left_free 12   ;# columns of fill (and a tap) left of the first flop: room for a power stripe
set npairs 5
set dbl_pairs {1 3}
set mx [expr 20 * $site_w]
set my [expr 1 * $pair_h]
set core_w [expr $core_sites * $site_w]
set core_h [expr $npairs * $pair_h]
set die_w [expr $core_w + 2 * $mx]
set die_h [expr $core_h + 2 * $my]
initialize_floorplan -die_area "0 0 $die_w $die_h" -core_area "$mx $my [expr $mx + $core_w] [expr $my + $core_h]" \
  -site CoreSite -additional_sites CoreSiteDbl
source $plat/make_tracks.tcl

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n_core 0; set n_dbl 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSiteDbl"} { incr n_dbl } else { incr n_core }
}
kv rows_coresite $n_core
kv rows_coresitedbl $n_dbl

# ---- double rows: tap | TLFF | tap | TLFF | tap, then taps every TAP_PITCH sites with our fill between ----
set TAP_PITCH 40   ;# 19.2 um < LU.a/LU.b 20 um
set tlff_by_pair {1 {p0 p1} 3 {p2 p3}}
set ntap 0; set nfill 0
proc put {name master col pair} {
  global mx my site_w pair_h
  place_inst -name $name -cell $master -origin "[expr $mx + $col * $site_w] [expr $my + $pair * $pair_h]" \
    -orientation R0 -status FIRM
}
proc put_existing {name col pair} {
  global mx my site_w pair_h
  place_inst -name $name -origin "[expr $mx + $col * $site_w] [expr $my + $pair * $pair_h]" -orientation R0 -status FIRM
}
proc fill_gap {pair c0 c1} {
  # fill columns c0..c1-1 with scv_filldbl_8/4/2/1, largest first
  global nfill
  set c $c0
  foreach w {8 4 2 1} {
    while {$c + $w <= $c1} { put fill_${pair}_$c scv_filldbl_$w $c $pair; incr nfill; set c [expr $c + $w] }
  }
}
foreach {pair insts} $tlff_by_pair {
  set c 0
  while {$c < $left_free} {
    put tap_${pair}_$c scv_tapdbl_1 $c $pair; incr ntap; incr c
    fill_gap $pair $c $left_free
    set c $left_free
  }
  foreach name $insts {
    put tap_${pair}_$c scv_tapdbl_1 $c $pair; incr ntap; incr c
    set inst [$block findInst $name]
    put_existing $name $c $pair
    set c [expr $c + round([[$inst getMaster] getWidth] / ($site_w * $dbu))]
  }
  # a tap at the right edge of the last flop, then the rest of the row
  while {$c < $core_sites} {
    put tap_${pair}_$c scv_tapdbl_1 $c $pair; incr ntap; incr c
    set next [expr min($c + $TAP_PITCH - 1, $core_sites)]
    if {$core_sites - $next <= 1 && $next < $core_sites} { set next [expr $core_sites - 1] }
    fill_gap $pair $c $next
    set c $next
  }
}
kv scv_taps $ntap
kv scv_fills $nfill

# ---- power: Metal1 follow-pins on every 3.78 um rail (ours coincide with the kit's), TopMetal1/2 stripes ----
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal2}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
# the Metal1->TopMetal1 via stacks must not land on a threshold flop (its Metal2 runs along the rails), so the
# two TopMetal1 stripes sit over the fill columns at the ends of the double rows
set free_r0 [expr $left_free + 1]
foreach name {p0 p1} { set free_r0 [expr $free_r0 + 1 + round([[[$block findInst $name] getMaster] getWidth] / ($site_w * $dbu))] }
set xs_l [expr $left_free * $site_w / 2.0]
set xs_r [expr ($free_r0 + $core_sites) * $site_w / 2.0]
kv pdn_stripe_x_um "[format %.2f [expr $mx + $xs_l]] [format %.2f [expr $mx + $xs_r]]"
# (the offset is the stripe centre from the core edge): VDD over the left fill, VSS over the right fill
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -nets VDD -offset $xs_l -pitch [expr $core_w / 2] -number_of_straps 1
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -nets VSS -offset $xs_r -pitch [expr $core_w / 2] -number_of_straps 1
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -pitch 15.12 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
pdngen

# ---- pins, placement ----
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.4 -skip_io
detailed_placement
set bad [check_placement -verbose]
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# ---- routing ----
source $::env(FLOW_HOME)/$corner(rc_file)
kv rc_corner $corner(rc)
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion
detailed_route -output_drc $out/drt.rpt -verbose 1
set nviol 0
if {[file exists $out/drt.rpt]} {
  set f [open $out/drt.rpt]; foreach l [split [read $f] "\n"] { if {[string match "violation type:*" $l]} { incr nviol } }; close $f
} else { set nviol -1 }
kv drt_violations $nviol

# ---- numbers ----
set cnt [dict create]
set area_all 0.0; set area_std 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set a [expr [$m getWidth] * [$m getHeight] / double($dbu * $dbu)]
  set area_all [expr $area_all + $a]
  set name [$m getName]
  if {[string match "*fill*" $name]} { dict incr cnt fill_[string match "scv_*" $name] } \
  elseif {[string match "scv_tap*" $name]} { dict incr cnt tap } \
  else { dict incr cnt [expr {[string match "scv_*" $name] ? "scv_logic" : "kit_logic"}]; set area_std [expr $area_std + $a] }
  dict incr cnt master:$name
}
dict for {k v} $cnt { kv count:$k $v }
set core_area [expr $core_w * $core_h]
kv die_um "[format %.2f $die_w] x [format %.2f $die_h]"
kv core_area_um2 [format %.1f $core_area]
kv logic_area_um2 [format %.1f $area_std]
kv utilisation_logic_pct [format %.1f [expr 100.0 * $area_std / $core_area]]
kv utilisation_all_pct [format %.1f [expr 100.0 * $area_all / $core_area]]

write_def $out/block.def
write_db $out/block.odb
write_verilog -include_pwr_gnd $out/block.v
write_verilog $out/block_nopg.v
extract_parasitics -ext_model_file $plat/IHP_rcx_patterns.rules
write_spef $out/block.spef
kv pnr_seconds [format %.1f [expr ([clock milliseconds] - $t_start) / 1000.0]]
close $rpt
