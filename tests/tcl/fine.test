# Fine path tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] lib]]

# Square-law devices stand in for the tables, so that every figure has a
# hand value: I = k' W/L (V_GS - V_T)^2 with a body effect, V_DSAT = V_GS - V_T.
# The real package is restored at the end of this file.
namespace eval ::dewgm::tables {
    variable model {nfet {kp 50e-6 vt 0.75} pfet {kp 20e-6 vt 0.95}}
    variable body 0.4
    variable shift {}
    variable resistors {head 200.0 per_um 5700.0}
}
package provide dewgm::tables 0.1

proc ::dewgm::tables::corners {} {
    dict create tt {avdd 3.3} ss {avdd 3.0} ff {avdd 3.6}
}

proc ::dewgm::tables::Vt {corner kind vsb} {
    variable model
    variable body
    variable shift
    set extra [expr {[dict exists $shift $corner] ? [dict get $shift $corner] : 0.0}]
    expr {[dict get $model $kind vt] + $extra + $body * (sqrt(0.8 + $vsb) - sqrt(0.8))}
}

proc ::dewgm::tables::at {tables corner kind w l vgs vds vsb} {
    variable model
    set vt [Vt $corner $kind $vsb]
    set overdrive [expr {max($vgs - $vt, 1e-3)}]
    set id [expr {[dict get $model $kind kp] * $w / $l * $overdrive ** 2}]
    dict create id $id id_w [expr {$id / $w}] vt $vt vdsat $overdrive gm_id [expr {2.0 / $overdrive}] \
        gds_id 0.0 cgg_w 1e-15 cdd_w 1e-16
}

proc ::dewgm::tables::vgs_for {tables corner kind w l current vds vsb} {
    variable model
    expr {[Vt $corner $kind $vsb] + sqrt($current / ([dict get $model $kind kp] * $w / $l))}
}

proc ::dewgm::tables::fit {tables corner kind w l vds vsb low high} {
    variable model
    list [expr {[dict get $model $kind kp] * $w / $l}] [Vt $corner $kind $vsb] 0.0
}

proc ::dewgm::tables::resistor {tables corner} {
    variable resistors
    list [dict get $resistors head] [dict get $resistors per_um] 0.35 0.0
}

package require dewgm::fine
package require dewgm::headroom

set design {
    gm_min 0.35e-6 coarse_settings 11 fine_step 1.01 iref 2e-6
    pair {w 4 l 2 fingers 2} tail {w 4 l 4 fingers 2} string_share 0.01
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Equations (16) to (18)

test fine-1.1 {taps run from Vref- to Vref+ with steps growing by B} -body {
    set taps [::dewgm::fine::taps 1.0 1.3 1.01]
    set first [expr {[lindex $taps 1] - [lindex $taps 0]}]
    set second [expr {[lindex $taps 2] - [lindex $taps 1]}]
    list [llength $taps] [lindex $taps 0] [near [lindex $taps end] 1.3 1e-12] [near [expr {$second / $first}] 1.01 1e-9]
} -result {64 1.0 1 1}

test fine-1.2 {first step by hand: 0.3 V (B - 1)/(B^63 - 1)} -body {
    set taps [::dewgm::fine::taps 1.0 1.3 1.01]
    near [expr {[lindex $taps 1] - 1.0}] [expr {0.3 * 0.01 / (pow(1.01, 63) - 1)}] 1e-12
} -result 1

test fine-1.3 {equation (17) by hand} -body {
    # 0.75 + sqrt(3 / (4 * 2e-4 * 1e-4)) * 40e-6 = 0.75 + 193.65 * 40e-6
    near [::dewgm::fine::vref_minus 0.75 2e-4 1e-4 40e-6] [expr {0.75 + sqrt(3.0 / 8e-8) * 40e-6}] 1e-12
} -result 1

test fine-1.4 {equation (18) keeps the overdrive ratio at B^63} -body {
    set plus [::dewgm::fine::vref_plus 1.05 0.75 1.01]
    near [expr {($plus - 0.75) / (1.05 - 0.75)}] [expr {pow(1.01, 63)}] 1e-12
} -result 1

# Switch tree

set switches [lmap switch [::dewgm::fine::tree] {lrange $switch 2 4}]

test fine-2.1 {126 switches, every code reaches its own tap} -body {
    set wrong {}
    for {set code 0} {$code < 64} {incr code} {
        if {[::dewgm::fine::reached $switches $code] != $code} {
            lappend wrong $code
        }
    }
    list [llength $switches] $wrong
} -result {126 {}}

test fine-2.2 {switch ends either way round} -body {
    set flipped [lmap switch $switches {list [lindex $switch 1] [lindex $switch 0] [lindex $switch 2]}]
    ::dewgm::fine::reached $flipped 37
} -result 37

test fine-2.3 {two gates swapped at level 1 send code 0 to tap 1} -body {
    set swapped [lreplace $switches 0 1 {VREFM N1_0 F0} {T1 N1_0 F0B}]
    ::dewgm::fine::reached $swapped 0
} -result 1

test fine-2.4 {a missing switch stops the walk} -body {
    failure {::dewgm::fine::reached [lrange $switches 1 end] 0}
} -result {fine: code 0 finds 0 closed switches at N1_0}

# Tap error

test fine-3.1 {ideal taps have no error} -body {
    lindex [::dewgm::fine::tap_error [::dewgm::fine::taps 1.0 1.3 1.01] 1.0 1.3 1.01] 0
} -result 0.0

test fine-3.2 {one tap off by 1.01 % of its step is the worst, at its index} -body {
    set taps [::dewgm::fine::taps 1.0 1.3 1.01]
    set step [expr {[lindex $taps 20] - [lindex $taps 19]}]
    lset taps 20 [expr {[lindex $taps 20] + 0.0101 * $step}]
    lset taps 40 [expr {[lindex $taps 40] - 0.005 * ([lindex $taps 40] - [lindex $taps 39])}]
    lassign [::dewgm::fine::tap_error $taps 1.0 1.3 1.01] worst where
    list [format %.3f $worst] $where
} -result {1.010 20}

test fine-3.3 {the larger of two errors wins in the other order too} -body {
    set taps [::dewgm::fine::taps 1.0 1.3 1.01]
    lset taps 20 [expr {[lindex $taps 20] + 0.005 * ([lindex $taps 20] - [lindex $taps 19])}]
    lset taps 40 [expr {[lindex $taps 40] - 0.0101 * ([lindex $taps 40] - [lindex $taps 39])}]
    lassign [::dewgm::fine::tap_error $taps 1.0 1.3 1.01] worst where
    list [format %.3f $worst] $where
} -result {1.010 40}

test fine-3.4 {63 taps are refused} -body {
    failure {::dewgm::fine::tap_error [lrange [::dewgm::fine::taps 1.0 1.3 1.01] 1 end] 1.0 1.3 1.01}
} -result {fine: 63 taps, not 64}

# Counts and lengths

test fine-4.1 {counts meet both ratios within half a percent} -body {
    set counts [::dewgm::fine::Counts 2e-6 7.8e-6 28.3e-6]
    expr {[dict get $counts error] <= 0.005 && [dict get $counts total] <= 200}
} -result 1

test fine-4.2 {a ratio that no count reaches is refused} -body {
    failure {::dewgm::fine::Counts 2e-6 7.8e-6 2e-3}
} -result {fine: no bias counts within 0.5 % for 7.8e-06 A and 0.002 A from 2e-06 A}

test fine-4.3 {segment lengths on the 5 nm grid} -body {
    ::dewgm::fine::Lengths {38200.0 200.0003} 200.0 5700.0
} -result {fine: a segment of 200 ohm needs 0.000 um, outside 2 to 40 um} -returnCodes error

test fine-4.4 {a segment just past 40 um is refused} -body {
    failure {::dewgm::fine::Lengths [list [expr {200.0 + 5700.0 * 40.01}]] 200.0 5700.0}
} -result {fine: a segment of 2.283e+05 ohm needs 40.010 um, outside 2 to 40 um}

test fine-4.5 {lengths round to the grid} -body {
    ::dewgm::fine::Lengths {38200.0 40000.0} 200.0 5700.0
} -result {6.665 6.980}

# Sizing with the square-law devices

set fine [::dewgm::fine::size $design {}]

test fine-5.1 {Vref- by equation (17) from gm_min r^10} -body {
    set r [::dewgm::coarse::ratio]
    set gmd0 [expr {0.35e-6 * pow($r, 10)}]
    set ka [expr {50e-6 * 4 / 2 * 2}]
    set kb [expr {50e-6 * 4 / 4 * 2}]
    near [dict get $fine vref_minus] [expr {0.75 + sqrt(3 / (4 * $ka * $kb)) * $gmd0}] 1e-9
} -result 1

test fine-5.2 {K is B^126 for square-law replicas} -body {
    near [dict get $fine k] [expr {pow(1.01, 126)}] 1e-9
} -result 1

test fine-5.3 {string current is the design's share of I0} -body {
    near [dict get $fine string_share] 0.01 1e-4
} -result 1

test fine-5.4 {drawn taps follow equation (16)} -body {
    expr {[dict get $fine tap_error] < 0.5}
} -result 1

test fine-5.5 {cell description: 63 lengths in nm and the replica size} -body {
    set cell [::dewgm::fine::cell $fine $design]
    list [llength [dict get $cell string lengths]] [dict get $cell groups replica_plus count] \
        [dict get $cell groups replica_plus w] [dict get $cell switch l]
} -result {63 2 4000 500}

# Operating points and refusals

test fine-6.1 {tt operating point holds Vref- near its sizing} -body {
    set point [::dewgm::fine::operate $fine $design {} tt 3.3]
    near [dict get $point vref_minus] [dict get $fine vref_minus] 0.01
} -result 1

test fine-6.2 {the tail ratio tracks K at a shifted threshold} -body {
    set ::dewgm::tables::shift {ss 0.1}
    set point [::dewgm::fine::operate $fine $design {} ss 3.0]
    set ::dewgm::tables::shift {}
    near [dict get $point ratio] [dict get $fine k] [expr {0.01 * [dict get $fine k]}]
} -result 1

proc point {corner overdrive margin share} {
    dict create corner $corner switch_overdrive $overdrive string_share $share \
        margins [list [list plus_leg $margin] [list minus_leg 0.5]]
}

test fine-7.1 {switch overdrive just under 0.5 V at ss is refused} -body {
    lmap miss [::dewgm::fine::refusals {tap_error 0.1} [list [point ss 0.499 0.5 0.01]]] {lindex $miss 0}
} -result switch_ss

test fine-7.2 {0.5 V at ss and 0.1 V elsewhere pass} -body {
    ::dewgm::fine::refusals {tap_error 0.1} [list [point ss 0.5 0.5 0.01] [point ff 0.1 0.5 0.01]]
} -result {}

test fine-7.3 {margin just under 0.1 V and string share at 2 % are refused} -body {
    lmap miss [::dewgm::fine::refusals {tap_error 1.01} [list [point tt 1.0 0.0999 0.02]]] {lindex $miss 0}
} -result {taps string_tt plus_leg_tt}

# Headroom

test fine-8.1 {refusals list the smallest margin first, either order} -body {
    set rows {{tt 10,0 cm2 mirror 0.05} {ss 10,63 cm3_main mirror 0.02} {ff 10,0 cm2 mirror 0.3}}
    list [lmap row [::dewgm::headroom::refusals $rows] {lindex $row end}] \
        [lmap row [::dewgm::headroom::refusals [lreverse $rows]] {lindex $row end}]
} -result {{0.02 0.05} {0.02 0.05}}

test fine-8.2 {a margin of exactly 0.1 V passes, 0.0999 V does not} -body {
    llength [::dewgm::headroom::refusals {{tt 10,0 cm2 mirror 0.1} {tt 10,0 cm2 cascode 0.0999}}]
} -result 1

test fine-8.3 {no rows is an error} -body {
    failure {::dewgm::headroom::smallest {}}
} -result {headroom: no margin rows}

test fine-8.4 {margin table: two codes, every bank, at each corner} -body {
    set plan {main {reference 144 feed 13} sub {reference 144}}
    set units {cm3_main {1 2} cm3_sub {1 4} turnaround {1 2} cm1_main {1 8} cm1_sub {1 8} cm2 {1 8}}
    set shifts {cm3_main 0.4 cm3_sub 0.28 turnaround 0.6 cm1_main 0.65 cm1_sub 0.55 cm2 0.65}
    set rows [::dewgm::headroom::margins [dict create cascode_shift $shifts input_current 8.8e-6] {} \
        $plan $units 3.5]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 1}]]
} -result {120 {10,0 10,63}}

test fine-8.5 {mirror margin by hand: V_DS = shift less the cascode's body effect, less V_DSAT} -body {
    # cm3_main unit 1/2 at 8.8 uA / 144; the cascode gate is the mirror gate
    # plus 0.4 V, so V_DS = 0.4 - 0.4 (sqrt(0.8 + V_DS) - sqrt(0.8))
    set vds 0.4
    for {set step 0} {$step < 100} {incr step} {
        set vds [expr {0.4 - 0.4 * (sqrt(0.8 + $vds) - sqrt(0.8))}]
    }
    set row [lsearch -inline -index 3 [lsearch -all -inline -index 2 \
        [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $rows tt] 10,63] cm3_main] mirror]
    near [lindex $row end] [expr {$vds - sqrt(8.8e-6 / 144 / 25e-6)}] 1e-4
} -result 1

test fine-8.6 {a shift that squeezes the reference cascode gives it a negative margin} -body {
    set tight [dict replace $shifts cm3_main 1.2]
    set rows [::dewgm::headroom::margins [dict create cascode_shift $tight input_current 8.8e-6] {} \
        $plan $units 3.5]
    set row [::dewgm::headroom::smallest $rows]
    list [lrange $row 2 3] [expr {[lindex $row end] < 0}]
} -result {{cm3_main reference_cascode} 1}

# Put the real tables package back for the files that follow
namespace delete ::dewgm::tables
package forget dewgm::tables

cleanupTests
