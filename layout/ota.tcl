source layout/rows.tcl
set cell ota

# DEVICE TABLE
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
set kept_apart {fold2 fold1}   ;# first and last track of a channel, and outer spines

source layout/draw.tcl
