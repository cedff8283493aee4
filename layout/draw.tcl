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
load ${cell}_draft -force
for {set r 0} {$r < $row_count} {incr r} {
    set centre [lindex $row_centre $r]
    foreach finger [lindex $plans $r 4] {
        lassign $finger type w l side x
        set finger_name [finger_cell $type $w $l $side]
        load ${cell}_draft
        box values 0 0 0 0
        getcell $finger_name child 0 0 parent [snap $x] [snap [expr {$centre - [dict get $finger_offset $finger_name]}]]
    }
}
load ${cell}_draft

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

# PORTS AND NET NAMES
# Inner nets are labelled too, so that the extraction names them as the schematic does.
flatten $cell
load $cell
set index 1
set inner {}
foreach net [dict keys $spine_x] {
    if {$net ni $ports} {lappend inner $net}
}
foreach net [concat $ports [lsort $inner]] {
    set sx [dict get $spine_x $net]
    set spans [lsort -real [dict get $spine_span $net]]
    set sy [lindex $spans 0]
    box values [snap [expr {$sx - $wire / 2.0}]] [snap [expr {$sy - $wire / 2.0}]] \
               [snap [expr {$sx + $wire / 2.0}]] [snap [expr {$sy + $wire / 2.0}]]
    label $net c metal2
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
puts "$cell: [box values] um"
cd $out_dir
save $cell
gds write $cell
quit -noprompt
