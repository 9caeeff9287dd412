# First integrator of TABIS, drawn from its netlists by rows and routing channels

# ROWS, BOTTOM TO TOP
# Devices are named by instance path; W, L and nf come from build/spice at run time.
# {pair FLIP CELLS A B} draws A and B interdigitated, split over CELLS generator cells; a
# cell with FLIP 1 exchanges A and B, so two cells of opposite FLIP share one centroid. The second
# cell of a pair names B first instead, which keeps that finger order and puts each strap on the other
# side; "mirrored" draws a centre item mirrored.
set rows {
    {xsw.XMRNP xsw.XMORPN xsw.XMSP xsw.XMTP xsw.XMGP xsw.XMEP xsw.XMFP xsw.XMDP xsw.XMKP
     xsw.XMKN xsw.XMDN xsw.XMFN xsw.XMEN xsw.XMGN xsw.XMTN xsw.XMSN xsw.XMORNN xsw.XMRNN}
    {xsw.XMCP xsw.XMPP xsw.XMUP xsw.XMHP xsw.XMRPP xsw.XMORPP
     xsw.XMORNP xsw.XMRPN xsw.XMHN xsw.XMUN xsw.XMPN xsw.XMCN}
    {xsw.XCBP xsw.XCGP xcmfb.XCSP xcmfb.XCRP xcmfb.XCRN xcmfb.XCSN xsw.XCGN xsw.XCBN}
    {xcmfb.XM1AP xcmfb.XM1BP xcmfb.XM2AP xcmfb.XM2BP xcmfb.XM1CP xcmfb.XM2CP xcmfb.XMRA
     xcmfb.XMRB xcmfb.XM2CN xcmfb.XM1CN xcmfb.XM2BN xcmfb.XM2AN xcmfb.XM1BN xcmfb.XM1AN}
    {xota.XCLP xota.XCL xota.XCLN}
    {xota.XMLP xota.XMCPP xota.XMT xota.XMCPN xota.XMLN}
    {xota.XMRS xota.XMDS xota.XMCNP {pair 0 1 xota.XMSCP xota.XMSCN} xota.XMCNN xota.XMDC xota.XMRC}
    {{pair 0 2 xota.XMSP xota.XMSN}}
    {{pair 0 2 xota.XMSN xota.XMSP mirrored}}
    {xsw.XMTRP xsw.XMTXP xsw.XMXRP {pair 0 2 xota.XMIP xota.XMIN} {pair 0 2 xota.XMIN xota.XMIP}
     xsw.XMXRN xsw.XMTXN xsw.XMTRN}
}

# CAPACITOR ARRAY
# Letters: p, n = Cf1P, Cf1N; s, t = Cs1P, Cs1N; d = dummy. The right half is the mirror of the left
# with P and N exchanged, and every capacitor's centroid is the array centre.
set array_pattern {
    dddddddddd
    dpnnpnppnd
    dpnnpnppnd
    dsttstsstd
    dpnnpnppnd
    dpnnpnppnd
    dddddddddd
}
set array_units {p xcap.XCF1P n xcap.XCF1N s xcap.XCS1P t xcap.XCS1N}
set array_side 7.76
# Trunk columns nearest the rows on the P side, mirrored on the N side; each VSS here is a shield.
# Nets grouped in braces share a column and must have spans apart.
set trunk_first {{X1P xcmfb/RAP} VSS {T1P CMC} VSS O1P xcmfb/RBP VSS}
# Channel tracks of these nets get a VSS track on either side. The CMFB's own nodes are added
# below: its refresh capacitors are small, so a few fF of clock coupling moves the common mode.
# The bootstraps' pull nodes are shielded too, since a kick from PGATE or CTOP puts the pull
# devices above the supply.
set islands {X1P X1N T1P T1N CMC xsw/PULLP xsw/PULLN}
# Clock and reset tracks go nearest the row, so their pin stubs are short. Every clock track and
# trunk has VSS on either side, to keep the edges off the other clocks and the bias and signal lines.
set clock_nets {P1 P1B P1D P1DB P2 P2B RST RSTB DPP_B DPN DNP_B DNN}
set shared_nets {VDD VSS VCM CMC VREFP VREFN VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B RST RSTB}

set spice_dir build/spice
set top_netlist spice/tabis_int1.spice
set gds_out build/gds/tabis_int1.gds

# RULES AND PITCHES (um)
set grid 0.005
set track_pitch 0.9
set pin_pitch 0.8
set pad2 0.4
set slot_gap 0.6

# NETLIST READING
proc read_deck {file} {
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc spice_value {text} {
    set text [string tolower $text]
    foreach {suffix scale} {meg 1e6 u 1 n 1e-3 m 1e-3 p 1e-6} {
        if {[string match *$suffix $text]} {
            return [expr {[string range $text 0 end-[string length $suffix]] * $scale}]
        }
    }
    return $text
}

# Subcircuits: name -> ports and element lines
proc read_subckts {file} {
    global subckts
    set current ""
    foreach line [read_deck $file] {
        set words [split [regsub -all {\s+} $line " "] " "]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current elements {}
            }
            .ends { set current "" }
            x* {
                if {$current ne ""} { dict with subckts $current { lappend elements $words } }
            }
        }
    }
}

set subckts [dict create]
read_subckts $top_netlist
foreach instance [dict get $subckts tabis_int1 elements] {
    read_subckts $spice_dir/[lindex $instance end].spice
}

# Flat device list: path -> model, nets, w, l, nf
set devices [dict create]
set top_ports [dict get $subckts tabis_int1 ports]
foreach instance [dict get $subckts tabis_int1 elements] {
    set instance_name [lindex $instance 0]
    set child [lindex $instance end]
    set actuals [lrange $instance 1 end-1]
    set map [dict create]
    foreach formal [dict get $subckts $child ports] actual $actuals { dict set map $formal $actual }
    foreach element [dict get $subckts $child elements] {
        set params [dict create]
        set nets {}
        set model ""
        foreach word [lrange $element 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] [spice_value $value]
            } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                if {[dict exists $map $word]} {
                    lappend nets [dict get $map $word]
                } else {
                    lappend nets $instance_name/$word
                }
            }
        }
        if {$model eq ""} { error "$instance_name.[lindex $element 0] is no kit device" }
        foreach key {m mult} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "$instance_name.[lindex $element 0]: $key=[dict get $params $key] is not drawn; repeat the instance"
            }
        }
        set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
        dict set devices $instance_name.[lindex $element 0] \
            [dict create model $model nets $nets w [dict get $params w] l [dict get $params l] nf $nf]
    }
}

foreach device [dict values $devices] {
    foreach net [dict get $device nets] {
        if {[string match xcmfb/* $net] && $net ni $islands} { lappend islands $net }
    }
}

# GEOMETRY HELPERS
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# An item on the right half of a row is drawn mirrored about its origin.
set flip_axis ""

proc rect {layer x1 y1 x2 y2} {
    global flip_axis
    if {$flip_axis ne ""} {
        set x1 [expr {2 * $flip_axis - $x1}]
        set x2 [expr {2 * $flip_axis - $x2}]
    }
    box values [on_grid [expr {min($x1,$x2)}]] [on_grid [expr {min($y1,$y2)}]] \
        [on_grid [expr {max($x1,$x2)}]] [on_grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    global pad2
    square m2 $x $y $pad2
    square m3 $x $y $pad2
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# Kit device with its origin at x y
proc place_cell {generator name params x y {orientation 0}} {
    box values -500 -500 -500 -500
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def $orientation child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    select clear
}

# DEVICE SHAPES
# Each shape returns {left right bottom top pins draw}, extents relative to the origin,
# pins as {net x y layer} with layer the metal already reached at the pin.

proc mos_shape {name} {
    global devices pin_pitch islands
    set device [dict get $devices $name]
    dict with device {}
    set pmos [string match *pfet* $model]
    set gate_to_contact [expr {$pmos ? 0.32 : 0.275}]
    set finger_w [expr {round(double($w) / $nf / 0.01) * 0.01}]
    # the generator's own geometry: contacts 0.145 from the gate, guard ring 0.57 outside
    # the outer contacts, and with no bottom gate contact the device sits y0 below the origin
    set pitch [expr {$l + 0.29}]
    set y0 [expr {-ceil(($gate_to_contact + 0.035) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set rx [expr {($nf * $pitch + 1.14) / 2.0}]
    set ry [expr {($finger_w + $gate_to_contact + 0.985) / 2.0}]
    lassign $nets drain gate source body
    # Source on the outer columns when there are an even number of fingers
    if {$nf % 2 == 0} { set even $source; set odd $drain } else { set even $drain; set odd $source }
    set x_gate [expr {-$rx - 0.7}]
    set x_even [expr {$x_gate - $pin_pitch}]
    set x_odd [expr {$x_even - $pin_pitch}]
    # an island terminal takes the outer pin, away from the gate's stub; with two, a pin slot
    # is left empty beside the gate
    if {$even in $islands && $odd ni $islands} {
        set x_odd $x_even
        set x_even [expr {$x_odd - $pin_pitch}]
    } elseif {$even in $islands} {
        set x_even [expr {$x_even - $pin_pitch}]
        set x_odd [expr {$x_odd - $pin_pitch}]
    }
    set y_gate [expr {$y0 + $finger_w / 2.0 + $gate_to_contact + 0.045}]
    set y_odd [expr {$y0 - $finger_w / 2.0 - 0.3}]
    set pins [list [list $gate $x_gate $y_gate m1] [list $even $x_even $y0 m2] \
                  [list $odd $x_odd $y_odd m1] [list $body $rx $y0 m1]]
    set well [expr {$pmos ? 0.265 : 0.085}]
    set bottom [expr {max($ry + $well, -($y_odd - 0.16))}]
    set params [dict merge [sky130::${model}_defaults] \
                    [dict create w $finger_w l $l nf $nf botc 0 viagr 100]]
    set draw [list mos_draw $name $model $params $finger_w $l $nf $pitch $y0 $gate_to_contact \
                  $x_gate $x_even $x_odd $y_gate $y_odd]
    # a mirrored neighbour may face this side with its own well
    return [list [expr {min($x_odd, $x_even) - 0.4}] [expr {$rx + $well + ($pmos ? 0.6 : 0.1)}] $bottom [expr {$ry + $well}] $pins $draw]
}

proc mos_draw {x y name model params w l nf pitch y0 gate_to_contact x_gate x_even x_odd y_gate y_odd} {
    place_cell $model $name $params $x $y
    set y0 [expr {$y + $y0}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last_pad [expr {$x + ($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    set y_pad [expr {$y0 + $w / 2.0 + $gate_to_contact}]

    # gate bar over the top contacts
    rect m1 [expr {$x + $x_gate - 0.16}] [expr {$y_pad - 0.115}] $last_pad [expr {$y_pad + 0.205}]

    # even columns on a metal2 strap
    set last_even $first
    for {set column 0} {$column <= $nf} {incr column 2} {
        set xc [expr {$first + $column * $pitch}]
        via1_at $xc $y0
        set last_even $xc
    }
    rect m2 [expr {$x + $x_even - 0.2}] [expr {$y0 - 0.16}] [expr {$last_even + 0.16}] [expr {$y0 + 0.16}]

    # odd columns down to a metal1 bar
    set y_bar [expr {$y + $y_odd}]
    set last_odd $first
    for {set column 1} {$column <= $nf} {incr column 2} {
        set xc [expr {$first + $column * $pitch}]
        rect m1 [expr {$xc - 0.115}] [expr {$y_bar - 0.16}] [expr {$xc + 0.115}] [expr {$y0 - $w / 2.0 + 0.05}]
        set last_odd $xc
    }
    rect m1 [expr {$x + $x_odd - 0.16}] [expr {$y_bar - 0.16}] [expr {$last_odd + 0.115}] [expr {$y_bar + 0.16}]
}

# Matched pair: fingers ABBA... in each generator cell with a shorted dummy at each end,
# BAAB... when flipped. Fingers are halved where nf does not divide among the cells.
proc pair_shape {flip cells name_a name_b} {
    global devices pin_pitch
    set device_a [dict get $devices $name_a]
    set device_b [dict get $devices $name_b]
    lassign [dict get $device_a nets] drain_a gate_a tail body
    lassign [dict get $device_b nets] drain_b gate_b tail_b body_b
    foreach key {model w l nf} {
        if {[dict get $device_a $key] != [dict get $device_b $key]} { error "$name_a and $name_b differ in $key" }
    }
    if {$tail_b ne $tail || $body_b ne $body} { error "$name_a and $name_b do not share source and body" }
    set nf [dict get $device_a nf]
    set l [dict get $device_a l]
    set model [dict get $device_a model]
    set pmos [string match *pfet* $model]
    set gate_to_contact [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.265 : 0.085}]
    if {$nf % $cells == 0} {
        set units [expr {$nf / $cells}]
        set split $nf
    } elseif {(2 * $nf) % $cells == 0} {
        set units [expr {2 * $nf / $cells}]
        set split [expr {2 * $nf}]
    } else {
        error "$name_a: nf $nf does not divide among $cells cells"
    }
    set unit_w [expr {round([dict get $device_a w] / double($split) / 0.01) * 0.01}]
    if {$unit_w < 1.3} { error "$name_a: fingers of $unit_w um leave no room for three straps" }
    set fingers [expr {2 * $units + 2}]
    set pitch [expr {$l + 0.29}]
    set rx [expr {($fingers * $pitch + 1.14) / 2.0}]
    set ry [expr {($unit_w + 2 * $gate_to_contact + 0.33 + 0.69) / 2.0}]
    set order {}
    for {set unit 0} {$unit < 2 * $units} {incr unit} {
        set is_a [expr {($unit % 4 == 0 || $unit % 4 == 3) ^ $flip}]
        lappend order [expr {$is_a ? "a" : "b"}]
    }
    set x_gate_a [expr {-$rx - 0.7}]
    set xs {}
    for {set k 0} {$k < 5} {incr k} { lappend xs [expr {$x_gate_a - $k * $pin_pitch}] }
    lassign $xs x_ga x_gb x_tail x_da x_db
    set strap [expr {min($unit_w / 2.0 - 0.3, 0.8)}]
    set y_top [expr {$unit_w / 2.0 + $gate_to_contact + 0.045}]
    set y_bottom [expr {-$y_top}]
    set pins [list [list $gate_a $x_ga $y_top m2] [list $gate_b $x_gb $y_bottom m2] \
                  [list $tail $x_tail $strap m2] [list $drain_a $x_da 0 m2] [list $drain_b $x_db -$strap m2] \
                  [list $body $rx 0 m1]]
    set params [dict merge [sky130::${model}_defaults] \
                    [dict create w $unit_w l $l nf $fingers viagr 100]]
    set draw [list pair_draw [lindex [split $name_a .] end]$flip $model $params $unit_w $pitch $fingers \
                  $order $strap $y_top $xs $l $gate_to_contact]
    set extent [expr {$ry + $well}]
    return [list [expr {$x_db - 0.4}] [expr {$rx + $well + ($pmos ? 0.6 : 0.1)}] $extent $extent $pins $draw]
}

proc pair_draw {x y name model params w pitch fingers order strap y_top xs l gate_to_contact} {
    place_cell $model $name $params $x $y
    lassign $xs x_ga x_gb x_tail x_da x_db
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set y_pad [expr {$w / 2.0 + $gate_to_contact}]

    # column nets: tail between unlike fingers, the drain between like ones
    set nets [list [lindex $order 0] [lindex $order 0]]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set this [lindex $order $k]
        set next [lindex $order [expr {$k + 1}]]
        if {$next eq ""} {
            lappend nets $this $this
        } elseif {$this eq $next} {
            lappend nets $this
        } else {
            lappend nets t
        }
    }
    set straps {t 1 a 0 b -1}
    set ends {}
    foreach net {t a b} { dict set ends $net $first }
    for {set column 0} {$column <= $fingers} {incr column} {
        set net [lindex $nets $column]
        set xc [expr {$first + $column * $pitch}]
        via1_at $xc [expr {$y + [dict get $straps $net] * $strap}]
        dict set ends $net $xc
    }
    foreach {net x_pin} [list t $x_tail a $x_da b $x_db] {
        set ys [expr {$y + [dict get $straps $net] * $strap}]
        rect m2 [expr {$x + $x_pin - 0.2}] [expr {$ys - 0.16}] [expr {[dict get $ends $net] + 0.16}] [expr {$ys + 0.16}]
    }

    # gates: A on the top contacts, B on the bottom ones, dummies shorted to their outer column
    set last_a $first
    set last_b $first
    for {set finger 1} {$finger < $fingers - 1} {incr finger} {
        set xf [expr {$first + ($finger + 0.5) * $pitch}]
        if {[lindex $order [expr {$finger - 1}]] eq "a"} {
            rect m1 [expr {$xf - $l / 2.0 + 0.02}] [expr {$y + $y_pad - 0.115}] [expr {$xf + $l / 2.0 - 0.02}] [expr {$y + $y_pad + 0.205}]
            via1_at $xf [expr {$y + $y_top}]
            set last_a $xf
        } else {
            rect m1 [expr {$xf - $l / 2.0 + 0.02}] [expr {$y - $y_pad - 0.205}] [expr {$xf + $l / 2.0 - 0.02}] [expr {$y - $y_pad + 0.115}]
            via1_at $xf [expr {$y - $y_top}]
            set last_b $xf
        }
    }
    rect m2 [expr {$x + $x_ga - 0.2}] [expr {$y + $y_top - 0.16}] [expr {$last_a + 0.16}] [expr {$y + $y_top + 0.16}]
    rect m2 [expr {$x + $x_gb - 0.2}] [expr {$y - $y_top - 0.16}] [expr {$last_b + 0.16}] [expr {$y - $y_top + 0.16}]
    foreach {column finger} [list 0 0 $fingers [expr {$fingers - 1}]] {
        set xc [expr {$first + $column * $pitch}]
        set xf [expr {$first + ($finger + 0.5) * $pitch}]
        rect m1 [expr {min($xc - 0.115, $xf)}] [expr {$y + $w / 2.0 - 0.1}] [expr {max($xc + 0.115, $xf)}] [expr {$y + $y_pad + 0.115}]
    }
}

proc flipped_draw {x y command} {
    global flip_axis
    set flip_axis $x
    {*}[linsert $command 1 $x $y]
    set flip_axis ""
}

proc mirror_shape {shape} {
    lassign $shape left right bottom top pins draw
    set mirrored {}
    foreach pin $pins {
        lassign $pin net px py layer
        lappend mirrored [list $net [expr {-$px}] $py $layer]
    }
    # the body pin's guard ring side carries the metal1 vias, so it changes side too
    set params [lindex $draw 3]
    lset draw 3 [dict merge $params [dict create viagl [dict get $params viagr] viagr 0]]
    return [list [expr {-$right}] [expr {-$left}] $bottom $top $mirrored [list flipped_draw $draw]]
}

# MIM capacitor; mirror = -1 draws it flipped left to right
proc cap_shape {name {mirror 1}} {
    global devices
    set device [dict get $devices $name]
    if {[dict get $device w] != [dict get $device l]} { error "$name: only square capacitors are drawn" }
    return [cap_unit $name [dict get $device w] {*}[dict get $device nets] $mirror]
}

proc cap_unit {name side top bottom {mirror 1}} {
    set half [expr {$side / 2.0}]
    set x_bottom [expr {$mirror * ($half + 0.67)}]
    set x_top [expr {$mirror * (-$half + 0.47)}]
    set y_via [expr {-$half - 1.7}]
    set pins [list [list $bottom $x_bottom $y_via m3] [list $top $x_top $y_via m3]]
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $side l $side]]
    set draw [list cap_draw $name $params $half $mirror $x_top $x_bottom $y_via]
    # other metal3 keeps 1.34 um from the capacitor layer and 1.2 um from the bottom plate
    set extent [expr {$half + 0.93 + 0.7}]
    return [list -$extent $extent [expr {$half + 1.9}] [expr {$half + 1.5}] $pins $draw]
}

proc cap_draw {x y name params half mirror x_top x_bottom y_via} {
    place_cell sky130_fd_pr__cap_mim_m3_1 $name $params $x $y [expr {$mirror < 0 ? "h" : 0}]
    foreach {x_pin y_end} [list $x_top [expr {-$half + 0.5}] $x_bottom [expr {-$half + 0.3}]] {
        rect m4 [expr {$x + $x_pin - 0.2}] [expr {$y + $y_via - 0.2}] [expr {$x + $x_pin + 0.2}] [expr {$y + $y_end}]
        via3_at [expr {$x + $x_pin}] [expr {$y + $y_via}]
    }
}

# NET SIDES
# P and N nets are mirror images; a shared net is neither and has a trunk on both sides.
proc mirror_net {net} {
    global shared_nets
    if {[lsearch -exact $shared_nets $net] >= 0} { return $net }
    foreach {p n} {DPP_B DNP_B DPN DNN} {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    switch -- [string index $net end] {
        P { return [string range $net 0 end-1]N }
        N { return [string range $net 0 end-1]P }
    }
    return $net
}

proc net_side {net} {
    if {[mirror_net $net] eq $net} { return S }
    if {$net in {DPP_B DPN} || ($net ni {DNP_B DNN} && [string index $net end] eq "P")} { return P }
    return N
}

# SHAPES OF EVERY ROW
# Items right of a row's centre are drawn mirrored, so that their pins face the N side's trunks.
set placed {}
set all_rows {}
foreach row $rows {
    set items {}
    set count [llength $row]
    set index 0
    foreach name $row {
        set flip [expr {2 * $index + 1 > $count}]
        if {[lindex $name 0] eq "pair"} {
            lassign $name - flip_cells cells name_a name_b mirrored
            set shape [pair_shape $flip_cells $cells $name_a $name_b]
            if {$mirrored ne ""} { set flip 1 }
            lappend placed $name_a $name_b
        } elseif {[string match *cap_mim* [dict get $devices $name model]]} {
            set shape [cap_shape $name [expr {$flip ? -1 : 1}]]
            set flip 0
            lappend placed $name
        } else {
            set shape [mos_shape $name]
            lappend placed $name
        }
        lappend items [expr {$flip ? [mirror_shape $shape] : $shape}]
        incr index
    }
    lappend all_rows [list $items {} {}]
}

set unit_count [dict create]
set row_number 0
foreach pattern $array_pattern {
    set items {}
    set columns [string length $pattern]
    for {set column 0} {$column < $columns} {incr column} {
        set letter [string index $pattern $column]
        set mirror [expr {2 * $column < $columns ? 1 : -1}]
        set name unit_${row_number}_$column
        if {$letter eq "d"} {
            lappend items [cap_unit $name $array_side VSS VSS $mirror]
        } else {
            set prefix [dict get $array_units $letter]
            dict incr unit_count $prefix
            set nets [dict get $devices ${prefix}1 nets]
            lappend items [cap_unit $name $array_side {*}$nets $mirror]
        }
    }
    # track order swaps on alternate rows so that X1P and X1N see the same neighbours
    set order [list O1P X1P B1P T1P T1N B1N X1N O1N]
    if {$row_number % 2} { set order [lreverse $order] }
    lappend all_rows [list $items $order {X1P X1N}]
    incr row_number
}

# every netlist device is drawn exactly once
dict for {prefix count} $unit_count {
    set listed [llength [lsearch -all -glob [dict keys $devices] ${prefix}*]]
    if {$listed != $count} { error "$prefix: $listed in the netlist, $count in the array" }
    foreach name [lsearch -all -inline -glob [dict keys $devices] ${prefix}*] { lappend placed $name }
}
foreach name [dict keys $devices] {
    if {[lsearch -exact $placed $name] < 0} { error "$name is in no row" }
}

# HORIZONTAL PLACEMENT
# Each position in a row is as wide as its mirror position, so the halves are mirror images.
set x_min 1e9
set x_max -1e9
set row_places {}
set net_rows [dict create]
foreach row $all_rows {
    lassign $row items order full_span
    set widths {}
    foreach item $items { lappend widths [expr {[lindex $item 1] - [lindex $item 0]}] }
    set cursor 0.0
    set origins {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        set width [expr {max([lindex $widths $k], [lindex $widths end-$k])}]
        lassign [lindex $items $k] left right
        lappend origins [expr {$cursor + ($width - ($right - $left)) / 2.0 - $left}]
        set cursor [expr {$cursor + $width + $slot_gap}]
    }
    set shift [on_grid [expr {-($cursor - $slot_gap) / 2.0}]]
    set xs {}
    foreach origin $origins { lappend xs [on_grid [expr {$origin + $shift}]] }
    lappend row_places [list $xs $shift]
    puts "row [llength $row_places]: [llength $items] items, [format %.1f [expr {-2 * $shift}]] um wide"
    set x_min [expr {min($x_min, $shift)}]
    set x_max [expr {max($x_max, -$shift)}]
    set seen {}
    foreach item $items {
        foreach pin [lindex $item 4] {
            set net [lindex $pin 0]
            if {$net ni $seen} { lappend seen $net; dict lappend net_rows $net [llength $row_places] }
        }
    }
}

# a net gets trunks if it is a port or has pins in two rows
set trunked {}
foreach net [concat $top_ports [dict keys $net_rows]] {
    foreach name [list $net [mirror_net $net]] {
        if {$name in $top_ports || ([dict exists $net_rows $name] && [llength [dict get $net_rows $name]] > 1)} {
            lappend trunked $net
            break
        }
    }
}

# CHANNELS
# A P net and its N mirror share a track height when their spans are apart. Island tracks
# get VSS tracks on both sides; in the other rows they go to the bottom of the channel, so no
# other net's pin stub crosses them.
set y 1.0
set channels {}
set draws {}
foreach row $all_rows place $row_places {
    lassign $row items order full_span
    lassign $place xs shift
    set pins [dict create]
    set nets {}
    foreach item $items x $xs {
        foreach pin [lindex $item 4] {
            set net [lindex $pin 0]
            if {$net ni $nets} { lappend nets $net }
            dict lappend pins $net [expr {$x + [lindex $pin 1]}]
        }
    }
    if {$order ne ""} {
        set present $nets
        set nets {}
        foreach net [concat $order $present] {
            if {$net in $present && $net ni $nets} { lappend nets $net }
        }
    }
    set slots {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        set partner [mirror_net $net]
        set slot [list $net]
        if {$partner ne $net && $partner in $nets && $net ni $full_span} {
            if {[net_side $net] eq "P"} { set p_net $net; set n_net $partner } else { set p_net $partner; set n_net $net }
            set p_end [tcl::mathfunc::max {*}[dict get $pins $p_net]]
            set n_start [tcl::mathfunc::min {*}[dict get $pins $n_net]]
            if {$p_net ni $trunked} { set p_start [tcl::mathfunc::min {*}[dict get $pins $p_net]] } else { set p_start -1e9 }
            if {$n_net ni $trunked} { set n_end [tcl::mathfunc::max {*}[dict get $pins $n_net]] } else { set n_end 1e9 }
            if {$p_end + 1.0 < $n_start} { set slot [list $p_net $n_net] }
        }
        lappend slots $slot
        lappend done {*}$slot
    }
    if {$order eq ""} {
        set island_slots {}
        set other_slots {}
        set clock_slots {}
        foreach slot $slots {
            if {[lindex $slot 0] in $islands || [lindex $slot end] in $islands} {
                lappend island_slots $slot
            } elseif {[lindex $slot 0] in $clock_nets} {
                lappend clock_slots $slot
            } else {
                lappend other_slots $slot
            }
        }
        set slots [concat $island_slots $other_slots $clock_slots]
    }
    set shielded {}
    foreach slot $slots {
        if {[lindex $slot 0] in [concat $islands $clock_nets] || [lindex $slot end] in $islands} {
            if {[lindex $shielded end] ne "VSS"} { lappend shielded VSS }
            lappend shielded $slot VSS
        } elseif {$slot ne "VSS" || [lindex $shielded end] ne "VSS"} {
            lappend shielded $slot
        }
    }

    # VSS pins go to the highest VSS track, nearest the row
    set tracks {}
    set vss_track -1
    foreach slot $shielded {
        set y_track [expr {$y + 0.5 + [llength $tracks] * $track_pitch}]
        if {$slot eq "VSS"} { set vss_track [llength $tracks] }
        lappend tracks [list $slot $y_track]
    }
    set base [expr {$y + 0.5 + ([llength $tracks] - 1) * $track_pitch + 0.2 + 0.6}]
    set height 0
    set track_pins [dict create]
    foreach item $items x $xs {
        lassign $item left right bottom top item_pins draw
        set yo [on_grid [expr {$base + $bottom}]]
        lappend draws [linsert $draw 1 $x $yo]
        foreach pin $item_pins {
            lassign $pin net px py layer
            dict lappend track_pins $net [list [expr {$x + $px}] [expr {$yo + $py}] $layer]
        }
        set height [expr {max($height, $bottom + $top)}]
    }
    foreach net $full_span {
        if {[dict exists $track_pins $net]} {
            dict lappend track_pins $net [list $shift {} {}] [list [expr {-$shift}] {} {}]
        }
    }
    lappend channels [list $tracks $track_pins $vss_track]
    set y [expr {$base + $height + 0.6}]
}
set y_top $y

# TRUNKS
# Vertical metal3 trunks left of the rows for P and shared nets, mirrored right of the rows for
# N and shared nets. Ports run down to the bottom edge. Trunks whose spans are apart share a column.
set spans [dict create]
set y_high 0
foreach channel $channels {
    foreach track [lindex $channel 0] {
        lassign $track slot y_track
        foreach net $slot {
            set key [expr {[net_side $net] eq "N" ? [mirror_net $net] : $net}]
            dict lappend spans $key $y_track
        }
        set y_high [expr {max($y_high, $y_track)}]
    }
}
set columns {}
set trunks [dict create]
set vss_columns {}
set clock_columns {}
foreach group $trunk_first {
    if {$group eq "VSS"} {
        lappend vss_columns [llength $columns]
        lappend columns [list [list 0 $y_high]]
        continue
    }
    set used {}
    foreach net $group {
        set ys [dict get $spans $net]
        if {$net in $top_ports} { lappend ys 0.2 0.8 }
        set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        foreach other $used {
            if {[lindex $span 0] < [lindex $other 1] + 1.5 && [lindex $other 0] < [lindex $span 1] + 1.5} {
                error "$group: spans overlap in one trunk column"
            }
        }
        lappend used $span
        dict set trunks $net [list [llength $columns] $span]
    }
    lappend columns $used
}
foreach net [concat $top_ports [dict keys $spans]] {
    set key [expr {[net_side $net] eq "N" ? [mirror_net $net] : $net}]
    if {[dict exists $trunks $key] || $key eq "VSS" || $key ni $trunked} continue
    set ys [expr {[dict exists $spans $key] ? [dict get $spans $key] : {}}]
    # a port that no device uses still gets its pin
    if {$key in $top_ports || [mirror_net $key] in $top_ports} { lappend ys 0.2 0.8 }
    set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    set clock [expr {$key in $clock_nets}]
    set column 0
    foreach used $columns {
        set free [expr {($column in $clock_columns) == $clock}]
        foreach other $used {
            if {[lindex $span 0] < [lindex $other 1] + 1.5 && [lindex $other 0] < [lindex $span 1] + 1.5} { set free 0 }
        }
        if {$free} break
        incr column
    }
    if {$column == [llength $columns]} {
        # a new clock column goes between VSS columns
        if {$clock && [lindex $vss_columns end] != $column - 1} {
            lappend vss_columns $column
            lappend columns [list [list 0 $y_high]]
            incr column
        }
        lappend columns {}
        if {$clock} {
            lappend clock_columns $column
            lappend vss_columns [llength $columns]
            lappend columns [list [list 0 $y_high]]
        }
    }
    lset columns $column [concat [lindex $columns $column] [list $span]]
    dict set trunks $key [list $column $span]
}

proc trunk_x {column side} {
    global x_min x_max track_pitch
    if {$side eq "L"} { return [on_grid [expr {$x_min - 1.0 - $column * $track_pitch}]] }
    return [on_grid [expr {$x_max + 1.0 + $column * $track_pitch}]]
}

# trunk x positions of a net: P on the left, N on the right, shared on both
proc net_trunks {net} {
    global trunks vss_columns
    if {$net eq "VSS"} {
        set xs {}
        foreach column $vss_columns { lappend xs [trunk_x $column L] [trunk_x $column R] }
        return $xs
    }
    set side [net_side $net]
    set key [expr {$side eq "N" ? [mirror_net $net] : $net}]
    if {![dict exists $trunks $key]} { return {} }
    set column [lindex [dict get $trunks $key] 0]
    switch $side {
        P { return [list [trunk_x $column L]] }
        N { return [list [trunk_x $column R]] }
    }
    return [list [trunk_x $column L] [trunk_x $column R]]
}

# DRAWING
load tabis_int1 -force
units microns
foreach draw $draws { {*}$draw }

foreach channel $channels {
    lassign $channel tracks track_pins vss_track
    set index 0
    foreach track $tracks {
        lassign $track slot y_track
        foreach net $slot {
            set xs {}
            set net_pins {}
            if {$net ne "VSS" || $index == $vss_track} {
                if {[dict exists $track_pins $net]} { set net_pins [dict get $track_pins $net] }
            }
            foreach pin $net_pins {
                lassign $pin px py layer
                lappend xs $px
                if {$py eq ""} continue
                switch $layer {
                    m1 { via1_at $px $py; via2_at $px $py }
                    m2 { via2_at $px $py }
                }
                rect m3 [expr {$px - 0.2}] [expr {$y_track - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
                via2_at $px $y_track
            }
            foreach xt [net_trunks $net] {
                lappend xs $xt
                via2_at $xt $y_track
            }
            if {[llength $xs] < 2} { error "$net has a track with no ends" }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y_track - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y_track + 0.2}]
        }
        incr index
    }
}

# trunks, and port labels at the bottom edge
foreach column $vss_columns {
    foreach side {L R} {
        set xt [trunk_x $column $side]
        rect m3 [expr {$xt - 0.2}] 0 [expr {$xt + 0.2}] [expr {$y_high + 0.2}]
    }
}
set labelled [list VSS [trunk_x [lindex $vss_columns end] L]]
dict for {key trunk} $trunks {
    lassign $trunk column span
    foreach net [lsort -unique [list $key [mirror_net $key]]] {
        set xs [net_trunks $net]
        if {[net_side $net] eq "S"} { set xs [lrange $xs 0 0] }
        foreach xt [net_trunks $net] {
            rect m3 [expr {$xt - 0.2}] [expr {[lindex $span 0] - 0.2}] [expr {$xt + 0.2}] [expr {[lindex $span 1] + 0.2}]
        }
        if {$net in $top_ports} { lappend labelled $net [lindex $xs 0] }
    }
}
foreach {net xt} $labelled {
    box values [on_grid [expr {$xt - 0.2}]] 0 [on_grid [expr {$xt + 0.2}]] 0.4
    label $net c met3
    port make [expr {[lsearch -exact $top_ports $net] + 1}]
}

# lower left corner to the origin
select top cell
lassign [box values] left
select area
move e [expr {-$left}]um
select clear
select top cell
puts "tabis_int1: [dict size $devices] devices, [dict size $trunks] trunks in [llength $columns] columns a side, box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
