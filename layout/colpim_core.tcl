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
set rs_l 2093
set rl_l 364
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

# rsil block: straight segments of one length in a row, RLp RLn RS RLn RLp,
# each RL in two series halves; metal1 straps chain the segments. Both
# lengths must be whole segments, and each RL half an even number of them so
# that it starts and ends at the bottom.
set seg_l 45.5
set rl_segments [expr {round($rl_l / $seg_l)}]
set rs_segments [expr {round($rs_l / $seg_l)}]
if {$rl_segments * $seg_l != $rl_l || $rs_segments * $seg_l != $rs_l || $rl_segments % 4} {
    error "rsil lengths $rl_l and $rs_l are not whole segments of $seg_l"
}
set rl_half [expr {$rl_segments / 2}]
set count [expr {2 * $rl_segments + $rs_segments}]
set res_pitch [expr {$res_w + 0.18}]
set res_x [expr {$centre - ($count * $res_pitch - 0.18) / 2.0}]
set res_y [expr {[dict get $high inn] + 4.0}]
set seg_height [expr {$seg_l + 0.7}]
set bottom_y [expr {$res_y + 0.15}]
set top_y [expr {$res_y + $seg_height - 0.15}]

for {set index 0} {$index < $count} {incr index} {
    device seg_$index rsil [expr {$res_x + $index * $res_pitch}] $res_y w $res_w l $seg_l bar 0 guard 0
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
set rring_y2 [expr {$res_y + $seg_height + 1.5}]
tie_ring p $rring_x1 $rring_y1 $rring_x2 $rring_y2

# segments from first on, joined alternately at the top and the bottom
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
foreach first [list 0 $rl_half [expr {$count - 2 * $rl_half}] [expr {$count - $rl_half}]] {
    meander $first $rl_half
}
drop [seg_x 0] $bottom_y [dict get $high outp]
drop [seg_x $rl_half] $bottom_y [dict get $high outn]

# the halves of each RL meet under the block, RLp on metal5 and RLn on metal4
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
foreach index [list $last [expr {$last - $rl_half}]] {
    vwire 1 [seg_x $index] $bottom_y [expr {$rring_y1 + 0.25}] 0.46
}

# RS meanders through its segments; an odd count ends at the top
set first [expr {2 * $rl_half}]
set final [expr {$first + $rs_segments - 1}]
meander $first $rs_segments
drop [seg_x $first] $bottom_y [dict get $high srcp]
if {$rs_segments % 2} {
    drop [seg_x $final] $top_y [dict get $high srcn]
} else {
    drop [seg_x $final] $bottom_y [dict get $high srcn]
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
set cm_tail_w 6
set cm_tail_l 5
set cm_pair_w 1
set cm_pair_l 12
set cm_load_w 1
set cm_load_l 1.2
set replica_w 3.8
set replica_l 8
set sink_w 1
set sink_l 10
set rs_l 2260
set rl_l 1312
set res_w 0.5
set miller_size 26
set miller_count 3
set centre_cap_size 26
set centre_cap_count 2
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

proc bus_set {name nets first step x1 x2} {
    upvar $name buses
    set index 0
    foreach net $nets {
        set y [expr {$first + $step * $index}]
        dict set buses $net $y
        hwire 4 $x1 $x2 $y 0.4
        incr index
    }
}

set gap 0.6

# row patterns: tails with the bias unit m at the centre, the input pair
# around a centre dummy, the CM pair between dummies
set tail_row {d p n n p p n m n p p n n p d}
set in_row {d a b b d a a b d}
set misc_row {d s r d t c k}
set source_lower {d p n n p p n n p p n n p d}
set source_upper {d n p p n n p p n n p p n d}
set load_row {d l o d}

foreach {kinds kind count} [list $tail_row p $tail_fingers $tail_row n $tail_fingers $tail_row m 1 \
                                 $in_row a $in_fingers $in_row b $in_fingers \
                                 [concat $source_lower $source_upper] p $source_fingers \
                                 [concat $source_lower $source_upper] n $source_fingers] {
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
                    r [list $cm_pair_w $cm_pair_l] t [list $cm_tail_w $cm_tail_l] \
                    c [list $replica_w $replica_l] k [list $sink_w $sink_l]]
set source_sizes [dict create d [list $source_w $source_l] p [list $source_w $source_l] \
                      n [list $source_w $source_l]]
set load_sizes [dict create d [list $cm_load_w $cm_load_l] l [list $cm_load_w $cm_load_l] \
                    o [list $cm_load_w $cm_load_l]]

set tail_nets {p {srcp vss in} n {srcn vss in} m {in vss in} d dummy}
set in_nets {a {outn srcp inp} b {outp srcn inn} d dummy}
set misc_nets {s {cmd cmtail centre} r {cmo cmtail vc} t {cmtail vss in} c {vdd vxcm centre}
               k {vxcm vss centre} d dummy}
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
set left_columns {outp vxcm srcp srcn vss centre in inp inn vc cmo cmi}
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
set b2_nets {cmtail in vss cmd centre cmo vc vdd vxcm}
set b2_y [expr {$in_y + $in_height + 1.2}]
set misc_y [expr {$b2_y + [llength $b2_nets] - 1 + 1.2}]
set ring_y2 [expr {$misc_y + $misc_height + 1.5}]
set b3_nets {vdd cmi outp outn}
set b3_y [expr {$ring_y2 + 1.2}]
set well_y1 [expr {$b3_y + [llength $b3_nets] - 1 + 2.0}]
set lower_y [expr {$well_y1 + 1.5}]
set well_stripe_y [expr {$lower_y + $source_height + 0.75}]
set upper_y [expr {$lower_y + $source_height + 2.0}]
set well_y2 [expr {$upper_y + $source_height + 1.5}]
set b4_nets {vdd cmi outp outn cmd cmo}
set b4_y [expr {$well_y2 + 1.2}]
set b0_nets {srcp srcn in vss outp outn centre vxcm cmo}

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
fet_row misc nmos [expr {$axis - $misc_width / 2.0}] $misc_y $gap $misc_row $misc_sizes $misc_nets $b2 vss down

# PMOS rows
fet_row lower pmos $source_x $lower_y $gap $source_lower $source_sizes $source_nets $b3 vdd down
fet_row upper pmos $source_x $upper_y $gap $source_upper $source_sizes $source_nets $b4 vdd up
fet_row load pmos $load_x $upper_y $gap $load_row $load_sizes $load_nets $b4 vdd up

# bus joins, down to the cap row's lower edge for the bottom exits
set cap_top [expr {[dict get $b0 [lindex $b0_nets end]] - 2.5}]
set edge_y [expr {$cap_top - max($miller_size, $centre_cap_size, $vxcm_cap_size) - 1.2}]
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

set top_y $rs_top
meander $rs_first $rs_segments
drop [seg_x $rs_first] $bottom_y [dict get $b0 srcp]
if {$rs_segments % 2} {
    drop [seg_x $rs_final] $top_y [dict get $b0 srcn]
} else {
    drop [seg_x $rs_final] $bottom_y [dict get $b0 srcn]
}

# cap_cmim units along the bottom edge: vxcm, the centre caps, the Miller caps
set cap_gap 2.0
set caps {}
for {set index 0} {$index < $centre_cap_count} {incr index} {
    lappend caps [list centre$index $centre_cap_size centre vss]
}
for {set index 0} {$index < $miller_count} {incr index} {
    lappend caps [list miller$index $miller_size centre cmo]
}
set caps [linsert $caps 0 [list vxcm $vxcm_cap_size vxcm vss]]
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
set plate_y [lindex $first 2]
rect metal6 [lindex $first 0] [expr {$plate_y + 10.0}] [lindex $final 1] [expr {$plate_y + 14.0}]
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

# ---------------------------------------------------------------- core
# colpim_core_open: the triode on the vertical axis x = 0, att_i above it,
# att_v below, FDCC A and B sites left and right as mirror images. Channel
# C1 between att_v and the triode carries g1/g2, vxcm and the X wires,
# channel C2 between the triode and att_i carries y1/y2, and channel C3
# along the top carries zp/zn.

proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

proc place {cell x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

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

# FDCC sites, each as wide as att_i and as tall as the column beside it
set site_gap 10.0
set site_inner [expr {max(-($i_x1 + $i_dx), $i_x2 + $i_dx) + $site_gap}]
set site_outer [expr {$site_inner + $i_x2 - $i_x1}]
set site_y1 $c1_top
set site_y2 $atti_top
set core_x1 [expr {-$site_outer}]
set core_x2 $site_outer

# channel C3 along the top
set c3 [dict create zp [expr {$atti_top + 1.5}] zn [expr {$atti_top + 2.5}]]
set core_y2 [expr {$atti_top + 4.0}]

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
hwire 4 [expr {-$vxcm_x}] $vxcm_x $y 0.4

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

# FDCC site pins
# Stubs from the frame's tracks end on each site's edge, B mirroring A.
# The FDCC instances and their joins to these stubs go here.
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
    foreach pin {zp zn} net $z_nets offset {2.0 3.0} {
        set x [expr {$sign * ($site_inner + $offset)}]
        set y [dict get $c3 $net]
        stack $x $y 4 5
        vwire 5 $x $y $site_y2 0.4
        dict set site_pins $site $pin [list $x $site_y2 metal5]
    }

    # bias stubs at the outer edge
    set edge [expr {$sign * $site_outer}]
    foreach pin {ip in} offset {10.0 12.0} {
        set y [expr {$site_y1 + $offset}]
        hwire 4 [expr {$edge - $sign * 0.2}] [expr {$edge - $sign * 2.0}] $y 0.4
        dict set site_pins $site $pin [list [expr {$edge - $sign * 2.0}] $y metal4]
    }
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
set strap_w 3.0
set vss_x [expr {$core_x1 + $bar / 2.0}]
set vdd_x [expr {$core_x2 - $bar / 2.0}]
set attv_axis_x [expr {$attv_axis + $v_dx}]
set straps [list \
    vss [expr {[dict get $attv_b2 vss] + $v_dy}] 4 [list [expr {$attv_axis_x - 30}] $attv_axis_x [expr {$attv_axis_x + 30}]] \
    vdd [expr {[dict get $attv_b4 vdd] + $v_dy}] 4 [list [expr {$attv_axis_x - 30}] $attv_axis_x [expr {$attv_axis_x + 30}]] \
    vss [expr {$triode_ring_y1 + 0.25 + $t_dy}] 1 [list 0] \
    vdd [expr {[dict get $atti_low vdd] + $i_dy}] 4 [list -30 20 35] \
    vss [expr {$atti_rring_y2 - 0.25 + $i_dy}] 1 [list 0]]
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
