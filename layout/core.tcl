# core from the kit's device generators, one cell per finger
# rows of fingers in guard rings as in op1: pmos on the left with metal3 tracks,
# nmos on the right with metal5 tracks, metal4 lanes between them, and the
# compensation capacitor and resistor above the nmos column

cd build/layout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# rz with the EXTBlock layer that Magic does not write; the cell is read back
# from the patched gds as it stands
set rz_length 51.4
set raw [magic::gencell_makecell sg13g2::rppd w 1 l $rz_length bar 0 guard 0]
load $raw
gds write ${raw}_raw.gds
exec $python [file join .. .. layout extblock.py] ${raw}_raw.gds ${raw}_block.gds _block
gds readonly true
gds read [file normalize ${raw}_block.gds]
set resistor ${raw}_block

file delete -force core.mag
load core

set cells [dict create]
set tracks {}
set reach [dict create]
set track_pitch 0.7
set lane_pitch 0.8
set finger_gap 0.6
set row_gap 2.0

# nets on the metal4 lanes, left to right: those of the pmos column only, the
# shared ones, those of the nmos column only; "-" is an empty lane
# gp and n1 are kept apart and from out, because any capacitance between them
# bypasses rz and costs phase margin in the replica loop
set ports {UP UPB DN DNB OUT DUMMY GP N1 IBIAS EN BIAS1 BIAS2 VDD VSS}
set lanes {
    UP UPB source_drain replica_source_drain clamp_source comparator_tail
    EN enb en_fast en_late enb_late detect clampb clamp bias_pmos
    VDD - cc_top GP - - - N1 rz_end - - OUT - DUMMY VSS
    cascode_gate sink_reference clamp_sink IBIAS mirror_gate BIAS1 BIAS2
    sink_drain replica_sink_drain sink_mid replica_sink_mid DN DNB
}
set lanes_left 0.0
set lanes_right [expr {$lanes_left + ([llength $lanes] - 1) * $lane_pitch}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc lane_x {net} {
    global lanes lanes_left lane_pitch
    set lane [lsearch -exact $lanes $net]
    if {$lane < 0} {
        error "net $net has no lane"
    }
    return [expr {$lanes_left + $lane * $lane_pitch}]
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
set pa {
    {xup_end_1 4 0.4 VDD VDD VDD}
    {xup_out 4 0.4 OUT UPB source_drain}
    {xup_dummy 4 0.4 DUMMY UP source_drain}
    {xup_replica 4 0.4 N1 enb replica_source_drain}
    {xup_end_2 4 0.4 VDD VDD VDD}
}
# main and replica sources interleaved about the centre, clamp diode outside them
set pb {
    {xsource_end_1 10 2.5 VDD VDD VDD}
    {xclamp_diode_1 10 2.5 GP GP clamp_source}
    {xsource_1 10 2.5 source_drain GP VDD}
    {xsource_replica_1 10 2.5 replica_source_drain GP VDD}
    {xsource_replica_2 10 2.5 replica_source_drain GP VDD}
    {xsource_2 10 2.5 source_drain GP VDD}
    {xclamp_diode_2 10 2.5 GP GP clamp_source}
    {xclamp_diode_3 10 2.5 GP GP clamp_source}
    {xsource_3 10 2.5 source_drain GP VDD}
    {xsource_replica_3 10 2.5 replica_source_drain GP VDD}
    {xsource_replica_4 10 2.5 replica_source_drain GP VDD}
    {xsource_4 10 2.5 source_drain GP VDD}
    {xclamp_diode_4 10 2.5 GP GP clamp_source}
    {xsource_end_2 10 2.5 VDD VDD VDD}
    {xclamp_enable 10 0.4 clamp_source clampb VDD}
}
set pc {
    {xcascode_bias_diode 4 2 bias_pmos bias_pmos VDD}
    {xcascode_bias_source 4 2 cascode_gate bias_pmos VDD}
    {xcomparator_reference 4 1 VSS sink_reference comparator_tail}
    {xclampb_load 4 0.5 clampb bias_pmos VDD}
}
set pd {
    {xcomp_p 8 0.4 cc_top enb GP}
    {xcomp_n1_p 8 0.4 rz_end enb N1}
}
set pe {
    {xcomparator_tail 2 2 comparator_tail bias_pmos VDD}
}
set pf {
    {xen_p 1 0.4 enb EN VDD}
    {xlate_p 1 2 en_late enb VDD}
    {xlateb_p 1 2 enb_late en_late VDD}
    {xbias_pmos_off 1 0.4 bias_pmos en_late VDD}
    {xclampb_off 1 0.4 clampb en_late VDD}
    {xclamp_p 1 0.4 clamp clampb VDD}
    {xcomparator_out 1 1 detect OUT comparator_tail}
    {xpark_p 1 0.4 N1 en_fast OUT}
    {xen_fast_p_1 1 0.4 en_fast enb VDD}
    {xen_fast_p_2 1 0.4 en_fast enb VDD}
    {xclamp_short 1 0.4 clamp_source clamp GP}
    {xgp_off 1 0.4 GP en_late VDD}
}
set y 0
foreach {name instances} [list pa $pa pb $pb pd $pd pf $pf pc $pc pe $pe] {
    set x [expr {$lanes_left - 2.5 - [row_width $instances]}]
    set y [expr {[row $name pmos VDD metal3 $x $y $instances] - $row_gap}]
}

# right column, nmos on vss; its tracks are on metal5, so that they never
# meet those of the left column
set na {
    {xdn_end_1 2 0.45 VSS VSS VSS}
    {xdn_replica 2 0.45 N1 en_fast replica_sink_drain}
    {xdn_dummy 2 0.45 DUMMY DNB sink_drain}
    {xdn_out 2 0.45 OUT DN sink_drain}
    {xdn_end_2 2 0.45 VSS VSS VSS}
}
set nb {
    {xcascode_end_1 10 1 VSS VSS VSS}
    {xcascode_1 10 1 sink_drain cascode_gate sink_mid}
    {xcascode_replica_1 10 1 replica_sink_drain cascode_gate replica_sink_mid}
    {xcascode_replica_2 10 1 replica_sink_drain cascode_gate replica_sink_mid}
    {xcascode_2 10 1 sink_drain cascode_gate sink_mid}
    {xcascode_3 10 1 sink_drain cascode_gate sink_mid}
    {xcascode_replica_3 10 1 replica_sink_drain cascode_gate replica_sink_mid}
    {xcascode_replica_4 10 1 replica_sink_drain cascode_gate replica_sink_mid}
    {xcascode_4 10 1 sink_drain cascode_gate sink_mid}
    {xcascode_end_2 10 1 VSS VSS VSS}
}
# the mirror array is symmetric about its centre: reference, main sink, replica
# sink and clamp sink have their centroids there, bias1 and bias2 face each other
set nc {
    {xmirror_end_1 6 4 VSS VSS VSS}
    {xclamp_sink_1 6 4 clamp_sink mirror_gate VSS}
    {xreference_1 6 4 IBIAS IBIAS VSS}
    {xsink_1 6 4 sink_mid mirror_gate VSS}
    {xsink_replica_1 6 4 replica_sink_mid mirror_gate VSS}
    {xbias1 6 4 BIAS1 mirror_gate VSS}
    {xsink_replica_2 6 4 replica_sink_mid mirror_gate VSS}
    {xsink_2 6 4 sink_mid mirror_gate VSS}
    {xreference_2 6 4 IBIAS IBIAS VSS}
    {xclamp_sink_2 6 4 clamp_sink mirror_gate VSS}
    {xclamp_sink_3 6 4 clamp_sink mirror_gate VSS}
    {xreference_3 6 4 IBIAS IBIAS VSS}
    {xsink_3 6 4 sink_mid mirror_gate VSS}
    {xsink_replica_3 6 4 replica_sink_mid mirror_gate VSS}
    {xbias2 6 4 BIAS2 mirror_gate VSS}
    {xsink_replica_4 6 4 replica_sink_mid mirror_gate VSS}
    {xsink_4 6 4 sink_mid mirror_gate VSS}
    {xreference_4 6 4 IBIAS IBIAS VSS}
    {xclamp_sink_4 6 4 clamp_sink mirror_gate VSS}
    {xmirror_end_2 6 4 VSS VSS VSS}
}
set nd {
    {xcomp_n1_n 4 0.45 rz_end en_fast N1}
    {xclampb_n 4 0.5 clampb detect VSS}
    {xclamp_switch 4 0.45 GP clamp clamp_sink}
}
set ne {
    {xcascode_bias_sink 3 4 bias_pmos mirror_gate VSS}
}
set nf {
    {xreference_cascode 2.5 1 VDD cascode_gate sink_reference}
}
set ng {
    {xreference_sink 1.5 4 sink_reference mirror_gate VSS}
}
set nh {
    {xpark_n 1 0.45 N1 enb OUT}
    {xen_fast_n 1 0.45 en_fast enb VSS}
    {xmirror_pass 1 0.45 IBIAS en_late mirror_gate}
    {xmirror_off 1 0.45 mirror_gate enb_late VSS}
    {xcascode_off 1 0.45 cascode_gate enb_late VSS}
    {xcascode_diode 1 7 cascode_gate cascode_gate VSS}
    {xdetect_load 1 6 detect mirror_gate VSS}
    {xdetect_off 1 0.45 detect enb_late VSS}
    {xdetect_load_switch 1 0.45 detect clampb load_extra}
    {xdetect_load_extra 1 16 load_extra mirror_gate VSS}
}
set ni {
    {xen_n 0.5 0.45 enb EN VSS}
    {xlate_n 0.5 2 en_late enb VSS}
    {xlateb_n 0.5 2 enb_late en_late VSS}
    {xclamp_n 0.5 0.45 clamp clampb VSS}
}
set x [expr {$lanes_right + 2.5}]
set y 0
foreach {name instances} [list na $na nb $nb nd $nd nh $nh nc $nc ne $ne nf $nf ng $ng ni $ni] {
    set y [expr {[row $name nmos VSS metal5 $x $y $instances] - $row_gap}]
}

# rz above the nmos column, its lower end on rz_end; its upper end and the
# bottom plate of cc meet on metal5
set lower_end 1.2
set resistor_x [expr {$lanes_right + 4.0}]
set resistor_y [expr {$lower_end + $rz_length / 2 + 0.24}]
box values [um $resistor_x] [um $resistor_y] [um $resistor_x] [um $resistor_y]
getcell $resistor child 0 0
identify xrz
rect metal2 [expr {[lane_x rz_end] - 0.15}] [expr {$lower_end - 0.15}] [expr {$resistor_x + 0.3}] [expr {$lower_end + 0.15}]
stack metal2 metal4 [lane_x rz_end] $lower_end
dict lappend reach rz_end $lower_end

set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 41 l 41]
set capacitor_x [expr {$resistor_x + 3.0 + 21.1}]
set upper_end [expr {$resistor_y + $rz_length / 2 + 0.24}]
set capacitor_y [expr {$upper_end - 20.24}]
box values [um $capacitor_x] [um $capacitor_y] [um $capacitor_x] [um $capacitor_y]
getcell $capacitor child 0 0
identify xcc
stack metal2 metal5 $resistor_x $upper_end
rect metal5 [expr {$resistor_x - 0.15}] [expr {$upper_end - 0.25}] [expr {$capacitor_x - 20.8}] [expr {$upper_end + 0.25}]

# the top plate on topmetal1, under the capacitor, to the lane of the switch that
# ties it to gp
set gp_y [expr {$lower_end + 2.3}]
set gp_x [lane_x cc_top]
rect metal6 [expr {$gp_x - 0.82}] [expr {$gp_y - 0.82}] [expr {$capacitor_x + 0.82}] [expr {$gp_y + 0.82}]
rect metal6 [expr {$capacitor_x - 0.82}] [expr {$gp_y - 0.82}] [expr {$capacitor_x + 0.82}] [expr {$capacitor_y - 15.0}]
rect metal5 [expr {$gp_x - 0.31}] [expr {$gp_y - 0.31}] [expr {$gp_x + 0.31}] [expr {$gp_y + 0.31}]
rect via5 [expr {$gp_x - 0.31}] [expr {$gp_y - 0.31}] [expr {$gp_x + 0.31}] [expr {$gp_y + 0.31}]
rect via4 [expr {$gp_x - 0.1}] [expr {$gp_y - 0.1}] [expr {$gp_x + 0.1}] [expr {$gp_y + 0.1}]
dict lappend reach cc_top $gp_y

# tracks, each reaching its net's lane; a net on more than one track needs one
set counts [dict create]
foreach track $tracks {
    dict incr counts [lindex $track 0 1]
}
foreach track $tracks {
    lassign $track key y xs layer
    set net [lindex $key 1]
    if {$net in $lanes} {
        lappend xs [lane_x $net]
    } elseif {[dict get $counts $net] > 1} {
        error "net $net is on [dict get $counts $net] tracks but has no lane"
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal4 lanes with a via on each track of their net, ports labelled at the top
foreach net $lanes {
    if {$net eq "-"} continue
    set x [lane_x $net]
    set ys {}
    if {[dict exists $reach $net]} {
        set ys [dict get $reach $net]
    }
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
save core
writeall force {*}[dict values $cells] $capacitor $resistor
quit -noprompt
