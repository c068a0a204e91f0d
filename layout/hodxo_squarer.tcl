# GEOMETRY HELPERS

proc sq_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc sq_cut {via x y} {
    sq_box $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc sq_vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    sq_box $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Tap strip with one row or column of contacts
proc sq_tap {kind x1 y1 x2 y2} {
    sq_box $kind $x1 $y1 $x2 $y2
    sq_box metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        sq_box ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        sq_box ${kind}c [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    }
}

# DEVICES

# NMOS gates face up and PMOS gates face down, so every gate meets the
# middle channel while drains and sources run out towards the rails.
proc sq_mos {name kind x y w l nf} {
    global sq_pin sq_sd sq_gy
    set p [expr {$l + 0.38}]
    if {$kind eq "n"} {
        set inset 0
        set generator {sg13g2::sg13_hv_nmos topc 1 botc 0}
        set sq_sd($name) [list [expr {$y + 0.21}] [expr {$y + 0.15 + $w}]]
        set sq_gy($name) [expr {$y + $w + 0.4}]
        set bar [expr {$y + $w + 0.295}]
    } else {
        set inset 0.62
        set generator {sg13g2::sg13_hv_pmos topc 0 botc 1}
        set sq_sd($name) [list [expr {$y + 0.65}] [expr {$y + 0.59 + $w}]]
        set sq_gy($name) [expr {$y + 0.4}]
        set bar [expr {$y + 0.295}]
    }
    box [format %.3fum [expr {$x - $inset}]] [format %.3fum $y] \
        [format %.3fum [expr {$x - $inset}]] [format %.3fum $y]
    magic::gencell [lindex $generator 0] $name w $w l $l nf $nf guard 0 \
        {*}[lrange $generator 1 end] full_metal 1
    set sq_pin($name.e) {}
    set sq_pin($name.o) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sq_pin($name.[expr {$i % 2 ? "o" : "e"}]) [expr {$x + 0.15 + $i * $p}]
    }
    set sq_pin($name.g) [expr {$x + 0.15 + ($nf / 2 + 0.5) * $p}]
    if {$nf > 1} {
        sq_box metal1 [expr {$x + 0.05 + 0.5 * $p}] $bar \
            [expr {$x + 0.25 + ($nf - 0.5) * $p}] [expr {$bar + 0.21}]
        set reach [expr {$kind eq "n" ? 0.6 : -0.6}]
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$x + 0.15 + ($i + 0.5) * $p}]
            sq_vwire metal2 $xg $sq_gy($name) [expr {$sq_gy($name) + $reach}]
        }
    }

    # Narrow strips fall below the Metal1 and Metal2 minimum areas (M1.d,
    # M2.d), so they are lengthened away from the gate.
    if {$w < 0.8} {
        lassign $sq_sd($name) bottom top
        foreach x [concat $sq_pin($name.e) $sq_pin($name.o)] {
            if {$kind eq "n"} {
                sq_vwire metal1 $x [expr {$bottom - 0.21}] [expr {$bottom + 0.1}] 0.3
                sq_vwire metal2 $x [expr {$bottom - 0.5}] [expr {$bottom + 0.1}]
            } else {
                sq_vwire metal1 $x [expr {$top - 0.1}] [expr {$top + 0.21}] 0.3
                sq_vwire metal2 $x [expr {$top - 0.1}] [expr {$top + 0.5}]
            }
        }
    }
}

proc sq_res {name kind x y w l} {
    global sq_pin sq_ry
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
    foreach end {t b} head [list [expr {$y + $l + 0.67}] [expr {$y + 0.19}]] {
        set sq_pin($name.$end) [expr {$x + $w / 2.0}]
        set sq_ry($name.$end) $head
    }
}

# Series resistor segments joined head to head on Metal2
proc sq_join {a b} {
    global sq_pin sq_ry
    set y $sq_ry($a)
    sq_box metal2 $sq_pin($a) [expr {$y - 0.15}] $sq_pin($b) [expr {$y + 0.15}]
}

# WIRING

# One Metal3 track at height y, tied to the listed terminals: dev.e and
# dev.o are the even and odd diffusion strips, dev.g the gate, seg.t and
# seg.b the resistor heads, and a bare number only stretches the track.
proc sq_net {y args} {
    global sq_pin sq_sd sq_gy sq_ry
    set xs {}
    foreach term $args {
        if {[string is double $term]} {
            lappend xs $term
            continue
        }
        lassign [split $term .] dev end
        switch $end {
            e - o {
                lassign $sq_sd($dev) bottom top
                foreach x $sq_pin($term) {
                    if {$y > $top - 0.145} {
                        sq_vwire metal2 $x [expr {$top - 0.1}] [expr {$y + 0.15}]
                    } elseif {$y < $bottom + 0.145} {
                        sq_vwire metal2 $x [expr {$bottom + 0.1}] [expr {$y - 0.15}]
                    }
                    sq_cut via2 $x $y
                    lappend xs $x
                }
            }
            default {
                set x $sq_pin($term)
                set from [expr {$end eq "g" ? $sq_gy($dev) : $sq_ry($term)}]
                set to [expr {$y > $from ? $y + 0.15 : $y - 0.15}]
                sq_vwire metal2 $x $from $to
                sq_cut via2 $x $y
                lappend xs $x
            }
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.5} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$mid - 0.25}]
        set x2 [expr {$mid + 0.25}]
    }
    sq_box metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Metal4 riser with a via3 at each listed track
proc sq_riser {x args} {
    set y1 [expr {[tcl::mathfunc::min {*}$args] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$args] + 0.15}]
    sq_vwire metal4 $x $y1 $y2 0.3
    foreach y $args {
        sq_cut via3 $x $y
    }
}

# Supply strap over a tap row, where the source stubs end
proc sq_strap {x1 x2 y} {
    sq_box metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    sq_box via1 [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    sq_box via2 [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
}

proc sq_supply {y args} {
    global sq_pin sq_sd
    foreach term $args {
        lassign [split $term .] dev end
        lassign $sq_sd($dev) bottom top
        foreach x $sq_pin($term) {
            if {$y < $bottom} {
                sq_vwire metal2 $x $y [expr {$bottom + 0.1}]
            } else {
                sq_vwire metal2 $x [expr {$top - 0.1}] $y
            }
        }
    }
}

# MIM top plate to a Metal3 pin pad at the left edge
proc sq_top_plate {y} {
    sq_box metal4 0.55 [expr {$y - 0.25}] 1.05 [expr {$y + 0.25}]
    sq_cut via3 0.8 $y
    sq_cut via4 0.8 $y
    sq_box metal5 0.55 [expr {$y - 0.41}] 2.32 [expr {$y + 0.41}]
    sq_box via5 1.6 [expr {$y - 0.31}] 2.22 [expr {$y + 0.31}]
    sq_box metal6 1.28 [expr {$y - 0.82}] 6.0 [expr {$y + 0.82}]
}

# MIM bottom plate tab, brought down to Metal3 at (x, y)
proc sq_bottom_plate {x y y1 y2} {
    sq_box metal5 16.6 $y1 [expr {$x + 0.25}] $y2
    sq_box metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    sq_cut via4 $x $y
    sq_cut via3 $x $y
}

proc sq_pad {name x1 y1 x2 y2} {
    sq_box metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make
}

# CELL

proc draw_squarer {} {
    global sq_pin sq_ry
    load hodxo_squarer -silent
    set width 136.6
    set height 34.0

    # Row origins and track heights
    set yn 4.6
    set yp 18.6
    set xm 72.0
    set B {2.6 3.3 4.0}
    set R0 [expr {$yn + 0.38}]
    set R1 [expr {$yn + 1.08}]
    set P0 [expr {$yp + 0.9}]
    set M {10.8 11.6 12.4 13.2 14.0 14.8 15.6 16.4}
    lassign $M m0 m1 m2 m3 m4 m5 m6 m7

    # INPUT CAPACITORS
    foreach name {CC1 CC2} y {2.5 18.3} {
        box 3.5um [format %.3fum $y] 3.5um [format %.3fum $y]
        magic::gencell sg13g2::cap_cmim $name w 12 l 12
    }
    sq_top_plate 9.1
    sq_top_plate 24.9
    sq_bottom_plate 17.8 15.0 14.6 15.4
    sq_bottom_plate 17.8 19.0 18.6 19.4

    # RESISTOR BANK
    set yr 4.6
    sq_res RB1_1 rhigh 19.0 $yr 0.5 25
    sq_res RB1_2 rhigh 20.5 $yr 0.5 25
    for {set i 1} {$i <= 10} {incr i} {
        sq_res RCM_$i rppd [expr {20.0 + 2 * $i}] $yr 1 23
    }
    sq_res RB2_1 rhigh 42.0 $yr 0.5 25
    sq_res RB2_2 rhigh 43.5 $yr 0.5 25
    foreach i {1 2 3} x {45.5 47.5 49.5} {
        sq_res RL1A_$i rppd $x $yr 1 25
    }
    foreach i {1 2 3 4} x {51.5 54.5 57.5 60.5} {
        sq_res RC1_$i rppd $x $yr 2 25
    }
    foreach i {3 2 1} x {64.0 66.0 68.0} {
        sq_res RL1B_$i rppd $x $yr 1 25
    }
    sq_join RB1_1.t RB1_2.t
    sq_join RB2_1.b RB2_2.b
    for {set i 1} {$i < 10} {incr i} {
        set end [expr {$i % 2 ? "t" : "b"}]
        sq_join RCM_$i.$end RCM_[expr {$i + 1}].$end
    }
    foreach r {RL1A RL1B} {
        sq_join ${r}_1.t ${r}_2.t
        sq_join ${r}_2.b ${r}_3.b
    }
    sq_join RC1_1.b RC1_2.b
    sq_join RC1_2.t RC1_3.t
    sq_join RC1_3.b RC1_4.b

    # FRONT END: bias diode, input pair and tail
    sq_mos MT0 n $xm $yn 2 1 1
    sq_mos MA1 n [expr {$xm + 2.48}] $yn 4 0.9 4
    sq_mos MT1 n [expr {$xm + 8.70}] $yn 2 1 4
    sq_mos MA2 n [expr {$xm + 15.32}] $yn 4 0.9 4

    # COMPARATORS: half B mirrors half A
    set xa [expr {$xm + 22.34}]
    set xb [expr {$xm + 47.10}]
    foreach {name dx} {MKA1 0 MKA2 1.93 MCA1 3.86 MCA2 9.65} {
        sq_mos $name n [expr {$xa + $dx}] $yn [expr {[string match MC* $name] ? 4 : 2}] 0.45 1
    }
    sq_mos MTA n [expr {$xa + 5.79}] $yn 2 1 2
    foreach {name dx} {MKB1 9.65 MKB2 7.72 MCB1 5.79 MCB2 0} {
        sq_mos $name n [expr {$xb + $dx}] $yn [expr {[string match MC* $name] ? 4 : 2}] 0.45 1
    }
    sq_mos MTB n [expr {$xb + 1.93}] $yn 2 1 2
    foreach {name dx} {MDA4 0 MDA3 1.93 MDA1 3.86 MDA2 9.65} {
        sq_mos $name p [expr {$xa + $dx}] $yp 4 0.45 1
    }
    foreach {name dx} {MDB4 9.65 MDB3 7.72 MDB1 5.79 MDB2 0} {
        sq_mos $name p [expr {$xb + $dx}] $yp 4 0.45 1
    }

    # LATCH AND OUTPUT
    set xl [expr {$xm + 34.72}]
    foreach {n p wn wp} {MN2A MP2A 1.5 3 MN1A MP1A 0.6 1.2 MNXB MPXB 0.4 0.8 \
                         MNXA MPXA 0.4 0.8 MN1B MP1B 0.6 1.2 MN2B MP2B 1.5 3} {
        sq_mos $n n $xl $yn $wn 0.45 1
        sq_mos $p p $xl $yp $wp 0.45 1
        set xl [expr {$xl + 1.93}]
    }
    set xo [expr {$xm + 59.48}]
    sq_mos MN3 n $xo $yn 5 0.45 1
    sq_mos MP3 p $xo $yp 5 0.45 2

    # SUBSTRATE AND WELL TIES
    sq_tap hvptap 0.5 0.3 [expr {$width - 0.5}] 1.9
    sq_tap hvptap 70.4 0.3 71.0 17.8
    sq_tap hvptap 135.0 0.3 135.6 17.8
    sq_tap hvptap 70.4 17.2 135.6 17.8
    set xw1 [expr {$xa - 0.62}]
    set xw2 [expr {$xo + 2.62}]
    sq_box nwell $xw1 $yp $xw2 33.62
    sq_tap hvntap [expr {$xw1 + 0.62}] 32.0 [expr {$xw2 - 0.62}] 33.0

    # SUPPLIES
    sq_strap 0.5 [expr {$width - 0.5}] 1.55
    sq_strap [expr {$xw1 + 0.62}] [expr {$xw2 - 0.62}] 32.8
    sq_supply 1.55 MT0.o MT1.e MKA1.e MKA2.e MTA.e MN2A.o MN1A.e MNXB.o \
        MNXA.e MN1B.o MN2B.e MTB.e MKB2.o MKB1.o MN3.e
    sq_supply 32.8 MDA4.e MDA3.e MDA1.o MDA2.e MP2A.o MP1A.e MPXB.o \
        MPXA.e MP1B.o MP2B.e MDB2.o MDB1.e MDB3.o MDB4.o MP3.e
    sq_vwire metal2 $sq_pin(RC1_4.t) $sq_ry(RC1_4.t) 32.65
    sq_cut via2 $sq_pin(RC1_4.t) 32.5

    # BIAS
    sq_net 17.0 0.15 RB1_2.b RCM_1.b RB2_1.t
    sq_net [lindex $B 2] RCM_10.b MT0.e
    sq_net $R0 MT0.e
    sq_riser $sq_pin(MT0.e) $R0 $m3
    sq_net $m3 MT0.g MT1.g MTA.g MTB.g [lindex $sq_pin(MT0.e) 0]

    # INPUT PAIR
    sq_net 15.0 17.8 RB1_1.b MA1.g
    sq_net 19.0 17.8 RB2_2.t MA2.g
    sq_net $R1 MA1.e MT1.o MA2.e
    sq_net 31.1 RL1A_3.t RC1_1.t RL1B_3.t
    sq_net [lindex $B 1] RL1A_1.b MA1.o
    sq_net [lindex $B 0] RL1B_1.b MA2.o
    set x1n [lindex $sq_pin(MA1.o) 0]
    set x1p [lindex $sq_pin(MA2.o) 0]
    sq_riser $x1n [lindex $B 1] $m1
    sq_riser $x1p [lindex $B 0] $m2
    sq_net $m1 $x1n MCA1.g MCB2.g
    sq_net $m2 $x1p MCA2.g MCB1.g

    # COMPARATOR HALVES
    sq_net $R1 MCA1.o MTA.o MCA2.e
    sq_net $R1 MCB2.o MTB.o MCB1.e
    foreach {net n p track} {ka MKA1.o MDA4.o 0 ca MKA2.o MDA3.o 4 ma1 MCA1.e MDA1.e 5 \
                             ma2 MCA2.o MDA2.o 6 kb MKB1.e MDB4.e 0 cb MKB2.e MDB3.e 4 \
                             mb1 MCB1.o MDB1.o 5 mb2 MCB2.e MDB2.e 6} {
        set x $sq_pin($n)
        set riser($net) $x
        sq_net $R0 $n
        sq_net $P0 $p
        sq_riser $x $R0 [lindex $M $track] $P0
    }
    sq_net $m0 $riser(ka) MKA1.g MKA2.g
    sq_net $m0 $riser(kb) MKB1.g MKB2.g
    sq_net $m5 $riser(ma1) MDA1.g MDA4.g
    sq_net $m5 $riser(mb1) MDB1.g MDB4.g
    sq_net $m6 $riser(ma2) MDA2.g MDA3.g
    sq_net $m6 $riser(mb2) MDB2.g MDB3.g
    sq_net $m4 $riser(ca) MN1A.g MP1A.g
    sq_net $m4 $riser(cb) MN1B.g MP1B.g

    # LATCH
    foreach {net n1 n2 p1 p2 track gates} {
        ya MN1A.o MNXB.e MP1A.o MPXB.e 5 {MN2A.g MP2A.g MNXA.g MPXA.g}
        yb MNXA.o MN1B.e MPXA.o MP1B.e 6 {MN2B.g MP2B.g MNXB.g MPXB.g}
    } {
        set x [expr {($sq_pin($n1) + $sq_pin($n2)) / 2.0}]
        sq_net $R0 $n1 $n2
        sq_net $P0 $p1 $p2
        sq_riser $x $R0 [lindex $M $track] $P0
        sq_net [lindex $M $track] $x {*}$gates
    }
    foreach {n p} {MN2A.e MP2A.e MN2B.o MP2B.o MN3.o MP3.o} {
        sq_net $R0 $n
        sq_net $P0 $p
    }
    sq_riser $sq_pin(MN2A.e) $R0 $m7 $P0
    sq_riser $sq_pin(MN2B.o) $R0 $P0
    sq_riser $sq_pin(MN3.o) $R0 $m3 $P0
    sq_net $m7 $sq_pin(MN2A.e) MN3.g MP3.g

    sq_net $m3 $sq_pin(MN3.o) [expr {$width - 0.15}]

    # PINS
    sq_pad vdd 0 32.0 $width $height
    sq_pad vss 0 0 $width 2.0
    sq_pad dp 0 8.6 1.2 9.6
    sq_pad dn 0 24.4 1.2 25.4
    sq_pad ibsq 0 16.5 1.2 17.5
    sq_pad clk [expr {$width - 1.2}] [expr {$m3 - 0.5}] $width [expr {$m3 + 0.5}]
    select top cell
}
