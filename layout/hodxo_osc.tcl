# DRAWING HELPERS
proc R {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias with their metals grown to the enclosure rules
proc V {layers x1 y1 x2 y2} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                      via4 {metal4 metal5} via5 {metal5 metal6}}
    foreach layer $layers {
        foreach metal $metals($layer) {
            set g [expr {$metal eq "metal6" ? 0.42 : 0.05}]
            R $metal [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        }
    }
    foreach layer $layers { R $layer $x1 $y1 $x2 $y2 }
}

# tie: diffusion strip with its contact row 0.15 um inside
proc tie {kind x1 y1 x2 y2} {
    R $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    R ${kind}c $x1 $y1 $x2 $y2
    R metal1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

proc dev {kind name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$params
}

# one finger is 10 um wide in every oscillator device
proc unit {name x y l nf gate} {
    dev sg13_hv_nmos $name $x $y [list w 10 l $l nf $nf guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] full_metal 1]
}

proc strip_x {x l i} { expr {$x + 0.15 + $i * ($l + 0.38)} }
proc gate_x {x l i} { expr {$x + 0.34 + $l / 2.0 + $i * ($l + 0.38)} }

# via2 from a Metal2 source/drain strip onto a Metal3 bus
proc tap_strip {x ylo yhi} {
    R via2 [expr {$x - 0.1}] [expr {$ylo + 0.1}] [expr {$x + 0.1}] [expr {$yhi - 0.1}]
}

# sources (outer strips) and drain (middle strip) of a two-finger unit onto 1.2 um buses
proc tap_unit {x l y0 source drain} {
    foreach s {0 2} {
        tap_strip [strip_x $x $l $s] [expr {$y0 + $source}] [expr {$y0 + $source + 1.2}]
    }
    tap_strip [strip_x $x $l 1] [expr {$y0 + $drain}] [expr {$y0 + $drain + 1.2}]
}

proc resistor {kind name x y w l} {
    dev $kind $name $x $y [list w $w l $l bar 0 guard 0]
    if {$w < 1} {
        # narrow head pads are below the Metal2 area rule
        R metal2 [expr {$x + 0.07}] [expr {$y - 0.225}] [expr {$x + $w - 0.07}] [expr {$y + 0.375}]
        R metal2 [expr {$x + 0.07}] [expr {$y + $l + 0.485}] [expr {$x + $w - 0.07}] [expr {$y + $l + 1.085}]
    }
}

# head pads of a resistor cell: Metal2 x range, bottom and top y ranges
proc head {x y w l end} {
    set x1 [expr {$x + 0.07}]
    set x2 [expr {$x + $w - 0.07}]
    if {$end eq "bottom"} {
        return [list $x1 [expr {$y + 0.005}] $x2 [expr {$y + 0.375}]]
    }
    return [list $x1 [expr {$y + $l + 0.485}] $x2 [expr {$y + $l + 0.855}]]
}

# The generator stops at 30 um a side, while the kit allows a MIM of 5625 um2 (MIM.g).
proc cap {name x y size} {
    dev cap_cmim $name $x $y [list w $size l $size lmax 40 wmax 40]
}

proc draw_osc {} {
    load hodxo_osc -silent
    box 0 0 0 0
    set width 120.0

    # SUBSTRATE TIES AND VSS RAIL
    R metal3 0 0 $width 2.5
    tie ptap 0.5 0.6 [expr {$width - 0.5}] 1.1
    foreach y {25.2 40.0 67.6} {
        tie ptap 6.0 $y 114.0 [expr {$y + 0.5}]
    }
    R metal1 6.0 0.6 6.8 68.1
    R metal1 113.2 0.6 114.0 68.1
    for {set x 3.0} {$x < $width - 2} {set x [expr {$x + 10}]} {
        V {via1 via2} $x 0.65 [expr {$x + 0.8}] 1.05
    }

    # ROW A: SINK DEGENERATION, MASTER, FILTER
    resistor rppd r8 45 4 4 9.07
    resistor rppd r9 71 4 4 9.07
    resistor rppd r7 59.5 4 1 10
    resistor rppd r10 4 4 1 46.3
    cap c5 96 3.5 20

    foreach {x bus} {45 29.4 71 31.0} {
        R metal2 [expr {$x + 0.07}] 1.0 [expr {$x + 3.93}] 4.375
        V via2 [expr {$x + 0.5}] 1.6 [expr {$x + 3.5}] 2.2
        R metal2 [expr {$x + 0.07}] 13.555 [expr {$x + 3.93}] 14.6
        V {via2 via3} [expr {$x + 1.0}] 13.8 [expr {$x + 3.0}] 14.4
        R metal4 [expr {$x + 1.0}] 13.8 [expr {$x + 3.0}] [expr {$bus + 1.2}]
        V via3 [expr {$x + 1.0}] $bus [expr {$x + 3.0}] [expr {$bus + 1.2}]
    }

    # r7 from itail down to tg
    R metal2 59.57 14.485 60.43 26.9
    V via2 59.6 26.4 60.4 26.8
    R metal2 59.57 3.6 63.4 4.375
    V {via2 via3} 62.6 3.6 63.4 4.375
    R metal4 62.6 3.6 63.4 28.1
    V via3 62.6 27.5 63.4 28.1

    # r10 from vss up to master
    R metal2 4.07 1.0 4.93 4.375
    V via2 4.2 1.6 4.8 2.2
    R metal2 4.07 50.785 4.93 51.6
    V {via2 via3} 4.2 50.9 4.8 51.5
    R metal4 4.1 32.6 4.9 51.5
    V via3 4.1 32.6 4.9 33.2

    # c5 top plate to tg, bottom plate to vss
    R metal6 92.0 13.1 106.6 15.1
    V {via3 via4 via5} 92.2 13.5 93.8 14.7
    R metal4 92.6 13.5 93.4 28.1
    V via3 92.6 27.5 93.4 28.1
    R metal5 104 0.5 109 3.6
    V {via3 via4} 104.2 0.6 108.8 2.3

    # TAIL ROW: D ABBAABBAAB M5 BAABBAABBA D
    set y0 28.8
    R metal3 57 26.3 63 26.9
    R metal3 20.6 27.5 99.4 28.1
    foreach {net lo hi} {sinkp 0.6 1.8 sinkn 2.2 3.4 xp 4.8 6.0 xn 6.4 7.6} {
        R metal3 20.6 [expr {$y0 + $lo}] 99.4 [expr {$y0 + $hi}]
    }
    R metal3 4.1 [expr {$y0 + 3.8}] 60.0 [expr {$y0 + 4.4}]
    set x 20.66
    set i 0
    foreach kind {D A B B A A B B A A B M B A A B B A A B B A D} {
        if {$kind eq "M"} {
            unit tail$i $x $y0 1 1 bottom
            tap_strip [strip_x $x 1 0] [expr {$y0 + 3.8}] [expr {$y0 + 4.4}]
            set gx [gate_x $x 1 0]
            R metal2 [expr {$gx - 0.25}] 26.3 [expr {$gx + 0.25}] [expr {$y0 + 0.295}]
            V via2 [expr {$gx - 0.2}] 26.4 [expr {$gx + 0.2}] 26.8
            set dx [strip_x $x 1 1]
            tap_strip $dx [expr {$y0 + 9.0}] [expr {$y0 + 9.6}]
            R metal3 [expr {$dx - 0.1}] [expr {$y0 + 9.0}] [expr {$dx + 0.9}] [expr {$y0 + 9.6}]
            V via3 [expr {$dx + 0.2}] [expr {$y0 + 9.0}] [expr {$dx + 0.8}] [expr {$y0 + 9.6}]
            R metal4 [expr {$dx + 0.2}] 26.3 [expr {$dx + 0.8}] [expr {$y0 + 9.6}]
            V via3 [expr {$dx + 0.2}] 26.3 [expr {$dx + 0.8}] 26.9
            set x [expr {$x + 1.68 + 0.44}]
            incr i
            continue
        }
        if {$kind eq "D"} {
            # dummy: gates on top, strips down, all to the substrate ties
            unit tail$i $x $y0 1 2 top
            foreach s {0 1 2} {
                set sx [strip_x $x 1 $s]
                R metal1 [expr {$sx - 0.15}] 25.2 [expr {$sx + 0.15}] [expr {$y0 + 0.6}]
            }
            foreach g {0 1} {
                set gx [gate_x $x 1 $g]
                R metal1 [expr {$gx - 0.3}] [expr {$y0 + 10.3}] [expr {$gx + 0.3}] 40.5
            }
        } else {
            unit tail$i $x $y0 1 2 bottom
            set source [expr {$kind eq "A" ? 0.6 : 2.2}]
            set drain [expr {$kind eq "A" ? 4.8 : 6.4}]
            tap_unit $x 1 $y0 $source $drain
            foreach g {0 1} {
                set gx [gate_x $x 1 $g]
                R metal2 [expr {$gx - 0.15}] 27.5 [expr {$gx + 0.15}] [expr {$y0 + 0.295}]
                V via2 [expr {$gx - 0.15}] 27.6 [expr {$gx + 0.15}] 28.0
            }
        }
        set x [expr {$x + 3.06 + 0.44}]
        incr i
    }

    # ISOLATED P-WELL OF THE PAIR
    R dnwell 9.5 42 110.5 66.5
    R nwell 9.5 42 110.5 44.5
    R nwell 9.5 64 110.5 66.5
    R nwell 9.5 42 12 66.5
    R nwell 108 42 110.5 66.5
    tie hvntap 10.3 42.9 109.7 43.4
    tie hvntap 10.3 65.1 109.7 65.6
    tie hvntap 10.3 42.9 10.8 65.6
    tie hvntap 109.2 42.9 109.7 65.6
    tie hvptap 13 45.5 107 46.0
    tie hvptap 13 62.5 107 63.0
    tie hvptap 13 45.5 13.5 63.0
    tie hvptap 106.5 45.5 107 63.0

    # ring to vdd at both sides
    foreach {x1 x2 ring} {2.0 3.0 10.3 117.0 118.0 109.2} {
        V via1 $ring 65.1 [expr {$ring + 0.5}] 65.6
        R metal2 [expr {min($x1, $ring)}] 64.9 [expr {max($x2, $ring + 0.5)}] 65.8
        V {via2 via3} $x1 64.9 $x2 65.8
        R metal4 $x1 64.9 $x2 208.0
        V {via4 via5} [expr {$x1 - 0.2}] 206.2 [expr {$x2 + 0.2}] 207.8
    }

    # PAIR ROW: D (ABBA)x9 D
    set y0 47.5
    foreach {net lo hi} {xp 0.6 1.8 xn 2.2 3.4 dp 5.6 6.8 dn 7.2 8.4} {
        R metal3 14.6 [expr {$y0 + $lo}] 105.4 [expr {$y0 + $hi}]
    }
    R metal3 14.6 58.7 105.4 59.3
    R metal3 14.6 59.9 105.4 60.5
    set order [concat D [lrepeat 9 A B B A] D]
    set x 14.62
    set i 0
    foreach kind $order {
        unit pair$i $x $y0 0.45 2 top
        if {$kind eq "D"} {
            foreach s {0 1 2} {
                set sx [strip_x $x 0.45 $s]
                R metal1 [expr {$sx - 0.15}] 45.5 [expr {$sx + 0.15}] [expr {$y0 + 0.5}]
            }
            foreach g {0 1} {
                set gx [gate_x $x 0.45 $g]
                R metal2 [expr {$gx - 0.115}] [expr {$y0 + 10.255}] [expr {$gx + 0.115}] [expr {$y0 + 10.9}]
            }
            set ring [expr {$i == 0 ? 13.0 : 107.0}]
            R metal1 [expr {min($ring, $x + 0.35)}] [expr {$y0 + 10.295}] \
                [expr {max($ring, $x + 1.61)}] [expr {$y0 + 10.505}]
        } else {
            set source [expr {$kind eq "A" ? 0.6 : 2.2}]
            set drain [expr {$kind eq "A" ? 5.6 : 7.2}]
            set bus [expr {$kind eq "A" ? 58.7 : 59.9}]
            tap_unit $x 0.45 $y0 $source $drain
            foreach g {0 1} {
                set gx [gate_x $x 0.45 $g]
                R metal2 [expr {$gx - 0.115}] [expr {$y0 + 10.255}] [expr {$gx + 0.115}] [expr {$bus + 0.6}]
                V via2 [expr {$gx - 0.115}] [expr {$bus + 0.1}] [expr {$gx + 0.115}] [expr {$bus + 0.5}]
            }
        }
        set x [expr {$x + 1.96 + 0.44}]
        incr i
    }

    # TRUNKS: xp xn from the bottom edge, drains, gates
    foreach {x top taps} {
        30 90.4 {33.6 48.1}
        90 90.4 {35.2 49.7}
    } {
        R metal4 [expr {$x - 0.7}] 0 [expr {$x + 0.7}] $top
        foreach y $taps { V via3 [expr {$x - 0.7}] $y [expr {$x + 0.7}] [expr {$y + 1.2}] }
    }
    R metal4 55.3 53.1 56.7 181.7
    V via3 55.3 53.1 56.7 54.3
    R metal4 63.3 54.7 64.7 181.7
    V via3 63.3 54.7 64.7 55.9
    R metal4 32.1 59.9 33.1 127.8
    V via3 32.1 59.9 33.1 60.5
    R metal4 86.9 58.7 87.9 127.8
    V via3 86.9 58.7 87.9 59.3
    R metal4 59.0 115.8 61.0 207.8

    # itail down to the bottom edge
    R metal4 57.0 0 57.8 26.9
    V via3 57.0 26.3 57.8 26.9

    # ROW B1: D R1 R2 D, rhigh from the sources to the p-well
    set y1 69.5
    foreach {name x} {d1l 56.75 r1 58.75 r2 60.75 d1r 62.75} {
        resistor rhigh $name $x $y1 0.5 20
    }
    R metal2 58.82 [expr {$y1 - 0.6}] 61.18 [expr {$y1 + 0.375}]
    V {via2 via3} 59.6 [expr {$y1 - 0.6}] 60.4 [expr {$y1 - 0.1}]
    V {via1 via2 via3} 59.6 62.5 60.4 63.0
    R metal4 59.6 62.5 60.4 [expr {$y1 - 0.1}]
    foreach {x trunk} {58.75 29.5 60.75 90.5} {
        set top [expr {$y1 + 20.485}]
        R metal2 [expr {$x + 0.07}] $top [expr {$x + 0.43}] [expr {$top + 0.6}]
        V via2 [expr {$x + 0.07}] [expr {$top + 0.1}] [expr {$x + 0.43}] [expr {$top + 0.5}]
        R metal3 [expr {min($x, $trunk)}] $top [expr {max($x + 0.5, $trunk)}] [expr {$top + 0.6}]
    }
    V via3 29.5 89.985 30.5 90.585
    V via3 89.5 89.985 90.5 90.585

    # ROW B2: D R3a R4a R4b R3b D, rhigh gate bias from vgb
    set y2 93.5
    foreach {name x} {d2l 54.75 r3a 56.75 r4a 58.75 r4b 60.75 r3b 62.75 d2r 64.75} {
        resistor rhigh $name $x $y2 0.5 20
    }
    R metal2 56.82 [expr {$y2 - 0.5}] 59.18 [expr {$y2 + 0.375}]
    V via2 57.0 [expr {$y2 - 0.4}] 57.6 [expr {$y2 + 0.2}]
    R metal3 0 [expr {$y2 - 0.4}] 57.6 [expr {$y2 + 0.2}]
    foreach {x x1 x2 trunk} {60.75 32.1 61.2 32.1 62.75 62.8 87.9 86.9} {
        R metal2 [expr {$x + 0.07}] 91.6 [expr {$x + 0.43}] [expr {$y2 + 0.375}]
        V via2 [expr {$x + 0.07}] 91.7 [expr {$x + 0.43}] 92.1
        R metal3 $x1 91.6 $x2 92.2
        V via3 $trunk 91.6 [expr {$trunk + 1.0}] 92.2
    }
    set top [expr {$y2 + 20.485}]
    R metal2 58.82 $top 61.18 [expr {$top + 0.37}]
    foreach x {56.75 62.75} {
        R metal2 [expr {$x + 0.07}] $top [expr {$x + 0.43}] [expr {$top + 1.2}]
        V via2 [expr {$x + 0.07}] [expr {$top + 0.7}] [expr {$x + 0.43}] [expr {$top + 1.1}]
    }
    R metal3 56.8 [expr {$top + 0.6}] 63.2 [expr {$top + 1.2}]

    # ROW B3: D R5a R6a R6b R5b D, rppd loads in two halves
    set y3 119.0
    foreach {name x} {d3l 44.25 r5a 49.75 r6a 55.25 r6b 60.75 r5b 66.25 d3r 71.75} {
        resistor rppd $name $x $y3 4 6
    }
    R metal2 51.0 117.2 52.6 119.375
    V via2 51.1 117.3 52.5 118.1
    R metal3 51.0 117.2 56.7 118.2
    V via3 55.3 117.2 56.7 118.2
    R metal2 67.4 115.8 69.0 119.375
    V via2 67.5 115.9 68.9 116.7
    R metal3 59.0 115.8 69.0 116.8
    V via3 59.1 115.8 60.9 116.8
    V via2 55.5 119.05 59.0 119.35
    R metal3 55.3 118.6 60.5 119.5
    V via3 59.1 118.6 60.4 119.5
    V via2 61.0 119.05 64.5 119.35
    R metal3 61.0 118.6 64.7 119.5
    V via3 63.3 118.6 64.7 119.5
    set top [expr {$y3 + 6.485}]
    R metal2 55.32 $top 64.68 [expr {$top + 0.37}]
    foreach x {49.75 66.25} {
        R metal2 [expr {$x + 0.07}] $top [expr {$x + 3.93}] [expr {$top + 1.4}]
        V via2 [expr {$x + 0.5}] [expr {$top + 0.9}] [expr {$x + 3.5}] [expr {$top + 1.3}]
    }
    R metal3 49.8 [expr {$top + 0.8}] 70.2 [expr {$top + 1.4}]

    # dummy resistors to the ties below the pair
    foreach {x w l y line} {
        56.75 0.5 20 69.5 55.9
        62.75 0.5 20 69.5 63.6
        54.75 0.5 20 93.5 54.0
        64.75 0.5 20 93.5 65.5
        44.25 4 6 119.0 43.4
        71.75 4 6 119.0 76.3
    } {
        foreach end {bottom top} {
            lassign [head $x $y $w $l $end] x1 y1 x2 y2
            R metal1 [expr {min($x1, $line)}] $y1 [expr {max($x2, $line + 0.3)}] $y2
        }
        R metal1 $line 67.6 [expr {$line + 0.3}] [expr {$y + $l + 0.855}]
    }

    # CC ROW: c2 left (dp to g2), c1 right (dn to g1)
    set yc 128.5
    cap c2 12 $yc 40
    cap c1 66.8 $yc 40
    foreach {x1 x2 via trunk} {32.6 57.1 54.9 32.1 62.9 87.4 62.9 86.9} {
        R metal6 $x1 148.1 $x2 150.1
        R metal5 $via 148.3 [expr {$via + 2.2}] 149.9
        V {via4 via5} [expr {$via + 0.4}] 148.5 [expr {$via + 1.8}] 149.7
        R metal5 [expr {$trunk - 0.5}] 126.9 [expr {$trunk + 1.5}] [expr {$yc + 0.1}]
        V via4 $trunk 127.0 [expr {$trunk + 1.0}] 127.8
    }

    # CL ROW: c3 left (vdd to dp), c4 right (vdd to dn)
    set yl 171.5
    cap c3 20 $yl 32
    cap c4 66.8 $yl 32
    R metal5 53.1 180 57.1 182
    V via4 55.3 180.3 56.7 181.7
    R metal5 62.9 180 66.9 182
    V via4 63.3 180.3 64.7 181.7
    R metal6 35.6 188.1 37.6 208.0
    R metal6 82.4 188.1 84.4 208.0

    # VDD RAIL
    R metal6 0 206 $width 208
    R metal3 0 206 $width 208
    V {via4 via5} 59.3 206.2 60.7 207.8
    foreach x {20 44 74 100} {
        V {via3 via4 via5} $x 206.2 [expr {$x + 1.6}] 207.8
    }
}
