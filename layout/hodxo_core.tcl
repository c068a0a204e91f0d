set here [file dirname [file normalize [info script]]]
source [file join $here hodxo_osc.tcl]
source [file join $here hodxo_squarer.tcl]

# label centre of a pin in a drawn cell
proc pin_at {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $x2 == 0} { error "no pin $name in $cell" }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

draw_osc
draw_squarer
set dp [pin_at hodxo_squarer dp]
set dn [pin_at hodxo_squarer dn]
set ibsq [pin_at hodxo_squarer ibsq]
set clk [pin_at hodxo_squarer clk]
load hodxo_squarer
select top cell
lassign [box values] sx1 sy1 sx2 sy2

# PLACEMENT: squarer above the oscillator's vdd rail, its inputs facing left
load hodxo_core -silent
box 0 0 0 0
getcell hodxo_osc
set x0 6.0
set y0 212.0
box ${x0}um ${y0}um ${x0}um ${y0}um
getcell hodxo_squarer
set width [expr {max(120.0, $x0 + $sx2 - $sx1)}]
set top [expr {$y0 + $sy2 - $sy1}]

# DRAINS TO THE SQUARER: up the trunks, left under the squarer, up its left side
foreach {net trunk y riser} [list dp 56.0 209.4 1.0 dn 64.0 210.6 3.0] {
    lassign [set $net] px py
    set py [expr {$py + $y0 - $sy1}]
    set px [expr {$px + $x0 - $sx1}]
    R metal4 [expr {$trunk - 0.7}] 181.0 [expr {$trunk + 0.7}] [expr {$y + 0.6}]
    V via3 [expr {$trunk - 0.7}] $y [expr {$trunk + 0.7}] [expr {$y + 0.6}]
    R metal3 $riser $y [expr {$trunk + 0.7}] [expr {$y + 0.6}]
    V via3 $riser $y [expr {$riser + 1.0}] [expr {$y + 0.6}]
    R metal4 $riser $y [expr {$riser + 1.0}] [expr {$py + 0.3}]
    V via3 $riser [expr {$py - 0.3}] [expr {$riser + 1.0}] [expr {$py + 0.3}]
    R metal3 $riser [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
}

# SUPPLIES: vss rails joined at both sides, vdd rails at the right
R metal3 0 0 $width 2.5
R metal3 0 206 $width 208
foreach x [list 122.0 [expr {$width - 3.0}]] {
    R metal4 $x 0 [expr {$x + 2.0}] [expr {$y0 + 2.0}]
    V via3 [expr {$x + 0.3}] 0.5 [expr {$x + 1.7}] 2.0
    V via3 [expr {$x + 0.3}] [expr {$y0 + 0.3}] [expr {$x + 1.7}] [expr {$y0 + 1.7}]
}
foreach x {124.5 129.0} {
    R metal5 $x 206 [expr {$x + 2.0}] $top
    V {via3 via4} [expr {$x + 0.3}] 206.3 [expr {$x + 1.7}] 207.7
    V {via3 via4} [expr {$x + 0.3}] [expr {$top - 1.7}] [expr {$x + 1.7}] [expr {$top - 0.3}]
}

# PORTS
pin vss metal3 0 0 2 2.5
pin vdd metal3 0 206 2 208
pin xp metal4 29.5 0 30.5 1
pin xn metal4 89.5 0 90.5 1
pin itail metal4 57.0 0 57.8 1
pin vgb metal3 0 93.1 1 93.7
pin dp metal4 55.5 190 56.5 191
pin dn metal4 63.5 190 64.5 191
foreach {net xy} [list ibsq $ibsq clk $clk] {
    lassign $xy px py
    set px [expr {$px + $x0 - $sx1}]
    set py [expr {$py + $y0 - $sy1}]
    pin $net metal3 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
}

select top cell
gds write hodxo_core.gds
quit -noprompt
