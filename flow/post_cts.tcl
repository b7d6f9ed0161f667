# After the clock tree: the port wclk onto a leaf of its tree, the SDC again on the built tree, repair, legalisation.

# the port on the root ran the host's APB launch a whole tree ahead of these registers (hold buffers on every
# input); on the nearest leaf's net wclk leaves with the registers' own clock
set block [ord::get_db_block]
set wclk_port [$block findBTerm wclk]
set port_box [$wclk_port getBBox]
set px [expr {([$port_box xMin] + [$port_box xMax]) / 2}]
set py [expr {([$port_box yMin] + [$port_box yMax]) / 2}]
set leaf ""
foreach inst [$block getInsts] {
  if {![string match "clkbuf_leaf_*wclk*" [$inst getName]]} { continue }
  lassign [$inst getLocation] x y
  set d [expr {abs($x - $px) + abs($y - $py)}]
  if {$leaf == "" || $d < $best} { set leaf $inst; set best $d }
}
if {$leaf == ""} { error "post_cts.tcl: wclk's tree has no leaf buffer (clkbuf_leaf_*wclk*)" }
set leaf_net [[$leaf findITerm Y] getNet]
$wclk_port disconnect
$wclk_port connect $leaf_net
puts "post_cts.tcl: port wclk on [$leaf_net getName] (leaf [$leaf getName], [expr {$best / 1000.0}] um away)"

set ::clock_tree_built 1
source $::env(AKITAP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
