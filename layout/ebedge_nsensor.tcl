# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ebedge_nsensor.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
drc off
cellname rename (UNNAMED) ebedge_nsensor
load ebedge_nsensor

# devices: name type w l drain gate source, body from the row kind
set devices [dict create]
proc device {name type w l d g s} {
    dict set ::devices $name [list $type $w $l $d $g $s]
}
proc units {prefix count type w l d g s} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        device $prefix$i $type $w $l $d $g $s
        lappend names $prefix$i
    }
    return $names
}

# spreads groups of unequal count evenly along one line
proc interleave {args} {
    set keyed {}
    foreach names $args {
        set count [llength $names]
        set i 0
        foreach name $names {
            lappend keyed [list [expr {($i + 0.5) / $count}] $name]
            incr i
        }
    }
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

# mirror units
set unit_w 2
set unit_l 2
set bias_units 4
set base_units 16
set cascode_bias_units 2
set load_units 24
set clamp_bias_units 4
set mirror_dummy [list pfet_01v8 $unit_w $unit_l VDD VDD VDD]
set bias [units pb $bias_units pfet_01v8 $unit_w $unit_l IBIAS IBIAS VDD]
set base [units base $base_units pfet_01v8 $unit_w $unit_l vg IBIAS VDD]
set cascode_bias [units vcs $cascode_bias_units pfet_01v8 $unit_w $unit_l vc IBIAS VDD]
set load [units ld $load_units pfet_01v8 $unit_w $unit_l pl IBIAS VDD]
set clamp_bias [units cls $clamp_bias_units pfet_01v8 $unit_w $unit_l vcl IBIAS VDD]

# current DAC, common centroid about the array centre
# digits give the bit of each unit, d a dummy; each row is split by a column of bias units
set dac_map {
    {4 3 4 2 1 4 3 4}
    {3 4 4 0 4 2 4 3}
    {3 4 2 4 d 4 4 3}
    {4 3 4 1 2 4 3 4}
}
set switch_w {0.42 0.42 0.84 1.68 3.36}
set switch_l 0.15
set dac_rows {}
set used [dict create]
set row_index 0
foreach map_row $dac_map {
    set half [expr {[llength $map_row] / 2}]
    set row {}
    set column 0
    foreach bit $map_row {
        if {$column == $half} { lappend row [lindex $bias $row_index] }
        if {$bit eq "d"} {
            set name dacd$row_index
            dict set devices $name $mirror_dummy
        } else {
            set k [expr {[dict exists $used $bit] ? [dict get $used $bit] : 0}]
            dict set used $bit [expr {$k + 1}]
            set name dac${bit}_$k
            device $name pfet_01v8 $unit_w $unit_l dac$bit IBIAS VDD
        }
        lappend row $name
        incr column
    }
    lappend dac_rows $row
    incr row_index
}
set switches {}
for {set bit 0} {$bit < 5} {incr bit} {
    device sw$bit nfet_01v8_lvt [lindex $switch_w $bit] $switch_l dac$bit D$bit vg
    lappend switches sw$bit
}

# replica, comparator and return, one line each
set core_w 4
set core_l 0.15
set replica_upper 2
set replica_lower 4
set comparator_lines 3
set return_lines 6
set core_dummies 2
set core [interleave \
    [units rep $replica_upper nfet_01v8 $core_w $core_l vg vg rb] \
    [units rbr $replica_lower nfet_01v8 $core_w $core_l rb vg VSS] \
    [units cg $comparator_lines nfet_01v8 $core_w $core_l s vg BULK] \
    [units ret $return_lines nfet_01v8 $core_w $core_l BULK vg VSS]]
for {set i 0} {$i < $core_dummies} {incr i} {
    dict set devices cdum$i [list nfet_01v8 $core_w $core_l VSS VSS VSS]
}
set core [concat cdum0 $core cdum1]
device dcap nfet_01v8 8 8 VSS vg VSS

# sink
device sink nfet_01v8_lvt 1 0.15 BULK BULK VSS

# cascode and its bias
device cas nfet_01v8 2 0.15 x vc s
device vct nfet_01v8 8 0.5 vc vc vcm
device vcb nfet_01v8_lvt 8 0.5 vcm vcm VSS

# decision node load and clamp
set clamp_lines 4
device pc pfet_01v8 2 0.25 x VSS pl
device mb nfet_01v8_lvt 1 0.15 vcl vcl va
device ma nfet_01v8_lvt 4 0.5 va va VSS
set clamp [units cl $clamp_lines nfet_01v8_lvt 1 0.15 VDD vcl x]

# trip stage
device m2 nfet_01v8_lvt 0.84 0.15 y x VSS
device i2p pfet_01v8 0.42 1 y x VDD

# clear-pulse former
set delay_w 0.42
set delay_l 0.5
set delay_stages 3
set delay_n {}
set delay_p {}
set input CLR
for {set i 0} {$i < $delay_stages} {incr i} {
    device dln$i nfet_01v8 $delay_w $delay_l dl$i $input VSS
    device dlp$i pfet_01v8 $delay_w $delay_l dl$i $input VDD
    lappend delay_n dln$i
    lappend delay_p dlp$i
    set input dl$i
}
device rn1 nfet_01v8 0.42 0.15 rst_b CLR rn
device rn2 nfet_01v8 0.42 0.15 rn $input VSS
device rp1 pfet_01v8 0.42 0.15 rst_b CLR VDD
device rp2 pfet_01v8 0.42 0.15 rst_b $input VDD

# set-dominant latch
device fn1 nfet_01v8 0.42 0.15 f y fn
device fn2 nfet_01v8 0.42 0.15 fn h VSS
device fp1 pfet_01v8 0.42 0.15 f y VDD
device fp2 pfet_01v8 0.42 0.15 f h VDD
device hn1 nfet_01v8 0.42 0.15 h f hn
device hn2 nfet_01v8 0.42 0.15 hn rst_b VSS
device hp1 pfet_01v8 0.42 0.15 h f VDD
device hp2 pfet_01v8 0.42 0.15 h rst_b VDD

# flag driver
device bn1 nfet_01v8 0.42 0.15 fb f VSS
device bp1 pfet_01v8 0.84 0.15 fb f VDD
device bn2 nfet_01v8 0.84 0.15 FLAG fb VSS
device bp2 pfet_01v8 1.68 0.15 FLAG fb VDD

# floorplan, bottom row first; every row is tapped at both ends
set mirror_columns [llength [lindex $dac_rows 0]]
set mirror [concat $base $cascode_bias $load $clamp_bias]
set mirror_rows {}
while {[llength $mirror] > 0} {
    lappend mirror_rows [lrange $mirror 0 [expr {$mirror_columns - 1}]]
    set mirror [lrange $mirror $mirror_columns end]
}
set fill [expr {$mirror_columns - [llength [lindex $mirror_rows end]]}]
for {set i 0} {$i < $fill} {incr i} {
    dict set devices mfill$i $mirror_dummy
    lset mirror_rows end [concat [lindex $mirror_rows end] mfill$i]
}
set rows [list \
    [list n [list dcap vct vcb ma]] \
    [list n [concat sink $core]] \
    [list n [concat $switches mb]] \
    [list n [concat bn2 bn1 fn1 fn2 hn1 hn2 rn1 rn2 $delay_n]] \
    [list n [concat cas $clamp m2]] \
    [list p [concat pc i2p bp2 bp1 fp1 fp2 hp1 hp2 rp1 rp2 $delay_p]]]

# nets that take the spines nearest the rows, decision node first
set critical {x y s BULK f h fb rst_b}
set split [expr {[llength $mirror_rows] / 2}]
foreach row [lrange $mirror_rows 0 [expr {$split - 1}]] {
    lappend rows [list p [concat mdl$row_index $row mdr$row_index]]
    dict set devices mdl$row_index $mirror_dummy
    dict set devices mdr$row_index $mirror_dummy
    incr row_index
}
foreach row $dac_rows {
    lappend rows [list p [concat mdl$row_index $row mdr$row_index]]
    dict set devices mdl$row_index $mirror_dummy
    dict set devices mdr$row_index $mirror_dummy
    incr row_index
}
foreach row [lrange $mirror_rows $split end] {
    lappend rows [list p [concat mdl$row_index $row mdr$row_index]]
    dict set devices mdl$row_index $mirror_dummy
    dict set devices mdr$row_index $mirror_dummy
    incr row_index
}

# grid and rules in um
set track_pitch 0.46
set spine_pitch 0.5
set device_gap 0.4
set flavour_gap 1.0
set tap_gap 0.6
set tap_w 0.5
set tap_reach 13.0
set via 0.26
set ports {BULK IBIAS D0 D1 D2 D3 D4 CLR FLAG VDD VSS}

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
# wires are minimum width and widen to pads at their vias
proc via1 {x y {track 1}} {
    set h [expr {$::via / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$track} {
        rect m1 [expr {$x - $h - 0.03}] [expr {$y - $h}] [expr {$x + $h + 0.03}] [expr {$y + $h}]
    }
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
}

# generator geometry: strips at l/2 + 0.145, gate pads above and below the channel
proc geometry {name} {
    lassign [dict get $::devices $name] type w l
    set pad [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [list [expr {$l + 0.58}] [expr {$l / 2.0 + 0.145}] [expr {$w / 2.0 + $pad}] [expr {$w / 2.0}]]
}
proc flavour {name} {
    if {[string match tap* $name]} { return tap }
    return [lindex [dict get $::devices $name] 0]
}

# terminals: {net x y side}, side down for strips and long gates
proc terminals {name cx cy} {
    if {[string match tap* $name]} {
        lassign [dict get $::taps $name] net half
        return [list [list $net $cx [expr {$cy - $half + 0.16}] down]]
    }
    lassign [dict get $::devices $name] type w l d g s
    lassign [geometry $name] width strip pad half
    set foot [expr {$cy - $half + 0.16}]
    set list [list [list $d [expr {$cx - $strip}] $foot down] [list $s [expr {$cx + $strip}] $foot down]]
    if {$l >= 0.8} {
        lappend list [list $g $cx [expr {$cy - $pad}] down]
    } else {
        lappend list [list $g $cx [expr {$cy + $pad}] up]
    }
    return $list
}

# row placement in x
set taps [dict create]
set row_data {}
set x_right 0
set tap_count 0
foreach row $rows {
    lassign $row kind names
    set half 0.5
    set reach 0
    foreach name $names {
        lassign [geometry $name] width strip pad h
        set half [expr {max($half, $h)}]
        set reach [expr {max($reach, $pad + 0.13)}]
    }
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set length 0
    foreach name $names {
        set length [expr {$length + [lindex [geometry $name] 0] + $device_gap}]
    }
    set segments [expr {int(ceil($length / $tap_reach))}]
    set run 0
    set split 1
    set tapped {}
    foreach name $names {
        set width [expr {[lindex [geometry $name] 0] + $device_gap}]
        if {$run + $width / 2 > $split * $length / $segments} {
            lappend tapped tap$tap_count
            dict set taps tap$tap_count [list $supply $half]
            incr tap_count
            incr split
        }
        lappend tapped $name
        set run [expr {$run + $width}]
    }
    set left tap$tap_count
    set right tap[incr tap_count]
    incr tap_count
    dict set taps $left [list $supply $half]
    dict set taps $right [list $supply $half]
    set x 0
    set previous tap
    set items {}
    foreach name [concat $left $tapped $right] {
        if {[string match tap* $name]} {
            set width $tap_w
        } else {
            set width [lindex [geometry $name] 0]
        }
        if {$previous ne "tap" && [flavour $name] ne "tap"} {
            set gap [expr {[flavour $name] eq $previous ? $device_gap : $flavour_gap}]
        } elseif {$x == 0} {
            set gap 0
        } else {
            set gap $tap_gap
        }
        set x [expr {$x + $gap}]
        lappend items [list $name [expr {$x + $width / 2}]]
        set x [expr {$x + $width}]
        set previous [flavour $name]
    }
    set x_right [expr {max($x_right, $x)}]
    lappend row_data [list $kind $items $half $reach]
}
set x_middle [expr {$x_right / 2}]

# row placement in y; the channel under row k holds the top tracks of row k - 1, the nets
# that both rows share, then the bottom tracks of row k
set row_nets {}
set row_stubs {}
foreach row $row_data {
    lassign $row kind items half reach
    set below {}
    set above {}
    set below_x {}
    set above_x {}
    foreach item $items {
        lassign $item name cx
        foreach terminal [terminals $name $cx 0] {
            lassign $terminal net tx ty side
            if {$side eq "down"} {
                if {$net ni $below} { lappend below $net }
                dict lappend below_x $net $tx
            } else {
                if {$net ni $above} { lappend above $net }
                dict lappend above_x $net $tx
            }
        }
    }
    set below [concat [lmap net $below {expr {$net in $::critical ? [continue] : $net}}] \
        [lmap net $below {expr {$net in $::critical ? $net : [continue]}}]]
    set above [concat [lmap net $above {expr {$net in $::critical ? $net : [continue]}}] \
        [lmap net $above {expr {$net in $::critical ? [continue] : $net}}]]
    lappend row_nets [list $below $above]
    lappend row_stubs [list $below_x $above_x]
}
set y 0
set channels {}
set row_y {}
set count [llength $row_data]
for {set k 0} {$k <= $count} {incr k} {
    set lower [expr {$k > 0 ? [lindex $row_nets $k-1 1] : {}}]
    set upper [expr {$k < $count ? [lindex $row_nets $k 0] : {}}]
    set shared {}
    set from_below {}
    set from_above {}
    foreach net $lower {
        if {$net ni $upper} { continue }
        set rising [concat $from_below [dict get [lindex $row_stubs $k-1 1] $net]]
        set falling [concat $from_above [dict get [lindex $row_stubs $k 0] $net]]
        set clear 1
        foreach a $rising {
            foreach b $falling {
                if {abs($a - $b) < 0.42} { set clear 0 }
            }
        }
        if {$clear} {
            lappend shared $net
            set from_below $rising
            set from_above $falling
        }
    }
    set start $y
    set from_lower {}
    set from_upper {}
    foreach net $lower {
        if {$net ni $shared} {
            dict set from_lower $net [expr {$y + 0.13}]
            set y [expr {$y + $track_pitch}]
        }
    }
    foreach net $shared {
        dict set from_lower $net [expr {$y + 0.13}]
        dict set from_upper $net [expr {$y + 0.13}]
        set y [expr {$y + $track_pitch}]
    }
    foreach net $upper {
        if {$net ni $shared} {
            dict set from_upper $net [expr {$y + 0.13}]
            set y [expr {$y + $track_pitch}]
        }
    }
    lappend channels [list $from_lower $from_upper]
    if {$k > 0 && $k < $count && [lindex $row_data $k-1 0] ne [lindex $row_data $k 0]} {
        set well_edge [grid [expr {($start + $y - 0.2) / 2}]]
    }
    if {$k < $count} {
        lassign [lindex $row_data $k] kind items half reach
        set cy [expr {$y - 0.2 + 0.3 + max($half, $reach)}]
        set y [expr {$cy + max($half, $reach) + 0.3}]
        lappend row_y $cy
    }
}
set y_top [expr {$y - 0.2}]

# devices, taps and stubs
set wire {}
foreach row $row_data cy $row_y below [lrange $channels 0 end-1] above [lrange $channels 1 end] {
    lassign $row kind items half reach
    set bottom_y [lindex $below 1]
    set top_y [lindex $above 0]
    foreach item $items {
        lassign $item name cx
        if {[string match tap* $name]} {
            set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
            set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
            set h [expr {$tap_w / 2}]
            rect $diff [expr {$cx - $h}] [expr {$cy - $half}] [expr {$cx + $h}] [expr {$cy + $half}]
            rect li [expr {$cx - 0.085}] [expr {$cy - $half + 0.04}] [expr {$cx + 0.085}] [expr {$cy + $half - 0.04}]
            rect $contact [expr {$cx - 0.085}] [expr {$cy - $half + 0.12}] [expr {$cx + 0.085}] [expr {$cy + $half - 0.12}]
            rect mcon [expr {$cx - 0.085}] [expr {$cy - $half + 0.12}] [expr {$cx + 0.085}] [expr {$cy + $half - 0.12}]
            rect m1 [expr {$cx - 0.145}] [expr {$cy - $half}] [expr {$cx + 0.145}] [expr {$cy + $half}]
        } else {
            lassign [dict get $devices $name] type w l
            box [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
            magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0
            select cell $name
            lassign [box values] x1 y1 x2 y2
            move w [grid [expr {($x2 - $x1) * 0.0025}]]um
            move s [grid [expr {($y2 - $y1) * 0.0025}]]um
            select clear
            set pad [lindex [geometry $name] 2]
            foreach py [list [expr {$cy - $pad}] [expr {$cy + $pad}]] {
                rect m1 [expr {$cx - 0.19}] [expr {$py - 0.13}] [expr {$cx + 0.19}] [expr {$py + 0.13}]
            }
        }
        foreach terminal [terminals $name $cx $cy] {
            lassign $terminal net tx ty side
            if {$side eq "down"} {
                set yt [dict get $bottom_y $net]
            } else {
                set yt [dict get $top_y $net]
            }
            if {![string match tap* $name] && abs(abs($ty - $cy) - [lindex [geometry $name] 2]) > 0.001} {
                rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.24}]
            }
            via1 $tx $ty 0
            via1 $tx $yt
            rect m2 [expr {$tx - 0.07}] [expr {min($ty, $yt)}] [expr {$tx + 0.07}] [expr {max($ty, $yt)}]
            dict lappend wire $net [list $yt $tx]
        }
    }
}

# spines in the side channels for nets on more than one track, and for ports
set spine_left 0
set spine_right 0
set spines [dict create]
set order $critical
foreach net [lsort [dict keys $wire]] { if {$net ni $order} { lappend order $net } }
foreach net $order {
    set levels [lsort -unique -real [lmap point [dict get $wire $net] {lindex $point 0}]]
    if {[llength $levels] < 2 && $net ni $ports} { continue }
    set sum 0
    foreach point [dict get $wire $net] { set sum [expr {$sum + [lindex $point 1]}] }
    if {$sum / [llength [dict get $wire $net]] < $x_middle} {
        dict set spines $net [expr {-0.8 - $spine_left * $spine_pitch}]
        incr spine_left
    } else {
        dict set spines $net [expr {$x_right + 0.8 + $spine_right * $spine_pitch}]
        incr spine_right
    }
}

# tracks, one per net and level
foreach net [dict keys $wire] {
    set levels [dict create]
    foreach point [dict get $wire $net] {
        lassign $point yt tx
        dict lappend levels $yt $tx
    }
    foreach yt [dict keys $levels] {
        set xs [dict get $levels $yt]
        if {[dict exists $spines $net]} {
            set xs [concat $xs [dict get $spines $net]]
            via1 [dict get $spines $net] $yt
        }
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.5} { rect m1 $a [expr {$yt - 0.13}] $b [expr {$yt + 0.13}] }
        }
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        rect m1 [expr {$x1 - 0.16}] [expr {$yt - 0.07}] [expr {$x2 + 0.16}] [expr {$yt + 0.07}]
    }
    if {[dict exists $spines $net]} {
        set ys [dict keys $levels]
        set sx [dict get $spines $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        rect m2 [expr {$sx - 0.07}] $y1 [expr {$sx + 0.07}] $y2
        if {$net in $ports} {
            box [grid [expr {$sx - 0.13}]]um [grid [expr {$y2 - 0.3}]]um [grid [expr {$sx + 0.13}]]um [grid $y2]um
            label $net c m2
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# wells: p-well for the n rows, n-well above, deep n-well under all with its tied ring
set x_low [expr {-0.8 - $spine_left * $spine_pitch - 0.5}]
set x_high [expr {$x_right + 0.8 + $spine_right * $spine_pitch + 0.5}]
set margin 1.2
set ring 2.2
set inset 1.7
set dx1 [expr {$x_low - $margin - $inset}]
set dy1 [expr {-0.5 - $margin - $inset}]
set dx2 [expr {$x_high + $margin + $inset}]
set dy2 [expr {$y_top + 0.5 + $margin + $inset}]
rect dnwell $dx1 $dy1 $dx2 $dy2
rect pwell [expr {$dx1 + $inset}] [expr {$dy1 + $inset}] [expr {$dx2 - $inset}] $well_edge
rect nwell [expr {$dx1 + $inset}] $well_edge [expr {$dx2 - $inset}] [expr {$dy2 - $inset}]
set outer [expr {$ring - $inset}]
foreach {x1 y1 x2 y2} [list \
    [expr {$dx1 - $outer}] [expr {$dy1 - $outer}] [expr {$dx2 + $outer}] [expr {$dy1 + $inset}] \
    [expr {$dx1 - $outer}] [expr {$dy2 - $inset}] [expr {$dx2 + $outer}] [expr {$dy2 + $outer}] \
    [expr {$dx1 - $outer}] [expr {$dy1 - $outer}] [expr {$dx1 + $inset}] [expr {$dy2 + $outer}] \
    [expr {$dx2 - $inset}] [expr {$dy1 - $outer}] [expr {$dx2 + $outer}] [expr {$dy2 + $outer}]] {
    rect nwell $x1 $y1 $x2 $y2
}
set tx1 [expr {$dx1 + 0.6}]
set ty1 [expr {$dy1 + 0.6}]
set tx2 [expr {$dx2 - 0.6}]
set ty2 [expr {$dy2 - 0.6}]
set strip 0.5
foreach {x1 y1 x2 y2} [list $tx1 $ty1 $tx2 [expr {$ty1 + $strip}] $tx1 [expr {$ty2 - $strip}] $tx2 $ty2] {
    rect nsd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect nsc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
foreach {x1 x2} [list $tx1 [expr {$tx1 + $strip}] [expr {$tx2 - $strip}] $tx2] {
    set y1 [expr {$ty1 + $strip}]
    set y2 [expr {$ty2 - $strip}]
    rect nsd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.22}] [expr {$x2 - 0.085}] [expr {$y2 - 0.22}]
    rect nsc [expr {$x1 + 0.165}] [expr {$y1 + 0.3}] [expr {$x2 - 0.165}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.3}] [expr {$x2 - 0.165}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 - 0.1}] [expr {$x2 - 0.1}] [expr {$y2 + 0.1}]
}
via1 [dict get $spines VDD] [expr {$ty2 - 0.25}]
rect m2 [expr {[dict get $spines VDD] - 0.13}] [expr {$y_top}] [expr {[dict get $spines VDD] + 0.13}] [expr {$ty2 - 0.09}]

select top cell
gds write ebedge_nsensor.gds

# a layout with errors must stop the build
drc on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "drc errors: $count"
if {$count > 0} {
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
    }
    file delete ebedge_nsensor.gds
    exit 1
}
quit -noprompt
