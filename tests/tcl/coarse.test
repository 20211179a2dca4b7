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

# Two-bank plan

set plan [::dewgm::coarse::bank_plan $r]

test coarse-3.1 {fewest-unit plan: main 89 with A4 to A6 and a feed of r^-4, sub-bank 144} -body {
    list [dict get $plan main] [dict get $plan sub] [dict get $plan units] [dict get $plan feed_power]
} -result {{reference 89 legs {D9 8 D10 21 D11 55} feed 13} {reference 144 legs {D6 8 D7 13 D8 34}} 385 -4}

test coarse-3.1a {each feed power has its own fewest-unit plan, r^-4 has the fewest} -body {
    lmap power {-5 -4 -3} {dict get [::dewgm::coarse::Plan $r $power] units}
} -result {414 385 482}

test coarse-3.2 {plan keeps every word within 0.5 %, worst 0.313 % at word 1} -body {
    set error [dict get $plan error]
    list [expr {$error <= 0.005}] [near 0.0031308 $error 1e-3] \
        [near $error [::dewgm::coarse::Worst $r [::dewgm::coarse::bank_weights $plan]] 1e-12]
} -result {1 1 1}

test coarse-3.3 {sub-bank weight is the feed ratio times the leg ratio} -body {
    set weights [::dewgm::coarse::bank_weights $plan]
    list [near [dict get $weights D6] [expr {13.0 / 89 * 8 / 144}]] \
        [near [dict get $weights D9] [expr {8.0 / 89}]] [lsort [dict keys $weights]]
} -result {1 1 {D10 D11 D6 D7 D8 D9}}

test coarse-3.4 {a plan with fewer units misses 0.5 % somewhere} -body {
    # The same main bank with a sub-bank of 89 is 309 units and misses word 0
    set small {main {reference 89 legs {D9 8 D10 21 D11 55} feed 13} sub {reference 89 legs {D6 5 D7 8 D8 21}}}
    expr {[::dewgm::coarse::Worst $r [::dewgm::coarse::bank_weights $small]] > 0.005}
} -result 1

test coarse-3.5 {plan error just past and just inside 0.5 % at word 0} -body {
    # Word 0 is -0.194 % at 8 units of D6, +0.492 % at 8.055 and +0.511 % at 8.0565
    set weights [::dewgm::coarse::bank_weights $plan]
    set inside $weights
    set past $weights
    dict set inside D6 [expr {13.0 / 89 * 8.055 / 144}]
    dict set past D6 [expr {13.0 / 89 * 8.0565 / 144}]
    list [expr {[::dewgm::coarse::Worst $r $inside] <= 0.005}] [expr {[::dewgm::coarse::Worst $r $past] > 0.005}]
} -result {1 1}

test coarse-3.6 {plan error takes the worst word in either order} -body {
    # A1 one unit long is word 0 at +12.3 %, A6 ten units long is word 9 at +18.2 %
    set first [::dewgm::coarse::bank_weights [dict replace $plan sub [dict replace [dict get $plan sub] legs {D6 9 D7 13 D8 34}]]]
    set last [::dewgm::coarse::bank_weights [dict replace $plan main [dict replace [dict get $plan main] legs {D9 8 D10 21 D11 65}]]]
    list [near [::dewgm::coarse::Worst $r $first] [expr {13.0 / 89 * 9 / 144 / pow($r, -10) - 1}] 1e-9] \
        [near [::dewgm::coarse::Worst $r $last] [expr {65.0 / 89 / pow($r, -1) - 1}] 1e-9]
} -result {1 1}

test coarse-3.7 {a ratio at or below one has no plan} -body {
    catch {::dewgm::coarse::bank_plan -0.618} message
    set message
} -result {coarse: r = -0.618 gives no finger plan}

test coarse-3.8 {a reference range too small for 0.5 % has no plan} -setup {
    set saved $::dewgm::coarse::reference_range
    set ::dewgm::coarse::reference_range {10 40}
} -body {
    catch {::dewgm::coarse::bank_plan $r} message
    set message
} -cleanup {
    set ::dewgm::coarse::reference_range $saved
} -result {coarse: no two-bank plan with references of 10 to 40 units meets 0.5 %}

cleanupTests
