# ============================================================================
# twoport.tcl
# Magic layout of the two-port core and its drivers
# ============================================================================

# ---------------------------------------------------------------- sizes
set units_per_path 29
set switch_w       75
set switch_nf      8
set bias_l         20
set output         build/layout/twoport.gds

# ---------------------------------------------------------------- pitches
set unit_size      30
set unit_pitch_x   33.0
set unit_pitch_y   31.4
set line_width     3.0
set bus_width      3.0
set bus_pitch      6.6
set shield_width   1.6
set node_width     4.0
set row_gap        3.0

drc off
snap internal

# ---------------------------------------------------------------- helpers
proc grid {x} {expr {int(round($x * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc device {name args} {
    global devices
    set key [list $name {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
    }
    return $devices($key)
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

# Half width and height of a cell, from a trial instance
proc half_size {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0
    lassign [box values] x1 y1 x2 y2
    delete
    list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Stripe centres of a kit MOS drawn at L = 0.15: one finger has its two
# contacts closer than the finger pitch.
proc stripes {nf} {
    if {$nf == 1} {return {-0.22 0.22}}
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {lappend list [expr {($i - $nf / 2.0) * 0.48}]}
    return $list
}

# ---------------------------------------------------------------- MOS wiring
# Gate pads alternate top and bottom, so both gate straps run to a join bar
# at x = join.  Even stripes are the source, odd ones the drain, joined by
# metal2 bars in the two halves of the stripes (the drain above when
# drain_up is set).  A single finger has a via on the whole of each stripe
# instead, since half of a narrow stripe has no room for one.  Metal1 is
# widened to the via's width along each via, for Magic's enclosure rule.
proc mos_wire {x y wf nf join drain_up} {
    set half [expr {ceil($wf * 100.0) / 200.0}]
    set xs [stripes $nf]
    set first [expr {$x + [lindex $xs 0]}]
    set last  [expr {$x + [lindex $xs end]}]
    set left  [expr {min($first - 0.1, $join - 0.2)}]
    set right [expr {max($last + 0.1, $join + 0.2)}]

    # gate straps
    foreach side {1 -1} {
        set y1 [expr {$y + $side * ($half + 0.16)}]
        set y2 [expr {$y + $side * ($half + 0.435)}]
        rect metal1 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
    }
    rect metal1 [expr {$join - 0.2}] [expr {$y - $half - 0.435}] \
                [expr {$join + 0.2}] [expr {$y + $half + 0.435}]

    # single finger
    if {$nf == 1} {
        set result {}
        foreach terminal {source drain} stripe $xs {
            set x1 [expr {$x + $stripe - 0.13}]
            set x2 [expr {$x + $stripe + 0.13}]
            rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            rect via1 $x1 [expr {$y - $half + 0.05}] $x2 [expr {$y + $half - 0.05}]
            rect metal2 $x1 [expr {$y - $half + 0.01}] $x2 [expr {$y + $half - 0.01}]
            lappend result $terminal [list $x1 [expr {$y - $half + 0.01}] $x2 [expr {$y + $half - 0.01}]]
        }
        return $result
    }

    # source and drain bars
    set upper [list [expr {$y + 0.15}] [expr {$y + $half}]]
    set lower [list [expr {$y - $half}] [expr {$y - 0.15}]]
    if {$drain_up} {
        set bars [list source $lower drain $upper]
    } else {
        set bars [list source $upper drain $lower]
    }
    set result {}
    foreach {terminal span} $bars {
        set parity [expr {$terminal eq "drain"}]
        lassign $span y1 y2
        set i 0
        foreach stripe $xs {
            if {$i % 2 == $parity} {
                rect metal1 [expr {$x + $stripe - 0.13}] $y1 [expr {$x + $stripe + 0.13}] $y2
                rect via1 [expr {$x + $stripe - 0.13}] [expr {$y1 + 0.05}] \
                          [expr {$x + $stripe + 0.13}] [expr {$y2 - 0.05}]
            }
            incr i
        }
        rect metal2 [expr {$first - 0.13}] $y1 [expr {$last + 0.13}] $y2
        lappend result $terminal [list [expr {$first - 0.13}] $y1 [expr {$last + 0.13}] $y2]
    }
    return $result
}

# Ties the top or bottom side of a guard ring to a rail on metal2
proc ring_tie {x y hx hy margin side} {
    set outer [expr {$y + $side * ($hy - $margin)}]
    set inner [expr {$outer - $side * 0.17}]
    set middle [expr {($outer + $inner) / 2.0}]
    set x1 [expr {$x - $hx + $margin + 0.3}]
    set x2 [expr {$x + $hx - $margin - 0.3}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$middle - 0.17}] [expr {$x2 + 0.1}] [expr {$middle + 0.17}]
    rect mcon $x1 [expr {min($outer, $inner)}] $x2 [expr {max($outer, $inner)}]
    rect via1 $x1 [expr {$middle - 0.13}] $x2 [expr {$middle + 0.13}]
}

# ============================================================================
# phase_driver
# ============================================================================
load phase_driver
set stages {
    {2.4 1  0.84 1}
    {4.5 1  2.5  1}
    {6   4  4    2}
    {6   13 5.5  4}
}

# ---------------------------------------------------------------- device cells
set pfet_height 0
set nfet_height 0
foreach stage $stages {
    lassign $stage pw pnf nw nnf
    set pcell [device pfet_01v8 w $pw l 0.15 nf $pnf]
    set ncell [device nfet_01v8 w $nw l 0.15 nf $nnf]
    set pfet_height [expr {max($pfet_height, 2 * [lindex [half_size $pcell] 1])}]
    set nfet_height [expr {max($nfet_height, 2 * [lindex [half_size $ncell] 1])}]
}
set pfet_top    [expr {0.75 + $pfet_height}]
set nfet_bottom [expr {-0.75 - $nfet_height}]

# ---------------------------------------------------------------- stages
set join 0.0
set input $join
set index 1
foreach stage $stages {
    lassign $stage pw pnf nw nnf
    set pcell [device pfet_01v8 w $pw l 0.15 nf $pnf]
    set ncell [device nfet_01v8 w $nw l 0.15 nf $nnf]
    lassign [half_size $pcell] phx phy
    lassign [half_size $ncell] nhx nhy
    set width [expr {max($phx, $nhx)}]
    set x [expr {$join + 0.6 + $width}]
    set py [expr {$pfet_top - $phy}]
    set ny [expr {$nfet_bottom + $nhy}]
    place $pcell mp$index $x $py
    place $ncell mn$index $x $ny
    set pbars [mos_wire $x $py $pw $pnf $join 0]
    set nbars [mos_wire $x $ny $nw $nnf $join 1]
    rect metal1 [expr {$join - 0.2}] [expr {$ny + $nhy - 1.0}] \
                [expr {$join + 0.2}] [expr {$py - $phy + 1.0}]

    # rails and ties
    lassign [dict get $pbars source] x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $pfet_top
    lassign [dict get $nbars source] x1 y1 x2 y2
    rect metal2 $x1 $nfet_bottom $x2 $y2
    ring_tie $x $py $phx $phy 0.18 1
    ring_tie $x $ny $nhx $nhy 0.125 -1

    # output bar
    set out [expr {$x + $width + 0.6}]
    lassign [dict get $pbars drain] x1 py1 x2 py2
    rect metal2 $x1 $py1 [expr {$out + 0.2}] $py2
    lassign [dict get $nbars drain] x1 ny1 x2 ny2
    rect metal2 $x1 $ny1 [expr {$out + 0.2}] $ny2
    rect metal2 [expr {$out - 0.2}] $ny1 [expr {$out + 0.2}] $py2
    if {$index < [llength $stages]} {
        rect via1 [expr {$out - 0.2}] -0.3 [expr {$out + 0.2}] 0.3
    }
    set join $out
    incr index
}
set driver_out $join

# ---------------------------------------------------------------- wells and rails
set nwell_bottom [expr {$pfet_top - $pfet_height}]
rect nwell [expr {$input + 0.2}] $nwell_bottom [expr {$driver_out - 0.2}] $pfet_top
set rail_left  [expr {$input - 2.5}]
set rail_right [expr {$driver_out + 2.5}]
rect metal2 $rail_left [expr {$pfet_top - 0.9}] $rail_right [expr {$pfet_top + 0.3}]
rect metal2 $rail_left [expr {$nfet_bottom - 0.3}] $rail_right [expr {$nfet_bottom + 0.8}]
set driver_height [expr {$pfet_top - $nfet_bottom + 0.6}]

# ============================================================================
# twoport
# ============================================================================
load twoport

# ---------------------------------------------------------------- switch rows
set switch_wf [expr {double($switch_w) / $switch_nf}]
set switch [device nfet_01v8 w $switch_wf l 0.15 nf $switch_nf]
lassign [half_size $switch] shx shy
set row_pitch [expr {max($driver_height, 2 * $shy) + $row_gap}]

set driver_left [expr {$rail_left - $driver_out}]
set vdd_x  [expr {$driver_left + 0.5}]
set vss_x  [expr {$rail_right - $driver_out - 0.5}]
set gate_x [expr {$vdd_x - 1.5}]
set switch_x [expr {-$gate_x + 0.6 + $shx}]
set node_x [expr {$switch_x + $shx + 0.8}]
set rows_top    [expr {1.5 * $row_pitch + $row_pitch / 2.0}]
set rows_bottom [expr {-$rows_top}]
set buses {}
for {set k 0} {$k < 4} {incr k} {lappend buses [expr {($k - 1.5) * $bus_pitch}]}

# ---------------------------------------------------------------- rows
# Each row mirrors about its driver's output at x = 0, so both gate routes
# of every driver have the same length.
for {set k 0} {$k < 4} {incr k} {
    set y [expr {(1.5 - $k) * $row_pitch}]
    place phase_driver xdrv$k [expr {-$driver_out}] $y
    place $switch xmin$k [expr {-$switch_x}] $y
    place $switch xmout$k $switch_x $y
    set in_bars  [mos_wire [expr {-$switch_x}] $y $switch_wf $switch_nf $gate_x 1]
    set out_bars [mos_wire $switch_x $y $switch_wf $switch_nf [expr {-$gate_x}] 1]

    # gate route
    set g1 [expr {$y + 0.5}]
    set g2 [expr {$y + 2.0}]
    rect metal3 [expr {$gate_x - 0.3}] [expr {$g1 - 0.1}] [expr {-$gate_x + 0.3}] [expr {$g2 + 0.1}]
    rect via2 -0.2 $g1 0.2 $g2
    foreach x [list $gate_x [expr {-$gate_x}]] {
        rect via1 [expr {$x - 0.2}] $g1 [expr {$x + 0.2}] $g2
        rect via2 [expr {$x - 0.2}] $g1 [expr {$x + 0.2}] $g2
    }
    box values [grid -0.3] [grid $g1] [grid 0.3] [grid $g2]
    label gate$k c metal3

    # path strap
    lassign [dict get $in_bars source] x1 y1 x2 y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    lassign [dict get $out_bars source] x3 y3 x4 y4
    rect via2 [expr {$x3 + 0.1}] [expr {$y3 + 0.1}] [expr {$x4 - 0.1}] [expr {$y4 - 0.1}]
    rect metal3 $x1 $y1 $x4 $y2
    set bus [lindex $buses $k]
    rect via3 [expr {$bus - 1.3}] [expr {$y1 + 0.15}] [expr {$bus + 1.3}] [expr {$y2 - 0.15}]

    # nodes a and b
    lassign [dict get $in_bars drain] x1 y1 x2 y2
    rect metal2 [expr {-$node_x - $node_width}] $y1 $x2 $y2
    rect via2 [expr {-$node_x - $node_width + 0.2}] [expr {$y1 + 0.1}] [expr {-$node_x - 0.2}] [expr {$y2 - 0.1}]
    lassign [dict get $out_bars drain] x1 y1 x2 y2
    rect metal2 $x1 $y1 [expr {$node_x + $node_width}] $y2
    rect via2 [expr {$node_x + 0.2}] [expr {$y1 + 0.1}] [expr {$node_x + $node_width - 0.2}] [expr {$y2 - 0.1}]

    # supply bars
    set top [expr {$y + $pfet_top - 0.6}]
    set bottom [expr {$y + $nfet_bottom}]
    rect via1 [expr {$vdd_x - 0.4}] [expr {$top - 0.1}] [expr {$vdd_x + 0.4}] [expr {$top + 0.7}]
    rect via1 [expr {$vss_x - 0.4}] [expr {$bottom - 0.1}] [expr {$vss_x + 0.4}] [expr {$bottom + 0.6}]
    label_port ph$k metal1 [expr {$driver_left + 2.3}] [expr {$y - 0.5}] \
                           [expr {$driver_left + 2.7}] [expr {$y + 0.5}]
}

# ---------------------------------------------------------------- bias resistors
set bias [device res_high_po_0p35 w 0.35 l $bias_l]
lassign [half_size $bias] rhx rhy
set pad [expr {$bias_l / 2.0 + 1.0}]
set bias_y [expr {$rows_bottom - $rhy - 1.0}]
set vss_low [expr {$bias_y - $pad}]
set node_bottom [expr {$bias_y + $pad - 0.8}]
foreach {name side} {xra -1 xrb 1} {
    set x [expr {$side * ($node_x + $node_width / 2.0)}]
    place $bias $name $x $bias_y
    foreach y [list [expr {$bias_y + $pad}] $vss_low] {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.7}] [expr {$x + 0.13}] [expr {$y + 0.7}]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.8}] [expr {$x + 0.4}] [expr {$y + 0.8}]
    }
    rect via2 [expr {$x - 0.3}] [expr {$bias_y + $pad - 0.7}] [expr {$x + 0.3}] [expr {$bias_y + $pad + 0.7}]
}
label_port a metal3 [expr {-$node_x - $node_width}] $node_bottom -$node_x $rows_top
label_port b metal3 $node_x $node_bottom [expr {$node_x + $node_width}] $rows_top

# ---------------------------------------------------------------- capacitor pattern
# Path k takes rows k and 7 - k on both sides of the core, so each path's
# units are symmetric about both axes, and each path line runs over units
# of its own path only.  The count left over after four runs of equal
# length goes to the inner column: on the left in the lower row first, so
# that every path's odd unit sits at the same x.
set rows 8
set run [expr {$units_per_path / 4}]
set extra [expr {$units_per_path - 4 * $run}]
set half_columns [expr {$run + 3}]
array unset slot
for {set r 0} {$r < $rows} {incr r} {
    set path [expr {min($r, $rows - 1 - $r)}]
    foreach side {-1 1} {
        for {set j 2} {$j <= $run + 1} {incr j} {set slot($r,$side,$j) $path}
    }
}
for {set k 0} {$k < 4} {incr k} {
    set lower [expr {$rows - 1 - $k}]
    set spots [list [list $lower -1] [list $lower 1] [list $k -1]]
    foreach spot [lrange $spots 0 [expr {$extra - 1}]] {
        lassign $spot r side
        set slot($r,$side,1) $k
    }
}

proc row_y {r} {
    global rows unit_pitch_y
    expr {(($rows - 1) / 2.0 - $r) * $unit_pitch_y}
}

# ---------------------------------------------------------------- units
# The top contact covers a third of each unit, because Magic counts metal4
# over the bottom plate as wiring although the top plate shields it.
# Dummies tie their top plate to the bottom-plate contact.  A via4 on the
# bottom-plate contact of every unit grounds the shield line above it.
set unit [device cap_mim_m3_1 w $unit_size l $unit_size ccov 30]
set field_inner [expr {$node_x + $node_width + 3.0}]
set field_outer [expr {$field_inner + $half_columns * $unit_pitch_x}]
set field_half_height [expr {($rows + 2) * $unit_pitch_y / 2.0}]
set index 0
for {set i 0} {$i < $rows + 2} {incr i} {
    set r [expr {$i - 1}]
    set y [row_y $r]
    foreach side {-1 1} {
        for {set j 0} {$j < $half_columns} {incr j} {
            set x [expr {$side * ($field_inner + ($j + 0.5) * $unit_pitch_x)}]
            place $unit xc$index $x $y
            incr index
            if {[info exists slot($r,$side,$j)]} {
                rect via4 [expr {$x - 3.5}] [expr {$y - 1.1}] [expr {$x + 2.0}] [expr {$y + 1.1}]
            } else {
                rect metal4 [expr {$x + 3.0}] [expr {$y - 14.805}] [expr {$x + 15.5}] [expr {$y + 14.805}]
            }
            if {$i > 0} {
                set edge [expr {$y + $unit_pitch_y / 2.0}]
                rect metal4 [expr {$x + 15.3}] [expr {$edge - 1.0}] [expr {$x + 16.5}] [expr {$edge + 1.0}]
                rect via4 [expr {$x + 15.3}] [expr {$edge - 0.6}] [expr {$x + 16.5}] [expr {$edge + 0.6}]
            }
        }
    }
}

# ---------------------------------------------------------------- path lines
# One line a row, across the core to both halves of the field
set line_end [expr {$field_inner + ($run + 1.5) * $unit_pitch_x + 15.0}]
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set bus [lindex $buses [expr {min($r, $rows - 1 - $r)}]]
    rect metal5 -$line_end [expr {$y - $line_width / 2.0}] $line_end [expr {$y + $line_width / 2.0}]
    rect via4 [expr {$bus - 1.1}] [expr {$y - 1.1}] [expr {$bus + 1.1}] [expr {$y + 1.1}]
}

# ---------------------------------------------------------------- path buses
# Every bus runs the whole height of the active rows, although each path
# needs only the span from its strap to its two rows, so that the four
# paths carry equal bus capacitance to the shields beside them.
set bus_top [expr {[row_y 0] + $bus_width / 2.0}]
for {set k 0} {$k < 4} {incr k} {
    set bus [lindex $buses $k]
    rect metal4 [expr {$bus - $bus_width / 2.0}] -$bus_top [expr {$bus + $bus_width / 2.0}] $bus_top
    label path$k c metal4
}

# ---------------------------------------------------------------- shields
# Grounded metal5 lines on every row edge keep the path lines apart, and
# metal4 lines between the buses keep the buses apart.  Both meet in via4s
# at every crossing.
set edges {}
for {set i 0} {$i <= $rows} {incr i} {lappend edges [expr {[row_y $i] + $unit_pitch_y / 2.0}]}
set shield_top [expr {[lindex $edges 0] + $shield_width / 2.0}]
for {set s 0} {$s < 5} {incr s} {
    set x [expr {($s - 2) * $bus_pitch}]
    rect metal4 [expr {$x - $shield_width / 2.0}] -$shield_top [expr {$x + $shield_width / 2.0}] $shield_top
    foreach edge $edges {
        rect via4 [expr {$x - 0.6}] [expr {$edge - 0.6}] [expr {$x + 0.6}] [expr {$edge + 0.6}]
    }
}
foreach edge $edges {
    rect metal5 [expr {-$field_outer - 0.5}] [expr {$edge - $shield_width / 2.0}] \
                [expr {$field_outer + 0.5}] [expr {$edge + $shield_width / 2.0}]
}

# ---------------------------------------------------------------- ground
set vss_high [expr {$rows_top + 1.8}]
foreach side {-1 1} {
    set inner [expr {$side * ($field_inner - 2.0)}]
    set outer [expr {$side * $field_outer}]
    rect metal3 [expr {min($inner, $outer)}] -$field_half_height [expr {max($inner, $outer)}] $field_half_height
    foreach y [list $vss_high $vss_low] {
        set x1 [expr {$side * ($field_inner - 1.7)}]
        set x2 [expr {$side * ($field_inner - 0.3)}]
        rect via2 [expr {min($x1, $x2)}] [expr {$y - 0.6}] [expr {max($x1, $x2)}] [expr {$y + 0.6}]
    }
}
foreach y [list $vss_high $vss_low] {
    rect metal2 [expr {-$field_inner}] [expr {$y - 0.8}] $field_inner [expr {$y + 0.8}]
    rect via1 [expr {$vss_x - 0.4}] [expr {$y - 0.6}] [expr {$vss_x + 0.4}] [expr {$y + 0.6}]
}
rect metal1 [expr {$vss_x - 0.4}] [expr {$vss_low - 0.8}] [expr {$vss_x + 0.4}] [expr {$vss_high + 0.8}]
label_port vdd metal1 [expr {$vdd_x - 0.4}] $rows_bottom [expr {$vdd_x + 0.4}] $rows_top
label_port vss metal2 [expr {-$field_inner}] [expr {$vss_high - 0.8}] $field_inner [expr {$vss_high + 0.8}]

# ---------------------------------------------------------------- output
select top cell
gds write $output
quit -noprompt
