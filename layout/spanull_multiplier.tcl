set top spanull_multiplier
load $top

source [file join [file dirname [info script]] metal.tcl]

set track_pitch 0.7
set spine_pitch 0.7

# one cell for each generator call, kept with the half size of its guard ring
proc cell {name device parameters} {
    global top half
    if {![info exists half($name)]} {
        load $name
        sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $parameters]
        set scale [cif scale out]
        lassign [property FIXED_BBOX] x0 y0 x1 y1
        set half($name) [list [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        save $name
        load $top
    }
    return $name
}

# height of a band of tracks beyond its rail
proc depth {tracks} {
    global track_pitch
    return [expr {1.0 + ([llength $tracks] - 1) * $track_pitch}]
}

proc place {name x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
}

# a row of devices {kind w l nf drain gate source}; neighbours of equal height share a guard ring,
# others keep 1 um apart because overlapping rings of unequal length misalign their contact cuts.
# A down row has its rail on the lower ring and its gates contacted below, an up row the reverse.
proc row {dir yrail devices} {
    global half
    set sign [expr {$dir eq "down" ? 1 : -1}]
    set contacts [expr {$dir eq "down" ? {topc 0 botc 1 viagb 100} : {topc 1 botc 0 viagt 100}}]
    set x 0.0
    set height 0.0
    set previous 0.0
    set terminals {}
    foreach device $devices {
        lassign $device kind w l nf drain gate source
        set name [cell [string map {. p} multiplier_${kind}_w${w}_l${l}_nf${nf}_$dir] $kind \
            [dict merge [list w $w l $l nf $nf] $contacts]]
        lassign $half($name) hw hh
        if {$x > 0 && $hh != $previous} {
            set x [expr {$x + 1.0}]
        }
        set previous $hh
        set cx [grid [expr {$x + $hw}]]
        set cy [grid [expr {$yrail + $sign * $hh}]]
        place $name $cx $cy
        set x [expr {$cx + $hw}]
        set height [expr {max($height, 2 * $hh)}]

        set finger [expr {$l + 0.29}]
        set gy [expr {$yrail + $sign * 0.51}]
        set poly_contact [expr {[string match p* $kind] ? 0.32 : 0.275}]
        set sy [expr {$gy + $sign * ($poly_contact + $w / 2.0)}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $source : $drain}]
            lappend terminals [list $net [expr {$cx + ($strip - $nf / 2.0) * $finger}] $sy y]
        }

        # short gates leave sideways, past the first strip, to keep the drops apart
        set first [expr {$cx - ($nf - 1) / 2.0 * $finger}]
        set last [expr {$cx + ($nf - 1) / 2.0 * $finger}]
        set gx [expr {$l < 0.6 ? $first - $finger / 2.0 - 0.45 : $first}]
        if {$last > $gx} {
            rect m1 $gx [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
        }
        lappend terminals [list $gate $gx $gy x]
    }
    return [list [expr {$yrail + $sign * $height}] $x $terminals]
}

# terminals {net x y along} drop on metal2 to the rail or to their tracks beyond it; a vss track
# is a shield that runs as far as every other track of its band
proc band {dir yrail rail tracks terminals} {
    global track_pitch wires
    set sign [expr {$dir eq "down" ? -1 : 1}]
    set index 0
    set shields {}
    foreach net $tracks {
        set y [expr {$yrail + $sign * (1.0 + $index * $track_pitch)}]
        incr index
        if {$net eq "vss"} {
            lappend shields $y
        } else {
            set ytrack($net) $y
        }
    }
    foreach terminal $terminals {
        lassign $terminal net x y along
        via1 $x $y $along
        if {$net eq $rail} {
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yrail
            via1 $x $yrail x
            continue
        }
        set yt $ytrack($net)
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yt
        via2 $x $yt
        lappend reach($net) $x
    }
    set nets [array names ytrack]
    set ends {}
    foreach net $nets {
        lappend wires [list $net $ytrack($net) [tcl::mathfunc::min {*}$reach($net)] \
            [tcl::mathfunc::max {*}$reach($net)]]
        lappend ends {*}$reach($net)
    }
    foreach y $shields {
        lappend wires [list vss $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $nets]
    }
    return [array get ytrack]
}

set wires {}
set rails {}

# resistor rail and its band at the bottom, under every transistor track
set resistor_tracks {vss outp outn vss up un vss cp cn vss load_a2 load_b2 vss vl}
set resistor_rail [expr {1.0 + [llength $resistor_tracks] * $track_pitch + 0.3}]

# bias mirrors, tail and sinks
set bias_tracks {enb bias_en bn tail vss jp jn vss}
set rail [expr {$resistor_rail + 1.5 + [depth $bias_tracks]}]
lassign [row down $rail {
    {nfet_01v8 0.42 0.15 1 enb bias_en vss}
    {nfet_01v8 0.42 0.5 1 bn enb vss}
    {nfet_01v8 2 2 1 bn bn vss}
    {nfet_01v8 2 2 12 tail bn vss}
    {nfet_01v8 2 2 4 jp bn vss}
    {nfet_01v8 2 2 4 jn bn vss}
}] far right terminals
band down $rail vss $bias_tracks $terminals
lappend rails [list vss $rail 0.025]
set row_right $right

# Signal pair and reference quad, two rows of ABBA about a shared guard ring, dummies at the ends.
# Each gate contact leaves beside the source of the unit to its left, so the quad's second row is
# ordered to give refp and refn as many jp neighbours as jn neighbours.
set core_tracks {vss refp refn vss sigp sign vss jp jn vss up un vss tail}
set signal_dummy {nfet_01v8_lvt 10 1 1 vss vss vss}
set signal_p {nfet_01v8_lvt 10 1 1 jp sigp tail}
set signal_n {nfet_01v8_lvt 10 1 1 jn sign tail}
set quad_dummy {nfet_01v8_lvt 10 0.5 1 vss vss vss}
set quad_1 {nfet_01v8_lvt 10 0.5 1 un refp jp}
set quad_2 {nfet_01v8_lvt 10 0.5 1 up refn jp}
set quad_3 {nfet_01v8_lvt 10 0.5 1 up refp jn}
set quad_4 {nfet_01v8_lvt 10 0.5 1 un refn jn}

set rail [expr {$far + 1.0 + [depth $core_tracks]}]
lassign [row down $rail [list $signal_dummy \
    $signal_p $signal_n $signal_n $signal_p $signal_p $signal_n $signal_n $signal_p \
    $signal_dummy $quad_dummy \
    $quad_1 $quad_2 $quad_3 $quad_4 $quad_4 $quad_3 $quad_2 $quad_1 \
    $quad_dummy]] far right terminals
band down $rail vss $core_tracks $terminals
lappend rails [list vss $rail 0.025]
set row_right [expr {max($row_right, $right)}]

set rail [expr {2 * $far - $rail}]
lassign [row up $rail [list $signal_dummy \
    $signal_n $signal_p $signal_p $signal_n $signal_n $signal_p $signal_p $signal_n \
    $signal_dummy $quad_dummy \
    $quad_3 $quad_1 $quad_4 $quad_2 $quad_2 $quad_4 $quad_1 $quad_3 \
    $quad_dummy]] far right terminals
band up $rail vss $core_tracks $terminals
lappend rails [list vss $rail 0.025]

# pmos mirrors, correction pair interdigitated with dummies, load switch
set correction_dummy {pfet_01v8_lvt 5 0.5 1 vdd vdd vdd}
set correction_p {pfet_01v8_lvt 5 0.5 1 jp corp cp}
set correction_n {pfet_01v8_lvt 5 0.5 1 jn corn cn}
set pmos_tracks {enb bias_en ib_mult bn vl vss cp cn vss jp jn vss corp corn vss}
set rail [expr {$rail + [depth $core_tracks] + 2.0 + [depth $pmos_tracks]}]
lassign [row down $rail [list \
    {pfet_01v8 0.42 0.15 1 enb bias_en vdd} \
    {pfet_01v8 0.42 0.5 1 ib_mult bias_en vdd} \
    {pfet_01v8 4 2 1 ib_mult ib_mult vdd} \
    {pfet_01v8 4 2 1 bn ib_mult vdd} \
    {pfet_01v8 4 2 4 cp ib_mult vdd} \
    {pfet_01v8 4 2 4 cn ib_mult vdd} \
    $correction_dummy $correction_p $correction_n $correction_n $correction_p \
    $correction_p $correction_n $correction_n $correction_p $correction_dummy \
    {pfet_01v8 5 0.35 4 vl enb vdd}]] far right terminals
band down $rail vdd $pmos_tracks $terminals
lappend rails [list vdd $rail 0.025]
rect nwell -0.265 [expr {$rail - 0.265}] [expr {$right + 0.265}] [expr {$far + 0.265}]
set row_right [expr {max($row_right, $right)}]

# spines, one vertical metal2 line for each net that joins bands or is a port, with a grounded
# shield between the pairs
set spines {vss vdd bias_en enb bn ib_mult vl tail shield jp jn shield sigp sign shield refp refn
    shield corp corn shield cp cn shield up un shield outp outn shield}
set x [expr {$row_right + 2.0}]
set shields {}
foreach net $spines {
    if {$net eq "shield"} {
        lappend shields $x
    } else {
        set spine($net) $x
    }
    set x [expr {$x + $spine_pitch}]
}

# loads, low-pass arms and degeneration as bars with a common lower rail; each pair is
# ABBA in series segments between dummies
proc resistor {name device w l count} {
    global resistor_rail half resistor_x
    set name [cell [string map {. p} multiplier_${name}] $device [list w $w l $l nx $count viagb 100]]
    lassign $half($name) hw hh
    set cx [grid [expr {$resistor_x + $hw}]]
    set cy [grid [expr {$resistor_rail + $hh}]]
    place $name $cx $cy
    set resistor_x [expr {$cx + $hw + 2.0}]
    set bars {}
    for {set bar 0} {$bar < $count} {incr bar} {
        set bx [expr {$cx + ($bar - ($count - 1) / 2.0) * ($w + 0.48)}]
        lappend bars [list $bx [expr {$cy + $l / 2.0 + 1.0}] [expr {$cy - $l / 2.0 - 1.0}]]
    }
    return [list $bars [expr {$cy + $hh}]]
}

# bar ends to the bands; a dummy is shorted along its bar down to the rail
proc ends {bars uppers lowers} {
    global bottom_ends
    set top_ends {}
    foreach bar $bars upper $uppers lower $lowers {
        lassign $bar bx ytop ybottom
        lappend bottom_ends [list $lower $bx $ybottom y]
        if {$upper eq "vss"} {
            lappend bottom_ends [list vss $bx $ytop y]
        } else {
            lappend top_ends [list $upper $bx $ytop y]
        }
    }
    return $top_ends
}

set bottom_ends {}
set resistor_x [expr {$x + 2.0}]

lassign [resistor res_high_po_2p85_l218_nx10 res_high_po_2p85 2.85 218 10] bars ytop
band up $ytop "" {load_a1 load_b1 load_a3 load_b3} [ends $bars \
    {vss load_a1 load_b1 load_b1 load_a1 load_a3 load_b3 load_b3 load_a3 vss} \
    {vss vl vl load_b2 load_a2 load_a2 load_b2 un up vss}]

lassign [resistor res_high_po_0p69_l210_nx6 res_high_po_0p69 0.69 210 6] bars ytop
band up $ytop "" {arm_a arm_b} [ends $bars {vss arm_a arm_b arm_b arm_a vss} {vss up un outn outp vss}]

lassign [resistor res_high_po_0p69_l90_nx2 res_high_po_0p69 0.69 90 2] bars ytop
ends $bars {degeneration degeneration} {cp cn}
lassign [lindex $bars 0] x0 y0
lassign [lindex $bars 1] x1
rect m1 $x0 [expr {$y0 - 0.25}] $x1 [expr {$y0 + 0.25}]
set resistor_right [expr {$resistor_x - 2.0}]

array set resistor_track [band down $resistor_rail vss $resistor_tracks $bottom_ends]
lappend rails [list vss $resistor_rail $resistor_right]

# Low-pass capacitor, 72 unit plates in eight columns of nine. Columns alternate ABBAABBA: an A
# column has its top plates on outp and its bottom plates on outn, a B column the reverse, so each
# output carries 36 bottom plates. outp joins at a bar above the array and outn at a bar below.
set plate multiplier_cap_mim_m3_1_w30_l30
cell $plate cap_mim_m3_1 {w 30 l 30}
set outp_x [expr {$resistor_right + 4.0}]
set outn_x [expr {$outp_x + 3.0}]
set rows 9
set bottom_bar [expr {$resistor_rail + 2.0}]
set first_row [expr {$bottom_bar + 2.0 + 4.0 + 15.2}]
set last_row [expr {$first_row + ($rows - 1) * 31.6}]
set top_bar [expr {$last_row + 17.2}]
set column 0
foreach side {A B B A A B B A} {
    set px [grid [expr {$outn_x + 4.0 + 15.93 + $column * 33.06}]]
    for {set r 0} {$r < $rows} {incr r} {
        place $plate $px [expr {$first_row + $r * 31.6}]
    }
    if {$side eq "A"} {
        rect m4 [expr {$px - 1.73}] $first_row [expr {$px + 0.27}] [expr {$top_bar + 2.0}]
        rect m4 [expr {$px + 15.43}] $bottom_bar [expr {$px + 15.91}] [expr {$last_row + 15.14}]
    } else {
        rect m4 [expr {$px - 1.73}] $bottom_bar [expr {$px + 0.27}] $last_row
        rect m4 [expr {$px + 15.43}] [expr {$first_row - 15.14}] [expr {$px + 15.91}] [expr {$top_bar + 2.0}]
    }
    incr column
}
rect m4 [expr {$outp_x - 1.0}] $top_bar [expr {$px + 15.91}] [expr {$top_bar + 2.0}]
rect m4 [expr {$outn_x - 1.0}] $bottom_bar [expr {$px + 15.91}] [expr {$bottom_bar + 2.0}]
rect m4 [expr {$outp_x - 1.0}] [expr {$resistor_track(outp) - 0.2}] [expr {$outp_x + 1.0}] $top_bar
rect m4 [expr {$outn_x - 1.0}] [expr {$resistor_track(outn) - 0.2}] [expr {$outn_x + 1.0}] $bottom_bar
via3 $outp_x $resistor_track(outp)
via3 $outn_x $resistor_track(outn)
lappend wires [list outp $resistor_track(outp) $outp_x $outp_x]
lappend wires [list outn $resistor_track(outn) $outn_x $outn_x]

# tracks and rails out to the spines
foreach wire $wires {
    lassign $wire net y x0 x1 covered
    foreach other $covered {
        if {[info exists spine($other)]} {
            set x1 [expr {max($x1, $spine($other))}]
        }
    }
    if {[info exists spine($net)]} {
        set x0 [expr {min($x0, $spine($net))}]
        set x1 [expr {max($x1, $spine($net))}]
        via2 $spine($net) $y
        lappend reach($net) $y
    }
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.17}] [expr {$x1 + 0.3}] [expr {$y + 0.17}]
}
foreach entry $rails {
    lassign $entry net y x
    rect m1 $x [expr {$y - 0.18}] $spine($net) [expr {$y + 0.18}]
    via1 $spine($net) $y x
    lappend reach($net) $y
}
set low {}
set high {}
foreach net [array names spine] {
    set ys $reach($net)
    rect m2 [expr {$spine($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$spine($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    lappend low [tcl::mathfunc::min {*}$ys]
    lappend high [tcl::mathfunc::max {*}$ys]
}
foreach x $shields {
    rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$low] - 0.3}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$high] + 0.3}]
    via1 $x $resistor_rail x
}

# inner nets named on one of their tracks, for the extracted netlist
set named {}
foreach wire $wires {
    lassign $wire net y x0
    if {$net in {enb bn tail jp jn cp cn vl arm_a arm_b load_a1 load_b1 load_a2 load_b2 load_a3 load_b3}
            && $net ni $named} {
        box [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        label $net n metal3
        lappend named $net
    }
}

# ports in the schematic's order, labelled on their spines
set index 1
foreach net {vdd vss bias_en sigp sign corp corn refp refn ib_mult up un outp outn} {
    set y [tcl::mathfunc::max {*}$reach($net)]
    rect m2 [expr {$spine($net) - 0.15}] [expr {$y - 0.3}] [expr {$spine($net) + 0.15}] [expr {$y + 0.3}]
    label $net n metal2
    port make $index
    incr index
}

save $top
gds write ../$top.gds
quit -noprompt
