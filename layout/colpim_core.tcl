# colpim core layout from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# drawing helpers, coordinates in um
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Magic writes an rsil's EXTBlock only the first time its cell goes to a
# GDS file, so every rsil also carries it as a mask hint, which each write
# keeps. The hint is the poly body grown by 0.18 um.
proc device {name generator x y args} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$args
    if {$generator eq "rsil"} {
        select cell $name
        set half_x [expr {[dict get $args w] / 2.0 + 0.18}]
        set half_y [expr {[dict get $args l] / 2.0 + 0.35 + 0.18}]
        cellname property [instance list celldef $name] MASKHINTS_EXTBLOCK \
            "[snap -$half_x] [snap -$half_y] [snap $half_x] [snap $half_y]"
    }
}

# A via stack from metal level "from" up to level "to", centred on (x, y).
# Every pad is 0.4 um square, which keeps the end caps and the 0.144 um2
# minimum metal area.
proc stack {x y from to {size 0.2}} {
    if {$from <= 4 && $to >= 4} {
        bus_tap $x $y
    }
    set half [expr {$size / 2.0}]
    set grown 0.2
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $grown}] [expr {$y - $grown}] [expr {$x + $grown}] [expr {$y + $grown}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hwire {level x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal$level [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {level x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal$level [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name level x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c metal$level
    port make
}

# Substrate or n-well tie ring: diffusion, contact stripes clear of the
# corners (to keep the generated cut arrays regular) and a metal1 ring.
proc tie_ring {kind x1 y1 x2 y2 {width 0.5}} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set inset [expr {($width - 0.2) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set clear [expr {$width + 0.4}]
    rect $contact [expr {$x1 + $clear}] [expr {$y1 + $inset}] [expr {$x2 - $clear}] [expr {$y1 + $width - $inset}]
    rect $contact [expr {$x1 + $clear}] [expr {$y2 - $width + $inset}] [expr {$x2 - $clear}] [expr {$y2 - $inset}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $clear}] [expr {$x1 + $width - $inset}] [expr {$y2 - $clear}]
    rect $contact [expr {$x2 - $width + $inset}] [expr {$y1 + $clear}] [expr {$x2 - $inset}] [expr {$y2 - $clear}]
}

# Start every cell empty: a .mag left by an earlier run would be loaded
# with its generated subcells missing.
proc begin {cell} {
    file delete $cell.mag
    load $cell
    cellname writeable $cell true
}

proc finish {cell} {
    draw_trimmed_buses
    select top cell
    save $cell
    gds write $cell.gds
}

# generated MOS with nf 1: drain strip on the left, source strip on the
# right, gate strips along the top and bottom edges; the PMOS cell carries
# its own n-well 0.31 beyond the diffusion
proc fet_size {type w l} {
    if {$type eq "pmos"} {
        return [list [expr {$l + 1.3}] [expr {$w + 0.74}] 0.46]
    }
    return [list [expr {$l + 0.68}] [expr {$w + 0.74}] 0.15]
}

# one terminal down or up to its bus: metal2 strip to metal3, metal3 to the metal4 bus
proc drop {x y bus_y} {
    stack $x $y 2 3
    vwire 3 $x $y $bus_y
    stack $x $bus_y 3 4
}

# short every terminal of a dummy on metal1
proc dummy_short {x y width height inset} {
    rect metal1 [expr {$x + $inset - 0.15}] [expr {$y + 0.045}] [expr {$x + $width - $inset + 0.15}] [expr {$y + $height - 0.045}]
}

# With bus_trim set, a bus is drawn when its cell is finished and only
# between its outermost vias, because full-width buses put a few hundred fF
# on the conveyors' high-impedance nodes.
set bus_trim 0
set trimmed_buses {}
proc bus_set {name nets first step x1 x2} {
    upvar $name buses
    set index 0
    foreach net $nets {
        set y [expr {$first + $step * $index}]
        dict set buses $net $y
        if {$::bus_trim} {
            lappend ::trimmed_buses [list [snap $y] $x1 $x2 {}]
        } else {
            hwire 4 $x1 $x2 $y 0.4
        }
        incr index
    }
}

proc bus_tap {x y} {
    set index 0
    foreach bus $::trimmed_buses {
        lassign $bus bus_y x1 x2 taps
        if {[snap $y] == $bus_y && $x >= $x1 - 0.01 && $x <= $x2 + 0.01} {
            lset ::trimmed_buses $index 3 [concat $taps $x]
        }
        incr index
    }
}

proc draw_trimmed_buses {} {
    foreach bus $::trimmed_buses {
        lassign $bus y x1 x2 taps
        if {[llength $taps] > 1} {
            hwire 4 [tcl::mathfunc::min {*}$taps] [tcl::mathfunc::max {*}$taps] $y 0.4
        }
    }
    set ::trimmed_buses {}
}

# ---------------------------------------------------------------- triode
# MG1 (a) and MG2 (b), each as two parallel halves, in a cross-quad with
# dummies (d) at the row ends. MG1's nets leave on the left towards FDCC A,
# MG2's on the right towards FDCC B.

set mg_w 4
set mg_l 8

begin colpim_triode

lassign [fet_size nmos $mg_w $mg_l] fet_width fet_height inset
set pitch_x [expr {$fet_width + 1.2}]
set pitch_y [expr {$fet_height + 1.5}]
set rows {{d a b d} {d b a d}}
set row_y [list $pitch_y 0]

set array_x2 [expr {4 * $pitch_x - 1.2}]
set array_y2 [expr {$pitch_y + $fet_height}]
set ring_x1 -1.5
set ring_y1 -1.5
set ring_x2 [expr {$array_x2 + 1.5}]
set ring_y2 [expr {$array_y2 + 1.5}]
tie_ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2

# Buses on metal4 above and below the ring, joined on metal5 at the sides.
# The bottom buses run with B's nets nearest the ring, so each wire of MG1
# has the same neighbours as its twin on MG2.
set nets {xap xan g1 xbp xbn g2}
set bottom_order {xbp xbn g2 xap xan g1}
set bus_x1 [expr {$ring_x1 - 4.0}]
set bus_x2 [expr {$ring_x2 + 4.0}]
set index 0
foreach net $nets {
    set top [expr {$ring_y2 + 1.2 + $index}]
    set bottom [expr {$ring_y1 - 1.2 - [lsearch $bottom_order $net]}]
    dict set bus_top $net $top
    dict set bus_bottom $net $bottom
    hwire 4 $bus_x1 $bus_x2 $top 0.4
    hwire 4 $bus_x1 $bus_x2 $bottom 0.4
    if {$index < 3} {
        set x [expr {$bus_x1 + 0.5 + $index}]
    } else {
        set x [expr {$bus_x2 - 0.5 - ($index - 3)}]
    }
    vwire 5 $x $bottom $top 0.4
    stack $x $top 4 5
    stack $x $bottom 4 5
    pin $net 5 $x [expr {($top + $bottom) / 2.0}]
    dict set triode_column $net $x
    incr index
}

# the top row drops up, the bottom row down
set terminals {a {xap xan g1} b {xbp xbn g2}}
foreach row {0 1} buses [list $bus_top $bus_bottom] {
    set y [lindex $row_y $row]
    set mid [expr {$y + $fet_height / 2.0}]
    if {$row == 0} {
        set gate_y [expr {$y + $fet_height - 0.15}]
    } else {
        set gate_y [expr {$y + 0.15}]
    }
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {$col * $pitch_x}]
        set kind [lindex $rows $row $col]
        device mg_${row}_$col sg13_lv_nmos $x $y w $mg_w l $mg_l nf 1
        if {$kind eq "d"} {
            dummy_short $x $y $fet_width $fet_height $inset
            if {$col == 0} {
                rect metal1 [expr {$ring_x1 + 0.2}] $y $x [expr {$y + $fet_height}]
            } else {
                rect metal1 [expr {$x + $fet_width}] $y [expr {$ring_x2 - 0.2}] [expr {$y + $fet_height}]
            }
            continue
        }
        lassign [dict get $terminals $kind] drain source gate
        drop [expr {$x + $inset}] $mid [dict get $buses $drain]
        drop [expr {$x + $fet_width - $inset}] $mid [dict get $buses $source]
        drop [expr {$x + $fet_width / 2.0}] $gate_y [dict get $buses $gate]
    }
}

pin vss 1 [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {$ring_y1 + 0.25}]
finish colpim_triode
set triode_axis [expr {($ring_x1 + $ring_x2) / 2.0}]
set triode_bottom $bus_bottom
set triode_ring_y1 $ring_y1

# ---------------------------------------------------------------- att_i
# One n-well with an n-tap ring holds two tail rows and the input row above
# them. The rsil block sits above the well on the same axis.

set tail_w 24
set tail_l 6
set tail_fingers 10
set in_w 10
set in_l 1
set in_fingers 4
set rs_l 3628
set rl_l 291
set res_w 0.5

begin colpim_att_i

set gap 0.6
lassign [fet_size pmos $tail_w $tail_l] tail_width tail_height inset
lassign [fet_size pmos $in_w $in_l] in_width in_height

# Tails in two rows, p and n fingers, m the bias unit, d dummies. Each row
# holds five of each, and the two rows swap p and n, so both centroids lie
# on the bias unit.
set lower_row {d p n n p p m n n p p n d}
set upper_row {d n p p n n d p p n n p d}
foreach kind {p n} {
    set found [llength [concat [lsearch -all $lower_row $kind] [lsearch -all $upper_row $kind]]]
    if {$found != $tail_fingers} {
        error "tail rows hold $found $kind fingers, not $tail_fingers"
    }
}
set tail_pitch [expr {$tail_width + $gap}]
set tails_x2 [expr {[llength $lower_row] * $tail_pitch - $gap}]
set centre [expr {$tails_x2 / 2.0}]

set in_row {d p n n p p n n p d}
if {[llength [lsearch -all $in_row p]] != $in_fingers} {
    error "input row does not hold $in_fingers fingers a side"
}
set in_pitch [expr {$in_width + $gap}]
set in_x1 [expr {$centre - ([llength $in_row] * $in_pitch - $gap) / 2.0}]

# rows and channel, from the bottom: lower row, n-tap stripe, tail buses,
# upper row, n-tap stripe, input row
set stripe_y [expr {$tail_height + 1.2}]
set index 0
foreach net {vdd ip srcp srcn} {
    dict set channel $net [expr {$stripe_y + 1.7 + $index}]
    incr index
}
set upper_y [expr {[dict get $channel srcn] + 1.2}]
set stripe2_y [expr {$upper_y + $tail_height + 0.75}]
set in_y [expr {$upper_y + $tail_height + 2.0}]

set ring_x1 -1.5
set ring_y1 -1.5
set ring_x2 [expr {$tails_x2 + 1.5}]
set ring_y2 [expr {$in_y + $in_height + 1.5}]
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
tie_ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2

# Two stripes across the well keep every tail within 20 um of an n-tap (LU.a).
foreach y [list $stripe_y $stripe2_y] {
    rect nsd $ring_x1 $y $ring_x2 [expr {$y + 0.5}]
    rect metal1 $ring_x1 $y $ring_x2 [expr {$y + 0.5}]
    rect nsc [expr {$ring_x1 + 0.9}] [expr {$y + 0.15}] [expr {$ring_x2 - 0.9}] [expr {$y + 0.35}]
}

# buses: tail nets below the well and in the channel, input and load nets above
set bus_x1 [expr {$ring_x1 - 4.0}]
set bus_x2 [expr {$ring_x2 + 4.0}]
set index 0
foreach net {vdd ip srcp srcn} {
    dict set low $net [expr {$ring_y1 - 1.2 - $index}]
    hwire 4 $bus_x1 $bus_x2 [dict get $low $net] 0.4
    hwire 4 $bus_x1 $bus_x2 [dict get $channel $net] 0.4
    incr index
}
set index 0
foreach net {srcp srcn outp outn inp inn} {
    dict set high $net [expr {$ring_y2 + 1.2 + $index}]
    hwire 4 $bus_x1 $bus_x2 [dict get $high $net] 0.4
    incr index
}

# bus joins on metal5 at the two ends
foreach {net x top} [list srcp [expr {$bus_x1 + 0.5}] high ip [expr {$bus_x1 + 1.5}] channel \
                          srcn [expr {$bus_x2 - 0.5}] high vdd [expr {$bus_x2 - 1.5}] channel] {
    set y1 [dict get $low $net]
    set y2 [dict get [set $top] $net]
    vwire 5 $x $y1 $y2 0.4
    stack $x $y1 4 5
    stack $x $y2 4 5
    if {$top eq "high"} {
        stack $x [dict get $channel $net] 4 5
    }
}

# well ring to the vdd bus at both ends
rect metal1 [expr {$ring_x1 - 2.15}] $ring_y1 [expr {$ring_x2 + 2.15}] [expr {$ring_y1 + 0.5}]
foreach x [list [expr {$ring_x1 - 2.0}] [expr {$ring_x2 + 2.0}]] {
    set y [dict get $low vdd]
    vwire 1 $x $y [expr {$ring_y1 + 0.25}]
    stack $x $y 1 4
}

# tail rows, each dropping to the buses below it
set tail_nets {p {srcp vdd ip} n {srcn vdd ip} m {ip vdd ip} d {vdd vdd vdd}}
foreach {row y buses} [list lower 0 $low upper $upper_y $channel] {
    set col 0
    set last [expr {[llength [set ${row}_row]] - 1}]
    foreach kind [set ${row}_row] {
        set x [expr {$col * $tail_pitch}]
        device ${row}_$col sg13_lv_pmos $x $y w $tail_w l $tail_l nf 1
        set mid [expr {$y + $tail_height / 2.0}]
        set y1 [expr {$y + 0.045}]
        set y2 [expr {$y + $tail_height - 0.045}]
        if {$kind ne "d"} {
            lassign [dict get $tail_nets $kind] drain source gate
            drop [expr {$x + $inset}] $mid [dict get $buses $drain]
            drop [expr {$x + $tail_width - $inset}] $mid [dict get $buses $source]
            drop [expr {$x + $tail_width / 2.0}] [expr {$y + 0.15}] [dict get $buses $gate]
        } elseif {$col == 0} {
            dummy_short $x $y $tail_width $tail_height $inset
            rect metal1 [expr {$ring_x1 + 0.2}] $y1 [expr {$x + $inset + 0.15}] $y2
        } elseif {$col == $last} {
            dummy_short $x $y $tail_width $tail_height $inset
            rect metal1 [expr {$x + $tail_width - $inset - 0.15}] $y1 [expr {$ring_x2 - 0.2}] $y2
        } else {
            dummy_short $x $y $tail_width $tail_height $inset
            drop [expr {$x + $inset}] $mid [dict get $buses vdd]
        }
        incr col
    }
}

# input row, dropping to the buses above the well
set in_nets {p {outn srcp inp} n {outp srcn inn}}
set col 0
foreach kind $in_row {
    set x [expr {$in_x1 + $col * $in_pitch}]
    device in_$col sg13_lv_pmos $x $in_y w $in_w l $in_l nf 1
    if {$kind eq "d"} {
        dummy_short $x $in_y $in_width $in_height $inset
        set y1 [expr {$in_y + 0.045}]
        set y2 [expr {$in_y + $in_height - 0.045}]
        if {$col == 0} {
            rect metal1 [expr {$ring_x1 + 0.2}] $y1 [expr {$x + $inset + 0.15}] $y2
        } else {
            rect metal1 [expr {$x + $in_width - $inset - 0.15}] $y1 [expr {$ring_x2 - 0.2}] $y2
        }
    } else {
        lassign [dict get $in_nets $kind] drain source gate
        set mid [expr {$in_y + $in_height / 2.0}]
        drop [expr {$x + $inset}] $mid [dict get $high $drain]
        drop [expr {$x + $in_width - $inset}] $mid [dict get $high $source]
        drop [expr {$x + $in_width / 2.0}] [expr {$in_y + $in_height - 0.15}] [dict get $high $gate]
    }
    incr col
}

# The segment count of a resistor is the multiple of "step" whose segment
# length lies on the 5 nm grid and closest to the target, so the total stays
# exactly the schematic's l.
proc split_length {total target step} {
    set grid [expr {round($total * 200.0)}]
    set best 0
    for {set count $step} {$count <= 4 * $total / $target} {incr count $step} {
        if {$grid % $count == 0} {
            if {$best == 0 || abs(double($total) / $count - $target) < abs(double($total) / $best - $target)} {
                set best $count
            }
        }
    }
    if {$best == 0} {
        error "rsil length $total does not split into segments on the grid"
    }
    return $best
}

# rsil block: straight segments in a row, RLp RLn RS RLn RLp, each RL in
# two series halves of an even number of segments, so that each half starts
# and ends at the bottom; metal1 straps chain the segments. RL and RS
# segments differ in length so that both keep the schematic's l exactly.
set target_l 45.0
set rl_segments [split_length $rl_l $target_l 4]
set rs_segments [split_length $rs_l $target_l 1]
set rl_seg [snap [expr {double($rl_l) / $rl_segments}]]
set rs_seg [snap [expr {double($rs_l) / $rs_segments}]]
set rl_half [expr {$rl_segments / 2}]
set count [expr {2 * $rl_segments + $rs_segments}]
set rs_first [expr {2 * $rl_half}]
set rs_final [expr {$rs_first + $rs_segments - 1}]
set res_pitch [expr {$res_w + 0.18}]
set res_x [expr {$centre - ($count * $res_pitch - 0.18) / 2.0}]
set res_y [expr {[dict get $high inn] + 4.0}]
set bottom_y [expr {$res_y + 0.15}]
set rl_top [expr {$res_y + $rl_seg + 0.7 - 0.15}]
set rs_top [expr {$res_y + $rs_seg + 0.7 - 0.15}]

for {set index 0} {$index < $count} {incr index} {
    if {$index >= $rs_first && $index <= $rs_final} {
        set seg_l $rs_seg
    } else {
        set seg_l $rl_seg
    }
    device seg_$index rsil [expr {$res_x + $index * $res_pitch}] $res_y w $res_w l $seg_l bar 0 guard 0
    dict set seg_heights $index [expr {$seg_l + 0.7}]
}

proc seg_x {index} {
    global res_x res_pitch
    return [expr {$res_x + $index * $res_pitch + 0.25}]
}

# The generated heads carry too little metal2 for the area rule.
proc head_pads {index} {
    global res_y seg_height
    set x [seg_x $index]
    foreach y [list [expr {$res_y + 0.15}] [expr {$res_y + $seg_height - 0.15}]] {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
proc join_heads {first y} {
    rect metal1 [expr {[seg_x $first] - 0.23}] [expr {$y - 0.105}] [expr {[seg_x [expr {$first + 1}]] + 0.23}] [expr {$y + 0.105}]
}

for {set index 0} {$index < $count} {incr index} {
    set seg_height [dict get $seg_heights $index]
    head_pads $index
}

# Drops from the block and from the input row share the buses above the
# well, so they must not share a column.
set in_left [expr {$in_x1 + $in_pitch - 1.0}]
set in_right [expr {$in_x1 + ([llength $in_row] - 1) * $in_pitch + 1.0}]
foreach index [list 0 $rl_half [expr {2 * $rl_half}] [expr {2 * $rl_half + $rs_segments - 1}]] {
    if {[seg_x $index] > $in_left && [seg_x $index] < $in_right} {
        error "rsil segment $index drops inside the input row"
    }
}

set rring_x1 [expr {$res_x - 2.0}]
set rring_x2 [expr {$res_x + $count * $res_pitch + 1.82}]
set rring_y1 [expr {$res_y - 2.5}]
set rring_y2 [expr {$res_y + max($rl_seg, $rs_seg) + 0.7 + 1.5}]
tie_ring p $rring_x1 $rring_y1 $rring_x2 $rring_y2

# segments from first on, joined alternately at the top and the bottom
# The two halves of each RL sit on either side of RS and meet under the block,
# RLp on metal5 and RLn on metal4.
proc join_load_halves {rl_half last} {
    global bottom_y
    set a [seg_x [expr {$rl_half - 1}]]
    set b [seg_x [expr {$last - $rl_half + 1}]]
    stack $a $bottom_y 2 5
    stack $b $bottom_y 2 5
    hwire 5 $a $b $bottom_y
    set a [seg_x [expr {2 * $rl_half - 1}]]
    set b [seg_x [expr {$last - 2 * $rl_half + 1}]]
    set y [expr {$bottom_y - 1.0}]
    stack $a $bottom_y 2 4
    stack $b $bottom_y 2 4
    vwire 4 $a $bottom_y $y
    vwire 4 $b $bottom_y $y
    hwire 4 $a $b $y
}

proc meander {first count} {
    global top_y bottom_y
    for {set k 0} {$k < $count - 1} {incr k} {
        if {$k % 2 == 0} {
            join_heads [expr {$first + $k}] $top_y
        } else {
            join_heads [expr {$first + $k}] $bottom_y
        }
    }
}

# each RL half starts and ends at the bottom
set last [expr {$count - 1}]
set top_y $rl_top
foreach first [list 0 $rl_half [expr {$count - 2 * $rl_half}] [expr {$count - $rl_half}]] {
    meander $first $rl_half
}
drop [seg_x 0] $bottom_y [dict get $high outp]
drop [seg_x $rl_half] $bottom_y [dict get $high outn]

join_load_halves $rl_half $last
foreach index [list $last [expr {$last - $rl_half}]] {
    vwire 1 [seg_x $index] $bottom_y [expr {$rring_y1 + 0.25}] 0.46
}

# RS meanders through its segments; an odd count ends at the top
set top_y $rs_top
meander $rs_first $rs_segments
drop [seg_x $rs_first] $bottom_y [dict get $high srcp]
if {$rs_segments % 2} {
    drop [seg_x $rs_final] $top_y [dict get $high srcn]
} else {
    drop [seg_x $rs_final] $bottom_y [dict get $high srcn]
}

# ports
set x [expr {$bus_x1 + 2.5}]
pin vdd 4 $x [dict get $low vdd]
pin ip 4 $x [dict get $low ip]
foreach net {outp outn inp inn} {
    pin $net 4 $x [dict get $high $net]
}
pin vss 1 [expr {($rring_x1 + $rring_x2) / 2.0}] [expr {$rring_y2 - 0.25}]
finish colpim_att_i
set atti_centre $centre
set atti_high $high
set atti_low $low
set atti_bus_x1 $bus_x1
set atti_rring_y2 $rring_y2

# ---------------------------------------------------------------- att_v
# An NMOS group in a p-tap ring (tails, input pair, CM amplifier and
# replica), the PMOS sources in an n-well above it, the rsil block to the
# right and the cap_cmim units along the bottom edge. Every row drops to
# metal4 buses beside it, and metal5 columns at both ends join the buses.

set bias_w 12
set bias_l 5
set tail_w 12
set tail_l 5
set tail_fingers 6
set in_w 1
set in_l 9
set in_fingers 3
set source_w 10
set source_l 6
set source_fingers 12
set cm_tail_w 24
set cm_tail_l 5
set cm_tail_fingers 4
set cm_pair_w 1
set cm_pair_l 48
set cm_casc_w 32
set cm_casc_l 0.5
set cm_casc_fingers 8
set cm_load_w 1
set cm_load_l 1.2
set replica_w 3.8
set replica_l 8
set sink_w 1
set sink_l 10
set rs_l 2260
set rl_l 1312
set res_w 0.5
set comp_cap_sizes {30 20}
set centre_cap_size 30
set centre_cap_count 2
set mirror_cap_size 30
set mirror_cap_count 2
set vxcm_cap_size 20

begin colpim_att_v_open

proc row_width {type sizes kinds gap} {
    set total [expr {-$gap}]
    foreach kind $kinds {
        lassign [dict get $sizes $kind] w l
        set total [expr {$total + [lindex [fet_size $type $w $l] 0] + $gap}]
    }
    return $total
}

# One row of nf 1 devices from x, each dropping to the buses below (down)
# or above (up). Dummies are shorted on metal1 and tied to the supply bus.
proc fet_row {prefix type x y gap kinds sizes nets buses supply side} {
    set col 0
    foreach kind $kinds {
        lassign [dict get $sizes $kind] w l
        lassign [fet_size $type $w $l] width height inset
        device ${prefix}_$col sg13_lv_$type $x $y w $w l $l nf 1
        set mid [expr {$y + $height / 2.0}]
        if {$side eq "down"} {
            set gate_y [expr {$y + 0.15}]
        } else {
            set gate_y [expr {$y + $height - 0.15}]
        }
        set terminals [dict get $nets $kind]
        if {$terminals eq "dummy"} {
            dummy_short $x $y $width $height $inset
            drop [expr {$x + $inset}] $mid [dict get $buses $supply]
        } else {
            lassign $terminals drain source gate
            drop [expr {$x + $inset}] $mid [dict get $buses $drain]
            drop [expr {$x + $width - $inset}] $mid [dict get $buses $source]
            drop [expr {$x + $width / 2.0}] $gate_y [dict get $buses $gate]
        }
        set x [expr {$x + $width + $gap}]
        incr col
    }
}

# A row like fet_row, but with the gates taken up to the "above" buses when
# those are given. Drain and source of an l 0.5 device lie too close to its
# gate contact for all three to drop the same way, so such a gate leaves
# from a pad beyond the device, and both of its gate contacts get metal2
# enough for the area rule. Below 1 um of width the drain and source pads
# move outwards, clear of the gate contacts.
proc split_row {prefix type x y gap kinds sizes nets below above supply} {
    foreach kind $kinds {
        lassign [dict get $sizes $kind] w l
        lassign [fet_size $type $w $l] width height inset
        device ${prefix}_[incr ::split_count] sg13_lv_$type $x $y w $w l $l nf 1
        set mid [expr {$y + $height / 2.0}]
        set gate_x [expr {$x + $width / 2.0}]
        if {$w < 1} {
            set shift 0.1
        } else {
            set shift 0
        }
        if {$l < 1} {
            rect metal2 [expr {$gate_x - 0.14}] [expr {$y - 0.35}] [expr {$gate_x + 0.14}] [expr {$y + 0.29}]
            rect metal2 [expr {$gate_x - 0.14}] [expr {$y + $height - 0.29}] [expr {$gate_x + 0.14}] [expr {$y + $height + 0.35}]
        }
        set terminals [dict get $nets $kind]
        if {$terminals eq "dummy"} {
            dummy_short $x $y $width $height $inset
            drop [expr {$x + $inset}] $mid [dict get $below $supply]
        } else {
            lassign $terminals drain source gate
            drop [expr {$x + $inset - $shift}] $mid [dict get $below $drain]
            drop [expr {$x + $width - $inset + $shift}] $mid [dict get $below $source]
            if {$above eq ""} {
                drop $gate_x [expr {$y + 0.15}] [dict get $below $gate]
            } else {
                rect metal2 [expr {$gate_x - 0.14}] [expr {$y + $height - 0.29}] [expr {$gate_x + 0.14}] [expr {$y + $height + 0.45}]
                drop $gate_x [expr {$y + $height + 0.45}] [dict get $above $gate]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
}

proc count_kind {kinds kind} {
    return [llength [lsearch -all $kinds $kind]]
}

proc centroid {kinds kind} {
    set sum 0
    foreach index [lsearch -all $kinds $kind] {
        incr sum $index
    }
    return [expr {double($sum) / [count_kind $kinds $kind]}]
}

set gap 0.6

# row patterns: tails with the bias unit m at the centre, the input pair
# around a centre dummy, the CM pair between dummies with its cascode
# fingers (x) beside it, then the CM tail fingers and the replica
set tail_row {d p n n p p n m n p p n n p d}
set in_row {d a b b d a a b d}
set pair_row {d s r d}
set casc_row {x x x x x x x x}
set rest_row {t t t t c k}
set misc_row [concat $pair_row $casc_row $rest_row]
set source_lower {d p n n p p n n p p n n p d}
set source_upper {d n p p n n p p n n p p n d}
set load_row {d l o d}

foreach {kinds kind count} [list $tail_row p $tail_fingers $tail_row n $tail_fingers $tail_row m 1 \
                                 $in_row a $in_fingers $in_row b $in_fingers \
                                 [concat $source_lower $source_upper] p $source_fingers \
                                 [concat $source_lower $source_upper] n $source_fingers \
                                 $misc_row t $cm_tail_fingers $misc_row x $cm_casc_fingers] {
    if {[count_kind $kinds $kind] != $count} {
        error "att_v row holds [count_kind $kinds $kind] $kind devices, not $count"
    }
}
foreach {kinds first second} [list $tail_row p n $tail_row p m $in_row a b $source_lower p n $source_upper p n] {
    if {[centroid $kinds $first] != [centroid $kinds $second]} {
        error "att_v row $kinds is not common centroid"
    }
}
if {$tail_w != $bias_w || $tail_l != $bias_l} {
    error "the bias unit no longer matches a tail finger"
}

set nmos_sizes [dict create d [list $tail_w $tail_l] p [list $tail_w $tail_l] n [list $tail_w $tail_l] \
                    m [list $bias_w $bias_l]]
set in_sizes [dict create d [list $in_w $in_l] a [list $in_w $in_l] b [list $in_w $in_l]]
set misc_sizes [dict create d [list $cm_pair_w $cm_pair_l] s [list $cm_pair_w $cm_pair_l] \
                    r [list $cm_pair_w $cm_pair_l] \
                    x [list [expr {double($cm_casc_w) / $cm_casc_fingers}] $cm_casc_l] \
                    t [list [expr {double($cm_tail_w) / $cm_tail_fingers}] $cm_tail_l] \
                    c [list $replica_w $replica_l] k [list $sink_w $sink_l]]
set source_sizes [dict create d [list $source_w $source_l] p [list $source_w $source_l] \
                      n [list $source_w $source_l]]
set load_sizes [dict create d [list $cm_load_w $cm_load_l] l [list $cm_load_w $cm_load_l] \
                    o [list $cm_load_w $cm_load_l]]

set tail_nets {p {srcp vss in} n {srcn vss in} m {in vss in} d dummy}
set in_nets {a {outn srcp inp} b {outp srcn inn} d dummy}
set misc_nets {s {cmd cmtail centre} r {cmfold cmtail vc} x {cmo cmfold vc} t {cmtail vss in}
               c {vdd vxcm centre} k {vxcm vss centre} d dummy}
set source_nets {p {outp vdd cmi} n {outn vdd cmi} d dummy}
set load_nets {l {cmd vdd cmd} o {cmo vdd cmd} d dummy}

# rows share one vertical axis
set tail_width [row_width nmos $nmos_sizes $tail_row $gap]
set axis [expr {$tail_width / 2.0}]
set in_width [row_width nmos $in_sizes $in_row $gap]
set misc_width [row_width nmos $misc_sizes $misc_row $gap]
set source_width [row_width pmos $source_sizes $source_lower $gap]
set load_width [row_width pmos $load_sizes $load_row $gap]
set tail_height [lindex [fet_size nmos $tail_w $tail_l] 1]
set in_height [lindex [fet_size nmos $in_w $in_l] 1]
set misc_height 0
foreach kind $misc_row {
    lassign [dict get $misc_sizes $kind] w l
    set misc_height [expr {max($misc_height, [lindex [fet_size nmos $w $l] 1])}]
}
set source_height [lindex [fet_size pmos $source_w $source_l] 1]

set nmos_x1 [expr {$axis - max($tail_width, $in_width, $misc_width) / 2.0}]
set nmos_x2 [expr {$axis + max($tail_width, $in_width, $misc_width) / 2.0}]
set source_x [expr {$axis - $source_width / 2.0}]
set load_x [expr {$source_x + $source_width + 1.2}]
set pmos_x1 $source_x
set pmos_x2 [expr {$load_x + $load_width}]

# Metal5 join columns. The outputs and vxcm leave at the top, the inputs,
# bias and the CM break pair at the bottom edge beside the caps.
set left_columns {outp vxcm srcp srcn vss centre in inp inn vc cmo cmi cmfold}
set right_columns {outn vdd cmd}
set top_exits {outp outn vxcm}
set bottom_exits {in inp inn vc cmo cmi}
set inner_x1 [expr {min($nmos_x1, $pmos_x1) - 1.5}]
set inner_x2 [expr {max($nmos_x2, $pmos_x2) + 1.5}]
set bus_x1 [expr {$inner_x1 - 1.0 - [llength $left_columns]}]
set bus_x2 [expr {$inner_x2 + 1.0 + [llength $right_columns]}]

# vertical plan from the tail row up
set ring_y1 -1.5
set stripe_y [expr {$tail_height + 1.2}]
set b1_nets {srcp srcn outp outn inp inn vss}
set b1_y [expr {$stripe_y + 1.7}]
set in_y [expr {$b1_y + [llength $b1_nets] - 1 + 1.2}]
set b2_nets {cmtail in vss cmd centre cmo cmfold vc vdd vxcm}
set b2_y [expr {$in_y + $in_height + 1.2}]
set misc_y [expr {$b2_y + [llength $b2_nets] - 1 + 1.2}]
set ring_y2 [expr {$misc_y + $misc_height + 1.5}]
set b3_nets {vc vdd cmi outp outn}
set b3_y [expr {$ring_y2 + 1.2}]
set well_y1 [expr {$b3_y + [llength $b3_nets] - 1 + 2.0}]
set lower_y [expr {$well_y1 + 1.5}]
set well_stripe_y [expr {$lower_y + $source_height + 0.75}]
set upper_y [expr {$lower_y + $source_height + 2.0}]
set well_y2 [expr {$upper_y + $source_height + 1.5}]
set b4_nets {vdd cmi outp outn cmd cmo}
set b4_y [expr {$well_y2 + 1.2}]
set b0_nets {srcp srcn in vss outp outn centre vxcm cmfold cmd vdd}

# NMOS ring and its stripe
set ring_x1 [expr {$nmos_x1 - 1.5}]
set ring_x2 [expr {$nmos_x2 + 1.5}]
tie_ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
rect psd $ring_x1 $stripe_y $ring_x2 [expr {$stripe_y + 0.5}]
rect metal1 $ring_x1 $stripe_y $ring_x2 [expr {$stripe_y + 0.5}]
rect psc [expr {$ring_x1 + 0.9}] [expr {$stripe_y + 0.15}] [expr {$ring_x2 - 0.9}] [expr {$stripe_y + 0.35}]

# PMOS well, ring and stripe
set well_x1 [expr {$pmos_x1 - 1.5}]
set well_x2 [expr {$pmos_x2 + 1.5}]
rect nwell [expr {$well_x1 - 0.4}] [expr {$well_y1 - 0.4}] [expr {$well_x2 + 0.4}] [expr {$well_y2 + 0.4}]
tie_ring n $well_x1 $well_y1 $well_x2 $well_y2
rect nsd $well_x1 $well_stripe_y $well_x2 [expr {$well_stripe_y + 0.5}]
rect metal1 $well_x1 $well_stripe_y $well_x2 [expr {$well_stripe_y + 0.5}]
rect nsc [expr {$well_x1 + 0.9}] [expr {$well_stripe_y + 0.15}] [expr {$well_x2 - 0.9}] [expr {$well_stripe_y + 0.35}]

# rsil block geometry, needed for the bottom bus length
set target_l 80.0
set rl_segments [split_length $rl_l $target_l 4]
set rs_segments [split_length $rs_l $target_l 1]
set rl_seg [snap [expr {double($rl_l) / $rl_segments}]]
set rs_seg [snap [expr {double($rs_l) / $rs_segments}]]
set rl_half [expr {$rl_segments / 2}]
set count [expr {2 * $rl_segments + $rs_segments}]
set res_pitch [expr {$res_w + 0.18}]
set res_x [expr {$bus_x2 + 3.0}]
set res_y [expr {$ring_y1 + 2.8}]
set rring_x1 [expr {$res_x - 2.0}]
set rring_x2 [expr {$res_x + $count * $res_pitch + 1.82}]
set b0_x2 [expr {$rring_x2 + 1.0}]

# buses
bus_set b0 $b0_nets [expr {$ring_y1 - 1.2}] -1.0 $bus_x1 $b0_x2
bus_set b1 $b1_nets $b1_y 1.0 $bus_x1 $bus_x2
bus_set b2 $b2_nets $b2_y 1.0 $bus_x1 $bus_x2
bus_set b3 $b3_nets $b3_y 1.0 $bus_x1 $bus_x2
bus_set b4 $b4_nets $b4_y 1.0 $bus_x1 $bus_x2

# NMOS rows
fet_row tail nmos [expr {$axis - $tail_width / 2.0}] 0 $gap $tail_row $nmos_sizes $tail_nets $b0 vss down
fet_row in nmos [expr {$axis - $in_width / 2.0}] $in_y $gap $in_row $in_sizes $in_nets $b1 vss down

# The cascode fingers (l 0.5) take their gates up to vc above the ring.
set split_count 0
set x [expr {$axis - $misc_width / 2.0}]
foreach {kinds above} [list $pair_row "" $casc_row $b3 $rest_row ""] {
    split_row misc nmos $x $misc_y $gap $kinds $misc_sizes $misc_nets $b2 $above vss
    set x [expr {$x + [row_width nmos $misc_sizes $kinds $gap] + $gap}]
}

# PMOS rows
fet_row lower pmos $source_x $lower_y $gap $source_lower $source_sizes $source_nets $b3 vdd down
fet_row upper pmos $source_x $upper_y $gap $source_upper $source_sizes $source_nets $b4 vdd up
fet_row load pmos $load_x $upper_y $gap $load_row $load_sizes $load_nets $b4 vdd up

# bus joins, down to the cap row's lower edge for the bottom exits
set cap_top [expr {[dict get $b0 [lindex $b0_nets end]] - 2.5}]
set edge_y [expr {$cap_top - max([tcl::mathfunc::max {*}$comp_cap_sizes], $centre_cap_size, $mirror_cap_size,
                                   $vxcm_cap_size) - 1.2}]
set exit_y [expr {[dict get $b4 [lindex $b4_nets end]] + 1.5}]
set index 0
foreach net $left_columns {
    set x [expr {$bus_x1 + 0.5 + $index}]
    dict set column_x $net $x
    incr index
}
set index 0
foreach net $right_columns {
    set x [expr {$bus_x2 - 0.5 - $index}]
    dict set column_x $net $x
    incr index
}
dict for {net x} $column_x {
    set ys {}
    foreach set_name {b0 b1 b2 b3 b4} {
        if {[dict exists [set $set_name] $net]} {
            lappend ys [dict get [set $set_name] $net]
        }
    }
    if {$net in $top_exits} {
        lappend ys $exit_y
    }
    if {$net in $bottom_exits} {
        lappend ys $edge_y
    }
    vwire 5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $ys {
        if {$y != $exit_y && $y != $edge_y} {
            stack $x $y 4 5
        }
    }
}

# rings to their supply buses
foreach x [list [expr {$ring_x1 + 0.25}] [expr {$ring_x2 - 0.25}]] {
    set y [dict get $b0 vss]
    vwire 1 $x $y [expr {$ring_y1 + 0.25}]
    stack $x $y 1 4
}
foreach x [list [expr {$well_x1 + 0.25}] [expr {$well_x2 - 0.25}]] {
    set y [dict get $b3 vdd]
    vwire 1 $x $y [expr {$well_y1 + 0.25}]
    stack $x $y 1 4
}

# rsil block: RLp RLn RS RLn RLp, RL halves of even length starting and
# ending at the bottom. The RL and RS segments differ in length so that
# both resistors keep the schematic's l exactly.
set bottom_y [expr {$res_y + 0.15}]
set rl_top [expr {$res_y + $rl_seg + 0.7 - 0.15}]
set rs_top [expr {$res_y + $rs_seg + 0.7 - 0.15}]
set rs_first [expr {2 * $rl_half}]
set rs_final [expr {$rs_first + $rs_segments - 1}]
for {set index 0} {$index < $count} {incr index} {
    if {$index >= $rs_first && $index <= $rs_final} {
        set seg_l $rs_seg
    } else {
        set seg_l $rl_seg
    }
    device vseg_$index rsil [expr {$res_x + $index * $res_pitch}] $res_y w $res_w l $seg_l bar 0 guard 0
    set seg_height [expr {$seg_l + 0.7}]
    head_pads $index
}
set rring_y1 [expr {$res_y - 2.5}]
set rring_y2 [expr {$res_y + max($rl_seg, $rs_seg) + 0.7 + 1.5}]
tie_ring p $rring_x1 $rring_y1 $rring_x2 $rring_y2
set y [dict get $b0 vss]
vwire 1 [expr {$rring_x2 - 0.25}] $y [expr {$rring_y1 + 0.25}]
stack [expr {$rring_x2 - 0.25}] $y 1 4

set last [expr {$count - 1}]
set top_y $rl_top
foreach first [list 0 $rl_half [expr {$count - 2 * $rl_half}] [expr {$count - $rl_half}]] {
    meander $first $rl_half
}
drop [seg_x 0] $bottom_y [dict get $b0 outp]
drop [seg_x $rl_half] $bottom_y [dict get $b0 outn]
drop [seg_x $last] $bottom_y [dict get $b0 centre]
drop [seg_x [expr {$last - $rl_half}]] $bottom_y [dict get $b0 centre]

join_load_halves $rl_half $last

set top_y $rs_top
meander $rs_first $rs_segments
drop [seg_x $rs_first] $bottom_y [dict get $b0 srcp]
if {$rs_segments % 2} {
    drop [seg_x $rs_final] $top_y [dict get $b0 srcn]
} else {
    drop [seg_x $rs_final] $bottom_y [dict get $b0 srcn]
}

# cap_cmim units along the bottom edge, tops aligned: vxcm, the centre
# caps, the compensation caps on cmfold and the mirror caps on cmd. Every
# unit with its top plate on centre must sit in one run, since a single
# TopMetal1 bar joins those plates.
set cap_gap 2.0
set caps [list [list vxcm $vxcm_cap_size vxcm vss]]
for {set index 0} {$index < $centre_cap_count} {incr index} {
    lappend caps [list centre$index $centre_cap_size centre vss]
}
set index 0
foreach size $comp_cap_sizes {
    lappend caps [list comp$index $size centre cmfold]
    incr index
}
for {set index 0} {$index < $mirror_cap_count} {incr index} {
    lappend caps [list mirror$index $mirror_cap_size cmd vdd]
}
set centre_run [lsearch -all -index 2 $caps centre]
if {[lindex $centre_run end] - [lindex $centre_run 0] + 1 != [llength $centre_run]} {
    error "att_v caps on centre do not sit in one run"
}
set x $inner_x1
set centre_plates {}
foreach cap $caps {
    lassign $cap name size top bottom
    set cell [expr {$size + 1.2}]
    set y [expr {$cap_top - $cell}]
    device cap_$name cap_cmim $x $y w $size l $size
    dict set cap_x $name $x

    # bottom plate tab up to its bus
    set tab_x [expr {$x + 2.0}]
    vwire 5 $tab_x [expr {$cap_top - 1.0}] [dict get $b0 $bottom] 0.6
    stack $tab_x [dict get $b0 $bottom] 4 5

    if {$top eq "centre"} {
        lappend centre_plates [list [expr {$x + 0.8}] [expr {$x + $cell - 0.8}] $y]
    } else {
        set riser_x [expr {$x + $cell / 2.0}]
        set riser_y [dict get $b0 $top]
        rect metal6 [expr {$riser_x - 1.0}] [expr {$cap_top - 3.0}] [expr {$riser_x + 1.0}] [expr {$riser_y + 1.0}]
        rect metal5 [expr {$riser_x - 0.6}] [expr {$riser_y - 0.6}] [expr {$riser_x + 0.6}] [expr {$riser_y + 0.6}]
        rect via5 [expr {$riser_x - 0.31}] [expr {$riser_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$riser_y + 0.31}]
        stack $riser_x $riser_y 4 5
    }
    set x [expr {$x + $cell + $cap_gap}]
}

# centre plates joined on TopMetal1, one riser to the centre bus
set first [lindex $centre_plates 0]
set final [lindex $centre_plates end]
rect metal6 [lindex $first 0] [expr {$cap_top - 14.0}] [lindex $final 1] [expr {$cap_top - 10.0}]
set riser_x [expr {([lindex $first 0] + [lindex $first 1]) / 2.0}]
set riser_y [dict get $b0 centre]
rect metal6 [expr {$riser_x - 1.0}] [expr {$cap_top - 3.0}] [expr {$riser_x + 1.0}] [expr {$riser_y + 1.0}]
rect metal5 [expr {$riser_x - 0.6}] [expr {$riser_y - 0.6}] [expr {$riser_x + 0.6}] [expr {$riser_y + 0.6}]
rect via5 [expr {$riser_x - 0.31}] [expr {$riser_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$riser_y + 0.31}]
stack $riser_x $riser_y 4 5

# ports
set x [expr {$inner_x1 - 0.5}]
pin vdd 4 $x [dict get $b3 vdd]
pin vss 4 $x [dict get $b0 vss]
foreach net $top_exits {
    pin $net 5 [dict get $column_x $net] [expr {$exit_y - 0.1}]
}
foreach net $bottom_exits {
    pin $net 5 [dict get $column_x $net] [expr {$edge_y + 0.1}]
}
finish colpim_att_v_open
set attv_column $column_x
set attv_exit_y $exit_y
set attv_edge_y $edge_y
set attv_axis $axis
set attv_b2 $b2
set attv_b4 $b4

# ---------------------------------------------------------------- fdcc
# One conveyor side is drawn once and placed twice as mirror images in
# colpim_fdcc_open, with the shared bias stacks in their own cell below.
# A side stacks, from the bottom: the NMOS group in a p-tap ring, the PMOS
# tails and output devices in the vdd well, then the Y pair and the X pair,
# each in a well of its own because its body is its tail node, and the
# Miller cap with its nulling resistor along the top edge. Rows drop to
# metal4 buses, joined by metal5 columns along the inner edge.

# NMOS mirror, cascode, class-AB sinks and floating pair
set mirror_w 12
set mirror_l 4
set mirror_fingers 3
set fold_w 16
set fold_l 2
set sink_w 6
set sink_l 20
set float_n_w 2
set float_n_l 1
set float_p_w 4
set float_p_l 1

# X-to-Z copies and their cascodes, two fingers each
set copy_n_w 6
set copy_n_l 1.5
set cas_n_w 8
set cas_n_l 0.5
set copy_p_w 5
set copy_p_l 1
set cas_p_w 10
set cas_p_l 0.5
set copy_fingers 2

# PMOS tails (ty, tx and the class-AB tops td, tg) and the input pairs
set top_w 4
set top_l 10
set tail_fingers 5
set class_fingers 4
set pair_w 9
set pair_l 4
set pair_fingers 4

# compensation
# The nulling resistor stays in eight long segments, taller than the cap:
# the extraction gives every segment's body a node that only capacitors
# reach, and with 16 or 32 segments the operating point at ff_cold fell
# back to source stepping, several times slower.
set rc_w 0.5
set rc_l 800
set rc_segments 8
set cc_size 30

proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

proc place {cell x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

set bus_trim 1
begin colpim_fdcc_side

# Row patterns, with dummies (d, e) at the ends of the matched groups. The
# class-AB sinks (s, t) sit side by side between the cascode and the
# floating NMOS instead, since two l 20 dummies would widen the side by
# 42 um. The tails ty (y) and tx (x) share two rows, so each row's
# columns balance across the pair.
set n1_row {d m g m g m g d}
set n2_row {c s t f}
set n3_row {d a b a b d e p q p q e}
set p1_row {d y x y x y d}
set p2_row {d x y x y x d}
set p3_row {d k g g k d}
set p4_row {d g k k g d}
set p5_row {d a b a b d e p q p q e f}
set y_row {d a b b a a b b a d}
set x_row {d a b b a a b b a d}

foreach {kinds kind count} [list $n1_row m $mirror_fingers $n1_row g $mirror_fingers \
                                 $n3_row a $copy_fingers $n3_row p $copy_fingers \
                                 $p5_row a $copy_fingers $p5_row p $copy_fingers \
                                 [concat $p1_row $p2_row] y $tail_fingers [concat $p1_row $p2_row] x $tail_fingers \
                                 [concat $p3_row $p4_row] k $class_fingers [concat $p3_row $p4_row] g $class_fingers \
                                 $y_row a $pair_fingers $x_row b $pair_fingers] {
    if {[count_kind $kinds $kind] != $count} {
        error "fdcc row holds [count_kind $kinds $kind] $kind devices, not $count"
    }
}
foreach {kinds first second} [list $y_row a b $x_row a b $p3_row k g $p4_row k g] {
    if {[centroid $kinds $first] != [centroid $kinds $second]} {
        error "fdcc row $kinds is not common centroid"
    }
}

set n1_sizes [dict create d [list $mirror_w $mirror_l] m [list $mirror_w $mirror_l] g [list $mirror_w $mirror_l]]
set n2_sizes [dict create c [list $fold_w $fold_l] s [list $sink_w $sink_l] t [list $sink_w $sink_l] \
                  f [list $float_n_w $float_n_l]]
set n3_sizes [dict create d [list $copy_n_w $copy_n_l] a [list $copy_n_w $copy_n_l] b [list $copy_n_w $copy_n_l] \
                  e [list $cas_n_w $cas_n_l] p [list $cas_n_w $cas_n_l] q [list $cas_n_w $cas_n_l]]
set top_sizes [dict create d [list $top_w $top_l] y [list $top_w $top_l] x [list $top_w $top_l] \
                   k [list $top_w $top_l] g [list $top_w $top_l]]
set p5_sizes [dict create d [list $copy_p_w $copy_p_l] a [list $copy_p_w $copy_p_l] b [list $copy_p_w $copy_p_l] \
                  e [list $cas_p_w $cas_p_l] p [list $cas_p_w $cas_p_l] q [list $cas_p_w $cas_p_l] \
                  f [list $float_p_w $float_p_l]]
set pair_sizes [dict create d [list $pair_w $pair_l] a [list $pair_w $pair_l] b [list $pair_w $pair_l]]

# drain, source, gate
set n1_nets {m {d vss d} g {go vss d} d dummy}
set n2_nets {c {gp go vcn} s {d vss vbn} t {gn vss vbn} f {gp gn vfn}}
set n3_nets {a {xnc vss gn} b {znc vss gn} p {x xnc vcxn} q {z znc vcxn} d dummy e dummy}
set p1_nets {y {ty vdd vbp} x {tx vdd vbp} d dummy}
set p3_nets {k {d vdd vbp} g {gp vdd vbp} d dummy}
set p5_nets {a {xpc vdd gp} b {zpc vdd gp} p {x xpc vcxp} q {z zpc vcxp} f {gn gp vfp} d dummy e dummy}
set y_nets {a {go ty ya} b {d ty yb} d dummy}
set x_nets {a {d tx s} b {go tx vxcm} d dummy}

set split_count 0
proc row_height {type sizes kinds} {
    set height 0
    foreach kind $kinds {
        lassign [dict get $sizes $kind] w l
        set height [expr {max($height, [lindex [fet_size $type $w $l] 1])}]
    }
    return $height
}

set gap 0.6
foreach {row type sizes} [list n1 nmos $n1_sizes n2 nmos $n2_sizes n3 nmos $n3_sizes \
                              p1 pmos $top_sizes p2 pmos $top_sizes p3 pmos $top_sizes p4 pmos $top_sizes \
                              p5 pmos $p5_sizes y pmos $pair_sizes x pmos $pair_sizes] {
    dict set row_w $row [row_width $type $sizes [set ${row}_row] $gap]
    dict set row_h $row [row_height $type $sizes [set ${row}_row]]
}
set widest 0
dict for {row w} $row_w {
    set widest [expr {max($widest, $w)}]
}
set axis [expr {$widest / 2.0}]
proc row_x {row} {
    global axis row_w
    return [expr {$axis - [dict get $row_w $row] / 2.0}]
}
proc bus_top {first nets} {
    return [expr {$first + [llength $nets] - 1}]
}

# vertical plan: NMOS group
set b0_nets {d vss go}
set b1_nets {gp go vcn d vbn vss gn vfn}
set b2_nets {xnc znc vss x z}
set b3_nets {gn vcxn}
set ring_y1 -1.5
set stripe1_y [expr {[dict get $row_h n1] + 1.2}]
set b1_y [expr {$stripe1_y + 1.7}]
set n2_y [expr {[bus_top $b1_y $b1_nets] + 1.2}]
set stripe2_y [expr {$n2_y + [dict get $row_h n2] + 1.2}]
set b2_y [expr {$stripe2_y + 1.7}]
set n3_y [expr {[bus_top $b2_y $b2_nets] + 1.2}]
set b3_y [expr {$n3_y + [dict get $row_h n3] + 1.2}]
set ring_y2 [expr {[bus_top $b3_y $b3_nets] + 1.5}]

# the vdd well, one stripe and bus set between rows
set b4_nets {ty tx vbp vdd}
set b5_nets {ty tx vbp vdd}
set b6_nets {d gp vbp vdd}
set b7_nets {d gp vbp vdd}
set b8_nets {xpc zpc vdd x z gn gp}
set b9_nets {gp vcxp vfp}
set b4_y [expr {$ring_y2 + 1.2}]
set well_y1 [expr {[bus_top $b4_y $b4_nets] + 2.0}]
set y [expr {$well_y1 + 1.5}]
set well_stripes {}
foreach {row next} {p1 b5 p2 b6 p3 b7 p4 b8} {
    dict set row_base $row $y
    set stripe [expr {$y + [dict get $row_h $row] + 1.2}]
    lappend well_stripes $stripe
    set ${next}_y [expr {$stripe + 1.7}]
    set y [expr {[bus_top [set ${next}_y] [set ${next}_nets]] + 1.2}]
}
dict set row_base p5 $y
set b9_y [expr {$y + [dict get $row_h p5] + 1.2}]
set well_y2 [expr {[bus_top $b9_y $b9_nets] + 1.5}]

# the Y and X wells
set b10_nets {go ty d ya yb}
set b11_nets {d vxcm go s tx}
set b12_nets {vss x xr gn}
set b10_y [expr {$well_y2 + 1.2}]
set ywell_y1 [expr {[bus_top $b10_y $b10_nets] + 2.0}]
dict set row_base y [expr {$ywell_y1 + 1.5}]
set ywell_y2 [expr {[dict get $row_base y] + [dict get $row_h y] + 1.5}]
set b11_y [expr {$ywell_y2 + 1.2}]
set xwell_y1 [expr {[bus_top $b11_y $b11_nets] + 2.0}]
dict set row_base x [expr {$xwell_y1 + 1.5}]
set xwell_y2 [expr {[dict get $row_base x] + [dict get $row_h x] + 1.5}]
set b12_y [expr {$xwell_y2 + 1.2}]
set cap_y [expr {[bus_top $b12_y $b12_nets] + 2.5}]

# rings and wells
set nmos_x1 [expr {$axis - max([dict get $row_w n1], [dict get $row_w n2], [dict get $row_w n3]) / 2.0 - 1.5}]
set nmos_x2 [expr {2 * $axis - $nmos_x1}]
set pmos_x1 -1.5
set pmos_x2 [expr {$widest + 1.5}]
set pair_x1 [expr {[row_x y] - 1.5}]
set pair_x2 [expr {2 * $axis - $pair_x1}]
tie_ring p $nmos_x1 $ring_y1 $nmos_x2 $ring_y2
foreach y [list $stripe1_y $stripe2_y] {
    rect psd $nmos_x1 $y $nmos_x2 [expr {$y + 0.5}]
    rect metal1 $nmos_x1 $y $nmos_x2 [expr {$y + 0.5}]
    rect psc [expr {$nmos_x1 + 0.9}] [expr {$y + 0.15}] [expr {$nmos_x2 - 0.9}] [expr {$y + 0.35}]
}
foreach {x1 y1 x2 y2 stripes} [list $pmos_x1 $well_y1 $pmos_x2 $well_y2 $well_stripes \
                                   $pair_x1 $ywell_y1 $pair_x2 $ywell_y2 {} \
                                   $pair_x1 $xwell_y1 $pair_x2 $xwell_y2 {}] {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    tie_ring n $x1 $y1 $x2 $y2
    foreach y $stripes {
        rect nsd $x1 $y $x2 [expr {$y + 0.5}]
        rect metal1 $x1 $y $x2 [expr {$y + 0.5}]
        rect nsc [expr {$x1 + 0.9}] [expr {$y + 0.15}] [expr {$x2 - 0.9}] [expr {$y + 0.35}]
    }
}

# buses, with the metal5 columns left of every ring
set side_exits {vdd vss ya yb s vxcm x z vbp vbn vcn vfp vfn vcxp vcxn}
set inner_x1 [expr {min($nmos_x1, $pmos_x1, $pair_x1)}]
foreach index {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    foreach net [set b${index}_nets] {
        dict incr net_sets $net
    }
}
# The mirror nodes d and go never run side by side, on a bus or in a
# column: their coupling cost the X common-mode loop about 3 degrees.
set inner_columns {go ty d tx gp gn}
set shared {}
dict for {net count} $net_sets {
    if {$count > 1 && $net ni $side_exits} {
        lappend shared $net
    }
}
if {[lsort $shared] ne [lsort $inner_columns]} {
    error "fdcc side columns are $shared, not $inner_columns"
}
set columns [concat $side_exits $inner_columns]
set bus_x1 [expr {$inner_x1 - 1.0 - [llength $columns]}]
set res_x [expr {$inner_x1 + $cc_size + 1.2 + 4.0}]
set res_pitch [expr {$rc_w + 0.18}]
set rring_x2 [expr {$res_x + $rc_segments * $res_pitch + 1.82}]
set bus_x2 [expr {max($pmos_x2, $nmos_x2, $pair_x2) + 1.0}]
foreach index {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    unset -nocomplain b$index
}
bus_set b0 $b0_nets [expr {$ring_y1 - 1.2}] -1.0 $bus_x1 $bus_x2
foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {
    bus_set b$index [set b${index}_nets] [set b${index}_y] 1.0 $bus_x1 $bus_x2
}

# rows
split_row n1 nmos [row_x n1] 0 $gap $n1_row $n1_sizes $n1_nets $b0 "" vss
split_row n2 nmos [row_x n2] $n2_y $gap $n2_row $n2_sizes $n2_nets $b1 "" vss
split_row n3 nmos [row_x n3] $n3_y $gap $n3_row $n3_sizes $n3_nets $b2 $b3 vss
foreach {row nets below} [list p1 $p1_nets $b4 p2 $p1_nets $b5 p3 $p3_nets $b6 p4 $p3_nets $b7] {
    split_row $row pmos [row_x $row] [dict get $row_base $row] $gap [set ${row}_row] $top_sizes $nets $below "" vdd
}
split_row p5 pmos [row_x p5] [dict get $row_base p5] $gap $p5_row $p5_sizes $p5_nets $b8 $b9 vdd
split_row y pmos [row_x y] [dict get $row_base y] $gap $y_row $pair_sizes $y_nets $b10 "" ty
split_row x pmos [row_x x] [dict get $row_base x] $gap $x_row $pair_sizes $x_nets $b11 "" tx

# ring ties: p-tap ring to vss, vdd well to vdd, pair wells to their tails
foreach {x1 x2 ring_y buses net} [list $nmos_x1 $nmos_x2 $ring_y1 $b0 vss \
                                      $pmos_x1 $pmos_x2 $well_y1 $b4 vdd \
                                      $pair_x1 $pair_x2 $ywell_y1 $b10 ty \
                                      $pair_x1 $pair_x2 $xwell_y1 $b11 tx] {
    foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
        set y [dict get $buses $net]
        vwire 1 $x $y [expr {$ring_y + 0.25}]
        stack $x $y 1 4
    }
}

# Miller cap at the top edge: the bottom plate (gn) by a metal5 tab, the
# top plate (xr) by a TopMetal1 riser
set cell [expr {$cc_size + 1.2}]
set x $inner_x1
device cc cap_cmim $x $cap_y w $cc_size l $cc_size
set tab_x [expr {$x + 2.0}]
vwire 5 $tab_x [expr {$cap_y + 1.0}] [dict get $b12 gn] 0.6
stack $tab_x [dict get $b12 gn] 4 5
set riser_x [expr {$x + $cell / 2.0}]
set riser_y [dict get $b12 xr]
rect metal6 [expr {$riser_x - 1.0}] [expr {$riser_y - 1.0}] [expr {$riser_x + 1.0}] [expr {$cap_y + 3.0}]
rect metal5 [expr {$riser_x - 0.6}] [expr {$riser_y - 0.6}] [expr {$riser_x + 0.6}] [expr {$riser_y + 0.6}]
rect via5 [expr {$riser_x - 0.31}] [expr {$riser_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$riser_y + 0.31}]
stack $riser_x $riser_y 4 5

# nulling resistor beside it, a meander from x to xr that starts and ends
# at the bottom
set seg_l [expr {double($rc_l) / $rc_segments}]
if {$rc_segments % 2 || [snap $seg_l] != $seg_l} {
    error "rsil length $rc_l does not split into $rc_segments segments"
}
set seg_height [expr {$seg_l + 0.7}]
set res_y [expr {$cap_y + 2.5}]
set bottom_y [expr {$res_y + 0.15}]
set top_y [expr {$res_y + $seg_height - 0.15}]
for {set index 0} {$index < $rc_segments} {incr index} {
    device rc_$index rsil [expr {$res_x + $index * $res_pitch}] $res_y w $rc_w l $seg_l bar 0 guard 0
    head_pads $index
}
meander 0 $rc_segments
drop [seg_x 0] $bottom_y [dict get $b12 x]
drop [seg_x [expr {$rc_segments - 1}]] $bottom_y [dict get $b12 xr]
set rring_x1 [expr {$res_x - 2.0}]
set rring_y1 [expr {$res_y - 2.5}]
tie_ring p $rring_x1 $rring_y1 $rring_x2 [expr {$res_y + $seg_height + 1.5}]
vwire 1 [expr {$rring_x2 - 0.25}] [dict get $b12 vss] [expr {$rring_y1 + 0.25}]
stack [expr {$rring_x2 - 0.25}] [dict get $b12 vss] 1 4

# columns, the exits down to the lower edge
set side_exit_y [expr {[dict get $b0 [lindex $b0_nets end]] - 1.5}]
set index 0
foreach net $columns {
    set x [expr {$bus_x1 + 0.5 + $index}]
    dict set side_column $net $x
    set ys {}
    foreach index2 {0 1 2 3 4 5 6 7 8 9 10 11 12} {
        if {[dict exists [set b$index2] $net]} {
            lappend ys [dict get [set b$index2] $net]
        }
    }
    foreach y $ys {
        stack $x $y 4 5
    }
    if {$net in $side_exits} {
        lappend ys $side_exit_y
    }
    vwire 5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    incr index
}
set side_bus_x1 $bus_x1
set side_column_count [llength $columns]
finish colpim_fdcc_side

# ---------------------------------------------------------------- fdcc bias
# The bias stacks: NMOS row in a p-tap ring, two PMOS rows in a well above,
# their columns on the left with the exits at the top.

set ref_p_w 4
set ref_p_l 10
set ref_p_fingers 4
set ref_n_w 2
set ref_n_l 4
set ref_n_fingers 2

begin colpim_fdcc_bias

set bn_row {d r r c h a b e f g d}
set bp1_row {d r r r r s c n d}
set bp2_row {d a b c d}
if {[count_kind $bp1_row r] != $ref_p_fingers || [count_kind $bn_row r] != $ref_n_fingers} {
    error "bias reference fingers do not add up"
}
set bn_sizes [dict create d [list $ref_n_w $ref_n_l] r [list $ref_n_w $ref_n_l] a {2 1} b {2.25 1.5} \
                  c {1.5 4} e {8 2} f {5 4} g {0.5 8} h {1 4}]
set bp1_sizes [dict create d [list $ref_p_w $ref_p_l] r [list $ref_p_w $ref_p_l] s {6 10} c {4 10} n {4 10}]
set bp2_sizes [dict create d {4 1} a {4 1} b {1.875 1} c {1 4}]
set bn_nets {r {in vss in} a {vfn sn1 vfn} b {sn1 vss sn1} c {vfp vss in} e {vcn cb vcn} f {cb vss cb}
             g {vcxn vss vcxn} h {vcxp vss in} d dummy}
set bp1_nets {r {ip vdd ip} s {vfn vdd ip} c {vcn vdd ip} n {vcxn vdd ip} d dummy}
set bp2_nets {a {vfp sp1 vfp} b {sp1 vdd sp1} c {vcxp vdd vcxp} d dummy}

set widths {}
foreach {type sizes row} [list nmos $bn_sizes $bn_row pmos $bp1_sizes $bp1_row pmos $bp2_sizes $bp2_row] {
    lappend widths [row_width $type $sizes $row $gap]
}
set bias_width [tcl::mathfunc::max {*}$widths]

set bb0_nets {in vss vfn sn1 vfp vcn cb vcxn vcxp}
set bb1_nets {ip vdd vfn vcn vcxn}
set bb2_nets {vfp sp1 vdd vcxp}
set ring_y1 -1.5
set ring_y2 [expr {[row_height nmos $bn_sizes $bn_row] + 1.5}]
set bb1_y [expr {$ring_y2 + 1.2}]
set well_y1 [expr {[bus_top $bb1_y $bb1_nets] + 2.0}]
set bp1_y [expr {$well_y1 + 1.5}]
set stripe_y [expr {$bp1_y + [row_height pmos $bp1_sizes $bp1_row] + 1.2}]
set bb2_y [expr {$stripe_y + 1.7}]
set bp2_y [expr {[bus_top $bb2_y $bb2_nets] + 1.2}]
set well_y2 [expr {$bp2_y + [row_height pmos $bp2_sizes $bp2_row] + 1.5}]

set bias_exits {ip in vcn vfp vfn vcxp vcxn vdd vss}
set bus_x1 [expr {-1.5 - 1.0 - [llength $bias_exits]}]
set bus_x2 [expr {$bias_width + 2.5}]
bus_set bb0 $bb0_nets [expr {$ring_y1 - 1.2}] -1.0 $bus_x1 $bus_x2
bus_set bb1 $bb1_nets $bb1_y 1.0 $bus_x1 $bus_x2
bus_set bb2 $bb2_nets $bb2_y 1.0 $bus_x1 $bus_x2

tie_ring p -1.5 $ring_y1 [expr {$bias_width + 1.5}] $ring_y2
rect nwell -1.9 [expr {$well_y1 - 0.4}] [expr {$bias_width + 1.9}] [expr {$well_y2 + 0.4}]
tie_ring n -1.5 $well_y1 [expr {$bias_width + 1.5}] $well_y2
rect nsd -1.5 $stripe_y [expr {$bias_width + 1.5}] [expr {$stripe_y + 0.5}]
rect metal1 -1.5 $stripe_y [expr {$bias_width + 1.5}] [expr {$stripe_y + 0.5}]
rect nsc -0.6 [expr {$stripe_y + 0.15}] [expr {$bias_width + 0.6}] [expr {$stripe_y + 0.35}]

split_row bn nmos 0 0 $gap $bn_row $bn_sizes $bn_nets $bb0 "" vss
split_row bp1 pmos 0 $bp1_y $gap $bp1_row $bp1_sizes $bp1_nets $bb1 "" vdd
split_row bp2 pmos 0 $bp2_y $gap $bp2_row $bp2_sizes $bp2_nets $bb2 "" vdd

foreach {ring_y buses net} [list $ring_y1 $bb0 vss $well_y1 $bb1 vdd] {
    foreach x [list -1.25 [expr {$bias_width + 1.25}]] {
        set y [dict get $buses $net]
        vwire 1 $x $y [expr {$ring_y + 0.25}]
        stack $x $y 1 4
    }
}

set bias_exit_y [expr {$well_y2 + 1.5}]
set index 0
foreach net $bias_exits {
    set x [expr {$bus_x1 + 0.5 + $index}]
    dict set bias_column $net $x
    set ys [list $bias_exit_y]
    foreach set_name {bb0 bb1 bb2} {
        if {[dict exists [set $set_name] $net]} {
            set y [dict get [set $set_name] $net]
            stack $x $y 4 5
            lappend ys $y
        }
    }
    vwire 5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    incr index
}
set bias_bus_x1 $bus_x1
set bias_bus_x2 $bus_x2
finish colpim_fdcc_bias

# ---------------------------------------------------------------- fdcc open
# Side P right of the axis, side N its mirror image on the left, columns
# inward; the bias cell below them, its columns clear of theirs. A channel
# of metal4 tracks between them joins the exits and runs to both edges.

lassign [cell_box colpim_fdcc_side] side_x1 side_y1 side_x2 side_y2

begin colpim_fdcc_open

set side_dx [expr {1.0 - $side_bus_x1}]
set bias_dx [expr {-($side_column_count + 5.0) - ($bias_bus_x1 + [llength $bias_exits])}]
place colpim_fdcc_bias $bias_dx 0

# zn and zp are the OTA's inputs, where coupling between them counts twice
# in its loop, so they get 3 um between tracks.
set tracks {vss ip in vcn vfp vfn vcxp vcxn vxcm y2 y1 sn sp xn xp zn zp vdd}
set track_gaps [dict create zp 2.0]
set track_y0 [expr {$bias_exit_y + 1.0}]
set track_y $track_y0
foreach net $tracks {
    if {[dict exists $track_gaps $net]} {
        set track_y [expr {$track_y + [dict get $track_gaps $net]}]
    }
    dict set track $net $track_y
    set track_y [expr {$track_y + 1.0}]
}
set side_dy [expr {$track_y - $side_exit_y}]
place colpim_fdcc_side $side_dx $side_dy
box [snap [expr {-$side_dx}]] [snap $side_dy] [snap [expr {-$side_dx}]] [snap $side_dy]
getcell colpim_fdcc_side h child 0 0 parent [snap [expr {-$side_dx}]] [snap $side_dy]

# Each track runs from its port end to its farthest exit, except the
# supplies, which the core taps at both ends.
set fdcc_x2 [expr {$side_dx + $side_x2 + 1.0}]
set fdcc_x1 [expr {-$fdcc_x2}]
foreach net $tracks {
    if {$net in {ip in}} {
        dict set reach $net [list $fdcc_x1]
    } else {
        dict set reach $net [list $fdcc_x2]
    }
}
dict set reach vss [list $fdcc_x1 $fdcc_x2]
dict set reach vdd [list $fdcc_x1 $fdcc_x2]

# side exits down to the tracks, each side on its own X, Z and sense nets
set side_p {ya y1 yb y2 x xp s sp z zp vbp ip vbn in}
set side_n {ya y2 yb y1 x xn s sn z zn vbp ip vbn in}
foreach {sign names} [list 1 $side_p -1 $side_n] {
    foreach net $side_exits {
        if {[dict exists $names $net]} {
            set target [dict get $names $net]
        } else {
            set target $net
        }
        set x [expr {$sign * ($side_dx + [dict get $side_column $net])}]
        set y [dict get $track $target]
        vwire 5 $x $y [expr {$side_dy + $side_exit_y}] 0.4
        stack $x $y 4 5
        dict lappend reach $target $x
    }
}

# bias exits up to the tracks
foreach net $bias_exits {
    set x [expr {$bias_dx + [dict get $bias_column $net]}]
    set y [dict get $track $net]
    vwire 5 $x $bias_exit_y $y 0.4
    stack $x $y 4 5
    dict lappend reach $net $x
}
dict for {net xs} $reach {
    hwire 4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $track $net] 0.4
}

# ports at the track ends: bias inputs on the left, the rest on the right
foreach net $tracks {
    if {$net in {ip in}} {
        pin $net 4 [expr {$fdcc_x1 + 0.3}] [dict get $track $net]
    } else {
        pin $net 4 [expr {$fdcc_x2 - 0.3}] [dict get $track $net]
    }
}
finish colpim_fdcc_open
set fdcc_track $track
set fdcc_cap_y1 [expr {$side_dy + $riser_y - 1.0}]
set fdcc_cap_y2 [expr {$side_dy + $cap_y + $cc_size + 1.2}]
lassign [cell_box colpim_fdcc_open] f_x1 f_y1 f_x2 f_y2

# ---------------------------------------------------------------- core
# colpim_core_open: the triode on the vertical axis x = 0, att_i above it,
# att_v below, FDCC A and B sites left and right as mirror images. Channel
# C1 between att_v and the triode carries g1/g2, vxcm and the X wires,
# channel C2 between the triode and att_i carries y1/y2, and channel C3
# along the top carries zp/zn.

# A port with its own pad, since a label on a subcell's paint alone would
# stay unattached in the parent.
proc port_pad {name level x y} {
    if {$level == 6} {
        set half 1.0
    } else {
        set half 0.2
    }
    rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c metal$level
    port make
}

# TopMetal1 strap down to a bus or ring on metal "from"
proc strap_tap {x y from} {
    stack $x $y $from 5
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

lassign [cell_box colpim_att_v_open] v_x1 v_y1 v_x2 v_y2
lassign [cell_box colpim_triode] t_x1 t_y1 t_x2 t_y2
lassign [cell_box colpim_att_i] i_x1 i_y1 i_x2 i_y2

begin colpim_core_open

# att_v with its outp and outn columns either side of the axis, so the g1
# and g2 wires are mirror images
set v_dx [expr {-([dict get $attv_column outp] + [dict get $attv_column outn]) / 2.0}]
set v_dy [expr {-$v_y1}]
place colpim_att_v_open $v_dx $v_dy
set attv_top [expr {$v_y2 + $v_dy}]
proc attv_x {net} {
    global attv_column v_dx
    return [expr {[dict get $attv_column $net] + $v_dx}]
}

# channel C1 levels
set c1_y0 [expr {$attv_top + 1.5}]
foreach {name level} {g 0 vxcm 1 xp 2 sp 3 xn 4 sn 5} {
    dict set c1 $name [expr {$c1_y0 + $level}]
}
set c1_top [expr {$c1_y0 + 5 + 1.5}]

set t_dx [expr {-$triode_axis}]
set t_dy [expr {$c1_top + 1.0 - $t_y1}]
place colpim_triode $t_dx $t_dy
set triode_top [expr {$t_y2 + $t_dy}]

# channel C2 levels
set c2_y0 [expr {$triode_top + 1.5}]
set c2 [dict create y2 $c2_y0 y2_jog [expr {$c2_y0 + 1}] y1 [expr {$c2_y0 + 2}] y1_jog [expr {$c2_y0 + 3}]]
set c2_top [expr {$c2_y0 + 3 + 1.5}]

set i_dx [expr {-$atti_centre}]
set i_dy [expr {$c2_top + 0.5 - $i_y1}]
place colpim_att_i $i_dx $i_dy
set atti_top [expr {$i_y2 + $i_dy}]

# FDCC sites, each as wide as att_i or the FDCC with its pin lane, and as
# tall as the column beside it or the FDCC
set site_gap 10.0
set fdcc_lane 10.0
set site_inner [expr {max(-($i_x1 + $i_dx), $i_x2 + $i_dx) + $site_gap}]
set site_outer [expr {$site_inner + max($i_x2 - $i_x1, $fdcc_lane + $f_x2 - $f_x1 + 2.0)}]
set site_y1 $c1_top
set core_x1 [expr {-$site_outer}]
set core_x2 $site_outer

# Supply straps of the frame that cross the sites. The FDCC sits as low as
# it can with its own straps clear of these and no strap over its caps.
set frame_straps [list \
    vss [expr {[dict get $attv_b2 vss] + $v_dy}] \
    vdd [expr {[dict get $attv_b4 vdd] + $v_dy}] \
    vss [expr {$triode_ring_y1 + 0.25 + $t_dy}] \
    vdd [expr {[dict get $atti_low vdd] + $i_dy}] \
    vss [expr {$atti_rring_y2 - 0.25 + $i_dy}]]
set strap_w 3.0
set strap_space [expr {$strap_w + 2.0}]
set fdcc_dy [expr {$site_y1 + 1.5 - $f_y1}]
while 1 {
    set clear 1
    foreach {net y} $frame_straps {
        foreach own {vss vdd} {
            if {abs($y - $fdcc_dy - [dict get $fdcc_track $own]) < $strap_space} {
                set clear 0
            }
        }
        if {$y + $strap_space / 2.0 > $fdcc_dy + $fdcc_cap_y1 && $y - $strap_space / 2.0 < $fdcc_dy + $fdcc_cap_y2} {
            set clear 0
        }
    }
    if {$clear} {
        break
    }
    set fdcc_dy [expr {$fdcc_dy + 0.5}]
    if {$fdcc_dy > $atti_top} {
        error "no FDCC height keeps the supply straps clear"
    }
}
set site_y2 [expr {max($atti_top, $fdcc_dy + $f_y2 + 1.5)}]

# channel C3 along the top
set c3 [dict create zp [expr {$site_y2 + 1.5}] zn [expr {$site_y2 + 4.5}]]
set core_y2 [expr {$site_y2 + 6.0}]

# g1 and g2, att_v outputs to the triode gates
foreach {net port sign} {g1 outp -1 g2 outn 1} {
    set x [attv_x $port]
    set y [dict get $c1 g]
    set gate_x [expr {[dict get $triode_column $net] + $t_dx}]
    vwire 5 $x [expr {$attv_exit_y + $v_dy}] $y 0.4
    stack $x $y 4 5
    hwire 4 $x $gate_x $y 0.4
    stack $gate_x $y 4 5
    vwire 5 $gate_x $y [expr {[dict get $triode_bottom $net] + $t_dy}] 0.4
}

# vxcm from att_v along C1 to under both sites
set vxcm_x [expr {$site_inner + 7.0}]
set x [attv_x vxcm]
set y [dict get $c1 vxcm]
vwire 5 $x [expr {$attv_exit_y + $v_dy}] $y 0.4
stack $x $y 4 5
hwire 4 [expr {min(-$vxcm_x, $x)}] [expr {max($vxcm_x, $x)}] $y 0.4

# X wires from the triode along C1 to the break pins at the side edges,
# and the sense wires from the edges back to under each site
foreach {net level sign} {xap xp -1 xan xn -1 xbp xp 1 xbn xn 1} {
    set x [expr {[dict get $triode_column $net] + $t_dx}]
    set y [dict get $c1 $level]
    vwire 5 $x $y [expr {[dict get $triode_bottom $net] + $t_dy}] 0.4
    stack $x $y 4 5
    hwire 4 $x [expr {$sign * ($site_outer - 0.2)}] $y 0.4
}
foreach {level stub sign} {sp 4.0 -1 sn 5.0 -1 sp 4.0 1 sn 5.0 1} {
    set y [dict get $c1 $level]
    hwire 4 [expr {$sign * ($site_outer - 0.2)}] [expr {$sign * ($site_inner + $stub)}] $y 0.4
}

# y1 and y2 down the axis. Each trunk jogs onto the axis before its track,
# so both sites see the same length from att_i.
foreach {net port side} {y1 outp -0.8 y2 outn 0.8} {
    set top [expr {[dict get $atti_high $port] + $i_dy}]
    set jog [dict get $c2 ${net}_jog]
    set track [dict get $c2 $net]
    stack $side $top 4 5
    vwire 5 $side $top $jog 0.4
    stack $side $jog 4 5
    hwire 4 $side 0 $jog 0.4
    stack 0 $jog 4 5
    vwire 5 0 $jog $track 0.4
    stack 0 $track 4 5
    hwire 4 [expr {-$site_inner + 0.2}] [expr {$site_inner - 0.2}] $track 0.4
}

# zp and zn along the top, each joining one side of A to the other side of B
foreach net {zp zn} {
    hwire 4 [expr {-$site_inner - 6.0}] [expr {$site_inner + 6.0}] [dict get $c3 $net] 0.4
}

# att_i ports up to the top edge
foreach {port offset set_name} {inp 2.5 atti_high inn 3.5 atti_high ip 4.5 atti_low} {
    set x [expr {$atti_bus_x1 + $offset + $i_dx}]
    set y [expr {[dict get [set $set_name] $port] + $i_dy}]
    stack $x $y 4 5
    vwire 5 $x $y [expr {$core_y2 - 0.2}] 0.4
}
foreach {net x} {zp -1.5 zn 1.5} {
    set y [dict get $c3 $net]
    stack $x $y 4 5
    vwire 5 $x $y [expr {$core_y2 - 0.2}] 0.4
}

# FDCC site pins and the FDCCs
# Stubs from the frame's tracks end on each site's edge, B mirroring A.
proc track_y {net} {
    global fdcc_track fdcc_dy
    return [expr {[dict get $fdcc_track $net] + $fdcc_dy}]
}

set site_pins {}
foreach {site sign} {a -1 b 1} {
    set inner [expr {$sign * $site_inner}]
    foreach {pin level offset} {xp xp 2.0 xn xn 3.0 sp sp 4.0 sn sn 5.0 vxcm vxcm 7.0} {
        set x [expr {$sign * ($site_inner + $offset)}]
        set y [dict get $c1 $level]
        stack $x $y 4 5
        vwire 5 $x $y $site_y1 0.4
        dict set site_pins $site $pin [list $x $site_y1 metal5]
    }
    dict set site_pins $site y1 [list $inner [dict get $c2 y1] metal4]
    dict set site_pins $site y2 [list $inner [dict get $c2 y2] metal4]

    # B's Z outputs cross onto A's
    if {$site eq "a"} {
        set z_nets {zp zn}
    } else {
        set z_nets {zn zp}
    }
    foreach pin {zp zn} net $z_nets offset {2.0 5.0} {
        set x [expr {$sign * ($site_inner + $offset)}]
        set y [dict get $c3 $net]
        stack $x $y 4 5
        vwire 5 $x $y $site_y2 0.4
        dict set site_pins $site $pin [list $x $site_y2 metal5]
    }

    # the FDCC, A as drawn and B mirrored, outputs on the inner edge
    set inner [expr {$sign * ($site_inner + $fdcc_lane)}]
    if {$site eq "a"} {
        place colpim_fdcc_open [expr {$inner - $f_x2}] $fdcc_dy
        set outer [expr {$inner - ($f_x2 - $f_x1)}]
    } else {
        box [snap [expr {$inner + $f_x2}]] [snap $fdcc_dy] [snap [expr {$inner + $f_x2}]] [snap $fdcc_dy]
        getcell colpim_fdcc_open h child 0 0 parent [snap [expr {$inner + $f_x2}]] [snap $fdcc_dy]
        set outer [expr {$inner + ($f_x2 - $f_x1)}]
    }

    # X, sense and vxcm up from their site pins, Z down from theirs
    foreach pin {xp xn sp sn vxcm zp zn} {
        lassign [dict get $site_pins $site $pin] x y
        set track [track_y $pin]
        hwire 4 $inner $x $track 0.4
        stack $x $track 4 5
        vwire 5 $x $y $track 0.4
    }

    # y1 and y2 from the ends of their C2 tracks
    foreach pin {y1 y2} offset {1.3 0.5} {
        set x [expr {$sign * ($site_inner + $offset)}]
        set y [dict get $c2 $pin]
        set track [track_y $pin]
        hwire 4 [expr {$sign * ($site_inner - 0.2)}] $x $y 0.4
        stack $x $y 4 5
        vwire 5 $x $y $track 0.4
        stack $x $track 4 5
        hwire 4 $inner $x $track 0.4
    }

    # bias inputs to the outer edge
    set edge [expr {$sign * $site_outer}]
    foreach pin {ip in} {
        set y [track_y $pin]
        hwire 4 $outer [expr {$edge - $sign * 0.2}] $y 0.4
        dict set site_pins $site $pin [list [expr {$edge - $sign * 2.0}] $y metal4]
    }
    dict set fdcc_taps $site [list [expr {$outer - $sign * 6.0}] [expr {$inner + $sign * 2.0}]]
}
puts "SITE a [snap $core_x1] [snap $site_y1] [snap [expr {-$site_inner}]] [snap $site_y2]"
puts "SITE b [snap $site_inner] [snap $site_y1] [snap $core_x2] [snap $site_y2]"
dict for {site pins} $site_pins {
    dict for {pin where} $pins {
        puts "SITEPIN $site $pin [snap [lindex $where 0]] [snap [lindex $where 1]] [lindex $where 2]"
    }
}

# VDD and VSS straps on TopMetal1, a comb from each side edge
set bar 3.0
set vss_x [expr {$core_x1 + $bar / 2.0}]
set vdd_x [expr {$core_x2 - $bar / 2.0}]
set attv_axis_x [expr {$attv_axis + $v_dx}]
set straps [list \
    vss [expr {[dict get $attv_b2 vss] + $v_dy}] 4 [list [expr {$attv_axis_x - 30}] $attv_axis_x [expr {$attv_axis_x + 30}]] \
    vdd [expr {[dict get $attv_b4 vdd] + $v_dy}] 4 [list [expr {$attv_axis_x - 30}] $attv_axis_x [expr {$attv_axis_x + 30}]] \
    vss [expr {$triode_ring_y1 + 0.25 + $t_dy}] 1 [list 0] \
    vdd [expr {[dict get $atti_low vdd] + $i_dy}] 4 [list -30 20 35] \
    vss [expr {$atti_rring_y2 - 0.25 + $i_dy}] 1 [list 0] \
    vss [track_y vss] 4 [concat {*}[dict values $fdcc_taps]] \
    vdd [track_y vdd] 4 [concat {*}[dict values $fdcc_taps]]]
set strap_ys {}
foreach {net y from taps} $straps {
    if {$net eq "vss"} {
        rect metal6 $core_x1 [expr {$y - $strap_w / 2.0}] [expr {$core_x2 - $bar - 2.0}] [expr {$y + $strap_w / 2.0}]
    } else {
        rect metal6 [expr {$core_x1 + $bar + 2.0}] [expr {$y - $strap_w / 2.0}] $core_x2 [expr {$y + $strap_w / 2.0}]
    }
    foreach x $taps {
        strap_tap $x $y $from
    }
    lappend strap_ys $y
}
set strap_y1 [expr {[tcl::mathfunc::min {*}$strap_ys] - $strap_w / 2.0}]
set strap_y2 [expr {[tcl::mathfunc::max {*}$strap_ys] + $strap_w / 2.0}]
rect metal6 $core_x1 $strap_y1 [expr {$core_x1 + $bar}] $strap_y2
rect metal6 [expr {$core_x2 - $bar}] $strap_y1 $core_x2 $strap_y2

# ports, in the schematic's order
set attv_edge [expr {$attv_edge_y + $v_dy + 0.1}]
set top_pin [expr {$core_y2 - 0.3}]
set ports [list \
    vdd 6 $vdd_x [expr {$strap_y2 - 1.5}] \
    vss 6 $vss_x [expr {$strap_y2 - 1.5}] \
    vinp 5 [attv_x inp] $attv_edge \
    vinn 5 [attv_x inn] $attv_edge \
    iinp 5 [expr {$atti_bus_x1 + 2.5 + $i_dx}] $top_pin \
    iinn 5 [expr {$atti_bus_x1 + 3.5 + $i_dx}] $top_pin \
    zp 5 -1.5 $top_pin \
    zn 5 1.5 $top_pin \
    vc 5 [attv_x vc] $attv_edge \
    in_attv 5 [attv_x in] $attv_edge \
    ip_atti 5 [expr {$atti_bus_x1 + 4.5 + $i_dx}] $top_pin]
foreach {site sign} {a -1 b 1} {
    foreach pin {ip in} {
        set y [lindex [dict get $site_pins $site $pin] 1]
        lappend ports ${pin}_fdcc$site 4 [expr {$sign * ($site_outer - 0.3)}] $y
    }
}
set product_ports $ports
set edge_x [expr {$site_outer - 0.3}]
lappend ports xap 4 [expr {-$edge_x}] [dict get $c1 xp] xan 4 [expr {-$edge_x}] [dict get $c1 xn] \
    xbp 4 $edge_x [dict get $c1 xp] xbn 4 $edge_x [dict get $c1 xn] \
    sap 4 [expr {-$edge_x}] [dict get $c1 sp] san 4 [expr {-$edge_x}] [dict get $c1 sn] \
    sbp 4 $edge_x [dict get $c1 sp] sbn 4 $edge_x [dict get $c1 sn] \
    cmo 5 [attv_x cmo] $attv_edge cmi 5 [attv_x cmi] $attv_edge
foreach {name level x y} $ports {
    port_pad $name $level $x $y
}
finish colpim_core_open

# ---------------------------------------------------------------- product
# colpim_core: the leaf with each break pair strapped at its edge

begin colpim_core
place colpim_core_open 0 0
foreach sign {-1 1} {
    set x [expr {$sign * ($site_outer - 0.4)}]
    foreach {first second} {xp sp xn sn} {
        set y1 [dict get $c1 $first]
        set y2 [dict get $c1 $second]
        stack $x $y1 4 5
        stack $x $y2 4 5
        vwire 5 $x $y1 $y2 0.4
    }
}
hwire 5 [attv_x cmo] [attv_x cmi] [expr {$attv_edge_y + $v_dy}] 0.4
foreach {name level x y} $product_ports {
    port_pad $name $level $x $y
}
finish colpim_core

quit -noprompt
