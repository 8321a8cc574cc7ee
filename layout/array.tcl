# front_array: C_fix and both trim banks in one MIM array, the bank switches and drivers below it

# unit grid, 16 x 8 inside a ring of dummies; capm keeps 1.34 um from any other bottom plate (capm.11)
set array_pitch_x 8.7
set array_pitch_y 7.25
set array_bottom 55.5

# rows below the array, from the top
set array_x1_y {x1p 53.0 x1n 51.0}
set array_jog_top 48.8
set array_jog_step 1.4
set array_vg_y {vgp 37.0 vgn 35.0}
set array_piece_y 23.0
set array_vcm_y 21.5
set array_gate_y 8.4
set array_vss_y 7.2
set array_driver_y 0.9

# nets of the core columns, bottom row first; p nets sit on x1n, n nets on x1p
# C_fix is 28 units a side: the spares that it leaves end four of its columns, point-symmetric about the centre
set array_columns {
    {vgp vgp vgp vgp vgp vgp vgp vgp}
    {sw4p sw4p sw4p sw4p sw4p sw4p sw4p sw4p}
    {vgn vgn vgn vgn vgn vgn vgn vgn}
    {sparen vgn vgn vgn vgn vgn vgn sparen}
    {sw4n sw4n sw4n sw4n sw4n sw4n sw4n sw4n}
    {sparep vgp vgp vgp vgp vgp vgp sparep}
    {sw3p sw2n sw1p sw3p sw3p sw1p sw2n sw3p}
    {sw3n sw3n sw2p sw0p sparep sw2p sw3n sw3n}
    {sw3n sw3n sw2p sparen sw0n sw2p sw3n sw3n}
    {sw3p sw2n sw1n sw3p sw3p sw1n sw2n sw3p}
    {sparep vgp vgp vgp vgp vgp vgp sparep}
    {sw4n sw4n sw4n sw4n sw4n sw4n sw4n sw4n}
    {sparen vgn vgn vgn vgn vgn vgn sparen}
    {vgn vgn vgn vgn vgn vgn vgn vgn}
    {sw4p sw4p sw4p sw4p sw4p sw4p sw4p sw4p}
    {vgp vgp vgp vgp vgp vgp vgp vgp}
}

# top plates of the mixed columns: two metal5 tracks over the units, or the metal4 channel left of them
set array_tracks {
    6 {sw3p upper sw2n right sw1p channel}
    7 {sw3n upper sw2p right sw0p channel}
    8 {sw3n upper sw2p right sw0n channel}
    9 {sw3p upper sw2n right sw1n channel}
}

# one switch piece per column half of a bit: XMS fingers, XMT fingers, XMT finger width
set array_pieces {
    sw4 {16 4 9} sw3 {8 2 9} sw2 {4 1 9} sw1 {4 1 9} sw0 {2 1 4.5}
}

proc array_x {column} {
    return [expr {$column * $::array_pitch_x}]
}

proc array_y {row} {
    return [expr {$::array_bottom + $row * $::array_pitch_y}]
}

proc array_side {net} {
    return [string index $net end]
}

proc array_plate {net} {
    return [expr {[array_side $net] eq "p" ? "x1n" : "x1p"}]
}

proc array_track_x {column track} {
    set x [array_x [expr {$column + 1}]]
    switch $track {
        upper { return [expr {$x + 1.245}] }
        right { return [expr {$x + 4.845}] }
        channel { return [expr {$x - 0.39}] }
    }
}

proc array_track {column net} {
    if {[dict exists $::array_tracks $column]} {
        return [dict get $::array_tracks $column $net]
    }
    return upper
}

# unit with its top plate tied to its own bottom plate
proc array_shorted {name x y} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y w 5.69 l 5.69
    rect metal4 [expr {$x + 5.69}] [expr {$y + 2.5}] [expr {$x + 7.1}] [expr {$y + 3.6}]
}

proc array_units {} {
    # dummy ring on vss
    for {set column 0} {$column < 18} {incr column} {
        foreach row {0 9} {
            array_shorted dummy_${column}_$row [array_x $column] [array_y $row]
            if {$column < 17} {
                rect metal3 [expr {[array_x $column] + 7.5}] [array_y $row] [expr {[array_x [expr {$column + 1}]] + 0.05}] [expr {[array_y $row] + 6.09}]
            }
        }
    }
    for {set row 1} {$row < 9} {incr row} {
        foreach column {0 17} {
            array_shorted dummy_${column}_$row [array_x $column] [array_y $row]
        }
    }
    for {set row 0} {$row < 9} {incr row} {
        foreach column {0 17} {
            rect metal3 [array_x $column] [expr {[array_y $row] + 6.0}] [expr {[array_x $column] + 7.55}] [expr {[array_y [expr {$row + 1}]] + 0.1}]
        }
    }

    # core units, bottom plates down to x1p and x1n
    for {set column 0} {$column < 16} {incr column} {
        set x [array_x [expr {$column + 1}]]
        set nets [lindex $::array_columns $column]
        set plates {}
        for {set row 0} {$row < 8} {incr row} {
            set net [lindex $nets $row]
            set y [array_y [expr {$row + 1}]]
            if {[string match spare* $net]} {
                array_shorted spare_${column}_$row $x $y
            } else {
                device sky130_fd_pr__cap_mim_m3_1 unit_${column}_$row $x $y w 5.69 l 5.69
            }
            set plate [array_plate $net]
            foreach level {1.5 4.5} {
                if {$plate eq "x1n"} {
                    via metal2 metal3 [expr {$x + 6.3}] [expr {$y + $level}]
                } else {
                    via metal2 metal3 [expr {$x + 6.85}] [expr {$y + $level}]
                    wire metal2 0.4 [expr {$x + 6.85}] [expr {$y + $level}] [expr {$x + 7.85}] [expr {$y + $level}]
                }
            }
            if {$plate ni $plates} {
                lappend plates $plate
            }
        }
        foreach plate $plates {
            set line [expr {$x + ($plate eq "x1n" ? 6.3 : 7.85)}]
            set top [expr {[array_y 8] + 4.5}]
            set end [dict get $::array_x1_y $plate]
            wire metal2 0.4 $line $top $line $end
            if {$plate eq "x1p"} {
                via metal2 metal3 $line $end
            }
            lappend ::array_plates($plate) $line
        }
        set ::array_column_plates($column) $plates
    }

    # one-sided columns and their like neighbours as one plate, for less edge to the substrate
    for {set column 0} {$column < 16} {incr column} {
        set plates $::array_column_plates($column)
        if {[llength $plates] != 1} {
            continue
        }
        set x [array_x [expr {$column + 1}]]
        for {set row 1} {$row < 8} {incr row} {
            rect metal3 $x [expr {[array_y $row] + 6.0}] [expr {$x + 7.55}] [expr {[array_y [expr {$row + 1}]] + 0.1}]
        }
        if {$column < 15 && $::array_column_plates([expr {$column + 1}]) eq $plates} {
            rect metal3 [expr {$x + 7.5}] [array_y 1] [expr {[array_x [expr {$column + 2}]] + 0.05}] [expr {[array_y 8] + 6.09}]
        }
    }
}

# top plates to their track; via4 sits on a tab above the plate, because one inside mimcc splits it
proc array_top_plates {} {
    for {set column 0} {$column < 16} {incr column} {
        set nets [lindex $::array_columns $column]
        set x [array_x [expr {$column + 1}]]
        set seen {}
        for {set row 7} {$row >= 0} {incr row -1} {
            set net [lindex $nets $row]
            if {[string match spare* $net]} {
                continue
            }
            set y [expr {[array_y [expr {$row + 1}]] + 3.045}]
            set track [array_track $column $net]
            set tx [array_track_x $column $track]
            if {$track eq "channel"} {
                rect metal4 [expr {$tx - 0.38}] [expr {$y - 0.65}] [expr {$x + 0.6}] [expr {$y + 0.65}]
            } else {
                set y [expr {$y + 3.3}]
                rect metal4 [expr {$tx - 0.65}] [expr {$y - 0.75}] [expr {$tx + 0.65}] [expr {$y + 0.65}]
                via metal4 metal5 $tx $y
            }
            if {$net ni $seen} {
                lappend seen $net
                set ::array_source($column,$net) [list $track $tx $y $y]
            } else {
                lset ::array_source($column,$net) 3 $y
            }
        }
    }
}

set array_vg_pin {vgp 10.0 vgn 12.0}

proc array_vg {} {
    set last [array_track_x 15 upper]
    foreach net {vgp vgn} {
        set y [dict get $::array_vg_y $net]
        set start [dict get $::array_vg_pin $net]
        wire metal3 0.8 $start $y [expr {$last + 0.5}] $y
        for {set column 0} {$column < 16} {incr column} {
            if {[info exists ::array_source($column,$net)]} {
                lassign $::array_source($column,$net) track tx ty low
                wire metal5 2.0 $tx $ty $tx $low
                wire metal5 1.6 $tx $low $tx $y
                via metal3 metal5 $tx $y
                lappend ::array_vg_stacks $tx
            }
        }
        via metal3 metal4 $start $y
        wire metal4 0.6 $start $y $start 0.3
        pin $net metal4 [expr {$start - 0.3}] 0 [expr {$start + 0.3}] 0.6
    }
}

# kit transistor geometry: source and drain stripes, gate pads, fixed width
proc array_stripe {cx nf k} {
    if {$nf == 1} {
        return [expr {$cx + ($k == 0 ? -0.22 : 0.22)}]
    }
    return [expr {$cx + 0.48 * ($k - $nf / 2.0)}]
}

proc array_gate {cx nf j} {
    if {$nf == 1} {
        return $cx
    }
    return [expr {$cx + 0.48 * ($j - $nf / 2.0) + 0.24}]
}

proc array_fixed_width {nf} {
    return [expr {$nf == 1 ? 1.58 : 0.48 * $nf + 1.14}]
}

proc array_piece_width {bit} {
    lassign [dict get $::array_pieces $bit] switch_fingers tie_fingers tie_width
    return [expr {[array_fixed_width $switch_fingers] + [array_fixed_width $tie_fingers] + ($tie_width == 9 ? 0 : 0.6)}]
}

# gate pads alternate top and bottom; the top ones come down on metal2 over the outer ring
proc array_gates {cx cy nf w ring inward} {
    set low [expr {$cy - $w / 2.0 - 0.275}]
    set high [expr {$cy + $w / 2.0 + 0.275}]
    set first [array_gate $cx $nf 0]
    set last [array_gate $cx $nf [expr {$nf - 1 - ($nf > 1 ? ($nf - 1) % 2 : 0)}]]
    wire metal1 0.23 $first $low $last $low
    if {$nf == 1} {
        # the unused top pad alone is under the metal1 area rule
        rect metal1 [expr {$cx - 0.145}] [expr {$high - 0.115}] [expr {$cx + 0.145}] [expr {$high + 0.185}]
        return $first
    }
    set top_first [array_gate $cx $nf 1]
    set top_last [array_gate $cx $nf [expr {$nf - 1 - $nf % 2}]]
    wire metal1 0.23 $top_first $high $top_last $high
    set join [expr {$ring + 0.45 * $inward}]
    set bottom_near [expr {$inward > 0 ? $first : $last}]
    set top_near [expr {$inward > 0 ? $top_first : $top_last}]
    rect metal1 [expr {min($join - 0.19, $bottom_near - 0.145)}] [expr {$low - 0.29}] [expr {max($join + 0.19, $bottom_near + 0.145)}] [expr {$low + 0.115}]
    rect metal1 [expr {min($join - 0.19, $top_near - 0.145)}] [expr {$high - 0.115}] [expr {max($join + 0.19, $top_near + 0.145)}] [expr {$high + 0.29}]
    via metal1 metal2 $join [expr {$low - 0.1}]
    via metal1 metal2 $join [expr {$high + 0.1}]
    wire metal2 0.3 $ring [expr {$low - 0.1}] $ring [expr {$high + 0.1}]
    rect metal2 [expr {min($ring - 0.15, $join - 0.19)}] [expr {$low - 0.29}] [expr {max($ring + 0.15, $join + 0.19)}] [expr {$low + 0.09}]
    rect metal2 [expr {min($ring - 0.15, $join - 0.19)}] [expr {$high - 0.09}] [expr {max($ring + 0.15, $join + 0.19)}] [expr {$high + 0.29}]
    return $first
}

# via1 on a 0.23 um stripe, narrow across it so that it keeps clear of the next stripe
proc array_stripe_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# XMS (vg to sw) and XMT (vcm to sw) side by side
proc array_piece {name bit side px py} {
    lassign [dict get $::array_pieces $bit] switch_fingers tie_fingers tie_width
    set switch_width [array_fixed_width $switch_fingers]
    set tie_width_x [array_fixed_width $tie_fingers]
    # a tie of another finger width gets its own ring, so that the two rings' contacts do not overlap
    set tx [expr {$px + $switch_width + ($tie_width == 9 ? 0 : 0.6)}]
    # metal1 on the middle half of the vg stripes only: it halves their coupling to the sw stripes,
    # and the li ends add under 1 % to the on-resistance
    device sky130_fd_pr__nfet_01v8_lvt ${name}_s $px $py w 9 l 0.15 nf $switch_fingers viagl 100 viagr 100 viasrc 50
    device sky130_fd_pr__nfet_01v8_lvt ${name}_t $tx $py w $tie_width l 0.15 nf $tie_fingers viagl 100 viagr 100
    set scx [expr {$px + $switch_width / 2.0}]
    set scy [expr {$py + 5.285}]
    set tcx [expr {$tx + $tie_width_x / 2.0}]
    set tcy [expr {$py + 0.785 + $tie_width / 2.0}]

    set y_vg [expr {$py + 6.8}]
    set y_sw [expr {$py + 3.5}]
    set y_vcm [expr {$py + 1.8}]

    # even stripes on sw, odd ones on vg and vcm
    set left [array_stripe $scx $switch_fingers 0]
    set right [array_stripe $tcx $tie_fingers 0]
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set x [array_stripe $scx $switch_fingers $k]
        if {$k % 2 == 0} {
            array_stripe_via $x $y_sw
        } else {
            array_stripe_via $x $y_vg
            lappend vg_stripes $x
        }
    }
    for {set k 0} {$k <= $tie_fingers} {incr k} {
        set x [array_stripe $tcx $tie_fingers $k]
        if {$k % 2 == 0} {
            array_stripe_via $x $y_sw
            set right $x
        } else {
            array_stripe_via $x $y_vcm
            lappend vcm_stripes $x
        }
    }
    wire metal2 0.4 $left $y_sw $right $y_sw
    wire metal2 0.4 [lindex $vg_stripes 0] $y_vg [lindex $vg_stripes end] $y_vg
    wire metal2 0.4 [lindex $vcm_stripes 0] $y_vcm [lindex $vcm_stripes end] $y_vcm

    # vg and vcm to their buses
    set vg_y [dict get $::array_vg_y vg$side]
    foreach x $vg_stripes {
        wire metal2 0.4 $x $y_vg $x $vg_y
        via metal2 metal3 $x $vg_y
    }
    foreach x $vcm_stripes {
        wire metal2 0.4 $x $y_vcm $x $::array_vcm_y
        via metal2 metal3 $x $::array_vcm_y
        lappend ::array_vcm_x $x
    }

    # gates
    set on [array_gates $scx $scy $switch_fingers 9 $px 1]
    set off [array_gates $tcx $tcy $tie_fingers $tie_width [expr {$tx + $tie_width_x}] -1]
    lappend ::array_gate_drops(on$bit$side) [list $on [expr {$py + 0.395}]]
    lappend ::array_gate_drops(off$bit$side) [list $off [expr {$py + 0.395}]]

    # ring to vss
    wire metal1 0.23 $px $py $px $::array_vss_y

    return [list $left $right $y_sw]
}

# pieces packed outward from the middle in the order of their sources; a source further out
# gets a higher jog row, so no sw drop crosses a track that is still coming down
set array_gap 0.8

proc array_switches {} {
    set middle [expr {([array_x 8] + [array_x 9]) / 2.0 + 3.775}]
    set sources {}
    foreach key [array names ::array_source] {
        lassign [split $key ,] column net
        if {[string match sw* $net]} {
            lassign $::array_source($key) track tx ty low
            lappend sources [list $tx $net $track $ty $low]
        }
    }
    set sources [lsort -real -index 0 $sources]
    set left {}
    set right {}
    foreach source $sources {
        if {[lindex $source 0] < $middle} {
            lappend left $source
        } else {
            lappend right $source
        }
    }

    # left half
    set edge [expr {$middle - $::array_gap / 2.0}]
    set rank 0
    foreach source [lreverse $left] {
        lassign $source sx net track sy bottom
        set bit [string range $net 0 2]
        set side [array_side $net]
        set width [array_piece_width $bit]
        set px [expr {$edge - $width}]
        lassign [array_piece piece_[llength $::array_piece_list] $bit $side $px $::array_piece_y] low high y_sw
        lappend ::array_piece_list $net
        set dx [array_drop [expr {min($sx, $high)}] $low -1]
        set row [expr {[llength $left] - 1 - $rank}]
        array_jog $sx $sy $bottom $track $dx $y_sw $row
        set edge [expr {$px - $::array_gap}]
        incr rank
    }

    # right half
    set edge [expr {$middle + $::array_gap / 2.0}]
    set rank 0
    foreach source $right {
        lassign $source sx net track sy bottom
        set bit [string range $net 0 2]
        set side [array_side $net]
        set width [array_piece_width $bit]
        set px $edge
        lassign [array_piece piece_[llength $::array_piece_list] $bit $side $px $::array_piece_y] low high y_sw
        lappend ::array_piece_list $net
        set dx [array_drop [expr {max($sx, $low)}] $high 1]
        set row [expr {[llength $right] - 1 - $rank}]
        array_jog $sx $sy $bottom $track $dx $y_sw $row
        set edge [expr {$px + $width + $::array_gap}]
        incr rank
    }
    set ::array_right_edge $edge
}

# sw drop from x toward limit, clear of the vg via stacks
proc array_drop {x limit direction} {
    while {$direction * ($limit - $x) >= 0} {
        set clear 1
        foreach stack $::array_vg_stacks {
            if {abs($stack - $x) < 1.3} {
                set clear 0
            }
        }
        if {$clear} {
            return $x
        }
        set x [expr {$x + 0.1 * $direction}]
    }
    error "no room for an sw drop near $x"
}

# sw from its track to the jog row, across on metal3, down on metal4
proc array_jog {sx sy low track dx y_sw row} {
    set y [expr {$::array_jog_top - $::array_jog_step * $row}]
    if {$track eq "channel"} {
        wire metal4 0.76 $sx $sy $sx $y
        via metal3 metal4 $sx $y
    } else {
        wire metal5 2.0 $sx $sy $sx $low
        wire metal5 1.6 $sx $low $sx $y
        via metal3 metal5 $sx $y
    }
    if {$track eq "channel" && abs($dx - $sx) < 1.2} {
        rect metal4 [expr {min($sx - 0.38, $dx - 0.3)}] [expr {$y - 0.38}] [expr {max($sx + 0.38, $dx + 0.3)}] [expr {$y + 0.38}]
    } else {
        wire metal3 0.5 $sx $y $dx $y
        via metal3 metal4 $dx $y
    }
    wire metal4 0.6 $dx $y $dx $y_sw
    via metal2 metal4 $dx $y_sw
}

# two inverters per bit and side, t to off to on
proc array_driver {name bit side tx ty} {
    device sky130_fd_pr__pfet_01v8 ${name}_pa $tx $ty w 1 l 0.15 nf 1 viagl 100 viagr 100
    device sky130_fd_pr__pfet_01v8 ${name}_pb [expr {$tx + 1.58}] $ty w 1 l 0.15 nf 1 viagl 100 viagr 100
    set ny [expr {$ty + 3.66}]
    device sky130_fd_pr__nfet_01v8 ${name}_na $tx $ny w 0.5 l 0.15 nf 1 viagl 100 viagr 100
    device sky130_fd_pr__nfet_01v8 ${name}_nb [expr {$tx + 1.58}] $ny w 0.5 l 0.15 nf 1 viagl 100 viagr 100
    set pcy [expr {$ty + 1.33}]
    set ncy [expr {$ny + 1.035}]

    foreach offset {0 1.58} {
        set cx [expr {$tx + 0.79 + $offset}]
        set ring [expr {$tx + $offset}]

        # sources to the ring
        rect metal1 [expr {$ring + 0.1}] [expr {$pcy - 0.5}] [expr {$cx - 0.2}] [expr {$pcy + 0.5}]
        rect metal1 [expr {$ring + 0.1}] [expr {$ncy - 0.25}] [expr {$cx - 0.2}] [expr {$ncy + 0.25}]

        # gates of the pair; the unused pads are grown to the metal1 area rule
        rect metal1 [expr {$cx - 0.115}] [expr {$pcy + 0.705}] [expr {$cx + 0.115}] [expr {$ncy - 0.41}]
        rect metal1 [expr {$cx - 0.145}] [expr {$pcy - 1.0}] [expr {$cx + 0.145}] [expr {$pcy - 0.705}]
        rect metal1 [expr {$cx - 0.145}] [expr {$ncy + 0.41}] [expr {$cx + 0.145}] [expr {$ncy + 0.71}]

        # drains
        set drain [expr {$cx + 0.22}]
        foreach y [list $pcy $ncy] {
            array_stripe_via $drain $y
            via metal2 metal3 $drain $y
        }
        wire metal3 0.4 $drain $pcy $drain [expr {$ncy + 0.2}]
    }

    # off to the second inverter
    set off [expr {$tx + 1.01}]
    set gate [expr {$tx + 2.37}]
    set y [expr {$ty + 3.1}]
    via metal2 metal3 $off $y
    via metal1 metal2 $gate $y
    wire metal2 0.3 $off $y $gate $y

    # input
    via metal1 metal2 [expr {$tx + 0.79}] [expr {$ty + 2.5}]
    rect metal1 [expr {$tx + 0.6}] [expr {$pcy + 0.705}] [expr {$tx + 0.98}] [expr {$ty + 2.5}]

    # rings to the rails
    foreach ring [list $tx [expr {$tx + 1.58}] [expr {$tx + 3.16}]] {
        wire metal1 0.23 $ring $ty $ring 0.3
        wire metal1 0.23 $ring $ny $ring $::array_vss_y
    }
    set ::array_driver_out(off$bit$side) [list $off [expr {$ncy + 0.2}]]
    set ::array_driver_out(on$bit$side) [list [expr {$tx + 2.59}] [expr {$ncy + 0.2}]]
}

proc array_drivers {} {
    set middle [expr {([array_x 8] + [array_x 9]) / 2.0 + 3.775}]
    set pair 7.52
    set start [expr {$middle - 2.5 * $pair}]
    set ty $::array_driver_y
    for {set bit 0} {$bit < 5} {incr bit} {
        set x [expr {$start + $bit * $pair}]
        set tx [expr {$x + 1.2}]
        array_driver driver_${bit}p sw$bit p $tx $ty
        array_driver driver_${bit}n sw$bit n [expr {$tx + 3.16}] $ty
        wire metal2 0.3 [expr {$x + 0.6}] 0.3 [expr {$x + 0.6}] [expr {$ty + 2.5}]
        wire metal2 0.3 [expr {$x + 0.6}] [expr {$ty + 2.5}] [expr {$tx + 3.16 + 0.79}] [expr {$ty + 2.5}]
        pin t$bit metal2 [expr {$x + 0.45}] 0 [expr {$x + 0.75}] 0.6
    }
    set end [expr {$start + 5 * $pair}]

    # wells and rails
    rect nwell [expr {$start + 1.2 - 0.265}] [expr {$ty - 0.265}] [expr {$end + 0.265}] [expr {$ty + 2.925}]
    rect metal1 [expr {$start + 1.0}] 0 [expr {$end + 0.2}] 0.6
    pin vdd metal1 [expr {$end - 0.4}] 0 [expr {$end + 0.2}] 0.6
    set ::array_drivers_span [list $start $end]
}

# one metal2 line per gate net
proc array_gate_lines {} {
    set index 0
    foreach net [lsort [array names ::array_gate_drops]] {
        set y [expr {$::array_gate_y + 0.6 * $index}]
        lassign $::array_driver_out($net) ox oy
        set xs [list $ox]
        wire metal3 0.4 $ox $oy $ox $y
        via metal2 metal3 $ox $y
        foreach drop $::array_gate_drops($net) {
            lassign $drop x top
            lappend xs $x
            wire metal1 0.23 $x $top $x $y
            via metal1 metal2 $x $y
        }
        set xs [lsort -real $xs]
        wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
        incr index
    }
}

proc draw_array {} {
    load front_array -silent
    select top cell
    select area
    delete
    erase *
    array unset ::array_plates
    array unset ::array_column_plates
    array unset ::array_source
    array unset ::array_gate_drops
    array unset ::array_driver_out
    set ::array_piece_list {}
    set ::array_vcm_x {}
    set ::array_vg_stacks {}

    array_units
    array_top_plates
    array_vg
    array_switches
    array_drivers
    array_gate_lines

    # vcm bus
    set xs [lsort -real $::array_vcm_x]
    set vcm_x [expr {[lindex $::array_drivers_span 1] + 1.5}]
    wire metal3 1.0 [expr {min([lindex $xs 0], $vcm_x)}] $::array_vcm_y [expr {max([lindex $xs end], $vcm_x)}] $::array_vcm_y
    via metal3 metal4 $vcm_x $::array_vcm_y
    wire metal4 0.6 $vcm_x $::array_vcm_y $vcm_x 0.3
    pin vcm metal4 [expr {$vcm_x - 0.3}] 0 [expr {$vcm_x + 0.3}] 0.6

    # vss rail and the dummy ring
    set ring_x 3.0
    wire metal1 0.6 $ring_x $::array_vss_y $::array_right_edge $::array_vss_y
    wire metal3 0.6 $ring_x [expr {$::array_bottom + 1.0}] $ring_x $::array_vss_y
    via metal1 metal3 $ring_x $::array_vss_y
    wire metal1 0.6 $ring_x $::array_vss_y $ring_x 0.3
    pin vss metal1 [expr {$ring_x - 0.3}] 0 [expr {$ring_x + 0.3}] 0.6

    # x1 buses, down the right side
    set x1n_x [expr {[array_x 17] + 2.0}]
    set x1p_x [expr {[array_x 17] + 4.0}]
    set x1n_y [dict get $::array_x1_y x1n]
    set x1p_y [dict get $::array_x1_y x1p]
    set xs [lsort -real $::array_plates(x1n)]
    wire metal2 1.0 [lindex $xs 0] $x1n_y $x1n_x $x1n_y
    set xs [lsort -real $::array_plates(x1p)]
    wire metal3 1.0 [lindex $xs 0] $x1p_y $x1p_x $x1p_y
    via metal2 metal3 $x1n_x $x1n_y
    wire metal3 0.8 $x1n_x $x1n_y $x1n_x 0.4
    wire metal3 0.8 $x1p_x $x1p_y $x1p_x 0.4
    pin x1n metal3 [expr {$x1n_x - 0.4}] 0 [expr {$x1n_x + 0.4}] 0.8
    pin x1p metal3 [expr {$x1p_x - 0.4}] 0 [expr {$x1p_x + 0.4}] 0.8
}
