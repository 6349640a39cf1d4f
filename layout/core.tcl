# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# reads NETLIST_DIR (netlisted leaves), CORE_NETLIST and LAYOUT_DIR from the environment

set netlist_dir [file normalize $env(NETLIST_DIR)]
set core_netlist [file normalize $env(CORE_NETLIST)]
set layout_dir [file normalize $env(LAYOUT_DIR)]
file mkdir $layout_dir
cd $layout_dir

# grid and wiring rules, um
set grid 0.005
set device_gap 0.35
set track_pitch 0.6
set track_width 0.26
set channel_margin 0.4
set spine_pitch 1.2
set bus_pitch 0.8
set bus_width 0.3
set leaf_gap 2.0
set finger_max 3.5
set segment_max 31.0
set unit_track_pitch 1.4
set leaf_width 40.0

# nets that must not be kicked by logic: the ramp, the trip reference and the bias lines;
# their spines and bus tracks stand together between the VDD and VSS ones
set quiet_nets {RAMP PBIAS VREF NBIAS}

proc shielded_order {nets} {
    global quiet_nets
    set quiet [lmap net $quiet_nets {expr {$net in $nets ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $quiet || $net in {VDD VSS} ? [continue] : $net}}]
    set head {}
    if {"VDD" in $nets} {lappend head VDD}
    lappend head {*}$quiet
    if {"VSS" in $nets} {lappend head VSS}
    return [concat $head $rest]
}

proc fail {message} {
    puts stderr "core.tcl: $message"
    quit -noprompt
    exit 1
}

proc grid_round {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# while a block is built its paint is kept, in the block's own frame, until it has a place
set recording 0
set pending {}
proc draw {layer x1 y1 x2 y2} {
    global recording pending
    if {$recording} {
        lappend pending [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box [grid_round $x1]um [grid_round $y1]um [grid_round $x2]um [grid_round $y2]um
    paint $layer
}

set current_cell ""
proc edit {cell} {
    global current_cell
    set current_cell $cell
    load $cell
}

# contacts

proc via1_at {x y m1_long} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1_long eq "x"} {
        draw metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    draw metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# one tap strip, 0.17 um high, with its contacts up to metal1
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    draw $diff $x1 $y $x2 [expr {$y + 0.17}]
    draw ${diff}cont [expr {$x1 + 0.15}] $y [expr {$x2 - 0.15}] [expr {$y + 0.17}]
    draw locali $x1 $y $x2 [expr {$y + 0.17}]
    draw viali [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    draw metal1 [expr {$x1 + 0.24}] [expr {$y - 0.03}] [expr {$x2 - 0.24}] [expr {$y + 0.2}]
}

# netlist reading

proc read_subckts {path} {
    if {![file exists $path]} {fail "missing netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {fail "continuation with nothing before it in $path"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current ports [lrange $words 2 end]
            dict set subckts $current devices {}
            dict set subckts $current skipped {}
            dict set subckts $current instances {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            set kind [string index $first 0]
            if {$kind eq "x"} {
                set model_at -1
                for {set i 1} {$i < [llength $words]} {incr i} {
                    if {[string match "sky130_fd_pr__*" [lindex $words $i]]} {set model_at $i; break}
                    if {[string first "=" [lindex $words $i]] >= 0} break
                }
                if {$model_at < 0} {
                    set end [llength $words]
                    for {set i 1} {$i < [llength $words]} {incr i} {
                        if {[string first "=" [lindex $words $i]] >= 0} {set end $i; break}
                    }
                    dict with subckts $current {
                        lappend instances [list [lindex $words 0] [lrange $words 1 [expr {$end - 2}]] [lindex $words [expr {$end - 1}]]]
                    }
                    continue
                }
                set params [dict create]
                foreach {all key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $line] {
                    dict set params [string tolower $key] [string trim $value "'"]
                }
                set device [dict create name [lindex $words 0] model [lindex $words $model_at] \
                    nets [lrange $words 1 [expr {$model_at - 1}]] params $params]
                dict with subckts $current {lappend devices $device}
            } else {
                dict with subckts $current {lappend skipped [lindex $words 0]}
            }
        }
    }
    return $subckts
}

proc param {device key default} {
    set params [dict get $device params]
    if {[dict exists $params $key]} {
        set value [dict get $params $key]
        if {![string is double -strict $value]} {fail "[dict get $device name]: $key=$value is not a number"}
        return $value
    }
    return $default
}

proc device_kind {device} {
    set model [dict get $device model]
    if {[regexp {__[np]fet_} $model]} {return mos}
    if {[regexp {__res_high_po} $model]} {return res}
    if {[regexp {__cap_mim_m3} $model]} {return cap}
    fail "[dict get $device name]: no drawing for $model"
}

proc is_pmos {device} {
    return [regexp {__pfet_} [dict get $device model]]
}

proc net_of {device index} {
    return [lindex [dict get $device nets] $index]
}

# m copies and nf fingers become parallel devices of their own, a wide device is cut into
# parallel fingers, and a long resistor into series segments; LVS merges both back
proc expand_devices {devices} {
    global finger_max segment_max
    set result {}
    foreach device $devices {
        set copies [expr {int([param $device m 1] * [param $device mult 1])}]
        set kind [device_kind $device]
        set pieces 1
        if {$kind eq "mos"} {
            set width [param $device w 0]
            set pieces [expr {max(int([param $device nf 1]), int(ceil($width / $finger_max - 1e-9)))}]
        } elseif {$kind eq "res"} {
            set pieces [expr {int(ceil([param $device l 0] / $segment_max - 1e-9))}]
        }
        for {set c 0} {$c < $copies} {incr c} {
            set base [dict get $device name]
            if {$copies > 1} {set base "${base}_$c"}
            for {set f 0} {$f < $pieces} {incr f} {
                set copy $device
                if {$pieces > 1} {dict set copy name "${base}_$f"} else {dict set copy name $base}
                if {$kind eq "mos" && $pieces > 1} {
                    dict set copy params w [expr {double([param $device w 0]) / $pieces}]
                    dict set copy params nf 1
                }
                if {$kind eq "res" && $pieces > 1} {
                    dict set copy params l [expr {double([param $device l 0]) / $pieces}]
                    lassign [dict get $device nets] r0 r1 body
                    set from [expr {$f == 0 ? $r0 : "${base}_n$f"}]
                    set to [expr {$f == $pieces - 1 ? $r1 : "${base}_n[expr {$f + 1}]"}]
                    dict set copy nets [list $from $to $body]
                }
                lappend result $copy
            }
        }
    }
    return $result
}

# device drawings and their geometry

proc generator_args {device {gate_side down}} {
    set model [dict get $device model]
    switch [device_kind $device] {
        mos {
            set top [expr {$gate_side eq "up"}]
            return [list sky130::$model w [grid_round [param $device w 0]] l [grid_round [param $device l 0]] \
                nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
        }
        res {return [list sky130::$model l [grid_round [param $device l 0]] m 1 guard 0]}
        cap {return [list sky130::$model w [grid_round [param $device w 0]] l [grid_round [param $device l 0]] m 1 ccov 30]}
    }
}

proc read_mag_rects {path} {
    set handle [open $path]
    set layer ""
    set rects [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ni {checkpaint properties}} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# terminals {index x y side contact} in the cell's own frame; side is where the wire leaves
proc device_geometry {device {gate_side down} {sd_side up}} {
    global geometry_cache current_cell
    set args [generator_args $device $gate_side]
    set key [list $args $sd_side]
    if {[info exists geometry_cache($key)]} {return $geometry_cache($key)}
    load device_scratch
    box 0 0 0 0
    magic::gencell {*}[linsert $args 1 probe]
    set cell [lindex [cellname list children device_scratch] 0]
    writeall force $cell
    select cell probe
    delete
    set rects [read_mag_rects $cell.mag]
    set all {}
    dict for {layer list} $rects {lappend all {*}$list}
    set extent [bounds $all]
    set origin [lrange $extent 0 1]
    set terminals {}
    set info [dict create]
    switch [device_kind $device] {
        mos {
            set diffc [expr {[dict exists $rects pdiffc] ? "pdiffc" : "ndiffc"}]
            set columns [lsort -real -index 0 [dict get $rects $diffc]]
            if {[llength $columns] != 2} {fail "[dict get $device name]: expected two diffusion contacts"}
            set metal [dict get $rects metal1]
            set sd {}
            foreach column $columns {
                lassign [center $column] cx cy
                set top -1e9; set bottom 1e9
                foreach m $metal {
                    if {[lindex $m 0] <= $cx && [lindex $m 2] >= $cx} {
                        set top [expr {max($top, [lindex $m 3])}]
                        set bottom [expr {min($bottom, [lindex $m 1])}]
                    }
                }
                set y [expr {$sd_side eq "up" ? $top - 0.16 : $bottom + 0.16}]
                lappend sd [list $cx $y $sd_side sd]
                dict lappend info columns [list $cx $bottom $top]
            }
            lassign [center [lindex [dict get $rects polycont] 0]] gx gy
            set terminals [list [list 0 {*}[lindex $sd 0]] [list 1 $gx $gy $gate_side gate] [list 2 {*}[lindex $sd 1]]]
            lassign [bounds [dict get $rects polycont]] px1 py1 px2 py2
            set gate_metal {}
            foreach m $metal {
                lassign $m a b c d
                if {$d >= $py1 - 0.035 && $b <= $py2 + 0.035 && $c >= $px1 && $a <= $px2} {lappend gate_metal $m}
            }
            dict set info gate [bounds $gate_metal]
            dict set info diff [bounds [dict get $rects [expr {$diffc eq "pdiffc" ? "pdiff" : "ndiff"}]]]
        }
        res {
            set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
            lassign [bounds [dict get $rects metal1]] mx1 my1 mx2 my2
            set x [lindex [center [lindex $ends 0]] 0]
            set terminals [list [list 0 $x [expr {$my1 + 0.16}] down sd] [list 1 $x [expr {$my2 - 0.16}] up sd]]
            dict set info heads [list $mx1 $mx2 $my1 $my2]
        }
        cap {
            # top plate leaves on metal4 over the plate's upper edge, bottom plate on metal3 under it
            lassign [bounds [dict get $rects metal3]] px1 py1 px2 py2
            lassign [bounds [dict get $rects mimcapcontact]] cx1 cy1 cx2 cy2
            set x [expr {($cx1 + $cx2) / 2.0}]
            set terminals [list [list 0 $x [expr {$py2 + 1.75}] up plate] [list 1 $x [expr {$py1 - 0.8}] down plate]]
            lset extent 3 [expr {$py2 + 2.6}]
            lset extent 1 [expr {$py1 - 1.1}]
            # side margins, so that a neighbour's metal3 keeps 1.34 um from the plate (capm.11)
            lset extent 0 [expr {[lindex $extent 0] - 1.4}]
            lset extent 2 [expr {[lindex $extent 2] + 1.4}]
            dict set info plate [list $px1 $py1 $px2 $py2 $cy2]
        }
    }
    set geometry [dict create args $args extent $extent origin $origin terminals $terminals info $info]
    set geometry_cache($key) $geometry
    if {$current_cell ne ""} {load $current_cell}
    return $geometry
}

set serial 0
proc place_device {device geometry ox oy} {
    global serial
    lassign [dict get $geometry origin] fx fy
    set x [grid_round [expr {$ox + $fx}]]
    set y [grid_round [expr {$oy + $fy}]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell {*}[linsert [dict get $geometry args] 1 [format "D%d_%s" [incr serial] [regsub -all {[^A-Za-z0-9_]} [dict get $device name] _]]]
}

# current units: PMOS with gate PBIAS and source VDD; a unit whose drain feeds the
# source of another such PMOS of its size is the upper half of a stacked unit
proc current_units {devices} {
    set units {}
    foreach device $devices {
        if {[device_kind $device] eq "mos" && [is_pmos $device] && [net_of $device 1] eq "PBIAS"} {
            lappend units $device
        }
    }
    set singles [dict create]
    set stacks [dict create]
    foreach device $units {
        if {[net_of $device 2] ne "VDD"} continue
        set lower ""
        foreach other $units {
            if {[net_of $other 2] eq [net_of $device 0] && [generator_args $other] eq [generator_args $device]} {set lower $other}
        }
        if {$lower eq ""} {
            dict lappend singles [net_of $device 0] [list $device]
        } else {
            dict lappend stacks [net_of $lower 0] [list $device $lower]
        }
    }
    return [list $singles $stacks]
}

proc without {devices drop} {
    set names [lmap device $drop {dict get $device name}]
    set kept {}
    foreach device $devices {
        if {[dict get $device name] ni $names} {lappend kept $device}
    }
    return $kept
}

# common-centroid rows of two slots; slot (r, c) mirrors (rows-1-r, 1-c) through the centre.
# Groups take whole mirrored row pairs from the centre outwards, smallest first, and what is
# left over fills mixed rows at the centre; spare slots hold dummies.
proc centroid_slots {groups rows_wanted} {
    set order [lsort -integer -index 1 [lmap {net members} $groups {list $net [llength $members]}]]
    set whole {}
    set odd {}
    foreach entry $order {
        lassign $entry net count
        set quads [expr {$count / 4}]
        for {set q 0} {$q < $quads} {incr q} {lappend whole $net}
        for {set k [expr {$quads * 4}]} {$k < $count} {incr k} {lappend odd $net}
    }
    # leftovers in mirrored slot pairs, equal nets together where they can be
    set pairs {}
    set singles {}
    foreach net [lsort -unique $odd] {
        set n [llength [lsearch -all $odd $net]]
        for {set k 0} {$k < $n / 2} {incr k} {lappend pairs [list $net $net]}
        if {$n % 2} {lappend singles $net}
    }
    foreach {a b} $singles {lappend pairs [list $a $b]}
    if {[llength $pairs] % 2} {lappend pairs {"" ""}}
    # two slot pairs fill a mirrored row pair: upper row {p0.a p1.a}, lower row {p1.b p0.b}
    set row_pairs {}
    for {set i 0} {$i < [llength $pairs]} {incr i 2} {
        lassign [lindex $pairs $i] a0 b0
        lassign [lindex $pairs [expr {$i + 1}]] a1 b1
        lappend row_pairs [list [list $a0 $a1] [list $b1 $b0]]
    }
    foreach net $whole {lappend row_pairs [list [list $net $net] [list $net $net]]}
    set half [expr {max([llength $row_pairs], $rows_wanted / 2)}]
    while {[llength $row_pairs] < $half} {lappend row_pairs [list {"" ""} {"" ""}]}
    # upper half listed from the centre up, lower half from the centre down
    set upper {}
    set lower {}
    foreach rp $row_pairs {
        lappend upper [lindex $rp 0]
        lappend lower [lindex $rp 1]
    }
    return [list $upper $lower]
}

proc pop_member {groups_var net} {
    upvar $groups_var groups
    if {$net eq ""} {return ""}
    set members [dict get $groups $net]
    dict set groups $net [lrange $members 1 end]
    return [lindex $members 0]
}

# a block of unit rows; each row is {left right} with every entry a list of the devices in
# that slot (one unit, or the two halves of a stacked unit) or "" for a dummy.
# Rows stand 1.03 um apart in one well with a tap row on the outer side, a dummy row at
# either end, dummies at both ends of every row, and the gate line and supply rails on metal1.
# Drains leave on metal2 jogs to a metal3 line a drain net; these lines leave the block on
# the side named by lines_side, the supply and bias on the other.
proc unit_block {rows kind lines_side stacked {order {}}} {
    global unit_track_pitch
    set sample ""
    foreach row $rows {
        foreach slot $row {
            if {$slot ne "" && $sample eq ""} {set sample [lindex $slot 0]}
        }
    }
    if {$sample eq ""} {fail "unit block with no units"}
    set geometry [device_geometry $sample down up]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set info [dict get $geometry info]
    lassign [dict get $info diff] dx1 dy1 dx2 dy2
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    lassign [lindex [dict get $info columns] 0] left_x cb ct
    lassign [lindex [dict get $info columns] 1] right_x
    set pitch [expr {$dx2 - $dx1 + 0.27}]
    set unit_row_pitch [expr {$dy2 - $dy1 + 1.03}]
    set contact_y [expr {($cb + $ct) / 2.0}]
    set raised_y [expr {$ct + 0.21}]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    set all_rows [concat [list {"" ""}] $rows [list {"" ""}]]
    set count [llength $all_rows]
    # cell origin of slot k in row j
    set x0 [expr {1.0 - $dx1}]
    set y0 [expr {0.9 - $gy1}]
    set centers [lmap k {0 1 2 3} {expr {$x0 + $k * $pitch}}]
    set width [expr {$x0 + 3 * $pitch + $dx2}]
    set middle [expr {($count - 1) * $unit_row_pitch > 26.0 ? $count / 2 : 0}]
    set middle_gap [expr {$middle ? 1.0 : 0.0}]
    set height [expr {$y0 + ($count - 1) * $unit_row_pitch + $middle_gap + $dy2 + 0.5}]
    set drain_x [expr {[lindex $centers 1] + ($right_x + [lindex $centers 2] - [lindex $centers 1] + $left_x) / 2.0}]

    # tracks for the drain nets, alternately right and left of the drain column
    if {$stacked} {
        set drain_x [expr {[lindex $centers 2] + $right_x - 3.0}]
    }
    set nets {}
    foreach row $rows {
        foreach slot [expr {$stacked ? [lrange $row 1 1] : $row}] {
            if {$slot ne ""} {
                set net [net_of [lindex $slot end] 0]
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    if {[llength $order]} {
        set nets [concat [lmap net $order {expr {$net in $nets ? $net : [continue]}}] [lmap net $nets {expr {$net in $order ? [continue] : $net}}]]
    }
    set tracks [dict create]
    set k 0
    foreach net $nets {
        set side [expr {$k % 2 ? -1 : 1}]
        dict set tracks $net [expr {$drain_x + $side * (1.0 + ($k / 2) * $unit_track_pitch)}]
        incr k
    }
    set bias_x [expr {[lindex $centers 1] - 2.0}]

    set draw_list {}
    set reach [dict create]
    for {set j 0} {$j < $count} {incr j} {
        set row [lindex $all_rows $j]
        set oy [expr {$y0 + $j * $unit_row_pitch + ($middle && $j >= $middle ? $middle_gap : 0.0)}]
        set filled [expr {[lindex $row 0] ne "" || [lindex $row 1] ne ""}]
        # devices, left dummy, the two slots, right dummy
        set slots [list "" {*}$row ""]
        set kinds {}
        for {set k 0} {$k < 4} {incr k} {
            set slot [lindex $slots $k]
            set cx [lindex $centers $k]
            if {$slot eq ""} {
                lappend draw_list [list $sample $cx $oy dummy]
            } else {
                lappend draw_list [list [lindex $slot 0] $cx $oy unit]
            }
        }
        set cy [expr {$oy + $contact_y}]
        set gy [expr {$oy + $gate_y}]
        set c0 [lindex $centers 0]; set c1 [lindex $centers 1]; set c2 [lindex $centers 2]; set c3 [lindex $centers 3]
        # supply: outer contacts of the dummies, their gates and the units' sources
        draw metal1 [expr {$c0 + $left_x - 0.115}] [expr {$oy + $cb}] [expr {$c1 + $left_x + 0.115}] [expr {$oy + $ct}]
        draw metal1 [expr {$c0 + $left_x - 0.115}] [expr {$oy + $gy1}] [expr {$c0 + $gx2}] [expr {$oy + $gy2}]
        draw metal1 [expr {$c3 + $gx1}] [expr {$oy + $gy1}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $gy2}]
        if {!$stacked || !$filled} {
            draw metal1 [expr {$c2 + $right_x - 0.115}] [expr {$oy + $cb}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $ct}]
        } else {
            draw metal1 [expr {$c3 + $left_x - 0.115}] [expr {$oy + $cb}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $ct}]
        }
        if {!$filled} {
            # a dummy row: every terminal on the supply
            draw metal1 [expr {$c0 + $left_x - 0.115}] [expr {$oy + $cb}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $ct}]
            draw metal1 [expr {$c0 + $left_x - 0.115}] [expr {$oy + $gy1}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $gy2}]
            continue
        }
        # gate line, with a dummy in a slot tied to the supply instead
        set left_slot [lindex $row 0]
        set right_slot [lindex $row 1]
        if {$left_slot ne "" && $right_slot ne ""} {
            draw metal1 [expr {$c1 + $gx1}] [expr {$oy + $gy1}] [expr {$c2 + $gx2}] [expr {$oy + $gy2}]
        } elseif {$left_slot eq ""} {
            # a dummy in the slot: every terminal on the supply
            draw metal1 [expr {$c0 + $left_x - 0.115}] [expr {$oy + $cb}] [expr {$c1 + $right_x + 0.115}] [expr {$oy + $ct}]
            draw metal1 [expr {$c1 + $left_x - 0.115}] [expr {$oy + $gy1}] [expr {$c1 + $gx2}] [expr {$oy + $gy2}]
            draw metal1 [expr {$c1 + $left_x - 0.115}] [expr {$oy + $gy1}] [expr {$c1 + $left_x + 0.115}] [expr {$oy + $ct}]
            draw metal1 [expr {$c2 + $gx1}] [expr {$oy + $gy1}] [expr {$c2 + $gx2}] [expr {$oy + $gy2}]
        } else {
            draw metal1 [expr {$c2 + $left_x - 0.115}] [expr {$oy + $cb}] [expr {$c3 + $right_x + 0.115}] [expr {$oy + $ct}]
            draw metal1 [expr {$c2 + $gx1}] [expr {$oy + $gy1}] [expr {$c2 + $right_x + 0.115}] [expr {$oy + $gy2}]
            draw metal1 [expr {$c2 + $right_x - 0.115}] [expr {$oy + $gy1}] [expr {$c2 + $right_x + 0.115}] [expr {$oy + $ct}]
            draw metal1 [expr {$c1 + $gx1}] [expr {$oy + $gy1}] [expr {$c1 + $gx2}] [expr {$oy + $gy2}]
        }
        set bias_slot [expr {$left_slot ne "" ? 1 : 2}]
        if {$bias_slot == 1} {
            via1_at $bias_x $gy x
        } else {
            set bx [expr {$c2 + 2.0}]
            via1_at $bx $gy x
            draw metal2 [expr {$bias_x - 0.13}] [expr {$gy - 0.16}] [expr {$bx + 0.13}] [expr {$gy + 0.16}]
        }
        dict lappend reach bias $gy
        if {$stacked} {
            # upper half on the left, lower half on the right, joined on metal1
            draw metal1 [expr {$c1 + $right_x - 0.115}] [expr {$oy + $cb}] [expr {$c2 + $left_x + 0.115}] [expr {$oy + $ct}]
            set net [net_of [lindex $right_slot end] 0]
            set x [expr {$c2 + $right_x}]
            via1_at $x $cy y
            set tx [dict get $tracks $net]
            draw metal2 [expr {min($x, $tx)}] [expr {$cy - 0.07}] [expr {max($x, $tx)}] [expr {$cy + 0.07}]
            via2_at $tx $cy
            dict lappend reach $net $cy
            continue
        }
        set left_net [expr {$left_slot eq "" ? "" : [net_of [lindex $left_slot 0] 0]}]
        set right_net [expr {$right_slot eq "" ? "" : [net_of [lindex $right_slot 0] 0]}]
        set ax [expr {$c1 + $right_x}]
        set bx [expr {$c2 + $left_x}]
        if {$left_net eq "" || $right_net eq ""} {
            set net [expr {$left_net eq "" ? $right_net : $left_net}]
            set x [expr {$left_net eq "" ? $bx : $ax}]
            via1_at $x $cy y
            set tx [dict get $tracks $net]
            draw metal2 [expr {min($x, $tx)}] [expr {$cy - 0.07}] [expr {max($x, $tx)}] [expr {$cy + 0.07}]
            via2_at $tx $cy
            dict lappend reach $net $cy
        } elseif {$left_net eq $right_net} {
            draw metal1 [expr {$ax - 0.115}] [expr {$oy + $cb}] [expr {$bx + 0.115}] [expr {$oy + $ct}]
            set x [expr {($ax + $bx) / 2.0}]
            via1_at $x $cy x
            set tx [dict get $tracks $left_net]
            draw metal2 [expr {min($x, $tx)}] [expr {$cy - 0.07}] [expr {max($x, $tx)}] [expr {$cy + 0.07}]
            via2_at $tx $cy
            dict lappend reach $left_net $cy
        } else {
            # two nets: the right drain rises above its contact so that both jogs can pass
            via1_at $ax $cy y
            set tx [dict get $tracks $left_net]
            draw metal2 [expr {min($ax, $tx)}] [expr {$cy - 0.07}] [expr {max($ax, $tx)}] [expr {$cy + 0.07}]
            via2_at $tx $cy
            dict lappend reach $left_net $cy
            set ry [expr {$oy + $raised_y}]
            draw metal1 [expr {$bx - 0.115}] [expr {$oy + $cb}] [expr {$bx + 0.115}] [expr {$ry + 0.16}]
            via1_at $bx $ry y
            set tx [dict get $tracks $right_net]
            draw metal2 [expr {min($bx, $tx)}] [expr {$ry - 0.07}] [expr {max($bx, $tx)}] [expr {$ry + 0.07}]
            via2_at $tx $ry
            dict lappend reach $right_net $ry
        }
    }

    # rails, bias line and tap row
    set rail_left [expr {[lindex $centers 0] + $left_x}]
    set rail_right [expr {[lindex $centers 3] + $right_x}]
    set first_y [expr {$y0 + $gy1}]
    set last_y [expr {$y0 + ($count - 1) * $unit_row_pitch + $middle_gap + $ct}]
    set tap_y [expr {$lines_side eq "down" ? $last_y + 0.5 : $first_y - 0.67}]
    # a tap row at either end, and one in the middle of a tall block, for latch-up
    set taps [list [expr {$last_y + 0.5}] [expr {$first_y - 0.67}]]
    if {$middle} {
        lappend taps [expr {$y0 + $middle * $unit_row_pitch + $gy1 - 0.085 - $unit_row_pitch / 2.0 + $middle_gap / 2.0 + 0.3}]
    }
    foreach x [list $rail_left $rail_right] {
        draw metal1 [expr {$x - 0.115}] [expr {$first_y - 0.67}] [expr {$x + 0.115}] [expr {$last_y + 0.7}]
    }
    foreach y $taps {
        tap_strip $kind [expr {$rail_left - 0.3}] [expr {$rail_right + 0.3}] $y
    }
    set well_y1 [expr {$first_y - 0.67 - 0.4}]
    set well_y2 [expr {$last_y + 0.5 + 0.17 + 0.4}]
    if {$kind eq "p"} {
        draw nwell [expr {$rail_left - 0.7}] $well_y1 [expr {$rail_right + 0.7}] $well_y2
    }
    set height [expr {max($height, $well_y2 + 0.1)}]
    set ys [lsort -real [dict get $reach bias]]
    set supply_y [expr {$lines_side eq "down" ? $height : 0.0}]
    if {$lines_side eq "down"} {
        draw metal2 [expr {$bias_x - 0.07}] [lindex $ys 0] [expr {$bias_x + 0.07}] $height
    } else {
        draw metal2 [expr {$bias_x - 0.07}] 0 [expr {$bias_x + 0.07}] [lindex $ys end]
    }

    # the drain lines run from their farthest row to the block's edge
    set terminals {}
    set supply_side [expr {$lines_side eq "down" ? "up" : "down"}]
    lappend terminals [list PBIAS $bias_x $supply_y $supply_side m2]
    lappend terminals [list VDD $rail_left $tap_y $supply_side m1]
    set line_nets {}
    foreach net $nets {
        set x [dict get $tracks $net]
        set ys [lsort -real [dict get $reach $net]]
        set edge [expr {$lines_side eq "down" ? 0.0 : $height}]
        set far [expr {$lines_side eq "down" ? [lindex $ys end] : [lindex $ys 0]}]
        draw metal3 [expr {$x - 0.15}] [expr {min($edge, $far) - 0.2}] [expr {$x + 0.15}] [expr {max($edge, $far) + 0.2}]
        lappend line_nets [list $net $x]
    }
    set block [dict create width [expr {$rail_right + 1.0}] height $height draw $draw_list terminals $terminals \
        lines $line_nets lines_side $lines_side]
    return $block
}

# pairs of equal devices on one source that is not a supply, e.g. a comparator input pair
proc matched_pairs {devices} {
    set pairs {}
    set taken {}
    foreach a $devices {
        if {[device_kind $a] ne "mos" || [dict get $a name] in $taken} continue
        foreach b $devices {
            if {$a eq $b || [dict get $b name] in $taken || [device_kind $b] ne "mos"} continue
            if {[net_of $a 2] eq [net_of $b 2] && [net_of $a 2] ni {VDD VSS}
                && [generator_args $a] eq [generator_args $b] && [net_of $a 1] ne [net_of $b 1]} {
                lappend pairs [list $a $b]
                lappend taken [dict get $a name] [dict get $b name]
                break
            }
        }
    }
    return $pairs
}

proc dummy_of {device supply} {
    set dummy $device
    dict set dummy name "dummy"
    dict set dummy nets [lrepeat [llength [dict get $device nets]] $supply]
    return $dummy
}

# resistors in series through nets that join exactly two of them and nothing else
proc resistor_chains {devices} {
    set uses [dict create]
    foreach device $devices {
        foreach net [lsort -unique [dict get $device nets]] {dict incr uses $net}
    }
    set resistors {}
    foreach device $devices {
        if {[device_kind $device] eq "res"} {lappend resistors $device}
    }
    set chains {}
    set left $resistors
    while {[llength $left]} {
        # start at a resistor whose first end is not shared with another resistor of the chain
        set start ""
        foreach r $left {
            set end [net_of $r 0]
            set inner 0
            foreach o $left {
                if {$o ne $r && [net_of $o 1] eq $end && [dict get $uses $end] == 2} {set inner 1}
            }
            if {!$inner} {set start $r; break}
        }
        if {$start eq ""} {set start [lindex $left 0]}
        set chain [list $start]
        set left [without $left [list $start]]
        while 1 {
            set tail [net_of [lindex $chain end] 1]
            if {[dict get $uses $tail] != 2} break
            set next ""
            foreach o $left {
                if {[net_of $o 0] eq $tail} {set next $o; break}
                if {[net_of $o 1] eq $tail} {
                    set next $o
                    dict set next nets [list [net_of $o 1] [net_of $o 0] [net_of $o 2]]
                    break
                }
            }
            if {$next eq ""} break
            lappend chain $next
            set left [without $left [list $next]]
        }
        lappend chains $chain
    }
    return $chains
}

# a resistor chain folded into segments side by side, joined head to head on metal1
proc chain_block {chain} {
    set geometry [device_geometry [lindex $chain 0]]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    lassign [dict get [dict get $geometry info] heads] hx1 hx2 hy1 hy2
    set pitch 0.83
    set draw_list {}
    set terminals {}
    set n [llength $chain]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {0.5 - $ex1 + $i * $pitch}]
        set segment [lindex $chain $i]
        set g [device_geometry $segment]
        if {[dict get $g args] ne [dict get $geometry args]} {fail "[dict get $segment name]: segments of one chain differ"}
        lappend draw_list [list $segment $x [expr {0.5 - $ey1}] device]
        if {$i < $n - 1} {
            set y [expr {$i % 2 ? 0.5 - $ey1 + $hy1 : 0.5 - $ey1 + $hy2 - 0.3}]
            draw metal1 [expr {$x + $hx1}] $y [expr {$x + $pitch + $hx2}] [expr {$y + 0.3}]
        }
    }
    set first [lindex $chain 0]
    set last [lindex $chain end]
    set x0 [expr {0.5 - $ex1}]
    set xn [expr {$x0 + ($n - 1) * $pitch}]
    set bottom [expr {0.5 - $ey1 + $hy1 + 0.16}]
    set top [expr {0.5 - $ey1 + $hy2 - 0.16}]
    lappend terminals [list [net_of $first 0] $x0 $bottom down sd]
    if {$n % 2} {
        lappend terminals [list [net_of $last 1] $xn $top up sd]
    } else {
        lappend terminals [list [net_of $last 1] $xn $bottom down sd]
    }
    return [dict create width [expr {$xn + $ex2 + 0.5}] height [expr {$ey2 - $ey1 + 1.0}] draw $draw_list terminals $terminals \
        lines {} lines_side up]
}


# rows of a leaf. A row is a dict: items (devices or blocks, each with its place), kind
# (p, n or passive), gate and sd sides, and edge nets that leave at a side of the leaf.

proc mos_row {devices gate_side sd_side {wanted {}}} {
    return [dict create type mos devices $devices gate $gate_side sd $sd_side wanted $wanted]
}

proc item_width {item} {
    global device_gap
    if {[dict exists $item block]} {return [expr {[dict get $item block width] + $device_gap}]}
    lassign [dict get [device_geometry [dict get $item device] [dict get $item gate] [dict get $item sd]] extent] x1 y1 x2 y2
    return [expr {$x2 - $x1 + $device_gap}]
}

proc pack_devices {devices max_width gate_side sd_side} {
    set rows {}
    set row {}
    set width 0
    foreach device $devices {
        set w [item_width [dict create device $device gate $gate_side sd $sd_side]]
        if {[llength $row] && $width + $w > $max_width} {
            lappend rows $row
            set row {}
            set width 0
        }
        lappend row $device
        set width [expr {$width + $w}]
    }
    if {[llength $row]} {lappend rows $row}
    return $rows
}

proc split_kinds {devices} {
    set p {}; set n {}; set res {}; set caps {}
    foreach device $devices {
        switch [device_kind $device] {
            mos {if {[is_pmos $device]} {lappend p $device} else {lappend n $device}}
            res {lappend res $device}
            cap {lappend caps $device}
        }
    }
    return [list $p $n $res $caps]
}

# a row's items, each {kind device-or-block x y-offset gate sd}; x from the left edge
proc row_items {row} {
    global device_gap
    set items {}
    set x 1.2
    set type [dict get $row type]
    if {$type eq "mos"} {
        set wanted [dict get $row wanted]
        foreach device [dict get $row devices] {
            set item [dict create device $device gate [dict get $row gate] sd [dict get $row sd]]
            set w [item_width $item]
            set name [dict get $device name]
            if {[dict exists $wanted $name]} {
                set x [expr {max($x, [dict get $wanted $name] - ($w - $device_gap) / 2.0)}]
            }
            if {[dict exists $row forbidden]} {
                foreach span [dict get $row forbidden] {
                    lassign $span f1 f2
                    if {$x < $f2 && $x + $w > $f1} {set x $f2}
                }
            }
            dict set item x $x
            lappend items $item
            set x [expr {$x + $w}]
        }
    } else {
        foreach entry [dict get $row items] {
            if {[dict exists $entry block]} {
                set item $entry
            } else {
                set item [dict create device $entry gate down sd up]
            }
            if {[dict exists $item at]} {set x [expr {max($x, [dict get $item at])}]}
            dict set item x $x
            lappend items $item
            set x [expr {$x + [item_width $item]}]
        }
    }
    return [list $items $x]
}

proc item_height {item} {
    if {[dict exists $item block]} {return [dict get $item block height]}
    lassign [dict get [device_geometry [dict get $item device] [dict get $item gate] [dict get $item sd]] extent] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# terminals of a placed item, {net x y side contact}, side "up", "down" or {channel K}
proc item_terminals {item ox oy} {
    set result {}
    if {[dict exists $item block]} {
        foreach t [dict get $item block terminals] {
            lassign $t net x y side contact
            lappend result [list $net [expr {$ox + $x}] [expr {$oy + $y}] $side $contact]
        }
        foreach line [dict get $item block lines] {
            lassign $line net x
            set edge [expr {[dict get $item block lines_side] eq "down" ? 0.0 : [dict get $item block height]}]
            lappend result [list $net [expr {$ox + $x}] [expr {$oy + $edge}] [dict get $item lines_to] m3]
        }
        return $result
    }
    set device [dict get $item device]
    set geometry [device_geometry $device [dict get $item gate] [dict get $item sd]]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    foreach t [dict get $geometry terminals] {
        lassign $t index x y side contact
        lappend result [list [net_of $device $index] [expr {$ox - $x1 + $x}] [expr {$oy - $y1 + $y}] $side $contact]
    }
    return $result
}

proc draw_item {item ox oy} {
    if {[dict exists $item block]} {
        foreach entry [dict get $item block draw] {
            lassign $entry device x y role
            if {$role eq "dummy"} {set device [dummy_of $device VDD]}
            set geometry [device_geometry $device down up]
            place_device $device $geometry [expr {$ox + $x}] [expr {$oy + $y}]
        }
        foreach paint [dict get $item block paint] {
            lassign $paint layer a b c d
            draw $layer [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]
        }
        return
    }
    set device [dict get $item device]
    set geometry [device_geometry $device [dict get $item gate] [dict get $item sd]]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    place_device $device $geometry [expr {$ox - $x1}] [expr {$oy - $y1}]
    if {[device_kind $device] eq "cap"} {
        lassign [dict get [dict get $geometry info] plate] px1 py1 px2 py2 cy2
        set cx [expr {$ox - $x1 + [lindex [lindex [dict get $geometry terminals] 0] 1]}]
        set base [expr {$oy - $y1}]
        # the top plate's metal3 landing keeps 1.34 um from the plate (capm.11)
        draw metal4 [expr {$cx - 0.3}] [expr {$base + $cy2 - 0.6}] [expr {$cx + 0.3}] [expr {$base + $py2 + 2.6}]
        draw metal3 [expr {$cx - 0.35}] [expr {$base + $py2 + 1.5}] [expr {$cx + 0.35}] [expr {$base + $py2 + 2.6}]
        via3_at $cx [expr {$base + $py2 + 2.25}]
        draw metal3 [expr {$cx - 0.3}] [expr {$base + $py1 - 1.1}] [expr {$cx + 0.3}] [expr {$base + $py1 + 0.2}]
    }
}

# block paint is recorded while the block is built, in the block's own frame
proc make_block {script} {
    global recording pending
    set recording 1
    set pending {}
    set block [uplevel 1 $script]
    set recording 0
    dict set block paint $pending
    set pending {}
    return $block
}

proc channel_tracks {nets y0} {
    global track_pitch channel_margin track_width
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y0 + $channel_margin + $track_width / 2.0 + $k * $track_pitch}]
        incr k
    }
    set height [expr {2 * $channel_margin + $track_width + (max($k, 1) - 1) * $track_pitch}]
    return [list $tracks $height]
}

# one leaf: rows bottom up, a channel of metal1 tracks under and over each row, metal2
# stubs from the terminals to the tracks, and a metal2 spine a net at the right edge that
# joins its tracks; edge nets leave on their track at the named side instead
proc build_leaf {leaf ports rows edge_nets no_spine top_ports} {
    global spine_pitch track_width channel_margin
    edit $leaf

    # items and terminals, with the rows' heights
    set laid {}
    set xmax 0.0
    foreach row $rows {
        lassign [row_items $row] items width
        set height 0.0
        set mos_height 0.0
        foreach item $items {
            set height [expr {max($height, [item_height $item])}]
            if {![dict exists $item block] && [device_kind [dict get $item device]] eq "mos"} {
                set mos_height [expr {max($mos_height, [item_height $item])}]
            }
        }
        if {[dict get $row type] eq "mos"} {set height [expr {max($height, $mos_height + 0.8)}]}
        dict set row mos_height $mos_height
        lappend laid [list $row $items $height]
        set xmax [expr {max($xmax, $width)}]
    }

    # channel nets, bottom up: channel 2i under row i, 2i+1 over it
    set channel_nets [lrepeat [expr {2 * [llength $rows]}] {}]
    set i 0
    foreach entry $laid {
        lassign $entry row items height
        foreach item $items {
            foreach t [item_terminals $item 0 0] {
                lassign $t net x y side
                set c [terminal_channel $i $side]
                set list [lindex $channel_nets $c]
                if {$net ni $list} {lset channel_nets $c [concat $list [list $net]]}
            }
        }
        if {[dict get $row type] eq "mos"} {
            set supply [expr {[dict get $row kind] eq "p" ? "VDD" : "VSS"}]
            set c [expr {2 * $i + 1}]
            set list [lindex $channel_nets $c]
            if {$supply ni $list} {lset channel_nets $c [concat $list [list $supply]]}
        }
        incr i
    }

    # places
    set y 0.0
    set row_y {}
    set channel_tracks {}
    set i 0
    foreach entry $laid {
        lassign $entry row items height
        lassign [channel_tracks [lindex $channel_nets [expr {2 * $i}]] $y] below below_height
        if {![llength [lindex $channel_nets [expr {2 * $i}]]]} {set below_height [expr {$i ? 0.6 : 0.0}]}
        set ry [expr {$y + $below_height}]
        lappend row_y $ry
        lassign [channel_tracks [lindex $channel_nets [expr {2 * $i + 1}]] [expr {$ry + $height}]] above above_height
        if {![llength [lindex $channel_nets [expr {2 * $i + 1}]]]} {set above_height 0.6}
        lappend channel_tracks $below $above
        set y [expr {$ry + $height + $above_height}]
        incr i
    }
    set top $y

    # devices, wells and taps
    set reach [dict create]
    set metal3_used {}
    set stubs {}
    set i 0
    set wells {}
    foreach entry $laid {
        lassign $entry row items height
        set ry [lindex $row_y $i]
        set row_left 1e9; set row_right -1e9; set row_top -1e9
        foreach item $items {
            set ox [dict get $item x]
            draw_item $item $ox $ry
            if {[dict exists $item block]} {
                foreach line [dict get $item block lines] {
                    set lx [expr {$ox + [lindex $line 1]}]
                    lappend metal3_used [list [expr {$lx - 0.8}] [expr {$lx + 0.8}]]
                }
            } elseif {[device_kind [dict get $item device]] eq "cap"} {
                lappend metal3_used [list [expr {$ox - 0.5}] [expr {$ox + [item_width $item] + 0.2}]]
            }
            set row_left [expr {min($row_left, $ox)}]
            set row_right [expr {max($row_right, $ox + [item_width $item] - 0.35)}]
            set row_top [expr {max($row_top, $ry + [item_height $item])}]
            foreach t [item_terminals $item $ox $ry] {
                lassign $t net x ty side contact
                set c [terminal_channel $i $side]
                set track_y [dict get [lindex $channel_tracks $c] $net]
                connect_terminal $x $ty $track_y $contact
                if {$contact ne "m3"} {lappend stubs [list $x [expr {min($ty, $track_y)}] [expr {max($ty, $track_y)}]]}
                dict lappend reach "$c $net" $x
            }
        }
        if {[dict get $row type] eq "mos"} {
            set kind [dict get $row kind]
            set tap_y [expr {$ry + [dict get $row mos_height] + 0.4}]
            tap_strip $kind [expr {$row_left - 0.1}] [expr {$row_right + 1.1}] $tap_y
            set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
            set c [expr {2 * $i + 1}]
            set x [expr {$row_right + 0.6}]
            via1_at $x [expr {$tap_y + 0.085}] x
            set track_y [dict get [lindex $channel_tracks $c] $supply]
            draw metal2 [expr {$x - 0.07}] [expr {$tap_y + 0.085}] [expr {$x + 0.07}] $track_y
            via1_at $x $track_y x
            lappend stubs [list $x $tap_y $track_y]
            dict lappend reach "$c $supply" $x
            if {$kind eq "p"} {
                lappend wells [list [expr {$row_left - 0.4}] [expr {$ry - 0.2}] [expr {$row_right + 1.4}] [expr {$tap_y + 0.5}]]
            }
        }
        incr i
    }
    foreach well $wells {draw nwell {*}$well}

    # spines: ports first, then nets in more than one channel
    set uses [dict create]
    dict for {key xs} $reach {dict lappend uses [lindex $key 1] [lindex $key 0]}
    set spines [dict create]
    set k 0
    foreach net [shielded_order $ports] {
        if {[dict exists $spines $net] || ![dict exists $uses $net] || $net in $no_spine} continue
        dict set spines $net [expr {$xmax + 1.0 + $k * $spine_pitch}]
        incr k
    }
    set width [expr {$xmax + 1.0 + $k * $spine_pitch + 0.5}]

    # other nets in more than one channel join their tracks on metal3 near their terminals,
    # clear of every stub that lands in those channels and of the metal3 already drawn
    set local [dict create]
    set local_ranges {}
    foreach net [lsort [dict keys $uses]] {
        set channels [lsort -unique -integer [dict get $uses $net]]
        if {[dict exists $spines $net] || ([dict exists $edge_nets $net] && $net in $no_spine) || [llength $channels] < 2} continue
        set xs {}
        set blocked $metal3_used
        dict for {key list} $reach {
            lassign $key c other
            if {$other eq $net} {lappend xs {*}$list}
        }
        set ys [lmap c $channels {dict get [lindex $channel_tracks $c] $net}]
        # only the metal2 stubs that cross one of the net's tracks get in the way of its vias
        foreach stub $stubs {
            lassign $stub sx sy1 sy2
            foreach y $ys {
                if {$y > $sy1 - 0.4 && $y < $sy2 + 0.4} {
                    lappend blocked [list [expr {$sx - 0.5}] [expr {$sx + 0.5}]]
                    break
                }
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach range $local_ranges {
            lassign $range lx ly1 ly2
            if {$ly1 <= $y2 + 0.5 && $ly2 >= $y1 - 0.5} {lappend blocked [list [expr {$lx - 0.75}] [expr {$lx + 0.75}]]}
        }
        set xs [lsort -real $xs]
        set start [lindex $xs [expr {[llength $xs] / 2}]]
        set found ""
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.25}]
            if {$x < 1.0 || $x > $xmax} continue
            set free 1
            foreach range $blocked {
                if {$x > [lindex $range 0] && $x < [lindex $range 1]} {set free 0; break}
            }
            if {$free} {set found $x; break}
        }
        if {$found eq ""} {
            dict set spines $net [expr {$xmax + 1.0 + $k * $spine_pitch}]
            incr k
            set width [expr {$xmax + 1.0 + $k * $spine_pitch + 0.5}]
            continue
        }
        dict set local $net $found
        lappend local_ranges [list $found $y1 $y2]
        draw metal3 [expr {$found - 0.15}] [expr {$y1 - 0.2}] [expr {$found + 0.15}] [expr {$y2 + 0.2}]
    }

    # tracks
    set span [dict create]
    set pins [dict create]
    set spans [dict create]
    set edge_tracks [dict create]
    set edges [dict create]
    dict for {key xs} $reach {
        lassign $key c net
        set track_y [dict get [lindex $channel_tracks $c] $net]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spines $net]} {
            set high [dict get $spines $net]
            via1_at $high $track_y x
            dict lappend span $net $track_y
        }
        if {[dict exists $local $net]} {
            set x [dict get $local $net]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            via2_at $x $track_y
            via1_at $x $track_y x
        }
        if {[dict exists $edge_nets $net]} {
            if {[dict get $edge_nets $net] eq "left"} {set low 0.0} else {set high $width}
            dict lappend edge_tracks $net $track_y
        }
        set high [expr {max($high, $low + 0.6)}]
        draw metal1 [expr {max($low - 0.2, 0.0)}] [expr {$track_y - $track_width / 2.0}] [expr {min($high + 0.2, $width)}] [expr {$track_y + $track_width / 2.0}]
    }
    dict for {net ys} $edge_tracks {
        set ys [lsort -real $ys]
        set x [expr {[dict get $edge_nets $net] eq "left" ? 0.3 : $width - 0.3}]
        if {[llength $ys] > 1} {
            foreach y $ys {via1_at $x $y x}
            draw metal2 [expr {$x - 0.07}] [lindex $ys 0] [expr {$x + 0.07}] [lindex $ys end]
        }
        dict set edges $net [list [dict get $edge_nets $net] [lindex $ys 0]]
    }
    dict for {net x} $spines {
        set ys [lsort -real [dict get $span $net]]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        if {$net in $ports && $net ni $no_spine} {
            if {$net in $top_ports} {set high $top}
            dict set pins $net $x
            dict set spans $net [list $low $high]
        }
        draw metal2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $high
    }
    return [dict create width $width height $top pins $pins spans $spans edges $edges]
}

proc terminal_channel {row side} {
    switch -- [lindex $side 0] {
        up {return [expr {2 * $row + 1}]}
        down {return [expr {2 * $row}]}
        channel {return [lindex $side 1]}
    }
    fail "bad terminal side $side"
}

proc connect_terminal {x y track_y contact} {
    switch $contact {
        sd {via1_at $x $y y}
        gate {via1_at $x $y x}
        m1 {via1_at $x $y x}
        m2 {}
        plate {via2_at $x $y}
        m3 {
            draw metal3 [expr {$x - 0.15}] [expr {min($y, $track_y)}] [expr {$x + 0.15}] [expr {max($y, $track_y)}]
            via2_at $x $track_y
            via1_at $x $track_y x
            return
        }
    }
    draw metal2 [expr {$x - 0.07}] [expr {min($y, $track_y)}] [expr {$x + 0.07}] [expr {max($y, $track_y)}]
    via1_at $x $track_y x
}

# devices in an order that keeps every signal net short: each next device is the one that
# shares most nets with the devices just placed
proc signal_order {devices} {
    set left $devices
    set order {}
    set recent {}
    while {[llength $left]} {
        set best ""
        set best_score -1
        foreach device $left {
            set score 0
            set nets [lsort -unique [lrange [dict get $device nets] 0 2]]
            set weight 4
            foreach net $recent {
                if {$net in $nets && $net ni {VDD VSS}} {incr score $weight}
                if {$weight > 1} {incr weight -1}
            }
            if {$score > $best_score} {set best $device; set best_score $score}
        }
        lappend order $best
        set left [without $left [list $best]]
        set recent [concat [lsort -unique [lrange [dict get $best nets] 0 2]] [lrange $recent 0 5]]
    }
    return $order
}

# generic leaves: an nmos row and a pmos row for each stretch of the signal order, then passives
proc generic_rows {devices width} {
    lassign [split_kinds $devices] p n res caps
    set rows {}
    array set chunks {n {} p {}}
    array set filled {n 0.0 p 0.0}
    foreach device [concat [signal_order [concat $n $p]] {{}}] {
        if {$device ne ""} {
            set w [item_width [dict create device $device gate down sd up]]
            set kind [expr {[is_pmos $device] ? "p" : "n"}]
        }
        if {$device eq "" || ($filled($kind) + $w > $width && [llength $chunks($kind)])} {
            foreach k {n p} {
                if {[llength $chunks($k)]} {lappend rows [dict merge [mos_row $chunks($k) down up] [dict create kind $k]]}
            }
            array set chunks {n {} p {}}
            array set filled {n 0.0 p 0.0}
        }
        if {$device ne ""} {
            lappend chunks($kind) $device
            set filled($kind) [expr {$filled($kind) + $w}]
        }
    }
    set passives {}
    foreach chain [resistor_chains $res] {
        lappend passives [dict create block [make_block {chain_block $chain}]]
    }
    foreach cap $caps {lappend passives $cap}
    set row {}
    set used 0.0
    foreach item $passives {
        set w [item_width [expr {[dict exists $item block] ? $item : [dict create device $item gate down sd up]}]]
        if {[llength $row] && $used + $w > $width} {
            lappend rows [dict create type passive items $row]
            set row {}
            set used 0.0
        }
        lappend row $item
        set used [expr {$used + $w}]
    }
    if {[llength $row]} {lappend rows [dict create type passive items $row]}
    return $rows
}

# the nets a group's current reaches through MOS channels within a few devices, never
# through a supply
proc reached_nets {devices net {depth 3}} {
    set seen [list $net]
    set front [list $net]
    for {set i 0} {$i < $depth} {incr i} {
        set next {}
        foreach device $devices {
            if {[device_kind $device] ne "mos"} continue
            set d [net_of $device 0]
            set s [net_of $device 2]
            foreach {a b} [list $d $s $s $d] {
                if {$a in $front && $b ni $seen && $b ni {VDD VSS}} {
                    lappend seen $b
                    lappend next $b
                }
            }
        }
        set front $next
    }
    return $seen
}

proc unit_rows_of {groups} {
    lassign [centroid_slots $groups 0] upper lower
    set rows {}
    foreach row [concat [lreverse $lower] $upper] {
        lappend rows [lmap net $row {pop_member groups $net}]
    }
    return [list [llength $lower] $rows]
}

# the trim DAC: ramp units split in two halves about their steering switches, so that every
# drain line runs from its rows straight to its switch pair at the centre; units of another
# size get halves of their own beside them, and the reference units a block below
proc trim_rows {devices} {
    global leaf_width
    lassign [current_units $devices] singles stacks
    if {[dict size $singles] < 2} {fail "trim_dac: no groups of trim units found"}
    set drop {}
    dict for {net members} $singles {foreach m $members {lappend drop {*}$m}}
    dict for {net members} $stacks {foreach m $members {lappend drop {*}$m}}
    set rest [without $devices $drop]

    # ramp groups by unit size, other groups to the reference block
    set classes [dict create]
    set others [dict create]
    set ramp_nets {}
    dict for {net members} $singles {
        set reached [reached_nets $rest $net]
        if {"RAMP" in $reached} {
            dict set classes [generator_args [lindex [lindex $members 0] 0]] $net $members
            foreach other $reached {if {$other ni $ramp_nets} {lappend ramp_nets $other}}
        } else {
            dict set others $net $members
        }
    }
    if {![dict size $classes]} {fail "trim_dac: no unit group reaches RAMP"}

    # the switch rows: every transistor between the group lines and the ramp, the
    # steering switches and the cascodes, NMOS and PMOS in rows of their own
    set switches {}
    foreach device $rest {
        if {[device_kind $device] eq "mos" && ([net_of $device 0] in $ramp_nets || [net_of $device 2] in $ramp_nets)} {
            lappend switches $device
        }
    }
    set rest [without $rest $switches]

    set lower_items {}
    set upper_items {}
    set lines {}
    set forbidden {}
    set x 1.2
    dict for {args groups} $classes {
        set working $groups
        lassign [centroid_slots $groups 0] upper lower
        set upper_rows [lmap row $upper {lmap net $row {pop_member working $net}}]
        set lower_rows [lmap row $lower {lmap net $row {pop_member working $net}}]
        # the same line for a group in both halves, the largest groups nearest the drains
        set order [lmap entry [lsort -integer -decreasing -index 1 [lmap {net members} $groups {list $net [llength $members]}]] {lindex $entry 0}]
        set upper_block [make_block {unit_block $upper_rows p down 0 $order}]
        set lower_block [make_block {unit_block [lreverse $lower_rows] p up 0 $order}]
        lappend upper_items [dict create block $upper_block at $x]
        lappend lower_items [dict create block $lower_block at $x]
        set bundle {}
        foreach line [concat [dict get $upper_block lines] [dict get $lower_block lines]] {
            lassign $line net lx
            dict set lines $net [expr {$x + $lx}]
            lappend bundle [expr {$x + $lx}]
        }
        lappend forbidden [list [expr {[tcl::mathfunc::min {*}$bundle] - 0.9}] [expr {[tcl::mathfunc::max {*}$bundle] + 0.9}]]
        set x [expr {$x + max([dict get $upper_block width], [dict get $lower_block width]) + 0.35}]
    }

    # each switch under its group's line, the others after them
    set switch_rows {}
    foreach kind {p n} {
        set keyed {}
        foreach device $switches {
            if {[is_pmos $device] != ($kind eq "p")} continue
            set key 1e6
            foreach net [list [net_of $device 2] [net_of $device 0]] {
                if {[dict exists $lines $net]} {set key [dict get $lines $net]; break}
            }
            lappend keyed [list $key $device]
        }
        if {![llength $keyed]} continue
        set sequence {}
        set wanted [dict create]
        foreach entry [lsort -real -index 0 $keyed] {
            lassign $entry key device
            lappend sequence $device
            if {$key < 1e6} {dict set wanted [dict get $device name] [expr {$key - 1.0}]}
        }
        lappend switch_rows [dict merge [mos_row $sequence up down $wanted] [dict create kind $kind forbidden $forbidden]]
    }

    set rows {}
    set width [expr {max($leaf_width, $x)}]
    if {[dict size $others]} {
        lassign [unit_rows_of $others] centre reference_rows
        set reference_block [make_block {unit_block $reference_rows p up 0}]
        set width [expr {max($width, [dict get $reference_block width])}]
    }
    # reference units at the bottom, then the ramp array about its switch row
    set rows {}
    if {[dict size $others]} {
        lappend rows [dict create type passive items [list [dict create block $reference_block lines_to up]]]
    }
    set lines_channel [expr {2 * ([llength $rows] + 1)}]
    set lower_items [lmap item $lower_items {dict merge $item [dict create lines_to [list channel $lines_channel]]}]
    set upper_items [lmap item $upper_items {dict merge $item [dict create lines_to [list channel $lines_channel]]}]
    # the upper half right over the switch rows, so the group lines of both halves are
    # equally short; the code buffers stand above it
    lappend rows [dict create type passive items $lower_items]
    lappend rows {*}$switch_rows
    lappend rows [dict create type passive items $upper_items]
    lappend rows {*}[generic_rows $rest $width]
    return $rows
}

# the hold-off: ramp capacitor and the NMOS on RAMP in one row next to the ramp pin, the
# comparator pair between dummies over it, reference units below them
proc holdoff_rows {devices} {
    global leaf_width
    lassign [current_units $devices] singles stacks
    set rest $devices
    if {![dict exists $singles VREF]} {fail "holdoff: no reference units"}
    set members [dict get $singles VREF]
    set drop {}
    foreach m $members {lappend drop {*}$m}
    set rest [without $rest $drop]
    lassign [unit_rows_of [dict create VREF $members]] centre unit_rows
    set reference_block [make_block {unit_block $unit_rows p up 0}]

    set ramp_devices {}
    foreach device $rest {
        if {[device_kind $device] eq "cap" && "RAMP" in [dict get $device nets]} {lappend ramp_devices $device}
    }
    foreach device $rest {
        if {[device_kind $device] eq "mos" && ![is_pmos $device] && "RAMP" in [lrange [dict get $device nets] 0 2]} {
            lappend ramp_devices $device
        }
    }
    set rest [without $rest $ramp_devices]
    set pair_rows {}
    foreach pair [matched_pairs $rest] {
        set pmos [is_pmos [lindex $pair 0]]
        set dummy [dummy_of [lindex $pair 0] [expr {$pmos ? "VDD" : "VSS"}]]
        # the input on RAMP first, nearest the ramp pin
        if {"RAMP" in [dict get [lindex $pair 1] nets]} {set pair [lreverse $pair]}
        lappend pair_rows [dict merge [mos_row [list $dummy {*}$pair $dummy] down up] [dict create kind [expr {$pmos ? "p" : "n"}]]]
        set rest [without $rest $pair]
    }
    set width [expr {max($leaf_width, [dict get $reference_block width] + 2.0)}]
    set rows [list [dict create type passive items [list [dict create block $reference_block lines_to up]]]]
    lappend rows [dict merge [mos_row $ramp_devices down up] [dict create kind n]]
    lappend rows {*}$pair_rows
    lappend rows {*}[generic_rows $rest $width]
    return $rows
}

# the core: leaves in a row, each joined to the one before by a straight wire between their
# edges on the net they share (the ramp, the comparator output, the trip and the reset ramp),
# the other nets on a bus of metal3 tracks above them, one a net

set edge_ports [dict create \
    trim_dac {RAMP right} \
    holdoff {RAMP left CMPB right} \
    schmitt {IN left OUT right} \
    reset_pulse {TRIP left RR right}]

set core [dict get [read_subckts $core_netlist] core]
set core_ports [dict get $core ports]
set subckts [dict create]
foreach instance [dict get $core instances] {
    set leaf [lindex $instance 2]
    if {![dict exists $subckts $leaf]} {
        dict set subckts $leaf [dict get [read_subckts [file join $netlist_dir $leaf.spice]] $leaf]
    }
}

proc edge_net {instance side} {
    global edge_ports subckts
    lassign $instance name nodes leaf
    if {![dict exists $edge_ports $leaf]} {return ""}
    foreach {port where} [dict get $edge_ports $leaf] {
        if {$where eq $side} {
            set at [lsearch [dict get $subckts $leaf ports] $port]
            if {$at < 0} {fail "$leaf has no port $port"}
            return [list $port [lindex $nodes $at]]
        }
    }
    return ""
}

# order: the trim DAC first, then each leaf whose left edge takes the last one's right edge
set order {}
set rest [dict get $core instances]
foreach instance $rest {if {[lindex $instance 2] eq "trim_dac"} {lappend order $instance}}
if {[llength $order] != 1} {fail "core: expected one trim_dac"}
set rest [lsearch -all -inline -not -exact $rest [lindex $order 0]]
set joins {}
while {[llength $rest]} {
    set right [edge_net [lindex $order end] right]
    set next ""
    foreach instance $rest {
        set left [edge_net $instance left]
        if {$right ne "" && $left ne "" && [lindex $left 1] eq [lindex $right 1]} {set next $instance; break}
    }
    if {$next eq ""} {
        set next [lindex $rest 0]
    } else {
        lappend joins [list [lindex $right 1] [lindex [lindex $order end] 0] [lindex $right 0] [lindex $next 0] [lindex [edge_net $next left] 0]]
    }
    lappend order $next
    set rest [lsearch -all -inline -not -exact $rest $next]
}

# a port joined at an edge in every instance of its leaf needs no spine, and a net joined
# at every one of its ports stays off the bus
set joined_ports {}
foreach join $joins {
    lassign $join net left_name left_port right_name right_port
    lappend joined_ports "$left_name $left_port" "$right_name $right_port"
}
set no_spine [dict create]
dict for {leaf subckt} $subckts {
    set skip {}
    foreach port [dict get $subckt ports] {
        set all 1
        foreach instance $order {
            if {[lindex $instance 2] eq $leaf && "[lindex $instance 0] $port" ni $joined_ports} {set all 0}
        }
        if {$all} {lappend skip $port}
    }
    dict set no_spine $leaf $skip
}
set edge_only {}
foreach join $joins {
    set net [lindex $join 0]
    set all 1
    foreach instance $order {
        lassign $instance name nodes leaf
        foreach port [dict get $subckts $leaf ports] node $nodes {
            if {$node eq $net && "$name $port" ni $joined_ports} {set all 0}
        }
    }
    if {$all && $net ni $core_ports} {lappend edge_only $net}
}

# the benches' probe points are core nets on one leaf port alone; they join nothing at this
# level, so they stay inside their leaf with neither a spine nor a bus track
set inner_only {RCHB Q}
set port_uses [dict create]
foreach instance $order {
    foreach net [lindex $instance 1] {dict incr port_uses $net}
}
foreach net $inner_only {
    if {![dict exists $port_uses $net] || [dict get $port_uses $net] != 1 || $net in $core_ports} {
        fail "probe net $net must be on exactly one leaf port"
    }
}
dict for {leaf subckt} $subckts {
    set skip [dict get $no_spine $leaf]
    foreach port [dict get $subckt ports] {
        set all 1
        foreach instance $order {
            lassign $instance name nodes kind
            if {$kind eq $leaf && [lindex $nodes [lsearch -exact [dict get $subckt ports] $port]] ni $inner_only} {set all 0}
        }
        if {$all && $port ni $skip} {lappend skip $port}
    }
    dict set no_spine $leaf $skip
}

# the reset trigger's output runs back to its left neighbour on a short metal3 hop over the
# trigger rather than on the bus (16 fF of wiring against 29 fF), since the delay of this
# Schmitt output sets the end of the recharge pulse
set hop_nets {RDB}

set bus_nets $core_ports
foreach instance $order {
    foreach net [lindex $instance 1] {
        if {$net ni $bus_nets && $net ni $edge_only && $net ni $inner_only && $net ni $hop_nets} {lappend bus_nets $net}
    }
}

# a spine rises to its leaf's top only where its net takes the bus
set top_ports [dict create]
dict for {leaf subckt} $subckts {
    set rising {}
    foreach instance $order {
        lassign $instance name nodes kind
        if {$kind ne $leaf} continue
        foreach port [dict get $subckt ports] node $nodes {
            if {$node in $bus_nets && $port ni $rising} {lappend rising $port}
        }
    }
    dict set top_ports $leaf $rising
}

set leaves [dict create]
foreach instance $order {
    set leaf [lindex $instance 2]
    if {[dict exists $leaves $leaf]} continue
    set subckt [dict get $subckts $leaf]
    foreach name [dict get $subckt skipped] {
        puts "core.tcl: $leaf $name is an ideal element and is not drawn"
    }
    set devices [expand_devices [dict get $subckt devices]]
    if {![llength $devices]} {fail "$leaf has no devices"}
    foreach device $devices {
        if {[device_kind $device] eq "mos" && [net_of $device 3] ne [expr {[is_pmos $device] ? "VDD" : "VSS"}]} {
            fail "[dict get $device name]: body on [net_of $device 3], but rows tap VDD and VSS"
        }
    }
    set edge [expr {[dict exists $edge_ports $leaf] ? [dict get $edge_ports $leaf] : {}}]
    switch $leaf {
        trim_dac {set rows [trim_rows $devices]}
        holdoff {set rows [holdoff_rows $devices]}
        default {
            set area 0.0
            foreach device $devices {
                if {[device_kind $device] eq "mos"} {
                    set area [expr {$area + ([param $device w 0] + 0.8) * ([param $device l 0] + 1.0)}]
                }
            }
            set rows [generic_rows $devices [expr {max(12.0, sqrt($area * 4.0))}]]
        }
    }
    set info [build_leaf $leaf [dict get $subckt ports] $rows $edge [dict get $no_spine $leaf] [dict get $top_ports $leaf]]
    dict set info ports [dict get $subckt ports]
    dict set leaves $leaf $info
    puts [format "core.tcl: %s %d devices in %d rows, %.1f x %.1f um" $leaf [llength $devices] [llength $rows] [dict get $info width] [dict get $info height]]
}

# places: each leaf raised or lowered so that its joined edge meets the last one's
edit core
set x 0.0
set places [dict create]
foreach instance $order {
    lassign $instance name nodes leaf
    set info [dict get $leaves $leaf]
    set y 0.0
    foreach join $joins {
        lassign $join net left_name left_port right_name right_port
        if {$right_name eq $name} {
            lassign [dict get $places $left_name] lx ly
            set left_leaf [lindex [lsearch -inline -index 0 $order $left_name] 2]
            set from [lindex [dict get [dict get $leaves $left_leaf] edges $left_port] 1]
            set to [lindex [dict get $info edges $right_port] 1]
            set y [expr {$ly + $from - $to}]
        }
    }
    dict set places $name [list $x $y]
    set x [expr {$x + [dict get $info width] + $leaf_gap}]
}
set low 0.0
dict for {name place} $places {set low [expr {min($low, [lindex $place 1])}]}
set height 0.0
foreach instance $order {
    lassign $instance name nodes leaf
    lassign [dict get $places $name] px py
    dict set places $name [list $px [expr {$py - $low}]]
    set height [expr {max($height, $py - $low + [dict get [dict get $leaves $leaf] height])}]
}

# a leaf joined to nothing on its left stands at the top, next to the bus
foreach instance [lrange $order 1 end] {
    lassign $instance name nodes leaf
    if {[lsearch -index 3 $joins $name] >= 0} continue
    lassign [dict get $places $name] px py
    dict set places $name [list $px [expr {max(0.0, $height - [dict get [dict get $leaves $leaf] height])}]]
}

set bus_y0 [expr {$height + 2.0}]
set bus [dict create]
set k 0
foreach net [shielded_order $bus_nets] {
    dict set bus $net [expr {$bus_y0 + $k * $bus_pitch}]
    incr k
}

set reach [dict create]
foreach instance $order {
    lassign $instance name nodes leaf
    set info [dict get $leaves $leaf]
    lassign [dict get $places $name] px py
    box [grid_round $px]um [grid_round $py]um [grid_round $px]um [grid_round $py]um
    getcell $leaf child 0 0
    identify $name
    foreach port [dict get $info ports] net $nodes {
        if {$net ni $bus_nets} continue
        if {![dict exists [dict get $info pins] $port]} {
            puts "core.tcl: $name $port has no devices"
            continue
        }
        set pin_x [expr {$px + [dict get [dict get $info pins] $port]}]
        set track_y [dict get $bus $net]
        draw metal2 [expr {$pin_x - 0.07}] [expr {$py + [dict get $info height] - 0.5}] [expr {$pin_x + 0.07}] $track_y
        via2_at $pin_x $track_y
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] low high
            dict set reach $net [list [expr {min($low, $pin_x)}] [expr {max($high, $pin_x)}]]
        } else {
            dict set reach $net [list $pin_x $pin_x]
        }
    }
}

# the wires across the gaps between joined edges
foreach join $joins {
    lassign $join net left_name left_port right_name right_port
    lassign [dict get $places $left_name] lx ly
    lassign [dict get $places $right_name] rx ry
    set left_info [dict get $leaves [lindex [lsearch -inline -index 0 $order $left_name] 2]]
    set right_info [dict get $leaves [lindex [lsearch -inline -index 0 $order $right_name] 2]]
    set y [expr {$ly + [lindex [dict get $left_info edges $left_port] 1]}]
    set x1 [expr {$lx + [dict get $left_info width]}]
    draw metal1 [expr {$x1 - 0.2}] [expr {$y - $track_width / 2.0}] [expr {$rx + 0.2}] [expr {$y + $track_width / 2.0}]
}

foreach net $hop_nets {
    set ends {}
    foreach instance $order {
        lassign $instance name nodes leaf
        set info [dict get $leaves $leaf]
        foreach port [dict get $info ports] node $nodes {
            if {$node ne $net} continue
            if {![dict exists [dict get $info pins] $port]} {fail "hop net $net: $name $port has no spine"}
            lassign [dict get $places $name] px py
            lassign [dict get [dict get $info spans] $port] low high
            lappend ends [list [expr {$px + [dict get [dict get $info pins] $port]}] [expr {$py + $low}] [expr {$py + $high}] $name]
        }
    }
    if {[llength $ends] != 2} {fail "hop net $net must join exactly two leaf ports"}
    lassign [lsort -real -index 0 $ends] left right
    if {[lsearch -index 0 $order [lindex $right 3]] != [lsearch -index 0 $order [lindex $left 3]] + 1} {
        fail "hop net $net must join neighbouring leaves"
    }
    # the hop runs just over the right-hand leaf, and each spine is carried to it
    set name [lindex $right 3]
    set y [expr {[lindex [dict get $places $name] 1] + [dict get [dict get $leaves [lindex [lsearch -inline -index 0 $order $name] 2]] height] + 1.0}]
    foreach end [list $left $right] {
        lassign $end x low high
        draw metal2 [expr {$x - 0.07}] [expr {min($low, $y - 0.2)}] [expr {$x + 0.07}] [expr {max($high, $y + 0.2)}]
        via2_at $x $y
    }
    draw metal3 [lindex $left 0] [expr {$y - 0.15}] [lindex $right 0] [expr {$y + 0.15}]
}

foreach net $bus_nets {
    if {![dict exists $reach $net]} {
        if {$net ni $core_ports} {fail "core net $net reaches no device"}
        puts "core.tcl: port $net reaches no device, its track only carries the label"
        dict set reach $net {0.0 0.0}
    }
    lassign [dict get $reach $net] low high
    set high [expr {max($high, $low + 1.5)}]
    set track_y [dict get $bus $net]
    draw metal3 [expr {$low - 0.4}] [expr {$track_y - $bus_width / 2.0}] [expr {$high + 0.4}] [expr {$track_y + $bus_width / 2.0}]
}

# port labels on the bus, in the order of the core's ports
set index 0
foreach net $core_ports {
    lassign [dict get $reach $net] low high
    set track_y [dict get $bus $net]
    box [grid_round [expr {$low - 0.3}]]um [grid_round [expr {$track_y - 0.15}]]um [grid_round [expr {$low + 0.3}]]um [grid_round [expr {$track_y + 0.15}]]um
    label $net c metal3
    port make [incr index]
}

select top cell
set area [box values]
puts "core.tcl: core [format %.1f [expr {([lindex $area 2] - [lindex $area 0]) * 0.005}]] x [format %.1f [expr {([lindex $area 3] - [lindex $area 1]) * 0.005}]] um"
catch {cellname delete device_scratch}
writeall force
gds write core.gds
quit -noprompt
