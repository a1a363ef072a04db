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

# decision path and latch in two facing rows, n below with strips up and p above with strips
# down, so that all their nets meet in the one channel between the rows. Each n gate is joined
# in poly to the p gate above it, and the rows share columns so that the two gates line up
set decision {
    {tap tap} {dln0 dlp0} {dln1 dlp1} {dln2 dlp2} {rn2 rp2} {rn1 rp1} {hn2 hp2} {bn2 bp2}
    {tap tap} {bn1 bp1} {hn1 hp1} {fn2 fp2} {fn1 fp1} {m2 i2p} {cl0 -} {cl1 -} {cl2 -} {cl3 -}
    {cas pc} {tap tap}
}
set partner [dict create]
foreach column $decision {
    lassign $column n p
    if {$n in {tap -} || $p in {tap -}} { continue }
    if {[lindex [dict get $devices $n] 4] eq [lindex [dict get $devices $p] 4]} { dict set partner $n $p }
}
set partners [dict values $partner]
set strips_up [concat [lmap column $decision {lindex $column 0}] sink $core]
# the decision node and the bulk node rise from their strips in metal1 to the first track, so
# those devices are drawn without a top gate contact, except the sink, whose top contact is
# tied to its drain
set risers [concat cl0 cl1 cl2 cl3 cas sink $core]
set riser_nets {x BULK}
set topless [concat cl0 cl1 cl2 cl3 cas $core $partners]
set bottomless [dict keys $partner]
set diodes {sink}
# m2 sits 20 nm right of i2p to keep the two vias of y apart
set shifted [dict create m2 0.02]
set rows [list \
    [list n [list dcap vct vcb ma]] \
    [list n [concat $switches mb]] \
    [list n [concat sink $core] [lmap column $decision {lindex $column 0}] top] \
    [list p {} [lmap column $decision {lindex $column 1}] bottom]]

# nets that take the spines nearest the rows, decision node first
set critical {x y s BULK f h fb rst_b}
# bias nets whose spines go right, clear of the decision rows
set spine_right_nets {vg}
# comparator drain and bulk node keep the tracks beside them empty
set guarded {s BULK}
# track order in the channel of the decision rows, from the n row up
set decision_order {x BULK s VSS vg rb y fn hn rn CLR VDD f h fb FLAG rst_b dl2 dl1 dl0 pl}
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
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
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
# small devices of the decision rows sit against the channel between them
proc offset {name half reach align} {
    if {$align eq "" || [string match tap* $name]} { return 0 }
    lassign [geometry $name] width strip pad h
    set slack [expr {max($half, $reach) - max($h, $pad + 0.13)}]
    return [expr {$align eq "top" ? $slack : -$slack}]
}

# terminals: {net x y side kind}. Strips face one side and short gates the other, long gates
# share the strips' side, and a gate joined in poly takes a contact on its track
proc terminals {name cx cy} {
    if {[string match tap* $name]} {
        lassign [dict get $::taps $name] net half
        return [list [list $net $cx [expr {$cy - $half + 0.16}] down tap]]
    }
    lassign [dict get $::devices $name] type w l d g s
    if {[dict exists $::shifted $name]} { set cx [expr {$cx + [dict get $::shifted $name]}] }
    lassign [geometry $name] width strip pad half
    if {$name in $::strips_up} {
        set sign 1
        set sides {up down}
    } else {
        set sign -1
        set sides {down up}
    }
    set foot [expr {$cy + $sign * ($half - 0.16)}]
    set list {}
    foreach net [list $d $s] side {-1 1} {
        set kind [expr {$name in $::risers && $net in $::riser_nets ? "riser" : "strip"}]
        lappend list [list $net [expr {$cx + $side * $strip}] $foot [lindex $sides 0] $kind]
    }
    if {$name in $::partners || $name in $::diodes} {
        return $list
    }
    if {[dict exists $::partner $name]} {
        lappend list [list $g $cx [expr {$cy + $pad}] up poly]
    } elseif {$l >= 0.8} {
        lappend list [list $g $cx [expr {$cy + $sign * $pad}] [lindex $sides 0] gate]
    } else {
        lappend list [list $g $cx [expr {$cy - $sign * $pad}] [lindex $sides 1] gate]
    }
    return $list
}

# shared columns of the decision rows
set column_x {}
set x $tap_w
set previous tap
foreach column $decision {
    set width 0
    foreach name $column {
        if {$name eq "tap"} {
            set width [expr {max($width, $tap_w)}]
        } elseif {$name ne "-"} {
            set shift [expr {[dict exists $shifted $name] ? abs([dict get $shifted $name]) : 0}]
            set width [expr {max($width, [lindex [geometry $name] 0] + 2 * $shift)}]
        }
    }
    set kind [expr {"tap" in $column ? "tap" : "device"}]
    if {[llength $column_x] == 0} {
        lappend column_x [expr {$tap_w / 2}]
        continue
    }
    set gap [expr {$kind eq "tap" || $previous eq "tap" ? $tap_gap : $device_gap}]
    lappend column_x [expr {$x + $gap + $width / 2}]
    set x [expr {$x + $gap + $width}]
    set previous $kind
}

# row placement in x
set taps [dict create]
set row_data {}
set x_right 0
set tap_count 0
foreach row $rows {
    lassign $row kind names lead align
    set members [concat $names [lmap name $lead {expr {$name in {tap -} ? [continue] : $name}}]]
    set half 0.5
    set reach 0
    foreach name $members {
        lassign [geometry $name] width strip pad h
        set half [expr {max($half, $h)}]
        set reach [expr {max($reach, $pad + 0.13)}]
    }
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set length 0
    foreach name $names {
        set length [expr {$length + [lindex [geometry $name] 0] + $device_gap}]
    }
    set segments [expr {max(1, int(ceil($length / $tap_reach)))}]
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
    if {[llength $lead] > 0} {
        foreach name $lead cx $column_x {
            if {$name eq "-"} { continue }
            if {$name eq "tap"} {
                set name tap$tap_count
                dict set taps $name [list $supply $half]
                incr tap_count
                set width $tap_w
            } else {
                set width [lindex [geometry $name] 0]
            }
            lappend items [list $name $cx]
            set x [expr {$cx + $width / 2}]
            set previous [flavour $name]
        }
        set sequence [expr {[llength $names] > 0 ? [concat $tapped $right] : {}}]
    } else {
        set sequence [concat $left $tapped $right]
    }
    foreach name $sequence {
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
    lappend row_data [list $kind $items $half $reach $align]
}
set x_middle [expr {$x_right / 2}]

# row placement in y; the channel under row k holds the top tracks of row k - 1, the nets
# that both rows share, then the bottom tracks of row k
set row_nets {}
set row_stubs {}
set row_ends {}
foreach row $row_data {
    lassign $row kind items half reach
    set below {}
    set above {}
    set below_x {}
    set above_x {}
    set ends {}
    foreach item $items {
        lassign $item name cx
        foreach terminal [terminals $name $cx 0] {
            lassign $terminal net tx ty side terminal_kind
            dict lappend ends $side [list $net $tx $terminal_kind]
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
    lappend row_ends $ends
}

# the decision channel packs nets of disjoint extent onto one track. A stub rising from the n
# row must end below any stub that comes down from the p row within reach of it
proc pack {rising falling outside} {
    set spans [dict create]
    foreach end [concat $rising $falling] {
        lassign $end net tx
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        } else {
            dict set spans $net [list $tx $tx]
        }
    }
    foreach net [dict keys $spans] {
        foreach a [concat $rising $falling] {
            foreach b [concat $rising $falling] {
                if {[lindex $a 0] eq $net && [lindex $b 0] eq $net && [lindex $a 2] ni {poly riser}
                    && [lindex $b 2] ni {poly riser}} {
                    set d [expr {abs([lindex $a 1] - [lindex $b 1])}]
                    if {$d > 0.001 && $d < 0.43} { error "vias of $net $d um apart" }
                }
            }
        }
    }
    dict for {net side} $outside {
        if {![dict exists $spans $net]} { continue }
        lassign [dict get $spans $net] a b
        if {$side eq "left"} { set a -1.0 } else { set b [expr {$::x_right + 1.0}] }
        dict set spans $net [list $a $b]
    }
    set order [lmap net $::decision_order {expr {[dict exists $spans $net] ? $net : [continue]}}]
    foreach net [lsort [dict keys $spans]] { if {$net ni $order} { lappend order $net } }
    set track [dict create]
    set used {}
    foreach net $order {
        set floor 0
        foreach b $falling {
            if {[lindex $b 0] ne $net || [lindex $b 2] eq "poly"} { continue }
            foreach a $rising {
                lassign $a other ax kind
                if {$other eq $net || $kind in {poly riser} || ![dict exists $track $other]} { continue }
                if {abs($ax - [lindex $b 1]) < 0.4} {
                    set floor [expr {max($floor, [dict get $track $other] + 1)}]
                }
            }
        }
        lassign [dict get $spans $net] a b
        set t $floor
        while {1} {
            set free 1
            foreach near [list [expr {$t - 1}] $t [expr {$t + 1}]] {
                if {$near < 0 || $near >= [llength $used]} { continue }
                foreach span [lindex $used $near] {
                    lassign $span c d other
                    if {$near != $t && $net ni $::guarded && $other ni $::guarded} { continue }
                    if {$a - 0.16 < $d + 0.16 + 0.3 && $c - 0.16 < $b + 0.16 + 0.3} { set free 0 }
                }
            }
            if {$free} { break }
            incr t
        }
        while {[llength $used] <= $t + 1} { lappend used {} }
        lset used $t [concat [lindex $used $t] [list [list $a $b $net]]]
        dict set track $net $t
    }
    foreach a $rising {
        lassign $a net ax kind
        if {$kind eq "riser" && [dict get $track $net] != 0} { error "$net rises in metal1 but is not on the first track" }
        if {$kind in {poly riser}} { continue }
        foreach b $falling {
            lassign $b other bx other_kind
            if {$other eq $net || $other_kind eq "poly"} { continue }
            if {abs($ax - $bx) < 0.4 && [dict get $track $net] >= [dict get $track $other]} {
                error "stubs of $net and $other cross at $ax"
            }
        }
    }
    while {[llength [lindex $used end]] == 0} { set used [lrange $used 0 end-1] }
    return [list $track [llength $used]]
}

set y 0
set channels {}
set row_y {}
set count [llength $row_data]
for {set k 0} {$k <= $count} {incr k} {
    set lower [expr {$k > 0 ? [lindex $row_nets $k-1 1] : {}}]
    set upper [expr {$k < $count ? [lindex $row_nets $k 0] : {}}]
    set start $y
    set from_lower {}
    set from_upper {}
    if {$k > 0 && $k < $count && [lindex $row_data $k-1 4] eq "top"} {
        set rising [expr {[dict exists [lindex $row_ends $k-1] up] ? [dict get [lindex $row_ends $k-1] up] : {}}]
        set falling [expr {[dict exists [lindex $row_ends $k] down] ? [dict get [lindex $row_ends $k] down] : {}}]
        # nets that also leave this channel run on to a spine, on the side of their mean
        set outside [dict create]
        foreach end [concat $rising $falling] {
            set net [lindex $end 0]
            if {[dict exists $outside $net]} { continue }
            set sum 0
            set total 0
            set away 0
            set j 0
            foreach ends $row_ends {
                dict for {side list} $ends {
                    foreach other $list {
                        if {[lindex $other 0] ne $net} { continue }
                        set sum [expr {$sum + [lindex $other 1]}]
                        incr total
                        if {!(($j == $k - 1 && $side eq "up") || ($j == $k && $side eq "down"))} { set away 1 }
                    }
                }
                incr j
            }
            if {$away} {
                set side [expr {$sum / $total < $x_middle && $net ni $spine_right_nets ? "left" : "right"}]
                dict set outside $net $side
            }
        }
        lassign [pack $rising $falling $outside] track used
        foreach net $lower {
            dict set from_lower $net [expr {$y + 0.13 + [dict get $track $net] * $track_pitch}]
        }
        foreach net $upper {
            dict set from_upper $net [expr {$y + 0.13 + [dict get $track $net] * $track_pitch}]
        }
        set y [expr {$y + $used * $track_pitch}]
    } else {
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
set placed [dict create]
foreach row $row_data cy $row_y below [lrange $channels 0 end-1] above [lrange $channels 1 end] {
    lassign $row kind items half reach align
    set bottom_y [lindex $below 1]
    set top_y [lindex $above 0]
    foreach item $items {
        lassign $item name cx
        set dy [offset $name $half $reach $align]
        set yc [expr {$cy + $dy}]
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
            set xc [expr {$cx + ([dict exists $shifted $name] ? [dict get $shifted $name] : 0)}]
            dict set placed $name [list $xc $yc]
            box [grid $xc]um [grid $yc]um [grid $xc]um [grid $yc]um
            # strips of 1 um and more keep metal1 only at the end where their stub leaves
            set metal {}
            if {$w >= 1 && $name in $strips_up} {
                set metal {viasrc -20 viadrn -20}
            } elseif {$w >= 1} {
                set metal {viasrc +20 viadrn +20}
            }
            magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 {*}$metal
            select cell $name
            lassign [box values] x1 y1 x2 y2
            set depth [expr {($y2 - $y1) * 0.0025}]
            # a gate contact left off keeps the other end where the full device has it
            if {$name in $topless || $name in $bottomless} {
                set end [expr {$name in $topless ? "topc" : "botc"}]
                delete
                box [grid $xc]um [grid $yc]um [grid $xc]um [grid $yc]um
                magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 $end 0 {*}$metal
                select cell $name
                lassign [box values] x1 y1 x2 y2
                if {$end eq "botc"} { set depth [expr {($y2 - $y1) * 0.005 - $depth}] }
            }
            move w [grid [expr {($x2 - $x1) * 0.0025}]]um
            move s [grid $depth]um
            select clear
            lassign [geometry $name] width strip pad
            set pads {}
            if {$name ni $bottomless} { lappend pads [expr {$yc - $pad}] }
            if {$name ni $topless} { lappend pads [expr {$yc + $pad}] }
            foreach py $pads {
                rect m1 [expr {$xc - 0.19}] [expr {$py - 0.13}] [expr {$xc + 0.19}] [expr {$py + 0.13}]
            }
            # diode: drain strip up to the gate pad beside it
            if {$name in $diodes} {
                set sx [expr {$xc - $strip}]
                rect m1 [expr {$sx - 0.115}] [expr {$yc + $w / 2.0 - 0.4}] [expr {$sx + 0.115}] [expr {$yc + $pad + 0.13}]
            }
        }
        foreach terminal [terminals $name $cx $yc] {
            lassign $terminal net tx ty side terminal_kind
            if {$side eq "down"} {
                set yt [dict get $bottom_y $net]
            } else {
                set yt [dict get $top_y $net]
            }
            dict lappend wire $net [list $yt $tx]
            if {$terminal_kind eq "poly"} {
                poly_contact $tx $yt
                continue
            }
            if {$terminal_kind eq "riser"} {
                rect m1 [expr {$tx - 0.115}] [expr {$ty - 0.24}] [expr {$tx + 0.115}] [expr {$yt + 0.07}]
                continue
            }
            if {$terminal_kind eq "strip"} {
                if {$side eq "down"} {
                    rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.24}]
                } else {
                    rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.24}] [expr {$tx + 0.13}] [expr {$ty + 0.16}]
                }
            }
            via1 $tx $ty 0
            via1 $tx $yt
            rect m2 [expr {$tx - 0.07}] [expr {min($ty, $yt)}] [expr {$tx + 0.07}] [expr {max($ty, $yt)}]
        }
    }
}

# poly from each n gate up to the p gate above it
dict for {n p} $partner {
    lassign [dict get $placed $n] xn yn
    lassign [dict get $placed $p] xp yp
    set y1 [expr {$yn + [lindex [geometry $n] 2]}]
    set y2 [expr {$yp - [lindex [geometry $p] 2]}]
    rect poly [expr {$xn - 0.075}] $y1 [expr {$xn + 0.075}] $y2
}

# spines in the side channels for nets on more than one track
set spine_left 0
set spine_right 0
set spines [dict create]
set order $critical
foreach net [lsort [dict keys $wire]] { if {$net ni $order} { lappend order $net } }
foreach net $order {
    set levels [lsort -unique -real [lmap point [dict get $wire $net] {lindex $point 0}]]
    if {[llength $levels] < 2} { continue }
    set sum 0
    foreach point [dict get $wire $net] { set sum [expr {$sum + [lindex $point 1]}] }
    if {$sum / [llength [dict get $wire $net]] < $x_middle && $net ni $spine_right_nets} {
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
        # a port on one track is labelled on that track
        if {$net in $ports && ![dict exists $spines $net]} {
            box [grid [expr {$x1 - 0.16}]]um [grid [expr {$yt - 0.07}]]um [grid [expr {$x1 + 0.14}]]um [grid [expr {$yt + 0.07}]]um
            label $net c m1
            port make [expr {[lsearch $ports $net] + 1}]
        }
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
