# =============================================================================
# vco_core.tcl  Oscillator core layout from the kit's device generators
# =============================================================================
# Run by Magic in batch mode with the kit's magicrc. Coordinates are in
# Magic's internal unit of 5 nm (200 to the micron).

set root      [file normalize [file dirname [info script]]/..]
set schematic $root/circuits/vco_core.spice
set out       $root/build/layout
file mkdir $out

set um 200

# -----------------------------------------------------------------------------
# Rules and widths
# -----------------------------------------------------------------------------
set via1_min   52
set bus_gap    100
set strap      80
set wide_strap 200
set trunk      100
set wide_trunk 400
set pitch_gap  80
set slot_gap   300
set strap_gap  90
set max_fingers {mos 60 var 18}
set wide_nets  {outp outn tail vdd vss}
set substrate  vss

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
proc read_schematic {path} {
    global ports
    set text [read [set file [open $path]]]
    close $file
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string match -nocase .subckt* $line]} {
            set ports [string tolower [lrange $line 2 end]]
            set inside 1
            continue
        }
        if {[string match -nocase .ends* $line]} {set inside 0}
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set devices [dict create]
    foreach card $cards {
        set name [string tolower [lindex $card 0]]
        if {[string index $name 0] ne "x"} continue
        set nodes {}
        set params [dict create m 1]
        foreach word [lrange $card 1 end] {
            if {[regexp {^([a-zA-Z_]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes [string tolower $word]
            }
        }
        dict set devices $name [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
    }
    return $devices
}

set devices [read_schematic $schematic]

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {error "vco_core.spice has no device $name"}
    return [dict get $devices $name]
}

proc size {name key {default {}}} {
    set params [dict get [device $name] params]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    if {$default ne {}} {return $default}
    error "$name has no $key"
}

# -----------------------------------------------------------------------------
# Drawing in the slot's own frame
# -----------------------------------------------------------------------------
# Every slot is drawn as if on the left of the channel; on the right side the
# x axis is negated, so the two sides are mirror images.
set side 1

proc paint_box {layer x1 y1 x2 y2} {
    global side
    if {$side < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}

proc centred {low high size} {
    set middle [expr {($low + $high) / 2}]
    set size [expr {max($size, $high - $low)}]
    return [list [expr {$middle - $size / 2}] [expr {$middle - $size / 2 + $size}]]
}

# Each via: its smallest drawn size, the metals below and above it, and how
# far each metal must reach past the drawn via to meet the KLayout deck's
# enclosures (along the via's long side, or all round).
set vias {
    via1 {52  metal1 6 long metal2 6  long}
    via2 {56  metal2 6 long metal3 6  all}
    via3 {64  metal3 0 all  metal4 6  all}
    via4 {236 metal4 0 all  metal5 24 all}
}

proc via_box {via x1 y1 x2 y2} {
    global vias
    lassign [dict get $vias $via] minimum below below_reach below_way above above_reach above_way
    lassign [centred $x1 $x2 $minimum] x1 x2
    lassign [centred $y1 $y2 $minimum] y1 y2
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    foreach metal [list $below $above] reach [list $below_reach $above_reach] way [list $below_way $above_way] {
        set grow_x [expr {$way eq "all" || $along_x ? $reach : 0}]
        set grow_y [expr {$way eq "all" || !$along_x ? $reach : 0}]
        paint_box $metal [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    paint_box $via $x1 $y1 $x2 $y2
}

proc via_stack {from to x1 y1 x2 y2} {
    set levels {metal1 metal2 metal3 metal4 metal5}
    set low  [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        via_box via[expr {$level + 1}] $x1 $y1 $x2 $y2
    }
}

# -----------------------------------------------------------------------------
# Generated cells
# -----------------------------------------------------------------------------
set generated [dict create]

proc generate {gencell params} {
    global generated out
    set key "$gencell $params"
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    set defaults [sky130::${gencell}_defaults]
    set merged [dict merge $defaults $params]
    set checked [sky130::${gencell}_check $merged]
    foreach {name value} $params {
        set drawn [dict get $checked $name]
        if {[string is double -strict $value] && abs($drawn - $value) > 1e-6 * abs($value)} {
            puts stderr "error: $gencell refuses $name = $value; nearest legal value $drawn"
            set ::refused 1
        }
    }
    load vco_core_scratch
    box values 0 0 0 0
    set instance [magic::gencell_create $gencell sky130 $params]
    set cell [instance list celldef $instance]
    cellname filepath $cell $out
    writeall force $cell
    load vco_core
    set shapes [read_shapes $out/$cell.mag]
    dict set generated $key [list $cell $shapes]
    return [list $cell $shapes]
}

proc read_shapes {path} {
    set shapes [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $shapes
}

proc shapes_of {shapes layer} {
    if {[dict exists $shapes $layer]} {return [dict get $shapes $layer]}
    return {}
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc all_rects {shapes} {
    set rects {}
    dict for {layer list} $shapes {lappend rects {*}$list}
    return $rects
}

proc shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Places a generated cell with its right edge at x_right and its top at
# y_top, turned by 90 degrees when asked, and returns its offset.
proc place {cell shapes x_right y_top {turn 0}} {
    global side
    lassign [extent [all_rects $shapes]] x1 y1 x2 y2
    set dx [expr {$x_right - $x2}]
    set dy [expr {$y_top - $y2}]
    set orientation [lindex {{0 h} {90 90h}} $turn [expr {$side > 0 ? 0 : 1}]]
    getcell $cell $orientation child 0 0 parent [expr {$side * $dx}] $dy
    return [list $dx $dy]
}

# The shapes of a cell turned as Magic's orientation 90 turns it
proc turned {shapes} {
    set result [dict create]
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            dict lappend result $layer [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Pins: a rectangle on metal that a strap takes to its trunk
# -----------------------------------------------------------------------------
proc pin {net layer x1 y1 x2 y2} {
    global pins
    lappend pins [list $net $layer $x1 $y1 $x2 $y2]
}

proc strap_height {net} {
    global wide_nets wide_strap strap
    if {$net in $wide_nets} {return $wide_strap}
    return $strap
}

# -----------------------------------------------------------------------------
# Transistors and varactors
# -----------------------------------------------------------------------------
# Sources rise on metal 2 to a bus above the device, drains drop to a bus
# below it, gate contacts are joined on metal 1 at both ends and by a column
# outside the guard ring, and the body is taken from the ring's left side.
proc draw_mos {gencell wf l fingers nets x_right y_top} {
    global via1_min bus_gap
    lassign $nets drain gate source body
    set params [list w $wf l $l nf $fingers m 1 viagl 100]
    switch -glob $gencell {
        *cap_var* {
            # The well is widened to reach 0.15 um past the gate contacts
            lappend params sub_surround 0.4
            lassign {psubdiffcont nsubdiffcont} tap contact
        }
        *pfet* {lassign {nsubdiffcont pdiffc} tap contact}
        default {lassign {psubdiffcont ndiffc} tap contact}
    }
    lassign [generate $gencell $params] cell shapes

    # Outline, ring and columns
    lassign [extent [all_rects $shapes]] bx1 by1 bx2 by2
    set ring_left [lindex [lsort -real -index 0 [shapes_of $shapes $tap]] 0]
    set columns [lsort -real -index 0 [shapes_of $shapes $contact]]
    lassign [extent [concat [shapes_of $shapes locali] [shapes_of $shapes metal1]]] mx1 my1 mx2 my2
    set above [expr {max(0, $my2 - $by2) + 2 * $bus_gap + [strap_height $source] + [strap_height $body]}]
    lassign [place $cell $shapes $x_right [expr {$y_top - $above}]] dx dy

    set source_y1 [expr {$my2 + $dy + $bus_gap}]
    set source_y2 [expr {$source_y1 + [strap_height $source]}]
    set body_y1   [expr {$source_y2 + $bus_gap}]
    set body_y2   [expr {$body_y1 + [strap_height $body]}]
    set drain_y2  [expr {$my1 + $dy - $bus_gap}]
    set drain_y1  [expr {$drain_y2 - [strap_height $drain]}]
    set edge      [expr {$bx2 + $dx + 200}]

    # Source and drain columns
    set index 0
    set source_left ""
    set drain_left ""
    foreach rect $columns {
        lassign [shift $rect $dx $dy] x1 y1 x2 y2
        lassign [centred $x1 $x2 $via1_min] vx1 vx2
        via_box via1 $vx1 [expr {$y1 + 6}] $vx2 [expr {$y2 - 6}]
        if {$drain eq "" || $index % 2 == 0} {
            paint_box metal2 $vx1 $y1 $vx2 $source_y2
            if {$source_left eq ""} {set source_left $vx1}
        } else {
            paint_box metal2 $vx1 $drain_y1 $vx2 $y2
            if {$drain_left eq ""} {set drain_left $vx1}
        }
        incr index
    }
    pin $source metal2 $source_left $source_y1 $edge $source_y2
    if {$drain_left ne ""} {pin $drain metal2 $drain_left $drain_y1 $edge $drain_y2}

    # Gate contacts
    set column_top    [lindex [extent $columns] 3]
    set column_bottom [lindex [extent $columns] 1]
    set gate_x [expr {$bx2 + $dx + 40}]
    set top {}
    set bottom {}
    foreach rect [shapes_of $shapes polycont] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $column_top} {lappend top $rect} elseif {$y2 < $column_bottom} {lappend bottom $rect}
    }
    set reach {}
    foreach group [list $top $bottom] {
        if {$group eq ""} continue
        lassign [shift [extent $group] $dx $dy] x1 y1 x2 y2
        paint_box metal1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$gate_x + 60}] [expr {$y2 + 6}]
        lappend reach [expr {$y1 - 6}] [expr {$y2 + 6}]
    }
    set middle [expr {($by1 + $by2) / 2 + $dy}]
    lappend reach [expr {$middle - 60}] [expr {$middle + 60}]
    set reach [lsort -real $reach]
    paint_box metal1 $gate_x [lindex $reach 0] [expr {$gate_x + 60}] [lindex $reach end]
    set gate_h [strap_height $gate]
    via_box via1 $gate_x [expr {$middle - $gate_h / 2}] [expr {$gate_x + 60}] [expr {$middle + $gate_h / 2}]
    pin $gate metal2 $gate_x [expr {$middle - $gate_h / 2}] $edge [expr {$middle + $gate_h / 2}]

    # Body from the ring's left side
    lassign [shift $ring_left $dx $dy] x1 y1 x2 y2
    lassign [centred $x1 $x2 $via1_min] vx1 vx2
    via_box via1 $vx1 [expr {$y2 - 120}] $vx2 $y2
    paint_box metal2 $vx1 [expr {$y2 - 120}] $vx2 $body_y2
    pin $body metal2 $vx1 $body_y1 $edge $body_y2

    return [list $drain_y1 $body_y2]
}

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------
# The resistor lies on its side: the end named first in the schematic is on
# the right, the other end drops to a bus below, and the body is taken from
# the ring's top side to a bus above.
proc draw_res {w l nets x_right y_top} {
    global via1_min bus_gap substrate
    lassign $nets end1 end2 body
    set gencell sky130_fd_pr__res_high_po_[string map {. p} [format "%04.2f" $w]]
    if {[info procs sky130::${gencell}_defaults] eq ""} {
        error "res_high_po has no generator of width $w; the widths are 0.35, 0.69, 1.41, 2.85 and 5.73"
    }

    # A body other than the substrate puts the resistor in its own n-well
    set well [expr {$body ne $substrate}]
    lassign [generate $gencell [list l $l viagl 100 n_guard $well]] cell shapes
    set shapes [turned $shapes]
    lassign [extent [all_rects $shapes]] bx1 by1 bx2 by2
    set ring [lsort -real -index 3 [shapes_of $shapes [expr {$well ? "nsubdiffcont" : "psubdiffcont"}]]]
    set ring_top [lindex $ring end]
    lassign [lsort -real -decreasing -index 0 [shapes_of $shapes xpolycontact]] right left
    lassign [extent [concat [shapes_of $shapes locali] [shapes_of $shapes metal1]]] mx1 my1 mx2 my2
    set above [expr {max(0, $my2 - $by2) + $bus_gap + [strap_height $body]}]
    lassign [place $cell $shapes $x_right [expr {$y_top - $above}] 1] dx dy
    set edge [expr {$bx2 + $dx + 200}]

    # Right end
    lassign [shift $right $dx $dy] x1 y1 x2 y2
    set height [strap_height $end1]
    set middle [expr {($y1 + $y2) / 2}]
    via_box via1 [expr {$x1 + 6}] [expr {$middle - $height / 2}] [expr {$x2 - 6}] [expr {$middle + $height / 2}]
    pin $end1 metal2 $x1 [expr {$middle - $height / 2}] $edge [expr {$middle + $height / 2}]

    # Left end
    lassign [shift $left $dx $dy] x1 y1 x2 y2
    set bus_y2 [expr {$my1 + $dy - $bus_gap}]
    set bus_y1 [expr {$bus_y2 - [strap_height $end2]}]
    via_box via1 [expr {$x1 + 6}] $y1 [expr {$x2 - 6}] $y2
    paint_box metal2 $x1 $bus_y1 $x2 $y2
    pin $end2 metal2 $x1 $bus_y1 $edge $bus_y2

    # Body
    set body_y1 [expr {$my2 + $dy + $bus_gap}]
    set body_y2 [expr {$body_y1 + [strap_height $body]}]
    lassign [shift $ring_top $dx $dy] x1 y1 x2 y2
    lassign [centred $y1 $y2 $via1_min] vy1 vy2
    via_box via1 $x1 $vy1 [expr {$x1 + 120}] $vy2
    paint_box metal2 $x1 $vy1 [expr {$x1 + 120}] $body_y2
    pin $body metal2 $x1 $body_y1 $edge $body_y2
    return [list $bus_y1 $body_y2]
}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Units of one capacitor form an array; the bottom plates are merged on
# metal 3 and the top plates are joined by a metal 4 bus above the array.
proc draw_mim {w l count nets x_right y_top} {
    global bus_gap
    lassign $nets top_net bottom_net
    set rows [expr {$count > 4 && $count % 2 == 0 ? 2 : 1}]
    set columns [expr {$count / $rows}]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx $columns ny $rows]] cell shapes
    lassign [extent [all_rects $shapes]] bx1 by1 bx2 by2
    set top_h [strap_height $top_net]
    set bus_y2 $y_top
    set bus_y1 [expr {$bus_y2 - $top_h}]
    set array_top [expr {$bus_y1 - $bus_gap}]
    lassign [place $cell $shapes $x_right $array_top] dx dy
    set edge [expr {$bx2 + $dx + 200}]

    # Bottom plates
    lassign [shift [extent [shapes_of $shapes metal3]] $dx $dy] x1 y1 x2 y2
    paint_box metal3 $x1 $y1 $x2 $y2
    set strips [lsort -real -index 0 [shapes_of $shapes via3]]
    lassign [shift [extent [lrange $strips end end]] $dx $dy] sx1 sy1 sx2 sy2
    set middle [expr {($y1 + $y2) / 2}]
    set bottom_h [strap_height $bottom_net]
    if {$rows == 1} {set middle [expr {($sy1 + $sy2) / 2}]}
    pin $bottom_net metal4 [expr {$sx1 - 20}] [expr {$middle - $bottom_h / 2}] $edge [expr {$middle + $bottom_h / 2}]

    # Top plates
    set plates [shapes_of $shapes mimcapcontact]
    set row_top [lindex [extent $plates] 3]
    foreach rect $plates {
        if {[lindex $rect 3] != $row_top} continue
        lassign [shift $rect $dx $dy] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        paint_box metal4 [expr {$middle - 52}] [expr {$y2 - 2}] [expr {$middle + 52}] $bus_y2
    }
    lassign [shift [extent $plates] $dx $dy] px1 py1 px2 py2
    pin $top_net metal4 [expr {$px1 - 2}] $bus_y1 $edge $bus_y2
    return [list [expr {$by1 + $dy}] $bus_y2]
}

# -----------------------------------------------------------------------------
# Device parts
# -----------------------------------------------------------------------------
# A part is {device fingers nets}; its nets override the schematic's, so a
# mirrored switch half can swap its source and drain.
proc fingers_of {name} {
    set model [dict get [device $name] model]
    if {[string match *cap_var* $model]} {return [expr {int([size $name m])}]}
    return [expr {int([size $name nf 1] * [size $name m])}]
}

proc divide {total parts} {
    set list {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend list [expr {($total + $parts - 1 - $part) / $parts}]
    }
    return $list
}

proc limit {name} {
    global max_fingers
    set model [dict get [device $name] model]
    return [dict get $max_fingers [expr {[string match *cap_var* $model] ? "var" : "mos"}]]
}

proc part {name {fingers 0} {nets {}}} {
    if {$nets eq ""} {set nets [dict get [device $name] nodes]}
    return [list $name $fingers $nets]
}

proc draw_part {part x_right y_top} {
    lassign $part name fingers nets
    set model [string map {sky130_fd_pr__ {}} [dict get [device $name] model]]
    switch -glob $model {
        cap_var* {
            lassign $nets gate well body
            return [draw_mos sky130_fd_pr__$model [size $name w] [size $name l] $fingers [list "" $gate $well $body] $x_right $y_top]
        }
        *fet* {
            set nf [size $name nf 1]
            set wf [expr {[size $name w] / $nf}]
            return [draw_mos sky130_fd_pr__$model $wf [size $name l] $fingers $nets $x_right $y_top]
        }
        res_high_po* {
            return [draw_res [size $name w] [size $name l] $nets $x_right $y_top]
        }
        cap_mim_m3_1 {
            return [draw_mim [size $name w] [size $name l] [expr {int([size $name m])}] $nets $x_right $y_top]
        }
    }
    error "$name: no generator for $model"
}

# -----------------------------------------------------------------------------
# Slots: one part on each side of the channel, at one height
# -----------------------------------------------------------------------------
set slots {}

# A pair drawn ABBA: A's first half on the left faces B's first half on the
# right, and the second halves are swapped below them.
proc pair {a b} {
    global slots
    set halves [divide [fingers_of $a] 2]
    lappend slots [list [part $a [lindex $halves 0]] [part $b [lindex $halves 0]]]
    lappend slots [list [part $b [lindex $halves 1]] [part $a [lindex $halves 1]]]
}

# Two mirror devices, each split into the same parts.
proc mirror {a b} {
    global slots
    set total [fingers_of $a]
    set parts [divide $total [expr {($total + [limit $a] - 1) / [limit $a]}]]
    foreach fingers $parts {lappend slots [list [part $a $fingers] [part $b $fingers]]}
}

# One device shared by the two sides; a switch's right half swaps its
# source and drain so that the halves are mirror images.
proc shared {name {swap 0}} {
    global slots
    set total [fingers_of $name]
    set halves [divide $total 2]
    set per_side [expr {([lindex $halves 0] + [limit $name] - 1) / [limit $name]}]
    lassign [dict get [device $name] nodes] drain gate source body
    set right_nets [expr {$swap ? [list $source $gate $drain $body] : [list $drain $gate $source $body]}]
    foreach left [divide [lindex $halves 0] $per_side] right [divide [lindex $halves 1] $per_side] {
        set right_part [expr {$right eq "" || $right == 0 ? "" : [part $name $right $right_nets]}]
        lappend slots [list [part $name $left] $right_part]
    }
}

proc single {a b} {
    global slots
    lappend slots [list [part $a [fingers_of $a]] [part $b [fingers_of $b]]]
}

proc alone {a} {
    global slots
    lappend slots [list [part $a [fingers_of $a]] ""]
}

proc bits {} {
    set bits {}
    global devices
    foreach name [dict keys $devices] {
        if {[regexp {^xcp(\d+)$} $name -> bit]} {lappend bits $bit}
    }
    return [lsort -integer -decreasing $bits]
}

# -----------------------------------------------------------------------------
# Floorplan, top to bottom
# -----------------------------------------------------------------------------
pair   xmp1 xmp2
pair   xmn1 xmn2
single xccpa xccna
single xccpb xccnb
mirror xvpa xvna
mirror xvpb xvnb
single xrgpa xrgna
single xrgpb xrgnb
foreach bit [bits] {
    single xcp$bit xcn$bit
    foreach name [lsort [dict keys $devices]] {
        if {[regexp "^xmns${bit}\[a-z\]*$" $name]} {shared $name 1}
    }
    single xrp$bit xrn$bit
}
shared xmpt
single xmpd xmpen
single xmpr xmnr2
single xrf  xcf
single xmnr xrv
single xcva xcvb
alone  xcv
foreach bit [bits] {single xmpinv$bit xmninv$bit}

# Every finger of the schematic is placed exactly once
foreach slot $slots {
    foreach part $slot {
        if {$part ne ""} {dict incr placed_fingers [lindex $part 0] [lindex $part 1]}
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $placed_fingers $name] || [dict get $placed_fingers $name] != [fingers_of $name]} {
        error "the floorplan does not place all of $name"
    }
}

# -----------------------------------------------------------------------------
# Channel: one vertical metal 3 trunk a net
# -----------------------------------------------------------------------------
# The p-side nets lie left of the axis and their n-side twins at the mirror
# places. The shared nets lie in between, with the tail between the two
# supplies, away from the mirror gate and the control nets.
set shared_order {b3 b2 b1 b0 nb3 nb2 nb1 nb0 vss tail vdd pg ibias en vga vgb vct vctrl}

proc twin {net} {
    if {[regexp {^(out|g|x)p([a-z0-9]*)$} $net -> stem tail]} {return ${stem}n$tail}
    if {[regexp {^(out|g|x)n([a-z0-9]*)$} $net -> stem tail]} {return ${stem}p$tail}
    return ""
}

set nets {}
dict for {name entry} $devices {
    foreach net [dict get $entry nodes] {if {$net ni $nets} {lappend nets $net}}
}
set left_nets {outp}
set middle_nets {}
foreach net [lsort $nets] {
    if {[twin $net] eq ""} {
        lappend middle_nets $net
    } elseif {[regexp {^(out|g|x)p} $net] && $net ne "outp"} {
        lappend left_nets $net
    }
}
set order $left_nets
foreach net [concat $shared_order $middle_nets] {
    if {$net in $middle_nets && $net ni $order} {lappend order $net}
}
foreach net [lreverse $left_nets] {lappend order [twin $net]}

proc trunk_width {net} {
    global wide_nets wide_trunk trunk
    if {$net in $wide_nets} {return $wide_trunk}
    return $trunk
}

set channel 0
foreach net $order {incr channel [expr {[trunk_width $net] + $pitch_gap}]}
set x [expr {-$channel / 2}]
foreach net $order {
    set trunk_x($net) [list $x [expr {$x + [trunk_width $net]}]]
    incr x [expr {[trunk_width $net] + $pitch_gap}]
}
set column_edge [expr {-$channel / 2 - 2 * $um}]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
cellname create vco_core_scratch
cellname create vco_core
load vco_core
snap internal
set refused 0

set y 0
set strap_list {}
foreach slot $slots {
    set bottom $y
    foreach part $slot sign {1 -1} {
        if {$part eq ""} continue
        set side $sign
        set pins {}
        lassign [draw_part $part $column_edge $y] low high
        set bottom [expr {min($bottom, $low)}]
        foreach pin $pins {lappend strap_list [list $sign {*}$pin]}
    }
    set y [expr {$bottom - $slot_gap}]
}
set side 1

# -----------------------------------------------------------------------------
# Straps to the trunks
# -----------------------------------------------------------------------------
# A strap runs on its pin's layer from the pin to the far edge of its trunk.
# Where a right-side strap would meet a left-side strap of another net at the
# same height, it changes layer (metal 2 and metal 4) at the column edge.
# The net of a strap already drawn that this one would touch, if any
proc meets {net layer x1 y1 x2 y2} {
    global placed strap_gap
    foreach other $placed {
        lassign $other o_net o_layer o_x1 o_y1 o_x2 o_y2
        if {$o_net eq $net || $o_layer ne $layer} continue
        if {$o_y1 < $y2 + $strap_gap && $o_y2 > $y1 - $strap_gap && $o_x1 < $x2 + $strap_gap && $o_x2 > $x1 - $strap_gap} {
            return $o_net
        }
    }
    return ""
}

set placed {}
foreach entry $strap_list {
    lassign $entry sign net layer x1 y1 x2 y2
    lassign $trunk_x($net) t1 t2
    lassign [expr {$sign > 0 ? [list $x1 $t2] : [list $t1 [expr {-$x1}]]}] g1 g2
    set strap_layer $layer
    if {$sign < 0 && [meets $net $strap_layer $g1 $y1 $g2 $y2] ne ""} {
        set strap_layer [expr {$layer eq "metal2" ? "metal4" : "metal2"}]
        set other [meets $net $strap_layer $g1 $y1 $g2 $y2]
        if {$other ne ""} {error "the straps of $net and $other cross on both layers at y = [expr {$y1 / double($um)}] um"}
    }
    lappend placed [list $net $strap_layer $g1 $y1 $g2 $y2]
    set side $sign
    paint_box $layer $x1 $y1 $x2 $y2
    if {$strap_layer ne $layer} {
        via_stack $layer $strap_layer [expr {$x2 - 140}] $y1 $x2 $y2
    }
    set local [expr {$sign > 0 ? [list $t1 $t2] : [list [expr {-$t2}] [expr {-$t1}]]}]
    paint_box $strap_layer [expr {$strap_layer eq $layer ? $x2 : $x2 - 140}] $y1 [lindex $local 1] $y2
    via_stack $strap_layer metal3 [lindex $local 0] $y1 [lindex $local 1] $y2
    lappend reach($net) $y1 $y2
}
set side 1

# -----------------------------------------------------------------------------
# Trunks and ports
# -----------------------------------------------------------------------------
# The tank ports leave at the top, where the coil connects, and the others at
# the bottom, beside the bias and the bank logic.
set tank_ports {outp outn}
set ys {}
foreach net $order {
    if {![info exists reach($net)]} {error "net $net has no pin"}
    lappend ys {*}$reach($net)
}
set ys [lsort -real $ys]
set layout_top    [expr {[lindex $ys end] + 2 * $um}]
set layout_bottom [expr {[lindex $ys 0] - 2 * $um}]
foreach net $order {
    set ys [lsort -real $reach($net)]
    lassign $trunk_x($net) t1 t2
    set y1 [expr {$net in $ports && $net ni $tank_ports ? $layout_bottom : [lindex $ys 0] - 40}]
    set y2 [expr {$net in $tank_ports ? $layout_top : [lindex $ys end] + 40}]
    paint_box metal3 $t1 $y1 $t2 $y2
}

# Tank ports on metal 5
set pad [expr {6 * $um}]
foreach net $tank_ports {
    lassign $trunk_x($net) t1 t2
    via_stack metal3 metal5 $t1 [expr {$layout_top - $wide_trunk}] $t2 $layout_top
    set middle [expr {($t1 + $t2) / 2}]
    paint_box metal5 [expr {$middle - $pad / 2}] [expr {$layout_top - $wide_trunk}] [expr {$middle + $pad / 2}] [expr {$layout_top + $pad}]
}

foreach net $ports {
    lassign $trunk_x($net) t1 t2
    if {$net in $tank_ports} {
        box values [expr {int($t1)}] [expr {int($layout_top + $pad - 100)}] [expr {int($t2)}] [expr {int($layout_top + $pad)}]
        label $net c metal5
    } else {
        box values [expr {int($t1)}] [expr {int($layout_bottom)}] [expr {int($t2)}] [expr {int($layout_bottom + 100)}]
        label $net c metal3
    }
    port make
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
if {$refused} {
    puts stderr "error: a generator refused a size, so no layout is written"
    exit 1
}
cellname delete vco_core_scratch
load vco_core
select top cell
lassign [box values] x1 y1 x2 y2
set width  [expr {($x2 - $x1) / double($um)}]
set height [expr {($y2 - $y1) / double($um)}]
puts [format "vco_core: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
cellname filepath vco_core $out
writeall force vco_core
gds write $out/vco_core.gds
quit -noprompt
