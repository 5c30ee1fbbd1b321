# POST_TAPCELL hook: place the gated region's instances (g_* of msr_block.v) in the rows of GATED,
# fix them, and block the region for every other instance (global placement, the resizer, CTS).
# Why by hand: pdngen's define_power_switch_cell inserts its own switch instances, one master under
# every TopMetal1 strap of every row (here 8 rows x 3 straps of msr_hdr_1, 392 um of the 599 um of row),
# and could not place them ("PDN-0223 ... lack of available rows"); it cannot use the daisy chain
# of three header widths in the netlist. The region's ~15 instances are placed here instead.
source $::env(BLOCK_DIR)/gated.tcl

set block [ord::get_db_block]
set rows [gated_rows]
set site_w [[[lindex $rows 0] getSite] getWidth]
set gap [expr {2 * $site_w}]          ;# free sites between instances, for the router

# Headers first, one per row (each drives its own row pair's rail), then the rest by size.
# The tie cells the flow adds for constant inputs of g_* instances take the load's name (g_cgc_1):
# they stay outside, on VDDAO (the kit's tie pins run low in the cell, into the VDDAO track band).
set insts {}
foreach i [$block getInsts] {
  if {[string match g_* [$i getName]] && ![string match sg13g2_tie* [[$i getMaster] getName]]} { lappend insts $i }
}
proc by_kind {a b} {
  set ha [string match msr_hdr* [[$a getMaster] getName]]
  set hb [string match msr_hdr* [[$b getMaster] getName]]
  if {$ha != $hb} { return [expr {$hb - $ha}] }
  return [expr {[[$b getMaster] getWidth] - [[$a getMaster] getWidth]}]
}
set insts [lsort -command by_kind $insts]

# Cells with Metal3 inside (OBS in their LEF: msr_ldfrbp_1, msr_cedlhq_1) leave their pins' nets little
# Metal3 above themselves, so those nets climb on Metal2 within the row pair between two VDDAO stripes
# (an R0 row and the MX row above it). Two such cells in one row pair left 13 violations that the
# detailed router did not clear (Metal2 shorts to VDDAO, Metal3 against the cells' OBS, 2026-12-16):
# each gets a row pair of its own.
proc has_metal3 {master} {
  foreach o [$master getObstructions] { if {[[$o getTechLayer] getName] eq "Metal3"} { return 1 } }
  return 0
}
set used {}
set m3pair {}     ;# row pairs (index / 2) that hold a cell with Metal3
foreach r $rows { lappend used [expr {[[$r getBBox] xMin] + $gap}] }
foreach i $insts {
  set w [[$i getMaster] getWidth]
  set m3 [has_metal3 [$i getMaster]]
  # the emptiest row that still has room
  set best -1
  for {set k 0} {$k < [llength $rows]} {incr k} {
    set r [lindex $rows $k]
    if {[lindex $used $k] + $w > [[$r getBBox] xMax]} { continue }
    if {$m3 && [expr {$k / 2}] in $m3pair} { continue }
    if {$best < 0 || [lindex $used $k] < [lindex $used $best]} { set best $k }
  }
  if {$best < 0} { error "block: gated region full, [$i getName] ([[$i getMaster] getName]) does not fit: raise GATED_ROWS" }
  if {$m3} { lappend m3pair [expr {$best / 2}] }
  set r [lindex $rows $best]
  $i setOrient [$r getOrient]
  $i setLocation [lindex $used $best] [[$r getBBox] yMin]
  $i setPlacementStatus FIRM
  lset used $best [expr {[lindex $used $best] + $w + $gap}]
  puts "gated: [$i getName] [[$i getMaster] getName] row [$r getName] [$r getOrient] x [expr {[lindex $used $best] - $w - $gap}]"
}
puts "gated: [llength $insts] instances placed in [llength $rows] rows"

# Keep everything else out of the region until the filler step (unblock_gated.tcl): placement
# blockages over the free stretches of each row (one over the whole region would flag the fixed
# instances under it, DPL-0004).
set placed {}
foreach i $insts { dict lappend placed [[$i getBBox] yMin] [list [[$i getBBox] xMin] [[$i getBBox] xMax]] }
set nblk 0
foreach r $rows {
  set b [$r getBBox]
  set x [$b xMin]
  set spans [expr {[dict exists $placed [$b yMin]] ? [lsort -integer -index 0 [dict get $placed [$b yMin]]] : {}}]
  foreach span [concat $spans [list [list [$b xMax] [$b xMax]]]] {
    lassign $span s e
    if {$s > $x} { odb::dbBlockage_create $block $x [$b yMin] $s [$b yMax]; incr nblk }
    set x [expr {max($x, $e)}]
  }
}
puts "gated: $nblk placement blockages over the free sites"
