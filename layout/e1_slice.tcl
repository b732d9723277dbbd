# run from the project's root: magic -dnull -noconsole -rcfile <kit magicrc> layout/e1_slice.tcl

set root [pwd]
file delete -force $root/build/layout
file mkdir $root/build/layout $root/build/gds
cd $root/build/layout
set pitch 0.45
set dummy_net vss

proc fail {message} {
    puts stderr "e1_slice.tcl: $message"
    exit 1
}

proc microns {value} {
    if {![regexp -nocase {^([-+0-9.e]+)(u|n|m)?$} $value -> number suffix]} {fail "cannot read the length $value"}
    switch -nocase -- $suffix {
        u {return [expr {double($number)}]}
        n {return [expr {$number / 1000.0}]}
        m {return [expr {$number * 1000.0}]}
        default {return [expr {$number * 1e6}]}
    }
}

proc on_grid {value {step 0.005}} {
    return [format %.3f [expr {round($value / $step) * $step}]]
}

# shapes, in microns
proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# pads of each cut: lower layer, half width and half height, then the same for the upper layer
array set pads {
    via1 {m1 0.155 0.155 m2 0.1 0.15}
    via2 {m2 0.1 0.15 m3 0.15 0.1}
    via3 {m3 0.15 0.1 m4 0.1 0.15}
    via4 {m4 0.15 0.1 m5 0.15 0.15}
}

proc via {cut x y} {
    foreach {layer half_w half_h} $::pads($cut) {
        rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vertical {layer x y0 y1} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc horizontal {layer y x0 x1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect $layer $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# netlists
proc read_spice {file} {
    global ports elements
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\s*\+} $text { } text
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            set ports($cell) [lrange $words 2 end]
            set elements($cell) {}
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            lappend elements($cell) [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
        }
    }
}

foreach file [glob $root/build/netlist/*.spice] {read_spice $file}
read_spice $root/spice/e1_slice.spice

# device cells
proc mag_geometry {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set labels {}
    foreach {- x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        lappend labels [list $name [expr {($x0 + $x1) * $unit / 2}] [expr {($y0 + $y1) * $unit / 2}]]
    }
    set taps {}
    if {[regexp {<< [np]subdiffcont >>\n((?:rect[^\n]*\n)+)} $text -> rects]} {
        foreach {- x0 y0 x1 y1} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rects] {
            lappend taps [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $unit}}]
        }
    }
    load $cell
    select top cell
    return [list [lmap value [box values] {string trimright $value um}] [lsort -real -index 1 $labels] $taps]
}

proc generate {cell draw parameters} {
    global made
    if {![info exists made($cell)]} {
        load $cell
        sg13g2::${draw}_draw [dict merge [sg13g2::${draw}_defaults] $parameters]
        save $cell
        set made($cell) [mag_geometry $cell]
    }
    return $made($cell)
}

proc named {labels pattern} {
    return [lsearch -all -inline -regexp -index 0 $labels $pattern]
}

# a MOS row: contacts and gates are the nets of each diffusion contact and finger, from left to right
proc mos_module {model finger_w l contacts gates bulk} {
    set fingers [llength $gates]
    set strapped [expr {[llength [lsort -unique $gates]] == 1}]
    set finger_w [on_grid $finger_w 0.01]
    set cell [string map {. p} "${model}_${finger_w}_${l}_${fingers}_$strapped"]
    lassign [generate $cell $model [list w $finger_w l $l nf $fingers m 1 guard 1 glc 1 grc 1 gtc 0 gbc 1 full_metal 0 \
        topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 conn_gates $strapped doports 1 set_x_to_guard 1.1]] bounds labels taps
    set diffusion [named $labels {^[DS]}]
    set poly [named $labels {^G}]
    if {[llength $diffusion] < 2 || [llength $poly] != $fingers} {fail "$cell: the generator labelled too few contacts"}

    # the generator labels some shared contacts only once, so the contacts are found by their pitch
    lassign [lindex $diffusion 0] - left diffusion_y
    set step [expr {[lindex $diffusion 1 1] - $left}]
    set right [expr {$left + $fingers * $step}]
    set pins {}
    set dress {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend pins [list [lindex $contacts $i] [expr {$left + $i * $step}] $diffusion_y]
    }

    # the generator's Metal1 on a contact is 0.3 um wide and 0.14 um shorter than the finger, so a
    # finger under 0.44 um misses Metal1's minimum area of 0.09 um2. It is widened along the row.
    set contact_h [expr {$finger_w - 0.14}]
    if {0.3 * $contact_h < 0.09} {
        set half [expr {0.01 * ceil(0.09 / $contact_h / 0.02)}]
        if {$step - 2 * $half < 0.18} {fail "$cell: no room to widen the Metal1 of its contacts"}
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$left + $i * $step}]
            lappend dress [list m1 [expr {$x - $half}] [expr {$diffusion_y - $contact_h / 2}] \
                [expr {$x + $half}] [expr {$diffusion_y + $contact_h / 2}]]
        }
    }
    set gate_y [lindex $poly 0 2]
    if {$strapped} {
        set lower_y [expr {2 * $diffusion_y - $gate_y}]
        lappend dress [list m1 [expr {$left - 0.3}] [expr {$lower_y - 0.08}] [expr {$right + 0.3}] [expr {$lower_y + 0.08}]]
        set x [expr {$left - 0.55}]
        lappend dress [list m1 [expr {$x - 0.155}] [expr {$gate_y - 0.08}] [lindex $poly 0 1] [expr {$gate_y + 0.08}]] [list via1 $x $gate_y]
        lappend pins [list [lindex $gates 0] $x $gate_y]
    } else {
        foreach gate $poly net $gates {
            lappend dress [list via1 [lindex $gate 1] $gate_y]
            lappend pins [list $net [lindex $gate 1] $gate_y]
        }
    }

    # bulk: the ring's right side, where the gate row crosses it
    set ring_x [tcl::mathfunc::max {*}[lmap tap $taps {expr {([lindex $tap 0] + [lindex $tap 2]) / 2}}]]
    lappend dress [list via1 $ring_x $gate_y]
    lappend pins [list $bulk $ring_x $gate_y]
    return [list $cell $bounds $pins $dress]
}

# rppd, upright: the lower end's pin steps aside so that it can pass the upper end
proc resistor_module {w l plus minus bulk} {
    set cell [string map {. p} "rppd_${w}_$l"]
    lassign [generate $cell rppd [list w $w l $l bar 0]] bounds labels
    lassign [lindex [named $labels {^R1$}] 0] - top_x top_y
    lassign [lindex [named $labels {^R2$}] 0] - bottom_x bottom_y
    lassign [lindex [named $labels {^B$}] 0] - bulk_x bulk_y
    set dress [list [list m2 $bottom_x [expr {$bottom_y - 0.1}] [expr {$bottom_x + 0.7}] [expr {$bottom_y + 0.1}]] \
        [list via1 [expr {$bulk_x - 0.6}] $bulk_y]]
    set pins [list [list $plus $top_x $top_y] [list $minus [expr {$bottom_x + 0.6}] $bottom_y] [list $bulk [expr {$bulk_x - 0.6}] $bulk_y]]
    return [list $cell $bounds $pins $dress]
}

# flattened slice
set modules {}
set capacitors {}
foreach element $elements(e1_slice) {
    lassign $element instance nodes leaf
    if {![info exists ports($leaf)]} {fail "no netlist of $leaf"}
    array unset map
    foreach port $ports($leaf) node $nodes {set map($port) $node}
    set pair {}
    foreach device $elements($leaf) {
        lassign $device name local model parameters
        set nets [lmap node $local {expr {[info exists map($node)] ? $map($node) : "${instance}_$node"}}]
        set w [microns [dict get $parameters w]]
        set l [microns [dict get $parameters l]]
        set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $nets drain gate source bulk
                set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
                if {[lindex $local 1] in {inp inn}} {
                    lappend pair [list $model $w $l $fingers $drain $gate $source $bulk]
                    continue
                }
                set fingers [expr {$fingers * $copies}]
                set contacts {}
                for {set i 0} {$i <= $fingers} {incr i} {lappend contacts [expr {$i % 2 ? $source : $drain}]}
                lappend modules [mos_module $model [expr {$w / ($fingers / $copies)}] $l $contacts [lrepeat $fingers $gate] $bulk]
            }
            rppd {
                for {set i 0} {$i < $copies} {incr i} {lappend modules [resistor_module $w $l {*}$nets]}
            }
            cap_cmim {
                for {set i 0} {$i < $copies} {incr i} {lappend capacitors [list $w $l {*}$nets $leaf]}
            }
            default {fail "$leaf: no generator for $model"}
        }
    }

    # input pair: fingers AABBBBAA with the tail outside, and a dummy at each end shorted to the tail
    if {[llength $pair] == 0} continue
    if {[llength $pair] != 2} {fail "$leaf: expected two devices on inp and inn"}
    lassign [lindex $pair 0] model w l fingers drain_a gate_a source bulk
    lassign [lindex $pair 1] - - - - drain_b gate_b
    if {[lindex $pair 1 0] ne $model || [lindex $pair 1 1] != $w || [lindex $pair 1 2] != $l || [lindex $pair 1 6] ne $source} {
        fail "$leaf: the input pair differs in type, size or source"
    }
    set each [expr {4 * (($fingers + 3) / 4)}]
    set order [concat D [lrepeat [expr {$each / 4}] A A B B B B A A] D]
    set contacts [list $source]
    set gates {}
    foreach finger $order {
        switch $finger {
            A {lappend gates $gate_a; lappend contacts [expr {[lindex $contacts end] eq $source ? $drain_a : $source}]}
            B {lappend gates $gate_b; lappend contacts [expr {[lindex $contacts end] eq $source ? $drain_b : $source}]}
            D {lappend gates $source; lappend contacts $source}
        }
    }
    lappend modules [mos_module $model [expr {$w / $each}] $l $contacts $gates $bulk]
}

# capacitors: the matched array holds those of the capacitor-only cells, the rest stand beside it
set matched {}
set single {}
foreach capacitor $capacitors {
    set leaf [lindex $capacitor end]
    if {[lsort -unique [lmap element $elements($leaf) {lindex $element 2}]] eq "cap_cmim"} {
        lappend matched $capacitor
    } else {
        lappend single $capacitor
    }
}
set sizes {}
foreach capacitor $matched {dict incr sizes [lrange $capacitor 0 1]}
set unit [lindex [lsort -integer -decreasing -stride 2 -index 1 $sizes] 0]

proc cap_cell {w l} {
    set cell [string map {. p} "cap_cmim_${w}_$l"]
    lassign [generate $cell cap_cmim [list w $w l $l]] bounds
    lassign $bounds x0 y0 x1 y1
    return [list $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# every generator call makes its cell the edit cell, so all cells are made before the top cell is loaded
foreach capacitor $capacitors {cap_cell {*}[lrange $capacitor 0 1]}

# device row
load e1_slice
set x 0.0
set row_top 0.0
set placed {}
foreach module $modules {
    lassign $module cell bounds pins dress
    lassign $bounds x0 y0 x1 y1
    foreach pin $pins {
        set x0 [expr {min($x0, [lindex $pin 1] - 0.3)}]
        set x1 [expr {max($x1, [lindex $pin 1] + 0.3)}]
    }
    set dx [on_grid [expr {$x - $x0}]]
    set dy [on_grid [expr {-$y0}]]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $cell child 0 0
    foreach shape $dress {
        lassign $shape layer a b c d
        if {[string match via* $layer]} {
            via $layer [expr {$a + $dx}] [expr {$b + $dy}]
        } else {
            rect $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
        }
    }
    lappend placed [list $cell [lmap pin $pins {list [lindex $pin 0] [expr {[lindex $pin 1] + $dx}] [expr {[lindex $pin 2] + $dy}]}] $x]
    set row_top [expr {max($row_top, $y1 + $dy)}]
    set x [expr {$x + $x1 - $x0 + 1.5}]
}
set row_width $x

# summing-side nets are the summing plates of the matched capacitors
set summing_node summing
set units {}
foreach capacitor $matched {dict incr units [lindex $capacitor 2]}
set floating [lsort -command {apply {{a b} {expr {[dict get $::units $a] - [dict get $::units $b]}}}} [dict keys $units]]
set floating [concat $summing_node [lsearch -all -inline -not -exact $floating $summing_node]]

# straps above each device, then one pin of each net rises to the channel
set bus_y -2.0
set straps 0
set rising {}
set lifting {}
set lowering {}
set lefts [concat [lrange [lmap module $placed {lindex $module 2}] 1 end] $row_width]
foreach module $placed right $lefts {
    set nets {}
    foreach pin [lindex $module 1] {dict lappend nets [lindex $pin 0] [lrange $pin 1 2]}
    set level 0
    set crest [tcl::mathfunc::max {*}[lmap pin [lindex $module 1] {lindex $pin 2}]]
    dict for {net spots} $nets {
        if {$net eq $summing_node} {
            if {[llength $spots] == 1} {
                lappend lowering [lindex $spots 0]
                continue
            }

            # gates of the input pair: strapped where they are, then up and down beside the module
            set y [lindex $spots 0 1]
            set x [expr {$right - 0.75}]
            set xs [lsort -real [lmap spot $spots {lindex $spot 0}]]
            horizontal m3 $y [expr {[lindex $xs 0] - 0.15}] [expr {$x + 0.15}]
            foreach spot $spots {
                via via2 {*}$spot
                vertical m2 [lindex $spot 0] [expr {[lindex $spot 1] - 0.375}] [expr {[lindex $spot 1] + 0.375}]
            }
            via via2 $x $y
            lappend lowering [list $x $y]
            lappend lifting [list $net $x $y $y]
            continue
        }
        if {[llength $spots] > 1} {
            set y [expr {$row_top + 0.8 + $level * $pitch}]
            set xs [lsort -real [lmap spot $spots {lindex $spot 0}]]
            horizontal m3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
            foreach spot $spots {
                vertical m2 [lindex $spot 0] [lindex $spot 1] [expr {$y + 0.15}]
                via via2 [lindex $spot 0] $y
            }
            incr level
        }
        if {$net in $floating} {
            lappend lifting [list $net {*}[lindex $spots 0] [expr {$crest + 0.5}]]
        } else {
            lappend rising [list $net {*}[lindex $spots 0]]
        }
    }
    set straps [expr {max($straps, $level)}]
}
set channel_bottom [expr {$row_top + 0.8 + $straps * $pitch + 0.5}]

# summing bus under the device row
foreach spot $lowering {
    lassign $spot x y
    vertical m2 $x $bus_y [expr {$y + 0.15}]
    via via2 $x $bus_y
}
set xs [lsort -real [lmap spot $lowering {lindex $spot 0}]]
set bus_west [expr {[lindex $xs 0] - 0.15}]
horizontal m3 $bus_y $bus_west [expr {[lindex $xs end] + 0.15}]

# the array keeps the shape it had with two wires a row in each gap
lassign [cap_cell {*}$unit] - plate_x plate_y
set count [llength $matched]
for {set rows 1} {$rows <= $count} {incr rows} {
    set columns [expr {($count + $rows - 1) / $rows}]
    if {($columns + 2) * ($plate_x + 3.9 + $pitch * (2 * $rows + 3)) < 0.8 * $row_width} break
}

# one ring of dummy units around the array; spare inner places are dummies too
set columns_of_caps {}
set index 0
for {set column 0} {$column < $columns + 2} {incr column} {
    set stack {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        set inside [expr {$column > 0 && $column <= $columns && $row > 0 && $row <= $rows}]
        if {$inside && $index < $count} {
            lappend stack [lrange [lindex $matched $index] 0 3]
            incr index
        } else {
            lappend stack [list {*}$unit $dummy_net $dummy_net]
        }
    }
    lappend columns_of_caps $stack
}
foreach capacitor $single {lappend columns_of_caps [list [lrange $capacitor 0 3]]}

# channel, from the devices up: the summing-side tracks on Metal4 between vss tracks over a
# vss Metal3 floor, then the other nets on Metal3 under a vss Metal4 roof, so that a wire of
# one group crosses the other only beyond a vss plane
set side_pitch 0.5
set side_base [expr {$channel_bottom + 0.3}]
set index 0
foreach net $floating {
    set track($net) [expr {$side_base + (2 * $index + 1) * $side_pitch}]
    incr index
}
set side_top [expr {$side_base + 2 * [llength $floating] * $side_pitch}]

set nets {vss}
foreach stack $columns_of_caps {
    foreach capacitor $stack {lappend nets {*}[lrange $capacitor 2 3]}
}
foreach pin $rising {lappend nets [lindex $pin 0]}
set order {}
foreach net $nets {if {$net ni $order && $net ni $floating} {lappend order $net}}

# wide Metal3 and Metal4 keep 0.6 um from any long line
set moving_base [expr {$side_top + 0.8}]
set track(vss) $moving_base
for {set i 1} {$i < [llength $order]} {incr i} {set track([lindex $order $i]) [expr {$moving_base + 0.35 + $i * $pitch}]}
set channel_top [expr {$moving_base + 0.35 + ([llength $order] - 1) * $pitch}]
set roof_top [expr {$channel_top + 0.45}]

# capacitor columns, each unit routed on Metal5 down its own wires in the gap on its left:
# bottom plate, vss, top plate, vss. The wires of higher rows lie further from the plates,
# so that no jog crosses a wire, and the vss wires run on down over the summing-side tracks.
set drop_pitch 0.5
set x 0.0
set base [expr {$roof_top + 1.0}]
set falling {}
set fences {}
set spans {}
foreach stack $columns_of_caps {
    set rows_here [llength $stack]
    set height 0.0
    set width 0.0
    foreach capacitor $stack {
        lassign [cap_cell {*}[lrange $capacitor 0 1]] - w h
        set height [expr {max($height, $h + 3.4)}]
        set width [expr {max($width, $w)}]
    }
    set edge [expr {$x + 3.9 + $drop_pitch * (4 * $rows_here - 1)}]
    set xc [on_grid [expr {$edge + $width / 2}]]
    set row 0
    foreach capacitor $stack {
        lassign $capacitor w l top bottom
        lassign [cap_cell $w $l] cell pw
        set yc [on_grid [expr {$base + ($row + 0.5) * $height}]]
        box values ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $cell child 0 0
        set plate [expr {$xc - $pw / 2}]
        set top_y [expr {$yc + 1.5}]
        set bottom_y [expr {$yc - 1.5}]
        set slot [expr {$edge - 3.0 - $drop_pitch * 4 * $row}]
        set bottom_x $slot
        set top_x [expr {$slot - 2 * $drop_pitch}]

        # top plate: TopMetal1 tab and TopVia1 beside the plate, then Metal5
        rect m6 [expr {$plate - 1.64}] [expr {$top_y - 0.82}] [expr {$plate + 1.5}] [expr {$top_y + 0.82}]
        rect m5 [expr {$plate - 1.72}] [expr {$top_y - 0.31}] [expr {$plate - 0.6}] [expr {$top_y + 0.31}]
        rect via5 [expr {$plate - 1.22}] [expr {$top_y - 0.31}] [expr {$plate - 0.6}] [expr {$top_y + 0.31}]
        horizontal m5 $top_y [expr {$top_x - 0.1}] [expr {$plate - 1.0}]
        lappend falling [list $top $top_x [expr {$top_y + 0.1}]]

        # bottom plate: Metal5 straight out of its own edge
        horizontal m5 $bottom_y [expr {$bottom_x - 0.1}] [expr {$plate + 0.3}]
        lappend falling [list $bottom $bottom_x [expr {$bottom_y + 0.1}]]

        lappend fences [list [expr {$slot - $drop_pitch}] [expr {$top_y - 0.5}]]
        lappend fences [list [expr {$slot - 3 * $drop_pitch}] [expr {$top_y + 0.5}]]
        incr row
    }
    set x [expr {$edge + $width}]
    lappend spans [list $edge $x $height $rows_here]
}

# vss TopMetal1 between the rows of the array, joined to the dummy columns' top plates.
# The rows stand 3.4 um apart so that the strip keeps TopMetal1's spacing to the plates.
lassign [lindex $spans 0] left - height rows_here
set right [lindex $spans [expr {$columns + 1}] 1]
for {set row 1} {$row < $rows_here} {incr row} {
    set y [expr {$base + $row * $height}]
    rect m6 $left [expr {$y - 0.82}] $right [expr {$y + 0.82}]
    foreach x [list [expr {$left + 2.0}] [expr {$right - 6.0}]] {
        rect m6 $x [expr {$y - 4.0}] [expr {$x + 4.0}] [expr {$y + 4.0}]
    }
}

# risers from the devices, with the summing-side ones stepped clear of their gate pin
foreach pin $rising {
    lassign $pin net x y
    vertical m2 $x $y [expr {$track($net) + 0.15}]
    via via2 $x $track($net)
    lappend reach($net) $x
}
set floor_holes {}
set roof_holes {}
foreach pin $lifting {
    lassign $pin net x y step
    if {$net ne $summing_node} {
        vertical m2 $x $y [expr {$step + 0.1}]
        via via2 $x $step
        set x [expr {$x + 1.0}]
        horizontal m3 $step [expr {$x - 1.15}] [expr {$x + 0.15}]
        via via2 $x $step
        set y $step
    }
    vertical m2 $x $y [expr {$track($net) + 0.15}]
    via via2 $x $track($net)
    via via3 $x $track($net)
    lappend reach($net) $x
    lappend floor_holes [list $x $track($net)]
}

# drops from the capacitors
foreach pin $falling {
    lassign $pin net x y
    if {$net eq $dummy_net} {
        vertical m5 $x $y [expr {$roof_top - 0.45}]
        via via4 $x [expr {$roof_top - 0.3}]
        continue
    }
    vertical m5 $x $y [expr {$track($net) - 0.15}]
    via via4 $x $track($net)
    if {$net ni $floating} {
        via via3 $x $track($net)
        lappend roof_holes [list $x $track($net)]
    }
    lappend reach($net) $x
}
foreach fence $fences {
    lassign $fence x y
    vertical m5 $x $y [expr {$side_base - 0.15}]
    via via4 $x $side_base
}

# tracks
set west [lindex $reach(vss) 0]
set east $west
foreach net [concat $floating $order] {
    set xs [lsort -real $reach($net)]
    set start [expr {[lindex $xs 0] - 0.65}]
    set end [expr {max([lindex $xs end] + 0.15, $start + 2.0)}]
    horizontal [expr {$net in $floating ? "m4" : "m3"}] $track($net) $start $end
    set span($net) $start
    set west [expr {min($west, $start)}]
    set east [expr {max($east, $end)}]
}
set west [expr {$west - 0.5}]
set east [expr {$east + 0.5}]

# vss between the summing-side tracks, and the floor and roof around them
for {set i 0} {$i <= [llength $floating]} {incr i} {
    set y [expr {$side_base + 2 * $i * $side_pitch}]
    horizontal m4 $y $west $east
    foreach x [list [expr {$west + 0.3}] [expr {$east - 0.3}]] {via via3 $x $y}
}

# the pads in the holes are drawn again after the holes are cut, large enough for the minimum area
proc plane {layer x0 y0 x1 y1 holes half_w half_h} {
    rect $layer $x0 $y0 $x1 $y1
    foreach hole $holes {
        lassign $hole x y
        box values [on_grid [expr {$x - $half_w}]]um [on_grid [expr {$y - $half_h}]]um [on_grid [expr {$x + $half_w}]]um [on_grid [expr {$y + $half_h}]]um
        erase $layer
    }
}
plane m3 $west [expr {$side_base - 0.45}] $east [expr {$moving_base + 0.1}] $floor_holes 0.55 0.45
plane m4 $west [expr {$side_top + 0.7}] $east $roof_top $roof_holes 0.5 0.5
foreach hole $floor_holes {
    lassign $hole x y
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}
foreach hole $roof_holes {
    lassign $hole x y
    via via3 $x $y
    via via4 $x $y
    rect m4 [expr {$x - 0.225}] [expr {$y - 0.175}] [expr {$x + 0.225}] [expr {$y + 0.175}]
}
foreach x [list [expr {$west + 0.3}] [expr {$east - 0.3}]] {via via3 $x $moving_base}

# ports on the tracks, in the schematic's order; the summing node's is on its bus
set track($summing_node) $bus_y
set span($summing_node) $bus_west
set number 0
foreach port $ports(e1_slice) {
    if {![info exists track($port)]} {fail "the port $port has no track"}
    set y $track($port)
    box values [on_grid [expr {$span($port) + 0.05}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$span($port) + 0.25}]]um [on_grid [expr {$y + 0.1}]]um
    label $port c metal3
    port make [incr number]
}

save e1_slice
select top cell
puts "e1_slice: [box values]"
gds write $root/build/gds/e1_slice.gds
quit -noprompt
