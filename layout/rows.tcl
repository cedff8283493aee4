set out_dir build/layout
file mkdir $out_dir
set supplies {vdd vss}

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
