# shared helpers
# Coordinates are in um and snap to the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with metal1 run on in y and metal2 in x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square m2c $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.6
    square m3c $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.6
    square metal4 $x $y 0.6
    square via3 $x $y 0.32
}

# metal4 down to metal2: via3 at (x, y), via2 1 um below it on a metal3 pad
proc drop_metal4 {x y} {
    square via3 $x $y 0.4
    rect metal3 [expr {$x - 0.4}] [expr {$y + 0.4}] [expr {$x + 0.4}] [expr {$y - 1.4}]
    square m3c $x [expr {$y - 1.0}] 0.32
}

# kit device with the lower left corner of its outline at (x, y)
proc device {name model x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
}

# kit device with its own origin, the device's centre, at (x, y)
proc device_centred {name model x y args} {
    device $name $model 0 0 {*}$args
    # The generator puts the lower left corner of FIXED_BBOX, in internal units of 5 nm, on the box.
    set outline [cellname property [instance list celldef $name] FIXED_BBOX]
    set x0 [expr {-0.005 * [lindex $outline 0]}]
    set y0 [expr {-0.005 * [lindex $outline 1]}]
    select cell $name
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    move to [um $x] [um $y]
    select clear
}

# empty cell in memory, made the edit cell
# Creating it first keeps load from looking for a .mag file.
proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# left-right flip in place
proc mirror {name} {
    select cell $name
    sideways
    select clear
}

# port label on metal
# Ports are numbered in the order drawn: draw them in the schematic's order.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_hwp_bridge {} {
    new_cell hwp_bridge

    # floorplan, in um
    # The resistor array sits between two mirrored capacitor columns; every net of one half is the mirror of the
    # other half's, so XP and XN, INP and INN carry equal wiring.
    set pitch 1.21                ;# resistor column pitch of the generator at w = 1
    set unit 24.84                ;# capacitor unit, 1.25 pF
    # Magic adds the metal4 top plate's overlap of metal3 to the MIM device, although the capm between them shields
    # it (84 aF/um^2, 56 fF a unit at full cover). A 2 um contact strip on the side of the exit keeps that under 1 %.
    set cover +8
    set cap_w 26.7                ;# unit footprint in metal3, bottom-plate contact included
    set cap_h 25.24
    set cap_gap 2.0               ;# capm.11 needs 1.34 um from capm to another plate's metal3
    set xcap 8.4                  ;# left capacitor column
    set x0 [expr {$xcap + $cap_w + 1.5}]   ;# resistor array, left guard-ring line
    set y0 15.0                   ;# resistor array, bottom guard-ring line
    set xm [expr {$x0 + 21.03}]   ;# mirror axis
    set ytop [expr {$y0 + 162.13}]
    set ycap [expr {$y0 + 81.065 - (5 * $cap_h + 4 * $cap_gap) / 2.0}]

    # resistor array
    # Columns 0 and 33 are dummies. The 32 segments are A = R_s+, B = R_p+, C = R_s-, D = R_p-; the second half
    # is the mirror of the first with + and - exchanged, and each resistor's centroid is the array's centre.
    device rarray res_generic_po $x0 $y0 w 1 l 156.7 nx 34 guard 1
    set order ACBDDBCAACBDDBCACADBBDACCADBBDAC

    # column centres; segment position p sits in column p + 1
    set colx {}
    for {set i 0} {$i < 34} {incr i} {
        lappend colx [expr {$x0 + 1.065 + $pitch * $i}]
    }
    set pad_bottom [expr {$y0 + 1.0}]
    set pad_top [expr {$y0 + 161.0}]

    # dummies tied to the guard ring
    foreach i {0 33} {
        set x [lindex $colx $i]
        rect li [expr {$x - 0.25}] [expr {$y0 + 2.5}] [expr {$x + 0.25}] [expr {$y0 + 0.05}]
        rect li [expr {$x - 0.25}] [expr {$ytop - 0.05}] [expr {$x + 0.25}] [expr {$ytop - 2.5}]
    }

    # series chains
    # Segment k of a resistor joins segment k+1 at the top when k is odd, at the bottom when k is even, so both
    # free ends of every resistor sit at the bottom of the array.
    set links {}
    set ends {}
    foreach letter {A B C D} {
        set q {}
        for {set p 0} {$p < 32} {incr p} {
            if {[string index $order $p] eq $letter} {lappend q $p}
        }
        for {set k 0} {$k < 7} {incr k} {
            set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
            lappend links [list $side [lindex $q $k] [lindex $q [expr {$k + 1}]]]
        }
        dict set ends $letter [list [lindex $q 0] [lindex $q 7]]
    }

    # link tracks, first fit from the left
    foreach side {top bottom} {
        set used {}
        set mine [lsort -integer -index 1 [lsearch -all -inline -index 0 $links $side]]
        foreach link $mine {
            lassign $link where a b
            set t 0
            while {[dict exists $used $t] && [dict get $used $t] >= $a} {incr t}
            dict set used $t $b
            set xa [lindex $colx [expr {$a + 1}]]
            set xb [lindex $colx [expr {$b + 1}]]
            if {$side eq "top"} {
                set y [expr {$ytop + 1.0 + $t}]
                set ypad $pad_top
            } else {
                set y [expr {$y0 - 1.0 - $t}]
                set ypad $pad_bottom
            }
            foreach x [list $xa $xb] {
                rect metal1 [expr {$x - 0.25}] $ypad [expr {$x + 0.25}] [expr {$y + ($y > $ypad ? 0.25 : -0.25)}]
                square m2c $x $y 0.3
            }
            rect metal2 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
        }
    }

    # crossing lines below the array
    # Ordered so that XP and XN, and each drive net and its top node, see mirrored neighbours.
    set lines {DRVP drvp_top XP XN drvn_top DRVN}
    set liney {}
    for {set j 0} {$j < 6} {incr j} {
        dict set liney [lindex $lines $j] [expr {$y0 - 6.5 - 1.5 * $j}]
    }
    set reach {}
    foreach net $lines {dict set reach $net {}}

    # free ends of the chains
    # A runs from drvp_top to XP, B from XP to INP, C from drvn_top to XN, D from XN to INN.
    set endnets [dict create \
        A {drvp_top XP} B {INP XP} C {XN drvn_top} D {XN INN}]
    set ports {}
    foreach letter {A B C D} {
        foreach p [dict get $ends $letter] net [dict get $endnets $letter] {
            set x [lindex $colx [expr {$p + 1}]]
            if {$net in {INP INN}} {
                rect metal1 [expr {$x - 0.25}] $pad_bottom [expr {$x + 0.25}] 0
                dict set ports $net $x
            } else {
                set y [dict get $liney $net]
                rect metal1 [expr {$x - 0.25}] $pad_bottom [expr {$x + 0.25}] [expr {$y - 0.25}]
                square m2c $x $y 0.3
                dict lappend reach $net $x
            }
        }
    }

    # capacitor columns
    # Left column A B P B A from the bottom, right column its mirror with + and - exchanged. A is C_s+ (top plate
    # drvp_top, bottom DRVP), B is C_s-, P is one half of C_p with its top plate on XP; the right P has its top
    # plate on XN, so both nodes carry one bottom plate.
    set swap {drvp_top drvn_top drvn_top drvp_top DRVP DRVN DRVN DRVP XP XN XN XP}
    set kinds {A {drvp_top DRVP} B {drvn_top DRVN} P {XP XN}}
    # Neighbouring buses belong to one half, or are both drive nets.
    set buses {XP drvp_top DRVP DRVN drvn_top XN}
    set left_column {A B P B A}
    set y_top_stub 16.0
    set y_bottom_stub 8.0
    set taps {}
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$ycap + $r * ($cap_h + $cap_gap)}]
        foreach side {left right} {
            lassign [dict get $kinds [lindex $left_column $r]] top bottom
            if {$side eq "left"} {
                device c${r}l cap_mim_m3_1 $xcap $y w $unit l $unit ccov $cover
                set s 1.0
                set xin $xcap
            } else {
                set top [dict get $swap $top]
                set bottom [dict get $swap $bottom]
                set xr [expr {2 * $xm - $xcap - $cap_w}]
                device c${r}r cap_mim_m3_1 $xr $y w $unit l $unit ccov $cover
                mirror c${r}r
                set s -1.0
                set xin [expr {2 * $xm - $xcap}]
            }
            # top plate: metal4 out to its bus, then via3 and via2 down to metal2
            set k [lsearch $buses [expr {$side eq "left" ? $top : [dict get $swap $top]}]]
            set xb [expr {$xin - $s * (2.0 + 1.2 * $k)}]
            set yt [expr {$y + $y_top_stub}]
            rect metal4 [expr {$xin + $s * 1.0}] [expr {$yt - 0.5}] [expr {$xb - $s * 0.4}] [expr {$yt + 0.5}]
            drop_metal4 $xb $yt
            dict lappend taps $top [list $xb [expr {$yt - 1.0}]]
            # bottom plate: metal3 out to its bus, then via2
            set k [lsearch $buses [expr {$side eq "left" ? $bottom : [dict get $swap $bottom]}]]
            set xb [expr {$xin - $s * (2.0 + 1.2 * $k)}]
            set yb [expr {$y + $y_bottom_stub}]
            rect metal3 [expr {$xin + $s * 0.1}] [expr {$yb - 0.5}] [expr {$xb - $s * 0.4}] [expr {$yb + 0.5}]
            square m3c $xb $yb 0.32
            dict lappend taps $bottom [list $xb $yb]
        }
    }

    # channel buses down to the crossing lines
    # metal2 in the channels, metal1 across the lines
    set ybus_end [expr {$y0 - 5.0}]
    dict for {net list} $taps {
        foreach xb [lsort -unique -real [lmap t $list {lindex $t 0}]] {
            set ymax $ybus_end
            foreach t $list {
                if {abs([lindex $t 0] - $xb) < 0.01 && [lindex $t 1] > $ymax} {set ymax [lindex $t 1]}
            }
            rect metal2 [expr {$xb - 0.3}] [expr {$ymax + 0.3}] [expr {$xb + 0.3}] [expr {$ybus_end - 0.25}]
            square m2c $xb $ybus_end 0.3
            set y [dict get $liney $net]
            # DRVP leaves at the left edge, DRVN at the right
            set port [expr {($net eq "DRVP" && $xb < $xm) || ($net eq "DRVN" && $xb > $xm)}]
            set ylow [expr {$port ? 0 : $y - 0.25}]
            rect metal1 [expr {$xb - 0.25}] [expr {$ybus_end + 0.25}] [expr {$xb + 0.25}] $ylow
            square m2c $xb $y 0.3
            dict lappend reach $net $xb
            if {$port} {dict set ports $net $xb}
        }
    }
    foreach net $lines {
        set xs [lsort -real [dict get $reach $net]]
        set y [dict get $liney $net]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }

    # substrate tie at the guard ring's corner
    square li $x0 $y0 0.4
    square mcon $x0 $y0 0.23
    rect metal1 [expr {$x0 - 0.25}] [expr {$y0 + 0.25}] [expr {$x0 + 0.25}] 0
    dict set ports VSS $x0

    # ports on metal1 at the bottom edge
    foreach net {VSS DRVP DRVN INP INN} {
        set x [dict get $ports $net]
        pin $net metal1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    }
    select clear
}

proc draw_hwp_cint {} {
    new_cell hwp_cint

    # capacitor array, in um
    # 6 x 6 units in a checkerboard, C1 where row + column is even. Columns come in mirrored pairs around a channel
    # of four metal2 buses; each unit leaves its top plate on metal4 and its bottom plate on metal3 into the channel.
    set unit 28.71                ;# 1.667 pF with its perimeter, 18 give 30.0 pF
    set cap_w 30.57               ;# unit footprint in metal3, bottom-plate contact included
    set cap_h 29.11
    # Magic adds the metal4 top plate's overlap of metal3 to the MIM device, although the capm between them shields
    # it (84 aF/um^2, 75 fF a unit at full cover). A 2.3 um contact strip on the channel side keeps that under 1 %.
    set cover +8
    set row_pitch [expr {$cap_h + 1.2}]   ;# capm 1.6 um apart
    set channel 7.4                       ;# capm to capm; other metal3 stays 1.34 um from any capm (capm.11)
    set pair_pitch [expr {2 * $cap_w + $channel - 0.4 + 1.0}]
    set xa 0.0
    set ya 34.0
    set buses {C1O C1I C2I C2O}
    set width [expr {2 * $pair_pitch + 2 * $cap_w + $channel - 0.4}]
    set xm [expr {$xa + $width / 2.0}]

    set taps {}
    for {set pair 0} {$pair < 3} {incr pair} {
        set xl [expr {$xa + $pair * $pair_pitch}]
        set xr [expr {$xl + $cap_w + $channel - 0.4}]
        set bus0 [expr {$xl + $cap_w - 0.2 + 1.84}]
        for {set r 0} {$r < 6} {incr r} {
            set y [expr {$ya + $r * $row_pitch}]
            foreach side {left right} {
                set c [expr {2 * $pair + ($side eq "right")}]
                set cap [expr {($r + $c) % 2 == 0 ? 1 : 2}]
                if {$side eq "left"} {
                    # flipped, so its top-plate strip faces the channel
                    device c${r}_$c cap_mim_m3_1 $xl $y w $unit l $unit ccov $cover
                    mirror c${r}_$c
                    set edge [expr {$xl + $cap_w}]
                    set s 1.0
                    set yt [expr {$y + 6.0}]
                    set yb [expr {$y + 11.0}]
                } else {
                    device c${r}_$c cap_mim_m3_1 $xr $y w $unit l $unit ccov $cover
                    set edge $xr
                    set s -1.0
                    set yt [expr {$y + 18.0}]
                    set yb [expr {$y + 23.0}]
                }
                # top plate: metal4 to its bus, via3 and via2 down to metal2
                set xb [expr {$bus0 + 1.2 * [lsearch $buses C${cap}I]}]
                rect metal4 [expr {$edge - $s * 1.5}] [expr {$yt - 0.5}] [expr {$xb + $s * 0.4}] [expr {$yt + 0.5}]
                drop_metal4 $xb $yt
                dict lappend taps C${cap}I [list $xb [expr {$yt - 1.0}]]
                # bottom plate: metal3 to its bus, via2
                set xb [expr {$bus0 + 1.2 * [lsearch $buses C${cap}O]}]
                rect metal3 [expr {$edge - $s * 0.1}] [expr {$yb - 0.5}] [expr {$xb + $s * 0.4}] [expr {$yb + 0.5}]
                square m3c $xb $yb 0.32
                dict lappend taps C${cap}O [list $xb $yb]
            }
        }
    }

    # channel buses down to the lines under the array
    set ylines {C1O 31.0 C1I 29.5 C2I 28.0 C2O 26.5}
    set ydrop 32.5
    dict for {net list} $taps {
        foreach xb [lsort -unique -real [lmap t $list {lindex $t 0}]] {
            set ymax $ydrop
            foreach t $list {
                if {abs([lindex $t 0] - $xb) < 0.01 && [lindex $t 1] > $ymax} {set ymax [lindex $t 1]}
            }
            set y [dict get $ylines $net]
            rect metal2 [expr {$xb - 0.3}] [expr {$ymax + 0.3}] [expr {$xb + 0.3}] [expr {$ydrop - 0.25}]
            square m2c $xb $ydrop 0.3
            rect metal1 [expr {$xb - 0.25}] [expr {$ydrop + 0.25}] [expr {$xb + 0.25}] [expr {$y - 0.25}]
            square m2c $xb $y 0.3
        }
    }
    # lines, and drops to the bottom edge beside the switches, C1 left and C2 right of the centre line
    set portx {}
    foreach net {C1O C1I C2I C2O} dx {-36 -34 34 36} {
        set y [dict get $ylines $net]
        set xs [lsort -real [lmap t [dict get $taps $net] {lindex $t 0}]]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
        set x [expr {$xm + $dx}]
        square m2c $x $y 0.3
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.25}] [expr {$x + 0.15}] 0
        dict set portx $net $x
    }

    # reset switches, mirrored about the array's centre line
    # INP and INN ties at +-20 um, the transmission gate's nmos left and pmos right of the centre.
    set ys 17.5
    set lines {OUTP 9.0 OUTN 7.5 VCM_IN 6.0 RST 4.5 VSS 3.0}
    set devices [list \
        xrip nfet_01v8 2 0.15 [expr {$xm - 20}] INP VCM_IN RST 0.79 1.785 \
        xrin nfet_01v8 2 0.15 [expr {$xm + 20}] VCM_IN INN RST 0.79 1.785 \
        xron nfet_01v8 6 0.15 [expr {$xm - 4}] OUTP OUTN RST 0.79 3.785 \
        xrop pfet_01v8_lvt 12 0.35 [expr {$xm + 4}] OUTP OUTN RSTB 0.89 6.83]
    set drops {}
    foreach {name model w l x left rightnet gate hx hy} $devices {
        device $name $model [expr {$x - $hx}] [expr {$ys - $hy}] w $w l $l nf 1 guard 1 topc 0
        # source and drain: via1 on a widened strip, metal2 out of the ring, metal1 down
        set half [expr {$w / 2.0}]
        set inner [expr {$model eq "nfet_01v8" ? 0.105 : 0.205}]
        foreach net [list $left $rightnet] sx {-1 1} {
            set xs [expr {$x + $sx * ($inner + 0.16)}]
            set xo [expr {$x + $sx * 2.0}]
            rect metal1 [expr {$x + $sx * $inner}] [expr {$ys - 0.4}] [expr {$x + $sx * ($inner + 0.32)}] [expr {$ys + 0.4}]
            square m2c $xs $ys 0.26
            rect metal2 [expr {$xs - $sx * 0.13}] [expr {$ys - 0.25}] [expr {$xo + $sx * 0.25}] [expr {$ys + 0.25}]
            square m2c $xo $ys 0.3
            lappend drops [list $net $xo [expr {$ys + 0.25}]]
        }
        # gate: bottom poly contact straight down
        set yg [expr {$ys - ($model eq "nfet_01v8" ? $half + 0.275 : $half + 0.32)}]
        lappend drops [list $gate $x $yg]
        # body tie at the ring's outer lower corner
        set xc [expr {$x + ($x < $xm ? -$hx : $hx)}]
        set yc [expr {$ys - $hy}]
        square li $xc $yc 0.4
        square mcon $xc $yc 0.23
        lappend drops [list [expr {$model eq "nfet_01v8" ? "VSS" : "VDD"}] $xc [expr {$yc + 0.2}]]
    }
    set spans {}
    foreach drop $drops {
        lassign $drop net x ytop
        if {$net in {INP INN RSTB VDD}} {
            rect metal1 [expr {$x - 0.15}] $ytop [expr {$x + 0.15}] 0
            dict set portx $net $x
        } else {
            set y [dict get $lines $net]
            rect metal1 [expr {$x - 0.15}] $ytop [expr {$x + 0.15}] [expr {$y - 0.25}]
            square m2c $x $y 0.3
            dict lappend spans $net $x
        }
    }
    # line drops to the bottom edge
    dict set portx OUTP [expr {$xm - 8}]
    dict set portx OUTN [expr {$xm + 8}]
    dict set portx VCM_IN $xm
    dict set portx RST [expr {$xm - 12}]
    dict set portx VSS [expr {$xm - 14}]
    foreach net {OUTP OUTN VCM_IN RST VSS} {
        set x [dict get $portx $net]
        set y [dict get $lines $net]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.25}] [expr {$x + 0.15}] 0
        square m2c $x $y 0.3
        dict lappend spans $net $x
    }
    foreach net {OUTP OUTN VCM_IN RST VSS} {
        set xs [lsort -real [dict get $spans $net]]
        set y [dict get $lines $net]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }

    # ports on metal1 at the bottom edge
    foreach net {VDD VSS C1I C1O C2I C2O INP INN OUTP OUTN VCM_IN RST RSTB} {
        set x [dict get $portx $net]
        pin $net metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    }
    select clear
}

# segment centres of the core array (pitch 1.21) and the level string (pitch 1.71)
proc hwp_bias_core_x {i} {
    return [expr {8.615 + ($i - 5) * 1.21}]
}

proc hwp_bias_level_x {i} {
    return [expr {82.79 + ($i - 36.5) * 1.71}]
}

proc draw_hwp_bias {} {
    new_cell hwp_bias
    set width 147.2

    # VSS rail
    rect metal1 0 0 $width 0.715

    # nmos row
    # Dummy o t o n1 o n2 o t o dummy (o IOPAMP, t IOTA2), all drains left; only the top gate contact is
    # drawn, so the sources run straight down to the rail.
    set y_nmos 3.23
    set nmos {xmnd1 xmo1 xmt1 xmo2 xmn1 xmo3 xmn2 xmo4 xmt2 xmo5 xmnd2}
    foreach name $nmos index {0 1 2 3 4 5 6 7 8 9 10} {
        set x [expr {7.715 + 9.43 * $index}]
        set x_nmos($name) $x
        device_centred $name nfet_01v8 $x $y_nmos w 4 l 8 nf 1 botc 0
        # ring and source to the rail
        rect mcon [expr {$x - 4.0}] 0.515 [expr {$x + 4.0}] 0.685
        rect metal1 [expr {$x + 4.03}] 0.3 [expr {$x + 4.26}] [expr {$y_nmos - 2.0}]
    }
    foreach name {xmnd1 xmnd2} {
        set x $x_nmos($name)
        rect metal1 [expr {$x - 4.26}] 0.3 [expr {$x - 4.03}] [expr {$y_nmos - 2.0}]
        rect metal1 [expr {$x - 4.26}] [expr {$y_nmos + 1.7}] [expr {$x - 3.98}] [expr {$y_nmos + 2.235}]
    }
    # ngate bar, with the diode xmn2 tied to it
    rect metal1 [expr {$x_nmos(xmo1) - 3.98}] [expr {$y_nmos + 2.005}] [expr {$x_nmos(xmo5) + 3.98}] [expr {$y_nmos + 2.235}]
    rect metal1 [expr {$x_nmos(xmn2) - 4.26}] [expr {$y_nmos + 1.7}] [expr {$x_nmos(xmn2) - 3.98}] [expr {$y_nmos + 2.235}]
    # output tracks; IOTA2 lies inside the span of IOPAMP, so both reach the bottom edge
    set y_iopamp [expr {$y_nmos + 0.5}]
    set y_iota2 [expr {$y_nmos - 0.5}]
    foreach name {xmo1 xmo2 xmo3 xmo4 xmo5} {
        via1 [expr {$x_nmos($name) - 4.145}] $y_iopamp
    }
    foreach name {xmt1 xmt2} {
        via1 [expr {$x_nmos($name) - 4.145}] $y_iota2
    }
    rect metal2 [expr {$x_nmos(xmo1) - 4.305}] [expr {$y_iopamp - 0.15}] [expr {$x_nmos(xmo5) - 3.985}] [expr {$y_iopamp + 0.15}]
    rect metal2 [expr {$x_nmos(xmt1) - 4.305}] [expr {$y_iota2 - 0.15}] [expr {$x_nmos(xmt2) - 3.985}] [expr {$y_iota2 + 0.15}]
    rect metal2 [expr {$x_nmos(xmo1) - 0.15}] 0 [expr {$x_nmos(xmo1) + 0.15}] $y_iopamp
    rect metal2 [expr {$x_nmos(xmo3) - 0.15}] 0 [expr {$x_nmos(xmo3) + 0.15}] $y_iota2

    # pmos core: dummy 2a 2b 1 2c 2d dummy, two fingers a unit, gate contacts at the bottom only
    set y_pmos 12.12
    set pmos {xmpd1 xmp2a xmp2b xmp1 xmp2c xmp2d xmpd2}
    foreach name $pmos index {0 1 2 3 4 5 6} {
        set x [expr {7.86 + 9.72 * $index}]
        set x_pmos($name) $x
        device_centred $name pfet_01v8_lvt $x $y_pmos w 8 l 4 nf 2 topc 0
        rect mcon [expr {$x - 4.0}] [expr {$y_pmos + 4.57}] [expr {$x + 4.0}] [expr {$y_pmos + 4.74}]
    }
    # VDD rail over the pmos rings
    rect metal1 0 [expr {$y_pmos + 4.54}] $width [expr {$y_pmos + 5.3}]
    set y_vdd [expr {$y_pmos + 4.9}]

    # pmos dummies: strips up to the rail, gates to the left strip
    foreach name {xmpd1 xmpd2} {
        set x $x_pmos($name)
        foreach dx {-4.29 0 4.29} {
            rect metal1 [expr {$x + $dx - 0.115}] [expr {$y_pmos + 4.0}] [expr {$x + $dx + 0.115}] [expr {$y_pmos + 4.8}]
        }
        rect metal1 [expr {$x - 4.405}] [expr {$y_pmos - 4.255}] [expr {$x + 4.125}] [expr {$y_pmos - 4.025}]
        rect metal1 [expr {$x - 4.405}] [expr {$y_pmos - 4.255}] [expr {$x - 4.125}] [expr {$y_pmos - 3.7}]
    }
    # pgate bar, xmp1 drains on it, xmp1 source to the rail
    rect metal1 [expr {$x_pmos(xmp2a) - 4.125}] [expr {$y_pmos - 4.255}] [expr {$x_pmos(xmp2d) + 4.125}] [expr {$y_pmos - 4.025}]
    set x $x_pmos(xmp1)
    rect metal1 [expr {$x - 4.405}] [expr {$y_pmos - 4.255}] [expr {$x - 4.125}] [expr {$y_pmos - 3.7}]
    rect metal1 [expr {$x + 4.125}] [expr {$y_pmos - 4.255}] [expr {$x + 4.405}] [expr {$y_pmos - 3.7}]
    rect metal1 [expr {$x - 0.115}] [expr {$y_pmos + 4.0}] [expr {$x + 0.115}] [expr {$y_pmos + 4.8}]
    # K units: drains to ngate, sources to src
    set y_ngate [expr {$y_pmos - 2.0}]
    set y_src [expr {$y_pmos + 2.0}]
    foreach name {xmp2a xmp2b xmp2c xmp2d} {
        set x $x_pmos($name)
        via1 [expr {$x - 4.29}] $y_ngate
        via1 [expr {$x + 4.29}] $y_ngate
        via1 $x $y_src
    }
    rect metal2 [expr {$x_pmos(xmp2a) - 4.45}] [expr {$y_ngate - 0.15}] [expr {$x_pmos(xmp2d) + 4.45}] [expr {$y_ngate + 0.15}]

    # ngate up from the nmos bar, pgate up from the xmn1 drain
    set x [expr {$x_nmos(xmt1) + 4.715}]
    via1 $x [expr {$y_nmos + 2.12}]
    rect metal2 [expr {$x - 0.15}] [expr {$y_nmos + 2.12}] [expr {$x + 0.15}] $y_ngate
    set x [expr {$x_nmos(xmn1) - 4.145}]
    via1 $x [expr {$y_nmos + 1.3}]
    via1 $x [expr {$y_pmos - 4.14}]
    rect metal2 [expr {$x - 0.15}] [expr {$y_nmos + 1.3}] [expr {$x + 0.15}] [expr {$y_pmos - 4.14}]

    # start-up devices, only the inner gate contact drawn
    set y_start 1.44
    device_centred xms nfet_01v8 110.5 $y_start w 0.42 l 2 nf 1 botc 0
    device_centred xmin nfet_01v8 117.5 $y_start w 0.42 l 1 nf 1 botc 0
    device_centred xmsense pfet_01v8_lvt 110.5 15.12 w 2 l 4 nf 1 topc 0
    device_centred xmip pfet_01v8_lvt 117.5 15.91 w 0.42 l 1 nf 1 topc 0
    # inverter drains on the right, next to the kick line
    mirror xmin
    mirror xmip
    foreach {x half} {110.5 1.5 117.5 1.0} {
        rect mcon [expr {$x - $half}] 0.515 [expr {$x + $half}] 0.685
        rect mcon [expr {$x - $half}] [expr {$y_pmos + 4.57}] [expr {$x + $half}] [expr {$y_pmos + 4.74}]
    }
    rect metal1 111.53 0.3 111.76 [expr {$y_start - 0.3}]
    rect metal1 116.74 0.3 116.97 [expr {$y_start - 0.3}]
    rect metal1 112.53 16.2 112.76 $y_vdd
    rect metal1 116.74 16.2 116.97 $y_vdd
    # pgate past the dummy to xms and xmsense
    set y_pgate [expr {$y_pmos - 4.14}]
    via1 [expr {$x_pmos(xmp2d) + 3.78}] $y_pgate
    rect metal2 [expr {$x_pmos(xmp2d) + 3.78}] [expr {$y_pgate - 0.15}] 109.505 [expr {$y_pgate + 0.15}]
    via1 109.355 1.285
    via1 109.355 13.98
    rect metal2 109.205 1.285 109.505 13.98
    # kick: xms gate to the inverter drains
    rect metal1 110.85 1.7 111.15 3.65
    rect metal1 110.85 3.35 118.3 3.65
    via1 118.145 3.5
    via1 118.145 1.285
    via1 118.145 16.09
    rect metal2 117.995 1.285 118.295 16.09
    # sense: xmsense drain to the inverter gates
    via1 117.6 1.77
    via1 117.6 15.56
    rect metal2 117.45 1.77 117.75 15.56
    via1 108.355 14.9
    rect metal2 108.355 14.75 117.75 15.05
    # xcsense over the start-up, top plate to sense, bottom plate to VSS
    device_centred xcsense cap_mim_m3_1 113.0 8.5 w 7 l 7
    rect metal4 112.75 11.0 113.25 13.9
    via3 113.0 13.75
    via2 113.0 13.75
    rect metal2 112.85 13.75 113.15 14.9
    rect metal3 112.7 3.5 113.3 5.0
    via2 113.0 3.8
    rect metal2 112.85 0.3 113.15 3.8
    via1 113.0 0.4

    # resistor block: core array, half segment, level string, each array with a dummy at both ends
    # The half segment keeps 0.6 um from the neighbouring rings: rings of different length may not overlap.
    set y_ring 21.4
    set y_core_top [expr {$y_ring + 162.13}]
    set y_level_top [expr {$y_ring + 155.43}]
    set x_core 8.615
    set x_half 17.395
    set x_level 82.79
    device_centred xrc res_generic_po $x_core [expr {$y_ring + 81.065}] w 1 l 156.7 nx 11
    device_centred xrc10 res_generic_po $x_half [expr {$y_core_top - 41.89}] w 1 l 78.35 nx 1
    device_centred xrl res_generic_po $x_level [expr {$y_ring + 77.715}] w 1.5 l 150 nx 74

    # VSS strips over the lower and upper rings
    rect metal1 0 [expr {$y_ring - 0.3}] 146.52 [expr {$y_ring + 0.115}]
    rect mcon 2.0 [expr {$y_ring - 0.085}] 15.2 [expr {$y_ring + 0.085}]
    rect mcon 19.7 [expr {$y_ring - 0.085}] 145.9 [expr {$y_ring + 0.085}]
    rect metal1 1.4 [expr {$y_core_top - 0.115}] 18.56 [expr {$y_core_top + 0.115}]
    rect mcon 2.0 [expr {$y_core_top - 0.085}] 15.2 [expr {$y_core_top + 0.085}]
    rect mcon 16.6 [expr {$y_core_top - 0.085}] 18.2 [expr {$y_core_top + 0.085}]
    rect metal1 18.96 [expr {$y_level_top - 0.115}] 146.62 [expr {$y_level_top + 0.115}]
    rect mcon 19.7 [expr {$y_level_top - 0.085}] 145.9 [expr {$y_level_top + 0.085}]

    # contact pads lie 0.585 to 2.69 um inside the rings
    set bottom_pad [expr {$y_ring + 1.6}]
    set core_top_pad [expr {$y_core_top - 1.6}]
    set level_top_pad [expr {$y_level_top - 1.6}]

    # core serpentine from VDD at the foot of segment 1; segment 9 reaches the half segment on met2
    foreach {a b} {1 2 3 4 5 6 7 8} {
        rect metal1 [hwp_bias_core_x $a] [expr {$core_top_pad - 0.6}] [hwp_bias_core_x $b] [expr {$core_top_pad + 0.6}]
    }
    foreach {a b} {2 3 4 5 6 7 8 9} {
        rect metal1 [hwp_bias_core_x $a] [expr {$bottom_pad - 0.6}] [hwp_bias_core_x $b] [expr {$bottom_pad + 0.6}]
    }
    via1 [hwp_bias_core_x 9] $core_top_pad
    via1 $x_half $core_top_pad
    rect metal2 [hwp_bias_core_x 9] [expr {$core_top_pad - 0.15}] $x_half [expr {$core_top_pad + 0.15}]
    foreach i {0 10} {
        set x [hwp_bias_core_x $i]
        rect metal1 [expr {$x - 0.45}] [expr {$y_ring - 0.1}] [expr {$x + 0.45}] [expr {$y_ring + 1.0}]
        rect metal1 [expr {$x - 0.45}] [expr {$y_core_top - 1.0}] [expr {$x + 0.45}] [expr {$y_core_top + 0.1}]
    }
    # core VDD to the rail, src down to the K units
    set x [hwp_bias_core_x 1]
    via1 $x $bottom_pad
    via1 $x $y_vdd
    rect metal2 [expr {$x - 0.15}] $y_vdd [expr {$x + 0.15}] $bottom_pad
    set y_src_pad [expr {$y_ring + 78.35 + 1.6}]
    via1 $x_half $y_src_pad
    rect metal2 [expr {$x_half - 0.15}] [expr {$y_src - 0.15}] [expr {$x_half + 0.15}] $y_src_pad
    rect metal2 [expr {$x_half - 0.15}] [expr {$y_src - 0.15}] [expr {$x_pmos(xmp2d) + 0.16}] [expr {$y_src + 0.15}]

    # level string serpentine: VSS, 22 segments, VCM_IN, 14, VCM_OUT, 36, VDD, all taps at the foot
    for {set a 1} {$a < 72} {incr a 2} {
        rect metal1 [hwp_bias_level_x $a] [expr {$level_top_pad - 0.6}] [hwp_bias_level_x [expr {$a + 1}]] [expr {$level_top_pad + 0.6}]
    }
    for {set a 2} {$a < 72} {incr a 2} {
        rect metal1 [hwp_bias_level_x $a] [expr {$bottom_pad - 0.6}] [hwp_bias_level_x [expr {$a + 1}]] [expr {$bottom_pad + 0.6}]
    }
    foreach i {0 1 73} {
        set x [hwp_bias_level_x $i]
        rect metal1 [expr {$x - 0.7}] [expr {$y_ring - 0.1}] [expr {$x + 0.7}] [expr {$y_ring + 1.0}]
    }
    foreach i {0 73} {
        set x [hwp_bias_level_x $i]
        rect metal1 [expr {$x - 0.7}] [expr {$y_level_top - 1.0}] [expr {$x + 0.7}] [expr {$y_level_top + 0.1}]
    }

    # VCM_IN and VCM_OUT tracks to the right edge, taps dropped on met2
    set y_vcm_out [expr {$y_ring - 3.3}]
    set y_vcm_in [expr {$y_ring - 2.5}]
    rect metal1 56.45 [expr {$y_vcm_in - 0.2}] $width [expr {$y_vcm_in + 0.2}]
    rect metal1 80.4 [expr {$y_vcm_out - 0.2}] $width [expr {$y_vcm_out + 0.2}]
    foreach {i y} [list 22 $y_vcm_in 36 $y_vcm_out 72 $y_vdd] {
        set x [hwp_bias_level_x $i]
        via1 $x $bottom_pad
        via1 $x $y
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $bottom_pad
    }

    # decoupling over the level string
    # Each array brings its top plates down on met4 tabs to a met3 bar and its bottom plates on met4 strips
    # to a met4 bar below that; the met3 bar keeps 1.4 um from the capacitor edge (capm.11).
    set y_capacitor [expr {$y_ring + 1.5}]
    device_centred xcin cap_mim_m3_1 41.79 [expr {$y_capacitor + 36.4}] w 23.2 l 23.2 nx 3 ny 3
    device_centred xcoutl cap_mim_m3_1 98.96 [expr {$y_capacitor + 52.2}] w 24.9 l 24.9 nx 1 ny 4
    device_centred xcouth cap_mim_m3_1 129.22 [expr {$y_capacitor + 52.2}] w 24.9 l 24.9 nx 1 ny 4
    set y_top_bar [expr {$y_ring - 0.2}]
    set y_bottom_bar [expr {$y_ring - 1.6}]
    set y_tab_end [expr {$y_ring + 0.8}]
    # xcin: three tabs and three strips
    foreach dx {-26.99 -0.73 25.53} {
        set x [expr {41.79 + $dx}]
        rect metal4 [expr {$x - 0.26}] [expr {$y_top_bar - 0.3}] [expr {$x + 0.26}] $y_tab_end
        via3 $x $y_top_bar
    }
    rect metal3 14.5 [expr {$y_top_bar - 0.3}] 67.62 [expr {$y_top_bar + 0.3}]
    foreach dx {-13.99 12.27 38.53} {
        set x [expr {41.79 + $dx}]
        rect metal4 [expr {$x - 0.26}] [expr {$y_bottom_bar - 0.3}] [expr {$x + 0.26}] $y_tab_end
    }
    rect metal4 27.54 [expr {$y_bottom_bar - 0.3}] 80.58 [expr {$y_bottom_bar + 0.3}]
    # xcoutl and xcouth: one tab and one strip each
    foreach x_capacitor {98.96 129.22} {
        set x [expr {$x_capacitor - 0.73}]
        rect metal4 [expr {$x - 0.26}] [expr {$y_top_bar - 0.3}] [expr {$x + 0.26}] $y_tab_end
        via3 $x $y_top_bar
        set x [expr {$x_capacitor + 13.12}]
        rect metal4 [expr {$x - 0.26}] [expr {$y_bottom_bar - 0.3}] [expr {$x + 0.26}] $y_tab_end
        via3 $x $y_bottom_bar
    }
    # xcin: top plate to the VCM_IN tap, bottom plate to the VSS strip
    via2 [hwp_bias_level_x 22] $y_top_bar
    via3 28.8 $y_bottom_bar
    via2 28.8 $y_bottom_bar
    via1 28.8 [expr {$y_ring - 0.1}]
    rect metal2 28.65 $y_bottom_bar 28.95 [expr {$y_ring - 0.1}]
    # xcoutl: top plate to VCM_OUT, bottom plate to VSS
    set x [expr {98.96 - 0.73}]
    via2 $x $y_top_bar
    via1 $x $y_vcm_out
    rect metal2 [expr {$x - 0.15}] $y_vcm_out [expr {$x + 0.15}] $y_top_bar
    set x [expr {98.96 + 13.12}]
    via2 $x $y_bottom_bar
    via1 $x [expr {$y_ring - 0.1}]
    rect metal2 [expr {$x - 0.15}] $y_bottom_bar [expr {$x + 0.15}] [expr {$y_ring - 0.1}]
    # xcouth: top plate to VDD, bottom plate to VCM_OUT
    set x [expr {129.22 - 0.73}]
    via2 $x $y_top_bar
    via1 $x $y_vdd
    rect metal2 [expr {$x - 0.15}] $y_vdd [expr {$x + 0.15}] $y_top_bar
    set x [expr {129.22 + 13.12}]
    via2 $x $y_bottom_bar
    via1 $x $y_vcm_out
    rect metal2 [expr {$x - 0.15}] $y_vcm_out [expr {$x + 0.15}] $y_bottom_bar

    # VSS strip down the left edge to the rail
    via1 0.5 [expr {$y_ring - 0.1}]
    via1 0.5 0.35
    rect metal2 0.2 0.2 0.8 [expr {$y_ring - 0.1}]

    # ports
    pin VDD metal1 0 [expr {$y_pmos + 4.54}] 0.5 [expr {$y_pmos + 5.3}]
    pin VSS metal1 0 0 0.5 0.715
    pin IOPAMP metal2 [expr {$x_nmos(xmo1) - 0.15}] 0 [expr {$x_nmos(xmo1) + 0.15}] 0.3
    pin IOTA2 metal2 [expr {$x_nmos(xmo3) - 0.15}] 0 [expr {$x_nmos(xmo3) + 0.15}] 0.3
    pin VCM_IN metal1 [expr {$width - 0.5}] [expr {$y_vcm_in - 0.2}] $width [expr {$y_vcm_in + 0.2}]
    pin VCM_OUT metal1 [expr {$width - 0.5}] [expr {$y_vcm_out - 0.2}] $width [expr {$y_vcm_out + 0.2}]
    select clear
}

# metal2 track along x
proc hwp_chopper_track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc draw_hwp_chopper {} {
    new_cell hwp_chopper

    # Capacitor 2's six switches are the mirror images of capacitor 1's about x = 0.
    set column(outer) 5.55
    set column(inner) 1.85
    set edge 8.7

    # rows: virtual-ground nfets, output nfets, output pfets
    set row(ground) 0.0
    set row(nmos) 4.07
    set row(pmos) 10.6

    # generator outlines: ring centre half sizes and source-drain strips
    set outline(n) {1.53 2.035}
    set outline(p) {1.85 3.33}
    set strips(n) {-0.96 -0.48 0 0.48 0.96}
    set strips(p) {-1.28 -0.64 0 0.64 1.28}

    # tracks over each row
    set track(a) 0.85
    set track(b) 0.15
    set track(c) -0.75

    # switches: name, model, finger width and length, fingers, row, column, side
    set switches {
        xs1in  nfet_01v8_lvt 2.5 0.15 4 ground outer -1
        xs1ip  nfet_01v8_lvt 2.5 0.15 4 ground inner -1
        xs2in  nfet_01v8_lvt 2.5 0.15 4 ground inner 1
        xs2ip  nfet_01v8_lvt 2.5 0.15 4 ground outer 1
        xs1opn nfet_01v8     2.5 0.15 4 nmos   outer -1
        xs1onn nfet_01v8     2.5 0.15 4 nmos   inner -1
        xs2opn nfet_01v8     2.5 0.15 4 nmos   inner 1
        xs2onn nfet_01v8     2.5 0.15 4 nmos   outer 1
        xs1opp pfet_01v8_lvt 5   0.35 4 pmos   outer -1
        xs1onp pfet_01v8_lvt 5   0.35 4 pmos   inner -1
        xs2opp pfet_01v8_lvt 5   0.35 4 pmos   inner 1
        xs2onp pfet_01v8_lvt 5   0.35 4 pmos   outer 1
    }
    foreach {name model width length fingers row_name column_name side} $switches {
        lassign $outline([string index $model 0]) half_width half_height
        set x [expr {$side * $column($column_name) - $half_width}]
        set y [expr {$row($row_name) - $half_height}]
        device $name $model $x $y w $width l $length nf $fingers guard 1
        if {$side > 0} {mirror $name}
    }

    # strip vias: plates on track a, other nodes on b (outer column) or c (inner column)
    foreach row_name {ground nmos pmos} {
        set kind [expr {$row_name eq "pmos" ? "p" : "n"}]
        set y0 $row($row_name)
        foreach side {-1 1} {
            foreach column_name {outer inner} {
                set x0 [expr {$side * $column($column_name)}]
                set other [expr {$column_name eq "outer" ? $track(b) : $track(c)}]
                foreach dx $strips($kind) index {0 1 2 3 4} {
                    if {$index % 2} {
                        via1 [expr {$x0 + $dx}] [expr {$y0 + $track(a)}]
                    } else {
                        via1 [expr {$x0 + $dx}] [expr {$y0 + $other}]
                    }
                }
            }
        }
    }

    # tracks and the crossover at x = 0
    # The net on b at the left drops on met1 to c at the right; the net on c at the left jogs up to b on
    # met2, so the positive and negative nets each run half their length on b and half on c.
    foreach row_name {ground nmos pmos} {
        set kind [expr {$row_name eq "pmos" ? "p" : "n"}]
        set y0 $row($row_name)
        set ya [expr {$y0 + $track(a)}]
        set yb [expr {$y0 + $track(b)}]
        set yc [expr {$y0 + $track(c)}]
        set ym [expr {($yb + $yc) / 2.0}]
        set plate_stop [expr {$column(inner) - [lindex $strips($kind) 3] - 0.16}]
        set outer_stop [expr {$column(outer) - [lindex $strips($kind) 0] + 0.16}]
        set inner_stop [expr {$column(inner) - [lindex $strips($kind) 0] + 0.16}]
        # plate tracks to the ports or the side joins
        set plate_end [expr {$row_name eq "pmos" ? 8.5 : $edge}]
        hwp_chopper_track -$plate_end -$plate_stop $ya
        hwp_chopper_track $plate_stop $plate_end $ya
        # track b
        if {$row_name eq "ground"} {
            set b_end $outer_stop
        } elseif {$row_name eq "nmos"} {
            set b_end $edge
        } else {
            set b_end 7.9
        }
        hwp_chopper_track -$b_end 0.16 $yb
        hwp_chopper_track 0.33 $b_end $yb
        # track c
        set c_end [expr {$row_name eq "ground" ? $edge : $inner_stop}]
        hwp_chopper_track -$c_end -0.33 $yc
        hwp_chopper_track -0.16 $c_end $yc
        # met1 drop
        via1 0 $yb
        via1 0 $yc
        rect metal1 -0.13 [expr {$yc - 0.16}] 0.13 [expr {$yb + 0.16}]
        # met2 jog
        rect metal2 -0.63 [expr {$yc - 0.15}] -0.33 [expr {$ym + 0.15}]
        rect metal2 -0.63 [expr {$ym - 0.15}] 0.63 [expr {$ym + 0.15}]
        rect metal2 0.33 [expr {$ym - 0.15}] 0.63 [expr {$yb + 0.15}]
    }

    # side joins of the two output rows: plates at 8.5, outputs at 7.9
    foreach side {-1 1} {
        foreach {offset track_name} {8.5 a 7.9 b} {
            set x [expr {$side * $offset}]
            set y1 [expr {$row(nmos) + $track($track_name)}]
            set y2 [expr {$row(pmos) + $track($track_name)}]
            via1 $x $y1
            via1 $x $y2
            rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }

    # gate lines between the output nfets and the pfets
    set chopp 6.4
    set chopn 7.05
    hwp_chopper_track -$edge $edge $chopp
    hwp_chopper_track -$edge $edge $chopn

    # nfet gates
    # The generator contacts fingers 1 and 3 at the bottom and 2 and 4 at the top (l = 0.15), so a bar on
    # each side joins them to a met1 lane on the outer ring or in the gap between the columns.
    set lane(outer) [expr {$column(outer) + [lindex $outline(n) 0]}]
    set lane(inner) [expr {$column(outer) - [lindex $outline(n) 0] - 0.32}]
    set gate(outer) $chopp
    set gate(inner) $chopn
    foreach side {-1 1} {
        foreach column_name {outer inner} {
            set x0 [expr {$side * $column($column_name)}]
            set x_lane [expr {$side * $lane($column_name)}]
            foreach row_name {ground nmos} {
                foreach dy {1.525 -1.525} far_pad {0.72 0.24} {
                    set x_far [expr {$x0 - $side * ($far_pad + 0.145)}]
                    set y [expr {$row($row_name) + $dy}]
                    rect metal1 [expr {min($x_lane - 0.13, $x_far)}] [expr {$y - 0.115}] \
                        [expr {max($x_lane + 0.13, $x_far)}] [expr {$y + 0.115}]
                }
            }
            set y_gate $gate($column_name)
            rect metal1 [expr {$x_lane - 0.13}] [expr {$row(ground) - 1.64}] \
                [expr {$x_lane + 0.13}] [expr {$y_gate + 0.19}]
            via1 $x_lane $y_gate
        }
    }

    # pfet gates: bars over both contact rows, the bottom one dropped to the other phase's line
    set pmos_gate(outer) $chopn
    set pmos_gate(inner) $chopp
    foreach side {-1 1} {
        foreach column_name {outer inner} {
            set x0 [expr {$side * $column($column_name)}]
            foreach y [list [expr {$row(pmos) + 2.82}] [expr {$row(pmos) - 2.82}]] {
                rect metal1 [expr {$x0 - 1.115}] [expr {$y - 0.115}] [expr {$x0 + 1.115}] [expr {$y + 0.115}]
            }
            rect metal1 [expr {$x0 - 0.13}] [expr {$pmos_gate($column_name) - 0.19}] [expr {$x0 + 0.13}] $y
            via1 $x0 $pmos_gate($column_name)
        }
    }

    # substrate and well ties: rails over the bottom nfet rings and the top pfet rings
    set yvss [expr {$row(ground) - [lindex $outline(n) 1]}]
    set yvdd [expr {$row(pmos) + [lindex $outline(p) 1]}]
    foreach side {-1 1} {
        foreach column_name {outer inner} {
            set x0 [expr {$side * $column($column_name)}]
            rect mcon [expr {$x0 - 1.0}] [expr {$yvss - 0.085}] [expr {$x0 + 1.0}] [expr {$yvss + 0.085}]
            rect mcon [expr {$x0 - 1.2}] [expr {$yvdd - 0.085}] [expr {$x0 + 1.2}] [expr {$yvdd + 0.085}]
        }
    }
    rect metal1 -$edge [expr {$yvss - 0.2}] $edge [expr {$yvss + 0.115}]
    rect metal1 -$edge [expr {$yvdd - 0.115}] $edge [expr {$yvdd + 0.2}]

    # ports: capacitor 1 and the positive nets at the left side
    pin VDD metal1 -$edge [expr {$yvdd - 0.115}] [expr {-$edge + 0.5}] [expr {$yvdd + 0.2}]
    pin VSS metal1 -$edge [expr {$yvss - 0.2}] [expr {-$edge + 0.5}] [expr {$yvss + 0.115}]
    foreach {name x y} [list \
            CHOPP -$edge $chopp CHOPN $edge $chopn \
            INP -$edge [expr {$row(ground) + $track(c)}] INN $edge [expr {$row(ground) + $track(c)}] \
            OUTP -$edge [expr {$row(nmos) + $track(b)}] OUTN $edge [expr {$row(nmos) + $track(b)}] \
            C1I -$edge [expr {$row(ground) + $track(a)}] C1O -$edge [expr {$row(nmos) + $track(a)}] \
            C2I $edge [expr {$row(ground) + $track(a)}] C2O $edge [expr {$row(nmos) + $track(a)}]] {
        set x1 [expr {$x < 0 ? $x : $x - 0.3}]
        pin $name metal2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
    }
    select clear
}

# draw_hwp_opamp and draw_hwp_core, the assembled cell, come here.

# Magic's full rules, as in the sign-off; a cell with an error writes no GDS
proc write_cell {cell} {
    file delete $cell.gds
    load $cell
    select top cell
    # A marker lies beside its shape, so those of the outermost shapes lie outside the cell.
    box grow center 10um
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts stderr "$cell: $why ([llength $boxes])"
        incr errors [llength $boxes]
    }
    if {$errors == 0} {
        gds write $cell.gds
    }
    return $errors
}

# each cell into the current folder as CELL.gds
# hwp_opamp and then hwp_core join the list once drawn. A Tcl error would leave Magic at its prompt and exit 0,
# so every failure ends in exit 1.
drc euclidean on
drc style drc(full)
set failed {}
foreach cell {hwp_bridge hwp_cint hwp_bias hwp_chopper} {
    if {[catch {draw_$cell; write_cell $cell} result options]} {
        puts stderr "$cell: [dict get $options -errorinfo]"
        set result 1
    }
    if {$result > 0} {
        lappend failed $cell
    }
}
if {[llength $failed] > 0} {
    puts stderr "failed: $failed"
    exit 1
}
quit -noprompt
