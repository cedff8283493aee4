set out_dir build/layout
file mkdir $out_dir

# DEVICE TABLE
# Rows from bottom to top. A row is {name type segments}, a segment is {w l strips gates}: the source and
# drain strips from left to right and the gate net of every finger (one net for all, or one per finger).
# Fingers share diffusion inside a segment. A finger whose two strips are on the same net is a dummy.

# A unit array between two dummies. A dummy's gate is tied to the rail, so that LVS drops it.
proc array_of {rail nets gate} {
    set strips [list $rail $rail]
    set gates [list $rail]
    foreach net $nets {
        lappend strips $net $rail
        lappend gates $gate $gate
    }
    lappend strips $rail
    lappend gates $rail
    return [list $strips $gates]
}

set tail_units [lrepeat 6 tailsrc]
set tail_with_reference {tailsrc tailsrc tailsrc vbn tailsrc tailsrc}
set fold_ab {fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2}
set fold_ba {fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1}

set rows [list \
    [list tail_a n [list [list 1 8 {*}[array_of vss $tail_units vbn]]]] \
    [list tail_b n [list [list 1 8 {*}[array_of vss $tail_units vbn]]]] \
    [list tail_c n [list [list 1 8 {*}[array_of vss $tail_with_reference vbn]]]] \
    [list tail_d n [list [list 1 8 {*}[array_of vss $tail_with_reference vbn]] \
                         {1 8 {vcp vss} vbn}]] \
    [list pair n {{6 4 {vss vss} vss} \
                  {6 4 {tail fold1 tail fold2 tail fold2 tail fold1 tail fold2 tail fold1 tail fold1 tail fold2 tail}
                       {inp inp inn inn inn inn inp inp inn inn inp inp inp inp inn inn}} \
                  {6 4 {vss vss} vss}}] \
    [list ncas n {{0.75 4 {mir vss nsrc vss mir} mir} \
                  {2 0.5 {fold1 clamp fold2 clamp fold1} vcp} \
                  {5 8 {out nsrc out} vcn} \
                  {4 4 {tailsrc tail tailsrc tail tailsrc tail tailsrc tail tailsrc} vcn} \
                  {0.3 32 {vcn vss} vcn}}] \
    [list fold_a p [list [list 1 4 {*}[array_of vdd $fold_ab ibias]]]] \
    [list fold_b p [list [list 1 4 {*}[array_of vdd $fold_ba ibias]]]] \
    [list fold_c p [list {1 4 {fold1 vdd fold2} ibias} \
                         [list 1 4 {*}[array_of vdd {fold1 fold2 fold2 fold1 clamp clamp vbn clamp clamp ibias} ibias]] \
                         {0.5 10 {vcp vdd} vcp}]] \
    [list fold_d p [list {3 1 {mir fold1 mir} vcp} \
                         {3 1 {out fold2 out fold2 out} vcp} \
                         {3 1 {mir fold1 mir} vcp} \
                         [list 1 4 {*}[array_of vdd {fold2 fold1 fold1 fold2 clamp clamp vbn clamp clamp ibias} ibias]] \
                         {1 4 {vcn vdd} ibias}]] \
]

set ports {inp inn out ibias vdd vss}
set supplies {vdd vss}
set kept_apart {fold2 fold1}   ;# first and last track of a channel, and outer spines

# DIMENSIONS
set wire 0.3            ;# columns, tracks and spines
set cut 0.2             ;# via1 and via2
set track_pitch 0.7
set segment_gap 1.4     ;# last strip to the next segment's first strip
set gate_column 0.7     ;# gate via past the segment's last strip
set channel_margin 0.35
set tap_height 1.0      ;# also the ntap width that NBL.a needs
set well_gap 1.2        ;# extra space where the nwell starts
set spine_start -1.5
set spine_pitch 0.8

# HELPERS
# The two fold nets swing in opposite directions, so side by side their coupling counts twice.
proc in_track_order {nets} {
    global kept_apart
    lassign $kept_apart first last
    set middle [lsort [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $nets $first] $last]]
    set ordered {}
    if {$first in $nets} {lappend ordered $first}
    lappend ordered {*}$middle
    if {$last in $nets} {lappend ordered $last}
    return $ordered
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
               [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {layer x y} {
    global cut wire
    set half [expr {$cut / 2.0}]
    set pad [expr {$wire / 2.0}]
    switch $layer {
        via1 {set metals {metal1 metal2}}
        via2 {set metals {metal2 metal3}}
    }
    foreach metal $metals {rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]}
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One finger cell for each size and contact side, drawn by the kit's generator. The generator centres
# the bounding box, so the gate centre is measured.
set finger_cells [dict create]
set finger_offset [dict create]

proc finger_cell {type w l side} {
    global finger_cells finger_offset
    set key "$type $w $l $side"
    if {[dict exists $finger_cells $key]} {return [dict get $finger_cells $key]}
    set name [format "finger_%s_%s" $type [dict size $finger_cells]]
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set topc [expr {$side eq "top"}]
    set params [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nf 1 m 1 topc $topc botc [expr {1 - $topc}] viagate 0 doports 0 guard 0]]
    load $name -force
    box values 0 0 0 0
    sg13g2::${device}_draw $params
    box values -100 -100 100 100
    select clear
    select area [expr {$type eq "n" ? "nfet" : "pfet"}]
    set gate [select bbox]
    select clear
    dict set finger_cells $key $name
    dict set finger_offset $name [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    return $name
}

# LAYOUT OF ROWS AND CHANNELS
# Every strip and gate strip gets an m2 column into the channel above or below its row. Supplies go
# down, all else up. The first signal gate net of a segment is contacted on top, any other one at the
# bottom. In a channel, nets coming up from the row below take the lower m3 tracks and nets coming down
# from the row above the upper ones, so that columns from both sides never overlap.

proc row_plan {row} {
    global supplies segment_gap gate_column
    lassign $row name type segments
    set x 0.0
    set columns {}
    set gate_strips {}
    set fingers {}
    set pads {}
    set top 0.0
    set bottom 0.0
    foreach segment $segments {
        lassign $segment w l strips gates
        set pitch [expr {$l + 0.38}]
        set count [expr {[llength $strips] - 1}]
        if {[llength $gates] == 1} {set gates [lrepeat $count $gates]}
        set gate_nets [lsort -unique $gates]
        set first_net ""
        foreach net $gates {
            if {$net ni $supplies} {set first_net $net; break}
        }
        for {set i 0} {$i <= $count} {incr i} {
            set net [lindex $strips $i]
            set side [expr {$net in $supplies ? "bottom" : "top"}]
            set strip_x [expr {$x + $i * $pitch}]
            lappend columns [list $strip_x 0.0 $net $side]
            # A narrow device's contacts carry too little metal1 (M1.d): pad them away from the gate contacts.
            if {$w < 0.5} {
                if {$first_net eq "" || [llength [lsort -unique $gates]] > 1} {error "$name: pads need one gate net on top"}
                lappend pads [list [expr {$strip_x - 0.1}] -0.32 [expr {$strip_x + 0.1}] 0.13]
            }
        }
        set last [expr {$x + $count * $pitch}]
        set sides {}
        foreach net $gate_nets {
            set side [expr {$net eq $first_net ? "top" : "bottom"}]
            if {$side in $sides} {error "$name: two gate nets on the $side of one segment"}
            lappend sides $side
            set contact [expr {($w / 2.0 + 0.22) * ($side eq "top" ? 1 : -1)}]
            set centres {}
            for {set i 0} {$i < $count} {incr i} {
                if {[lindex $gates $i] eq $net} {
                    set centre [expr {$x + ($i + 0.5) * $pitch}]
                    lappend centres $centre
                    lappend fingers [list $type $w $l $side $centre]
                }
            }
            set start [expr {[lindex $centres 0] - $l / 2.0 + 0.06}]
            set end [expr {[lindex $centres end] + $l / 2.0 - 0.06}]
            if {$l >= 2} {
                set column_x [lindex $centres end]
            } else {
                set column_x [expr {$last + $gate_column}]
                set end $column_x
            }
            lappend gate_strips [list $start $end $contact $column_x]
            lappend columns [list $column_x $contact $net $side]
            if {$side eq "top"} {
                set top [expr {max($top, $w / 2.0 + 0.37)}]
            } else {
                set bottom [expr {max($bottom, $w / 2.0 + 0.37)}]
            }
        }
        set top [expr {max($top, $w / 2.0 + 0.18)}]
        set bottom [expr {max($bottom, $w / 2.0 + 0.18)}]
        set x [expr {$last + $segment_gap}]
    }
    return [list $name $type $columns $gate_strips $fingers $top $bottom [expr {$x - $segment_gap}] $pads]
}

set plans {}
foreach row $rows {lappend plans [row_plan $row]}
set row_count [llength $plans]
set width 0.0
foreach plan $plans {set width [expr {max($width, [lindex $plan 7])}]}

# Nets in each channel, from below and from above
for {set c 0} {$c <= $row_count} {incr c} {
    set from_below($c) {}
    set from_above($c) {}
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach column [lindex $plans $r 2] {
        lassign $column x y net side
        if {$side eq "top"} {
            lappend from_below([expr {$r + 1}]) $net
        } else {
            lappend from_above($r) $net
        }
    }
}

# Taps: ptap in every channel next to an nMOS row only, ntap next to a pMOS row only
proc channel_tap {c} {
    global plans row_count
    set types {}
    if {$c > 0} {lappend types [lindex $plans [expr {$c - 1}] 1]}
    if {$c < $row_count} {lappend types [lindex $plans $c 1]}
    set types [lsort -unique $types]
    if {$types eq "n"} {return ptap}
    if {$types eq "p"} {return ntap}
    return ""
}

set y 0.0
set taps {}              ;# {kind y}
set row_centre {}
set well_bottom ""
for {set c 0} {$c <= $row_count} {incr c} {
    set base [expr {$y + $channel_margin}]
    set tap [channel_tap $c]
    set below [in_track_order [lsort -unique $from_below($c)]]
    set above [in_track_order [lsort -unique $from_above($c)]]
    set track_y($c) [dict create]
    set i 0
    foreach net $below {
        dict set track_y($c) below $net [expr {$base + $wire / 2.0 + $i * $track_pitch}]
        incr i
    }
    foreach net $above {
        dict set track_y($c) above $net [expr {$base + $wire / 2.0 + $i * $track_pitch}]
        incr i
    }
    set height [expr {$i * $track_pitch}]
    if {$tap ne ""} {
        lappend taps [list $tap $base]
        set height [expr {max($height, $tap_height)}]
    }
    set y [expr {$base + $height + $channel_margin}]
    if {$c > 0 && $c < $row_count && $tap eq ""} {
        set well_bottom [expr {$y + $well_gap / 2.0}]
        set y [expr {$y + $well_gap}]
    }
    if {$c < $row_count} {
        set plan [lindex $plans $c]
        set centre [expr {$y + [lindex $plan 6]}]
        lappend row_centre $centre
        set y [expr {$centre + [lindex $plan 5]}]
    }
}
set height $y

# DEVICES
load ota_draft -force
for {set r 0} {$r < $row_count} {incr r} {
    set centre [lindex $row_centre $r]
    foreach finger [lindex $plans $r 4] {
        lassign $finger type w l side x
        set cell [finger_cell $type $w $l $side]
        load ota_draft
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $x] [snap [expr {$centre - [dict get $finger_offset $cell]}]]
    }
}
load ota_draft

# GATE STRIPS AND CONTACT PADS
for {set r 0} {$r < $row_count} {incr r} {
    set centre [lindex $row_centre $r]
    foreach strip [lindex $plans $r 3] {
        lassign $strip x0 x1 contact column_x
        set yc [expr {$centre + $contact}]
        rect metal1 $x0 [expr {$yc - 0.105}] $x1 [expr {$yc + 0.105}]
        via via1 $column_x $yc
    }
    foreach pad [lindex $plans $r 8] {
        lassign $pad x0 y0 x1 y1
        rect metal1 $x0 [expr {$centre + $y0}] $x1 [expr {$centre + $y1}]
    }
}

# COLUMNS
set reach [dict create]  ;# {channel y net} -> columns landing on that track
for {set r 0} {$r < $row_count} {incr r} {
    set centre [lindex $row_centre $r]
    foreach column [lindex $plans $r 2] {
        lassign $column x offset net side
        if {$side eq "top"} {
            set c [expr {$r + 1}]
            set ty [dict get $track_y($c) below $net]
        } else {
            set c $r
            set ty [dict get $track_y($c) above $net]
        }
        set y0 [expr {$centre + $offset}]
        rect metal2 [expr {$x - $wire / 2.0}] $y0 [expr {$x + $wire / 2.0}] \
            [expr {$ty + ($ty > $y0 ? 1 : -1) * $wire / 2.0}]
        via via2 $x $ty
        dict lappend reach "$c $ty $net" $x
    }
}

# SPINES
# One m2 spine for each net on the left, joined to every track of the net.
set nets {}
dict for {key xs} $reach {lappend nets [lindex $key 2]}
foreach tap $taps {lappend nets [expr {[lindex $tap 0] eq "ptap" ? "vss" : "vdd"}]}
set nets [in_track_order [lsort -unique $nets]]
set spine_x [dict create]
set spine_span [dict create]
set i 0
foreach net $nets {
    dict set spine_x $net [expr {$spine_start - $i * $spine_pitch}]
    incr i
}

# TRACKS
dict for {key xs} $reach {
    lassign $key c ty net
    set xs [lsort -real $xs]
    set sx [dict get $spine_x $net]
    rect metal3 [expr {$sx - $wire / 2.0}] [expr {$ty - $wire / 2.0}] \
        [expr {[lindex $xs end] + $wire / 2.0}] [expr {$ty + $wire / 2.0}]
    via via2 $sx $ty
    dict lappend spine_span $net $ty
}

# SUBSTRATE AND WELL TAPS
foreach tap $taps {
    lassign $tap kind ty
    if {$kind eq "ptap"} {
        set net vss; set diffusion psd; set contact psc
    } else {
        set net vdd; set diffusion nsd; set contact nsc
    }
    set mid [expr {$ty + $tap_height / 2.0}]
    rect $diffusion -0.5 $ty [expr {$width + 0.5}] [expr {$ty + $tap_height}]
    rect $contact -0.3 [expr {$mid - 0.15}] [expr {$width + 0.3}] [expr {$mid + 0.15}]
    set sx [dict get $spine_x $net]
    rect metal1 [expr {$sx - $wire / 2.0}] [expr {$mid - 0.2}] [expr {$width + 0.35}] [expr {$mid + 0.2}]
    via via1 $sx $mid
    dict lappend spine_span $net $mid
}

dict for {net spans} $spine_span {
    set sx [dict get $spine_x $net]
    set spans [lsort -real $spans]
    rect metal2 [expr {$sx - $wire / 2.0}] [expr {[lindex $spans 0] - $wire}] \
        [expr {$sx + $wire / 2.0}] [expr {[lindex $spans end] + $wire}]
}

# NWELL
rect nwell -0.9 $well_bottom [expr {$width + 0.9}] [expr {$height + 0.4}]

# PORTS
flatten ota
load ota
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    set spans [lsort -real [dict get $spine_span $net]]
    set sy [lindex $spans 0]
    box values [snap [expr {$sx - $wire / 2.0}]] [snap [expr {$sy - $wire / 2.0}]] \
               [snap [expr {$sx + $wire / 2.0}]] [snap [expr {$sy + $wire / 2.0}]]
    label $net c metal2
    port make $index
    incr index
}

select top cell
puts "ota: [box values] um"
cd $out_dir
save ota
gds write ota
quit -noprompt
