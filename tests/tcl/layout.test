# Row plan and layout geometry tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] lib]]
package require dewgm::size
package require dewgm::magic

set design {gm_min 0.2e-6 gm_max 46e-6 fine_step 1.01 coarse_settings 11
    avdd 3.3 dvdd 1.8 corners {tt ss ff} unit_finger {w 1.0 l 2.0} source test}

# Row split

test layout-1.1 {987 fingers split into even rows of at most 64} -body {
    set rows [::dewgm::size::Rows 987]
    list [llength $rows] [tcl::mathop::+ {*}$rows] [tcl::mathfunc::max {*}$rows] [tcl::mathfunc::min {*}$rows]
} -result {16 987 62 61}

test layout-1.2 {a leg below one row stays whole} -body {
    list [::dewgm::size::Rows 8] [::dewgm::size::Rows 64] [::dewgm::size::Rows 65]
} -result {8 64 {33 32}}

test layout-1.3 {bank has every finger of the plan once} -body {
    set bank [::dewgm::size::mirror_n $design]
    set count {}
    foreach row [dict get $bank rows] {
        dict incr count [dict get $row leg]/[dict get $row role] [dict get $row nf]
    }
    list [dict get $count ref/mirror] [dict get $count ref/cascode] [dict get $count D6/mirror] \
        [dict get $count D6/switch] [dict get $count D11/steer] [dict exists $count ref/switch]
} -result {987 987 8 2 2 0}

# Generator geometry, against a 2-finger W = 1 um, L = 1 um device read off Magic

test layout-2.1 {strips, pads and ring of a generated device} -body {
    set place [::dewgm::magic::geometry {kind nfet w 1000 l 1000 nf 2} 0]
    set xc [dict get $place xc]
    list [lmap x [dict get $place strips] {expr {$x - $xc}}] \
        [lmap x [dict get $place pads] {expr {$x - $xc}}] \
        [expr {[dict get $place ring_right] - $xc}] \
        [dict get $place pad_low] [dict get $place pad_high]
} -result {{-1290 0 1290} {-1125 -165 165 1125} 2045 660 890}

test layout-2.2 {ring left edge at x = 0 for any finger count} -body {
    lmap nf {1 2 5 61} {
        set place [::dewgm::magic::geometry [list kind nfet w 1000 l 2000 nf $nf] 0]
        expr {[dict get $place xc] - $nf * 2290 / 2 - 755}
    }
} -result {0 0 0 0}

# Generated script

test layout-3.1 {every coordinate of the script is on the 5 nm grid} -body {
    set bank [::dewgm::size::mirror_n $design]
    set script [::dewgm::magic::cell $bank test]
    set off {}
    foreach line [split $script \n] {
        if {![regexp {^(rect|via1|via2|via1_row|device|pin) } $line]} {
            continue
        }
        foreach word [lrange $line 1 end] {
            if {[string is double -strict $word] && [string first . $word] >= 0
                && abs($word * 200 - round($word * 200)) > 1e-6} {
                lappend off $line
            }
        }
    }
    llength $off
} -result 0

test layout-3.2 {every port is labelled once} -body {
    set bank [::dewgm::size::mirror_n $design]
    set script [::dewgm::magic::cell $bank test]
    set labelled [lmap line [lsearch -all -inline [split $script \n] {pin *}] {lindex $line 1}]
    expr {$labelled eq [dict get $bank ports]}
} -result 1

test layout-3.3 {rings of neighbouring rows keep their gap} -body {
    set bank [::dewgm::size::mirror_n $design]
    set script [::dewgm::magic::cell $bank test]
    set heights [lmap line [lsearch -all -inline [split $script \n] {device *}] {lindex $line 6}]
    set rows [dict get $bank rows]
    set narrow 1e9
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set below [expr {[dict get [lindex $rows $index-1] w] / 2000.0 + 1.05 + 0.06}]
        set above [expr {[dict get [lindex $rows $index] w] / 2000.0 + 1.05 + 0.06}]
        set gap [expr {[lindex $heights $index] - [lindex $heights $index-1] - $below - $above}]
        set narrow [expr {min($narrow, $gap)}]
    }
    expr {abs($narrow - 0.4) < 1e-6}
} -result 1

cleanupTests
