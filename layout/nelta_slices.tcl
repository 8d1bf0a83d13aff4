# NELTA_LAYOUT_OUT and NELTA_LAYOUT_SPICE override the output and netlist folders.
set out build/layout
set netlists spice
if {[info exists env(NELTA_LAYOUT_OUT)]} {set out $env(NELTA_LAYOUT_OUT)}
if {[info exists env(NELTA_LAYOUT_SPICE)]} {set netlists $env(NELTA_LAYOUT_SPICE)}
file mkdir $out
snap internal

# PLACEMENT PLAN
# Rows bottom to top, each named by its group. NAME.k is unit k of a device, a glob
# takes every unit of the devices it matches, DUMMY:NAME is a shorted copy of NAME's
# unit, @SECTION_NAME takes a netlist section in order, and @fingersA / @fingersB are
# the trim fingers of each side, the A side reversed so that every pair sits
# symmetrically about the latch's axis. A leading ~ turns a unit end for end. In an
# interdigitated pair the outer units are turned, so that both drains sit side by side
# between the two source strips and each output sees its partner and one source strip.
# Devices left out of the plan (the trim decode and pass devices) follow in rows by
# netlist section. The gate capacitors go in two rows, one below the rail band and one
# at the top, pairs mirrored about the axis.
set plan {
    preamp   {XT*}
    preamp   {DUMMY:XI1 XD1.0 ~XI1.0 XI2.0 XI2.1 ~XI1.1 XD2.0 DUMMY:XI1}
    preamp   {XR1.0 XR2.1 XS1 XR1.1 XR2.0}
    latch    {XL0*}
    latch    {DUMMY:XL1 ~XL1.0 XL2.0 XL2.1 ~XL1.1 DUMMY:XL1}
    fingers  {@fingersA @fingersB}
    latch    {XL9 XL7 XL5 XL3 XL4 XL6 XL8 XL10}
    sr_latch {XB2 XB1 XB3 XB4}
    sr_latch {XQ3 XQ1 XQ2 XQ4 XQ8 XQ6 XQ5 XQ7}
}
set forced_units {XL0 2 XL1 2 XL2 2}

# Spines of matched nets, pairs mirrored about the axis from the centre outward.
# Static nets flank them, so that no clock spine runs beside a matched one. The
# supplies, the latch tail and the latch clock have a spine on either side, because
# the tracks of a matched net cross every spine on their own half.
set matched {{H TAP} {OUTH OUTT} {X1 X2} {O1 O2} {VSSA VSSA} {VDDA VDDA} {TL TL} {PHI_LB PHI_LB} {PHI_L PHI_L}}
set shielded {{OUTH OUTT} {X1 X2} {O1 O2}}
set unit_width_max 5.0
# Width and spacing above of each rail. VSSA comes first, because the lower capacitor
# plate joins it from below. The held input sits between the two supplies, away from
# the phases, and spaced from both to keep its load small.
set rails {VSSA {1.0 1.5} H {0.4 1.5} VDDA {1.0 0.4} TRP {0.4 0.4} TRM {0.4 0.4} VBN {0.4 0.4} VBP {0.4 0.4}
    PHI_R {0.4 0.4} PHI_RB {0.4 0.4} PHI_L {0.4 0.4} PHI_LB {0.4 0.4}}

# GRID
set track_pitch 0.7
set track_width 0.34
set spine_pitch 0.8
set margin 0.8

proc iu {v} {return [expr {int(round($v * 200.0))}]}
proc um {v} {return [expr {$v / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# NETLIST
# Subcircuits defined in the same file are flattened into the cell. Their devices
# keep their own names unless two would clash, so the plan still finds them.
proc read_netlist {path cell} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    set subckts [dict create]
    set current ""
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^\*\s+([A-Z][A-Z0-9 ]*[A-Z0-9])\s*$} $line -> name]} {
            set section $name
            continue
        }
        set line [regsub {\$.*$} $line ""]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> current rest]} {
            set pins [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $rest] {=}]
            dict set subckts $current [dict create ports $pins items {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp -nocase {^X} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set model ""
        set nets {}
        set params [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match sky130_fd_pr__* $token]} {
                set model $token
            } elseif {$model eq ""} {
                lappend nets $token
            }
        }
        if {$model eq ""} {
            set item [dict create kind instance name [lindex $tokens 0] nets [lrange $nets 0 end-1] subckt [lindex $nets end]]
        } else {
            set item [dict create kind device name [lindex $tokens 0] model $model nets $nets params $params section $section]
        }
        dict with subckts $current {lappend items $item}
    }
    if {![dict exists $subckts $cell]} {error "$path holds no subcircuit $cell"}
    set ports [dict get $subckts $cell ports]
    set map [dict create]
    foreach net $ports {dict set map $net $net}
    set devices [dict create]
    set order {}
    flatten $subckts $cell $map "" devices order
    return [list $ports $order $devices]
}

proc flatten {subckts cell map prefix devices_name order_name} {
    upvar $devices_name devices $order_name order
    foreach item [dict get $subckts $cell items] {
        set nets {}
        foreach net [dict get $item nets] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        set name [dict get $item name]
        if {[dict get $item kind] eq "instance"} {
            set child [dict get $item subckt]
            if {![dict exists $subckts $child]} {error "$name calls $child, which is not in the file"}
            set inner [dict create]
            foreach pin [dict get $subckts $child ports] net $nets {dict set inner $pin $net}
            flatten $subckts $child $inner "$prefix${name}_" devices order
            continue
        }
        if {[dict exists $devices $name]} {set name "$prefix$name"}
        dict set devices $name [dict create model [dict get $item model] nets $nets params [dict get $item params] section [dict get $item section]]
        lappend order $name
    }
}

proc kind_of {model} {
    if {[string match *fet* $model]} {return mos}
    if {[string match *res_high_po* $model]} {return res}
    if {[string match *cap_mim* $model]} {return cap}
    error "no layout rule for $model"
}

proc unit_count {name device} {
    global forced_units unit_width_max
    if {[dict exists $forced_units $name]} {return [dict get $forced_units $name]}
    set params [dict get $device params]
    switch [kind_of [dict get $device model]] {
        mos {return [expr {int(ceil([dict get $params w] / $unit_width_max - 1e-9))}]}
        res {return 2}
        cap {return 1}
    }
}

# DEVICE CELLS
# One cell for each unit shape, drawn by the kit's generator. The heights of the
# contact strips and gate pads are read back from the drawn metal.
set shapes [dict create]

proc probe {layer x1 y1 x2 y2} {
    select clear
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {error "no $layer found in probe"}
    return [lmap v $found {um $v}]
}

proc shape_cell {model w l} {
    global shapes
    set short [string map {sky130_fd_pr__ ""} $model]
    set cell [format "nelta_%s_w%s_l%s" $short [string map {. p} $w] [string map {. p} $l]]
    if {[dict exists $shapes $cell]} {return $cell}
    set kind [kind_of $model]
    load $cell -silent
    box 0 0 0 0
    switch $kind {
        mos {
            # The generator centres the gate, so it rounds L to 0.01 um and LVS will differ.
            if {abs($l * 100.0 - round($l * 100.0)) > 1e-6} {puts "warning: $model L=$l is not drawable, drawn at the generator's rounding"}
            set generator sky130::${model}
            set p [${generator}_defaults]
            dict set p w $w
            dict set p l $l
            dict set p topc 0
        }
        res {
            set variants {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
            if {![dict exists $variants $w]} {error "no res_high_po generator for W=$w"}
            set generator sky130::${model}_[dict get $variants $w]
            set p [${generator}_defaults]
            dict set p w $w
            dict set p l $l
        }
        cap {
            set generator sky130::${model}
            set p [${generator}_defaults]
            dict set p w $w
            dict set p l $l
        }
    }
    ${generator}_draw $p
    select top cell
    set bbox [lmap v [box values] {um $v}]
    lassign $bbox left bottom right top
    set info [dict create cell $cell kind $kind bbox $bbox pmos [string match *pfet* $model]]
    switch $kind {
        mos {
            set offset [expr {$l / 2.0 + 0.145}]
            set strip [probe metal1 [expr {$offset - 0.01}] $bottom [expr {$offset + 0.01}] $top]
            set pad [probe metal1 -0.01 $bottom 0.01 0]
            dict set info sd_x $offset
            dict set info sd_y [expr {[lindex $strip 3] - 0.06}]
            dict set info gate_y0 [lindex $pad 1]
            dict set info gate_y1 [lindex $pad 3]
        }
        res {
            set upper [probe metal1 -0.01 0 0.01 $top]
            set lower [probe metal1 -0.01 $bottom 0.01 0]
            dict set info top_y [expr {[lindex $upper 3] - 0.2}]
            dict set info bottom_y [expr {[lindex $lower 1] + 0.2}]
        }
    }
    dict set shapes $cell $info
    return $cell
}

# UNITS
# A unit is {cell nets} where nets follows the terminal order of its kind:
# mos {drain gate source bulk}, res {upper lower body}, cap {top bottom}.
proc device_units {name device} {
    set params [dict get $device params]
    set model [dict get $device model]
    set nets [dict get $device nets]
    set count [unit_count $name $device]
    set units {}
    switch [kind_of $model] {
        mos {
            set w [format %.3f [expr {double([dict get $params w]) / $count}]]
            set w [string trimright [string trimright $w 0] .]
            set cell [shape_cell $model $w [dict get $params l]]
            for {set k 0} {$k < $count} {incr k} {lappend units [list $cell $nets $name]}
        }
        res {
            set l [expr {double([dict get $params l]) / $count}]
            set cell [shape_cell $model [dict get $params w] $l]
            lassign $nets first second body
            if {$count != 2} {error "$name: resistors are drawn as two series units"}
            lappend units [list $cell [list $first ${name}_MID $body] $name]
            lappend units [list $cell [list $second ${name}_MID $body] $name]
        }
        cap {
            set cell [shape_cell $model [dict get $params w] [dict get $params l]]
            lappend units [list $cell $nets $name]
        }
    }
    return $units
}

proc expand_token {token order devices units} {
    if {[string index $token 0] eq "~"} {
        set result {}
        foreach unit [expand_token [string range $token 1 end] $order $devices $units] {
            lappend unit flip
            lappend result $unit
        }
        return $result
    }
    if {$token eq "@fingersA" || $token eq "@fingersB"} {
        set side [string index $token end]
        set names {}
        foreach name $order {
            set device [dict get $devices $name]
            if {[dict get $device section] eq "TRIM FINGERS" && [string index $name end] eq $side} {
                lappend names $name
            }
        }
        if {$side eq "A"} {set names [lreverse $names]}
        set result {}
        foreach name $names {lappend result {*}[dict get $units $name]}
        return $result
    }
    if {[regexp {^@(.+)$} $token -> section]} {
        set section [string map {_ " "} $section]
        set result {}
        foreach name $order {
            if {[dict get $devices $name section] eq $section} {lappend result {*}[dict get $units $name]}
        }
        if {$result eq ""} {error "plan entry $token matches no device"}
        return $result
    }
    if {[regexp {^DUMMY:(.+)$} $token -> name]} {
        lassign [lindex [dict get $units $name] 0] cell nets
        set bulk [lindex $nets 3]
        return [list [list $cell [list $bulk $bulk $bulk $bulk] DUMMY]]
    }
    if {[regexp {^(.+)\.([0-9]+)$} $token -> name k]} {
        return [list [lindex [dict get $units $name] $k]]
    }
    set result {}
    foreach name $order {
        if {[string match $token $name]} {lappend result {*}[dict get $units $name]}
    }
    if {$result eq ""} {error "plan entry $token matches no device"}
    return $result
}

proc unit_width {unit} {
    global shapes
    lassign [dict get $shapes [lindex $unit 0] bbox] left bottom right top
    return [expr {$right - $left}]
}

# PMOS units on one bulk net sit 0.2 um apart and share a bridged n-well.
proc gap_between {first second} {
    global shapes
    set p1 [dict get $shapes [lindex $first 0] pmos]
    set p2 [dict get $shapes [lindex $second 0] pmos]
    set k1 [dict get $shapes [lindex $first 0] kind]
    set k2 [dict get $shapes [lindex $second 0] kind]
    if {$k1 eq "cap" && $k2 eq "cap"} {return 0.0}
    if {$p1 && $p2} {
        if {[lindex $first 1 3] eq [lindex $second 1 3]} {return 0.2}
        return 1.4
    }
    if {$p1 || $p2 || $k1 eq "res" || $k2 eq "res"} {return 0.7}
    return 0.3
}

proc row_width {row} {
    set total 0.0
    set previous ""
    foreach unit $row {
        if {$previous ne ""} {set total [expr {$total + [gap_between $previous $unit]}]}
        set total [expr {$total + [unit_width $unit]}]
        set previous $unit
    }
    return $total
}

# Every unit of every device goes into exactly one row, the explicit rows first,
# then the rest by netlist section, then the capacitors.
proc plan_rows {netlist} {
    global plan
    lassign $netlist ports order devices
    set units [dict create]
    foreach name $order {dict set units $name [device_units $name [dict get $devices $name]]}

    set rows {}
    set placed [dict create]
    foreach {group entry} $plan {
        set row {}
        foreach token $entry {
            foreach unit [expand_token $token $order $devices $units] {
                lappend row $unit
                dict set placed [lindex $unit 2] 1
            }
        }
        lappend rows $row
    }

    set sections {}
    set capacitors {}
    foreach name $order {
        if {[dict exists $placed $name]} continue
        set device [dict get $devices $name]
        if {[kind_of [dict get $device model]] eq "cap"} {
            lappend capacitors $name
            continue
        }
        dict lappend sections [dict get $device section] {*}[dict get $units $name]
    }

    # pairs by size, each to the narrower of the two rows, largest next to the axis
    set pairs [dict create]
    foreach name $capacitors {
        set side [string index $name end]
        set key [expr {$side in {A B} ? [string range $name 0 end-1] : $name}]
        dict lappend pairs $key $name
    }
    set keys [lsort -command [list compare_pairs $devices $pairs] [dict keys $pairs]]
    set halves {{} {}}
    set widths {0.0 0.0}
    foreach key $keys {
        set r [expr {[lindex $widths 0] <= [lindex $widths 1] ? 0 : 1}]
        lset halves $r [concat [lindex $halves $r] [list $key]]
        set device [dict get $devices [lindex [dict get $pairs $key] 0]]
        lset widths $r [expr {[lindex $widths $r] + [dict get $device params w] * [llength [dict get $pairs $key]]}]
    }
    set cap_rows {}
    foreach half $halves {
        set left {}
        set right {}
        foreach key $half {
            foreach name [dict get $pairs $key] {
                if {[string index $name end] eq "A"} {
                    set left [linsert $left 0 {*}[dict get $units $name]]
                } else {
                    lappend right {*}[dict get $units $name]
                }
            }
        }
        lappend cap_rows [concat $left $right]
    }
    return [list $rows $sections {*}$cap_rows]
}

proc compare_pairs {devices pairs first second} {
    set a [dict get $devices [lindex [dict get $pairs $first] 0] params w]
    set b [dict get $devices [lindex [dict get $pairs $second] 0] params w]
    return [expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}]
}

proc wrap_sections {sections width} {
    global margin
    set rows {}
    dict for {section units} $sections {
        set row {}
        foreach unit $units {
            if {$row ne "" && [row_width [concat $row [list $unit]]] > $width - 2 * $margin} {
                lappend rows $row
                set row {}
            }
            lappend row $unit
        }
        if {$row ne ""} {lappend rows $row}
    }
    return $rows
}

# TERMINALS
# Each terminal is {net x y direction}: source, drain and bulk rise to the channel
# above their row, gates and lower resistor ends fall to the channel below.
# Units right of the axis are wired as mirror images: drain and source strips and
# the ring contact swap sides, so mirrored devices see mirrored wiring.
proc place_unit {unit x y mirror} {
    global shapes
    lassign $unit cell nets
    set info [dict get $shapes $cell]
    lassign [dict get $info bbox] left bottom right top
    set ox [expr {$x - $left}]
    set oy [expr {$y - $bottom}]
    box [iu $ox] [iu $oy] [iu $ox] [iu $oy]
    getcell $cell
    move to [iu $x] [iu $y]
    set terminals {}
    set ring_x [expr {$mirror ? $ox + $right - 0.265 : $ox + $left + 0.265}]
    set ring_y [expr {$oy + $top - 0.265}]
    switch [dict get $info kind] {
        mos {
            lassign $nets drain gate source bulk
            set sx [dict get $info sd_x]
            set sy [expr {$oy + [dict get $info sd_y]}]
            set g0 [expr {$oy + [dict get $info gate_y0] - 0.1}]
            set g1 [expr {$oy + [dict get $info gate_y1]}]
            rect metal1 [expr {$ox - 0.145}] $g0 [expr {$ox + 0.145}] $g1
            set side [expr {$mirror ? -1.0 : 1.0}]
            lappend terminals [list $drain [expr {$ox - $side * $sx}] $sy up]
            lappend terminals [list $source [expr {$ox + $side * $sx}] $sy up]
            lappend terminals [list $gate $ox [expr {($g0 + $g1) / 2.0}] down]
            lappend terminals [list $bulk $ring_x $ring_y up ring]
        }
        res {
            lassign $nets upper lower body
            lappend terminals [list $upper $ox [expr {$oy + [dict get $info top_y]}] up]
            lappend terminals [list $lower $ox [expr {$oy + [dict get $info bottom_y]}] down]
            lappend terminals [list $body $ring_x $ring_y up ring]
        }
        cap {
            lappend terminals [list [lindex $nets 0] [expr {$ox + $left}] [expr {$oy + ($bottom + $top) / 2.0}] cap [expr {$right - $left}]]
            if {[lindex $nets 1] ne "VSSA"} {error "capacitor bottom plates are drawn on VSSA"}
        }
    }
    return $terminals
}

proc place_row {row y width} {
    global shapes
    set x [expr {($width - [row_width $row]) / 2.0}]
    set height 0.0
    foreach unit $row {
        lassign [dict get $shapes [lindex $unit 0] bbox] left bottom right top
        set height [expr {max($height, $top - $bottom)}]
    }
    set terminals {}
    set previous ""
    set previous_box {}
    foreach unit $row {
        set gap 0.0
        if {$previous ne ""} {set gap [gap_between $previous $unit]}
        set x [expr {$x + $gap}]
        lassign [dict get $shapes [lindex $unit 0] bbox] left bottom right top
        set yb [expr {$y + ($height - ($top - $bottom)) / 2.0}]
        if {$gap == 0.2} {
            lassign $previous_box py1 py2
            rect nwell [expr {$x - $gap - 0.1}] [expr {max($py1, $yb)}] [expr {$x + 0.1}] [expr {min($py2, $yb + $top - $bottom)}]
        }
        set previous_box [list $yb [expr {$yb + $top - $bottom}]]
        set mirror [expr {$x + ($right - $left) / 2.0 > $width / 2.0 + 0.01}]
        if {[lindex $unit 3] eq "flip"} {set mirror [expr {!$mirror}]}
        lappend terminals {*}[place_unit $unit $x $yb $mirror]
        set x [expr {$x + $right - $left}]
        set previous $unit
    }
    return [list $terminals [expr {$y + $height}]]
}

proc unique_nets {terminals direction} {
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x y dir
        if {$dir eq $direction && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

# SLICE
proc draw_slice {cell netlist rows lower_caps upper_caps width zone} {
    global rails track_pitch track_width spine_pitch margin shielded
    lassign $netlist ports order devices
    load $cell -silent
    box 0 0 0 0

    # lower capacitors, their plate joined to the VSSA rail
    lassign [place_row $lower_caps 0.0 $width] cap_terminals lower_top
    set lower_left [expr {($width - [row_width $lower_caps]) / 2.0}]

    # rail band
    set y $zone
    set rail_y [dict create]
    foreach {net shape} $rails {
        lassign $shape size space
        set y [expr {$y + $size / 2.0}]
        dict set rail_y $net $y
        rect metal3 0 [expr {$y - $size / 2.0}] $width [expr {$y + $size / 2.0}]
        set y [expr {$y + $size / 2.0 + $space}]
    }
    rect metal3 $lower_left 0 [expr {$width - $lower_left}] [expr {[dict get $rail_y VSSA] - 0.4}]
    set y [expr {$y + 0.3}]

    # rows and their channels
    set tracks {}
    set risers {}
    foreach row $rows {
        set start [expr {$y + 0.3 + $track_pitch * [llength [track_order [unique_nets [place_row_dry $row] down]]]}]
        lassign [place_row $row [expr {max($start, $y + 1.4)}] $width] terminals top
        set channel_y [expr {$y + 0.3}]
        set seen {}
        foreach net [track_order [unique_nets $terminals down]] {
            lappend tracks [list $net $channel_y]
            foreach terminal $terminals {
                if {[lindex $terminal 0] eq $net && [lindex $terminal 3] eq "down" && $net ni $seen} {
                    lappend risers [list $terminal $channel_y]
                }
            }
            lappend seen $net
            set channel_y [expr {$channel_y + $track_pitch}]
        }
        set y [expr {$top + 0.5}]
        set seen {}
        foreach net [track_order [unique_nets $terminals up]] {
            lappend tracks [list $net $y]
            foreach terminal $terminals {
                if {[lindex $terminal 0] eq $net && [lindex $terminal 3] eq "up" && $net ni $seen} {
                    lappend risers [list $terminal $y]
                }
            }
            lappend seen $net
            set y [expr {$y + $track_pitch}]
        }
    }

    # upper capacitors on their own VSSA plate
    set plate_y [expr {$y + 0.6}]
    lassign [place_row $upper_caps [expr {$plate_y + 1.2}] $width] upper_terminals upper_top
    lappend cap_terminals {*}$upper_terminals
    set upper_left [expr {($width - [row_width $upper_caps]) / 2.0}]
    rect metal3 $upper_left $plate_y [expr {$width - $upper_left}] $upper_top
    set height $upper_top

    # Every riser of a matched pair runs across both tracks of the pair, so that the
    # net on the nearer track has as much metal2 over the channel as its partner.
    set reach [dict create]
    foreach pair $shielded {
        lassign $pair first second
        foreach entry $tracks {
            lassign $entry net ty
            if {$net ne $first} continue
            foreach other $tracks {
                lassign $other partner py
                if {$partner ne $second || abs($py - $ty - $track_pitch) > 0.001} continue
                dict set reach [list $first $ty] $py
                dict set reach [list $second $py] $ty
            }
        }
    }

    # risers
    foreach entry $risers {
        lassign $entry terminal track
        lassign $terminal net x y dir ring
        if {$ring eq "ring"} {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.205}]
            square mcon $x $y 0.17
        }
        if {$dir eq "up" && $ring eq ""} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
        set far $track
        if {[dict exists $reach [list $net $track]]} {set far [dict get $reach [list $net $track]]}
        square via1 $x $y 0.26
        rect metal2 [expr {$x - 0.14}] [expr {min($y, $track, $far) - 0.2}] [expr {$x + 0.14}] [expr {max($y, $track, $far) + 0.2}]
        square via2 $x $track 0.28
    }

    # spines
    set spans [dict create]
    set xs [dict create]
    foreach entry $tracks {
        lassign $entry net ty
        dict lappend spans $net $ty
    }
    foreach entry $risers {
        lassign $entry terminal track
        dict lappend xs [lindex $terminal 0] [lindex $terminal 1]
    }
    global matched
    set used {}
    set spine_x [dict create]
    set fixed [dict create]
    set offset 0.4
    foreach pair $matched {
        lassign $pair first second
        if {[dict exists $xs $first]} {
            dict lappend spine_x $first [expr {$width / 2.0 - $offset}]
            lappend used [expr {$width / 2.0 - $offset}]
        }
        if {[dict exists $xs $second]} {
            dict lappend spine_x $second [expr {$width / 2.0 + $offset}]
            lappend used [expr {$width / 2.0 + $offset}]
        }
        if {[dict exists $xs $first] || [dict exists $xs $second]} {set offset [expr {$offset + $spine_pitch}]}
    }
    foreach terminal $cap_terminals {
        lassign $terminal net left cy kind size
        # search from the plate's outer end, leaving the centre to the matched spines
        set choice ""
        set candidates {}
        for {set x [expr {$left + 0.8}]} {$x <= $left + $size - 2.15} {set x [expr {$x + 0.1}]} {
            lappend candidates $x
        }
        if {$left + $size / 2.0 > $width / 2.0} {set candidates [lreverse $candidates]}
        foreach x $candidates {
            set free 1
            foreach taken $used {if {abs($taken - $x) < $spine_pitch - 0.01} {set free 0; break}}
            if {$free} {set choice $x; break}
        }
        if {$choice eq ""} {error "no room for the spine of $net on its capacitor"}
        lappend used $choice
        dict set spine_x $net $choice
        dict set fixed $net $cy
    }
    set slots {}
    for {set x [expr {$margin + 0.2}]} {$x < $width - $margin - 0.2} {set x [expr {$x + $spine_pitch}]} {
        lappend slots $x
    }
    set nets [lsort -unique [concat [dict keys $spans] [dict keys $fixed]]]
    foreach net $nets {
        if {[dict exists $spine_x $net]} continue
        set needs [expr {[llength [dict get $spans $net]] > 1 || [dict exists $rail_y $net] || $net in $ports}]
        if {!$needs} continue
        set want [expr {[tcl::mathop::+ {*}[dict get $xs $net]] / [llength [dict get $xs $net]]}]
        if {$net eq "VSSA"} {set want [expr {$width / 2.0}]}
        set best ""
        foreach slot $slots {
            set free 1
            foreach taken $used {if {abs($taken - $slot) < $spine_pitch - 0.01} {set free 0; break}}
            if {!$free} continue
            if {$best eq "" || abs($slot - $want) < abs($best - $want)} {set best $slot}
        }
        if {$best eq ""} {error "no spine slot left for $net"}
        lappend used $best
        dict set spine_x $net $best
    }

    # tracks
    set extent [dict create]
    foreach entry $tracks {
        lassign $entry net ty
        set xlist {}
        foreach riser $risers {
            lassign $riser terminal track
            if {[lindex $terminal 0] eq $net && $track == $ty} {lappend xlist [lindex $terminal 1]}
        }
        set count [llength $xlist]
        if {[dict exists $spine_x $net]} {
            foreach sx [dict get $spine_x $net] {
                lappend xlist $sx
                square via3 $sx $ty 0.32
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xlist] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xlist] + 0.3}]
        if {$count == 0 || [llength $xlist] < 2} {
            set x1 $margin
            set x2 [expr {$width - $margin}]
        }
        dict set extent $entry [list $x1 $x2]
    }

    # Where the two tracks of a matched pair overlap, as in an interdigitated row,
    # both take the span of the pair, so that neither is the longer.
    global shielded
    foreach pair $shielded {
        lassign $pair first second
        dict for {entry span} $extent {
            lassign $entry net ty
            if {$net ne $first} continue
            set partner [list $second [expr {$ty + $track_pitch}]]
            if {![dict exists $extent $partner]} continue
            lassign $span a1 a2
            lassign [dict get $extent $partner] b1 b2
            if {$a2 < $b1 || $b2 < $a1} continue
            set union [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            dict set extent $entry $union
            dict set extent $partner $union
        }
    }
    dict for {entry span} $extent {
        lassign $entry net ty
        lassign $span x1 x2
        rect metal3 $x1 [expr {$ty - $track_width / 2.0}] $x2 [expr {$ty + $track_width / 2.0}]
    }

    set pin_y [dict create]
    set spines {}
    dict for {net xlist} $spine_x {
        foreach sx $xlist {lappend spines $net $sx}
    }
    foreach {net sx} $spines {
        set ys [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {[dict exists $rail_y $net]} {
            lappend ys [dict get $rail_y $net]
            square via3 $sx [dict get $rail_y $net] 0.32
        }
        if {$net eq "VSSA"} {
            set ty [expr {$plate_y + 0.5}]
            lappend ys $ty
            square via3 $sx $ty 0.32
        }
        if {[dict exists $fixed $net]} {lappend ys [dict get $fixed $net]}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 0.8)}]
        rect metal4 [expr {$sx - 0.17}] $y1 [expr {$sx + 0.17}] $y2
        dict set pin_y $net $y1
    }

    # ports, in the schematic's order
    set index 1
    foreach net $ports {
        if {[dict exists $rail_y $net]} {
            set ry [dict get $rail_y $net]
            box [iu 0] [iu [expr {$ry - 0.2}]] [iu 0.4] [iu [expr {$ry + 0.2}]]
            label $net c metal3
        } elseif {[dict exists $spine_x $net]} {
            set sx [lindex [dict get $spine_x $net] 0]
            set sy [dict get $pin_y $net]
            box [iu [expr {$sx - 0.17}]] [iu $sy] [iu [expr {$sx + 0.17}]] [iu [expr {$sy + 0.4}]]
            label $net c metal4
        } else {
            error "port $net has no metal to label"
        }
        port make $index
        incr index
    }
    return [list $width $height]
}

# Matched pairs of a channel take adjacent tracks with a VSSA track on either side,
# so each track of a pair sees its partner and ground as neighbours.
proc track_order {nets} {
    global shielded
    set result {}
    set rest $nets
    foreach pair $shielded {
        set present {}
        foreach net $pair {
            if {$net in $nets} {lappend present $net}
        }
        if {$present eq ""} continue
        if {$result eq ""} {lappend result VSSA}
        lappend result {*}$present VSSA
        foreach net $present {set rest [lsearch -all -inline -not -exact $rest $net]}
    }
    if {$result eq ""} {return $nets}
    return [concat $result [lsearch -all -inline -not -exact $rest VSSA]]
}

proc place_row_dry {row} {
    global shapes
    set terminals {}
    foreach unit $row {
        lassign $unit cell nets
        if {[dict get $shapes $cell kind] in {mos res}} {
            lappend terminals [list [lindex $nets 1] 0 0 down]
        }
    }
    return $terminals
}

proc row_height {row} {
    global shapes
    set height 0.0
    foreach unit $row {
        lassign [dict get $shapes [lindex $unit 0] bbox] left bottom right top
        set height [expr {max($height, $top - $bottom)}]
    }
    return $height
}

# BUILD
proc build {} {
    global out netlists margin
    set types {nelta_slice_p nelta_slice_n}
    set layouts [dict create]
    foreach cell $types {
        set netlist [read_netlist $netlists/$cell.spice $cell]
        dict set layouts $cell [list $netlist {*}[plan_rows $netlist]]
    }

    # One width and one rail height serve both types, so their rails abut.
    set width 0.0
    set zone 0.0
    dict for {cell entry} $layouts {
        lassign $entry netlist rows sections lower_caps upper_caps
        foreach row [concat $rows [list $lower_caps $upper_caps]] {
            set width [expr {max($width, [row_width $row] + 2 * $margin)}]
        }
        set zone [expr {max($zone, [row_height $lower_caps] + 1.0)}]
    }
    set width [expr {ceil($width / 0.4) * 0.4}]
    set zone [expr {ceil($zone / 0.1) * 0.1}]

    set sizes [dict create]
    dict for {cell entry} $layouts {
        lassign $entry netlist rows sections lower_caps upper_caps
        set all_rows [concat $rows [wrap_sections $sections $width]]
        dict set sizes $cell [draw_slice $cell $netlist $all_rows $lower_caps $upper_caps $width $zone]
        select top cell
        gds write $out/$cell.gds
        puts "$cell: [format {%.2f x %.2f um} {*}[dict get $sizes $cell]]"
    }

    # ARRAY
    # Sixteen PMOS-input slices then fifteen NMOS-input slices at one pitch.
    load nelta_slice_array -silent
    box 0 0 0 0
    for {set k 0} {$k < 31} {incr k} {
        set cell [expr {$k < 16 ? "nelta_slice_p" : "nelta_slice_n"}]
        box [iu [expr {$k * $width}]] 0 [iu [expr {$k * $width}]] 0
        getcell $cell
        move to [iu [expr {$k * $width}]] 0
    }
    select top cell
    gds write $out/nelta_slice_array.gds
}

if {[catch build message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
