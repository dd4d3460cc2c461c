# Pelbuck power stage layout

# Run from the project root by make layout, which starts Magic with the kit's magicrc.
# All sizes in um. One segment is drawn from x = 0 at the left of its driver column.

# plan
# A segment's last metal3 column ends 0.61 um before the next segment's first, so a wider segment
# needs a larger pitch.
set segment_pitch 58.0
set segment_count 4
set left_margin 5.0
set pmos_y 120.0
set nmos_y 35.0
set top_edge 170.0
set finger_pitch 0.79

# columns on metal3: driver inputs, inverter outputs, switch gates
set pdrive_column {0.0 1.0}
set pout_column {3.3 5.3}
set pgate_column {7.29 8.89}
set ngate_column {47.89 50.09}
set nout_column {52.65 54.65}
set ndrive_column {56.39 57.39}

# devices: cell, generator, width, fingers, centre x, centre y, gate column
# Each switch is two halves with a tap column between them, so that no diffusion lies more than
# 15 um from a tap (latch-up rules LU.2 and LU.3).
set devices [list \
    [list pgup     pfet_g5v0d10v5 85 5  4.72   $pmos_y $pdrive_column] \
    [list pswitch  pfet_g5v0d10v5 85 25 18.66  $pmos_y $pgate_column] \
    [list pswitch  pfet_g5v0d10v5 85 25 40.5   $pmos_y $pgate_column] \
    [list ngup     pfet_g5v0d10v5 75 3  53.65  $pmos_y $ndrive_column] \
    [list pgdown   nfet_g5v0d10v5 48 4  4.325  $nmos_y $pdrive_column] \
    [list nswitch  nfet_g5v0d10v5 50 20 20.635 $nmos_y $ngate_column] \
    [list nswitch  nfet_g5v0d10v5 50 20 38.525 $nmos_y $ngate_column] \
    [list ngdown   nfet_g5v0d10v5 50 2  53.65  $nmos_y $ndrive_column]]

# tap columns between the devices, joined to the rings
set tap_columns {1.4 7.44 29.28 51.12 55.58}
set tap_width 0.6

# straps across the fingers: region centre, offsets, source net, drain pieces {net x1 x2}
set strap_rows [list \
    [list $pmos_y {-40 -30 -20 -10 0 10 20 30 40} vin \
        {{pout 2.4 6.25} {sw 8.44 50.72} {nout 52.12 55.18}}] \
    [list $nmos_y {-20 -10 0 10 20} pgnd \
        {{pout 2.4 6.25} {sw 9.09 47.69} {nout 52.515 54.785}}]]
set strap_half 2.0
set source_span {2.4 55.18}

# vertical power stripes on metal3 and metal4
set stripe_count 8
set stripe_start 9.29
set stripe_pitch 4.9
set stripe_width 3.9

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column {x0 column y1 y2} {
    rect m3 [expr {$x0 + [lindex $column 0]}] $y1 [expr {$x0 + [lindex $column 1]}] $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# device cells from the kit's generators
set drawn {}
foreach device $devices {
    lassign $device cell kind width fingers
    if {$cell in $drawn} continue
    lappend drawn $cell
    load $cell
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $width l 0.5 nf $fingers guard 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    puts "powerstage: drew $cell, $fingers fingers of $width um"
}

load powerstage
snap internal
box values 0 0 0 0

for {set segment 0} {$segment < $segment_count} {incr segment} {
    set x0 [expr {$left_margin + $segment * $segment_pitch}]

    # devices, finger stripes, gate bars
    foreach device $devices {
        lassign $device cell kind width fingers centre_x centre_y column
        set cx [expr {$x0 + $centre_x}]
        box values ${cx}um ${centre_y}um ${cx}um ${centre_y}um
        getcell $cell child 0 0
        set half [expr {$width / 2.0}]
        set first [expr {$cx - $fingers * $finger_pitch / 2.0}]
        # The generator's 0.23 um stripes are too narrow for via1, so they are widened to 0.32 um.
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$first + $k * $finger_pitch}]
            rect m1 [expr {$x - 0.16}] [expr {$centre_y - $half}] [expr {$x + 0.16}] [expr {$centre_y + $half}]
        }
        set column_left [expr {$x0 + [lindex $column 0]}]
        set column_right [expr {$x0 + [lindex $column 1]}]
        set bar_left [expr {min($first + 0.165, $column_left)}]
        set bar_right [expr {max($first + $fingers * $finger_pitch - 0.165, $column_right)}]
        foreach side {1 -1} {
            set inner [expr {$centre_y + $side * ($half + 0.205)}]
            set outer [expr {$centre_y + $side * ($half + 3.2)}]
            set y1 [expr {min($inner, $outer)}]
            set y2 [expr {max($inner, $outer)}]
            rect m1 $bar_left $y1 $bar_right $y2
            rect via1 $column_left $y1 $column_right $y2
            rect via2 $column_left $y1 $column_right $y2
        }
    }

    # gate and driver columns on metal3
    column $x0 $pdrive_column [expr {$nmos_y - 27.2}] [expr {$pmos_y + 45.7}]
    column $x0 $pgate_column [expr {$pmos_y - 45.7}] [expr {$pmos_y + 45.7}]
    column $x0 $ngate_column [expr {$nmos_y - 28.2}] [expr {$nmos_y + 28.2}]
    column $x0 $ndrive_column [expr {$nmos_y - 28.2}] [expr {$pmos_y + 40.7}]
    column $x0 $pout_column [expr {$nmos_y - 12.0}] [expr {$pmos_y + 32.0}]
    column $x0 $nout_column [expr {$nmos_y - 12.0}] [expr {$pmos_y + 32.0}]

    # tap columns
    foreach tap $tap_columns {
        set x1 [expr {$x0 + $tap}]
        set x2 [expr {$x1 + $tap_width}]
        rect mvnsd $x1 72.5 $x2 167.5
        rect mvnsc [expr {$x1 + 0.1}] 72.5 [expr {$x2 - 0.1}] 167.5
        rect mvpsd $x1 3.5 $x2 67.5
        rect mvpsc [expr {$x1 + 0.1}] 3.5 [expr {$x2 - 0.1}] 67.5
    }

    # power stripes on metal3 and metal4
    set stripes {}
    for {set i 0} {$i < $stripe_count} {incr i} {
        set x1 [expr {$x0 + $stripe_start + $i * $stripe_pitch}]
        set x2 [expr {$x1 + $stripe_width}]
        if {$i % 2 == 0} {
            lappend stripes [list vin $x1 $x2 [expr {$pmos_y - 42.0}] $top_edge]
            lappend stripes [list pgnd $x1 $x2 0.0 [expr {$nmos_y + 22.0}]]
        } else {
            lappend stripes [list sw $x1 $x2 0.0 [expr {$pmos_y + 42.0}]]
        }
    }
    set bands [list 2.0 [expr {$top_edge - 2.0}] [expr {($nmos_y + $pmos_y) / 2.0}]]
    foreach offset {-35 -25 -15 -5 5 15 25 35} {lappend bands [expr {$pmos_y + $offset}]}
    foreach offset {-15 -5 5 15} {lappend bands [expr {$nmos_y + $offset}]}
    foreach stripe $stripes {
        lassign $stripe net x1 x2 y1 y2
        rect m3 $x1 $y1 $x2 $y2
        rect m4 $x1 $y1 $x2 $y2
        foreach band $bands {
            if {$band - 1.5 > $y1 && $band + 1.5 < $y2} {
                rect via3 [expr {$x1 + 0.1}] [expr {$band - 1.0}] [expr {$x2 - 0.1}] [expr {$band + 1.0}]
            }
            if {$net eq "sw" && $band + 1.5 > $y1 && $band + 4.5 < $y2} {
                rect via4 [expr {$x1 + 0.1}] [expr {$band + 2.0}] [expr {$x2 - 0.1}] [expr {$band + 4.0}]
            }
        }
    }

    # switch-node plate on metal5
    # The switch node runs the whole height of the segment, so it gets the thick top metal as well.
    rect m5 [expr {$x0 + $stripe_start}] 0.0 \
        [expr {$x0 + $stripe_start + ($stripe_count - 1) * $stripe_pitch + $stripe_width}] [expr {$pmos_y + 42.0}]

    # straps on metal2 with their vias
    foreach region $strap_rows {
        lassign $region centre_y offsets source_net drain_pieces
        set index 0
        foreach offset $offsets {
            set y1 [expr {$centre_y + $offset - $strap_half}]
            set y2 [expr {$centre_y + $offset + $strap_half}]
            if {$index % 2 == 0} {
                set pieces [list [list $source_net {*}$source_span]]
                set terminal source
            } else {
                set pieces $drain_pieces
                set terminal drain
            }
            foreach piece $pieces {
                lassign $piece net a b
                rect m2 [expr {$x0 + $a}] $y1 [expr {$x0 + $b}] $y2
                # metal3 stripes of the same net
                foreach stripe $stripes {
                    lassign $stripe stripe_net sx1 sx2 sy1 sy2
                    if {$stripe_net eq $net && $sy1 < $y1 && $sy2 > $y2} {
                        rect via2 [expr {$sx1 + 0.1}] [expr {$y1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$y2 - 0.1}]
                    }
                }
                # inverter output columns
                foreach {output column} [list pout $pout_column nout $nout_column] {
                    if {$net eq $output} {
                        rect via2 [expr {$x0 + [lindex $column 0] + 0.1}] [expr {$y1 + 0.1}] \
                            [expr {$x0 + [lindex $column 1] - 0.1}] [expr {$y2 - 0.1}]
                    }
                }
            }
            # finger stripes of this terminal under the strap
            foreach device $devices {
                lassign $device cell kind width fingers centre_x device_y
                if {$device_y != $centre_y} continue
                set first [expr {$x0 + $centre_x - $fingers * $finger_pitch / 2.0}]
                set v1 [expr {max($y1, $device_y - $width / 2.0 + 0.1)}]
                set v2 [expr {min($y2, $device_y + $width / 2.0 - 0.1)}]
                if {$v2 - $v1 < 0.5} continue
                set k [expr {$terminal eq "drain" ? 0 : 1}]
                for {} {$k <= $fingers} {incr k 2} {
                    set x [expr {$first + $k * $finger_pitch}]
                    rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
                }
            }
            incr index
        }
    }

    # segment ports
    port_label vin$segment m3 [expr {$x0 + $stripe_start}] [expr {$top_edge - 1.0}] [expr {$x0 + $stripe_start + $stripe_width}] $top_edge
    port_label sw$segment m3 [expr {$x0 + $stripe_start + $stripe_pitch}] 0 [expr {$x0 + $stripe_start + $stripe_pitch + $stripe_width}] 1.0
    port_label pgnd$segment m3 [expr {$x0 + $stripe_start}] 0 [expr {$x0 + $stripe_start + $stripe_width}] 1.0
    foreach {name column y} [list pdrive $pdrive_column [expr {$nmos_y + 40.0}] \
            ndrive $ndrive_column [expr {$nmos_y + 40.0}] pout $pout_column [expr {$nmos_y + 40.0}] \
            nout $nout_column [expr {$nmos_y + 40.0}] pgate $pgate_column $pmos_y \
            ngate $ngate_column $nmos_y] {
        port_label $name$segment m3 [expr {$x0 + [lindex $column 0]}] $y \
            [expr {$x0 + [lindex $column 1]}] [expr {$y + 1.0}]
    }
    puts "powerstage: segment $segment done"
}

# rings: side rectangles of tap, contact and metal1
proc ring {tap contact left bottom right top} {
    foreach {layer half} [list $tap 0.4 $contact 0.2 viali 0.15] {
        rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
        rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
        rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
        rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
    }
}
set ring_left [expr {$left_margin - 2.5}]
set ring_right [expr {$left_margin + ($segment_count - 1) * $segment_pitch + 58.5}]

# n-well with its guard ring
rect nwell [expr {$ring_left - 1.5}] 71.0 [expr {$ring_right + 1.5}] 169.0
ring mvnsd mvnsc $ring_left 72.5 $ring_right 167.5
port_label well m1 [expr {$ring_left - 0.15}] 100.0 [expr {$ring_left + 0.15}] 101.0

# substrate ring
ring mvpsd mvpsc $ring_left 3.5 $ring_right 67.5
port_label substrate m1 [expr {$ring_left - 0.15}] 30.0 [expr {$ring_left + 0.15}] 31.0

# write
select top cell
puts "powerstage: area [box width] x [box height] internal units"
file mkdir build/gds
gds write build/gds/powerstage.gds
puts "powerstage: wrote build/gds/powerstage.gds"
quit -noprompt
