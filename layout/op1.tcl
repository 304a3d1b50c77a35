# op1 from the kit's device generators, one cell per finger
# each row of fingers has its own guard ring, with tracks for drains and sources
# above it and for gates below it; the tracks of a net meet on a metal4 lane

cd build/layout
file delete -force op1.mag
load op1

set cells [dict create]
set tracks {}
set track_pitch 0.7
set lane_pitch 0.8
set finger_gap 0.6
set row_gap 2.0

# nets on the metal4 lanes, left to right; ports first, in port order
set ports {INP INN OUT BIAS VDD VSS}
set lanes [concat $ports {vbn vbnc vbpc tailp foldtopl foldtopr foldbotl foldbotr mirror}]
set lanes_left 0.0
set lanes_right [expr {$lanes_left + ([llength $lanes] - 1) * $lane_pitch}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias from metal layer "from" up to layer "to"; the pads are 0.3 um by 0.5 um
# to meet the minimum metal area where no wire continues them
proc stack {from to x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set level [lsearch $metals $from]} {$level < [lsearch $metals $to]} {incr level} {
        foreach layer [lrange $metals $level [expr {$level + 1}]] {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        rect [lindex $cuts $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc device {type w l} {
    global cells
    set key "$type $w $l"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::sg13_hv_$type \
            w $w l $l nf 1 guard 0 topc 0 botc 1]
    }
    return [dict get $cells $key]
}

# a metal2 drop from (x, y) to the net's track in the channel
proc tap {net channel x y} {
    global tracks
    set index [lsearch -exact -index 0 $tracks "$channel $net"]
    lassign [lindex $tracks $index] key track_y xs layer
    if {$track_y > $y} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track_y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$track_y - 0.15}] [expr {$x + 0.1}] $y
    }
    stack metal2 $layer $x $track_y
    lset tracks $index 2 [concat [lindex $tracks $index 2] $x]
}

proc row_width {instances} {
    set width [expr {2.3 - $::finger_gap}]
    foreach instance $instances {
        set width [expr {$width + [lindex $instance 2] + 0.68 + $::finger_gap}]
    }
    return $width
}

# one row of {name w l drain gate source} from left edge x, below top, with
# its tracks on layer; returns the bottom edge
# the fingers of a row must have one w: a shorter one leaves a gap under the
# ring that the thick oxide does not close, which fails TGO.f
proc row {name type well layer x top instances} {
    global tracks track_pitch finger_gap

    set drains_sources [list $well]
    set gates {}
    set widest 0
    foreach instance $instances {
        lassign $instance device w l drain gate source
        foreach net [list $drain $source] {
            if {$net ni $drains_sources} {lappend drains_sources $net}
        }
        if {$gate ni $gates} {lappend gates $gate}
        set widest [expr {max($widest, $w)}]
    }

    # tracks above the ring, then the fingers, then the gate tracks below
    set y [expr {$top - 0.4}]
    foreach net $drains_sources {
        lappend tracks [list "$name.ds $net" $y {} $layer]
        set y [expr {$y - $track_pitch}]
    }
    set ring_top [expr {$y + $track_pitch - 0.8}]
    set base [expr {$ring_top - 1.4 - $widest}]
    set ring_bottom [expr {$base - 1.2}]
    set y [expr {$ring_bottom - 0.8}]
    foreach net $gates {
        lappend tracks [list "$name.g $net" $y {} $layer]
        set y [expr {$y - $track_pitch}]
    }

    # gate contacts of all fingers on one line at base
    set ring_left $x
    set x [expr {$x + 1.15}]
    foreach instance $instances {
        lassign $instance device w l drain gate source
        set half [expr {$l / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        set cell [device $type $w $l]
        set y0 [expr {$base - 0.095 + $w / 2.0 + 0.22}]
        box values [um $x] [um $y0] [um $x] [um $y0]
        getcell $cell child 0 0
        identify $device
        set stripe [expr {($l + 0.38) / 2.0}]
        set stripe_top [expr {$base + $w - 0.1}]
        tap $drain $name.ds [expr {$x - $stripe}] $stripe_top
        tap $source $name.ds [expr {$x + $stripe}] $stripe_top
        tap $gate $name.g $x $base
        set x [expr {$x + $half + $finger_gap}]
    }
    set ring_right [expr {$x - $finger_gap + 1.15}]

    # ring on the well's own net, tied at its upper left corner
    box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
    if {$type eq "pmos"} {
        sg13g2::hvnwell_draw
    } else {
        sg13g2::hvsubconn_guard_draw
    }
    set corner [expr {$ring_left + 0.6}]
    stack metal1 metal2 $corner $ring_top
    tap $well $name.ds $corner $ring_top

    return [expr {$y + $track_pitch - 0.4}]
}

# left column, pmos on vdd, right-aligned to the lanes
# the matched rows end in a dummy finger on each side, tied to the row's well
set pa {
    {xfold_end_1 10 2 VDD VDD VDD}
    {xbias_1 10 2 BIAS BIAS VDD}
    {xtopl_1 10 2 foldtopl BIAS VDD}
    {xtopr_1 10 2 foldtopr BIAS VDD}
    {xtopr_2 10 2 foldtopr BIAS VDD}
    {xtopl_2 10 2 foldtopl BIAS VDD}
    {xbias_2 10 2 BIAS BIAS VDD}
    {xfold_end_2 10 2 VDD VDD VDD}
}
set pb {
    {xrefsrc 4 2 vbn BIAS VDD}
    {xtailp_1 4 2 tailp BIAS VDD}
    {xtailp_2 4 2 tailp BIAS VDD}
    {xtailp_3 4 2 tailp BIAS VDD}
    {xtailp_4 4 2 tailp BIAS VDD}
    {xtailp_5 4 2 tailp BIAS VDD}
    {xtailp_6 4 2 tailp BIAS VDD}
    {xncsrc 4 2 vbnc BIAS VDD}
}
set pc {
    {xcasp_end_1 10 1 VDD VDD VDD}
    {xcasptl_1 10 1 mirror vbpc foldtopl}
    {xcasptr_1 10 1 OUT vbpc foldtopr}
    {xcasptr_2 10 1 OUT vbpc foldtopr}
    {xcasptl_2 10 1 mirror vbpc foldtopl}
    {xcasp_end_2 10 1 VDD VDD VDD}
}
set pd {
    {xpcdiode 1 4 vbpc vbpc VDD}
}
set y 0
foreach {name instances} [list pa $pa pb $pb pc $pc pd $pd] {
    set x [expr {$lanes_left - 2.5 - [row_width $instances]}]
    set y [expr {[row $name pmos VDD metal3 $x $y $instances] - $row_gap}]
}

# right column: pmos input pair in its own well on the tail, then nmos; its
# tracks are on metal5, so that they never meet those of the left column
# the input pair's dummies sit on tailp, because a source or drain at vdd in that
# well would forward-bias its junction
set x [expr {$lanes_right + 2.5}]
set y 0
set y [expr {[row pe pmos tailp metal5 $x $y {
    {xinp_end_1 6 0.6 tailp tailp tailp}
    {xinpl_1 6 0.6 foldbotl INP tailp}
    {xinpr_1 6 0.6 foldbotr INN tailp}
    {xinpr_2 6 0.6 foldbotr INN tailp}
    {xinpl_2 6 0.6 foldbotl INP tailp}
    {xinpl_3 6 0.6 foldbotl INP tailp}
    {xinpr_3 6 0.6 foldbotr INN tailp}
    {xinpr_4 6 0.6 foldbotr INN tailp}
    {xinpl_4 6 0.6 foldbotl INP tailp}
    {xinp_end_2 6 0.6 tailp tailp tailp}
}] - $row_gap}]
set y [expr {[row na nmos VSS metal5 $x $y {
    {xinn_end_1 6 2 VSS VSS VSS}
    {xtailn_1 6 2 tailn vbn VSS}
    {xinnl_1 6 0.6 foldtopl INP tailn}
    {xinnr_1 6 0.6 foldtopr INN tailn}
    {xinnr_2 6 0.6 foldtopr INN tailn}
    {xinnl_2 6 0.6 foldtopl INP tailn}
    {xtailn_2 6 2 tailn vbn VSS}
    {xinn_end_2 6 2 VSS VSS VSS}
}] - $row_gap}]
set y [expr {[row nb nmos VSS metal5 $x $y {
    {xsink_end 5 2 VSS VSS VSS}
    {xsinkl_1 5 2 foldbotl mirror VSS}
    {xsinkr_1 5 2 foldbotr mirror VSS}
    {xsinkr_2 5 2 foldbotr mirror VSS}
    {xsinkl_2 5 2 foldbotl mirror VSS}
    {xcasnl_1 5 1 mirror vbnc foldbotl}
    {xcasnr_1 5 1 OUT vbnc foldbotr}
    {xcasnr_2 5 1 OUT vbnc foldbotr}
    {xcasnl_2 5 1 mirror vbnc foldbotl}
    {xcasn_end 5 1 VSS VSS VSS}
}] - $row_gap}]
row nc nmos VSS metal5 $x $y {
    {xrefn_1 1 2 vbn vbn VSS}
    {xpcsrc_1 1 2 vbpc vbn VSS}
    {xpcsrc_2 1 2 vbpc vbn VSS}
    {xrefn_2 1 2 vbn vbn VSS}
    {xncdiode 1 8 vbnc vbnc VSS}
}

# tracks, each reaching its net's lane
foreach track $tracks {
    lassign $track key y xs layer
    set lane [lsearch $lanes [lindex $key 1]]
    if {$lane >= 0} {
        lappend xs [expr {$lanes_left + $lane * $lane_pitch}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal4 lanes with a via on each track of their net, ports labelled at the top
foreach net $lanes {
    set x [expr {$lanes_left + [lsearch $lanes $net] * $lane_pitch}]
    set ys {}
    foreach track $tracks {
        lassign $track key y xs layer
        if {[lindex $key 1] ne $net} continue
        lappend ys $y
        if {$layer eq "metal3"} {
            stack metal3 metal4 $x $y
        } else {
            stack metal4 metal5 $x $y
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    set port [lsearch $ports $net]
    if {$port >= 0} {
        box values [um [expr {$x - 0.15}]] [um [expr {$y2 - 0.3}]] [um [expr {$x + 0.15}]] [um $y2]
        label $net c metal4
        select area label
        port make [expr {$port + 1}]
    }
}

select top cell
save op1
writeall force {*}[dict values $cells]
quit -noprompt
