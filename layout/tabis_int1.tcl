# First integrator of TABIS: fixed floorplan and named routes, device sizes from the netlists

# FLOORPLAN, BOTTOM ROW FIRST
# Each row lists its devices left to right, then its channel's tracks from the bottom up. Devices
# right of a row's centre are drawn mirrored. {pair FLIP CELLS A B} draws A and B interdigitated in
# one of CELLS generator cells (ABBA..., BAAB... with FLIP 1); a second cell names B first, so that
# the two halves are mirror images, and "mirrored" mirrors a centre item. A cell of one finger each
# (AB) needs its mirror with FLIP 1 to share the centroid; the two sink rows name XMSP first and
# the upper one is mirrored, for the same reason. A track {P N} carries P on the left half and N
# on the right; VSS tracks are shields, and the highest one takes VSS pins.
# A device added to a child cell goes into one row here, and its nets into that row's tracks
# (a capacitor from PGATE to VDD in tabis_sw1 would go in the second row, beside XMUP and XMUN,
# whose channel already carries both nets).
set floorplan {
    {xsw.XMRNP xsw.XMORPN xsw.XMSP xsw.XMTP xsw.XMGP xsw.XMEP xsw.XMFP xsw.XMDP xsw.XMKP
     xsw.XMKN xsw.XMDN xsw.XMFN xsw.XMEN xsw.XMGN xsw.XMTN xsw.XMSN xsw.XMORNN xsw.XMRNN}
    {VSS {xsw/PULLP xsw/PULLN} VSS {B1P B1N} VREFN VSS {O1P O1N} VCM {xsw/BOOSTP xsw/BOOSTN} {INP INN}
     {xsw/CBOTP xsw/CBOTN} {xsw/CTOPP xsw/CTOPN} {xsw/GFOOTP xsw/GFOOTN} VDD {xsw/PGATEP xsw/PGATEN}
     VSS {DPN DNN} VSS RST VSS P1DB VSS P1D VSS}

    {xsw.XMCP xsw.XMPP xsw.XMUP xsw.XMHP xsw.XMRPP xsw.XMORPP
     xsw.XMORNP xsw.XMRPN xsw.XMHN xsw.XMUN xsw.XMPN xsw.XMCN}
    {VSS {xsw/PULLP xsw/PULLN} VSS {xsw/BOOSTP xsw/BOOSTN} VDD {xsw/CTOPP xsw/CTOPN}
     {xsw/PGATEP xsw/PGATEN} VREFP {B1P B1N} VCM {O1P O1N} VSS P1D VSS P1DB VSS {DPP_B DNP_B} VSS RSTB VSS}

    {xsw.XCBP xsw.XCGP xcmfb.XCSP xcmfb.XCRP xcmfb.XCRN xcmfb.XCSN xsw.XCGN xsw.XCBN}
    {VSS {xsw/PULLP xsw/PULLN} VSS CMC VSS {xcmfb/RAP xcmfb/RAN} VSS {xcmfb/RBP xcmfb/RBN} VSS
     {xsw/CBOTP xsw/CBOTN} {xsw/CTOPP xsw/CTOPN} VSS {O1P O1N}}

    {xcmfb.XM1AP xcmfb.XM1BP xcmfb.XM2AP xcmfb.XM2BP xcmfb.XM1CP xcmfb.XM2CP xcmfb.XMRA
     xcmfb.XMRB xcmfb.XM2CN xcmfb.XM1CN xcmfb.XM2BN xcmfb.XM2AN xcmfb.XM1BN xcmfb.XM1AN}
    {VSS {xcmfb/RAP xcmfb/RAN} VSS {xcmfb/RBP xcmfb/RBN} VSS CMC VSS VCM VSS VDD {O1P O1N} VBN VSS
     P1 VSS P1B VSS P2 VSS P2B VSS RST VSS RSTB VSS}

    {xota.XCLP xota.XCL xota.XCLN}
    {VSS {O1P O1N}}

    {xota.XMLP xota.XMCPP xota.XMT xota.XMCPN xota.XMLN}
    {VBP VDD {xota/GP xota/GN} VBPC {O1P O1N} xota/TAIL}

    {xota.XMRS xota.XMDS xota.XMCNP {pair 0 2 xota.XMSCP xota.XMSCN} {pair 1 2 xota.XMSCN xota.XMSCP}
     xota.XMCNN xota.XMDC xota.XMRC}
    {VSS CMC VSS VBP VDD xota/VBN1 VSS xota/VBNC1 xota/FP {O1P O1N} xota/FN}

    {{pair 0 2 xota.XMSP xota.XMSN}}
    {xota/VBN1 VSS xota/FP xota/FN}

    {{pair 0 2 xota.XMSP xota.XMSN mirrored}}
    {xota/VBN1 VSS xota/FN xota/FP}

    {xsw.XMTRP xsw.XMTXP xsw.XMXRP {pair 0 2 xota.XMIP xota.XMIN} {pair 0 2 xota.XMIN xota.XMIP}
     xsw.XMXRN xsw.XMTXN xsw.XMTRN}
    {VSS {T1P T1N} VSS X1P VSS X1N VSS VREFN VSS xota/TAIL xota/FN xota/FP VSS P1 VSS P2 VSS RST VSS}
}

# CAPACITOR ARRAY
# p, n = Cf1P, Cf1N; s, t = Cs1P, Cs1N; d = dummy. The right half mirrors the left with P and N
# exchanged, so every capacitor's centroid is the array centre. The summing-node tracks span every
# array row, so that X1P and X1N pass the same neighbours.
set array_pattern {
    dddddddddd
    dpnnpnppnd
    dpnnpnppnd
    dsttstsstd
    dpnnpnppnd
    dpnnpnppnd
    dddddddddd
}
set array_tracks {
    {VSS}
    {O1N VSS X1N VSS X1P VSS O1P VSS}
    {O1P VSS X1P VSS X1N VSS O1N VSS}
    {B1N VSS T1N VSS T1P VSS B1P VSS}
    {O1P VSS X1P VSS X1N VSS O1N VSS}
    {O1N VSS X1N VSS X1P VSS O1P VSS}
    {VSS}
}
set array_units {p xcap.XCF1P n xcap.XCF1N s xcap.XCS1P t xcap.XCS1N}
set array_side 7.76
set full_span {X1P X1N}

# NETS
# Mirror pairs, P first; every other net is shared and has a trunk on both sides.
set mirrors {
    X1P X1N T1P T1N B1P B1N O1P O1N INP INN DPP_B DNP_B DPN DNN
    xsw/PULLP xsw/PULLN xsw/BOOSTP xsw/BOOSTN xsw/CBOTP xsw/CBOTN xsw/CTOPP xsw/CTOPN
    xsw/GFOOTP xsw/GFOOTN xsw/PGATEP xsw/PGATEN xcmfb/RAP xcmfb/RAN xcmfb/RBP xcmfb/RBN
    xota/FP xota/FN xota/GP xota/GN
}
# Metal3 trunk columns from the rows outward: P and shared nets on the left, their N mirrors on
# the right. Nets grouped in braces share a column and must have spans apart. Clock trunks run
# between VSS trunks, and the summing nodes, Cs1 top plates, CMC, the CMFB's switched nodes and
# the bootstraps' pull nodes run between VSS tracks in the channels.
set trunk_columns {
    {X1P xcmfb/RAP INP xsw/PGATEP xota/VBN1} VSS {T1P CMC VREFP} VSS O1P
    {xcmfb/RBP VBNC xsw/PULLP xota/TAIL} VSS {VDD xota/FP} VREFN VCM VBP VBPC VBN
    VSS P1 VSS P1B VSS P1D VSS P1DB VSS P2 VSS P2B VSS DPP_B VSS DPN VSS RST VSS RSTB VSS
    B1P xsw/BOOSTP xsw/CBOTP xsw/CTOPP
}
# The end fingers of the pair cells, gates on the pair's body
set pair_dummies {xota.XMDIP xota.XMDIN xota.XMDSP xota.XMDSN xota.XMDMP xota.XMDMN}
# A pin of one of these nets takes the outer slot beside its device
set shielded {X1P X1N T1P T1N CMC xsw/PULLP xsw/PULLN xcmfb/RAP xcmfb/RAN xcmfb/RBP xcmfb/RBN}

set spice_dir build/spice
set top_netlist spice/tabis_int1.spice
set gds_out build/gds/tabis_int1.gds

# RULES AND PITCHES (um)
set grid 0.005
set track_pitch 0.9
set pin_pitch 0.8
set slot_gap 0.6
set diode_band 6.0

# NETLISTS
# Devices of the children, named child.device, with their nodes on int1's nets; a child's own
# node becomes child/NODE. The antenna diodes are int1's own devices, named top.device.
proc deck_lines {file} {
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    close $handle
    return $lines
}

proc add_device {path words map} {
    global devices
    set nets {}
    set model ""
    set params [dict create nf 1]
    foreach word [lrange $words 1 end] {
        if {[string match sky130_fd_pr__* $word]} {
            set model $word
        } elseif {$model eq ""} {
            lappend nets [expr {[dict exists $map $word] ? [dict get $map $word] : "[lindex [split $path .] 0]/$word"}]
        } elseif {[regexp {^([A-Za-z]+)=([-0-9.eE+]+)$} $word - key value]} {
            dict set params [string tolower $key] $value
        }
    }
    if {$model eq ""} { error "$path is no kit device" }
    if {[dict exists $params m] && [dict get $params m] != 1} { error "$path: m is not drawn; repeat the instance" }
    dict set devices $path [dict merge $params [dict create model $model nets $nets]]
}

set devices [dict create]
set top_ports {}
foreach words [deck_lines $top_netlist] {
    set name [lindex $words 0]
    if {[string equal -nocase [lindex $words 0] .subckt]} {
        set top_ports [lrange $words 2 end]
    } elseif {[string match -nocase x* $name] && [string match sky130_fd_pr__* [lindex $words 3]]} {
        set map [dict create]
        foreach port $top_ports { dict set map $port $port }
        add_device top.$name $words $map
    } elseif {[string match -nocase x* $name]} {
        set child [lindex $words end]
        set map [dict create]
        foreach line [deck_lines $spice_dir/$child.spice] {
            if {[string equal -nocase [lindex $line 0] .subckt]} {
                foreach formal [lrange $line 2 end] actual [lrange $words 1 end-1] { dict set map $formal $actual }
            } elseif {[string match -nocase x* [lindex $line 0]]} {
                add_device $name.[lindex $line 0] $line $map
            }
        }
    }
}

proc mirror_net {net} {
    global mirrors
    set index [lsearch -exact $mirrors $net]
    if {$index < 0} { return $net }
    return [lindex $mirrors [expr {$index ^ 1}]]
}

proc net_side {net} {
    global mirrors
    set index [lsearch -exact $mirrors $net]
    if {$index < 0} { return S }
    return [expr {$index % 2 ? "N" : "P"}]
}

# GEOMETRY HELPERS
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Set while an item on the right half of a row is drawn, mirrored about its origin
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

proc via1_at {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2_at {x y} { square m2 $x $y 0.4; square m3 $x $y 0.4; square via2 $x $y 0.28 }
proc via3_at {x y} { square m3 $x $y 0.4; square m4 $x $y 0.4; square via3 $x $y 0.32 }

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
# A shape is {left right bottom top pins draw}: extents from the origin, pins as {net x y layer}
# with the metal that the pin has reached, and the command that draws it.
proc mos_shape {name} {
    global devices pin_pitch shielded
    dict with devices $name {}
    set pmos [string match *pfet* $model]
    set gate_to_contact [expr {$pmos ? 0.32 : 0.275}]
    set finger_w [expr {round(double($w) / $nf / 0.01) * 0.01}]
    # the generator puts contacts 0.145 from the gate and the guard ring 0.57 outside the outer
    # contacts; with no bottom gate contact the device sits y0 below the origin
    set pitch [expr {$l + 0.29}]
    set y0 [expr {-ceil(($gate_to_contact + 0.035) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set rx [expr {($nf * $pitch + 1.14) / 2.0}]
    set ry [expr {($finger_w + $gate_to_contact + 0.985) / 2.0}]
    lassign $nets drain gate source body
    # sources on the outer columns when nf is even
    if {$nf % 2 == 0} { set even $source; set odd $drain } else { set even $drain; set odd $source }
    set x_gate [expr {-$rx - 0.7}]
    set x_even [expr {$x_gate - $pin_pitch}]
    set x_odd [expr {$x_even - $pin_pitch}]
    if {$even in $shielded && $odd ni $shielded} {
        set x_odd $x_even
        set x_even [expr {$x_odd - $pin_pitch}]
    } elseif {$even in $shielded} {
        set x_even [expr {$x_even - $pin_pitch}]
        set x_odd [expr {$x_odd - $pin_pitch}]
    }
    set y_gate [expr {$y0 + $finger_w / 2.0 + $gate_to_contact + 0.045}]
    set y_odd [expr {$y0 - $finger_w / 2.0 - 0.3}]
    set pins [list [list $gate $x_gate $y_gate m1] [list $even $x_even $y0 m2] \
                  [list $odd $x_odd $y_odd m1] [list $body $rx $y0 m1]]
    set well [expr {$pmos ? 0.265 : 0.085}]
    set bottom [expr {max($ry + $well, -($y_odd - 0.16))}]
    set params [dict merge [sky130::${model}_defaults] [dict create w $finger_w l $l nf $nf botc 0 viagr 100]]
    set draw [list mos_draw $name $model $params $finger_w $l $nf $pitch $y0 $gate_to_contact \
                  $x_gate $x_even $x_odd $y_odd]
    # a mirrored neighbour may face this side with its own well
    return [list [expr {min($x_odd, $x_even) - 0.4}] [expr {$rx + $well + ($pmos ? 0.6 : 0.1)}] \
                $bottom [expr {$ry + $well}] $pins $draw]
}

proc mos_draw {x y name model params w l nf pitch y0 gate_to_contact x_gate x_even x_odd y_odd} {
    place_cell $model $name $params $x $y
    set y0 [expr {$y + $y0}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set y_pad [expr {$y0 + $w / 2.0 + $gate_to_contact}]

    # gate bar over the top contacts
    rect m1 [expr {$x + $x_gate - 0.16}] [expr {$y_pad - 0.115}] \
        [expr {$x + ($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}] [expr {$y_pad + 0.205}]

    # even columns on a metal2 strap, odd ones down to a metal1 bar
    set y_bar [expr {$y + $y_odd}]
    for {set column 0} {$column <= $nf} {incr column} {
        set xc [expr {$first + $column * $pitch}]
        if {$column % 2 == 0} {
            via1_at $xc $y0
            set last_even $xc
        } else {
            rect m1 [expr {$xc - 0.115}] [expr {$y_bar - 0.16}] [expr {$xc + 0.115}] [expr {$y0 - $w / 2.0 + 0.05}]
            set last_odd $xc
        }
    }
    rect m2 [expr {$x + $x_even - 0.2}] [expr {$y0 - 0.16}] [expr {$last_even + 0.16}] [expr {$y0 + 0.16}]
    rect m1 [expr {$x + $x_odd - 0.16}] [expr {$y_bar - 0.16}] [expr {$last_odd + 0.115}] [expr {$y_bar + 0.16}]
}

# Matched pair in one generator cell: a dummy finger at each end, its gate on the body ring.
# Fingers are halved where nf does not divide among the cells.
proc pair_shape {flip cells name_a name_b} {
    global devices pin_pitch
    lassign [dict get $devices $name_a nets] drain_a gate_a tail body
    lassign [dict get $devices $name_b nets] drain_b gate_b tail_b body_b
    foreach key {model w l nf} {
        if {[dict get $devices $name_a $key] != [dict get $devices $name_b $key]} { error "$name_a and $name_b differ in $key" }
    }
    if {$tail_b ne $tail || $body_b ne $body} { error "$name_a and $name_b do not share source and body" }
    dict with devices $name_a {}
    set pmos [string match *pfet* $model]
    set gate_to_contact [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.265 : 0.085}]
    set split [expr {$nf % $cells == 0 ? $nf : 2 * $nf}]
    if {$split % $cells} { error "$name_a: nf $nf does not divide among $cells cells" }
    set units [expr {$split / $cells}]
    set unit_w [expr {round($w / double($split) / 0.01) * 0.01}]
    if {$unit_w < 1.3} { error "$name_a: fingers of $unit_w um leave no room for three straps" }
    set fingers [expr {2 * $units + 2}]
    set pitch [expr {$l + 0.29}]
    set rx [expr {($fingers * $pitch + 1.14) / 2.0}]
    set ry [expr {($unit_w + 2 * $gate_to_contact + 0.33 + 0.69) / 2.0}]
    set order {}
    for {set unit 0} {$unit < 2 * $units} {incr unit} {
        lappend order [expr {(($unit % 4 == 0 || $unit % 4 == 3) ^ $flip) ? "a" : "b"}]
    }
    set xs {}
    for {set k 0} {$k < 5} {incr k} { lappend xs [expr {-$rx - 0.7 - $k * $pin_pitch}] }
    lassign $xs x_ga x_gb x_tail x_da x_db
    set strap [expr {min($unit_w / 2.0 - 0.3, 0.8)}]
    set y_top [expr {$unit_w / 2.0 + $gate_to_contact + 0.045}]
    set pins [list [list $gate_a $x_ga $y_top m2] [list $gate_b $x_gb -$y_top m2] \
                  [list $tail $x_tail $strap m2] [list $drain_a $x_da 0 m2] [list $drain_b $x_db -$strap m2] \
                  [list $body $rx 0 m1]]
    set params [dict merge [sky130::${model}_defaults] [dict create w $unit_w l $l nf $fingers viagl 100 viagr 100]]
    set draw [list pair_draw [lindex [split $name_a .] end]_[incr ::pair_cells] $model $params $unit_w $pitch $fingers \
                  $order $strap $y_top $xs $l $gate_to_contact $rx]
    set extent [expr {$ry + $well}]
    return [list [expr {$x_db - 0.4}] [expr {$rx + $well + ($pmos ? 0.6 : 0.1)}] $extent $extent $pins $draw]
}

proc pair_draw {x y name model params w pitch fingers order strap y_top xs l gate_to_contact rx} {
    place_cell $model $name $params $x $y
    lassign $xs x_ga x_gb x_tail x_da x_db
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set y_pad [expr {$w / 2.0 + $gate_to_contact}]

    # columns: the tail between unlike fingers, a drain between like ones and at the ends
    set nets [list [lindex $order 0] [lindex $order 0]]
    foreach this $order next [lrange $order 1 end] {
        lappend nets {*}[expr {$next eq "" ? "$this $this" : ($this eq $next ? $this : "t")}]
    }
    set straps {t 1 a 0 b -1}
    foreach column_net $nets column [lsearch -all $nets *] {
        set xc [expr {$first + $column * $pitch}]
        via1_at $xc [expr {$y + [dict get $straps $column_net] * $strap}]
        dict set ends $column_net $xc
    }
    foreach {net x_pin} [list t $x_tail a $x_da b $x_db] {
        set ys [expr {$y + [dict get $straps $net] * $strap}]
        rect m2 [expr {$x + $x_pin - 0.2}] [expr {$ys - 0.16}] [expr {[dict get $ends $net] + 0.16}] [expr {$ys + 0.16}]
    }

    # gates: A on the top contacts, B on the bottom ones
    set pad {a {0.115 0.205 1} b {0.205 0.115 -1}}
    foreach unit $order finger [lsearch -all $order *] {
        set xf [expr {$first + ($finger + 1.5) * $pitch}]
        lassign [dict get $pad $unit] below above sign
        rect m1 [expr {$xf - $l / 2.0 + 0.02}] [expr {$y + $sign * $y_pad - $below}] \
            [expr {$xf + $l / 2.0 - 0.02}] [expr {$y + $sign * $y_pad + $above}]
        via1_at $xf [expr {$y + $sign * $y_top}]
        dict set last $unit $xf
    }
    rect m2 [expr {$x + $x_ga - 0.2}] [expr {$y + $y_top - 0.16}] [expr {[dict get $last a] + 0.16}] [expr {$y + $y_top + 0.16}]
    rect m2 [expr {$x + $x_gb - 0.2}] [expr {$y - $y_top - 0.16}] [expr {[dict get $last b] + 0.16}] [expr {$y - $y_top + 0.16}]

    # dummy gates out to the body ring on either side
    foreach side {-1 1} {
        set xf [expr {$x + $side * ($fingers - 1) * $pitch / 2.0}]
        rect m1 [expr {$x + $side * $rx}] [expr {$y + $y_pad - 0.115}] [expr {$xf - $side * ($l / 2.0 - 0.02)}] [expr {$y + $y_pad + 0.205}]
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
    # the body ring's metal1 side changes side too
    set params [lindex $draw 3]
    lset draw 3 [dict merge $params [dict create viagl [dict get $params viagr] viagr [dict get $params viagl]]]
    return [list [expr {-$right}] [expr {-$left}] $bottom $top $mirrored [list flipped_draw $draw]]
}

# MIM capacitor, square; mirror -1 draws it flipped left to right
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

# Antenna diode under a pin's trunk, its cathode up to metal3
proc diode_draw {x y name side} {
    set params [dict merge [sky130::sky130_fd_pr__diode_pw2nd_05v5_defaults] [dict create w $side l $side]]
    place_cell sky130_fd_pr__diode_pw2nd_05v5 $name $params $x $y
    via1_at $x $y
    via2_at $x $y
}

# SHAPES OF EVERY ROW
proc row_shapes {names} {
    global devices placed
    set items {}
    set count [llength $names]
    foreach name $names index [lsearch -all $names *] {
        set flip [expr {2 * $index + 1 > $count}]
        if {[lindex $name 0] eq "pair"} {
            lassign $name - flip_cells cells name_a name_b mirrored
            set shape [pair_shape $flip_cells $cells $name_a $name_b]
            if {$mirrored ne ""} { set flip 1 }
            lappend placed $name_a $name_b
        } elseif {[string match *cap_mim* [dict get $devices $name model]]} {
            dict with devices $name {}
            if {$w != $l} { error "$name: only square capacitors are drawn" }
            set shape [cap_unit $name $w {*}$nets [expr {$flip ? -1 : 1}]]
            set flip 0
            lappend placed $name
        } else {
            set shape [mos_shape $name]
            lappend placed $name
        }
        lappend items [expr {$flip ? [mirror_shape $shape] : $shape}]
    }
    return $items
}

set placed {}
set rows {}
foreach {names tracks} $floorplan {
    lappend rows [list [row_shapes $names] $tracks {}]
}
foreach pattern $array_pattern tracks $array_tracks row [lsearch -all $array_pattern *] {
    set items {}
    set columns [string length $pattern]
    for {set column 0} {$column < $columns} {incr column} {
        set letter [string index $pattern $column]
        set mirror [expr {2 * $column < $columns ? 1 : -1}]
        if {$letter eq "d"} {
            lappend items [cap_unit unit_${row}_$column $array_side VSS VSS $mirror]
        } else {
            set prefix [dict get $array_units $letter]
            dict incr unit_count $prefix
            lappend items [cap_unit unit_${row}_$column $array_side {*}[dict get $devices ${prefix}1 nets] $mirror]
        }
    }
    lappend rows [list $items $tracks $full_span]
}

# every netlist device is drawn exactly once
dict for {prefix count} $unit_count {
    set units [lsearch -all -inline -glob [dict keys $devices] ${prefix}*]
    if {[llength $units] != $count} { error "$prefix: [llength $units] in the netlist, $count in the array" }
    lappend placed {*}$units
}
foreach name $pair_dummies {
    lassign [dict get $devices $name nets] drain gate source body
    if {$drain ne $source || $gate ne $body} { error "$name is no dummy with its gate on the body" }
    lappend placed $name
}
set diodes [lsearch -all -inline -glob [dict keys $devices] top.*]
foreach name [dict keys $devices] {
    if {$name ni $placed && $name ni $diodes} { error "$name is in no row" }
}

# HORIZONTAL PLACEMENT
# Each position is as wide as its mirror position, so the halves are mirror images.
set x_max 0
foreach row $rows {
    set items [lindex $row 0]
    set widths {}
    foreach item $items { lappend widths [expr {[lindex $item 1] - [lindex $item 0]}] }
    set cursor 0.0
    set origins {}
    foreach item $items width $widths mirror [lreverse $widths] {
        set slot [expr {max($width, $mirror)}]
        lappend origins [expr {$cursor + ($slot - $width) / 2.0 - [lindex $item 0]}]
        set cursor [expr {$cursor + $slot + $slot_gap}]
    }
    set half [on_grid [expr {($cursor - $slot_gap) / 2.0}]]
    lappend row_xs [lmap origin $origins { on_grid [expr {$origin - $half}] }]
    lappend row_halves $half
    set x_max [expr {max($x_max, $half)}]
}

# CHANNELS
# Each channel lies under its row. Tracks run from their pins to their trunks, and VSS shields
# from the outermost VSS trunk on one side to the other.
set y $diode_band
set channels {}
set draws {}
set spans [dict create]
foreach row $rows xs $row_xs half $row_halves {
    lassign $row items tracks span_nets
    set y_tracks {}
    foreach track $tracks {
        set y_track [expr {$y + 0.5 + [llength $y_tracks] * $track_pitch}]
        lappend y_tracks $y_track
        foreach net $track {
            dict lappend spans [expr {[net_side $net] eq "N" ? [mirror_net $net] : $net}] $y_track
        }
    }
    set base [expr {[lindex $y_tracks end] + 0.8}]
    set height 0
    set pins [dict create]
    foreach item $items x $xs {
        lassign $item left right bottom top item_pins draw
        set yo [on_grid [expr {$base + $bottom}]]
        lappend draws [linsert $draw 1 $x $yo]
        foreach pin $item_pins {
            lassign $pin net px py layer
            dict lappend pins $net [list [expr {$x + $px}] [expr {$yo + $py}] $layer]
        }
        set height [expr {max($height, $bottom + $top)}]
    }
    foreach net $span_nets {
        if {[dict exists $pins $net]} { dict lappend pins $net [list -$half {} {}] [list $half {} {}] }
    }
    set present [concat {*}$tracks]
    dict for {net -} $pins {
        if {$net ni $present} { error "row [expr {[llength $channels] + 1}]: $net has no track" }
    }
    lappend channels [list $tracks $y_tracks $pins [lsearch -exact -all $tracks VSS]]
    set y [expr {$base + $height + 0.6}]
}
set y_high [tcl::mathfunc::max {*}[concat {*}[lmap channel $channels {lindex $channel 1}]]]

# TRUNKS
proc trunk_x {column side} {
    global x_max track_pitch
    set offset [expr {$x_max + 1.0 + $column * $track_pitch}]
    return [on_grid [expr {$side eq "L" ? -$offset : $offset}]]
}

set trunks [dict create]
set vss_columns {}
foreach group $trunk_columns column [lsearch -all $trunk_columns *] {
    if {$group eq "VSS"} {
        lappend vss_columns $column
        continue
    }
    set used {}
    foreach net $group {
        set ys [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {$net in $top_ports || [mirror_net $net] in $top_ports} { lappend ys 0.2 0.8 }
        if {$ys eq ""} { error "$net has a trunk but no track" }
        set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        foreach other $used {
            if {[lindex $span 0] < [lindex $other 1] + 1.5 && [lindex $other 0] < [lindex $span 1] + 1.5} {
                error "$group: spans overlap in one trunk column"
            }
        }
        lappend used $span
        dict set trunks $net [list $column $span]
    }
}

# trunk x positions of a net: P on the left, N on the right, shared on both
proc net_trunks {net} {
    global trunks vss_columns
    if {$net eq "VSS"} {
        return [concat {*}[lmap column $vss_columns { list [trunk_x $column L] [trunk_x $column R] }]]
    }
    set key [expr {[net_side $net] eq "N" ? [mirror_net $net] : $net}]
    if {![dict exists $trunks $key]} { return {} }
    set column [lindex [dict get $trunks $key] 0]
    return [lmap side [dict get {P L N R S {L R}} [net_side $net]] { trunk_x $column $side }]
}

# DRAWING
load tabis_int1 -force
units microns
foreach draw $draws { {*}$draw }

foreach channel $channels {
    lassign $channel tracks y_tracks pins vss_tracks
    foreach track $tracks y_track $y_tracks index [lsearch -all $tracks *] {
        foreach net $track {
            set xs [net_trunks $net]
            set net_pins {}
            if {[dict exists $pins $net] && ($net ne "VSS" || $index == [lindex $vss_tracks end])} {
                set net_pins [dict get $pins $net]
            }
            foreach pin $net_pins {
                lassign $pin px py layer
                lappend xs $px
                if {$py eq ""} continue
                if {$layer eq "m1"} { via1_at $px $py }
                if {$layer ne "m3"} { via2_at $px $py }
                rect m3 [expr {$px - 0.2}] [expr {$y_track - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
                via2_at $px $y_track
            }
            foreach xt [net_trunks $net] { via2_at $xt $y_track }
            if {[llength $xs] < 2} { error "$net has a track with no ends" }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y_track - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y_track + 0.2}]
        }
    }
}

# trunks, with the ports labelled at the bottom edge
foreach column $vss_columns {
    foreach side {L R} {
        set xt [trunk_x $column $side]
        rect m3 [expr {$xt - 0.2}] 0 [expr {$xt + 0.2}] [expr {$y_high + 0.2}]
    }
}
set labels [list VSS [trunk_x [lindex $vss_columns end] L]]
dict for {key trunk} $trunks {
    lassign $trunk column span
    foreach net [lsort -unique [list $key [mirror_net $key]]] {
        foreach xt [net_trunks $net] {
            rect m3 [expr {$xt - 0.2}] [expr {[lindex $span 0] - 0.2}] [expr {$xt + 0.2}] [expr {[lindex $span 1] + 0.2}]
        }
        if {$net in $top_ports} { lappend labels $net [lindex [net_trunks $net] 0] }
    }
}
foreach {net xt} $labels {
    box values [on_grid [expr {$xt - 0.2}]] 0 [on_grid [expr {$xt + 0.2}]] 0.4
    label $net c met3
    port make [expr {[lsearch -exact $top_ports $net] + 1}]
}

# ANTENNA DIODES
# The clock and reset trunks feed only gates, so each pin gets a diode under its trunk label.
# The diodes are wider than a trunk pitch, so neighbouring clock columns alternate between two rows.
foreach name $diodes {
    lassign [dict get $devices $name nets] anode pin
    if {$anode ne "VSS"} { error "$name: anode on $anode" }
    set column [lindex [dict get $trunks [expr {[net_side $pin] eq "N" ? [mirror_net $pin] : $pin}]] 0]
    set side [expr {sqrt([dict get $devices $name area])}]
    diode_draw [dict get $labels $pin] [expr {1.7 + ($column / 2 + 1) % 2 * 2.6}] [string range $name 4 end] $side
}

# lower left corner to the origin
select top cell
lassign [box values] left
select area
move e [expr {-$left}]um
select clear
select top cell
puts "tabis_int1: [dict size $devices] devices, [dict size $trunks] trunks, box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
