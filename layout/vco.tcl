# vco: ring oscillator with its band bank, drawn from the kit's device generators

set netlist build/cells/vco.spice
set outdir build/layout
if {[info exists ::env(VCO_NETLIST)]} {set netlist $::env(VCO_NETLIST)}
if {[info exists ::env(VCO_OUTDIR)]} {set outdir $::env(VCO_OUTDIR)}
set outdir [file normalize $outdir]

# drawn devices: name mos model W L nf m, name cap W L m, name res model L m
set ports {vctrl band0 band1 band2 band3 ivco ck ckb vdd vss}
set bits {0 1 2 3}
set ring_n {nfet_01v8_lvt 16 0.3 4}
set ring_p {pfet_01v8_lvt 32 0.35 8}
set latch_n {nfet_01v8_lvt 3 0.3 1}
set latch_p {pfet_01v8_lvt 6 0.35 1}
set switch {nfet_01v8 1.6 0.15 1}
set hold {nfet_01v8 0.42 1 1}
set unit_side 4.8

set drawn {}
foreach side {a b} {
    foreach stage {0 1 2} {
        lappend drawn [list MN$side$stage mos {*}$ring_n 1] [list MP$side$stage mos {*}$ring_p 1]
        lappend drawn [list MXN$side$stage mos {*}$latch_n 1] [list MXP$side$stage mos {*}$latch_p 1]
    }
}
foreach node {ck a1 a2 ckb b1 b2} {
    foreach bit $bits {
        set units [expr {1 << $bit}]
        lappend drawn [list C$node$bit cap $unit_side $unit_side $units]
        lappend drawn [list MS$node$bit mos {*}$switch $units]
        lappend drawn [list MH$node$bit mos {*}$hold 1]
    }
}
lappend drawn {MV mos nfet_01v8_lvt 200 0.5 20 1} {RV res res_high_po_1p41 10 1}
lappend drawn {MB mos nfet_01v8 8 4 1 1} {MBM mos nfet_01v8 8 4 1 11}
lappend drawn {MPD mos pfet_01v8_lvt 360 1 36 1} {MPR mos pfet_01v8_lvt 400 1 40 11}
# RF is drawn as two series halves
lappend drawn {CDEC cap 20 20 1} {RF res res_high_po_0p35 300 1} {CF cap 21.3 21.3 9}
lappend drawn {MSC mos nfet_01v8 0.5 4 1 1} {MSP mos pfet_01v8 0.5 4 1 1}
lappend drawn {MST mos pfet_01v8 0.5 4 1 1} {CT cap 15 15 4}
lappend drawn {MEP mos pfet_01v8 0.42 0.5 1 1} {MEN mos nfet_01v8 0.42 0.5 1 1}
lappend drawn {MBY mos nfet_01v8 1 0.15 1 1}
lappend drawn {MHP mos pfet_01v8_lvt 0.42 1 1 1} {MHD mos nfet_01v8 0.42 1 1 8}

# schematic check
proc fail {message} {
    error $message
}

proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq "vco"} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $head]} {
            set model ""
            foreach word $words {
                if {[regexp {^sky130_fd_pr__(\S+)$} $word -> model]} break
            }
            set values [dict create]
            foreach key {W L nf m mult MF} {
                if {[regexp "\\m$key=(\[0-9.eE+-\]+)" $line -> value]} {dict set values $key $value}
            }
            dict set devices [string range [lindex $words 0] 1 end] [list $model $values]
        }
    }
    if {![llength $ports]} {fail "$path: no subcircuit vco"}
    return [list $ports $devices]
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-3)}
}

proc check_schematic {path} {
    global ports drawn
    lassign [read_netlist $path] found devices
    if {$found ne $ports} {
        foreach want $ports have $found {
            if {$want ne $have} {fail "port differs: schematic has '$have' where the layout has '$want'"}
        }
    }
    foreach row $drawn {
        set name [lindex $row 0]
        if {![dict exists $devices $name]} {fail "device $name is drawn but not in the schematic"}
        lassign [dict get $devices $name] model values
        set kind [lindex $row 1]
        switch $kind {
            mos {lassign [lrange $row 2 end] want_model w l nf m; set want [list W $w L $l nf $nf m $m mult $m]}
            cap {lassign [lrange $row 2 end] w l m; set want_model cap_mim_m3_1; set want [list W $w L $l MF $m m $m]}
            res {lassign [lrange $row 2 end] want_model l m; set want [list L $l m $m mult $m]}
        }
        if {$model ne $want_model} {fail "device $name: schematic kind $model, layout draws $want_model"}
        dict for {key value} $want {
            if {![dict exists $values $key]} {fail "device $name: schematic gives no $key"}
            if {![same [dict get $values $key] $value]} {
                fail "device $name: schematic $key=[dict get $values $key], layout draws $key=$value"
            }
        }
        dict unset devices $name
    }
    if {[dict size $devices]} {fail "schematic devices not drawn: [dict keys $devices]"}
}

# sizes from the table
proc size {name} {
    global drawn
    foreach row $drawn {
        if {[lindex $row 0] eq $name} {return [lrange $row 1 end]}
    }
    fail "$name is not in the table"
}

proc fingers {name instance gate drain source} {
    lassign [size $name] kind model width length count
    list $instance $model [expr {$width / $count}] $length $count $gate $drain $source
}

# primitives, in um
proc grid {value} {
    expr {round($value * 200) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via cut and pads
array set via_size {
    via1 {0.26 metal1 0.40 metal2 0.40}
    via2 {0.28 metal2 0.48 metal3 0.52}
    via3 {0.32 metal3 0.50 metal4 0.50}
}

proc via {kind x y {pad_width 0} {pad_height 0}} {
    global via_size
    lassign $via_size($kind) cut lower lower_pad upper upper_pad
    foreach layer [list $lower $upper] pad [list $lower_pad $upper_pad] {
        set w [expr {$pad_width > 0 ? $pad_width / 2.0 : $pad / 2.0}]
        set h [expr {$pad_height > 0 ? $pad_height / 2.0 : $pad / 2.0}]
        rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
    set h [expr {$cut / 2.0}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# vias across a wide crossing
proc via_grid {kind x y width height} {
    global via_size
    foreach layer [lrange $via_size($kind) 1 end] {
        if {[string match metal* $layer]} {
            rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
        }
    }
    set columns [expr {max(1, int(($width - 0.4) / 0.6) + 1)}]
    set rows [expr {max(1, int(($height - 0.4) / 0.6) + 1)}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            via $kind [expr {$x + ($i - ($columns - 1) / 2.0) * 0.6}] [expr {$y + ($j - ($rows - 1) / 2.0) * 0.6}]
        }
    }
}

# device placement
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 400.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 400.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

proc device {name model x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    place $name $x $y
}

# generated MOS with gate bars
proc mos {name model x y w l nf} {
    device $name $model $x $y w $w l $l nf $nf guard 1 viagb 100
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set pfet [string match pfet* $model]
    set gate_y [expr {$y + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set guard_y [expr {$y - $w / 2.0 - ($pfet ? 0.83 : 0.785)}]
    set pad [expr {max(0.2, ($l - 0.04) / 2.0)}]
    set first [expr {[lindex $strips 0] + $pitch / 2.0}]
    set last [expr {[lindex $strips end] - $pitch / 2.0}]
    hwire metal1 $gate_y [expr {$first - $pad + 0.115}] [expr {$last + $pad - 0.115}] 0.23
    hwire metal1 [expr {2 * $y - $gate_y}] [expr {$first - $pad + 0.115}] [expr {$last + $pad - 0.115}] 0.23
    return [dict create x $x y $y strips $strips gate_y $gate_y guard_y $guard_y]
}

proc guard_to_rail {geometry x rail_y} {
    set guard_y [dict get $geometry guard_y]
    vwire metal1 $x $guard_y $rail_y 0.4
    via via1 $x $rail_y
}

proc gate_up {geometry x line_y} {
    vwire metal1 $x [dict get $geometry gate_y] $line_y 0.26
    via via1 $x $line_y
}

proc label_at {name layer x y {port 0}} {
    set h [expr {$layer eq "metal3" ? 0.25 : 0.15}]
    rect $layer [expr {$x - 0.35}] [expr {$y - $h}] [expr {$x + 0.35}] [expr {$y + $h}]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# ring floorplan
set row_height 12.8
set row_nodes {a {ck a1 a2} b {ckb b1 b2}}
set unit_pitch 5.8
set bank_start 27.0
# Bottom plates of different bits must stand 1.2 um apart, so each bit boundary adds this gap.
set bit_gap 0.6
set node_stack 22.9
set vring_trunk 21.0
set vss_trunk 21.95
set node_track {6.65 7.55 8.45}
set crossing 0.8
set bank_lines {vdd vhold band0 band1 band2 band3}

proc row_base {row} {
    global row_height
    expr {(2 - $row) * $row_height}
}

proc outward {side} {
    expr {$side eq "a" ? -1 : 1}
}

proc node_of {side row} {
    global row_nodes
    lindex [dict get $row_nodes $side] $row
}

# half ring row
proc ring_half {side row} {
    global ring_n ring_p latch_n latch_p node_stack vring_trunk node_track crossing bank_start
    set s [outward $side]
    set other [expr {$side eq "a" ? "b" : "a"}]
    set y0 [row_base $row]
    set yc [expr {$y0 + 5.6}]
    set drain_y [expr {$yc + 0.6}]
    set source_y [expr {$yc - 0.6}]
    set vss_y [expr {$y0 + 0.5}]
    set vring_y [expr {$y0 + 1.1}]
    set stage_line [expr {$y0 + 9.6}]
    set latch_line [expr {$y0 + ($side eq "a" ? 10.2 : 10.8)}]
    set stage [expr {($row + 2) % 3}]

    # devices, outermost first
    lassign $ring_p model w l nf
    set pullup [mos MP$side$stage $model [expr {$s * 16.7}] $yc [expr {$w / $nf}] $l $nf]
    lassign $ring_n model w l nf
    set pulldown [mos MN$side$stage $model [expr {$s * 10.6}] $yc [expr {$w / $nf}] $l $nf]
    lassign $latch_n model w l nf
    set cross_down [mos MXN$other$row $model [expr {$s * 5.2}] $yc $w $l $nf]
    lassign $latch_p model w l nf
    set cross_up [mos MXP$other$row $model [expr {$s * 2.5}] $yc $w $l $nf]

    # drain line
    hwire metal2 $drain_y [expr {$s * $node_stack}] [expr {$s * $crossing}] 0.4
    foreach geometry [list $pullup $pulldown $cross_down $cross_up] rail [list $vring_y $vss_y $vss_y $vring_y] {
        lassign [terminals $geometry $s] drains sources
        foreach sx $drains {via via1 $sx $drain_y}

        # sources to guards and rails
        foreach sx $sources {
            via via1 $sx $source_y
            vwire metal2 $sx $source_y [dict get $geometry guard_y] 0.4
            via via1 $sx [dict get $geometry guard_y]
        }
        hwire metal2 $source_y [lindex $sources 0] [lindex $sources end] 0.4
        guard_to_rail $geometry [dict get $geometry x] $rail
    }

    # gates up to their lines
    set track [expr {$s * [lindex $node_track [expr {($row + 2) % 3}]]}]
    gate_up $pullup [dict get $pullup x] $stage_line
    gate_up $pulldown [dict get $pulldown x] $stage_line
    hwire metal2 $stage_line [dict get $pullup x] $track
    via via2 $track $stage_line
    gate_up $cross_down [dict get $cross_down x] $latch_line
    gate_up $cross_up [dict get $cross_up x] $latch_line
    hwire metal2 $latch_line [dict get $cross_down x] [expr {-$s * $crossing}]

    # node track and crossing
    set own [expr {$s * [lindex $node_track $row]}]
    set next [expr {($row + 1) % 3}]
    via via2 $own $drain_y
    vwire metal3 $own $drain_y [expr {[row_base $next] + 9.6}]
    set other_line [expr {$y0 + ($side eq "a" ? 10.8 : 10.2)}]
    via via2 [expr {$s * $crossing}] $drain_y
    via via2 [expr {$s * $crossing}] $other_line
    vwire metal3 [expr {$s * $crossing}] $drain_y $other_line

    # up to met4 at the bank edge
    stack [expr {$s * $node_stack}] $drain_y 2 4

    # rails
    hwire metal2 $vring_y [expr {$s * $vring_trunk}] 0
    via via2 [expr {$s * $vring_trunk}] $vring_y
    hwire metal2 $vss_y [expr {$s * ($bank_start - 0.5)}] 0
}

# drains and sources
proc terminals {geometry s} {
    set strips [dict get $geometry strips]
    if {[llength $strips] == 2} {
        set x [dict get $geometry x]
        if {($s < 0) == ([lindex $strips 1] > $x)} {
            return [list [lrange $strips 1 1] [lrange $strips 0 0]]
        }
        return [list [lrange $strips 0 0] [lrange $strips 1 1]]
    }
    set drains {}
    set sources {}
    set k 0
    foreach sx $strips {
        if {$k % 2} {lappend drains $sx} else {lappend sources $sx}
        incr k
    }
    return [list $drains $sources]
}

# half bank row
proc bank_half {side row} {
    global bits switch hold unit_side unit_pitch bank_start bank_lines node_stack bit_gap
    set s [outward $side]
    set node [node_of $side $row]
    set y0 [row_base $row]
    set strap_y [expr {$y0 + 6.2}]
    set plate_y [expr {$strap_y - 0.73}]
    set switch_y [expr {$y0 + 3.0}]
    set hold_y [expr {$y0 + 2.41}]
    set vss_y [expr {$y0 + 0.5}]
    # The bank lines run beside the plates, not under them. Under a plate they added about 2.3 fF a unit
    # to its capacitance to ground, which an off bit puts in series with the ring node.
    set line_y [dict create]
    set k 0
    foreach line $bank_lines {
        dict set line_y $line [expr {$y0 + 9.2 + 0.6 * $k}]
        incr k
    }
    lassign $switch switch_model switch_w switch_l
    lassign $hold hold_model hold_w hold_l

    set column 0
    foreach bit $bits {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            set unit_x [expr {$s * ($bank_start + $column * $unit_pitch + $bit * $bit_gap)}]

            # unit capacitor
            box 0um 0um 0um 0um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$node${bit}_$unit w $unit_side l $unit_side
            select cell C$node${bit}_$unit
            clockwise 90
            select clear
            place C$node${bit}_$unit $unit_x $plate_y
            if {$unit > 0} {
                rect metal3 $unit_x [expr {$plate_y - 3.33}] [expr {$unit_x - $s * $unit_pitch}] [expr {$plate_y + 3.33}]
            }

            # switch
            set unit_switch [mos MS$node${bit}_$unit $switch_model $unit_x $switch_y $switch_w $switch_l 1]
            rect locali [expr {$unit_x + $s * 0.135}] [expr {$switch_y - 0.1}] [expr {$unit_x + $s * 0.875}] [expr {$switch_y + 0.1}]
            set drain [expr {$unit_x - $s * 0.22}]
            via via1 $drain $switch_y 0.26 0.32
            hwire metal2 $switch_y $drain [expr {$unit_x - $s * 0.75}] 0.4
            via via2 [expr {$unit_x - $s * 0.75}] $switch_y
            gate_up $unit_switch $unit_x [dict get $line_y band$bit]
            guard_to_rail $unit_switch $unit_x $vss_y

            # hold on the first unit
            if {$unit == 0} {
                set hold_x [expr {$unit_x + $s * 2.5}]
                set unit_hold [mos MH$node$bit $hold_model $hold_x $hold_y $hold_w $hold_l 1]
                set source [expr {$hold_x - $s * 0.645}]
                via via1 $source $hold_y
                hwire metal2 $hold_y $source [expr {$unit_x + $s * 1.4}] 0.4
                via via2 [expr {$unit_x + $s * 1.4}] $hold_y
                set drain [expr {$hold_x + $s * 0.645}]
                via via1 $drain $hold_y
                vwire metal2 $drain $hold_y [dict get $line_y vdd] 0.4
                gate_up $unit_hold $hold_x [dict get $line_y vhold]
                guard_to_rail $unit_hold $hold_x $vss_y
            }
            if {$unit == 0} {label_at s$node$bit metal3 $unit_x $plate_y}
            incr column
        }
    }

    # top plate strap
    set last $unit_x
    hwire metal4 $strap_y [expr {$s * $node_stack}] $last 1.0

    # lines to the far trunks
    set trunk [expr {$unit_x + $s * 4.1}]
    set start [expr {$s * ($bank_start - 0.5)}]
    set k 0
    foreach line [concat vss $bank_lines] {
        set x [expr {$trunk + $s * 0.9 * $k}]
        set y [expr {$line eq "vss" ? $vss_y : [dict get $line_y $line]}]
        hwire metal2 $y $start $x
        via via2 $x $y
        incr k
    }
    return $trunk
}


# ring, bank and bus
proc draw_core {} {
    global bank_lines vring_trunk vss_trunk
    set bus [bus_lines]
    foreach side {a b} {
        set s [outward $side]
        foreach row {0 1 2} {
            ring_half $side $row
            set trunk [bank_half $side $row]
        }

        # bank trunks down to the bus
        set k 0
        foreach line [concat vss $bank_lines] {
            set x [expr {$trunk + $s * 0.9 * $k}]
            set y [dict get $bus $line]
            vwire metal3 $x $y [expr {[row_base 0] + 12.2}]
            via via2 $x $y
            hwire metal2 $y 0 $x [line_width $line]
            incr k
        }

        # the ring's own supply trunks
        set x [expr {$s * $vring_trunk}]
        vwire metal3 $x [dict get $bus vring] [expr {[row_base 0] + 1.1}] 0.6
        via_grid via2 $x [dict get $bus vring] 0.6 2.0
        set x [expr {$s * $vss_trunk}]
        vwire metal3 $x [dict get $bus vss] [expr {[row_base 0] + 0.5}] 0.6
        via_grid via2 $x [dict get $bus vss] 0.6 2.0
        foreach row {0 1 2} {
            via via2 $x [expr {[row_base $row] + 0.5}]
        }
    }
    foreach side {a b} {
        foreach row {0 1 2} {
            set node [node_of $side $row]
            label_at $node metal4 [expr {[outward $side] * 23.5}] [expr {[row_base $row] + 6.2}] [expr {$row == 0}]
        }
    }
    label_at vring metal2 0 [expr {[row_base 0] + 1.1}]
}


# bias part
set bias_nets {vss vdd vhold vring pd sup tm en ivco ivf vctrl sv}
set edge_trunk 123.0
set bias_right 140.0

# Supplies and vring are 2 um wide in the bias part, because they carry the ring current.
proc line_width {net} {
    expr {$net in {vss vdd vring} ? 2.0 : 0.3}
}

proc stack_lines {nets top} {
    set lines [dict create]
    set y $top
    foreach net $nets {
        set half [expr {[line_width $net] / 2.0}]
        dict set lines $net [expr {$y - $half}]
        set y [expr {$y - 2 * $half - 0.45}]
    }
    return $lines
}

proc edge_x {net} {
    global bias_nets edge_trunk
    set x [expr {-$edge_trunk}]
    foreach other $bias_nets {
        set half [expr {[line_width $other] / 2.0}]
        if {$other eq $net} {return [expr {$x - $half}]}
        set x [expr {$x - 2 * $half - 0.6}]
    }
}

proc bus_lines {} {
    global bank_lines bias_nets
    stack_lines [concat vss $bank_lines vring [lrange $bias_nets 4 end]] -0.3
}

set channel_height [expr {[dict get [stack_lines $bias_nets 0] sv] * -1 + 0.15}]

proc channel {top} {
    global bias_nets bias_right
    set lines [stack_lines $bias_nets $top]
    dict for {net y} $lines {
        set width [line_width $net]
        set x [edge_x $net]
        hwire metal2 $y $x $bias_right $width
        via_grid via2 $x $y $width $width
    }
    return $lines
}

# pin up to its line
proc pin_up {lines net x y column {width 0.4}} {
    hwire metal2 $y $x $column $width
    via via2 $column $y
    vwire metal3 $column $y [dict get $lines $net]
    via via2 $column [dict get $lines $net]
}

proc gate_pin {lines net geometry} {
    set x [dict get $geometry x]
    set y [expr {[dict get $geometry gate_y] + 0.1}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.2}] [expr {$x + 0.24}] [expr {$y + 0.69}]
    via via2 $x [expr {$y + 0.45}]
    vwire metal3 $x [expr {$y + 0.45}] [dict get $lines $net]
    via via2 $x [dict get $lines $net]
}

# MOS row: name model w l nf gate drain source
proc mos_row {lines guard_y x items body} {
    set first $x
    set top $guard_y
    set well_top $guard_y
    foreach item $items {
        lassign $item name model w l nf gate drain source
        set pfet [string match pfet* $model]
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.655}]
        set x [expr {$x + $half}]
        set y [expr {$guard_y + $w / 2.0 + ($pfet ? 0.83 : 0.785)}]
        set geometry [mos $name $model $x $y $w $l $nf]
        set strips [dict get $geometry strips]
        if {$nf == 1} {
            # Narrow pads keep clear of the gate contact and of each other at the least length.
            via via1 [lindex $strips 0] $y 0.26 0.32
            via via1 [lindex $strips 1] $y 0.26 0.32
            pin_up $lines $source [lindex $strips 0] $y [expr {[lindex $strips 0] - 0.6}] 0.26
            pin_up $lines $drain [lindex $strips 1] $y [expr {[lindex $strips 1] + 0.6}] 0.26
        } else {
            set drain_y [expr {$y + $w / 4.0}]
            set source_y [expr {$y - $w / 4.0}]
            set k 0
            foreach sx $strips {
                via via1 $sx [expr {$k % 2 ? $drain_y : $source_y}]
                incr k
            }
            # An odd finger count ends on a drain, so each line runs to its own last strip.
            hwire metal2 $drain_y [lindex $strips 1] [lindex $strips [expr {$nf - 1 + $nf % 2}]] 0.4
            hwire metal2 $source_y [lindex $strips 0] [lindex $strips [expr {$nf - $nf % 2}]] 0.4
            set middle [expr {$nf / 2 - 2}]
            set sx [lindex $strips [expr {$middle - $middle % 2}]]
            set dx [lindex $strips [expr {$middle - $middle % 2 + 1}]]
            vwire metal2 $sx $source_y [expr {$source_y + 0.45}] 0.48
            pin_up $lines $source $sx [expr {$source_y + 0.45}] $sx
            vwire metal2 $dx $drain_y [expr {$drain_y + 0.45}] 0.48
            pin_up $lines $drain $dx [expr {$drain_y + 0.45}] $dx
        }
        gate_pin $lines $gate $geometry
        set top [expr {max($top, [dict get $geometry gate_y] + 0.6)}]
        set well_top [expr {max($well_top, $y + $w / 2.0 + 1.095)}]
        set x [expr {$x + $half + 1.0}]
    }

    # One well for a pfet row, because separate wells would stand closer than their spacing.
    if {$body eq "vdd"} {
        rect nwell [expr {$first - 0.2}] [expr {$guard_y - 0.265}] [expr {$x - 0.8}] [expr {$well_top}]
    }

    # guard line
    hwire metal1 $guard_y [expr {$first + 0.2}] [expr {$x - 1.2}] 0.23
    set column [expr {$first - 0.6}]
    hwire metal1 $guard_y $column [expr {$first + 0.2}] 0.23
    via via1 $column $guard_y
    vwire metal2 $column $guard_y [expr {$guard_y + 0.45}] 0.48
    pin_up $lines $body $column [expr {$guard_y + 0.45}] $column
    return $x
}

# row of unit MIMs
proc cap_row {lines bottom_y x name side count top bottom} {
    set half [expr {$side / 2.0 + 0.93}]
    set y [expr {$bottom_y + $side / 2.0 + 0.2}]
    for {set unit 0} {$unit < $count} {incr unit} {
        set x [expr {$x + $half}]
        set instance [expr {$count > 1 ? "${name}_$unit" : $name}]
        device $instance cap_mim_m3_1 $x $y w $side l $side
        set tx [expr {$x - 0.73}]
        set line [dict get $lines $top]
        vwire metal4 $tx $y [expr {$line + 0.5}] 1.0
        via via3 $tx [expr {$line + 0.5}]
        vwire metal3 $tx [expr {$line + 0.5}] $line
        via via2 $tx $line
        set bx [expr {$x + $side / 4.0}]
        vwire metal3 $bx [expr {$y + $side / 2.0}] [dict get $lines $bottom] 1.0
        via via2 $bx [dict get $lines $bottom]
        set x [expr {$x + $half + 1.5}]
    }
    return $x
}

# filter resistor in two halves
proc filter_resistor {lines y x} {
    set length [expr {[lindex [size RF] 2] / 2.0}]
    set end [expr {$length / 2.0 + 1.0}]
    set guard [expr {$length / 2.0 + 2.645}]
    set x [expr {$x + $guard + 0.7}]
    foreach segment {0 1} net {ivf ivco} {
        set sy [expr {$y - 2.5 * $segment}]
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RF_$segment l $length guard 1 viagb 100
        select cell RF_$segment
        clockwise 90
        select clear
        place RF_$segment $x $sy
        via via1 [expr {$x - $end}] $sy
        pin_up $lines $net [expr {$x - $end}] $sy [expr {$x - $end + 0.6 + 1.0 * $segment}]
        via via1 [expr {$x + $end}] $sy
    }
    vwire metal1 [expr {$x + $end}] $y [expr {$y - 2.5}] 0.4
    vwire metal1 [expr {$x - $guard}] $y [expr {$y - 2.5}] 0.4
    set column [expr {$x - $guard - 0.7}]
    hwire metal1 $y $column [expr {$x - $guard}] 0.23
    via via1 $column $y
    vwire metal2 $column $y [expr {$y + 0.45}] 0.48
    pin_up $lines vss $column [expr {$y + 0.45}] $column
    return [expr {$x + $guard + 1.0}]
}

# degeneration resistor
proc degeneration_resistor {lines guard_y x} {
    set length [lindex [size RV] 2]
    set half 1.61
    set x [expr {$x + $half}]
    set y [expr {$guard_y + $length / 2.0 + 2.645}]
    device RV res_high_po_1p41 $x $y l $length guard 1 viagb 100
    set end [expr {$length / 2.0 + 1.0}]
    vwire metal1 $x [expr {$y - $end}] $guard_y 0.4
    via via1 $x [expr {$y + $end}]
    pin_up $lines sv $x [expr {$y + $end}] [expr {$x + 0.6}]
    return [list [expr {$x + $half + 1.0}] [expr {$y + $end + 1.2}]]
}

proc draw_bias {} {
    global bias_nets bias_right channel_height

    # bias nets on the bus
    set bus [bus_lines]
    foreach net $bias_nets {
        set x [edge_x $net]
        set width [line_width $net]
        hwire metal2 [dict get $bus $net] $x [expr {$net in {vss vdd vhold} ? 0 : $bias_right}] $width
        via_grid via2 $x [dict get $bus $net] $width $width
    }
    set start -108.0

    # mirror, hold and start-up pfets
    # The first row stays clear of the band trunks, which come down to the bus at its right.
    set guard_y [expr {[dict get $bus sv] - 0.15 - 1.0 - 12.5}]
    set lines $bus
    set items [list [fingers MPD MPD pd pd vdd]]
    foreach row {0 1 2} {
        for {set k [expr {4 * $row - ($row > 0)}]} {$k < 4 * $row + 3} {incr k} {
            lappend items [fingers MPR MPR_$k pd vring vdd]
        }
        if {$row == 1} {
            lappend items [fingers MHP MHP pd vhold vdd] [fingers MSP MSP sup sup vdd]
            lappend items [fingers MST MST sup tm vdd] [fingers MEP MEP tm en vdd]
        }
        mos_row $lines $guard_y $start $items vdd
        set lines [channel [expr {$guard_y - 2.0}]]
        set guard_y [expr {$guard_y - 2.0 - $channel_height - 1.0 - 12.5}]
        set items {}
    }

    # V-to-I, mirrors, timer, hold bias
    set guard_y [expr {$guard_y + 12.5 - 21.0}]
    lassign [degeneration_resistor $lines $guard_y $start] x
    set items [list [fingers MV MV vctrl pd sv] [fingers MB MB ivco ivco vss]]
    for {set k 0} {$k < [lindex [size MBM] 5]} {incr k} {lappend items [fingers MBM MBM_$k ivf pd vss]}
    lappend items [fingers MSC MSC ivco sup vss] [fingers MEN MEN tm en vss] [fingers MBY MBY en ivco ivf]
    for {set k 0} {$k < 8} {incr k} {lappend items [fingers MHD MHD_$k vhold vhold vss]}
    set x [mos_row $lines $guard_y [expr {$x + 0.6}] $items vss]
    hwire metal1 $guard_y [expr {$start + 1.6}] [expr {$start + 4.0}] 0.23
    lassign [size CDEC] kind side
    cap_row $lines $guard_y [expr {$x + 0.5}] CDEC $side 1 vring vss
    set lines [channel [expr {$guard_y - 2.0}]]

    # filter capacitor
    lassign [size CF] kind side - count
    set bottom_y [expr {$guard_y - 2.0 - $channel_height - 1.0 - 22.0}]
    cap_row $lines $bottom_y $start CF $side $count ivf vss
    set lines [channel [expr {$bottom_y - 2.0}]]

    # timer capacitor, filter resistor
    lassign [size CT] kind side - count
    set bottom_y [expr {$bottom_y - 2.0 - $channel_height - 1.0 - 16.0}]
    set x [cap_row $lines $bottom_y $start CT $side $count tm vss]
    filter_resistor $lines [expr {$bottom_y + 8.0}] $x

    # edge trunks
    foreach net $bias_nets {
        vwire metal3 [edge_x $net] [dict get $lines $net] [dict get $bus $net] [line_width $net]
    }
    foreach net {vctrl ivco} {
        label_at $net metal2 [expr {$bias_right - 1.0}] [dict get $bus $net] 1
    }
    # inner bias nets keep their names in the extraction, for probes and saved states
    foreach net {pd sv sup tm en ivf} {
        label_at $net metal2 [expr {$bias_right - 1.0}] [dict get $bus $net]
    }
    foreach net {vss vdd vhold band0 band1 band2 band3} {
        label_at $net metal2 50.0 [dict get $bus $net] [expr {$net ne "vhold"}]
    }
}

proc main {} {
    global netlist outdir
    set gds $outdir/vco.gds
    file delete -force $gds $gds.part $outdir/vco.mag
    check_schematic $netlist
    file mkdir $outdir
    cellname rename (UNNAMED) vco
    draw_core
    draw_bias
    cd $outdir
    save vco
    gds write vco.gds.part

    # DRC last, because its style also changes the GDS output layers
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "vco: [drc list count total] DRC errors in Magic's full rules"
    file rename -force vco.gds.part vco.gds
}

if {[catch {main} message]} {
    puts stderr "vco.tcl: $message"
    file delete -force $outdir/vco.gds.part $outdir/vco.gds
    exit 1
}
quit -noprompt
