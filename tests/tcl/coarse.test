# Coarse ratio and word tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] lib]]
package require dewgm::coarse

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

set r [::dewgm::coarse::ratio]

# Ratio

test coarse-1.1 {ratio is the positive root of 1 + r - r^2} -body {
    list [near 1.6180339887498949 $r 1e-12] [expr {abs([::dewgm::coarse::residual $r]) < 1e-12}]
} -result {1 1}

test coarse-1.2 {residual of the negative root is also zero, so only the sign tells} -body {
    set negative [expr {(1.0 - sqrt(5.0)) / 2.0}]
    list [expr {abs([::dewgm::coarse::residual $negative]) < 1e-12}] [expr {$negative < 0}]
} -result {1 1}

# Legs and words

test coarse-2.1 {leg powers of equation (24)} -body {
    set powers {}
    foreach {leg bit power} [::dewgm::coarse::legs] {
        lappend powers $bit $power
    }
    set powers
} -result {D6 -10 D7 -9 D8 -7 D9 -5 D10 -3 D11 -1}

test coarse-2.2 {words 0 to 15 follow Table III, 11 to 15 give all legs} -body {
    lmap word {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {::dewgm::coarse::word_pattern $word}
} -result {000001 000010 000011 000100 000111 001000 001111 010000 011111 100000 111111 111111 111111 111111 111111 111111}

test coarse-2.3 {ideal leg gains give r^(c-10) for all 11 words} -body {
    set weights {}
    foreach {leg bit power} [::dewgm::coarse::legs] {
        dict set weights $bit [expr {pow($r, $power)}]
    }
    set worst 0.0
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        set error [expr {abs([::dewgm::coarse::word_gain $weights $word] / pow($r, $word - 10) - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-12}
} -result 1

test coarse-2.4 {a word out of range is refused} -body {
    lmap word {-1 16 abc} {catch {::dewgm::coarse::word_pattern $word}}
} -result {1 1 1}

# Finger plan

test coarse-3.1 {Fibonacci plan against 987} -body {
    set plan [::dewgm::coarse::finger_plan $r]
    list [dict get $plan reference] [dict get $plan legs]
} -result {987 {D6 8 D7 13 D8 34 D9 89 D10 233 D11 610}}

test coarse-3.2 {plan keeps every word within 0.32 %} -body {
    set plan [::dewgm::coarse::finger_plan $r]
    expr {[dict get $plan error] < 0.0032}
} -result 1

test coarse-3.3 {plan error just past and just inside 1 % at word 0} -body {
    set past {D6 8.11 D7 13 D8 34 D9 89 D10 233 D11 610}
    set inside {D6 8.10 D7 13 D8 34 D9 89 D10 233 D11 610}
    list [expr {[::dewgm::coarse::plan_error $r 987 $past] > 0.01}] \
        [expr {[::dewgm::coarse::plan_error $r 987 $inside] < 0.01}]
} -result {1 1}

test coarse-3.4 {plan error takes the worst word in either order} -body {
    set first {D6 9 D7 13 D8 34 D9 89 D10 233 D11 611}
    set last {D6 8 D7 13 D8 34 D9 89 D10 233 D11 700}
    list [near [::dewgm::coarse::plan_error $r 987 $first] [expr {9.0 / 987 / pow($r, -10) - 1}] 1e-9] \
        [near [::dewgm::coarse::plan_error $r 987 $last] [expr {700.0 / 987 / pow($r, -1) - 1}] 1e-9]
} -result {1 1}

test coarse-3.5 {a ratio at or below one has no plan} -body {
    catch {::dewgm::coarse::finger_plan -0.618} message
    set message
} -result {coarse: r = -0.618 gives no finger plan}

cleanupTests
