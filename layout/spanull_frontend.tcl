set top spanull_frontend
load $top

source [file join [file dirname [info script]] metal.tcl]

set track_pitch 0.7
set spine_pitch 0.7

# one cell for each generator call, kept with the half size of its guard ring
proc cell {name device parameters} {
    global top half
    set name [string map {. p} $name]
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

proc transistor {dir device} {
    lassign $device kind w l nf
    set contacts [expr {$dir eq "down" ? {topc 0 botc 1 viagb 100} : {topc 1 botc 0 viagt 100}}]
    return [cell frontend_${kind}_w${w}_l${l}_nf${nf}_$dir $kind [dict merge [list w $w l $l nf $nf] $contacts]]
}

proc depth {tracks} {
    global track_pitch
    return [expr {1.0 + ([llength $tracks] - 1) * $track_pitch}]
}

proc place {name x y {orientation ""}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name {*}$orientation child 0 0
}

# Neighbours of equal height share a guard ring, others keep 1 um apart. Rings under 2 um wide
# are not shared either, because the contacts of the two rings come closer than 0.19 um.
proc apart {hw hh previous} {
    lassign $previous previous_hw previous_hh
    return [expr {$hh != $previous_hh || min($hw, $previous_hw) < 1.0}]
}

proc row_width {dir devices} {
    global half
    set x 0.0
    set previous {0 0}
    foreach device $devices {
        lassign $half([transistor $dir $device]) hw hh
        if {$x > 0 && [apart $hw $hh $previous]} {
            set x [expr {$x + 1.0}]
        }
        set previous [list $hw $hh]
        set x [expr {$x + 2 * $hw}]
    }
    return $x
}

proc row_height {dir devices} {
    global half
    set height 0.0
    foreach device $devices {
        set height [expr {max($height, 2 * [lindex $half([transistor $dir $device]) 1])}]
    }
    return $height
}

# A row of devices {kind w l nf drain gate source} from x0. A down row has its rail on the lower
# ring and its gates contacted below, an up row the reverse. Devices right of a given axis are
# drawn mirrored.
proc row {dir yrail x0 devices {axis ""}} {
    global half
    set sign [expr {$dir eq "down" ? 1 : -1}]
    set x $x0
    set height 0.0
    set previous {0 0}
    set terminals {}
    foreach device $devices {
        lassign $device kind w l nf drain gate source
        set name [transistor $dir $device]
        lassign $half($name) hw hh
        if {$x > $x0 && [apart $hw $hh $previous]} {
            set x [expr {$x + 1.0}]
        }
        set previous [list $hw $hh]
        set cx [grid [expr {$x + $hw}]]
        set cy [grid [expr {$yrail + $sign * $hh}]]
        set flip [expr {$axis ne "" && $cx > $axis ? -1 : 1}]
        place $name $cx $cy [expr {$flip < 0 ? "h" : ""}]
        set x [expr {$cx + $hw}]
        set height [expr {max($height, 2 * $hh)}]

        set finger [expr {$l + 0.29}]
        set gy [expr {$yrail + $sign * 0.51}]
        set poly_contact [expr {[string match p* $kind] ? 0.32 : 0.275}]
        set sy [expr {$gy + $sign * ($poly_contact + $w / 2.0)}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $source : $drain}]
            lappend terminals [list $net [expr {$cx + $flip * ($strip - $nf / 2.0) * $finger}] $sy y]
        }

        # short gates leave sideways, past the first strip, to keep the drops apart
        set first [expr {$cx - $flip * ($nf - 1) / 2.0 * $finger}]
        set last [expr {$cx + $flip * ($nf - 1) / 2.0 * $finger}]
        set gx [expr {$l < 0.6 ? $first - $flip * ($finger / 2.0 + 0.45) : $first}]
        if {$last != $gx} {
            rect m1 $gx [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
        }
        lappend terminals [list $gate $gx $gy x]
    }
    return [list [expr {$yrail + $sign * $height}] $x $terminals]
}

# terminals {net x y along} drop on metal2 to the rail or to their tracks beyond it
proc band {dir yrail rail tracks terminals} {
    global track_pitch wires drops band_nets
    set sign [expr {$dir eq "down" ? -1 : 1}]
    set index 0
    foreach net $tracks {
        set ytrack($net) [expr {$yrail + $sign * (1.0 + $index * $track_pitch)}]
        incr index
    }
    foreach terminal $terminals {
        lassign $terminal net x y along
        via1 $x $y $along
        if {$net eq $rail} {
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yrail
            via1 $x $yrail x
            lappend drops [list $net $x $y $yrail]
            continue
        }
        if {![info exists ytrack($net)]} {
            error "net $net has no track"
        }
        set yt $ytrack($net)
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yt
        via2 $x $yt
        lappend drops [list $net $x $y $yt]
        lappend reach($net) $x
    }
    foreach net $tracks {
        if {[info exists reach($net)]} {
            lappend wires [list $net $ytrack($net) [tcl::mathfunc::min {*}$reach($net)] \
                [tcl::mathfunc::max {*}$reach($net)]]
        }
    }
    lappend band_nets $tracks
    return [array get ytrack]
}

# nets of a row in the order of its terminals, for its track list
proc row_nets {devices} {
    set nets {}
    foreach device $devices {
        lassign $device kind w l nf drain gate source
        for {set strip 0} {$strip <= $nf} {incr strip} {
            lappend nets [expr {$strip % 2 ? $source : $drain}]
        }
        lappend nets $gate
    }
    return $nets
}

# Rows {rail align devices} stacked upwards from y, each over its own band. A row aligned left
# starts at the spines, others are centred on align. Wells on other nets than vdd keep a wider gap.
proc stack_rows {y rows} {
    global rails row_right
    foreach entry $rows {
        lassign $entry rail align devices
        set tracks {}
        foreach net [row_nets $devices] {
            if {$net ne $rail && $net ni $tracks} {
                lappend tracks $net
            }
        }
        set clearance [expr {$rail in {vss vdd} ? 1.0 : 1.5}]
        set yrail [expr {$y + $clearance + [depth $tracks]}]
        set x0 [expr {$align eq "left" ? 0.0 : $align - [row_width down $devices] / 2.0}]
        lassign [row down $yrail $x0 $devices] far right terminals
        band down $yrail $rail $tracks $terminals
        lappend rails [list $rail $yrail $right]
        set row_right [expr {max($row_right, $right)}]
        if {[string match p* [lindex $devices 0 0]]} {
            rect nwell [expr {$x0 - 0.265}] [expr {$yrail - 0.265}] [expr {$right + 0.265}] [expr {$far + 0.265}]
        }
        set y $far
    }
    return $y
}

set wires {}
set rails {}
set drops {}
set band_nets {}
set row_right 0.0
set axis 58.0

# switches, inverters and bias sinks; the carrier gate and park switch sit at the edge beside pm
set y [stack_rows 0.0 [list [list vss left {
    {nfet_01v8_lvt 4 0.15 1 carrier_mid park_b carrier}
    {nfet_01v8_lvt 4 0.15 1 pm park_b carrier_mid}
    {nfet_01v8_lvt 1 0.15 1 carrier_mid park vmid}
    {nfet_01v8_lvt 1 0.15 1 pm park vmid}
    {nfet_01v8 0.42 0.15 1 park_b park vss}
    {nfet_01v8 0.42 0.15 1 reset_b reset vss}
    {nfet_01v8 0.42 0.15 1 bias_off bias_en vss}
    {nfet_01v8 0.42 0.15 1 nbias bias_off vss}
    {nfet_01v8 0.42 0.15 1 sbias bias_off vss}
    {nfet_01v8_lvt 1 6 1 sbias sbias vss}
    {nfet_01v8 0.42 14 1 ncasc ncasc vss}
    {nfet_01v8 0.42 15 1 pr_gate nbias pr_stack1}
    {nfet_01v8 0.42 15 1 pr_stack1 nbias pr_stack2}
    {nfet_01v8 0.42 15 1 pr_stack2 nbias vss}
    {nfet_01v8 2 3 2 nbias nbias vss}
    {nfet_01v8 2 3 1 pcasc nbias vss}
}]]]

# Tail, mirror sinks and output sinks, the tail in halves of 14 and 12 fingers, because two equal
# nmos side by side put their ring contacts 0.17 um apart. The output sinks are split in crossed rows.
set tail_a {nfet_01v8 2 3 14 tail nbias vss}
set tail_b {nfet_01v8 2 3 12 tail nbias vss}
set sink_n {nfet_01v8_lvt 1 6 5 sink_n sbias vss}
set sink_p {nfet_01v8_lvt 1 6 5 sink_p sbias vss}
set y [stack_rows $y [list \
    [list vss $axis [list $tail_a $tail_b]] \
    [list vss $axis [list $tail_b $tail_a]] \
    [list vss $axis {
        {nfet_01v8 2 3 8 icm_tail nbias vss}
        {nfet_01v8 2 3 12 icm_out nbias vss}
        {nfet_01v8 2 3 8 cmfb_tail nbias vss}
    }] \
    [list vss $axis [list $sink_n $sink_p]] \
    [list vss $axis [list $sink_p $sink_n]]]]

# Input pair as ABBA twice between dummies, flanked by the common-mode amplifier's inputs, the
# reset switches, cascodes and the output cmfb pair in mirror image. The lower row is contacted
# above and the pmos row over it below, so the two share one band, which is the only place that
# sp and sn run.
set pair_dummy {nfet_01v8_lvt 20 0.75 1 vss vss vss}
set pair_a {nfet_01v8_lvt 20 0.75 1 fold_n sp tail}
set pair_b {nfet_01v8_lvt 20 0.75 1 fold_p sn tail}
set input_row [list \
    {nfet_01v8_lvt 4 0.5 1 icm_mirror icm_hold icm_tail} \
    {nfet_01v8_lvt 4 0.5 1 icm_first vocm icm_tail} \
    {nfet_01v8_lvt 2 1 1 cmfb vocm cmfb_tail} \
    {nfet_01v8_lvt 2 1 1 cmfb_dump outp cmfb_tail} \
    {nfet_01v8 2.4 0.5 1 outn ncasc sink_n} \
    {nfet_01v8_lvt 0.42 0.15 1 outn reset sp} \
    {nfet_01v8_lvt 4 0.5 1 icm_mirror sp icm_tail} \
    $pair_dummy $pair_a $pair_b $pair_b $pair_a $pair_a $pair_b $pair_b $pair_a $pair_dummy \
    {nfet_01v8_lvt 4 0.5 1 icm_mirror sn icm_tail} \
    {nfet_01v8_lvt 0.42 0.15 1 outp reset sn} \
    {nfet_01v8 2.4 0.5 1 outp ncasc sink_p} \
    {nfet_01v8_lvt 2 1 1 cmfb_dump outn cmfb_tail} \
    {nfet_01v8_lvt 2 1 1 cmfb vocm cmfb_tail} \
    {nfet_01v8_lvt 4 0.5 1 icm_first vocm icm_tail} \
    {nfet_01v8_lvt 4 0.5 1 icm_first vocm icm_tail}]
set feedback_left {
    {pfet_01v8_lvt 0.42 20 1 sp pr_gate outn}
    {pfet_01v8_lvt 4 1 1 pr_gate pr_gate outn}
    {pfet_01v8_lvt 0.42 0.35 1 outn reset_b sp}
}
set feedback_right {
    {pfet_01v8_lvt 0.42 0.35 1 outp reset_b sn}
    {pfet_01v8_lvt 4 1 1 pr_gate pr_gate outp}
    {pfet_01v8_lvt 0.42 20 1 sn pr_gate outp}
}
set signal_tracks {reset tail fold_n fold_p sink_n sink_p ncasc cmfb_tail cmfb_dump cmfb vocm icm_tail
    icm_mirror icm_first icm_hold outn sn sp outp pr_gate reset_b}

set input_rail [expr {$y + 1.0 + [row_height up $input_row]}]
set input_x0 [expr {$axis - [row_width up $input_row] / 2.0}]
lassign [row up $input_rail $input_x0 $input_row $axis] far right terminals
array set signal_track [band up $input_rail vss $signal_tracks $terminals]
lappend rails [list vss $input_rail $right]
set row_right [expr {max($row_right, $right)}]

# the halves stand apart so that no drop of theirs meets one of the input row in the shared band
set feedback_gap 10.0
set feedback_rail [expr {$input_rail + 2.0 + ([llength $signal_tracks] - 1) * $track_pitch}]
set feedback_x0 [expr {$axis - $feedback_gap / 2.0 - [row_width down $feedback_left]}]
lassign [row down $feedback_rail $feedback_x0 $feedback_left] far right terminals
lassign [row down $feedback_rail [expr {$axis + $feedback_gap / 2.0}] $feedback_right $axis] far right more
band down $feedback_rail vdd [lreverse $signal_tracks] [concat $terminals $more]
lappend rails [list vdd $feedback_rail $right]
rect nwell [expr {$feedback_x0 - 0.265}] [expr {$feedback_rail - 0.265}] [expr {$right + 0.265}] [expr {$far + 0.265}]
set row_right [expr {max($row_right, $right)}]
set y $far

# Top sources split 10, 10 and 9 in crossed rows, the cmfb and common-mode amplifier loads, then the
# carrier gate, inverters and bias at the edge. The hold's pmos sit in wells of their own.
set y [stack_rows $y [list \
    [list vdd $axis {
        {pfet_01v8_lvt 7.5 0.5 1 outn pcasc fold_n}
        {pfet_01v8_lvt 2 3 10 fold_n ib_fe vdd}
        {pfet_01v8_lvt 2 3 10 fold_p ib_fe vdd}
        {pfet_01v8_lvt 7.5 0.5 1 outp pcasc fold_p}
    }] \
    [list vdd $axis {{pfet_01v8_lvt 2 3 10 fold_p ib_fe vdd} {pfet_01v8_lvt 2 3 10 fold_n ib_fe vdd}}] \
    [list vdd $axis {{pfet_01v8_lvt 2 3 9 fold_n ib_fe vdd} {pfet_01v8_lvt 2 3 9 fold_p ib_fe vdd}}] \
    [list vdd $axis {
        {pfet_01v8_lvt 1 1 8 fold_n cmfb vdd}
        {pfet_01v8_lvt 1 1 4 cmfb cmfb vdd}
        {pfet_01v8_lvt 4 1 1 icm_mirror icm_mirror vdd}
        {pfet_01v8_lvt 4 1 1 icm_first icm_mirror vdd}
        {pfet_01v8_lvt 4 1 3 icm_out icm_first vdd}
        {pfet_01v8_lvt 1 1 4 cmfb_dump cmfb_dump vdd}
        {pfet_01v8_lvt 1 1 8 fold_p cmfb vdd}
    }] \
    [list vdd left {
        {pfet_01v8_lvt 8 0.35 1 carrier_mid park carrier}
        {pfet_01v8_lvt 8 0.35 1 pm park carrier_mid}
        {pfet_01v8_lvt 2 0.35 1 carrier_mid park_b vmid}
        {pfet_01v8_lvt 2 0.35 1 pm park_b vmid}
        {pfet_01v8 0.84 0.15 1 park_b park vdd}
        {pfet_01v8 0.84 0.15 1 reset_b reset vdd}
        {pfet_01v8 0.84 0.15 1 bias_off bias_en vdd}
        {pfet_01v8 0.42 0.15 1 ib_fe bias_en vdd}
        {pfet_01v8 0.42 0.15 1 icm_first bias_en vdd}
        {pfet_01v8_lvt 2 3 1 ib_fe ib_fe vdd}
        {pfet_01v8_lvt 2 3 2 nbias ib_fe vdd}
        {pfet_01v8_lvt 2 3 1 sbias ib_fe vdd}
        {pfet_01v8_lvt 2 3 1 ncasc ib_fe vdd}
        {pfet_01v8_lvt 0.42 2.6 1 pcasc pcasc vdd}
    }] \
    [list icm_out left {
        {pfet_01v8 0.42 1 1 hold_a hold_a icm_out}
        {pfet_01v8_lvt 0.42 0.35 1 icm_out reset_b icm_hold}
    }] \
    [list hold_b left {
        {pfet_01v8 0.42 1 1 hold_a hold_a hold_b}
        {pfet_01v8 0.42 1 1 hold_c hold_c hold_b}
    }] \
    [list icm_hold left {
        {pfet_01v8 0.42 1 1 hold_c hold_c icm_hold}
    }]]]
set rows_top $y

# drops of different nets that share a column would short
foreach first $drops {
    lassign $first net x y0 y1
    foreach second $drops {
        lassign $second other ox oy0 oy1
        if {$net ne $other && abs($x - $ox) < 0.42 &&
            min(max($y0, $y1), max($oy0, $oy1)) > max(min($y0, $y1), min($oy0, $oy1))} {
            error "drops of $net and $other meet at x $x"
        }
    }
}

# Loop compensation and hold capacitors and the zero resistor below the rows, with a band of
# their own. Both plates of a kit MIM come up on metal4, the bottom one through its edge bar.
set bottom_tracks {vss icm_first icm_zero icm_out icm_hold}
set bottom_band_top -0.5
array set bottom_track {}
set index 0
foreach net $bottom_tracks {
    set bottom_track($net) [expr {$bottom_band_top - 1.0 - $index * $track_pitch}]
    incr index
}
set bottom_edge [expr {$bottom_band_top - [depth $bottom_tracks] - 2.0}]

proc mim_up {name w x top bottom} {
    global bottom_track bottom_edge wires
    set cy [expr {$bottom_edge - $w / 2.0 - 0.6}]
    place $name $x $cy
    set top_x [expr {$x - 0.73}]
    rect m4 [expr {$top_x - 0.5}] $cy [expr {$top_x + 0.5}] $bottom_track($top)
    via3 $top_x $bottom_track($top)
    set bar_x [expr {$x + $w / 2.0 + 0.67}]
    rect m4 [expr {$bar_x - 0.24}] $cy [expr {$bar_x + 0.24}] $bottom_track($bottom)
    via3 $bar_x $bottom_track($bottom)
    lappend wires [list $top $bottom_track($top) $top_x $top_x] [list $bottom $bottom_track($bottom) $bar_x $bar_x]
    return [expr {$x + $w / 2.0 + 0.93}]
}

set compensation frontend_cap_mim_m3_1_w28p3_l28p3
cell $compensation cap_mim_m3_1 {w 28.3 l 28.3}
set hold frontend_cap_mim_m3_1_w15p7_l15p7
cell $hold cap_mim_m3_1 {w 15.7 l 15.7}
set x [mim_up $compensation 28.3 16.0 icm_zero icm_out]
set x [mim_up $hold 15.7 [expr {$x + 1.5 + 8.78}] icm_hold vss]

set zero [cell frontend_res_high_po_0p35_l30 res_high_po_0p35 {w 0.35 l 30 viagb 100 viagt 100}]
lassign $half($zero) hw hh
set zero_x [grid [expr {$x + 3.0 + $hw}]]
set zero_y [grid [expr {$bottom_edge - $hh}]]
place $zero $zero_x $zero_y
foreach end {1 -1} net {icm_first icm_zero} {
    set end_y [expr {$zero_y + $end * 16.0}]
    via1 $zero_x $end_y
    set drop_x [expr {$end > 0 ? $zero_x : $zero_x + 1.5}]
    if {$end < 0} {
        rect m2 [expr {$zero_x - 0.14}] [expr {$end_y - 0.14}] [expr {$drop_x + 0.14}] [expr {$end_y + 0.14}]
    }
    rect m2 [expr {$drop_x - 0.14}] $end_y [expr {$drop_x + 0.14}] $bottom_track($net)
    via2 $drop_x $bottom_track($net)
    lappend wires [list $net $bottom_track($net) $drop_x $drop_x]
}
set ring_x [expr {$zero_x + 0.55}]
via1 $ring_x [expr {$zero_y + $hh}] x
rect m2 [expr {$ring_x - 0.14}] [expr {$zero_y + $hh}] [expr {$ring_x + 0.14}] $bottom_track(vss)
via2 $ring_x $bottom_track(vss)
lappend wires [list vss $bottom_track(vss) $ring_x $ring_x]
lappend band_nets $bottom_tracks

# Both capacitor pairs as common-centroid arrays of two columns by four rows, ABBA beside BAAB, in
# one column right of the rows. The sp and sn risers run between the two columns, and every unit
# reaches its own riser on metal4 from the side that faces them. The input common-mode stacks are
# centred on the gap between the sn and sp tracks, and the feedback array sits above them.
set stack_w 13.53
set feedback_w 11.03
set stack_half [expr {$stack_w / 2.0}]
set feedback_half [expr {$feedback_w / 2.0}]
set stack_pitch 18.0
set feedback_pitch 13.5
set pattern {{A B} {B A} {B A} {A B}}
set electrode(A) sp
set electrode(B) sn
foreach {unit output} {A outn B outp} {
    set feedback_output($unit) $output
}

# The upper MIM of each stack is mirrored and set 2.075 um aside, so that its contact lies exactly
# on the lower one's (cap2m.8) and its metal4 is the shared middle plate. The lower MIM loses the
# generator's bottom contact bar, which would short icm_out to that plate and break cap2m.11.
set lower frontend_cap_mim_m3_1_w13p53_l13p53_stacked
load $lower
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $stack_w l $stack_w]]
box [grid [expr {$stack_half + 0.2}]]um [grid [expr {-$stack_half - 0.4}]]um \
    [grid [expr {$stack_half + 1.4}]]um [grid [expr {$stack_half + 0.4}]]um
erase via3
erase m4
rect m3 [expr {$stack_half - 0.1}] [expr {-$stack_half - 0.2}] [expr {$stack_half + 0.93}] [expr {$stack_half + 0.2}]
save $lower
load $top
set upper [cell frontend_cap_mim_m3_2_w13p53_l13p53 cap_mim_m3_2 [list w $stack_w l $stack_w]]
set feedback [cell frontend_cap_mim_m3_1_w11p03_l11p03 cap_mim_m3_1 [list w $feedback_w l $feedback_w]]

set gap_x [expr {$row_right + 23.0}]
set gap_y [expr {($signal_track(sp) + $signal_track(sn)) / 2.0}]
set riser_x(sp) [expr {$gap_x - 1.6}]
set riser_x(sn) [expr {$gap_x + 1.6}]
set stack_x {}
set feedback_x {}
foreach g {1 -1} {
    lappend stack_x [expr {$gap_x - $g * 13.65}]
    lappend feedback_x [expr {$gap_x - $g * 9.45}]
}
set stack_top [expr {$gap_y + 1.5 * $stack_pitch}]
set feedback_bottom [expr {$stack_top + 14.5}]
set stubs {}

# stacks, each middle plate on metal4 to its riser
foreach row {0 1 2 3} {
    set y [expr {$stack_top - $row * $stack_pitch}]
    foreach column {0 1} unit [lindex $pattern $row] {
        set x [lindex $stack_x $column]
        set g [expr {1 - 2 * $column}]
        if {$g > 0} {
            place $lower $x $y h
            place $upper [expr {$x + 2.075}] $y
        } else {
            place $lower $x $y
            place $upper [expr {$x - 2.075}] $y h
        }
        set net $electrode($unit)
        set stub_y [expr {$y - $g * 2.5}]
        rect m4 [expr {$x + $g * ($stack_half + 3.0)}] [expr {$stub_y - 0.5}] \
            [expr {$riser_x($net) + $g * 0.2}] [expr {$stub_y + 0.5}]
        via3 $riser_x($net) $stub_y
        lappend stubs $stub_y
    }
}

# Outer plates of the stacks to icm_out, metal5 down each column's outer side and across below.
# The metal3 plates are joined in halves, because the sp and sn tracks pass between rows 1 and 2.
set join_y [expr {$stack_top - 3 * $stack_pitch - $stack_half - 3.0}]
foreach column {0 1} {
    set x [lindex $stack_x $column]
    set o [expr {2 * $column - 1}]
    rect m5 [expr {$x + $o * ($stack_half - 3.21)}] [expr {$stack_top + $stack_half - 0.08}] \
        [expr {$x + $o * ($stack_half - 0.81)}] [expr {$join_y - 1.6}]
    foreach first {0 2} {
        set upper_y [expr {$stack_top - $first * $stack_pitch}]
        set lower_y [expr {$upper_y - $stack_pitch}]
        rect m3 [expr {$x + $o * ($stack_half + 0.33)}] [expr {$upper_y + $stack_half + 0.2}] \
            [expr {$x + $o * ($stack_half + 0.93)}] [expr {$lower_y - $stack_half - 0.2}]
        set middle [expr {$upper_y - $stack_pitch / 2.0}]
        via4 [expr {$x + $o * ($stack_half - 2.0)}] $middle
        via3 [expr {$x + $o * ($stack_half + 0.63)}] $middle
        rect m4 [expr {$x + $o * ($stack_half - 2.0)}] [expr {$middle - 0.4}] \
            [expr {$x + $o * ($stack_half + 0.83)}] [expr {$middle + 0.4}]
    }
}
rect m5 [expr {[lindex $stack_x 0] - $stack_half + 0.81}] [expr {$join_y - 1.6}] \
    [expr {[lindex $stack_x 1] + $stack_half - 0.81}] $join_y

# icm_out runs on metal4 between the sp and sn tracks, alike to both, out to the stacks
set icm_out_x [expr {[lindex $stack_x 0] - $stack_half + 2.0}]
rect m4 0 [expr {$gap_y - 0.15}] $icm_out_x [expr {$gap_y + 0.15}]
via4 $icm_out_x $gap_y
set icm_out_m4 $gap_y

# Feedback units, the bottom plate from its contact bar to the riser and the top plate out to its
# output line, outn on metal5 and outp on metal4 beyond it
set line_x(outn) {}
set line_x(outp) {}
foreach column {0 1} {
    set g [expr {1 - 2 * $column}]
    set x [lindex $feedback_x $column]
    lappend line_x(outn) [expr {$x - $g * ($feedback_half + 3.03)}]
    lappend line_x(outp) [expr {$x - $g * ($feedback_half + 4.73)}]
}
foreach row {0 1 2 3} {
    set y [expr {$feedback_bottom + (3 - $row) * $feedback_pitch}]
    foreach column {0 1} unit [lindex $pattern $row] {
        set x [lindex $feedback_x $column]
        set g [expr {1 - 2 * $column}]
        place $feedback $x $y [expr {$g > 0 ? "" : "h"}]

        set net $electrode($unit)
        set stub_y [expr {$y - $g * 2.5}]
        rect m4 [expr {$x + $g * ($feedback_half + 0.6)}] [expr {$stub_y - 0.5}] \
            [expr {$riser_x($net) + $g * 0.2}] [expr {$stub_y + 0.5}]
        via3 $riser_x($net) $stub_y
        lappend stubs $stub_y

        set output $feedback_output($unit)
        set to [lindex $line_x($output) $column]
        rect m4 [expr {$x - $g * ($feedback_half + 0.3)}] [expr {$y - 0.5}] [expr {$to - $g * 0.5}] [expr {$y + 0.5}]
        if {$output eq "outn"} {
            via4 $to $y
        }
    }
}

# output lines joined above the array, and up to their tracks over the rows
set outn_y [expr {$feedback_bottom + 3 * $feedback_pitch + $feedback_half + 2.7}]
set outp_y [expr {$outn_y + 2.5}]
set route_top [expr {max($rows_top + 2.0, $outp_y + 4.0)}]
lassign $line_x(outn) outn_left outn_right
lassign $line_x(outp) outp_left outp_right
foreach x $line_x(outn) {
    rect m5 [expr {$x - 0.8}] [expr {$feedback_bottom - 0.8}] [expr {$x + 0.8}] [expr {$outn_y + 0.8}]
}
rect m5 [expr {$outn_left - 0.8}] [expr {$outn_y - 0.8}] [expr {$outn_right + 0.8}] [expr {$outn_y + 0.8}]
rect m5 [expr {$outn_left - 0.8}] $outn_y [expr {$outn_left + 0.8}] [expr {$outp_y + 2.8}]
via4 $outn_left [expr {$outp_y + 2.0}]
rect m4 [expr {$outn_left - 0.5}] [expr {$outp_y + 2.0}] [expr {$outn_left + 0.5}] $route_top
via3 $outn_left $route_top
lappend wires [list outn $route_top $outn_left $outn_left]
foreach x $line_x(outp) {
    rect m4 [expr {$x - 0.5}] [expr {$feedback_bottom - 0.5}] [expr {$x + 0.5}] [expr {$outp_y + 0.5}]
}
rect m4 [expr {$outp_left - 0.5}] [expr {$outp_y - 0.5}] [expr {$outp_right + 0.5}] [expr {$outp_y + 0.5}]
rect m4 [expr {$outp_left - 0.5}] $outp_y [expr {$outp_left + 0.5}] [expr {$route_top + 0.7}]
via3 $outp_left [expr {$route_top + 0.7}]
lappend wires [list outp [expr {$route_top + 0.7}] $outp_left $outp_left]

# sp and sn start together at the first of their terminals and cross to their risers on metal2
set hop_x [expr {$gap_x - 2.6}]
set electrode_x0 $hop_x
foreach wire $wires {
    lassign $wire net y x0 x1
    if {$net in {sp sn}} {
        set electrode_x0 [expr {min($electrode_x0, $x0)}]
    }
}
set riser_bottom [expr {[tcl::mathfunc::min {*}$stubs] - 0.3}]
set riser_top [expr {[tcl::mathfunc::max {*}$stubs] + 0.3}]
foreach net {sp sn} {
    set y $signal_track($net)
    via2 $hop_x $y
    rect m2 [expr {$hop_x - 0.14}] [expr {$y - 0.14}] [expr {$riser_x($net) + 0.14}] [expr {$y + 0.14}]
    via2 $riser_x($net) $y
    rect m3 [expr {$riser_x($net) - 0.2}] $riser_bottom [expr {$riser_x($net) + 0.2}] $riser_top
    lappend wires [list $net $y $electrode_x0 $hop_x]
}

# spines, one vertical metal2 line for each net that joins bands or is a port
set counts [dict create]
foreach nets $band_nets {
    foreach net [lsort -unique $nets] {
        dict incr counts $net
    }
}
set spines {}
foreach {net count} $counts {
    if {$count > 1 && $net ni {sp sn}} {
        lappend spines $net
    }
}
foreach net {vdd vss bias_en reset park carrier pm vmid vocm ib_fe outp outn icm_out hold_b icm_hold} {
    if {$net ni $spines} {
        lappend spines $net
    }
}
set switch_nets {vmid park_b park carrier_mid carrier pm}
set spines [concat [lmap net [lsort $spines] {if {$net in $switch_nets} continue; set net}] $switch_nets]
set x [expr {-2.0 - ([llength $spines] - 1) * $spine_pitch}]
foreach net $spines {
    set spine($net) $x
    set x [expr {$x + $spine_pitch}]
}

# the icm_out line leaves metal4 at its spine
set x $spine(icm_out)
rect m4 [expr {$x - 0.2}] [expr {$icm_out_m4 - 0.15}] 0 [expr {$icm_out_m4 + 0.15}]
via3 [expr {$x + 0.5}] $icm_out_m4
via2 $x $icm_out_m4
rect m3 [expr {$x - 0.19}] [expr {$icm_out_m4 - 0.17}] [expr {$x + 0.69}] [expr {$icm_out_m4 + 0.17}]
lappend reach(icm_out) $icm_out_m4

# tracks and rails out to the spines
set spans [dict create]
foreach wire $wires {
    lassign $wire net y x0 x1
    dict lappend spans [list $net $y] $x0 $x1
}
dict for {key xs} $spans {
    lassign $key net y
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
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
    rect m1 [expr {$x - 0.025}] [expr {$y - 0.18}] $spine($net) [expr {$y + 0.18}]
    via1 $spine($net) $y x
    lappend reach($net) $y
}
foreach net $spines {
    set ys $reach($net)
    rect m2 [expr {$spine($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$spine($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# inner nets named on one of their tracks, for the extracted netlist
set named {}
foreach wire $wires {
    lassign $wire net y x0
    if {$net in {tail fold_n fold_p icm_out icm_first icm_hold icm_zero reset_b pr_gate cmfb nbias}
            && $net ni $named} {
        box [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        label $net n metal3
        lappend named $net
    }
}

# ports in the schematic's order, on their spines, and sp and sn on their tracks beside the column
set index 1
foreach net {vdd vss bias_en reset park carrier pm sp sn vmid vocm ib_fe outp outn} {
    if {$net in {sp sn}} {
        set y $signal_track($net)
        box [grid [expr {$hop_x - 1.0}]]um [grid [expr {$y - 0.17}]]um [grid $hop_x]um [grid [expr {$y + 0.17}]]um
        label $net n metal3
    } else {
        set y [tcl::mathfunc::max {*}$reach($net)]
        rect m2 [expr {$spine($net) - 0.15}] [expr {$y - 0.3}] [expr {$spine($net) + 0.15}] [expr {$y + 0.3}]
        label $net n metal2
    }
    port make $index
    incr index
}

save $top
gds write ../$top.gds
quit -noprompt
