source layout/rows.tcl
set cell ota_fd

# DEVICE TABLE
# The sink replica sits beside the sinks and their cascodes, so that it copies them at the same drain voltages.
set tail_units [lrepeat 6 tailsrc]
set tail_with_reference {tailsrc tailsrc tailsrc vbn tailsrc tailsrc}
set fold_ab {fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2 clamp clamp}
set fold_ba {fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1 fold2 fold1 clamp clamp}

# A gate strip across the inner strips of a 0.3 um device comes too close to their metal1 (M1.b), so every
# sink finger is a segment of its own.
set sinks {}
foreach drain {nsrc1 nsrc2 nsrc2 nsrc1 nsrc1 nsrc2 nsrc2 nsrc1 nsrc1 nsrc2 nsrc2 nsrc1 nsrc1 nsrc2} {
    lappend sinks [list 0.3 4 [list $drain vss] cmc]
}

set rows [list \
    [list tail_a n [list [list 1 8 {*}[array_of vss $tail_units vbn]]]] \
    [list tail_b n [list [list 1 8 {*}[array_of vss $tail_units vbn]]]] \
    [list tail_c n [list [list 1 8 {*}[array_of vss $tail_with_reference vbn]]]] \
    [list tail_d n [list [list 1 8 {*}[array_of vss $tail_with_reference vbn]]]] \
    [list pair n {{6 4 {vss vss} vss} \
                  {6 4 {tail fold1 tail fold2 tail fold2 tail fold1 tail fold2 tail fold1 tail fold1 tail fold2 tail}
                       {inp inp inn inn inn inn inp inp inn inn inp inp inp inp inn inn}} \
                  {6 4 {vss vss} vss} \
                  {1 8 {vcp vss rtail vss rtail} vbn}}] \
    [list sink n [list {*}$sinks \
                       {0.3 4 {rsrc vss} crep} \
                       {0.3 26 {vcn vss} vcn}]] \
    [list ncas n {{6 8 {outn nsrc1} vcn} \
                  {6 8 {nsrc2 outp nsrc2} vcn} \
                  {6 8 {nsrc1 outn} vcn} \
                  {2 8 {crep rsrc crep} vcn} \
                  {3 4 {rfold rtail rfold rtail} vcn} \
                  {6 4 {tailsrc tail tailsrc tail tailsrc tail tailsrc tail tailsrc} vcn} \
                  {2 0.5 {fold1 clamp fold2 clamp fold1} ibias}}] \
    [list fold_a p [list [list 1 4 {*}[array_of vdd $fold_ab ibias]]]] \
    [list fold_b p [list [list 1 4 {*}[array_of vdd $fold_ba ibias]]]] \
    [list fold_c p [list {1 4 {fold1 vdd fold2} ibias} \
                         [list 1 4 {*}[array_of vdd {fold1 fold2 fold2 fold1 clamp clamp vbn clamp clamp ibias rfold} ibias]]]] \
    [list fold_d p [list {1 4 {vcn vdd} ibias} \
                         [list 1 4 {*}[array_of vdd {fold2 fold1 fold1 fold2 clamp clamp vbn clamp clamp ibias rfold} ibias]]]] \
    [list pcas p {{3 1 {outn fold1 outn} vcp} \
                  {3 1 {outp fold2 outp fold2 outp} vcp} \
                  {3 1 {outn fold1 outn} vcp} \
                  {1.7 1 {crep rfold} vcp} \
                  {0.5 14 {vcp vdd} vcp}}] \
]

set ports {inp inn outp outn cmc crep ibias vdd vss}
set kept_apart {fold2 fold1}   ;# first and last track of a channel, and outer spines

source layout/draw.tcl
