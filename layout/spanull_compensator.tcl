set top spanull_compensator
load $top

source [file join [file dirname [info script]] metal.tcl]

set track_pitch 0.7
set spine_pitch 0.7

# generator geometry this script relies on, in um
set ring_inset 0.265
set contact_from_gate 0.145
set bar_pitch 1.17
set bar_contact_beyond 1.08

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# The kit's draw procedures always draw about the origin of the edit cell, so each device size
# gets a cell of its own, which is then placed by its origin.
proc generated {name device parameters} {
    global top half
    set name [string map {. p} $name]
    if {![info exists half($name)]} {
        load $name
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
        select top cell
        set scale [cif scale out]
        lassign [box values] x0 y0 x1 y1
        set half($name) [list [expr {($x1 - $x0) * $scale / 2}] [expr {($y1 - $y0) * $scale / 2}]]
        save $name
        load $top
    }
    return $name
}

proc place {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# Connect terminals {net x y along} to the rail at rail_y, or to the band's tracks beyond it. A
# vss track is a shield that runs as far as every other track of its band.
proc band {direction rail_y rail tracks terminals} {
    global track_pitch wires straps
    set sign [expr {$direction eq "down" ? -1 : 1}]
    set index 0
    set shields {}
    foreach net $tracks {
        set y [expr {$rail_y + $sign * (1.0 + $index * $track_pitch)}]
        incr index
        if {$net eq "vss"} {
            lappend shields $y
        } else {
            set track_y($net) $y
        }
    }
    foreach terminal $terminals {
        lassign $terminal net x y along
        if {$net in $straps} continue
        via1 $x $y $along
        if {$net eq $rail} {
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $rail_y
            via1 $x $rail_y
            continue
        }
        if {![info exists track_y($net)]} {
            error "net $net has no track"
        }
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track_y($net)
        via2 $x $track_y($net)
        lappend reach($net) $x
    }
    set nets [array names track_y]
    set ends {}
    foreach net $nets {
        if {![info exists reach($net)]} {
            error "track $net has no terminal"
        }
        lappend wires [list track $net $track_y($net) [tcl::mathfunc::min {*}$reach($net)] \
            [tcl::mathfunc::max {*}$reach($net)]]
        lappend ends {*}$reach($net)
    }
    foreach y $shields {
        lappend wires [list track vss $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $nets]
    }
    return [expr {$rail_y + $sign * (1.0 + ([llength $tracks] - 1) * $track_pitch + 0.6)}]
}

# A row of devices {kind w l nf drain gate source} with their cells side by side. A down row has
# its rail on the lower guard ring and its gates contacted below, an up row the reverse.
proc row {direction rail_y rail tracks devices} {
    global half wires row_right ring_inset contact_from_gate straps
    set sign [expr {$direction eq "down" ? -1 : 1}]
    set x 0.0
    set far $rail_y
    set terminals {}
    foreach device $devices {
        lassign $device kind w l nf drain gate source
        set name [generated compensator_${kind}_w${w}_l${l}_nf${nf} sky130_fd_pr__$kind \
            [list w $w l $l nf $nf viagb 100 viagt 100]]
        lassign $half($name) half_width half_height
        set centre_x [on_grid [expr {$x + $half_width}]]
        set centre_y [on_grid [expr {$rail_y - $sign * ($half_height - $ring_inset)}]]
        place $name $centre_x $centre_y
        set x [expr {$x + 2 * $half_width}]
        set far [expr {max($far, $centre_y + $half_height)}]

        set poly_contact [expr {[string match p* $kind] ? 0.32 : 0.275}]
        set gate_y [expr {$centre_y + $sign * ($w / 2.0 + $poly_contact)}]
        set pitch [expr {$l + 2 * $contact_from_gate}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $source : $drain}]
            lappend terminals [list $net [expr {$centre_x + ($strip - $nf / 2.0) * $pitch}] $centre_y y]
        }
        set first [expr {$centre_x - ($nf - 1) / 2.0 * $pitch}]
        set last [expr {$centre_x + ($nf - 1) / 2.0 * $pitch}]
        if {$l >= 0.6} {
            if {$nf > 1} {
                rect m1 $first [expr {$gate_y - 0.115}] $last [expr {$gate_y + 0.115}]
            }
            lappend terminals [list $gate $first $gate_y x]
        } else {
            # Short gates leave sideways past the drain to keep the drops apart. The unused
            # contact gets the same metal, or it stays under the metal1 minimum area.
            set gate_x [expr {$first - $pitch / 2.0 - 0.45}]
            set unused_y [expr {2 * $centre_y - $gate_y}]
            rect m1 $gate_x [expr {$gate_y - 0.115}] $centre_x [expr {$gate_y + 0.115}]
            rect m1 $gate_x [expr {$unused_y - 0.115}] $centre_x [expr {$unused_y + 0.115}]
            lappend terminals [list $gate $gate_x $gate_y x]
        }
    }

    # series nodes join their two neighbouring strips directly on metal2
    foreach net $straps {
        set points [lmap terminal $terminals {
            lassign $terminal other strip_x strip_y
            if {$other ne $net} continue
            list $strip_x $strip_y
        }]
        if {[llength $points] == 0} continue
        if {[llength $points] != 2} {
            error "series node $net has [llength $points] strips"
        }
        lassign [lsort -real -index 0 $points] left right
        lassign $left x0 strap_y
        set x1 [lindex $right 0]
        via1 $x0 $strap_y
        via1 $x1 $strap_y
        rect m2 $x0 [expr {$strap_y - 0.14}] $x1 [expr {$strap_y + 0.14}]
    }
    set row_right [expr {max($row_right, $x)}]
    lappend wires [list rail $rail $rail_y 0.2]
    set edge [band $direction $rail_y $rail $tracks $terminals]
    return [expr {$direction eq "down" ? $far : $edge}]
}

proc depth {tracks} {
    global track_pitch
    return [expr {([llength $tracks] - 1) * $track_pitch}]
}

set wires {}
set row_right 0.0
set straps {nd1 nd2 no1 no2 no3 px1 px2 px3 px4 px5 px6 px7 py1 py2 py3 py4 py5 py6 py7}

# bias, tails, switches and the track output sink
set tracks {tn tailt enb bn vss corn vss fm fs fast tailf vss ndl ndt corp}
set y [expr {5.0 + [depth $tracks] + 1.5}]
set y [row down $y vss $tracks {
    {nfet_01v8 6 2 2 tailt tn vss}
    {nfet_01v8 22 2 1 tn tn vss}
    {nfet_01v8 0.42 0.5 1 tn enb vss}
    {nfet_01v8 0.42 0.5 1 bn enb vss}
    {nfet_01v8 2 2 1 bn bn vss}
    {nfet_01v8 2 2 1 corn bn vss}
    {nfet_01v8 2 2 2 fm bn vss}
    {nfet_01v8 2 4 1 fs fast fm}
    {nfet_01v8 2 4 1 tailf fast fs}
    {nfet_01v8 2 4 1 ndt ndt ndl}
    {nfet_01v8 2 4 1 ndl ndl nd2}
    {nfet_01v8 2 4 1 nd2 ndl nd1}
    {nfet_01v8 2 4 1 nd1 ndl vss}
    {nfet_01v8 2 4 1 corp ndt no3}
    {nfet_01v8 2 4 1 no3 ndl no2}
    {nfet_01v8 2 4 1 no2 ndl no1}
    {nfet_01v8 2 4 1 no1 ndl vss}
}]

# inverters, reference pairs with their bleeds, fast output mirror and switches, and the zero
# switch at the row's end
set tracks {vss cat vss cbt vss caf cbf vss refp refn vss tailt tn tailf ndf nof nsw psw vss corp vss corn vss
    fast zero enb bias_en fastb}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set y [row down $y vss $tracks {
    {nfet_01v8 0.42 0.15 1 enb bias_en vss}
    {nfet_01v8 0.42 0.15 1 fastb fast vss}
    {nfet_01v8 3 2 1 cat tn vss}
    {nfet_01v8 0.42 4 1 cat refp tailt}
    {nfet_01v8 0.42 4 1 cbt refn tailt}
    {nfet_01v8 3 2 1 cbt tn vss}
    {nfet_01v8 1 1 1 caf refp tailf}
    {nfet_01v8 1 1 1 cbf refn tailf}
    {nfet_01v8 4 8 1 ndf ndf vss}
    {nfet_01v8 4 8 1 nof ndf vss}
    {nfet_01v8 0.42 1 1 nsw fast nof}
    {nfet_01v8 0.42 1 1 corp fast nsw}
    {nfet_01v8 0.42 1 1 nsw fastb corn}
    {nfet_01v8 0.42 1 1 psw fastb corn}
    {nfet_01v8 1 1 1 corp zero corn}
}]

# Quads. Each device is split into two halves placed point-symmetric about the centre of its
# own array, with shorted devices at the row ends. The lower row is contacted below and the
# upper row above, so the two rows sit guard ring to guard ring.
set quad_tracks {vss up un vss xf yf vss xt yt vss sa1 sb1 vss sa2 sb2 vss cat vss cbt vss}
set fast_dummy {nfet_01v8_lvt 5 1 1 vss vss vss}
set fast_a1 {nfet_01v8_lvt 5 1 1 yf up sa1}
set fast_a2 {nfet_01v8_lvt 5 1 1 xf un sa2}
set fast_b1 {nfet_01v8_lvt 5 1 1 xf up sb1}
set fast_b2 {nfet_01v8_lvt 5 1 1 yf un sb2}
set track_dummy {nfet_01v8 5 1 1 vss vss vss}
set track_a1 {nfet_01v8 5 1 1 yt up cat}
set track_a2 {nfet_01v8 5 1 1 xt un cat}
set track_b1 {nfet_01v8 5 1 1 xt up cbt}
set track_b2 {nfet_01v8 5 1 1 yt un cbt}

set y [expr {$y + 1.0 + [depth $quad_tracks] + 1.0}]
set y [row down $y vss $quad_tracks [list \
    $fast_dummy $fast_a1 $fast_b1 $fast_b2 $fast_a2 $fast_dummy \
    $track_dummy $track_a1 $track_b1 $track_b2 $track_a2 $track_dummy]]
set quad_height [expr {2 * [lindex $half(compensator_nfet_01v8_lvt_w5_l1_nf1) 1]}]
set y [expr {$y + $quad_height - $ring_inset}]
set y [row up $y vss $quad_tracks [list \
    $fast_dummy $fast_a2 $fast_b2 $fast_b1 $fast_a1 $fast_dummy \
    $track_dummy $track_a2 $track_b2 $track_b1 $track_a1 $track_dummy]]

# pmos bias and series track source
set tracks {tp1 tp2 tp3 tn ib_comp bias_en bn enb fastb fast vss corn vss cr}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set pmos_bottom [expr {$y - $ring_inset}]
set y [row down $y vdd $tracks {
    {pfet_01v8 0.42 15 1 tp1 ib_comp vdd}
    {pfet_01v8 0.42 15 1 tp2 ib_comp tp1}
    {pfet_01v8 0.42 15 1 tp3 ib_comp tp2}
    {pfet_01v8 0.42 15 1 tn ib_comp tp3}
    {pfet_01v8 0.42 0.5 1 ib_comp bias_en vdd}
    {pfet_01v8 4 2 1 ib_comp ib_comp vdd}
    {pfet_01v8 4 2 1 bn ib_comp vdd}
    {pfet_01v8 0.42 0.15 1 enb bias_en vdd}
    {pfet_01v8 0.42 0.15 1 fastb fast vdd}
    {pfet_01v8_lvt 5 0.5 1 corn corn cr}
}]

# fast pmos loads and output switches
set tracks {vss xf yf vss pof ndf vss psw fastb vss corp vss}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set y [row down $y vdd $tracks {
    {pfet_01v8_lvt 8 8 1 xf xf vdd}
    {pfet_01v8_lvt 8 8 1 pof xf vdd}
    {pfet_01v8_lvt 8 8 1 yf yf vdd}
    {pfet_01v8_lvt 8 8 1 ndf yf vdd}
    {pfet_01v8 0.42 1 1 psw fastb pof}
    {pfet_01v8 0.42 1 1 corp fastb psw}
}]

# track output, eight units in series on each side, drawn corp end first
set tracks {vss xt vss yt vss corp vss ndt vss}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set y [row down $y vdd $tracks {
    {pfet_01v8 2 2 1 corp xt px7}
    {pfet_01v8 2 2 1 px7 xt px6}
    {pfet_01v8 2 2 1 px6 xt px5}
    {pfet_01v8 2 2 1 px5 xt px4}
    {pfet_01v8 2 2 1 px4 xt px3}
    {pfet_01v8 2 2 1 px3 xt px2}
    {pfet_01v8 2 2 1 px2 xt px1}
    {pfet_01v8 2 2 1 px1 xt vdd}
    {pfet_01v8 2 2 1 ndt yt py7}
    {pfet_01v8 2 2 1 py7 yt py6}
    {pfet_01v8 2 2 1 py6 yt py5}
    {pfet_01v8 2 2 1 py5 yt py4}
    {pfet_01v8 2 2 1 py4 yt py3}
    {pfet_01v8 2 2 1 py3 yt py2}
    {pfet_01v8 2 2 1 py2 yt py1}
    {pfet_01v8 2 2 1 py1 yt vdd}
}]

# track output diodes of 32 unit fingers
set tracks {vss xt vss}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set y [row down $y vdd $tracks {
    {pfet_01v8 2 2 32 xt xt vdd}
}]
set tracks {vss yt vss}
set y [expr {$y + 1.0 + [depth $tracks] + 1.0}]
set pmos_top [row down $y vdd $tracks {
    {pfet_01v8 2 2 32 yt yt vdd}
}]
rect nwell 0 $pmos_bottom $row_right $pmos_top

# spines, one vertical metal2 line for each net that leaves its band, with a grounded shield
# between the pairs
set spines {vss vdd bias_en enb fast fastb zero ib_comp bn tn tailf tailt shield refp refn shield
    caf cbf shield cat shield cbt shield sa1 sb1 shield sa2 sb2 shield up un shield xf yf shield xt yt shield
    ndf ndt psw cr shield corn shield corp}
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
set spine_right [expr {$x + 1.5}]

# Degeneration resistors between dummies, and the reference resistor as six bars in series,
# both with their lower rails on one line.
set bottom_rail [expr {0.5 + 3 * $track_pitch + 1.0}]
set matched [generated compensator_res_high_po_0p69_l196_nx6 sky130_fd_pr__res_high_po_0p69 \
    {w 0.69 l 196 nx 6 viagb 100 viagt 100}]
lassign $half($matched) half_width half_height
set matched_x [on_grid [expr {$spine_right + $half_width}]]
set matched_y [on_grid [expr {$bottom_rail + $half_height - $ring_inset}]]
place $matched $matched_x $matched_y
set matched_top_rail [expr {$matched_y + $half_height - $ring_inset}]
set end [expr {(196 - 0.16) / 2 + $bar_contact_beyond}]
set top_ends {}
set bottom_ends {}
foreach bar {0 1 2 3 4 5} upper {vss sa1 sb1 sb2 sa2 vss} lower {vss caf cbf cbf caf vss} {
    set bar_x [expr {$matched_x + ($bar - 2.5) * $bar_pitch}]
    lappend top_ends [list $upper $bar_x [expr {$matched_y + $end}] y]
    lappend bottom_ends [list $lower $bar_x [expr {$matched_y - $end}] y]
}
set resistors_right [expr {$matched_x + $half_width}]

set series [generated compensator_res_high_po_0p69_l201.665_nx6 sky130_fd_pr__res_high_po_0p69 \
    {w 0.69 l 201.665 nx 6 viagb 100 viagt 100}]
lassign $half($series) half_width half_height
set series_x [on_grid [expr {$resistors_right + $half_width}]]
set series_y [on_grid [expr {$bottom_rail + $half_height - $ring_inset}]]
place $series $series_x $series_y
set end [expr {(201.665 - 0.16) / 2 + $bar_contact_beyond}]
foreach bar {0 1 2 3 4} {
    set bar_x [expr {$series_x + ($bar - 2.5) * $bar_pitch}]
    set strap_y [expr {$bar % 2 ? $series_y - $end : $series_y + $end}]
    rect m1 $bar_x [expr {$strap_y - 0.25}] [expr {$bar_x + $bar_pitch}] [expr {$strap_y + 0.25}]
}
lappend bottom_ends [list vdd [expr {$series_x - 2.5 * $bar_pitch}] [expr {$series_y - $end}] y]
lappend bottom_ends [list cr [expr {$series_x + 2.5 * $bar_pitch}] [expr {$series_y - $end}] y]
set resistors_right [expr {$series_x + $half_width}]

band up $matched_top_rail vss {sa1 sb1 sb2 sa2} $top_ends
band down $bottom_rail vss {caf cbf vdd cr} $bottom_ends
rect m1 $spine(vss) [expr {$bottom_rail - 0.115}] $resistors_right [expr {$bottom_rail + 0.115}]
via1 $spine(vss) $bottom_rail

# corn decoupling in the first column, then the integrating capacitor of 56 plates. Bottom plates
# run up to a vdd bar, so substrate noise lands on vdd, and top plates down to a corp bar or, in
# the first column, up to the corn bar. Each plate's metal3 spans 15.93 by 15.2 um about its origin, its top plate is
# centred 0.73 um left of the origin and its bottom contact 15.67 um right of it.
set plate [generated compensator_cap_mim_m3_1_w30_l30 sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}]

# unrelated metal3 keeps 15 um from every plate, well beyond the 1.34 um rule
set mim_left [expr {$resistors_right + 15.0}]
set top_row_y [expr {15.2 + 6 * 31.6}]
set vdd_bar [expr {$top_row_y + 18.0}]
for {set column 0} {$column < 9} {incr column} {
    set plate_x [on_grid [expr {$mim_left + 15.93 + $column * 33.06}]]
    for {set plate_row 0} {$plate_row < 7} {incr plate_row} {
        place $plate $plate_x [expr {15.2 + $plate_row * 31.6}]
    }
    set top_plate_x [expr {$plate_x - 0.73}]
    if {$column == 0} {
        rect m4 [expr {$top_plate_x - 1.0}] 15.2 [expr {$top_plate_x + 1.0}] [expr {$top_row_y + 13.0}]
        set corn_plate_x $top_plate_x
    } else {
        rect m4 [expr {$top_plate_x - 1.0}] -2.0 [expr {$top_plate_x + 1.0}] $top_row_y
    }
    rect m4 [expr {$plate_x + 15.43}] 0.06 [expr {$plate_x + 15.91}] $vdd_bar
}
set mim_right [expr {$plate_x + 15.93}]

rect m4 [expr {$spine(vdd) - 0.2}] [expr {$vdd_bar - 2.0}] $mim_right $vdd_bar
via3 [expr {$spine(vdd) + 0.8}] [expr {$vdd_bar - 1.0}]
via2 $spine(vdd) [expr {$vdd_bar - 1.0}]
rect m3 [expr {$spine(vdd) - 0.19}] [expr {$vdd_bar - 1.17}] [expr {$spine(vdd) + 0.99}] [expr {$vdd_bar - 0.83}]
rect m4 [expr {$spine(corp) - 0.2}] -4.0 $mim_right -2.0
via3 [expr {$spine(corp) + 0.8}] -3.0
via2 $spine(corp) -3.0
rect m3 [expr {$spine(corp) - 0.19}] -3.17 [expr {$spine(corp) + 0.99}] -2.83
set corn_y [expr {$top_row_y + 12.0}]
rect m4 [expr {$mim_left - 3.2}] [expr {$corn_y - 1.0}] $corn_plate_x [expr {$corn_y + 1.0}]
via3 [expr {$mim_left - 3.0}] $corn_y
rect m3 [expr {$spine(corn) - 0.19}] [expr {$corn_y - 0.19}] [expr {$mim_left - 2.81}] [expr {$corn_y + 0.19}]
via2 $spine(corn) $corn_y

# tracks and rails out to the spines
foreach wire $wires {
    lassign $wire kind net y x0 x1 covered
    foreach other $covered {
        if {[info exists spine($other)]} {
            set x1 [expr {max($x1, $spine($other))}]
        }
    }
    if {$kind eq "rail"} {
        rect m1 $x0 [expr {$y - 0.115}] $spine($net) [expr {$y + 0.115}]
        via1 $spine($net) $y
        lappend reach($net) $y
        continue
    }
    if {[info exists spine($net)]} {
        set x0 [expr {min($x0, $spine($net))}]
        set x1 [expr {max($x1, $spine($net))}]
        via2 $spine($net) $y
        lappend reach($net) $y
    }
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.17}] [expr {$x1 + 0.3}] [expr {$y + 0.17}]
}
lappend reach(vss) $bottom_rail
lappend reach(vdd) [expr {$vdd_bar - 1.0}]
lappend reach(corp) -3.0
lappend reach(corn) $corn_y
set low {}
set high {}
foreach net [array names spine] {
    rect m2 [expr {$spine($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] \
        [expr {$spine($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    lappend low [tcl::mathfunc::min {*}$reach($net)]
    lappend high [tcl::mathfunc::max {*}$reach($net)]
}
foreach x $shields {
    rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$low] - 0.3}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$high] + 0.3}]
    via1 $x $bottom_rail
}

# inner nets named on their spines, for the extracted netlist
foreach net {enb fastb bn tn tailf tailt caf cbf cat cbt sa1 sa2 sb1 sb2 xf yf xt yt ndf ndt cr} {
    set y [tcl::mathfunc::min {*}$reach($net)]
    box [um [expr {$spine($net) - 0.15}]] [um $y] [um [expr {$spine($net) + 0.15}]] [um $y]
    label $net n metal2
}

# ports in the schematic's order, labelled on their spines
set index 1
foreach net {vdd vss bias_en fast zero up un refp refn ib_comp corp corn} {
    set y [tcl::mathfunc::max {*}$reach($net)]
    rect m2 [expr {$spine($net) - 0.15}] [expr {$y - 0.3}] [expr {$spine($net) + 0.15}] [expr {$y + 0.3}]
    label $net n metal2
    port make $index
    incr index
}

save $top
gds write ../$top.gds
quit -noprompt
