# SIZES
# Widths are totals as in netlist/mazrik_slice.spice; each is drawn as nf fingers of width/nf. Devices
# drawn in two halves (pairs, tails, header, well-stage tail and switch, preamplifier equaliser) are
# merged again by LVS.
# Dummies are tied to vss and dropped by LVS.
array set size {
    preamp_header {10 0.2 4}
    pulldown {0.3 0.13 1}
    preamp_equal_half {2 0.13 1}
    drain_equal {1 0.13 1}
    equal_nand_p {0.5 0.13 1}
    equal_nand_n {0.6 0.13 1}
    equal_inv_p {0.6 0.13 1}
    equal_inv_n {0.3 0.13 1}
    pair_half {2.1 1 1}
    pair_dummy {2.1 1 1}
    tail_half {4 1 4}
    well_pair {6 0.5 2}
    well_dummy {3 0.5 1}
    drain_switch {4 0.13 2}
    well_tail_half {0.6 0.5 1}
    well_switch_half {4 0.13 2}
    eval_p {6 0.13 3}
    eval_n {3 0.13 2}
    rst_inv_p {6 0.13 3}
    rst_inv_n {4 0.13 2}
    rloc_p {8 0.13 4}
    rloc_n {8 0.13 4}
    latch_p {8 0.2 4}
    latch_n {6 0.3 4}
    latch_dummy {1.5 0.3 1}
    header_half {16 0.13 8}
    clear {8 0.13 4}
    precharge {8 0.13 4}
    equal {2 0.13 1}
    cancel_p {2 0.13 1}
    cancel_n {1 0.13 1}
    cancel {3 0.13 2}
    switch0 {0.15 0.13 1}
    switch1 {0.3 0.13 1}
    switch2 {0.6 0.13 1}
    switch3 {1.2 0.13 1}
    switch4 {2.4 0.13 2}
    keep_top {0.5 0.13 1}
    keep_foot {1 0.13 1}
    keep_in {1 0.13 1}
    drive_p {1.5 0.13 1}
    drive_n {0.3 0.13 1}
    set_reset {2 0.13 1}
    hold_p {0.5 0.13 1}
    hold_n {0.3 0.13 1}
    buffer_p {1.5 0.13 1}
    buffer_n {0.75 0.13 1}
}
array set resistor {
    load {1 22}
    degeneration {1 1}
}
set trim_units {2 2.83 4 5.66 7.8}  ;# cmim sides of bits 0 to 4
set trim_series 9                   ;# cmim in series per bit
set dummy_unit 2

# SPACING
set trim_gap_x 1.0               ;# between trim columns
set trim_row_gap 4.95            ;# room for the series link pad between rows
set trim_gap 4.0                 ;# readout to the first trim column
set track_pitch 0.7
set device_gap 1.6                ;# a gate pad may step 0.25 um outward towards the next drain bar

# Interface and readout, outward from the slice axis: the outp side left, the outn side right.
set readout_nmos_left {
    XKPN keep_in fp outp vss
    XKPF keep_foot kp w fp
    XDPN drive_n dp kp vss
    XSS set_reset qb dp vss
    XLNQ hold_n q qb vss
    XOBN buffer_n therm qb vss
}
set readout_nmos_right {
    XKNN keep_in fn outn vss
    XKNF keep_foot kn w fn
    XDNN drive_n dn kn vss
    XSR set_reset q dn vss
    XLNB hold_n qb q vss
}
set readout_pmos_left {
    XKPX keep_top fp w vdd
    XKPP keep_top kp w vdd
    XDPP drive_p dp kp vdd
    XLPQ hold_p q qb vdd
    XOBP buffer_p therm qb vdd
}
set readout_pmos_right {
    XKNX keep_top fn w vdd
    XKNP keep_top kn w vdd
    XDNP drive_p dn kn vdd
    XLPB hold_p qb q vdd
}
set readout_labels {w therm}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# DRAWING PRIMITIVES
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Square via of side 0.2 (0.62 for TopVia1, 1.9 for TopVia2) with 0.1 of both metals around it,
# which meets the minimum metal area of a lone pad.
proc via {kind x y} {
    array set below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5 via6 m6}
    array set above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
    array set half {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.31 via6 0.95}
    array set margin {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.0 via6 0.0}
    array set top_margin {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.52 via6 0.05}
    set h $half($kind)
    set m $margin($kind)
    set t $top_margin($kind)
    rect $below($kind) [expr {$x-$h-$m}] [expr {$y-$h-$m}] [expr {$x+$h+$m}] [expr {$y+$h+$m}]
    rect $above($kind) [expr {$x-$h-$t}] [expr {$y-$h-$t}] [expr {$x+$h+$t}] [expr {$y+$h+$t}]
    rect $kind [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc stack {from to x y} {
    set layers {m1 m2 m3 m4 m5}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        via via[expr {$i+1}] $x $y
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y-$width/2}] $x2 [expr {$y+$width/2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x-$width/2}] $y1 [expr {$x+$width/2}] $y2
}

proc label_at {name layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# The generator names a cell by a short hash of its parameters, and two sizes can get one name, the
# second then redrawing the first one's cell. A spare parameter gives it another name.
array set generated {}
set high_nets {}
set centred_nets {outp outn outp_r outn_l evalk}  ;# evalk away from the rstb gate pads beside its drains

proc generate {type name args} {
    global generated
    for {set variant 0} {$variant < 20} {incr variant} {
        set extra [expr {$variant ? [list variant $variant] : {}}]
        set parameters [magic::gencell_defaults $type sg13g2 [dict create {*}$args {*}$extra]]
        set def ${type}_[magic::get_gencell_hash $parameters]
        if {![info exists generated($def)] || $generated($def) eq [list $type $args]} {
            set generated($def) [list $type $args]
            magic::gencell sg13g2::$type $name {*}$args {*}$extra
            return
        }
    }
    error "no free cell name for $type $args"
}

# TAPS
proc ptap_strip {x1 x2 y} {
    rect m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.45}]
    rect psd $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect psc [expr {$x1+0.07}] [expr {$y-0.08}] [expr {$x2-0.07}] [expr {$y+0.08}]
}

proc ntap_strip {x1 x2 y} {
    rect nwell [expr {$x1-0.31}] [expr {$y-0.5}] [expr {$x2+0.31}] [expr {$y+0.5}]
    rect m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.45}]
    rect nsd $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect nsc [expr {$x1+0.07}] [expr {$y-0.08}] [expr {$x2-0.07}] [expr {$y+0.08}]
}

# TRANSISTORS
# A device is the kit's generator cell with its gates joined on top, its drains brought up on Metal2
# to a bar above it and its sources down to a bar below it, and its gate taken left to a pad. The
# result records where each terminal can be reached on Metal2.
array set def_labels {}

proc def_geometry {def} {
    global def_labels
    if {[info exists def_labels($def)]} {
        return $def_labels($def)
    }
    set top [cellname list self]
    load $def
    select top cell
    set result [list bbox [box values]]
    foreach name {D D0 S S1 G} {
        box 999 999 999 999
        findlabel $name
        set values [box values]
        if {[lindex $values 0] != 999} {
            lappend result $name [lrange $values 0 1]
        }
    }
    load $top
    set def_labels($def) $result
    return $result
}

# tap: "vss" or "vdd" puts the source bar on a tap strip, "dummy" also ties drain and gate to it,
# anything else leaves the source free. Options: -flip 1 turns the device upside down, so its drains
# and gate face down, and y is then its top; -mirror 1 turns it left for right, with its gate pad on
# the right; -anchor right makes x its right edge, -anchor centre its middle.
proc mos {name type total_w l nf x y tap args} {
    set options [dict merge {-flip 0 -mirror 0 -anchor left} $args]
    set flip [dict get $options -flip]
    set mirror [dict get $options -mirror]
    set finger_w [expr {double($total_w) / $nf}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    generate $type $name w $finger_w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 full_metal 1
    select cell $name
    lassign [box values] ix1 iy1 ix2 iy2
    if {$flip} {
        upsidedown
        lassign [box values] ix1 iy1 ix2 iy2
        move s [snap [expr {$iy2 - $y}]]
    }
    if {$mirror} {
        sideways
    }
    if {[dict get $options -anchor] eq "right"} {
        lassign [box values] ix1 iy1 ix2 iy2
        move w [snap [expr {$ix2 - $x}]]
    } elseif {[dict get $options -anchor] eq "centre"} {
        lassign [box values] ix1 iy1 ix2 iy2
        set shift [snap [expr {($ix1 + $ix2) / 2.0 - $x}]]
        if {$shift > 0} {
            move w $shift
        } elseif {$shift < 0} {
            move e [expr {-$shift}]
        }
    }
    lassign [box values] ix1 iy1 ix2 iy2
    select clear
    set geometry [def_geometry [instance list celldef $name]]
    lassign [dict get $geometry bbox] dx1 dy1 dx2 dy2
    if {[dict exists $geometry D0]} {
        lassign [dict get $geometry D0] d0x d0y
        set pitch [expr {[lindex [dict get $geometry S1] 0] - $d0x}]
    } else {
        lassign [dict get $geometry D] d0x d0y
        set pitch [expr {[lindex [dict get $geometry S] 0] - $d0x}]
    }
    lassign [dict get $geometry G] gx gy

    # child to world
    set map_x [list apply {{mirror ix1 ix2 dx1 x} {
        expr {$mirror ? $ix2 + $dx1 - $x : $ix1 - $dx1 + $x}
    }} $mirror $ix1 $ix2 $dx1]
    set map_y [list apply {{flip iy1 iy2 dy1 y} {
        expr {$flip ? $iy2 + $dy1 - $y : $iy1 - $dy1 + $y}
    }} $flip $iy1 $iy2 $dy1]
    set ymid [{*}$map_y $d0y]
    set gy [{*}$map_y $gy]
    set gx [{*}$map_x $gx]
    set centre [expr {($ix1 + $ix2) / 2.0}]

    set drain_y [expr {$flip ? $iy1 - 0.7 : $iy2 + 0.7}]
    set source_y [expr {$flip ? $iy2 + 0.5 : $iy1 - 0.5}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [{*}$map_x [expr {$d0x + $k * $pitch}]]
        if {$finger_w < 0.6 && $nf == 1} {
            set outward [expr {$cx < $centre ? -1 : 1}]
            rect m1 [expr {$cx - 0.15 * $outward}] [expr {$ymid - 0.105}] [expr {$cx + 0.28 * $outward}] [expr {$ymid + 0.105}]
        }
        if {$k % 2 == 0} {
            vwire m2 $cx $ymid $drain_y 0.2
            lappend drains $cx
        } else {
            vwire m2 $cx $source_y $ymid 0.2
            lappend sources $cx
        }
    }
    set drains [lsort -real $drains]
    set sources [lsort -real $sources]
    set dx1 [expr {[lindex $drains 0] - 0.2}]
    set dx2 [expr {[lindex $drains end] + 0.2}]
    hwire m2 $drain_y $dx1 $dx2 0.4
    set sx1 [expr {[lindex $sources 0] - 0.2}]
    set sx2 [expr {[lindex $sources end] + 0.2}]

    set pad_x [expr {$mirror ? $ix2 + 0.6 : $ix1 - 0.6}]
    hwire m1 $gy $pad_x $gx 0.16
    via via1 $pad_x $gy

    if {$tap in {vss vdd dummy}} {
        set bar_y [expr {$source_y + 0.1}]
        if {$tap eq "dummy"} {
            # drain bar round the far side, gate pad straight down, all onto the source bar
            set far [expr {$mirror ? $ix1 - 0.45 : $ix2 + 0.45}]
            hwire m2 $drain_y [expr {min($dx1, $far - 0.1)}] [expr {max($dx2, $far + 0.1)}] 0.4
            vwire m2 $far $bar_y $drain_y 0.2
            vwire m2 $pad_x $bar_y $gy 0.4
            set sx1 [expr {min($sx1, $far - 0.1, $pad_x - 0.2)}]
            set sx2 [expr {max($sx2, $far + 0.1, $pad_x + 0.2)}]
        }
        hwire m2 $bar_y $sx1 $sx2 0.3
        foreach cx $sources {
            via via1 $cx $bar_y
        }
    } else {
        hwire m2 $source_y $sx1 $sx2 0.4
    }

    set side [expr {$mirror ? 1 : -1}]
    return [dict create name $name drain [list $dx1 $dx2 $drain_y] \
        source [list $sx1 $sx2 $source_y] gate [list $pad_x $pad_x $gy $side] \
        bbox [list $ix1 $iy1 $ix2 $iy2] tap_y [expr {$source_y - 0.1}]]
}

# ROUTING IN A CHANNEL
# Each net of a channel runs on one Metal3 track, which nets lying apart may share. Pins of the lower
# row rise to it on Metal4 and pins of the upper row come down on Metal2, so the two never meet. Pins
# that pass through the upper row (its free sources, its well taps, lines leaving the block) use
# Metal4 too; where one of them shares a spot with a lower pin of another net, the lower net takes
# the lower track. A cycle in that order is an error to be solved by placement. Spots of one row are
# 0.65 um apart.

# Clear of every spot within 0.65 um but one of the same net at exactly x.
proc spot_clear {x net spots} {
    foreach other $spots {
        lassign $other other_net other_x
        set distance [expr {abs($other_x - $x)}]
        if {$distance < 0.649 && !($other_net eq $net && $distance < 0.001)} {
            return 0
        }
    }
    return 1
}

# Spots are handed out over a whole row in the order of the right ends of the pins' ranges, each
# pin taking the leftmost spot it can, pins from beyond the lower row first. A pin takes the spot of a pin of its own net across the
# channel where it can reach it.
proc pin_range {pin} {
    lassign $pin x1 x2 y side
    # a resistor head keeps its spot on its own bar, as a line out to the side ends beside the head
    if {$side eq "inside"} {
        return [list $x1 $x2]
    }
    # a gate pad may only grow outward, away from its own drains
    if {$x1 == $x2} {
        switch -- $side {
            1 { return [list [expr {$x1 - 0.05}] [expr {$x1 + 0.25}]] }
            fixed { return [list $x1 $x1] }
            default { return [list [expr {$x1 - 0.25}] [expr {$x1 + 0.05}]] }
        }
    }
    return [list [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
}

# low_nets gives the rank of the nets whose tracks come first. Their pins through the far row keep clear
# of every pin of that row but those of nets ranked lower. high_nets does the same for the nets whose
# tracks come last: every pin through the far row keeps clear of their pins, but for those of a net
# ranked higher still.
proc pick_row {pins other {low_nets {}} {taken {}}} {
    global high_nets centred_nets
    set items {}
    foreach {net list} $pins {
        foreach pin $list {
            lassign [pin_range $pin] low high
            lappend items [list $high $low $net $pin]
        }
    }
    # in the lower row, pins from beyond the row have the narrowest choice, so they are served first
    set items [lsort -real -index 0 $items]
    set outside {}
    set inside {}
    foreach item $items {
        if {$other eq {} && [lindex $item 3 4] ni {"" 0}} {
            lappend outside $item
        } else {
            lappend inside $item
        }
    }
    set spots $taken
    foreach item [concat $outside $inside] {
        lassign $item high low net pin
        lassign $pin x1 x2 y side through
        set found ""
        # A latch output takes the free spot nearest the middle of its drain bar, away from the gate
        # pads on either side, as its line to the channel ran beside the other output's otherwise.
        if {$net in $centred_nets && $high - $low > 1.0 && $through in {"" 0}} {
            set middle [expr {($low + $high) / 2.0}]
            for {set x [snap $low]} {$x <= $high + 0.0001} {set x [snap [expr {$x + 0.05}]]} {
                if {[spot_clear $x $net $spots] && ($found eq "" || abs($x - $middle) < abs($found - $middle))} {
                    set found $x
                }
            }
            if {$found ne ""} {
                lappend spots [list $net $found $x1 $x2 $y 0]
                continue
            }
        }
        # such a pin takes the spot farthest from the narrow ranges (gate pads) of other nets in the row
        if {$item in $outside && $high > $low} {
            set best -1
            for {set x [snap $low]} {$x <= $high + 0.0001} {set x [snap [expr {$x + 0.05}]]} {
                if {![spot_clear $x $net $spots]} continue
                set margin 1e9
                foreach other_item $inside {
                    lassign $other_item other_high other_low other_net
                    if {$other_net eq $net || $other_high - $other_low > 1.0} continue
                    set distance [expr {$x < $other_low ? $other_low - $x : ($x > $other_high ? $x - $other_high : 0.0)}]
                    set margin [expr {min($margin, $distance)}]
                }
                if {$margin > $best} {
                    set best $margin
                    set found $x
                }
            }
            if {$found ne ""} {
                lappend spots [list $net $found $x1 $x2 $y $through]
                continue
            }
        }
        foreach spot $other {
            lassign $spot other_net other_x
            if {$other_net eq $net && $other_x >= $low && $other_x <= $high
                    && [spot_clear $other_x $net $spots]} {
                set found $other_x
                break
            }
        }
        # leftmost spot clear of its own row; one also clear of the other row is taken if it is
        # no farther right than 0.65 um, so that no later pin loses its place
        # a pin through the far row keeps clear of that row's pins of its own net unless it meets one
        # exactly; other nets there are kept apart by the track order
        set own ""
        foreach spot $spots {
            lassign $spot other_net other_x
            if {$own eq "" && $found eq "" && $other_net eq $net && $other_x >= $low && $other_x <= $high
                    && [spot_clear $other_x $net $spots]} {
                set own $other_x
            }
        }
        for {set x [snap $low]} {$own eq "" && $x <= $high + 0.0001} {set x [snap [expr {$x + 0.05}]]} {
            if {[spot_clear $x $net $spots] && ($through eq "" || $through == 0
                    || [spot_clear $x $net [lmap spot $other {
                        set other_net [lindex $spot 0]
                        set below_high [expr {[dict exists $high_nets $other_net] && !([dict exists $high_nets $net]
                                && [dict get $high_nets $net] > [dict get $high_nets $other_net])}]
                        if {$other_net ne $net && !$below_high && !([dict exists $low_nets $net] && !([dict exists $low_nets $other_net]
                                && [dict get $low_nets $other_net] < [dict get $low_nets $net]))} continue
                        set spot
                    }]])} {
                set own $x
            }
        }
        if {$found eq "" && $own ne ""} {
            set found $own
            for {set x $own} {$x <= min($high, $own + 0.65)} {set x [snap [expr {$x + 0.05}]]} {
                if {[spot_clear $x $net $spots] && ($other eq {} || [spot_clear $x $net $other])} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} {
            error "no free Metal4 spot for a pin of $net at $pin, row: [lsort -real -index 1 $spots]"
        }
        lappend spots [list $net $found $x1 $x2 $y [expr {$through eq "" ? 0 : $through}]]
    }
    return [lrange $spots [llength $taken] end]
}

# MIRRORED SPOTS
# In a mirrored block the right half picks its spots as the mirror image of the left, outward from the
# axis, so that a net and its mirror image get equal wiring.
proc mirror_pins {pins} {
    set result {}
    foreach {net list} $pins {
        foreach pin $list {
            set rest [lrange $pin 3 end]
            if {[llength $rest]} {
                lset rest 0 [expr {[lindex $rest 0] in {1 -1} ? -[lindex $rest 0] : [lindex $rest 0]}]
            }
            dict lappend result $net [concat [list [expr {-[lindex $pin 1]}] [expr {-[lindex $pin 0]}] \
                [lindex $pin 2]] $rest]
        }
    }
    return $result
}

proc mirror_spots {spots} {
    lmap spot $spots {
        lassign $spot net x x1 x2 y through
        list $net [expr {-$x}] [expr {-$x2}] [expr {-$x1}] $y $through
    }
}

# side -1: pins left of the axis and on it; side 1: pins right of it
proc half_pins {pins side} {
    set result {}
    foreach {net list} $pins {
        foreach pin $list {
            set centre [expr {[lindex $pin 0] + [lindex $pin 1]}]
            if {$side < 0 ? $centre <= 0.001 : $centre > 0.001} {
                dict lappend result $net $pin
            }
        }
    }
    return $result
}

proc pick_halves {pins other low_nets} {
    set left [pick_row [half_pins $pins -1] $other $low_nets]
    set near [lmap spot $left { expr {[lindex $spot 1] > -0.65 ? $spot : [continue]} }]
    set right [pick_row [mirror_pins [half_pins $pins 1]] [mirror_spots $other] $low_nets [mirror_spots $near]]
    return [concat $left [mirror_spots $right]]
}

# lower, upper: net -> pins ({x1 x2 y ?side? ?through?}) below and above the channel. through: 1 for
# Metal4 from a Metal2 bar, 2 for a bare Metal4 end beyond the block, 3 for Metal4 from a tap strip.
# pairs: nets that share one track, one left of the slice axis and its mirror image right of it.
# bottom: nets whose tracks come first, from the bottom up, whatever the order found; top: nets whose
# tracks come last. A name there with no pins leaves its track empty.
proc route_channel {lower upper track_y0 labels {pairs {}} {bottom {}} {top {}}} {
    global track_pitch track_y high_nets channel_tracks track_match

    # spots
    set low_nets {}
    foreach net $bottom {
        dict set low_nets $net [lsearch $bottom $net]
    }
    set high_nets {}
    foreach net $top {
        dict set high_nets $net [lsearch $top $net]
    }
    foreach {left right} $pairs {
        if {$left in $bottom} {
            dict set low_nets $right [lsearch $bottom $left]
        }
        if {$left in $top} {
            dict set high_nets $right [lsearch $top $left]
        }
    }
    if {$pairs eq {}} {
        set picked(lower) [pick_row $lower {}]
        set picked(upper) [pick_row $upper $picked(lower) $low_nets]
    } else {
        set picked(lower) [pick_halves $lower {} {}]
        set picked(upper) [pick_halves $upper $picked(lower) $low_nets]
    }
    set spots {}
    foreach side {lower upper} {
        foreach spot $picked($side) {
            lassign $spot net x x1 x2 y deep
            set layer [expr {$side eq "lower" || $deep ? "m4" : "m2"}]
            lappend spots [list $net $side $x $x1 $x2 $y $layer $deep]
        }
    }

    # track order
    set group {}
    foreach spot $spots {
        dict set group [lindex $spot 0] [lindex $spot 0]
    }
    foreach {left right} $pairs {
        dict set group $right $left
    }
    set nets {}
    foreach spot $spots {
        set net [dict get $group [lindex $spot 0]]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set below {}
    foreach a $spots {
        lassign $a net_a side_a xa
        if {$side_a ne "lower"} continue
        foreach b $spots {
            lassign $b net_b side_b xb - - - layer_b
            if {$side_b eq "upper" && $layer_b eq "m4" && $net_a ne $net_b && abs($xa - $xb) < 0.65} {
                dict lappend below [dict get $group $net_b] [dict get $group $net_a]
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set progress 0
        foreach net $nets {
            if {$net in $order} continue
            set ready 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {$other ni $order} { set ready 0 }
                }
            }
            if {$ready} {
                lappend order $net
                set progress 1
            }
        }
        if {!$progress} {
            error "channel tracks cannot be ordered: [dict get $below]"
        }
    }

    # Nets whose spans lie 0.8 um apart or more share a track, each net as low as the nets that must
    # pass under it allow. The forced nets keep tracks of their own.
    set span {}
    foreach spot $spots {
        lassign $spot net side x
        set key [dict get $group $net]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] low high
            set x [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set x [list $x $x]
        }
        dict set span $key $x
    }
    set level {}
    set count 0
    foreach net $bottom {
        dict set level $net $count
        incr count
    }
    set floor $count
    set used {}
    foreach net $order {
        if {$net in $bottom || $net in $top} continue
        set lowest $floor
        if {[dict exists $below $net]} {
            foreach other [dict get $below $net] {
                if {[dict exists $level $other]} {
                    set lowest [expr {max($lowest, [dict get $level $other] + 1)}]
                }
            }
        }
        lassign [dict get $span $net] low high
        for {set track $lowest} {1} {incr track} {
            set free 1
            if {[dict exists $used $track]} {
                foreach other [dict get $used $track] {
                    lassign $other a b
                    if {$low < $b + 0.8 && $high > $a - 0.8} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        dict set level $net $track
        dict lappend used $track [list $low $high]
        set count [expr {max($count, $track + 1)}]
    }
    foreach net $top {
        dict set level $net $count
        incr count
    }
    set channel_tracks $count
    dict for {net others} $below {
        foreach other $others {
            if {[dict get $level $other] >= [dict get $level $net]} {
                error "track of $other must lie below that of $net"
            }
        }
    }

    # draw
    set tracks {}
    set vias {}
    foreach spot $spots {
        lassign $spot net side x x1 x2 y layer deep
        set ty [expr {$track_y0 + [dict get $level [dict get $group $net]] * $track_pitch}]
        if {($x < $x1 || $x > $x2) && $deep != 3} {
            hwire m2 $y [expr {min($x, $x1) - 0.2}] [expr {max($x, $x2) + 0.2}] 0.4
        }
        if {$layer eq "m4"} {
            # 2: a bare line end beyond the block; 3: a tap strip, reached from Metal1
            switch -- $deep {
                2 {}
                3 { stack m1 m4 $x $y }
                default { stack m2 m4 $x $y }
            }
            set kind via3
        } else {
            set kind via2
        }
        vwire $layer $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] 0.3
        dict lappend tracks $net $x
        # pins of one net are either 0.65 um apart or on one spot, which needs one via
        if {![dict exists $vias $net,$kind] || $x ni [dict get $vias $net,$kind]} {
            via $kind $x $ty
            dict lappend vias $net,$kind $x
        }
    }
    foreach net [dict keys $tracks] {
        set ty [expr {$track_y0 + [dict get $level [dict get $group $net]] * $track_pitch}]
        set track_y($net) $ty
        set xs [lsort -real [dict get $tracks $net]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set a [lindex $xs [expr {$i - 1}]]
            set b [lindex $xs $i]
            if {$b - $a < 0.8} {
                hwire m3 $ty [expr {$a - 0.2}] [expr {$b + 0.2}] 0.4
            }
        }
        # A net in track_match runs its line as far as the other net does, so that the two gate lines
        # of an input pair are equally long although their pads lie apart.
        if {[info exists track_match($net)] && [dict exists $tracks $track_match($net)]} {
            set xs [lsort -real [concat $xs [dict get $tracks $track_match($net)]]]
        }
        hwire m3 $ty [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.3
        if {$net in $labels} {
            label_at $net m3 [lindex $xs 0] $ty
        }
    }
    return $spots
}

# TRIM BANK
# Capacitor cells are centred on their position. TopMetal1 must stay 0.6 um clear of every MIM edge
# (MIM.e), so a top plate is reached only from above, through TopVia2. A link joins the top plate of
# one unit to the bottom plate (Metal5) of the unit above: TopMetal2 up to a TopMetal1 pad in the
# gap, then TopVia1 down to a Metal5 tongue of the upper plate.
proc cap_unit {name unit cx cy} {
    set half [expr {($unit + 1.2) / 2.0}]
    box [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]] [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]]
    generate cap_cmim $name w $unit l $unit
}

proc cap_link {unit pitch cx cy {tongue 1}} {
    set plate [expr {($unit + 1.2) / 2.0}]
    # a small plate is covered by the TopVia2 pad rather than by its own TopMetal1
    set top_plate [expr {max($unit / 2.0 - 0.2, 0.95)}]
    set pad_y [expr {$cy + $top_plate + 1.64 + 0.95}]
    via via6 $cx $cy
    vwire m7 $cx [expr {$cy - 1.0}] [expr {$pad_y + 1.0}] 2.0
    via via6 $cx $pad_y
    via via5 $cx $pad_y
    if {$tongue} {
        rect m5 [expr {$cx - 0.31}] [expr {$pad_y - 0.31}] [expr {$cx + 0.31}] [expr {$cy + $pitch - $plate}]
    }
}

# Each bit is a column of trim_series units in series, the unit on the well at the top, under the well
# bus. A column of dummy units is placed on the inner edge. Bank A sits on wb and is drawn right of
# the slice axis (side 1), bank B on wa left of it (side -1), each beside its own well's devices.
# inner: distance from the axis to the inner edge of the dummy column.
proc bank_height {} {
    global trim_units trim_series trim_row_gap
    set largest [tcl::mathfunc::max {*}$trim_units]
    set plate [expr {($largest + 1.2) / 2.0}]
    return [expr {6.0 + $plate + ($trim_series - 1) * ($largest + $trim_row_gap) + max($plate + 2.0, 7.6)}]
}

proc trim_bank {bank side base_y inner} {
    global trim_units trim_series dummy_unit trim_gap_x trim_row_gap size
    set largest [tcl::mathfunc::max {*}$trim_units]
    set last [expr {$trim_series - 1}]
    set pitch [expr {$largest + $trim_row_gap}]
    set array_y [expr {$base_y + 6.0 + ($largest + 1.2) / 2.0}]
    # clear of the link above the top dummy unit (TM2.b)
    set top_y [expr {$array_y + $last * $pitch + max(($largest + 1.2) / 2.0 + 2.0, 7.6)}]
    set well [string map {a wb b wa} $bank]
    set edge $inner
    set columns {}
    foreach bit [concat dummy {0 1 2 3 4}] unit [concat $dummy_unit $trim_units] {
        set plate [expr {($unit + 1.2) / 2.0}]
        set cx [expr {$side * ($edge + $plate)}]
        set edge [expr {$edge + 2 * $plate + $trim_gap_x}]
        lappend columns $bit $unit $cx
        for {set row 0} {$row < $trim_series} {incr row} {
            cap_unit ${bank}${bit}c${row} $unit $cx [expr {$array_y + $row * $pitch}]
        }
    }
    set outer [expr {$edge - $trim_gap_x}]

    # series chains, well bus on TopMetal2
    set xs {}
    set bottoms {}
    foreach {bit unit cx} $columns {
        set plate [expr {($unit + 1.2) / 2.0}]
        if {$bit eq "dummy"} {
            # plates shorted, tied to vss
            for {set row 0} {$row < $trim_series} {incr row} {
                set cy [expr {$array_y + $row * $pitch}]
                if {$row < $last} {
                    cap_link $unit $pitch $cx $cy
                    rect m5 [expr {$cx - $plate}] [expr {$cy + $plate}] [expr {$cx + $plate}] [expr {$cy + $pitch - $plate}]
                } else {
                    cap_link $unit $pitch $cx $cy 0
                    rect m5 [expr {$cx - 0.31}] [expr {$cy + $plate}] [expr {$cx + 0.31}] [expr {$cy + $plate + 2.2}]
                }
            }
            set dummy [list $cx $plate]
            continue
        }
        for {set row 0} {$row < $last} {incr row} {
            cap_link $unit $pitch $cx [expr {$array_y + $row * $pitch}]
        }
        set cy [expr {$array_y + $last * $pitch}]
        via via6 $cx $cy
        vwire m7 $cx [expr {$cy - 1.0}] $top_y 2.0
        lappend xs $cx
        lappend bottoms $bit $cx $plate
    }

    # switches, one under each column
    set switch_y [expr {$base_y + 1.5}]
    set devices {}
    foreach {bit cx plate} $bottoms {
        lassign $size(switch$bit) w l nf
        dict set devices $bit [mos X${bank}${bit}S sg13_lv_nmos $w $l $nf [expr {$cx - 0.5}] $switch_y vss -mirror [expr {$side > 0}]]
    }
    set tap_y [dict get [dict get $devices 0] tap_y]

    # well bus
    set xs [lsort -real $xs]
    hwire m7 $top_y [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.0}] 2.0
    label_at $well m7 [lindex $xs 0] $top_y

    set x_left [expr {$side < 0 ? -$outer - 1.0 : $inner - 1.0}]
    set x_right [expr {$side < 0 ? -$inner + 1.0 : $outer + 1.0}]
    ptap_strip $x_left $x_right $tap_y
    label_at vss m1 [expr {($x_left + $x_right) / 2.0}] [expr {$tap_y + 0.15}]

    # bottom plates down to the switch drains on Metal4
    foreach {bit cx plate} $bottoms {
        set device [dict get $devices $bit]
        lassign [dict get $device drain] x1 x2 dy
        set dx [expr {($x1 + $x2) / 2.0}]
        set via_y [expr {$array_y - $plate - 0.5}]
        rect m5 [expr {min($cx, $dx) - 0.3}] $via_y [expr {max($cx, $dx) + 0.3}] [expr {$array_y - $plate}]
        via via4 $dx $via_y
        vwire m4 $dx $dy $via_y 0.3
        stack m2 m4 $dx $dy
        lassign [dict get $device gate] gx - gy
        label_at t${bank}${bit} m2 $gx $gy
    }

    # dummies to the tap strip
    lassign $dummy cx plate
    set dx [expr {$cx + 2.0 * $side}]
    rect m5 [expr {min($cx - $plate, $dx - 0.3)}] [expr {$array_y - $plate - 0.5}] \
        [expr {max($cx + $plate, $dx + 0.3)}] [expr {$array_y - $plate}]
    via via4 $dx [expr {$array_y - $plate - 0.3}]
    vwire m4 $dx $tap_y [expr {$array_y - $plate - 0.3}] 0.3
    stack m1 m4 $dx [expr {$tap_y + 0.15}]
    return [list [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.0}] $top_y]
}

# INTERFACE AND READOUT
# An NMOS row on a substrate tap strip, a routing channel, then an upside-down PMOS row under an n-well
# tap strip, each drawn outward from the slice axis.
# Pins that have no partner in the block are labelled where they are.
proc split_lone {lower upper labels} {
    set count {}
    foreach {net pins} [concat $lower $upper] {
        dict incr count $net [llength $pins]
    }
    set result {}
    foreach side [list $lower $upper] {
        set kept {}
        foreach {net pins} $side {
            if {[dict get $count $net] > 1} {
                dict set kept $net $pins
            } else {
                lassign [lindex $pins 0] px - py
                label_at $net m2 $px $py
            }
        }
        lappend result $kept
    }
    return $result
}

# ext: net -> pins beyond the block, reached through the PMOS row.
proc readout {y0 ext} {
    global readout_nmos_left readout_nmos_right readout_pmos_left readout_pmos_right readout_labels
    global track_pitch size readout_ntap_y readout_axis_gap readout_reach measured channel_tracks
    set nmos [concat \
        [axis_half $readout_nmos_left -1 sg13_lv_nmos [expr {$y0 + 1.0}] vss 0 $readout_axis_gap] \
        [axis_half $readout_nmos_right 1 sg13_lv_nmos [expr {$y0 + 1.0}] vss 0 $readout_axis_gap]]
    lassign [row_extent $nmos] x1 x2 top tap_y
    ptap_strip [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] $tap_y
    label_at vss m1 [expr {$x1 - 0.5}] [expr {$tap_y + 0.15}]
    set readout_reach [expr {max(-$x1, $x2) + 3.5}]  ;# past the n-well of its PMOS row
    set nmos_pins [collect_pins $nmos]

    set all [concat $readout_nmos_left $readout_nmos_right $readout_pmos_left $readout_pmos_right]
    set channel_y [expr {$top + 1.0}]
    set uses {}
    foreach {name key drain gate source} $all {
        foreach net [list $drain $gate $source] {
            dict incr uses $net
        }
    }
    foreach net [dict keys $ext] {
        dict incr uses $net
    }
    set tracks 0
    dict for {net count} $uses {
        if {$count > 1 && $net ni {vss vdd}} { incr tracks }
    }
    if {[info exists measured(readout)]} {
        set tracks $measured(readout)
    }

    # PMOS upside down above the channel, tap strip on top
    set pmos_y [pmos_row_y [concat $readout_pmos_left $readout_pmos_right] $channel_y $tracks]
    set pmos [concat \
        [axis_half $readout_pmos_left -1 sg13_lv_pmos $pmos_y vdd 1 $readout_axis_gap] \
        [axis_half $readout_pmos_right 1 sg13_lv_pmos $pmos_y vdd 1 $readout_axis_gap]]
    set ntap_y [dict get [lindex $pmos 0 3] tap_y]
    well_groups $pmos $ntap_y
    set first [lindex [lsort -real -index 0 [lmap entry $pmos {dict get [lindex $entry 3] bbox}]] 0]
    label_at vdd m1 [expr {[lindex $first 0] - 0.4}] [expr {$ntap_y + 0.15}]
    set readout_ntap_y $ntap_y

    set pmos_pins [collect_pins $pmos 1]
    foreach {net pins} $pmos_pins {
        foreach pin $pins {
            if {[lindex $pin 2] < $channel_y + ($tracks - 1) * $track_pitch + 0.8} {
                error "PMOS pin of $net at $pin reaches into the channel"
            }
        }
    }
    foreach {net pins} $ext {
        dict lappend pmos_pins $net {*}$pins
    }
    lassign [split_lone $nmos_pins $pmos_pins $readout_labels] lower upper
    set spots [route_channel $lower $upper $channel_y $readout_labels {outp outn}]
    set measured(readout) $channel_tracks
    return $spots
}


# CORE
# Preamplifier, well stage, latch, precharge, local eval and reset: an NMOS row, a channel and an
# upside-down PMOS row, each drawn outward from the slice axis. The two halves are mirror images out
# to the preamplifier pairs, and only the local logic at the ends differs. The latch NMOS run
# A B B A left of the axis and B A A B right of it, and each pair of the preamplifier is split in
# halves, ABBA between dummies, inside split tails. Each device of the well pair stays whole on its
# own well's side, with its drain switch between it and the reset NMOS, so no well line crosses the axis.
# The preamplifier equaliser is split in halves beside the header halves, each with its drain on the
# output of its own side. The local eval NOR and the gate logic of both equalisers sit at the right
# end with the local reset, so that rstb stays within that end (at the left end it ran the width of
# the core and carried 61 fF). The equaliser gates come first, nearest the axis, because eq must be
# low before evalk rises and its line runs from the drain equaliser on the axis.
set core_nmos_left {
    XMNA1 latch_n outp outn vss
    XMNB1 latch_n outn outp vss
    XMNB2 latch_n outn outp vss
    XMNA2 latch_n outp outn vss
    XDLa latch_dummy vss vss vss
    XRA clear outp rloc vss
    XCA drain_switch wa evalk da
    XWA well_pair da op sa
    XDWa well_dummy vss vss vss
    XWSa well_switch_half wts evalk vss
    XWTa well_tail_half wt wbias wts
    XPDP pulldown op pd vss
    XTIb tail_half si nbias vss
    XDI1 pair_dummy vss vss vss
    XIPb pair_half on vip si
    XINb pair_half op vin si
    XINa pair_half op vin si
    XIPa pair_half on vip si
    XDI2 pair_dummy vss vss vss
    XTIa tail_half si nbias vss
}
set core_nmos_right {
    XMNB3 latch_n outn outp vss
    XMNA3 latch_n outp outn vss
    XMNA4 latch_n outp outn vss
    XMNB4 latch_n outn outp vss
    XDLb latch_dummy vss vss vss
    XRB clear outn rloc vss
    XCB drain_switch wb evalk db
    XWB well_pair db on sb
    XDWb well_dummy vss vss vss
    XWSb well_switch_half wts evalk vss
    XWTb well_tail_half wt wbias wts
    XPDN pulldown on pd vss
    XTRb tail_half sr nbias vss
    XDR1 pair_dummy vss vss vss
    XRPb pair_half op refp sr
    XRNb pair_half on refn sr
    XRNa pair_half on refn sr
    XRPa pair_half op refp sr
    XDR2 pair_dummy vss vss vss
    XTRa tail_half sr nbias vss
    XQIN equal_inv_n eq eqb vss
    XQN1 equal_nand_n eqb evalb eqn
    XQN2 equal_nand_n eqn preb vss
    XEN1 eval_n evalk evalb vss
    XEN2 eval_n evalk rstb vss
    XRIN rst_inv_n rstb rst vss
    XRGN1 rloc_n rloc rstb rg
    XRGN2 rloc_n rg preb vss
    XPIN cancel_n prebn preb vss
}
set core_pmos_left {
    XPA precharge wa preb vdd
    XDA cancel wa prebn wa
    XMPA1 latch_p outp outn ps
    XMPA2 latch_p outp outn ps
    XMPA3 latch_p outp outn ps
    XMPA4 latch_p outp outn ps
    XHa header_half ps rloc vdd
    XEQa preamp_equal_half op eqb on
    XPH preamp_header pt pd vdd
}
set core_pmos_right {
    XPB precharge wb preb vdd
    XDB cancel wb prebn wb
    XMPB1 latch_p outn outp ps
    XMPB2 latch_p outn outp ps
    XMPB3 latch_p outn outp ps
    XMPB4 latch_p outn outp ps
    XHb header_half ps rloc vdd
    XEQb preamp_equal_half on eqb op
    XQIP equal_inv_p eq eqb vdd
    XQP1 equal_nand_p eqb evalb vdd
    XQP2 equal_nand_p eqb preb vdd
    XEP2 eval_p evalk rstb e1
    XEP1 eval_p e1 evalb vdd
    XRIP rst_inv_p rstb rst vdd
    XRGP1 rloc_p rloc rstb vdd
    XRGP2 rloc_p rloc preb vdd
    XPIP cancel_p prebn preb vdd
}
# the equaliser sits on the axis, its drain on the wa side and its source on the wb side
set core_pmos_axis {XPE equal wa preb wb}
# The drain equaliser sits on the axis under the lines down to the readout (outermost at 2 um). da and
# db rise one spot outside them and eq two spots further out, on both sides so that outp and outn see
# it alike.
set core_nmos_axis {XEQD drain_equal da eq db}
set drain_equal_spots {-2.65 -3.95}  ;# drain bar, gate line
# rppd under the rows: name, size, ends (inner first), side
set core_resistors {
    XLP load pt op -1
    XRSA degeneration sa wt -1
    XLN load pt on 1
    XRSB degeneration sb wt 1
}
array set floating_well {XMPA1 wa XMPA2 wa XMPA3 wa XMPA4 wa XMPB1 wb XMPB2 wb XMPB3 wb XMPB4 wb}
set core_labels {vip vin refp refn nbias wbias pd evalb rst preb}
set nmos_axis_gap 3.8           ;# keeps the slice axis free for the lines down to the readout
set pmos_axis_gap 3.0           ;# room for the equaliser on the axis
set readout_axis_gap 0.8
set well_gap 6.0                ;# n-wells of different nets 1.8 um apart (NW.b1), each 2.71 um beyond its devices

# evalk rises as rstb falls, and on tracks beside rstb and nbias it coupled 16 fF and 14 fF into
# them. It now runs low between two vss tracks, the bias lines above it, and rstb near the top between
# two more. The tails, da and pd follow the bias lines under a third vss track. An empty track is left
# either side of evalk, because next to the shields it carried 36 fF against vss over its 130 um, and
# one between da and pd.
set shield_nets {shield_1 shield_2 shield_3 shield_4 shield_5 shield_6 shield_7}
set quiet_order {shield_1 gap_under_evalk evalk gap_over_evalk shield_2 nbias wbias si da gap_over_da pd shield_3}
set rstb_order {shield_4 rstb shield_5}
# op and on must carry equal wiring, because the common-mode steps on them turn into a differential
# step through any difference. They run with pt between them and a vss track outside each. Every net
# whose lines rise beside their drain lines takes a track below op, so that it runs alongside op and on
# for the same length. pd ran beside on for 100 um and gave it 13 fF more than op. An empty track
# between each output and its vss track takes 8 fF off both, which the preamplifier needs to settle
# before evaluation.
set preamp_order {vin vip shield_7 gap_under_op op pt on gap_over_on shield_6}
array set track_match {vin vip refn refp}
# The equaliser lines and preb run the whole width, and as free nets they took the tracks beside op
# and on. They run under the rstb shields instead. eqb and eq have an empty track either side,
# because beside each other and beside preb, which falls as eqb must rise, they released the
# equalisers about 250 ps late on the extraction.
set equal_order {preb gap_under_eqb eqb gap_over_eqb eq}

# Places devices outward from the axis on one side; returns placed devices in placement order.
# Left and right ends of a row, its highest drain pin and its tap strip height.
proc row_extent {row} {
    set x1 1e9
    set x2 -1e9
    set top -1e9
    foreach entry $row {
        set device [lindex $entry 3]
        lassign [dict get $device bbox] ix1 iy1 ix2 iy2
        set x1 [expr {min($x1, $ix1)}]
        set x2 [expr {max($x2, $ix2)}]
        set top [expr {max($top, [lindex [dict get $device drain] 2])}]
        set tap_y [dict get $device tap_y]
    }
    list $x1 $x2 $top $tap_y
}

# The gate line of an upside-down PMOS row over a channel: its tallest finger clears the top track.
proc pmos_row_y {devices channel_y tracks} {
    global size track_pitch
    set tallest 0
    foreach {name key drain gate source} $devices {
        lassign $size($key) w l nf
        set tallest [expr {max($tallest, double($w) / $nf)}]
    }
    set channel_top [expr {$channel_y + ($tracks - 1) * $track_pitch}]
    expr {$channel_top + 1.2 + $tallest + 1.0}
}

proc axis_half {devices side type y tap flip gap} {
    global size device_gap floating_well well_gap
    set cursor [expr {$side * $gap}]
    set placed {}
    set previous_well ""
    foreach {name key drain gate source} $devices {
        lassign $size($key) w l nf
        set well [expr {[info exists floating_well($name)] ? $floating_well($name) : $tap}]
        set role [expr {$source eq "vss" && $drain eq "vss" ? "dummy" : ($source eq $tap && $well eq $tap ? $tap : "")}]
        set spacing $device_gap
        if {$previous_well ne "" && $well ne $previous_well} {
            set spacing [expr {$spacing + $well_gap}]
        }
        if {$role eq "dummy" || [lindex $placed end 1] eq "dummy"} {
            set spacing [expr {$spacing + 0.6}]
        }
        if {$placed ne {}} {
            set cursor [expr {$cursor + $side * $spacing}]
        }
        set device [mos $name $type $w $l $nf $cursor $y $role -flip $flip -mirror [expr {$side > 0}] \
            -anchor [expr {$side < 0 ? "right" : "left"}]]
        lassign [dict get $device bbox] ix1 iy1 ix2 iy2
        set cursor [expr {$side < 0 ? $ix1 : $ix2}]
        lappend placed [list $name $role $well $device $drain $gate $source]
        set previous_well $well
    }
    return $placed
}

# Free sources of the upper row sit on its far side, so they reach the channel on Metal4.
proc collect_pins {placed {through 0}} {
    set pins {}
    foreach entry $placed {
        lassign $entry name role well device drain gate source
        if {$role eq "dummy"} continue
        dict lappend pins $drain [dict get $device drain]
        dict lappend pins $gate [dict get $device gate]
        if {$role eq ""} {
            dict lappend pins $source [concat [dict get $device source] [list {} $through]]
        }
    }
    return $pins
}

# N-wells of the upper row, one for each run of devices on the same well net, each with its own tap
# strip and a pin on it. A well on wa or wb takes its pin at the inner end, next to the precharge
# devices, and the others at the outer end.
proc well_groups {placed tap_y} {
    set sorted [lsort -real -index 0 [lmap entry $placed {
        list [lindex [dict get [lindex $entry 3] bbox] 0] $entry
    }]]
    set groups {}
    foreach item $sorted {
        set entry [lindex $item 1]
        lassign [dict get [lindex $entry 3] bbox] ix1 iy1 ix2 iy2
        set well [lindex $entry 2]
        if {$groups ne {} && [lindex $groups end 0] eq $well} {
            lassign [lindex $groups end] - gx1 gy1 gx2
            lset groups end [list $well [expr {min($gx1, $ix1)}] [expr {min($gy1, $iy1)}] [expr {max($gx2, $ix2)}]]
        } else {
            lappend groups [list $well $ix1 $iy1 $ix2]
        }
    }
    set pins {}
    foreach group $groups {
        lassign $group well x1 y1 x2
        rect nwell [expr {$x1 - 2.71}] [expr {$y1 - 0.1}] [expr {$x2 + 2.71}] [expr {$tap_y + 0.5}]
        ntap_strip [expr {$x1 - 2.4}] [expr {$x2 + 2.4}] $tap_y
        set left [expr {$x2 < 0}]
        if {$well in {wa wb}} {
            set left [expr {!$left}]
        }
        set pin_a [expr {$left ? $x1 - 1.9 : $x2 + 0.8}]
        set pin_b [expr {$left ? $x1 - 0.8 : $x2 + 1.9}]
        dict lappend pins $well [list $pin_a $pin_b [expr {$tap_y + 0.15}] {} 3]
    }
    return $pins
}

# Resistors lie in a row under the core, outward from the slice axis, and rise to the channel on
# Metal4. Stacks inside the channel would land on the tracks of other nets. The generator puts a
# Metal2 pad on each head.
proc place_resistors {y} {
    global core_resistors resistor
    set cursor(-1) -4.6
    set cursor(1) 4.6
    set pins {}
    foreach {name key plus minus side} $core_resistors {
        lassign $resistor($key) w l
        box [snap $cursor($side)] [snap $y] [snap $cursor($side)] [snap $y]
        generate rppd $name w $w l $l guard 0 bar 0
        select cell $name
        clockwise 90
        lassign [box values] ix1 iy1 ix2 iy2
        if {$side < 0} {
            move w [snap [expr {$ix2 - $cursor($side)}]]
        } else {
            move e [snap [expr {$cursor($side) - $ix1}]]
        }
        lassign [box values] ix1 iy1 ix2 iy2
        select clear
        set cy [snap [expr {($iy1 + $iy2) / 2.0}]]
        # Each head has a Metal2 bar, 1.6 um beyond the body and up to 2 um along it, where the
        # channel picks its spot. A spot is kept 0.6 um from the head, as a via pad nearer to the
        # head's own Metal2 left a notch under M2.b.
        set reach [expr {min(2.0, max(0.0, 0.5 * ($ix2 - $ix1) - 1.2))}]
        foreach net [list $plus $minus] head [list [expr {$side < 0 ? $ix2 - 0.19 : $ix1 + 0.19}] \
                [expr {$side < 0 ? $ix1 + 0.19 : $ix2 - 0.19}]] {
            set inward [expr {$head < ($ix1 + $ix2) / 2.0 ? 1 : -1}]
            set bar_a [expr {$head - 1.6 * $inward}]
            set bar_b [expr {$head + $reach * $inward}]
            hwire m2 $cy [expr {min($bar_a, $bar_b)}] [expr {max($bar_a, $bar_b)}] 0.3
            if {$reach >= 1.1} {
                set range [list [expr {$head + 0.6 * $inward}] [expr {$bar_b - 0.5 * $inward}]]
            } else {
                set range [list [expr {$bar_a + 0.5 * $inward}] [expr {$head - 0.6 * $inward}]]
            }
            dict lappend pins $net [list [snap [tcl::mathfunc::min {*}$range]] [snap [tcl::mathfunc::max {*}$range]] $cy inside 1]
        }
        set cursor($side) [expr {($side < 0 ? $ix1 : $ix2) + $side * 3.6}]
    }
    return $pins
}

# drop_y: where the wells leave the core for their trim banks, straight down from the drain switches.
proc core {y0 ext drop_y} {
    global core_nmos_left core_nmos_right core_pmos_left core_pmos_right core_pmos_axis core_labels
    global core_nmos_axis drain_equal_spots
    global core_resistors track_pitch size nmos_axis_gap pmos_axis_gap measured channel_tracks
    global shield_nets quiet_order rstb_order equal_order preamp_order
    set nmos [concat [axis_half $core_nmos_left -1 sg13_lv_nmos [expr {$y0 + 1.0}] vss 0 $nmos_axis_gap] \
        [axis_half $core_nmos_right 1 sg13_lv_nmos [expr {$y0 + 1.0}] vss 0 $nmos_axis_gap]]
    lassign [row_extent $nmos] x1 x2 top tap_y
    set strip_end [expr {1.7 + 0.7 * ([llength $shield_nets] - 1)}]
    ptap_strip [expr {$x1 - $strip_end}] [expr {$x2 + $strip_end}] $tap_y
    label_at vss m1 [expr {$x1 - 0.5}] [expr {$tap_y + 0.15}]
    set nmos_pins [collect_pins $nmos]
    foreach {net pins} $ext {
        dict lappend nmos_pins $net {*}$pins
    }

    # drain equaliser on the axis, its bars drawn out to their spots
    lassign $core_nmos_axis name key drain gate source
    lassign $size($key) w l nf
    set device [mos $name sg13_lv_nmos $w $l $nf 0.0 [expr {$y0 + 1.0}] "" -anchor centre]
    lappend nmos [list $name "" vss $device $drain $gate $source]
    lassign $drain_equal_spots bar_x gate_x
    lassign [dict get $device drain] dx1 dx2 dy
    lassign [dict get $device source] sx1 sx2 sy
    lassign [dict get $device gate] gx - gy
    hwire m2 $dy [expr {$bar_x - 0.2}] $dx2 0.4
    hwire m2 $sy $sx1 [expr {-$bar_x + 0.2}] 0.4
    # da starts on Metal4 as low as db does from its source bar, so both lines run the same length
    vwire m4 $bar_x $sy $dy
    # the gate line runs on Metal3 midway between the drain and source bars
    set gate_y [expr {($dy + $sy) / 2.0}]
    via via2 $gx $gy
    vwire m3 $gx $gate_y $gy 0.4
    hwire m3 $gate_y [expr {$gate_x - 0.2}] [expr {-$gate_x + 0.2}] 0.3
    dict lappend nmos_pins $drain [list $bar_x $bar_x $dy fixed]
    dict lappend nmos_pins $source [list [expr {-$bar_x}] [expr {-$bar_x}] $sy fixed]
    foreach x [list $gate_x [expr {-$gate_x}]] {
        via via3 $x $gate_y
        dict lappend nmos_pins $gate [list $x $x $gate_y fixed 2]
    }

    # vss shields, rising from both ends of the tap strip
    set reach 1.2
    foreach net $shield_nets {
        foreach x [list [expr {$x1 - $reach}] [expr {$x2 + $reach}]] {
            dict lappend nmos_pins $net [list $x $x [expr {$tap_y + 0.15}] fixed 3]
        }
        set reach [expr {$reach + 0.7}]
    }

    foreach entry $nmos {
        lassign $entry name role well device drain
        if {$name in {XCA XCB}} {
            lassign [dict get $device drain] dx1 dx2
            dict lappend nmos_pins $drain [list [expr {$dx1 - 0.5}] [expr {$dx2 + 0.5}] $drop_y {} 2]
        }
    }

    set channel_y [expr {$top + 1.0}]
    set uses {}
    foreach {name key drain gate source} [concat $core_nmos_left $core_nmos_right $core_pmos_left $core_pmos_right \
            $core_pmos_axis $core_nmos_axis] {
        foreach net [list $drain $gate $source] {
            dict set uses $net 1
        }
    }
    set tracks [dict size $uses]
    if {[info exists measured(core)]} {
        set tracks $measured(core)
    }
    set pmos_y [pmos_row_y [concat $core_pmos_left $core_pmos_right] $channel_y $tracks]
    set pmos [concat [axis_half $core_pmos_left -1 sg13_lv_pmos $pmos_y vdd 1 $pmos_axis_gap] \
        [axis_half $core_pmos_right 1 sg13_lv_pmos $pmos_y vdd 1 $pmos_axis_gap]]
    lassign $core_pmos_axis name key drain gate source
    lassign $size($key) w l nf
    set device [mos $name sg13_lv_pmos $w $l $nf 0.0 $pmos_y "" -flip 1 -anchor centre]
    lappend pmos [list $name "" vdd $device $drain $gate $source]
    set ntap_y [dict get [lindex $pmos 0 3] tap_y]
    set pmos_pins [collect_pins $pmos 1]
    foreach {net pins} [well_groups $pmos $ntap_y] {
        dict lappend pmos_pins $net {*}$pins
    }
    foreach {net pins} [place_resistors [expr {$y0 - 2.5}]] {
        dict lappend nmos_pins $net {*}$pins
    }
    set first [lindex [lsort -real -index 0 [lmap entry $pmos {dict get [lindex $entry 3] bbox}]] 0]
    label_at vdd m1 [expr {[lindex $first 0] - 0.4}] [expr {$ntap_y + 0.15}]

    # The latch outputs take the bottom track and their mirror names a track near the top, each
    # beside an empty track, so that a drain line from one row does not run the height of the channel
    # beside a gate line of the other output. The wells take the top track, next to the PMOS row that
    # holds most of their pins, over an empty track and the vdd track.
    lassign [split_lone [mirror_names $nmos_pins] [mirror_names $pmos_pins] $core_labels] lower upper
    set spots [route_channel $lower $upper $channel_y $core_labels {wa wb da db outp outn outn_l outp_r vip refp vin refn si sr} \
        [concat {outp gap} $quiet_order $preamp_order] [concat $equal_order $rstb_order {gap_top outn_l vdd gap_wells wa}]]
    set measured(core) $channel_tracks
    return $spots
}

# WIRING OF THE WELLS AND LATCH OUTPUTS
# wa and outp keep left of the slice axis and wb and outn right of it, each on the same track as its
# mirror image. The wells have pins on their own side only. The latch outputs cross over at the latch
# gates, so a pin of outp on the right is wired as outp_r on its own track and joined to outp below
# the core, and likewise outn_l on the left. Their capacitance must stay equal, because a few fF of
# imbalance decides the latch. da and db share one track too, because on tracks of their own they met
# different neighbours and coupled unequally into the wells.
array set mirror_name {outp,1 outp_r outn,-1 outn_l}

proc mirror_names {pins} {
    global mirror_name
    set result {}
    foreach {net list} $pins {
        foreach pin $list {
            lassign $pin x1 x2
            set side [expr {$x1 + $x2 > 0 ? 1 : -1}]
            set name [expr {[info exists mirror_name($net,$side)] ? $mirror_name($net,$side) : $net}]
            dict lappend result $name $pin
        }
    }
    return $result
}

# Joins the Metal4 line at x_from to the one at x_to across the axis at height y: Metal5 on the near
# side and TopMetal1 on the far side, so that each of a mirrored pair of joins is drawn alike.
proc cross_axis {x_from x_to y} {
    via via4 $x_from $y
    hwire m5 $y $x_from 0.0 0.62
    via via5 0.0 $y
    hwire m6 $y 0.0 $x_to 1.66
    via via5 $x_to $y
    via via4 $x_to $y
}

# Finds the Metal4 spot that the channel chose for a pin beyond the block.
proc ext_spot {spots net y} {
    foreach spot $spots {
        lassign $spot spot_net side x x1 x2 spot_y
        if {$spot_net eq $net && abs($spot_y - $y) < 0.001} {
            return $x
        }
    }
    error "no spot for $net at $y"
}

# MAIN
# The first pass, in a scratch cell, finds how many tracks each channel needs, and the second draws
# the slice with exactly that many.
proc draw_slice {cell} {
    global readout_ntap_y readout_reach trim_gap
    load $cell -silent
    box 0 0 0 0

    # readout under the core
    set meet_y -3.0
    set readout_spots [readout -22.0 [list outp [list [list -4.3 -1.6 $meet_y {} 2]] \
        outn [list [list 1.6 4.3 $meet_y {} 2]]]]

    # vdd of the core comes down the axis onto a tab of the readout's tap strip
    set vdd_y [expr {$readout_ntap_y + 1.2}]
    rect m1 -0.3 [expr {$readout_ntap_y + 0.3}] 0.3 [expr {$vdd_y + 0.2}]

    # Axis lines: vdd, outp and outn 0.7 um either side of it, and their mirror names 2 um either
    # side. The two joins across the axis sit between the readout and the core, 3.4 um apart for
    # TopMetal1 (TM1.b).
    set join_y [expr {$meet_y + 1.0}]
    set core_y [expr {$join_y + 3.4 + 3.0}]

    # trim banks either side of the readout, their well buses just under the core
    set bus_y [expr {$core_y - 4.2}]
    set base_y [expr {$bus_y - [bank_height]}]
    set inner [expr {$readout_reach + $trim_gap}]
    set banks [dict create wa [trim_bank b -1 $base_y $inner] wb [trim_bank a 1 $base_y $inner]]

    set core_spots [core $core_y [list \
        vdd [list [list 0.0 0.0 $vdd_y fixed 3]] \
        outp [list [list -0.7 -0.7 $meet_y fixed 2]] outn [list [list 0.7 0.7 $meet_y fixed 2]] \
        outn_l [list [list -2.0 -2.0 $join_y fixed 2]] \
        outp_r [list [list 2.0 2.0 $join_y fixed 2]]] $bus_y]
    cross_axis -0.7 2.0 $join_y
    cross_axis 0.7 -2.0 [expr {$join_y + 3.4}]

    foreach net {outp outn} {
        set x_low [ext_spot $readout_spots $net $meet_y]
        set x_high [ext_spot $core_spots $net $meet_y]
        hwire m4 $meet_y [expr {min($x_low, $x_high) - 0.15}] [expr {max($x_low, $x_high) + 0.15}] 0.3
    }

    # wells down onto their bank buses
    foreach net {wa wb} {
        set x [ext_spot $core_spots $net $bus_y]
        lassign [dict get $banks $net] bus_x1 bus_x2
        if {$x < $bus_x1 || $x > $bus_x2} {
            error "$net leaves the core at $x, off its bank bus ($bus_x1 to $bus_x2)"
        }
        via via4 $x $bus_y
        via via5 $x $bus_y
        via via6 $x $bus_y
    }
}

array set measured {}
draw_slice mazrik_slice_trial
draw_slice mazrik_slice
set drawn {X.*}

file mkdir $out_dir
gds write $out_dir/mazrik_slice.gds
set handle [open $out_dir/drawn.txt w]
puts $handle [join $drawn "\n"]
close $handle
quit -noprompt
