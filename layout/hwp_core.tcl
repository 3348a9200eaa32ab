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
    # ngate bar from xmo2 to xmo4, with the diode xmn2 tied to it; it reaches xmo1 and xmo5 on metal2 over the
    # IOTA2 units, whose gate pads rise to the tgate line
    set y_bar [expr {$y_nmos + 2.12}]
    rect metal1 [expr {$x_nmos(xmo2) - 4.9}] [expr {$y_nmos + 2.005}] [expr {$x_nmos(xmo4) + 3.98}] [expr {$y_nmos + 2.235}]
    rect metal1 [expr {$x_nmos(xmn2) - 4.26}] [expr {$y_nmos + 1.7}] [expr {$x_nmos(xmn2) - 3.98}] [expr {$y_nmos + 2.235}]
    set x_ngate_drop [expr {$x_nmos(xmo5) + 2.0}]
    foreach x [list $x_nmos(xmo1) $x_nmos(xmo4) $x_ngate_drop] {
        via1 $x $y_bar
    }
    rect metal2 $x_nmos(xmo1) [expr {$y_bar - 0.15}] [expr {$x_nmos(xmt1) + 4.715}] [expr {$y_bar + 0.15}]
    rect metal2 $x_nmos(xmo4) [expr {$y_bar - 0.15}] $x_ngate_drop [expr {$y_bar + 0.15}]
    set y_tgate 6.9
    foreach name {xmt1 xmt2} {
        set x $x_nmos($name)
        rect metal1 [expr {$x - 0.15}] [expr {$y_nmos + 2.005}] [expr {$x + 0.15}] [expr {$y_tgate + 0.15}]
    }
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

    # OTA2's sink gate filter, right of the start-up: xrtg under xctg
    # ngate comes over on metal3 under the start-up, below xcsense's reach (capm.11); tgate on metal1 between the rows.
    set x_rtg 132.0
    set y_rtg 4.0
    set g [hwp_opamp_mos n 0.42 10 1 top]
    device_centred xrtg nfet_01v8 $x_rtg $y_rtg w 0.42 l 10 nf 1 botc 0
    set y_rtg_sd [expr {$y_rtg + ([dict get $g lo] + [dict get $g hi]) / 2.0}]
    lassign [dict get $g strips] drain source
    set x_drain [expr {$x_rtg + $drain}]
    set x_source [expr {$x_rtg + $source}]
    set y_ngate_run 1.8
    via2 $x_ngate_drop $y_bar
    rect metal3 [expr {$x_ngate_drop - 0.2}] [expr {$y_ngate_run - 0.2}] [expr {$x_ngate_drop + 0.2}] $y_bar
    rect metal3 [expr {$x_ngate_drop - 0.2}] [expr {$y_ngate_run - 0.2}] [expr {$x_drain + 0.2}] [expr {$y_ngate_run + 0.2}]
    rect metal3 [expr {$x_drain - 0.2}] [expr {$y_ngate_run - 0.2}] [expr {$x_drain + 0.2}] $y_rtg_sd
    hwp_core_stack $x_drain $y_rtg_sd
    # source up to the tgate line, which runs back to the IOTA2 units
    via1 $x_source $y_rtg_sd
    via1 $x_source $y_tgate
    rect metal2 [expr {$x_source - 0.15}] $y_rtg_sd [expr {$x_source + 0.15}] $y_tgate
    rect metal1 [expr {$x_nmos(xmt1) - 0.15}] [expr {$y_tgate - 0.15}] [expr {$x_source + 0.15}] [expr {$y_tgate + 0.15}]
    # gate up to the VDD rail on metal2, ring down to the VSS rail
    lassign [dict get $g pad] pad1 pad2
    set y_gate [expr {$y_rtg + ($pad1 + $pad2) / 2.0}]
    via1 $x_rtg $y_gate
    via1 $x_rtg $y_vdd
    rect metal2 [expr {$x_rtg - 0.15}] $y_gate [expr {$x_rtg + 0.15}] $y_vdd
    set y_ring_rtg [expr {$y_rtg - [dict get $g hy]}]
    rect metal1 [expr {$x_rtg - 4.0}] 0.3 [expr {$x_rtg + 4.0}] [expr {$y_ring_rtg + 0.2}]
    rect mcon [expr {$x_rtg - 3.8}] [expr {$y_ring_rtg - 0.085}] [expr {$x_rtg + 3.8}] [expr {$y_ring_rtg + 0.085}]
    # xctg between the rails: top plate out on a metal4 tab to the tgate line, bottom plate down to VSS
    set x_ctg 137.5
    set y_ctg 8.6
    device_centred xctg cap_mim_m3_1 $x_ctg $y_ctg w 15 l 15
    set x_tab 127.4
    rect metal4 [expr {$x_tab - 0.3}] [expr {$y_tgate - 0.3}] [expr {$x_ctg - 7.0}] [expr {$y_tgate + 0.3}]
    hwp_opamp_drop $x_tab $y_tgate
    via1 $x_tab $y_tgate
    rect metal3 [expr {$x_ctg - 0.3}] 0.1 [expr {$x_ctg + 0.3}] [expr {$y_ctg - 7.5}]
    hwp_core_stack $x_ctg 0.4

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

# geometry of a kit MOSFET with its gate contacts on one side, relative to its origin
# kind n or p, side top or bottom. The generator shifts the channel away from the contacts, and its
# diffusion strips span the channel; pads are the per-finger gate contacts on metal1.
proc hwp_opamp_mos {kind w l nf side} {
    set pitch [expr {$l + 0.29}]
    if {$kind eq "p"} {
        lassign {0.655 0.18 0.205} grow shift gap
    } else {
        lassign {0.63 0.155 0.16} grow shift gap
    }
    set s [expr {$side eq "top" ? -$shift : $shift}]
    set lo [expr {-$w / 2.0 + $s}]
    set hi [expr {$w / 2.0 + $s}]
    if {$side eq "top"} {
        set pad [list [expr {$hi + $gap}] [expr {$hi + $gap + 0.23}]]
    } else {
        set pad [list [expr {$lo - $gap - 0.23}] [expr {$lo - $gap}]]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create hx [expr {$nf * $pitch / 2.0 + 0.57}] hy [expr {$w / 2.0 + $grow}] \
        lo $lo hi $hi pad $pad strips $strips fingers $fingers half [expr {max($l / 2.0 - 0.02, 0.145)}]]
}

# kit device drawn at the origin; returns its outline's half sizes in um, before any turn
proc hwp_opamp_make {name model args} {
    device_centred $name $model 0 0 {*}$args
    set outline [cellname property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {0.005 * [lindex $outline 2]}] [expr {0.005 * [lindex $outline 3]}]]
}

# turn a device drawn at the origin clockwise by a multiple of 90 degrees, flip it left to right, and move
# its origin to (x, y)
proc hwp_opamp_move {name turn flip x y} {
    select cell $name
    if {$turn != 0} {clockwise $turn -origin}
    if {$flip} {sideways}
    if {$x != 0} {move [expr {$x > 0 ? "e" : "w"}] [um [expr {abs($x)}]]}
    if {$y != 0} {move [expr {$y > 0 ? "n" : "s"}] [um [expr {abs($y)}]]}
    select clear
}

# metal1 tap on a poly contact that the generator leaves on li only
proc hwp_opamp_tap {x y} {
    square li $x $y 0.4
    square mcon $x $y 0.17
    square metal1 $x $y 0.32
}

# rectangle given by its distance from the centre line, drawn on one side (-1 left, 1 right)
proc hwp_opamp_rect {side layer u1 y1 u2 y2} {
    set a [expr {$side * $u1}]
    set b [expr {$side * $u2}]
    rect $layer [expr {min($a, $b)}] [expr {min($y1, $y2)}] [expr {max($a, $b)}] [expr {max($y1, $y2)}]
}

# metal4 down to metal2 at one point
proc hwp_opamp_drop {x y} {
    square via3 $x $y 0.32
    square metal4 $x $y 0.6
    square metal3 $x $y 0.8
    square m3c $x $y 0.28
    square metal2 $x $y 0.4
}

proc draw_hwp_opamp {} {
    new_cell hwp_opamp

    # sizes, in um, as in cells/hwp_opamp.spice
    set pair {10 1 20}            ;# xm1a to xm2b: finger width, length, fingers (w = 200)
    set nunit {2 4}               ;# nmos unit: w, l
    set punit {1 1}               ;# pmos unit: w, l
    set reference {3 1 8}         ;# xmref: finger width, length, fingers (w = 24)
    set nbias_mirror {3 1 4}      ;# xmnb (w = 12)
    set error_pair {4 1 2}        ;# xma, xmb (w = 8)
    set output_n {4 0.5 6}        ;# xm5, xm7 (w = 24)
    set output_p {5 1 7}          ;# xm6, xm8 (w = 35)
    set gate_resistor {0.42 20}   ;# xrgp1 to xrgn2: w, l
    set reset_p {0.42 0.35}       ;# xrestp, xrestn
    set clamp {1 0.15}            ;# xclamp
    set coupling 22.3             ;# xccp1 to xccn2, a side
    set miller 29              ;# xczp, xczn
    set bypass 7                  ;# xcsp, xcsn
    set nulling {1 230 5}         ;# xrzp, xrzn: w, l, segments (odd: the ends lie at opposite sides)
    set bend 0.53                 ;# Magic extracts a w = 1 snake this much shorter per bend; Rz's segments make it up
    set sense {0.35 364 8}        ;# xrsp1 to xrsn4: w, l, segments (even: both ends lie at one side)

    # floorplan, in um; x runs from the centre line, u is the distance from it on either side
    # The wings follow the capacitor and Rz sizes, the height the coupling units, which stack under the gate line
    # in the wing's inner column (capm.11 keeps other metal3 1.34 um from a capm).
    set rail 0.72
    set height [expr {max(50.0, 2 * $coupling + 5.4)}]
    set ytop_ring [expr {$height - 0.6}]                 ;# ring lines under the VDD rail
    set u_inner 40.5                                     ;# coupling units' capm, near edge
    set u_outp [expr {$u_inner + $coupling + 3.3}]       ;# OUTP on metal3 between the capacitor columns
    set u_outer [expr {$u_outp + 1.9}]                   ;# Miller and bypass capm, near edge; bottom plates reach OUTP
    set u_nmos 38.5                                      ;# output nmos ring, near edge
    lassign $nulling w l nx
    set rz_segment [expr {($l + ($nx - 1) * $bend) / double($nx)}]
    lassign [hwp_opamp_make xrzp res_generic_po w $w l $rz_segment nx $nx snake 1] rz_cross rz_half
    set hx5 [expr {[lindex $output_n 2] * ([lindex $output_n 1] + 0.29) / 2.0 + 0.57}]
    set urz [expr {$u_nmos + 2 * $hx5 + 0.62 + $rz_half}]
    set u_zp [expr {max($u_outer + $miller + 1.85, $urz + $rz_half + 0.3)}]   ;# zp's drop, past the Miller capm
    set width2 [expr {$u_zp + 1.3}]                      ;# half the cell width
    set u_vss [expr {$width2 - 0.3}]                     ;# VSS strip along each side edge

    # supply rails
    rect metal1 -$width2 0 $width2 $rail
    rect metal1 -$width2 [expr {$height - $rail}] $width2 $height

    # nmos row
    # dummy, loads a b a b, tbias source, nbias diode, error-amplifier tail, loads b a b a, dummy
    # Every unit has one gate contact, at the top; drains face the centre line.
    lassign $nunit w l
    set g [hwp_opamp_mos n $w $l 1 top]
    set pitch [expr {2 * [dict get $g hx]}]
    set yn [expr {0.6 + [dict get $g hy]}]
    set strip [lindex [dict get $g strips] 1]
    set ylo [expr {$yn + [dict get $g lo]}]
    set yhi [expr {$yn + [dict get $g hi]}]
    lassign [dict get $g pad] pad1 pad2
    set gate1 [expr {$yn + $pad1}]
    set gate2 [expr {$yn + $pad2}]
    set half [dict get $g half]
    set ymid [expr {($ylo + $yhi) / 2.0}]
    set yxp [expr {$ymid + 0.6}]   ;# drain tracks
    set yxn [expr {$ymid - 0.6}]
    set row {xdummyn1 xm3a xm4a xm3b xm4b xmtn xmnd xmet xm4c xm3c xm4d xm3d xdummyn2}
    set drains [dict create xp {} xn {}]
    for {set k -6} {$k <= 6} {incr k} {
        set name [lindex $row [expr {$k + 6}]]
        set x [expr {$k * $pitch}]
        device_centred $name nfet_01v8 $x $yn w $w l $l nf 1 botc 0
        set drain [expr {$k <= 0 ? $x + $strip : $x - $strip}]
        set source [expr {2 * $x - $drain}]
        rect metal1 [expr {$source - 0.115}] 0.3 [expr {$source + 0.115}] $ylo
        switch -glob $name {
            xdummy* {
                # drain to the rail too, gate to the outer strip
                rect metal1 [expr {$drain - 0.115}] 0.3 [expr {$drain + 0.115}] $ylo
                set outer [expr {$k < 0 ? $x - $strip : $x + $strip}]
                rect metal1 [expr {$outer - 0.115}] $yhi [expr {$outer + 0.115}] $gate2
                rect metal1 [expr {min($outer, $x) - 0.115}] $gate1 [expr {max($outer, $x) + 0.115}] $gate2
            }
            xm3* {dict lappend drains xp $drain; via1 $drain $yxp}
            xm4* {dict lappend drains xn $drain; via1 $drain $yxn}
            xmnd {rect metal1 [expr {$drain - 0.115}] $yhi [expr {$drain + 0.115}] $gate2}
            xmtn {set x_tbias $drain; via1 $drain $ymid; via2 $drain $ymid}
            xmet {set x_eat $drain; via1 $drain $ymid; via2 $drain $ymid}
        }
    }
    # nbias gate bar over the ten units between the dummies
    set xbar [expr {5 * $pitch + $half}]
    rect metal1 -$xbar $gate1 $xbar $gate2
    set x_nbias -1.5
    set ynb [expr {($gate1 + $gate2) / 2.0}]
    via1 $x_nbias $ynb
    via2 $x_nbias $ynb
    # ring to the rail
    rect mcon [expr {-6 * $pitch - 2.0}] 0.515 [expr {6 * $pitch + 2.0}] 0.685

    # input pair
    # 2x2 cross: xm1a xm2a over xm2b xm1b, in one well on the tail. Top-row gates are contacted at the top,
    # bottom-row gates at the bottom; sources run to a bar on the shared middle ring.
    lassign $pair w l nf
    set gt [hwp_opamp_mos p $w $l $nf top]
    set gb [hwp_opamp_mos p $w $l $nf bottom]
    set qx [dict get $gt hx]
    set qy [dict get $gt hy]
    set yqb 12.0
    set yqm [expr {$yqb + $qy}]
    set yqt [expr {$yqb + 2 * $qy}]
    set x_left -28.5              ;# xp riser beside the pair, x_right for xn
    set x_right 28.5
    set quad [list xm1a -1 $yqt $gt xp xm2a 1 $yqt $gt xn xm2b -1 $yqb $gb xn xm1b 1 $yqb $gb xp]
    foreach {name sx yc g net} $quad {
        set xc [expr {$sx * $qx}]
        set side [expr {$yc > $yqm ? "top" : "bottom"}]
        if {$side eq "top"} {
            device_centred $name pfet_01v8_lvt $xc $yc w $w l $l nf $nf botc 0
        } else {
            device_centred $name pfet_01v8_lvt $xc $yc w $w l $l nf $nf topc 0
        }
        set ylo [expr {$yc + [dict get $g lo]}]
        set yhi [expr {$yc + [dict get $g hi]}]
        set ymid [expr {($ylo + $yhi) / 2.0}]
        set ytrack $ymid
        dict set qtrack $name $ytrack
        set k 0
        foreach xs [dict get $g strips] {
            set xs [expr {$xc + $xs}]
            if {$k % 2 == 0} {
                # source to the middle bar
                if {$side eq "top"} {
                    rect metal1 [expr {$xs - 0.115}] [expr {$yqm - 0.2}] [expr {$xs + 0.115}] $ylo
                } else {
                    rect metal1 [expr {$xs - 0.115}] $yhi [expr {$xs + 0.115}] [expr {$yqm + 0.2}]
                }
            } else {
                via1 $xs $ytrack
            }
            incr k
        }
        # gate bar
        lassign [dict get $g pad] pad1 pad2
        set fingers [dict get $g fingers]
        set half [dict get $g half]
        rect metal1 [expr {$xc + [lindex $fingers 0] - $half}] [expr {$yc + $pad1}] \
            [expr {$xc + [lindex $fingers end] + $half}] [expr {$yc + $pad2}]
        dict set qgate $name [expr {$yc + ($pad1 + $pad2) / 2.0}]
    }
    # drain tracks, each over its own device: the top row's out to the risers beside the pair, the bottom
    # row's down on metal3 to the nmos row's tracks
    set xfirst [expr {$qx + [lindex [dict get $gt strips] 1] - 0.2}]
    set xlast [expr {$qx + [lindex [dict get $gt strips] end-1] + 0.2}]
    set y [dict get $qtrack xm1a]
    rect metal2 [expr {$x_left - 0.2}] [expr {$y - 0.2}] -$xfirst [expr {$y + 0.2}]
    rect metal2 $xfirst [expr {$y - 0.2}] [expr {$x_right + 0.2}] [expr {$y + 0.2}]
    set y [dict get $qtrack xm1b]
    rect metal2 -$xlast [expr {$y - 0.2}] -$xfirst [expr {$y + 0.2}]
    rect metal2 $xfirst [expr {$y - 0.2}] $xlast [expr {$y + 0.2}]
    set x_down 14.0
    foreach x [list -$x_down $x_down] ylow [list $yxn $yxp] {
        via2 $x $y
        via2 $x $ylow
        rect metal3 [expr {$x - 0.3}] $ylow [expr {$x + 0.3}] $y
    }
    # tail: middle bar on the shared ring, risers at +-9 um
    rect metal1 [expr {-2 * $qx}] [expr {$yqm - 0.2}] [expr {2 * $qx}] [expr {$yqm + 0.2}]
    rect mcon [expr {-2 * $qx + 0.3}] [expr {$yqm - 0.085}] [expr {2 * $qx - 0.3}] [expr {$yqm + 0.085}]
    set x_tail 9.0
    foreach x [list -$x_tail $x_tail] {
        via1 $x $yqm
        via2 $x $yqm
    }
    # inputs: INP's riser at x = -20 um and INN's at 20 um run over the pair to the top edge, and runs under
    # the pair reach the bottom-row gates
    set x_in 20.0
    set x_drop 7.0
    set yinn [expr {$yqb - 6.35}]
    set yinp [expr {$yqb - 7.05}]
    foreach {net sx ybar yrun} [list INP -1 [dict get $qgate xm1a] $yinp INN 1 [dict get $qgate xm2a] $yinn] {
        set x [expr {$sx * $x_in}]
        via1 $x $ybar
        via2 $x $ybar
        via2 $x $yrun
        rect metal3 [expr {$x - 0.3}] [expr {$yrun - 0.3}] [expr {$x + 0.3}] [expr {$height - 0.05}]
        set xd [expr {-$sx * $x_drop}]
        rect metal2 [expr {min($x, $xd) - 0.2}] [expr {$yrun - 0.2}] [expr {max($x, $xd) + 0.2}] [expr {$yrun + 0.2}]
        set y_bottom_gate [dict get $qgate [expr {$net eq "INP" ? "xm1b" : "xm2b"}]]
        via1 $xd $yrun
        rect metal1 [expr {$xd - 0.15}] $yrun [expr {$xd + 0.15}] $y_bottom_gate
        dict set top_pins $net $x
    }

    # pmos row
    # dummy, tc tf tf tc tf, cmctl diode, tbias diode, cmref diode, tf tc tf tf tc, dummy
    # Gate contacts at the bottom, sources up to the rail, drains facing the centre line.
    lassign $punit w l
    set g [hwp_opamp_mos p $w $l 1 bottom]
    set ppitch [expr {2 * [dict get $g hx]}]
    set yp [expr {$ytop_ring - [dict get $g hy]}]
    set pstrip [lindex [dict get $g strips] 1]
    set ylo [expr {$yp + [dict get $g lo]}]
    set yhi [expr {$yp + [dict get $g hi]}]
    lassign [dict get $g pad] pad1 pad2
    set gate1 [expr {$yp + $pad1}]
    set gate2 [expr {$yp + $pad2}]
    set phalf [dict get $g half]
    set ytail [expr {($ylo + $yhi) / 2.0}]
    set ygate(tbias) [expr {$yp - 2.05}]
    set ygate(cmctl) [expr {$yp - 2.65}]
    set ygate(cmref) [expr {$yp - 3.25}]
    set prow {
        xdummyp1 - xmtc1 cmctl xmtf1 tbias xmtf2 tbias xmtc2 cmctl xmtf3 tbias xmd cmctl xmtd tbias
        xmd2 cmref xmtf4 tbias xmtc3 cmctl xmtf5 tbias xmtf6 tbias xmtc4 cmctl xdummyp2 -
    }
    set k -7
    set gspan [dict create tbias {} cmctl {} cmref {}]
    foreach {name net} $prow {
        set x [expr {$k * $ppitch}]
        device_centred $name pfet_01v8_lvt $x $yp w $w l $l nf 1 topc 0
        set drain [expr {$k <= 0 ? $x + $pstrip : $x - $pstrip}]
        set source [expr {2 * $x - $drain}]
        rect metal1 [expr {$source - 0.115}] $yhi [expr {$source + 0.115}] [expr {$height - 0.3}]
        if {$net eq "-"} {
            rect metal1 [expr {$drain - 0.115}] $yhi [expr {$drain + 0.115}] [expr {$height - 0.3}]
            rect metal1 [expr {$source - 0.115}] $gate1 [expr {$source + 0.115}] $ylo
            rect metal1 [expr {min($source, $x) - 0.115}] $gate1 [expr {max($source, $x) + 0.115}] $gate2
        } else {
            if {$name in {xmd xmtd xmd2}} {
                # diode: drain to its own gate pad
                rect metal1 [expr {$drain - 0.115}] $gate1 [expr {$drain + 0.115}] $ylo
                rect metal1 [expr {min($drain, $x) - 0.115}] $gate1 [expr {max($drain, $x) + 0.115}] $gate2
            } else {
                via1 $drain $ytail
                lappend tail_drains $drain
            }
            rect metal1 [expr {$x - 0.13}] $ygate($net) [expr {$x + 0.13}] $gate2
            via1 $x $ygate($net)
            dict lappend gspan $net $x
        }
        incr k
    }
    # rings to the VDD rail
    rect mcon [expr {-7 * $ppitch - 0.8}] [expr {$ytop_ring - 0.085}] [expr {7 * $ppitch + 0.8}] [expr {$ytop_ring + 0.085}]
    # tail track, with the risers from the pair
    rect metal2 [expr {[lindex $tail_drains 0] - 0.16}] [expr {$ytail - 0.15}] \
        [expr {[lindex $tail_drains end] + 0.16}] [expr {$ytail + 0.15}]
    foreach x [list -$x_tail $x_tail] {
        via2 $x $ytail
        rect metal3 [expr {$x - 0.3}] $yqm [expr {$x + 0.3}] $ytail
    }
    # tbias from the nmos row
    via2 $x_tbias $ygate(tbias)
    rect metal3 [expr {$x_tbias - 0.3}] [expr {$yn - 0.3}] [expr {$x_tbias + 0.3}] $ygate(tbias)

    # xmref and xmnb, left of the pmos row
    # One well and one gate bar on IBIAS; xmref's drains on the IBIAS track, xmnb's on the nbias track.
    lassign $reference w l nf_ref
    set nf_nb [lindex $nbias_mirror 2]
    set gr [hwp_opamp_mos p $w $l $nf_ref bottom]
    set gn [hwp_opamp_mos p $w $l $nf_nb bottom]
    set yr [expr {$ytop_ring - [dict get $gr hy]}]
    set x_nb [expr {-7.5 * $ppitch - 0.8 - [dict get $gn hx]}]
    set x_ref [expr {$x_nb - [dict get $gn hx] - [dict get $gr hx]}]
    device_centred xmnb pfet_01v8_lvt $x_nb $yr w $w l $l nf $nf_nb topc 0
    device_centred xmref pfet_01v8_lvt $x_ref $yr w $w l $l nf $nf_ref topc 0
    set ylo [expr {$yr + [dict get $gr lo]}]
    set yhi [expr {$yr + [dict get $gr hi]}]
    set ybias [expr {($ylo + $yhi) / 2.0}]
    lassign [dict get $gr pad] pad1 pad2
    set bar1 [expr {$yr + $pad1}]
    set bar2 [expr {$yr + $pad2}]
    foreach {name xc g} [list xmref $x_ref $gr xmnb $x_nb $gn] {
        set k 0
        set first {}
        foreach xs [dict get $g strips] {
            set xs [expr {$xc + $xs}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$xs - 0.115}] $yhi [expr {$xs + 0.115}] [expr {$height - 0.3}]
            } else {
                via1 $xs $ybias
                lappend first $xs
            }
            incr k
        }
        dict set bias_drains $name $first
    }
    rect mcon [expr {$x_ref - [dict get $gr hx] + 0.5}] [expr {$ytop_ring - 0.085}] [expr {$x_nb + [dict get $gn hx] - 0.5}] \
        [expr {$ytop_ring + 0.085}]
    # the reset switches sit just past xmref; IBIAS rises on their inner strips
    lassign $reset_p w l
    set hx_reset [dict get [hwp_opamp_mos p $w $l 1 top] hx]
    set u_reset [expr {[dict get $gr hx] - $x_ref + 0.6 + $hx_reset}]
    set u_ibias [expr {$u_reset - $l / 2.0 - 0.145}]
    set xs [dict get $bias_drains xmref]
    rect metal2 -$u_ibias [expr {$ybias - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$ybias + 0.15}]
    set xs [dict get $bias_drains xmnb]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ybias - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$ybias + 0.15}]
    # gate bar, out to the IBIAS riser
    set u_bar [expr {[dict get $gr hx] - $x_ref + 0.215}]
    rect metal1 -$u_bar $bar1 [expr {$x_nb + [lindex [dict get $gn fingers] end] + [dict get $gn half]}] $bar2
    set ygb [expr {($bar1 + $bar2) / 2.0}]
    via1 [expr {-$u_bar + 0.2}] $ygb
    rect metal2 [expr {-$u_ibias - 0.15}] [expr {$ygb - 0.13}] [expr {-$u_bar + 0.36}] [expr {$ygb + 0.13}]
    # one well for the pmos row, xmnb and xmref
    rect nwell [expr {$x_ref - [dict get $gr hx] - 0.265}] [expr {$yr - [dict get $gr hy] - 0.265}] \
        [expr {7.5 * $ppitch + 0.265}] [expr {$ytop_ring + 0.265}]
    # nbias: riser from the nmos bar, then a track under the pmos gates over to xmnb
    set y_nbias [expr {$ygate(cmref) - 1.5}]
    via2 $x_nbias $y_nbias
    rect metal3 [expr {$x_nbias - 0.3}] [expr {$ynb - 0.3}] [expr {$x_nbias + 0.3}] [expr {$y_nbias + 0.3}]
    rect metal2 [expr {$x_nb - 0.15}] [expr {$y_nbias - 0.15}] [expr {$x_nbias + 0.2}] [expr {$y_nbias + 0.15}]
    rect metal2 [expr {$x_nb - 0.15}] [expr {$y_nbias - 0.15}] [expr {$x_nb + 0.15}] $ybias

    # clamp and error amplifier, in the band over the pair
    # VSS comes up on a metal1 line at x = 33 um to the clamp's and the error pair's rings.
    set x_vss 33.0
    set y_vss_line 29.9
    rect metal1 -1.0 [expr {$y_vss_line - 0.15}] [expr {$x_vss + 0.15}] [expr {$y_vss_line + 0.15}]
    lassign $clamp w l
    set g [hwp_opamp_mos n $w $l 1 top]
    set ycl [expr {$y_vss_line + [dict get $g hy]}]
    device_centred xclamp nfet_01v8 0 $ycl w $w l $l nf 1 botc 0
    rect mcon -0.5 [expr {$y_vss_line - 0.085}] 0.5 [expr {$y_vss_line + 0.085}]
    set ymid [expr {$ycl + ([dict get $g lo] + [dict get $g hi]) / 2.0}]
    set cstrip [lindex [dict get $g strips] 1]
    set y_clamp_xp [expr {$ymid + 0.25}]
    set y_clamp_xn [expr {$ymid - 0.25}]
    via1 -$cstrip $y_clamp_xp
    via1 $cstrip $y_clamp_xn
    lassign [dict get $g pad] pad1 pad2
    set yrst [expr {$ycl + ($pad1 + $pad2) / 2.0}]
    # contacted 0.3 um above the pad, clear of the strips
    rect metal1 -0.145 $yrst 0.145 [expr {$yrst + 0.46}]
    set yrst [expr {$yrst + 0.3}]
    via1 0 $yrst
    via2 0 $yrst
    rect metal3 -0.3 $yrst 0.3 [expr {$height - 0.05}]
    # xp and xn up the sides of the pair to the clamp
    rect metal2 [expr {$x_left - 0.2}] [expr {$yxp - 0.14}] [expr {$x_left + 0.2}] [expr {$y_clamp_xp + 0.15}]
    rect metal2 [expr {$x_left - 0.2}] [expr {$y_clamp_xp - 0.15}] [expr {-$cstrip + 0.16}] [expr {$y_clamp_xp + 0.15}]
    rect metal2 [expr {$x_right - 0.2}] [expr {$yxn - 0.14}] [expr {$x_right + 0.2}] [expr {$y_clamp_xn + 0.15}]
    rect metal2 [expr {$cstrip - 0.16}] [expr {$y_clamp_xn - 0.15}] [expr {$x_right + 0.2}] [expr {$y_clamp_xn + 0.15}]
    # nmos row tracks, out to the risers
    set xs [dict get $drains xp]
    rect metal2 [expr {$x_left - 0.2}] [expr {$yxp - 0.14}] [expr {[lindex $xs end] + 0.16}] [expr {$yxp + 0.14}]
    set xs [dict get $drains xn]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$yxn - 0.14}] [expr {$x_right + 0.2}] [expr {$yxn + 0.14}]

    # error pair: xma then xmb, gates at the bottom, sources on the eat track, drains up to the pmos gate tracks
    lassign $error_pair w l nf
    set g [hwp_opamp_mos n $w $l $nf bottom]
    set yea 37.0
    set x_ma 24.0
    set x_mb [expr {$x_ma + 2 * [dict get $g hx]}]
    set ylo [expr {$yea + [dict get $g lo]}]
    set yhi [expr {$yea + [dict get $g hi]}]
    set yeat [expr {($ylo + $yhi) / 2.0}]
    lassign [dict get $g pad] pad1 pad2
    set gate1 [expr {$yea + $pad1}]
    set gate2 [expr {$yea + $pad2}]
    foreach {name xc net} [list xma $x_ma cmctl xmb $x_mb cmref] {
        device_centred $name nfet_01v8_lvt $xc $yea w $w l $l nf $nf topc 0
        set k 0
        foreach xs [dict get $g strips] {
            set xs [expr {$xc + $xs}]
            if {$k % 2 == 0} {
                via1 $xs $yeat
            } else {
                rect metal1 [expr {$xs - 0.115}] $yhi [expr {$xs + 0.115}] [expr {$ygate($net) + 0.16}]
                via1 $xs $ygate($net)
                dict lappend gspan $net $xs
            }
            incr k
        }
        set fingers [dict get $g fingers]
        set half [dict get $g half]
        rect metal1 [expr {$xc + [lindex $fingers 0] - $half}] $gate1 [expr {$xc + [lindex $fingers end] + $half}] $gate2
    }
    set xlast [expr {$x_mb + [lindex [dict get $g strips] end]}]
    rect metal2 [expr {$x_eat - 0.3}] [expr {$yeat - 0.15}] [expr {$xlast + 0.16}] [expr {$yeat + 0.15}]
    via2 $x_eat $yeat
    rect metal3 [expr {$x_eat - 0.3}] [expr {$yn - 0.3}] [expr {$x_eat + 0.3}] $yeat
    # rings to the VSS line
    set yring [expr {$yea - [dict get $g hy]}]
    rect metal1 [expr {$x_ma - 1.5}] [expr {$yring - 0.15}] [expr {$x_vss + 0.15}] [expr {$yring + 0.15}]
    rect mcon [expr {$x_ma - 1.4}] [expr {$yring - 0.085}] [expr {$x_mb + 1.5}] [expr {$yring + 0.085}]
    rect metal1 [expr {$x_vss - 0.15}] 0.3 [expr {$x_vss + 0.15}] [expr {$yring + 0.15}]
    # cms into xma's gate, VCM_OUT from xmb's gate to the top edge
    set y_cms 33.0
    set ygb [expr {($gate1 + $gate2) / 2.0}]
    set x_cms [expr {$x_ma + [lindex [dict get $g fingers] 0]}]
    via1 $x_cms $ygb
    rect metal2 [expr {$x_cms - 0.15}] $y_cms [expr {$x_cms + 0.15}] $ygb
    set x_vcm [expr {$x_mb + [lindex [dict get $g fingers] end]}]
    via1 $x_vcm $ygb
    via2 $x_vcm $ygb
    rect metal3 [expr {$x_vcm - 0.3}] $ygb [expr {$x_vcm + 0.3}] [expr {$height - 0.05}]
    dict set top_pins VCM_OUT $x_vcm

    # pmos gate tracks, out to the error pair
    foreach net {tbias cmctl cmref} {
        set xs [lsort -real [dict get $gspan $net]]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$ygate($net) - 0.15}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$ygate($net) + 0.15}]
    }

    # wings
    # Each side holds its output stage, capacitors and resistors; the right side is the mirror image of the left.
    # Under the capacitors, from the bottom: the output nmos and Rz, the xp line, the sense string, the lines for
    # cms, RSTB, OUTP and IBIAS, and at the top the reset switch, the output pmos and the gate resistors.
    set y_wing_xp 8.3
    set y_rstb 41.1
    set y_outp 42.4
    set y_ibias 44.5
    set y_ibias_centre 42.7
    set u_link 47.5               ;# sense string ends

    # lines across the cell
    rect metal2 -$width2 [expr {$y_rstb - 0.15}] $width2 [expr {$y_rstb + 0.15}]
    rect metal2 -$u_ibias [expr {$y_ibias_centre - 0.15}] $u_ibias [expr {$y_ibias_centre + 0.15}]
    set u_cms [expr {$u_outer + $bypass + 2.0}]
    rect metal2 -$u_cms [expr {$y_cms - 0.15}] $u_cms [expr {$y_cms + 0.15}]

    # one well under the top band, all on VDD
    lassign $gate_resistor w l
    set grg [hwp_opamp_mos p $w $l 1 top]
    set hx_rg [dict get $grg hx]
    set yrg [expr {$ytop_ring - $w / 2.0 - 0.83}]
    set hx6 [expr {[lindex $output_p 2] * ([lindex $output_p 1] + 0.29) / 2.0 + 0.57}]
    set u6 [expr {$u_reset + $hx_reset + 0.62 + $hx6}]
    set u_rg1 [expr {$u6 + $hx6 + 0.63 + $hx_rg}]
    set u_rg2 [expr {$u_rg1 + 2 * $hx_rg}]
    rect nwell [expr {-$u_rg2 - $hx_rg - 0.265}] [expr {$yrg - $w / 2.0 - 1.095}] \
        [expr {$u_rg2 + $hx_rg + 0.265}] [expr {$ytop_ring + 0.265}]

    foreach side {-1 1} {
        if {$side < 0} {
            set n [dict create m5 xm5 m6 xm6 cc1 xccp1 cc2 xccp2 cz xczp cs xcsp rg1 xrgp1 rg2 xrgp2 \
                rest xrestp rz xrzp r1 xrsp1 r2 xrsp2 r3 xrsp3 r4 xrsp4]
        } else {
            set n [dict create m5 xm7 m6 xm8 cc1 xccn1 cc2 xccn2 cz xczn cs xcsn rg1 xrgn1 rg2 xrgn2 \
                rest xrestn rz xrzn r1 xrsn1 r2 xrsn2 r3 xrsn3 r4 xrsn4]
        }
        set flip [expr {$side > 0}]

        # output nmos at the rail: drains on the OUTP track, gate bar up to the xp line
        lassign $output_n w l nf
        set g [hwp_opamp_mos n $w $l $nf top]
        set u5 [expr {$u_nmos + $hx5}]
        set y5 [expr {0.6 + [dict get $g hy]}]
        device_centred [dict get $n m5] nfet_01v8_lvt [expr {$side * $u5}] $y5 w $w l $l nf $nf botc 0
        set ylo [expr {$y5 + [dict get $g lo]}]
        set yhi [expr {$y5 + [dict get $g hi]}]
        set y_out_low [expr {($ylo + $yhi) / 2.0}]
        set k 0
        foreach s [dict get $g strips] {
            set u [expr {$u5 + $s}]
            if {$k % 2 == 0} {
                hwp_opamp_rect $side metal1 [expr {$u - 0.115}] 0.3 [expr {$u + 0.115}] $ylo
            } else {
                via1 [expr {$side * $u}] $y_out_low
            }
            incr k
        }
        hwp_opamp_rect $side metal2 [expr {$u5 + [lindex [dict get $g strips] 1] - 0.16}] [expr {$y_out_low - 0.15}] \
            [expr {$u_outp + 0.2}] [expr {$y_out_low + 0.15}]
        lassign [dict get $g pad] pad1 pad2
        set fingers [dict get $g fingers]
        set half [dict get $g half]
        hwp_opamp_rect $side metal1 [expr {$u5 + [lindex $fingers 0] - $half}] [expr {$y5 + $pad1}] \
            [expr {$u5 + [lindex $fingers end] + $half}] [expr {$y5 + $pad2}]
        hwp_opamp_rect $side metal1 [expr {$u5 - 0.15}] [expr {$y5 + $pad1}] [expr {$u5 + 0.15}] $y_wing_xp
        via1 [expr {$side * $u5}] $y_wing_xp
        hwp_opamp_rect $side mcon [expr {$u_nmos + 0.3}] 0.515 [expr {$u_nmos + 2 * $hx5 - 0.3}] 0.685

        # Rz, turned to run along the wing: xp at its inner end (low), zp at its outer end (high)
        lassign $nulling w l nx
        set yrz [expr {0.6 + $rz_cross}]
        if {$side > 0} {
            hwp_opamp_make xrzn res_generic_po w $w l $rz_segment nx $nx snake 1
        }
        hwp_opamp_move [dict get $n rz] 90 $flip [expr {$side * $urz}] $yrz
        set rz_end [expr {$rz_half - 0.73}]
        set rz_row [expr {($nx - 1) * ($w + 0.21) / 2.0}]
        set u_rz_in [expr {$urz - $rz_end}]
        set u_rz_out [expr {$urz + $rz_end}]
        set y_rz_in [expr {$yrz - $rz_row}]
        set y_zp [expr {$yrz + $rz_row}]
        hwp_opamp_tap [expr {$side * $u_rz_in}] $y_rz_in
        hwp_opamp_tap [expr {$side * $u_rz_out}] $y_zp
        hwp_opamp_rect $side metal1 [expr {$u_rz_in - 0.15}] $y_rz_in [expr {$u_rz_in + 0.15}] $y_wing_xp
        via1 [expr {$side * $u_rz_in}] $y_wing_xp
        hwp_opamp_rect $side mcon [expr {$urz - $rz_half + 0.3}] 0.515 [expr {$urz + $rz_half - 0.3}] 0.685
        # zp on metal2 out to the edge street, up to metal4 there
        via1 [expr {$side * $u_rz_out}] $y_zp
        hwp_opamp_rect $side metal2 [expr {$u_rz_out - 0.16}] [expr {$y_zp - 0.15}] $u_zp [expr {$y_zp + 0.15}]
        hwp_opamp_drop [expr {$side * $u_zp}] $y_zp

        # xp line from the pair's riser to the output gate, Rz and the coupling capacitors' bottom plates
        hwp_opamp_rect $side metal2 [expr {abs($x_left) - 0.2}] [expr {$y_wing_xp - 0.15}] \
            [expr {$u_rz_in + 0.16}] [expr {$y_wing_xp + 0.15}]
        set u_plate [expr {$u_inner - 0.6}]
        via2 [expr {$side * $u_plate}] $y_wing_xp
        hwp_opamp_rect $side metal3 [expr {$u_plate - 0.3}] [expr {$y_wing_xp - 0.4}] [expr {$u_inner - 0.1}] \
            [expr {$y_wing_xp + 0.4}]

        # sense string: four snakes stacked over the xp line, all ends at the inner side
        # OUTP enters the lowest, cms leaves the highest.
        lassign $sense w l nx
        set sense_segment [expr {$l / double($nx)}]
        set ys {}
        set us 0
        foreach key {r1 r2 r3 r4} i {0 1 2 3} {
            lassign [hwp_opamp_make [dict get $n $key] res_generic_po w $w l $sense_segment nx $nx snake 1] rs_cross rs_half
            set rs_end [expr {$rs_half - 0.73}]
            set us [expr {$u_link + $rs_end}]
            set y [expr {$y_wing_xp + 0.6 + (2 * $i + 1) * $rs_cross}]
            lappend ys $y
            hwp_opamp_move [dict get $n $key] 270 $flip [expr {$side * $us}] $y
        }
        set rs_row [expr {($nx - 1) * ($w + 0.21) / 2.0}]
        foreach y $ys {
            hwp_opamp_tap [expr {$side * $u_link}] [expr {$y - $rs_row}]
            hwp_opamp_tap [expr {$side * $u_link}] [expr {$y + $rs_row}]
        }
        foreach a [lrange $ys 0 2] b [lrange $ys 1 3] {
            hwp_opamp_rect $side metal1 [expr {$u_link - 0.15}] [expr {$a + $rs_row}] [expr {$u_link + 0.15}] [expr {$b - $rs_row}]
        }
        set y [expr {[lindex $ys 0] - $rs_row}]
        hwp_opamp_rect $side metal1 [expr {$u_link - 0.15}] $y_out_low [expr {$u_link + 0.15}] $y
        via1 [expr {$side * $u_link}] $y_out_low
        set y [expr {[lindex $ys 3] + $rs_row}]
        hwp_opamp_rect $side metal1 [expr {$u_link - 0.15}] $y [expr {$u_link + 0.15}] $y_cms
        via1 [expr {$side * $u_link}] $y_cms
        # rings to the VSS strip at the edge
        set u_ring [expr {$us + $rs_half}]
        set y1 [expr {[lindex $ys 0] - $rs_cross + 0.3}]
        set y2 [expr {[lindex $ys 3] + $rs_cross - 0.3}]
        hwp_opamp_rect $side mcon [expr {$u_ring - 0.085}] [expr {$y1 + 0.1}] [expr {$u_ring + 0.085}] [expr {$y2 - 0.1}]
        hwp_opamp_rect $side metal1 [expr {$u_ring - 0.15}] $y1 [expr {$u_vss + 0.2}] $y2

        # coupling capacitors: top plates face the centre line, bottom plates joined between the units
        set cc_flip [expr {$side < 0}]
        set uc [expr {$u_inner + $coupling / 2.0}]
        set y_cc2 [expr {1.16 + $coupling / 2.0}]
        set y_cc1 [expr {$y_cc2 + $coupling + 0.84}]
        foreach key {cc2 cc1} yc [list $y_cc2 $y_cc1] {
            hwp_opamp_make [dict get $n $key] cap_mim_m3_1 w $coupling l $coupling ccov +8
            hwp_opamp_move [dict get $n $key] 0 $cc_flip [expr {$side * $uc + ($cc_flip ? -0.73 : 0.73)}] $yc
        }
        hwp_opamp_rect $side metal3 [expr {$u_inner - 0.2}] [expr {$y_cc2 + $coupling / 2.0}] \
            [expr {$u_inner + $coupling + 0.2}] [expr {$y_cc1 - $coupling / 2.0}]
        # gp: top plates up to the gate line on metal4
        set y_gp $yrg
        set u_gp [expr {$u_inner + 1.0}]
        hwp_opamp_rect $side metal4 [expr {$u_gp - 0.3}] [expr {$y_cc2 - $coupling / 2.0 + 0.2}] [expr {$u_gp + 0.3}] $y_gp
        hwp_opamp_drop [expr {$side * $u_gp}] $y_gp

        # Miller and bypass capacitors: top plates face the edge, bottom plates on OUTP's metal3
        set cz_flip [expr {$side > 0}]
        set ucz [expr {$u_outer + $miller / 2.0}]
        set ycz [expr {1.2 + $miller / 2.0}]
        hwp_opamp_make [dict get $n cz] cap_mim_m3_1 w $miller l $miller ccov +8
        hwp_opamp_move [dict get $n cz] 0 $cz_flip [expr {$side * $ucz + ($cz_flip ? -0.73 : 0.73)}] $ycz
        set ucs [expr {$u_outer + $bypass / 2.0}]
        set ycs [expr {$y_cms + 0.9 + $bypass / 2.0}]
        hwp_opamp_make [dict get $n cs] cap_mim_m3_1 w $bypass l $bypass ccov +8
        hwp_opamp_move [dict get $n cs] 0 $cz_flip [expr {$side * $ucs + ($cz_flip ? -0.73 : 0.73)}] $ycs
        # zp over to the Miller capacitor's top plate
        set u_strip [expr {$u_outer + $miller - 0.2 - 0.04 * ($miller - 0.4)}]
        hwp_opamp_rect $side metal4 $u_strip [expr {$y_zp - 0.3}] [expr {$u_zp + 0.3}] [expr {$y_zp + 0.3}]
        # cms from the bypass capacitor's top plate down to the cms line
        set u_strip [expr {$u_outer + $bypass - 0.2 - 0.04 * ($bypass - 0.4)}]
        set y_tab [expr {$ycs - $bypass / 2.0 + 0.7}]
        hwp_opamp_rect $side metal4 $u_strip [expr {$y_tab - 0.3}] [expr {$u_cms + 0.3}] [expr {$y_tab + 0.3}]
        hwp_opamp_rect $side metal4 [expr {$u_cms - 0.3}] $y_cms [expr {$u_cms + 0.3}] [expr {$y_tab + 0.3}]
        hwp_opamp_drop [expr {$side * $u_cms}] $y_cms

        # top band: reset switch, output pmos, gate resistors
        lassign $output_p w l nf
        set g [hwp_opamp_mos p $w $l $nf bottom]
        set y6 [expr {$ytop_ring - [dict get $g hy]}]
        device_centred [dict get $n m6] pfet_01v8_lvt [expr {$side * $u6}] $y6 w $w l $l nf $nf topc 0
        set ylo [expr {$y6 + [dict get $g lo]}]
        set yhi [expr {$y6 + [dict get $g hi]}]
        set y_out_high [expr {($ylo + $yhi) / 2.0}]
        set k 0
        foreach s [dict get $g strips] {
            set u [expr {$u6 + $s}]
            if {$k % 2 == 0} {
                hwp_opamp_rect $side metal1 [expr {$u - 0.115}] $yhi [expr {$u + 0.115}] [expr {$height - 0.3}]
            } else {
                via1 [expr {$side * $u}] $y_out_high
            }
            incr k
        }
        hwp_opamp_rect $side metal2 [expr {$u6 + [lindex [dict get $g strips] 1] - 0.16}] [expr {$y_out_high - 0.15}] \
            [expr {$u_outp + 0.2}] [expr {$y_out_high + 0.15}]
        hwp_opamp_rect $side mcon [expr {$u6 - [dict get $g hx] + 0.5}] [expr {$ytop_ring - 0.085}] \
            [expr {$u6 + [dict get $g hx] - 0.5}] [expr {$ytop_ring + 0.085}]
        # gate bar out past the ring, up to the gp line
        lassign [dict get $g pad] pad1 pad2
        set u_stub [expr {$u_rg1 - $hx_rg - 0.3}]
        hwp_opamp_rect $side metal1 [expr {$u6 + [lindex [dict get $g fingers] 0] - [dict get $g half]}] \
            [expr {$y6 + $pad1}] [expr {$u_stub + 0.15}] [expr {$y6 + $pad2}]
        hwp_opamp_rect $side metal1 [expr {$u_stub - 0.15}] [expr {$y6 + $pad1}] [expr {$u_stub + 0.15}] $y_gp
        via1 [expr {$side * $u_stub}] $y_gp
        # OUTP on metal3 between the columns, joined to both output tracks and the port line
        hwp_opamp_rect $side metal3 [expr {$u_outp - 0.3}] [expr {$y_out_low - 0.3}] [expr {$u_outp + 0.3}] \
            [expr {$y_out_high + 0.3}]
        foreach y [list $y_out_low $y_outp $y_out_high] {
            via2 [expr {$side * $u_outp}] $y
        }
        hwp_opamp_rect $side metal2 [expr {$u_outp - 0.2}] [expr {$y_outp - 0.15}] $width2 [expr {$y_outp + 0.15}]

        # reset switch: IBIAS on the inner strip, gp on the outer, gate down to the RSTB line
        lassign $reset_p w l
        set urs [expr {$u_ibias + $l / 2.0 + 0.145}]
        device_centred [dict get $n rest] pfet_01v8_lvt [expr {$side * $urs}] $yrg w $w l $l nf 1
        set rs_strip [expr {$l / 2.0 + 0.145}]
        via1 [expr {$side * $u_ibias}] $yrg
        hwp_opamp_rect $side mcon [expr {$urs - 0.4}] [expr {$ytop_ring - 0.085}] [expr {$urs + 0.4}] [expr {$ytop_ring + 0.085}]
        via1 [expr {$side * ($urs + $rs_strip)}] $yrg
        hwp_opamp_rect $side metal1 [expr {$urs - 0.155}] $y_rstb [expr {$urs + 0.155}] [expr {$yrg - 0.415}]
        via1 [expr {$side * $urs}] $y_rstb
        # the unused top gate contact, grown to metal1's minimum area
        hwp_opamp_rect $side metal1 [expr {$urs - 0.155}] [expr {$yrg + 0.415}] [expr {$urs + 0.155}] [expr {$yrg + 0.75}]
        # IBIAS riser from the centre line to the wing line and up to the switch
        hwp_opamp_rect $side metal2 [expr {$u_ibias - 0.15}] [expr {$y_ibias_centre - 0.15}] [expr {$u_ibias + 0.15}] $yrg
        hwp_opamp_rect $side metal2 [expr {$u_ibias - 0.15}] [expr {$y_ibias - 0.15}] $width2 [expr {$y_ibias + 0.15}]

        # gate resistors: gp, xrg1, gp1, xrg2, IBIAS; gates on a VSS bar out to the edge strip
        lassign $gate_resistor w l
        set rg_strip [expr {$l / 2.0 + 0.145}]
        foreach key {rg1 rg2} u [list $u_rg1 $u_rg2] {
            device_centred [dict get $n $key] pfet_01v8_lvt [expr {$side * $u}] $yrg w $w l $l nf 1
            via1 [expr {$side * ($u - $rg_strip)}] $yrg
            via1 [expr {$side * ($u + $rg_strip)}] $yrg
            hwp_opamp_rect $side mcon [expr {$u - $hx_rg + 0.5}] [expr {$ytop_ring - 0.085}] [expr {$u + $hx_rg - 0.5}] \
                [expr {$ytop_ring + 0.085}]
        }
        hwp_opamp_rect $side metal2 [expr {$urs + $rs_strip - 0.16}] [expr {$yrg - 0.13}] \
            [expr {$u_rg1 - $rg_strip + 0.16}] [expr {$yrg + 0.13}]
        hwp_opamp_rect $side metal2 [expr {$u_rg1 + $rg_strip - 0.16}] [expr {$yrg - 0.13}] \
            [expr {$u_rg2 - $rg_strip + 0.16}] [expr {$yrg + 0.13}]
        set u [expr {$u_rg2 + $rg_strip}]
        hwp_opamp_rect $side metal2 [expr {$u - 0.15}] $y_ibias [expr {$u + 0.15}] $yrg
        hwp_opamp_rect $side metal1 [expr {$u_rg1 - $l / 2.0 + 0.02}] [expr {$yrg - 0.9}] [expr {$u_vss + 0.2}] \
            [expr {$yrg - 0.415}]
        hwp_opamp_rect $side metal1 [expr {$u_vss - 0.2}] 0.3 [expr {$u_vss + 0.2}] [expr {$yrg - 0.415}]
    }

    # ports, in the schematic's order
    pin VDD metal1 -$width2 [expr {$height - $rail}] [expr {-$width2 + 0.5}] $height
    pin VSS metal1 -$width2 0 [expr {-$width2 + 0.5}] $rail
    foreach {net x} [list INP [dict get $top_pins INP] INN [dict get $top_pins INN]] {
        via2 $x [expr {$height - 0.35}]
        pin $net metal2 [expr {$x - 0.2}] [expr {$height - 0.55}] [expr {$x + 0.2}] $height
    }
    pin OUTP metal2 -$width2 [expr {$y_outp - 0.15}] [expr {-$width2 + 0.5}] [expr {$y_outp + 0.15}]
    pin OUTN metal2 [expr {$width2 - 0.5}] [expr {$y_outp - 0.15}] $width2 [expr {$y_outp + 0.15}]
    foreach net {VCM_OUT} {
        set x [dict get $top_pins $net]
        via2 $x [expr {$height - 0.35}]
        pin $net metal2 [expr {$x - 0.2}] [expr {$height - 0.55}] [expr {$x + 0.2}] $height
    }
    pin IBIAS metal2 -$width2 [expr {$y_ibias - 0.15}] [expr {-$width2 + 0.5}] [expr {$y_ibias + 0.15}]
    via2 0 [expr {$height - 0.35}]
    pin RST metal2 -0.2 [expr {$height - 0.55}] 0.2 $height
    pin RSTB metal2 [expr {$width2 - 0.5}] [expr {$y_rstb - 0.15}] $width2 [expr {$y_rstb + 0.15}]
    select clear
}

proc draw_hwp_rail {} {
    new_cell hwp_rail

    # floorplan, in um
    # Fourteen rows of gate capacitance stand over a strip that holds the filter resistor and the reset inverter.
    # Each row is one device of twelve fingers; neighbouring rows share their ring, turned so that two rows meet
    # either at their gate contacts (a VDDA bar) or at their source and drain ends (a VSS rail). The pins sit on
    # the left edge, level with the lines that the core brings to them.
    set finger 20                 ;# finger width: fourteen rows of it fill the core's height
    set length 10.3
    set fingers 12
    set rows 14
    set x_ring 1.5                ;# the rows' left ring line
    set y_ring 24.0               ;# bottom ring line
    set y_vdda 4.36               ;# pins: VDDA level with the op-amp's VDD rail, RSTA with its RSTB pin
    set y_vss 10.4
    set y_rsta 12.9
    set y_rst 15.5
    set y_vdd 18.0

    # capacitor rows, gate contacts at the top of even rows and at the bottom of odd ones
    for {set k 0} {$k < $rows} {incr k} {
        set side [expr {$k % 2 == 0 ? "botc" : "topc"}]
        lassign [hwp_opamp_make xcgate[expr {$k + 1}] nfet_01v8 w $finger l $length nf $fingers $side 0] hx hy
        set pitch [expr {2 * $hy}]
        hwp_opamp_move xcgate[expr {$k + 1}] 0 0 [expr {$x_ring + $hx}] [expr {$y_ring + ($k + 0.5) * $pitch}]
    }
    set width [expr {2 * $hx}]
    set x_end [expr {$x_ring + $width}]
    # VSS rails on the even ring lines, over the ring's contacts and the strips' ends; VDDA bars on the odd ones,
    # over both rows' gate contacts
    for {set j 0} {$j <= $rows} {incr j} {
        set y [expr {$y_ring + $j * $pitch}]
        if {$j % 2 == 0} {
            rect metal1 [expr {$x_ring - 0.3}] [expr {$y - 0.5}] [expr {$x_end + 0.3}] [expr {$y + 0.5}]
            rect mcon [expr {$x_ring + 0.3}] [expr {$y - 0.085}] [expr {$x_end - 0.3}] [expr {$y + 0.085}]
        } else {
            rect metal1 [expr {$x_ring + 0.5}] [expr {$y - 0.625}] [expr {$x_end - 0.5}] [expr {$y + 0.625}]
        }
    }
    # straps on metal3 over the first finger: VSS to its line, VDDA to its own
    set x_vss_strap [expr {$x_ring + 3.0}]
    set x_vdda_strap [expr {$x_ring + 7.0}]
    set y_top [expr {$y_ring + $rows * $pitch}]
    rect metal3 [expr {$x_vss_strap - 1.0}] [expr {$y_vss - 0.3}] [expr {$x_vss_strap + 1.0}] [expr {$y_top + 0.3}]
    rect metal3 [expr {$x_vdda_strap - 1.0}] [expr {$y_vdda - 0.3}] [expr {$x_vdda_strap + 1.0}] [expr {$y_top - $pitch + 0.3}]
    for {set j 0} {$j <= $rows} {incr j} {
        set y [expr {$y_ring + $j * $pitch}]
        set x [expr {$j % 2 == 0 ? $x_vss_strap : $x_vdda_strap}]
        foreach dx {-0.5 0.5} {
            hwp_core_stack [expr {$x + $dx}] $y
        }
    }
    via2 $x_vss_strap $y_vss
    via2 $x_vdda_strap $y_vdda

    # filter resistor along the strip, VDDA at its left end
    lassign [hwp_opamp_make xrfilt res_generic_po w 2 l 42.6] rx ry
    set x_resistor [expr {12.5 + $ry}]
    hwp_opamp_move xrfilt 90 0 $x_resistor $y_vdda
    set x_left_pad [expr {$x_resistor - 22.38}]
    set x_right_pad [expr {$x_resistor + 22.38}]
    # guard ring to the VSS line at its upper left corner
    set x [expr {$x_resistor - $ry}]
    set y [expr {$y_vdda + $rx}]
    square li $x $y 0.4
    square mcon $x $y 0.23
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $y_vss
    via1 $x $y_vss
    set x_vss_end $x

    # reset inverter over the resistor's left end, drains facing each other
    set x_n 10.6
    set x_p 14.0
    device_centred xresetn nfet_01v8 $x_n $y_rsta w 0.42 l 0.15 nf 1
    device_centred xresetp pfet_01v8_lvt $x_p $y_rsta w 0.84 l 0.35 nf 1
    # nmos source to its ring and down to the VSS line
    rect metal1 [expr {$x_n - 0.905}] [expr {$y_rsta - 0.145}] [expr {$x_n - 0.105}] [expr {$y_rsta + 0.145}]
    square mcon [expr {$x_n - 0.79}] $y_rsta 0.17
    rect metal1 [expr {$x_n - 0.94}] $y_vss [expr {$x_n - 0.64}] $y_rsta
    via1 [expr {$x_n - 0.79}] $y_vss
    # pmos source to its ring and down to the resistor's VDDA pad
    rect metal1 [expr {$x_p + 0.205}] [expr {$y_rsta - 0.145}] [expr {$x_p + 1.05}] [expr {$y_rsta + 0.145}]
    square mcon [expr {$x_p + 0.89}] $y_rsta 0.17
    rect metal1 [expr {$x_p + 0.75}] [expr {$y_vdda + 0.5}] [expr {$x_p + 1.05}] $y_rsta
    # drains on the RSTA line, gates up to the RST line
    via1 [expr {$x_n + 0.22}] $y_rsta
    via1 [expr {$x_p - 0.32}] $y_rsta
    rect metal1 [expr {$x_n - 0.15}] [expr {$y_rsta + 0.37}] [expr {$x_n + 0.15}] [expr {$y_rst + 0.16}]
    via1 $x_n $y_rst
    rect metal1 [expr {$x_p - 0.155}] [expr {$y_rsta + 0.625}] [expr {$x_p + 0.155}] [expr {$y_rst + 0.16}]
    via1 $x_p $y_rst
    # the unused bottom gate contacts, grown to metal1's minimum area
    rect metal1 [expr {$x_n - 0.145}] [expr {$y_rsta - 0.75}] [expr {$x_n + 0.145}] [expr {$y_rsta - 0.37}]
    rect metal1 [expr {$x_p - 0.155}] [expr {$y_rsta - 1.0}] [expr {$x_p + 0.155}] [expr {$y_rsta - 0.625}]

    # lines on metal2 from the pins
    rect metal2 0 [expr {$y_vdda - 0.15}] [expr {$x_left_pad + 0.16}] [expr {$y_vdda + 0.15}]
    via1 $x_left_pad $y_vdda
    rect metal2 0 [expr {$y_vss - 0.15}] [expr {$x_vss_end + 0.16}] [expr {$y_vss + 0.15}]
    rect metal2 0 [expr {$y_rsta - 0.15}] [expr {$x_p - 0.16}] [expr {$y_rsta + 0.15}]
    rect metal2 0 [expr {$y_rst - 0.15}] [expr {$x_p + 0.16}] [expr {$y_rst + 0.15}]
    # VDD over the strip to the resistor's right end
    rect metal2 0 [expr {$y_vdd - 0.15}] [expr {$x_right_pad + 0.15}] [expr {$y_vdd + 0.15}]
    rect metal2 [expr {$x_right_pad - 0.15}] $y_vdda [expr {$x_right_pad + 0.15}] $y_vdd
    via1 $x_right_pad $y_vdda

    # ports, in the schematic's order
    pin VDD metal2 0 [expr {$y_vdd - 0.15}] 0.5 [expr {$y_vdd + 0.15}]
    pin VSS metal2 0 [expr {$y_vss - 0.15}] 0.5 [expr {$y_vss + 0.15}]
    pin VDDA metal2 0 [expr {$y_vdda - 0.15}] 0.5 [expr {$y_vdda + 0.15}]
    pin RST metal2 0 [expr {$y_rst - 0.15}] 0.5 [expr {$y_rst + 0.15}]
    pin RSTA metal2 0 [expr {$y_rsta - 0.15}] 0.5 [expr {$y_rsta + 0.15}]
    select clear
}

# outline of a drawn cell in its own coordinates, in um
proc hwp_core_bbox {cell} {
    load $cell
    select top cell
    set outline [lmap v [select bbox] {expr {0.005 * $v}}]
    select clear
    return $outline
}

# a point turned by Magic's clockwise (90 degrees), sideways and upsidedown, in that order
proc hwp_core_turn {turns x y} {
    foreach turn $turns {
        switch $turn {
            clockwise {lassign [list $y [expr {-$x}]] x y}
            sideways {set x [expr {-$x}]}
            upsidedown {set y [expr {-$y}]}
        }
    }
    return [list $x $y]
}

# leaf instance, turned, with the lower left corner of its outline at (x, y)
proc hwp_core_place {name cell turns x y} {
    global hwp_core_placed
    lassign [hwp_core_bbox $cell] x1 y1 x2 y2
    load hwp_core
    box values 0 0 0 0
    getcell $cell
    identify $name
    foreach turn $turns {
        switch $turn {
            clockwise {clockwise 90}
            sideways {sideways}
            upsidedown {upsidedown}
        }
    }
    set outline [select bbox]
    box values [lindex $outline 0] [lindex $outline 1] [lindex $outline 0] [lindex $outline 1]
    move to [um $x] [um $y]
    select clear
    # offset from the turned coordinates to the core's
    lassign [hwp_core_turn $turns $x1 $y1] ax ay
    lassign [hwp_core_turn $turns $x2 $y2] bx by
    dict set hwp_core_placed $name [list $cell $turns [expr {$x - min($ax, $bx)}] [expr {$y - min($ay, $by)}]]
}

# port rectangle of a placed leaf in the core's coordinates: x1 y1 x2 y2
proc hwp_core_pin {name port} {
    global hwp_core_placed
    lassign [dict get $hwp_core_placed $name] cell turns dx dy
    load $cell
    # a box that no label has, to see whether findlabel moved it
    box values -7 -7 -7 -7
    findlabel $port
    if {[box values] eq {-7 -7 -7 -7}} {
        error "$cell has no port $port"
    }
    lassign [lmap v [box values] {expr {0.005 * $v}}] x1 y1 x2 y2
    load hwp_core
    lassign [hwp_core_turn $turns $x1 $y1] ax ay
    lassign [hwp_core_turn $turns $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
        [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]]
}

# midpoint on the 5 nm grid, so that a via centred on it keeps its full width
proc hwp_core_mid {a b} {
    return [expr {round(($a + $b) / 0.01) * 0.005}]
}

# port centre of a placed leaf
proc hwp_core_at {name port} {
    lassign [hwp_core_pin $name $port] x1 y1 x2 y2
    return [list [hwp_core_mid $x1 $x2] [hwp_core_mid $y1 $y2]]
}

# wire of width w through the corner points x y x y ...
proc hwp_core_wire {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# metal1 to metal3 at one point
proc hwp_core_stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc draw_hwp_core {} {
    global hwp_core_placed
    set hwp_core_placed {}
    new_cell hwp_core
    set w 0.3                     ;# metal1 and metal2 wires
    set w3 0.4                    ;# metal3 wires
    set h [expr {$w / 2.0}]       ;# a wire's end at the cell's edge

    # floorplan, in um
    # The op-amp sits upside down at the bottom, so that its inputs, RST and VCM_OUT pins lie on the bottom edge;
    # the chopper stands over its centre and the integrating capacitors over both, on one centre line. The bridge,
    # turned so that its ports face the channel between op-amp and capacitors, and the bias over it form the left
    # column. A gap between the columns carries the bias lines and the virtual grounds' port stubs. The rail stands
    # right of the capacitors over the core's height, past a channel that takes the right side's port lines down
    # to the bottom edge.
    set strip 4.0                 ;# under the op-amp: the RST and VCM_OUT lines
    lassign [hwp_core_bbox hwp_opamp] ox1 oy1 ox2 oy2
    lassign [hwp_core_bbox hwp_chopper] cx1 cy1 cx2 cy2
    lassign [hwp_core_bbox hwp_cint] ix1 iy1 ix2 iy2
    lassign [hwp_core_bbox hwp_bridge] bx1 by1 bx2 by2
    lassign [hwp_core_bbox hwp_bias] sx1 sy1 sx2 sy2
    lassign [hwp_core_bbox hwp_rail] rx1 ry1 rx2 ry2
    set x_gap [expr {$by2 - $by1}]                       ;# right edge of the turned bridge and of the bias
    set pitch 1.2                                        ;# gap tracks
    set gap [lmap k {0 1 2 3 4 5 6 7 8 9} {expr {$x_gap + 0.62 + $pitch * $k}}]
    lassign $gap x_drive x_vss x_vgp_port x_shield1 x_vgn_port x_shield2 x_vdda x_vcm_out x_iopamp x_vcm_in
    set x_cint [expr {$x_vcm_in + 2.1}]
    set y_opamp_top [expr {$strip + $oy2 - $oy1}]
    # VGN runs under the chopper, past the reach of Magic's coupling (8 um) from the op-amp's capacitor plates.
    set y_vgn [expr {$y_opamp_top + 7.5}]
    set y_chopper [expr {$y_vgn + 1.25 - $cy1}]          ;# chopper origin

    # the centre line: Cint's VCM_IN pin, the op-amp's and the chopper's origin
    load hwp_cint
    box values 0 0 0 0
    findlabel VCM_IN
    set xm [expr {$x_cint - $ix1 + 0.005 * ([lindex [box values] 0] + [lindex [box values] 2]) / 2.0}]

    # bridge turned with its ports on the right, INN level with VGN's line
    load hwp_bridge
    box values 0 0 0 0
    findlabel INN
    set inn [expr {0.005 * ([lindex [box values] 0] + [lindex [box values] 2]) / 2.0}]
    set y_bridge [expr {$y_vgn - ($bx2 - $inn)}]
    set y_bridge_top [expr {$y_bridge + $bx2 - $bx1}]

    # leaves
    hwp_core_place xopamp hwp_opamp upsidedown [expr {$xm + $ox1}] $strip
    hwp_core_place xchopper hwp_chopper {} [expr {$xm + $cx1}] [expr {$y_chopper + $cy1}]
    hwp_core_place xbridge hwp_bridge {clockwise sideways} 0 $y_bridge
    set y_vgp [lindex [hwp_core_at xbridge INP] 1]
    set y_cint [expr {$y_vgp + 3.33}]
    hwp_core_place xcint hwp_cint {} $x_cint $y_cint
    set y_bias [expr {$y_bridge_top + 5.935}]
    hwp_core_place xbias hwp_bias {} [expr {$x_gap - ($sx2 - $sx1)}] $y_bias
    load hwp_core

    # channel levels
    set y_out [expr {$y_chopper + 15.5}]                 ;# op-amp outputs over the chopper
    set y_rst [expr {$y_out + 8.5}]                      ;# out of the outputs' coupling reach
    set y_rstb [expr {$y_rst + 1.0}]
    set y_vcm_in [expr {$y_cint - 2.0}]
    set y_bottom_rst 1.5
    set y_bottom_vcm 2.5

    # op-amp edges and the east tracks, mirrored on the west
    set x_left [expr {$xm + $ox1}]
    set x_right [expr {$xm + $ox2}]
    set x_outp [expr {$x_left - 1.5}]
    set x_outn [expr {$x_right + 1.5}]
    set x_rst [expr {$x_right + 5.1}]

    # port channel between the op-amp and the rail, and the rail with its origin on the core's bottom edge
    set channel [lmap k {0 1 2 3 4} {expr {$x_right + 6.8 + $pitch * $k}}]
    lassign $channel x_vcm_in_port x_chopp_port x_chopn_port x_rstb_port x_vdd_port
    set x_rail [expr {$x_vdd_port + 1.2}]
    hwp_core_place xrail hwp_rail {} [expr {$x_rail + $rx1}] $ry1

    # supplies
    # VSS: the op-amp's rail under the chopper, the chopper's rail and Cint's pin on it; the bridge and the bias
    # reach it through the gap's VSS line and the op-amp's side strip, the rail from the VSS line beside OUTN.
    lassign [hwp_core_pin xopamp VSS] - y1 - y2
    lassign [hwp_core_pin xchopper VSS] - y3 - y4
    rect metal1 [expr {$xm - 8.0}] [expr {$y1 + 0.2}] [expr {$xm + 8.0}] [expr {$y3 + 0.15}]
    lassign [hwp_core_at xcint VSS] x y
    hwp_core_wire metal1 $w [list $x [expr {$y + 0.1}] $x [expr {$y1 + 0.3}]]
    lassign [hwp_core_pin xbias VSS] - y1 - y2
    set y_bias_vss [hwp_core_mid $y1 $y2]
    rect metal1 0 $y1 [expr {$x_vss + 0.15}] $y2
    via1 $x_vss $y_bias_vss
    set y_vss_link 6.6
    hwp_core_wire metal2 $w [list $x_vss $y_bias_vss $x_vss $h]
    via1 $x_vss $y_vss_link
    hwp_core_wire metal1 $w [list $x_vss $y_vss_link [expr {$x_left + 0.3}] $y_vss_link]
    lassign [hwp_core_at xbridge VSS] x y
    hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_vss $y]
    via1 $x_vss $y
    # VSS lines beside the virtual grounds' port stubs
    foreach x [list $x_shield1 $x_shield2] {
        via1 $x $y_vss_link
        hwp_core_wire metal2 $w [list $x $h $x $y_vgp]
    }
    # VDDA: the rail's pin on metal3 to the east end of the op-amp's VDD rail, and from its west end up the gap
    # to the bias rail
    lassign [hwp_core_pin xbias VDD] - y1 - y2
    set y_bias_vdda [hwp_core_mid $y1 $y2]
    rect metal1 [expr {$x_gap - 0.5}] $y1 [expr {$x_vdda + 0.15}] $y2
    via1 $x_vdda $y_bias_vdda
    lassign [hwp_core_pin xopamp VDD] - y1 - y2
    set y_opamp_vdda [hwp_core_mid $y1 $y2]
    hwp_core_wire metal2 $w [list $x_vdda $y_bias_vdda $x_vdda $y_opamp_vdda]
    via1 $x_vdda $y_opamp_vdda
    hwp_core_wire metal1 $w [list $x_vdda $y_opamp_vdda [expr {$x_left + 0.3}] $y_opamp_vdda]
    rect metal1 [expr {$x_right - 0.3}] $y1 [expr {$x_right + 1.0}] $y2
    set x [expr {$x_right + 0.6}]
    hwp_core_stack $x $y_opamp_vdda
    lassign [hwp_core_at xrail VDDA] x_pin y_pin
    hwp_core_wire metal3 $w3 [list $x $y_opamp_vdda $x_pin $y_opamp_vdda $x_pin $y_pin]
    via2 $x_pin $y_pin
    # the chopper's rail, which Cint's pin joins, on metal3 between the chopper's gate lines and the op-amp
    # outputs to the channel, and down over the VDD port line to the op-amp's line
    # The leg over the VDD line puts 0.2 fF across the filter resistor, nothing beside the rail's 272 pF.
    lassign [hwp_core_at xchopper VDD] - y_chopper_vdda
    set x [expr {$xm + 7.5}]
    set x_jog [expr {$xm + 12.5}]
    set y_vdda_run [expr {$y_chopper + 11.0}]
    hwp_core_stack $x $y_chopper_vdda
    hwp_core_wire metal3 $w3 [list $x $y_chopper_vdda $x_jog $y_chopper_vdda $x_jog $y_vdda_run \
        $x_vdd_port $y_vdda_run $x_vdd_port $y_opamp_vdda]
    lassign [hwp_core_at xcint VDD] x y
    hwp_core_wire metal1 $w [list $x [expr {$y + 0.1}] $x [expr {$y_chopper_vdda + 0.1}]]
    # VDD: the port line up the channel to the rail's pin
    lassign [hwp_core_at xrail VDD] x_pin y_pin
    hwp_core_wire metal1 $w [list $x_vdd_port $h $x_vdd_port $y_pin]
    via1 $x_vdd_port $y_pin
    hwp_core_wire metal2 $w [list $x_vdd_port $y_pin $x_pin $y_pin]

    # virtual grounds
    # Each leaves the bridge on metal1 for its port stub in the gap and runs on metal3 to a fork mirrored about
    # the centre line: a metal1 riser to Cint's pin and a metal2 stub to the chopper's. VGP comes in over the
    # chopper, VGN under it, so that they do not cross in the channel.
    foreach net {VGP VGN} port {INP INN} x_port [list $x_vgp_port $x_vgn_port] side {-1 1} {
        lassign [hwp_core_at xbridge $port] x y
        hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_port $y]
        hwp_core_stack $x_port $y
        hwp_core_wire metal2 $w [list $x_port $y $x_port $h]
        set x_fork [lindex [hwp_core_at xcint $port] 0]
        lassign [hwp_core_pin xchopper $port] x1 y1 x2 y2
        set y_stub [hwp_core_mid $y1 $y2]
        set x_pin [expr {$side < 0 ? $x1 : $x2}]
        hwp_core_wire metal3 $w3 [list $x_port $y $x_fork $y]
        hwp_core_stack $x_fork $y
        hwp_core_wire metal1 $w [list $x_fork [expr {min($y, $y_stub)}] $x_fork [expr {$y_cint + 0.3}]]
        via1 $x_fork $y_stub
        hwp_core_wire metal2 $w [list $x_fork $y_stub $x_pin $y_stub]
        set port_x($net) $x_port
    }

    # integrating capacitors' plates: metal2 out of the chopper, metal1 risers to Cint's pins
    foreach plate {C1I C1O C2I C2O} side {-1 -1 1 1} {
        lassign [hwp_core_pin xchopper $plate] x1 y1 x2 y2
        set y [hwp_core_mid $y1 $y2]
        set x_pin [expr {$side < 0 ? $x1 : $x2}]
        set x [lindex [hwp_core_at xcint $plate] 0]
        hwp_core_wire metal2 $w [list $x_pin $y $x $y]
        via1 $x $y
        hwp_core_wire metal1 $w [list $x $y $x [expr {$y_cint + 0.3}]]
    }

    # op-amp outputs, mirrored: pin, metal1 up the op-amp's side, metal2 over the chopper to Cint's pin, a metal1
    # link down to the chopper's pin, and a metal2 port stub to the bottom edge
    foreach net {OUTP OUTN} x_line [list $x_outp $x_outn] side {-1 1} {
        lassign [hwp_core_at xopamp $net] x y
        hwp_core_wire metal2 $w [list $x $y $x_line $y]
        hwp_core_wire metal2 $w [list $x_line $y $x_line $h]
        via1 $x_line $y
        hwp_core_wire metal1 $w [list $x_line $y $x_line $y_out]
        via1 $x_line $y_out
        set x_cint_pin [lindex [hwp_core_at xcint $net] 0]
        hwp_core_wire metal2 $w [list $x_line $y_out $x_cint_pin $y_out]
        via1 $x_cint_pin $y_out
        hwp_core_wire metal1 $w [list $x_cint_pin $y_out $x_cint_pin [expr {$y_cint + 0.3}]]
        lassign [hwp_core_pin xchopper $net] x1 y1 x2 y2
        set y [hwp_core_mid $y1 $y2]
        set x_pin [expr {$side < 0 ? $x1 : $x2}]
        set x_link [expr {$xm + $side * 10.5}]
        hwp_core_wire metal2 $w [list $x_pin $y $x_link $y]
        via1 $x_link $y
        hwp_core_wire metal1 $w [list $x_link $y $x_link $y_out]
        via1 $x_link $y_out
        set port_x($net) $x_line
    }

    # VSS lines beside the output lines, tied to the op-amp's side strips
    set x [expr {$x_left - 2.7}]
    via1 $x $y_vss_link
    hwp_core_wire metal2 $w [list $x $y_vss_link $x 10.3]
    via1 $x 10.3
    hwp_core_wire metal1 $w [list $x 10.3 $x $y_out]
    set x [expr {$x_right + 2.7}]
    hwp_core_wire metal1 $w [list [expr {$x_right - 0.3}] $y_vss_link $x $y_vss_link $x $y_out]
    lassign [hwp_core_at xrail VSS] x_pin y_pin
    via1 $x $y_pin
    hwp_core_wire metal2 $w [list $x $y_pin $x_pin $y_pin]

    # chopper drive
    # Both gate lines run across the chopper, so both leave at its right side, away from VGP.
    foreach net {CHOPP CHOPN} x_port [list $x_chopp_port $x_chopn_port] {
        lassign [hwp_core_pin xchopper $net] - y1 - y2
        set y [hwp_core_mid $y1 $y2]
        hwp_core_wire metal2 $w [list [expr {$xm + $cx2 - 0.2}] $y $x_port $y]
        via1 $x_port $y
        hwp_core_wire metal1 $w [list $x_port $y $x_port $h]
        set port_x($net) $x_port
    }

    # RST from Cint's pin to the right, down past the op-amp to its pin and the rail's; RSTB from Cint's pin
    # beside it to the channel; the rail's RSTA to the op-amp's RSTB pin
    lassign [hwp_core_at xcint RST] x y
    hwp_core_wire metal1 $w [list $x [expr {$y + 0.1}] $x $y_rst]
    via1 $x $y_rst
    hwp_core_wire metal2 $w [list $x $y_rst $x_rst $y_rst]
    via1 $x_rst $y_rst
    hwp_core_wire metal1 $w [list $x_rst $y_rst $x_rst $y_bottom_rst]
    lassign [hwp_core_at xopamp RST] x_opamp_rst -
    lassign [hwp_core_at xopamp INP] x_opamp_inp -
    # The line runs on past the op-amp's INP stub, so that both inputs cross RST once.
    hwp_core_wire metal1 $w [list $x_rst $y_bottom_rst [expr {$x_opamp_inp - 1.5}] $y_bottom_rst]
    via1 $x_opamp_rst $y_bottom_rst
    lassign [hwp_core_at xrail RST] x_pin y_pin
    via1 $x_rst $y_pin
    hwp_core_wire metal2 $w [list $x_rst $y_pin $x_pin $y_pin]
    lassign [hwp_core_at xcint RSTB] x y
    hwp_core_wire metal1 $w [list $x [expr {$y + 0.1}] $x $y_rstb]
    via1 $x $y_rstb
    hwp_core_wire metal2 $w [list $x $y_rstb $x_rstb_port $y_rstb]
    via1 $x_rstb_port $y_rstb
    hwp_core_wire metal1 $w [list $x_rstb_port $y_rstb $x_rstb_port $h]
    lassign [hwp_core_at xopamp RSTB] x y
    lassign [hwp_core_at xrail RSTA] x_pin y_pin
    hwp_core_wire metal2 $w [list $x $y $x_pin $y $x_pin $y_pin]

    # op-amp input, RST and VCM_OUT pins down to the bottom edge
    foreach net {INP INN RST VCM_OUT} {
        lassign [hwp_core_pin xopamp $net] x1 y1 x2 y2
        set x [hwp_core_mid $x1 $x2]
        hwp_core_wire metal2 $w [list $x [expr {$y2 - 0.25}] $x $h]
        set port_x($net) $x
    }

    # VCM_OUT: bias pin across the gap, down, and under the op-amp on metal3
    lassign [hwp_core_at xbias VCM_OUT] x y
    hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_vcm_out $y]
    via1 $x_vcm_out $y
    hwp_core_wire metal2 $w [list $x_vcm_out $y $x_vcm_out $y_bottom_vcm]
    via2 $x_vcm_out $y_bottom_vcm
    set x $port_x(VCM_OUT)
    lassign [hwp_core_pin xopamp VCM_OUT] - - - y2
    hwp_core_wire metal3 $w3 [list $x_vcm_out $y_bottom_vcm $x $y_bottom_vcm $x [expr {$y2 - 0.3}]]

    # VCM_IN: bias pin across the gap, down to the line under Cint, on to the channel
    lassign [hwp_core_at xbias VCM_IN] x y
    hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_vcm_in $y]
    via1 $x_vcm_in $y
    hwp_core_wire metal2 $w [list $x_vcm_in $y $x_vcm_in $y_vcm_in $x_vcm_in_port $y_vcm_in]
    via1 $x_vcm_in_port $y_vcm_in
    hwp_core_wire metal1 $w [list $x_vcm_in_port $y_vcm_in $x_vcm_in_port $h]
    lassign [hwp_core_at xcint VCM_IN] x y
    hwp_core_wire metal1 $w [list $x [expr {$y + 0.1}] $x $y_vcm_in]
    via1 $x $y_vcm_in

    # lines between the bridge and the bias: DRVP, a VSS shield, IOPAMP, IOTA2
    set y_drvp [expr {$y_bridge_top + 1.235}]
    set y_shield [expr {$y_drvp + 1.1}]
    set y_iopamp [expr {$y_shield + 1.1}]
    set y_iota2 [expr {$y_iopamp + 1.1}]
    lassign [hwp_core_at xbias IOPAMP] x_pin -
    hwp_core_wire metal1 $w [list [expr {$x_pin - 3.0}] $y_shield $x_vss $y_shield]
    via1 $x_vss $y_shield
    hwp_core_wire metal2 $w [list $x_pin $y_bias $x_pin $y_iopamp]
    via1 $x_pin $y_iopamp
    hwp_core_wire metal1 $w [list $x_pin $y_iopamp $x_iopamp $y_iopamp]
    via1 $x_iopamp $y_iopamp
    lassign [hwp_core_at xopamp IBIAS] x y
    hwp_core_wire metal2 $w [list $x_iopamp $y_iopamp $x_iopamp $y]
    via1 $x_iopamp $y
    set x_tab [expr {$x_left - 0.3}]
    hwp_core_wire metal1 $w [list $x_iopamp $y $x_tab $y]
    via1 $x_tab $y
    hwp_core_wire metal2 $w [list $x_tab $y [expr {$x_left + 0.2}] $y]
    lassign [hwp_core_at xbias IOTA2] x -
    hwp_core_wire metal2 $w [list $x $y_bias $x $y_iota2]
    via1 $x $y_iota2
    hwp_core_wire metal1 $w [list $x $y_iota2 $h $y_iota2]

    # bridge drive: DRVP over the bridge, DRVN under it, both to the left edge
    lassign [hwp_core_at xbridge DRVP] x y
    hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_drive $y]
    via1 $x_drive $y
    hwp_core_wire metal2 $w [list $x_drive $y $x_drive $y_drvp]
    via1 $x_drive $y_drvp
    hwp_core_wire metal1 $w [list $x_drive $y_drvp $h $y_drvp]
    set y_drvn [expr {$y_bridge - 2.2}]
    lassign [hwp_core_at xbridge DRVN] x y
    hwp_core_wire metal1 $w [list [expr {$x - 0.2}] $y $x_drive $y]
    via1 $x_drive $y
    hwp_core_wire metal2 $w [list $x_drive $y $x_drive $y_drvn]
    via1 $x_drive $y_drvn
    hwp_core_wire metal1 $w [list $x_drive $y_drvn $h $y_drvn]

    # ports, in the schematic's order
    pin VDD metal1 [expr {$x_vdd_port - 0.15}] 0 [expr {$x_vdd_port + 0.15}] 0.5
    lassign [hwp_core_pin xbias VSS] - y1 - y2
    pin VSS metal1 0 $y1 0.5 $y2
    pin DRVP metal1 0 [expr {$y_drvp - 0.15}] 0.5 [expr {$y_drvp + 0.15}]
    pin DRVN metal1 0 [expr {$y_drvn - 0.15}] 0.5 [expr {$y_drvn + 0.15}]
    foreach net {CHOPP CHOPN} {
        pin $net metal1 [expr {$port_x($net) - 0.15}] 0 [expr {$port_x($net) + 0.15}] 0.5
    }
    pin RST metal2 [expr {$port_x(RST) - 0.15}] 0 [expr {$port_x(RST) + 0.15}] 0.5
    pin RSTB metal1 [expr {$x_rstb_port - 0.15}] 0 [expr {$x_rstb_port + 0.15}] 0.5
    foreach net {VGP VGN INP INN OUTP OUTN} {
        pin $net metal2 [expr {$port_x($net) - 0.15}] 0 [expr {$port_x($net) + 0.15}] 0.5
    }
    pin VCM_IN metal1 [expr {$x_vcm_in_port - 0.15}] 0 [expr {$x_vcm_in_port + 0.15}] 0.5
    pin VCM_OUT metal2 [expr {$port_x(VCM_OUT) - 0.15}] 0 [expr {$port_x(VCM_OUT) + 0.15}] 0.5
    pin IOTA2 metal1 0 [expr {$y_iota2 - 0.15}] 0.5 [expr {$y_iota2 + 0.15}]
    select clear
}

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

# each cell into the current folder as CELL.gds, the core last, from the leaves just drawn
# A Tcl error would leave Magic at its prompt and exit 0, so every failure ends in exit 1.
drc euclidean on
drc style drc(full)
set failed {}
foreach cell {hwp_bridge hwp_cint hwp_bias hwp_chopper hwp_opamp hwp_rail hwp_core} {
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
