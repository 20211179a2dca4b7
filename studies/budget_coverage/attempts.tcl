# Budget coverage attempts

package require Tcl 8.6
lassign $argv library attempt tables folder
lappend auto_path $library
foreach name {util design coarse units budget tables fine} {
    package require dewgm::$name
}

# Widened candidates: the kit's narrowest thick-oxide finger and the rest
set ::dewgm::units::candidates {}
foreach w {0.42 0.5 1 2 4} {
    foreach l {1 2 4 8 12 16 20} {
        lappend ::dewgm::units::candidates [list $w $l]
    }
}

set design [::dewgm::design::read_file designs/pta.tcl]
set r [::dewgm::coarse::ratio]
set device_tables [::dewgm::tables::load $tables]
::dewgm::budget::use_mismatch [::dewgm::tables::mismatch $device_tables]
set k [dict get [::dewgm::fine::size $design $device_tables] k]

# Plan of the attempt: drawn, units, or FEED-POWER/shared|own/a4|none
if {$attempt in {drawn units}} {
    set plan [::dewgm::coarse::bank_plan $r]
} else {
    lassign [split $attempt /] power counts bank
    set plan [::dewgm::coarse::Plan $r $power]
    set plan [::dewgm::coarse::Cm2 $r $plan $power [expr {$bank eq "a4"}] [expr {$counts eq "shared"}]]
    if {![llength $plan]} {
        puts "attempt $attempt: no plan within the word tolerance"
        exit 1
    }
}

# Search the whole code space, or read the drawn units
set sweeps [::dewgm::units::sweep $folder [::dewgm::budget::requests $design $plan $k]]
if {$attempt eq "drawn"} {
    set units {cm3_sub {4 8} cm1_sub {4 16} cm2 {1 8} cm1_main {1 8} cm3_main {2 1} turnaround {1 20}}
    set figures [::dewgm::budget::evaluate $design $r $plan $sweeps $units $k]
} else {
    set figures [::dewgm::budget::choose $design $r $plan $sweeps $::dewgm::units::candidates $k whole]
}

# Report the worst of each kind and the counts
set offset [lindex [lsort -real -decreasing -index 1 [lmap {word entry} [dict get $figures offsets] {
    list $word [dict get $entry worst_mv]}]] 0]
set margin [lindex [lsort -real -index 1 [lmap {key entry} [dict get $figures margins] {
    list $key [dict get $entry degrees]}]] 0]
set counts "CM1 main [dict get $plan main reference]/[dict get $plan main feed], sub [dict get $plan sub reference]"
if {[dict exists $plan cm2]} {
    append counts ", CM2 [dict get $plan cm2 reference]/[dict get $plan cm2 feed]"
}
if {[dict exists $plan a4]} {
    append counts "/[dict get $plan cm2 a4], A4 bank [dict get $plan a4 reference]/[dict get $plan a4 leg]"
}
set units [join [lmap {mirror unit} [dict get $figures units] {format "%s %s" $mirror [join $unit /]}] ", "]
puts [format "result | %s | %s | %.2f mV at (%s, 63) | %.1f deg at word %s | %s | %s |" $attempt $counts \
    [lindex $offset 1] [lindex $offset 0] [lindex $margin 1] \
    [string map {" " ", f = "} [join [lrange [lindex $margin 0] 0 1] " "]],\ [lindex $margin 0 2] \
    [expr {[llength [::dewgm::budget::failures $figures]] ? "misses" : "meets"}] $units]
