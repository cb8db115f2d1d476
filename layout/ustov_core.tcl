# Ustov core layout

# Every coordinate below is in Magic internal units of 5 nm.
set device_gap 60
set well_gap 280
set row_margin 100
set channel_min 300
set track_pitch 130
set track_half 35
set track_end 46
set spine_pitch 200
set spine_half 40
set track_space 60
set wire_min 80

# Sink units of the DAC array, upper half; the lower half is its point mirror
set sink_array {
    {cs0 cs1 cs2 cs3 rs0 rs1 rs2 rs3 cs4 cs5 cs6 cs7}
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
set top ustov_core
set schematics {blocks/ustov_core.spice blocks/ustov_vco.spice blocks/ustov_dac.spice}

# Read subcircuits from SPICE files
proc read_subckts {paths} {
    set ports [dict create]
    set elements [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            regsub {\$.*$} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set ports $name [lrange $words 2 end]
                dict set elements $name {}
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $first 0] ne "."} {
                dict lappend elements $name $words
            }
        }
    }
    set subckts [dict create]
    dict for {name list} $elements {
        dict set subckts $name [dict create ports [dict get $ports $name] elements $list]
    }
    return $subckts
}

# Flatten a subcircuit into kit transistors
proc flatten {subckts cell prefix netmap} {
    set devices {}
    foreach words [dict get $subckts $cell elements] {
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind eq "c"} {
            puts "layout: leaving out the estimated wire load $prefix$name"
            continue
        }
        if {$kind ne "x"} {
            error "element $prefix$name is no transistor or subcircuit"
        }
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[dict exists $subckts $model]} {
            if {[llength $nets] != [llength [dict get $subckts $model ports]]} {
                error "$prefix$name has [llength $nets] nodes for the [llength [dict get $subckts $model ports]] ports of $model"
            }
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model $prefix$name/ $inner]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "$prefix$name carries m, which the layout does not repeat"
            }
            lappend devices [dict create name $prefix$name model $model \
                d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3] \
                w [dict get $params w] l [dict get $params l]]
        } else {
            error "element $prefix$name has the unknown model $model"
        }
    }
    return $devices
}

# Stage number of a device name, or -1
proc stage_of {name} {
    if {[regexp {(\d+)$} [file tail $name] -> number]} {
        return [scan $number %d]
    }
    return -1
}

proc by_stage {a b} {
    set order [expr {[stage_of $a] - [stage_of $b]}]
    if {$order != 0} {return $order}
    return [string compare $a $b]
}

# Order devices by stage, folded so that ring neighbours sit at most two stages apart
proc fold {names} {
    set stages [lsort -integer -unique [lmap name $names {stage_of $name}]]
    set stages [lsearch -all -inline -not -exact $stages -1]
    set order -1
    while {[llength $stages] > 0} {
        lappend order [lindex $stages 0]
        set stages [lrange $stages 1 end]
        if {[llength $stages] > 0} {
            lappend order [lindex $stages end]
            set stages [lrange $stages 0 end-1]
        }
    }
    set folded {}
    foreach stage $order {
        foreach name [lsort $names] {
            if {[stage_of $name] == $stage} {lappend folded $name}
        }
    }
    return $folded
}

# Sort one ring's devices into its three rows
proc ring_rows {devices prefix ctl} {
    set load {}
    set inverters {}
    set diodes {}
    set starving {}
    foreach device $devices {
        set name [dict get $device name]
        if {[string first $prefix $name] != 0} continue
        if {[regexp {^xd[pn]\d} [file tail $name]]} {
            lappend load $name
        } elseif {[dict get $device g] eq $ctl && [string match *nfet* [dict get $device model]]} {
            if {[dict get $device d] eq $ctl} {
                lappend diodes $name
            } else {
                lappend starving $name
            }
        } else {
            lappend inverters $name
        }
    }

    # Put the diode units on both sides of the starving units
    set diodes [lsort -command by_stage $diodes]
    set half [expr {[llength $diodes] / 2}]
    set control [concat [lrange $diodes 0 $half-1] [fold $starving] [lrange $diodes $half end]]
    return [list [fold $load] [fold $inverters] $control]
}

# Parse a generated device for its outline and terminals
proc read_device {def} {
    set handle [open $def.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle

    # Find the outline
    set outline {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $rects {
        if {$layer in {checkpaint properties labels}} continue
        foreach r $list {
            set outline [list [expr {min([lindex $outline 0], [lindex $r 0])}] \
                              [expr {min([lindex $outline 1], [lindex $r 1])}] \
                              [expr {max([lindex $outline 2], [lindex $r 2])}] \
                              [expr {max([lindex $outline 3], [lindex $r 3])}]]
        }
    }

    # Join touching metal1 and contact rectangles into pieces
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $rects $layer]} {lappend metal {*}[dict get $rects $layer]}
    }
    set pieces $metal
    for {set joined 1} {$joined} {} {
        set joined 0
        set next {}
        foreach r $pieces {
            set merged $r
            set rest {}
            foreach piece $next {
                lassign $piece px1 py1 px2 py2
                lassign $merged mx1 my1 mx2 my2
                if {$px1 <= $mx2 && $mx1 <= $px2 && $py1 <= $my2 && $my1 <= $py2} {
                    set merged [list [expr {min($px1, $mx1)}] [expr {min($py1, $my1)}] \
                                     [expr {max($px2, $mx2)}] [expr {max($py2, $my2)}]]
                    set joined 1
                } else {
                    lappend rest $piece
                }
            }
            set next [concat $rest [list $merged]]
        }
        set pieces $next
    }

    # Name the terminals after the contacts under them
    set diffc {}
    set taps {}
    dict for {layer list} $rects {
        if {[regexp {^(mv)?[np]diffc$} $layer]} {lappend diffc {*}$list}
        if {[regexp {subdiffcont$} $layer]} {lappend taps {*}$list}
    }
    set diffc [lsort -integer -index 0 $diffc]
    set taps [lsort -integer -index 0 $taps]
    if {[llength $diffc] != 2 || ![dict exists $rects polycont] || [llength $taps] == 0} {
        error "generated device $def has an unexpected shape"
    }
    set terminals [dict create]
    foreach pin {d s g b} contact [list [lindex $diffc 0] [lindex $diffc 1] \
                                     [lindex [dict get $rects polycont] 0] [lindex $taps 0]] {
        lassign $contact cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2}]
        set cy [expr {($cy1 + $cy2) / 2}]
        set found ""
        foreach piece $pieces {
            lassign $piece px1 py1 px2 py2
            if {$px1 <= $cx && $cx <= $px2 && $py1 <= $cy && $cy <= $py2} {set found $piece}
        }
        if {$found eq ""} {error "terminal $pin of $def has no metal1"}
        dict set terminals $pin $found
    }
    return [dict create outline $outline terminals $terminals]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Turn a rectangle by an orientation matrix
proc turn_rect {matrix rect} {
    lassign $matrix a b c d
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach x [list $x1 $x2] {
        foreach y [list $y1 $y2] {
            lappend xs [expr {$a * $x + $b * $y}]
            lappend ys [expr {$c * $x + $d * $y}]
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc shift_rect {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc main {} {
    global device_gap well_gap row_margin channel_min track_pitch track_half track_end track_space
    global spine_pitch spine_half wire_min
    global sink_array root out_dir top schematics

    # Flatten the core
    set paths {}
    foreach path $schematics {lappend paths [file join $root $path]}
    set subckts [read_subckts $paths]
    set ports [dict get $subckts $top ports]
    set netmap [dict create]
    foreach port $ports {dict set netmap $port $port}
    set devices [dict create]
    foreach device [flatten $subckts $top "" $netmap] {
        dict set devices [dict get $device name] $device
    }
    puts "layout: $top holds [dict size $devices] transistors"

    # Build the sink array rows and split each sink by width
    set array_rows {}
    foreach row $sink_array {lappend array_rows [concat dummy $row dummy]}
    set lower {}
    foreach row [lreverse $array_rows] {lappend lower [lreverse $row]}
    set units [dict create]
    set count [dict create]
    foreach row [concat $array_rows $lower] {
        foreach unit $row {if {$unit ne "dummy"} {dict incr count xdac/x$unit}}
    }
    set sink_rows {}
    set seen [dict create]
    foreach row [concat $array_rows $lower] {
        set placed {}
        foreach unit $row {
            if {$unit eq "dummy"} {
                set first [lindex [dict keys $count] 0]
                set device [dict get $devices $first]
                set parts [dict get $count $first]
                dict set device name dummy[dict size $units]
                foreach pin {d g s b} {dict set device $pin vssa}
            } else {
                set name xdac/x$unit
                set device [dict get $devices $name]
                set parts [dict get $count $name]
                dict incr seen $name
                dict set device name $name.[dict get $seen $name]
            }
            dict set device w [format %g [expr {[dict get $device w] / double($parts)}]]
            dict set units [dict get $device name] $device
            lappend placed [dict get $device name]
        }
        lappend sink_rows $placed
    }

    # Sort the DAC's other devices by cell, the first half of each kind above the array
    set dac_upper {}
    set dac_lower {}
    set cascode_upper {}
    set cascode_lower {}
    set misc {}
    set last [dict create]
    foreach name [dict keys $devices] {
        if {[regexp {^xdac/x([a-z]+)(\d+)$} $name -> kind stage]} {
            if {[regexp {^[cr]s$} $kind] && ![dict exists $count $name]} {
                error "$name is missing from the sink array"
            }
            if {![dict exists $last $kind] || [dict get $last $kind] < $stage} {dict set last $kind $stage}
        }
    }
    foreach name [lsort -command by_stage [dict keys $devices]] {
        if {[string first xdac/ $name] != 0 || [dict exists $count $name]} continue
        set device [dict get $devices $name]
        if {![regexp {^xdac/x([a-z]+)(\d+)$} $name -> kind stage]} {
            lappend misc $name
            continue
        }
        set upper [expr {2 * $stage <= [dict get $last $kind]}]
        if {[regexp {^[cr]c$} $kind]} {
            if {$upper} {lappend cascode_upper $name} else {lappend cascode_lower $name}
        } elseif {$upper} {
            lappend dac_upper $name
        } else {
            lappend dac_lower $name
        }
        dict set units $name $device
    }
    foreach name $misc {dict set units $name [dict get $devices $name]}

    # Stack the rows from the top: ring p, DAC, ring n mirrored
    lassign [ring_rows [dict values $devices] xvcop/ ctlp] load_p inverters_p control_p
    lassign [ring_rows [dict values $devices] xvcon/ ctln] load_n inverters_n control_n
    foreach name [concat $load_p $inverters_p $control_p $load_n $inverters_n $control_n] {
        dict set units $name [dict get $devices $name]
    }
    # Long units stand on end, so that each starving unit sits under its inverter and the
    # sink array is as wide as a ring. The load rows are turned over, so that every ring node
    # reaches both of its rows from one channel.
    set half [expr {[llength $sink_rows] / 2}]
    set rows [list [list 1 0 $load_p] [list 0 0 $inverters_p] [list 0 1 $control_p] \
        [list 0 0 [concat $dac_upper $misc]] [list 0 0 $cascode_upper]]
    foreach row [lrange $sink_rows 0 $half-1] {lappend rows [list 0 1 $row]}
    foreach row [lrange $sink_rows $half end] {lappend rows [list 1 1 $row]}
    lappend rows [list 1 0 $cascode_lower] [list 1 0 $dac_lower] \
        [list 1 1 $control_n] [list 1 0 $inverters_n] [list 0 0 $load_n]

    # Check that every transistor is placed once
    set placed_names {}
    set index 0
    foreach row $rows {
        lassign $row flip rotate names
        lappend placed_names {*}$names
        set how [expr {$flip ? ", flipped" : ""}][expr {$rotate ? ", on end" : ""}]
        puts "layout: row [incr index]$how: [string map {xvcop/ {} xvcon/ {} xdac/ {}} $names]"
    }
    foreach name [dict keys $devices] {
        if {[dict exists $count $name]} continue
        if {[llength [lsearch -all -exact $placed_names $name]] != 1} {
            error "$name is placed [llength [lsearch -all -exact $placed_names $name]] times"
        }
    }

    # Generate one device of each size
    # Each generated cell is written at once, because its terminals are read back from its file.
    # viagl puts metal1 on the guard ring's left side, where the bulk stub lands; without it the
    # ring is local interconnect only and LVS finds the substrate untied. The gate is contacted
    # on top alone, so that it leaves the device on one side.
    file mkdir $out_dir
    cd $out_dir
    foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
    load $top -silent
    cellname delete (UNNAMED)
    box values 0 0 0 0
    set prototypes [dict create]
    set number 0
    foreach name [dict keys $units] {
        set unit [dict get $units $name]
        set key "[dict get $unit model] [dict get $unit w] [dict get $unit l]"
        if {[dict exists $prototypes $key]} continue
        set proto proto[incr number]
        magic::gencell sky130::[dict get $unit model] $proto w [dict get $unit w] l [dict get $unit l] \
            nf 1 guard 1 viagl 100 topc 1 botc 0
        set def [instance list celldef $proto]
        select cell $proto
        delete
        writeall force $def
        dict set prototypes $key [dict merge [read_device $def] [dict create def $def]]
        puts "layout: generated $def for $key"
    }

    # Turn each unit and set its row's width and height
    set turned [dict create]
    set row_info {}
    foreach row $rows {
        lassign $row flip rotate names
        set matrix [expr {$rotate ? ($flip ? {0 1 1 0} : {0 1 -1 0}) : ($flip ? {1 0 0 -1} : {1 0 0 1})}]
        set width 0
        set height 0
        set last ""
        foreach name $names {
            set unit [dict get $units $name]

            # Keep separate n-wells apart by their own spacing
            if {$last ne ""} {
                set pair [string match *pfet* $last][string match *pfet* [dict get $unit model]]
                set width [expr {$width + ($pair eq "11" ? $well_gap : $device_gap)}]
            }
            set last [dict get $unit model]
            set proto [dict get $prototypes "[dict get $unit model] [dict get $unit w] [dict get $unit l]"]
            lassign [turn_rect $matrix [dict get $proto outline]] x1 y1 x2 y2
            set pieces [dict create]
            foreach pin {d s g b} {
                dict set pieces $pin [shift_rect [turn_rect $matrix [dict get $proto terminals $pin]] [expr {-$x1}] [expr {-$y1}]]
            }
            dict set turned $name [dict create matrix $matrix size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] \
                pieces $pieces def [dict get $proto def] rotate $rotate flip $flip offset $width]
            set width [expr {$width + $x2 - $x1}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        lappend row_info [list $width $height]
    }

    # Collect each row's stubs: unit, pin, net, via column and side
    set stubs {}
    foreach row $rows info $row_info {
        lassign $row flip rotate names
        set row_stubs {}
        foreach name $names {
            set unit [dict get $units $name]
            set shape [dict get $turned $name]
            set x [expr {[dict get $shape offset] - [lindex $info 0] / 2}]
            dict set turned $name x $x
            lassign [dict get $shape size] width height
            foreach pin {d s g b} {
                lassign [dict get $shape pieces $pin] px1 py1 px2 py2
                if {$pin eq "g"} {
                    set up [expr {!$flip}]
                } elseif {$rotate} {
                    set up [expr {$py1 + $py2 > $height}]
                } else {
                    set up $flip
                }
                set column [expr {($px1 + $px2) / 2}]
                if {$pin eq "b" && $px2 - $px1 > $py2 - $py1} {set column [expr {$px1 + 40}]}
                lappend row_stubs [list $name $pin [dict get $unit $pin] [expr {$x + $column}] $up]
            }
        }
        lappend stubs $row_stubs
    }

    # Find each net's channel halves and the column its spine would like
    set nrows [llength $rows]
    set reach [dict create]
    set columns [dict create]
    for {set row 0} {$row < $nrows} {incr row} {
        foreach stub [lindex $stubs $row] {
            lassign $stub name pin net column up
            set key [expr {$up ? "$row below" : "[expr {$row + 1}] above"}]
            if {![dict exists $reach $net] || $key ni [dict get $reach $net]} {dict lappend reach $net $key}
            dict lappend columns $net $column
        }
    }
    set wanted {}
    dict for {net keys} $reach {
        if {[llength $keys] > 1 || $net in $ports} {
            set xs [lsort -integer [dict get $columns $net]]
            set want [expr {round(double([lindex $xs [expr {[llength $xs] / 2}]]) / $spine_pitch) * $spine_pitch}]
            set channels [lmap key $keys {lindex $key 0}]
            lappend wanted [list $net $want [tcl::mathfunc::min {*}$channels] [tcl::mathfunc::max {*}$channels]]
        }
    }

    # Set each spine's column clear of every spine that shares a channel with it
    set spines [dict create]
    set taken {}
    foreach entry [lsort -command {apply {{a b} {expr {([lindex $b 3] - [lindex $b 2]) - ([lindex $a 3] - [lindex $a 2])}}}} $wanted] {
        lassign $entry net want low high
        for {set step 0} {1} {incr step} {
            set x [expr {$want + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
            set clear 1
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($ox - $x) < $spine_pitch && $olow <= $high && $low <= $ohigh} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
        }
        lappend taken [list $x $low $high]
        dict set spines $net $x
    }

    # Pack each channel half's straps into lanes, left edge first
    # The nets with more than three stubs (the supplies) take the lanes farthest from the row.
    set lanes [dict create]
    for {set channel 0} {$channel <= $nrows} {incr channel} {
        foreach half {above below} side {0 1} {
            set row [expr {$half eq "above" ? $channel - 1 : $channel}]
            set spans [dict create]
            set found [dict create]
            if {$row >= 0 && $row < $nrows} {
                foreach stub [lindex $stubs $row] {
                    lassign $stub name pin net column up
                    if {$up != $side} continue
                    dict incr found $net
                    dict lappend spans $net $column
                }
            }
            set groups {{} {}}
            dict for {net xs} $spans {
                if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
                set low [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
                set high [expr {[tcl::mathfunc::max {*}$xs] + $wire_min + $track_end}]
                set group [expr {[dict get $found $net] > 3}]
                lset groups $group [concat [lindex $groups $group] [list [list $net $low $high]]]
            }
            set packed {}
            foreach group $groups {
                set ends {}
                set first [llength $packed]
                foreach span [lsort -integer -index 1 $group] {
                    lassign $span net low high
                    set lane ""
                    for {set k 0} {$k < [llength $ends]} {incr k} {
                        if {[lindex $ends $k] + $track_space <= $low} {set lane $k; break}
                    }
                    if {$lane eq ""} {
                        set lane [llength $ends]
                        lappend ends $high
                        lappend packed [list $net]
                    } else {
                        lset ends $lane $high
                        lset packed [expr {$first + $lane}] [concat [lindex $packed [expr {$first + $lane}]] [list $net]]
                    }
                }
            }
            dict set lanes $channel $half $packed
        }
    }

    # Set the rows and lanes from the top down
    set y 0
    set row_y {}
    set track_y [dict create]
    for {set channel 0} {$channel <= $nrows} {incr channel} {
        set start $y
        set y [expr {$y - $row_margin}]
        foreach lane [dict get $lanes $channel above] {
            foreach net $lane {dict set track_y $channel above $net $y}
            set y [expr {$y - $track_pitch}]
        }
        foreach lane [lreverse [dict get $lanes $channel below]] {
            foreach net $lane {dict set track_y $channel below $net $y}
            set y [expr {$y - $track_pitch}]
        }
        set y [expr {min($y + $track_pitch - $row_margin, $start - $channel_min)}]
        if {$channel < $nrows} {
            set top_y $y
            set y [expr {$y - [lindex $row_info $channel 1]}]
            lappend row_y [list $y $top_y]
        }
    }

    # Place the devices
    foreach row $rows bounds $row_y {
        lassign $row flip rotate names
        lassign $bounds bottom row_top
        foreach name $names {
            set shape [dict get $turned $name]
            lassign [dict get $shape size] width height
            set x [dict get $shape x]
            set y [expr {$flip ? $row_top - $height : $bottom}]
            box position 0 0
            getcell [dict get $shape def]
            if {$rotate} {clockwise 90}
            if {$flip} {upsidedown}
            lassign [box values] bx1 by1 bx2 by2
            if {$x > $bx1} {move e [expr {$x - $bx1}]} elseif {$x < $bx1} {move w [expr {$bx1 - $x}]}
            if {$y > $by1} {move n [expr {$y - $by1}]} elseif {$y < $by1} {move s [expr {$by1 - $y}]}
            identify [string map {/ _ . _} $name]
            lassign [box values] bx1 by1 bx2 by2
            if {$bx1 != $x || $by1 != $y || $bx2 - $bx1 != $width || $by2 - $by1 != $height} {
                error "$name landed at $bx1 $by1 $bx2 $by2, not at $x $y"
            }
            dict set turned $name y $y
        }
    }
    select clear

    # Run each spine from its highest strap to its lowest
    set heights [dict create]
    dict for {channel sides} $track_y {
        dict for {half nets} $sides {
            dict for {net ty} $nets {dict lappend heights $net $ty}
        }
    }
    dict for {net x} $spines {
        set ys [dict get $heights $net]
        dict set spines $net [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    # Draw the stubs with their vias
    set track_x [dict create]
    for {set row 0} {$row < $nrows} {incr row} {
        foreach stub [lindex $stubs $row] {
            lassign $stub name pin net column up
            set shape [dict get $turned $name]
            lassign [shift_rect [dict get $shape pieces $pin] [dict get $shape x] [dict get $shape y]] px1 py1 px2 py2

            # Put the via at the end of a tall piece, or across a flat one with metal1 to its sides
            if {$py2 - $py1 >= 64 && $py2 - $py1 > $px2 - $px1} {
                set vy [expr {$up ? $py2 - 32 : $py1 + 32}]
                paint_box metal1 [expr {$column - 26}] [expr {$vy - 32}] [expr {$column + 26}] [expr {$vy + 32}]
            } else {
                set vy [expr {$up ? $py1 + 26 : $py2 - 26}]
                paint_box metal1 [expr {$column - 32}] [expr {$vy - 26}] [expr {$column + 32}] [expr {$vy + 26}]
            }
            set channel [expr {$up ? $row : $row + 1}]
            set half [expr {$up ? "below" : "above"}]
            set ty [dict get $track_y $channel $half $net]
            paint_box metal2 [expr {$column - 26}] [expr {$up ? $vy - 32 : $vy + 32}] [expr {$column + 26}] $ty
            paint_box via1 [expr {$column - 26}] [expr {$vy - 26}] [expr {$column + 26}] [expr {$vy + 26}]
            paint_box metal2 [expr {$column - 28}] [expr {$ty - 37}] [expr {$column + 28}] [expr {$ty + 37}]
            paint_box via2 [expr {$column - 28}] [expr {$ty - 28}] [expr {$column + 28}] [expr {$ty + 28}]
            dict lappend track_x $channel.$half.$net $column
        }
    }

    # Draw the tracks and spines
    dict for {channel sides} $track_y {
        dict for {half nets} $sides {
            dict for {net ty} $nets {
                set xs [dict get $track_x $channel.$half.$net]
                if {[dict exists $spines $net]} {
                    set sx [lindex [dict get $spines $net] 0]
                    lappend xs $sx
                    paint_box via3 [expr {$sx - 32}] [expr {$ty - 32}] [expr {$sx + 32}] [expr {$ty + 32}]
                }
                set low [tcl::mathfunc::min {*}$xs]
                set high [expr {max([tcl::mathfunc::max {*}$xs], $low + $wire_min)}]
                paint_box metal3 [expr {$low - $track_end}] [expr {$ty - $track_half}] \
                    [expr {$high + $track_end}] [expr {$ty + $track_half}]
            }
        }
    }
    dict for {net spine} $spines {
        lassign $spine sx low high
        set low [expr {min($low, $high - $wire_min)}]
        paint_box metal4 [expr {$sx - $spine_half}] [expr {$low - $track_half}] \
            [expr {$sx + $spine_half}] [expr {$high + $track_half}]
    }

    # Label the ports
    set index 0
    foreach port $ports {
        if {![dict exists $spines $port]} {error "port $port reaches no device"}
        lassign [dict get $spines $port] sx low high
        box values [expr {$sx - $spine_half}] [expr {$high - $track_half}] [expr {$sx + $spine_half}] [expr {$high + $track_half}]
        label $port c metal4
        port make [incr index]
    }

    # Write the cells and the stream file
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "layout: %s is %.2f um by %.2f um" $top [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    writeall force
    gds write $top.gds
    puts "layout: wrote [file join $out_dir $top.mag] and $top.gds"
}

units internal
snap internal
if {[catch main message]} {
    puts stderr "layout: error: $message"
    exit 1
}
quit -noprompt
