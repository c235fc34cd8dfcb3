# ==============================================================================
# draw.tcl: the few drawing helpers that the layout scripts share
# ==============================================================================
# Sourced by each layout/NAME.tcl. Units are um; every cell origin is its
# device centre (the kit's generators draw about the centre).

proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc gen {dev args} {
    set p [dict merge [sky130::${dev}_defaults] $args]
    set p [sky130::${dev}_check $p]
    return [magic::gencell_makecell sky130::$dev {*}$p] }
proc place {cell x y {o 0}} {
    box values [um $x] [um $y] [um $x] [um $y]; getcell $cell $o child 0 0 }
proc via {kind x y {w 0} {h 0}} {
    set s [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set w [expr {max($w, $s)}]; set h [expr {max($h, $s)}]
    box values [um [expr {$x - $w/2}]] [um [expr {$y - $h/2}]] \
               [um [expr {$x + $w/2}]] [um [expr {$y + $h/2}]]
    sky130::${kind}_draw }
proc ptap {x1 y x2} {
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::subconn_draw; sky130::mcon_draw }
proc ntap {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.17}]] \
               [um [expr {$x + 0.085}]] [um [expr {$y + 0.17}]]
    paint nsc; box grow n 0.08um; box grow s 0.08um; paint li
    box grow n 0.04um; box grow s 0.04um; paint nsd
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
               [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw vert }
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer; port make }
