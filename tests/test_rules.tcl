# Own rule script: tie distance and wide-metal spacing

source [file join $root layout rules.tcl]
set cases [file join $root tests cases rules]

proc rules_run {name} {
    global root cases
    set output [exec tclsh [file join $root layout rules.tcl] [file join $cases $name.cif] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - key value]} {lappend figures $key $value}
    }
    return $figures
}

proc case_layers {name} {
    global cases
    set channel [open [file join $cases $name.cif]]
    set layers [rules::parse [read $channel]]
    close $channel
    return $layers
}

proc spacing {name} {
    return [llength [lindex [rules::space_check [case_layers $name]] 1]]
}

proc joined {name} {
    set boxes [rules::join_strips [dict get [case_layers $name] MET1]]
    return [lsort [lmap box $boxes {lmap value $box {format %.2f $value}}]]
}

# tie distance, whole script
check "tie 19.9 um from the far side passes" {rules_run tie_19p9} "lu_worst_um 19.900 lu_violations 0 *"
check "tie 20.1 um from the far side fails" {rules_run tie_20p1} "lu_worst_um 20.100 lu_violations 1 *"
check "worst of two areas" {rules_run tie_two_areas} "lu_worst_um 20.100 lu_violations 1 *"
check "worst of two areas, swapped" {rules_run tie_two_areas_swapped} "lu_worst_um 20.100 lu_violations 1 *"
check "nearest of two ties" {rules_run tie_two_ties} "lu_worst_um 19.900 lu_violations 0 *"
check "nearest of two ties, swapped" {rules_run tie_two_ties_swapped} "lu_worst_um 19.900 lu_violations 0 *"
check "N+ inside a well is no N+ area" {rules_run tie_in_well} "lu_worst_um 4.900 lu_violations 0 *"

# wide-line spacing
check "Metal1 0.21 um over 1.1 um" {spacing m1_gap0p21_run1p1} 1
check "Metal1 0.23 um over 1.1 um" {spacing m1_gap0p23_run1p1} 0
check "Metal1 0.21 um over 0.9 um" {spacing m1_gap0p21_run0p9} 0
check "Metal1 0.23 um over 0.9 um" {spacing m1_gap0p23_run0p9} 0
check "wide line above the narrow one" {spacing m1_wide_above} 1
check "wide line left of the narrow one" {spacing m1_wide_left} 1
check "wide line right of the narrow one" {spacing m1_wide_right} 1
check "wide line written as two strips" {spacing m1_wide_in_strips} 1
check "10 um lines 0.59 um apart" {spacing m1_10um_gap0p59} 1
check "10 um lines 0.61 um apart" {spacing m1_10um_gap0p61} 0
check "Metal2 0.40 um line at 0.23 um" {spacing m2_wide0p40_gap0p23} 1
check "Metal2 0.39 um line at 0.23 um" {spacing m2_wide0p39_gap0p23} 0
check "TopMetal2 4.9 um beside a 5.1 um line" {spacing tm2_gap4p9} 1
check "TopMetal2 5.1 um beside a 5.1 um line" {spacing tm2_gap5p1} 0

# box index, with buckets 2 um wide
check "tie five buckets away" {rules_run tie_far_bucket} "lu_worst_um 10.200 lu_violations 0 *"
check "straight tie beyond a diagonal one" {rules_run tie_diagonal} "lu_worst_um 4.000 lu_violations 0 *"
check "tie in the area's bucket beats one in the next" {rules_run tie_own_bucket} "lu_worst_um 0.800 lu_violations 0 *"
check "tie in the area's bucket, swapped" {rules_run tie_own_bucket_swapped} "lu_worst_um 0.800 lu_violations 0 *"
check "tie across a bucket edge beats one in the area's bucket" {rules_run tie_neighbour_bucket} "lu_worst_um 0.600 lu_violations 0 *"
check "tie across a bucket edge, swapped" {rules_run tie_neighbour_bucket_swapped} "lu_worst_um 0.600 lu_violations 0 *"
check "area and tie starting on bucket edges" {rules_run tie_on_bucket_edge} "lu_worst_um 2.000 lu_violations 0 *"
check "ends of a long area nearest to different ties" {rules_run tie_long_area} "lu_worst_um 11.000 lu_violations 0 *"
check "tie beyond the reach of the area's centre" {rules_run tie_above_middle} "lu_worst_um 5.000 lu_violations 0 *"
check "six pieces out of order join to one line" {joined m1_strips_shuffled} "{0.00 0.00 1.20 0.32} {0.00 0.53 1.20 0.69}"
check "line of six pieces out of order" {spacing m1_strips_shuffled} 1
check "boxes sharing part of an edge stay apart" {llength [joined m1_notch]} 3
check "wide line ending on a bucket edge" {spacing m1_bucket_edge} 1
check "bucket edge inside the gap" {spacing m1_bucket_gap} 1
check "bridge leaving two stretches of 0.9 um" {spacing m1_bridge_0p9} 0
check "bridge leaving two stretches of 1.1 um" {spacing m1_bridge_1p1} 2
check "narrow lines beside the middle of a long rail" {spacing m1_rail_middle} 1

# bad input
check "missing layout fails" {rules_run no_such_layout} "error: *no layout at*"
check "garbled layout fails" {rules_run garbled} "error: *bad box*"
check "empty layout fails" {rules_run empty} "error: *no geometry*"
check "metal without transistors fails" {rules_run m1_gap0p23_run1p1} "error: *no N+ area*"
check "transistors without metal fail" {rules_run tie_no_metal} "error: *no metal lines*"
check "gap filled by a third box" {spacing m1_gap_filled} 0
check "notch beside a bridge" {spacing m1_notch} 1
check "P+ in a well of two boxes is no tie" {rules_run tie_split_well} "lu_violations 1 *"
