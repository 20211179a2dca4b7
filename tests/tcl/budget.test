# Mirror budget tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require dewgm::coarse
package require dewgm::units
package require dewgm::budget

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

set r [::dewgm::coarse::ratio]
set plan [::dewgm::coarse::bank_plan $r]
set design {gm_min 0.35e-6 gm_max 80e-6 fine_step 1.01 coarse_settings 11 avdd 3.3 dvdd 1.8
    corners {tt ss ff} input_current 8.8e-6 input_offset_sigma 1.0e-3 load_cap 10e-12}

# Read the committed sweep of the reference design
set cases [file join $root tests cases budget]
set k 3.810239
set requests [::dewgm::budget::requests $design $plan $k]
set tables {}
foreach corner {tt ss ff} {
    dict set tables $corner [::dewgm::units::parse [file join $cases $corner.out] $corner $requests]
}
set chosen {cm3_sub {4 8} cm1_sub {4 16} cm2 {1 8} cm1_main {1 8} cm3_main {2 1} turnaround {1 20}}

# Figures that pass every limit at every word, fine end and corner
proc passing {} {
    set figures {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        dict set figures offsets $word worst_mv [expr {6.0 + 0.1 * $word}]
        dict set figures gains $word [expr {$word % 2 ? -0.2 : 0.3}]
        if {$word < 10} {
            dict set figures overlaps $word worst_pct [expr {9.0 + $word}]
        }
        foreach end {63 0} {
            foreach corner {tt ss ff} {
                dict set figures margins "$word $end $corner" degrees [expr {70.0 + $word}]
            }
        }
    }
    return $figures
}

# Unit currents

test budget-1.1 {unit currents: I1 over the main reference, then the feed over the sub reference} -body {
    set currents [::dewgm::budget::currents $design $plan $k]
    set feed [dict get $plan main feed]
    set reference [dict get $plan sub reference]
    list [near [expr {8.8e-6 / 89}] [dict get $currents main_n]] \
        [near [expr {8.8e-6 / 89 * $feed / $reference}] [dict get $currents sub_p]] \
        [lmap request $requests {lrange $request 0 1}]
} -result {1 1 {{main_n nfet} {main_n_f0 nfet} {sub_n nfet} {sub_n_f0 nfet} {main_p pfet} {main_p_f0 pfet} {sub_p pfet} {sub_p_f0 pfet}}}

test budget-1.2 {the f = 0 currents are 1/K of the f = 63 ones} -body {
    set currents [::dewgm::budget::currents $design $plan $k]
    lmap name {main_n sub_n main_p sub_p} {
        near [expr {[dict get $currents $name] / $k}] [dict get $currents ${name}_f0]
    }
} -result {1 1 1 1}

test budget-1.3 {a tail ratio of 1 or below, or not a number, is refused} -body {
    lmap ratio {1.0 0.5 x {}} {
        catch {::dewgm::budget::requests $design $plan $ratio} message
        set message
    }
} -result {{budget: the tail ratio K must be a number above 1, not '1.0'} {budget: the tail ratio K must be a number above 1, not '0.5'} {budget: the tail ratio K must be a number above 1, not 'x'} {budget: the tail ratio K must be a number above 1, not ''}}

# Sigma by hand from the sweep

test budget-2.1 {group sigma is gm/Id A / sqrt(n W L)} -body {
    set figures [::dewgm::budget::evaluate $design $r $plan $tables $chosen $k]
    set gm_id [dict get $tables tt sub_n {4 8} gm_id]
    set hand [expr {$gm_id * 8.2e-3 / sqrt(8 * 4 * 8)}]
    set pfet [expr {[dict get $tables tt main_p {1 8} gm_id] * 12e-3 / sqrt(13 * 1 * 8)}]
    list [near $hand [dict get $figures sigmas cm3_D6] 1e-12] [near $pfet [dict get $figures sigmas cm2_feed] 1e-12]
} -result {1 1}

test budget-2.1.1 {with the tables' estimate the sigma is hypot(gm/Id A_VT, A_beta) / sqrt(n W L)} -body {
    set kit $::dewgm::budget::mismatch
    ::dewgm::budget::use_mismatch {nfet {avt 8e-3 abeta 0.002} pfet {avt 11e-3 abeta 0.003}}
    set figures [::dewgm::budget::evaluate $design $r $plan $tables $chosen $k]
    set ::dewgm::budget::mismatch $kit
    set gm_id [dict get $tables tt sub_n {4 8} gm_id]
    set hand [expr {sqrt(($gm_id * 8e-3) ** 2 + 0.002 ** 2) / sqrt(8 * 4 * 8)}]
    near $hand [dict get $figures sigmas cm3_D6] 1e-12
} -result 1

test budget-2.1.2 {an estimate without A_beta or with a garbled A_VT is refused} -body {
    set kit $::dewgm::budget::mismatch
    set messages {}
    foreach estimate {{nfet {avt 8e-3} pfet {avt 11e-3 abeta 0.003}}
                      {nfet {avt 8e-3 abeta 0.002} pfet {avt x abeta 0.003}}} {
        catch {::dewgm::budget::use_mismatch $estimate} message
        lappend messages $message
    }
    list $messages [expr {$::dewgm::budget::mismatch eq $kit}]
} -result {{{budget: the mismatch estimate has no nfet abeta} {budget: the mismatch estimate has no pfet avt}} 1}

test budget-2.2 {word 0 of CM3 follows its sub leg, the sub reference, the CM2 feed and CM2} -body {
    lassign [::dewgm::budget::Paths $plan 0] cm1 cm3
    list [lsort -stride 2 $cm3] [lsort -stride 2 $cm1]
} -result {{cm2_feed 1.0 cm2_ref -1.0 cm3_D6 1.0 cm3_sref -1.0} {cm1_D6 1.0 cm1_feed 1.0 cm1_ref -1.0 cm1_sref -1.0 t_out 1.0 t_ref -1.0}}

test budget-2.3 {offset at (0, 63) is 3 sigma of V_I times the CM1 - CM3 error with 1 mV of input} -body {
    set figures [::dewgm::budget::evaluate $design $r $plan $tables $chosen $k]
    set sigmas [dict get $figures sigmas]
    set sum 0.0
    foreach group {cm2_feed cm2_ref cm3_D6 cm3_sref cm1_D6 cm1_feed cm1_ref cm1_sref t_out t_ref} {
        set sum [expr {$sum + [dict get $sigmas $group] ** 2}]
    }
    set hand [expr {3e3 * sqrt(0.11 ** 2 * $sum + 1e-6)}]
    near $hand [dict get $figures offsets 0 worst_mv] 1e-9
} -result 1

# Phase margin and excess phase by hand

set pi 3.14159265358979

# A bank with one pole at p Hz: the gate line alone, the cascode node far out
proc single {p} {
    dict create gm 1e-4 gate [expr {1e-4 / (2 * $::pi * $p)}] cascode 1e15
}

proc all_banks {bank} {
    dict create cm1_main $bank cm2 $bank cm3_main $bank turnaround $bank cm1_sub $bank cm3_sub $bank
}

test budget-3.1 {with every pole far out the margin is 90 degrees at the ss crossover} -body {
    lassign [::dewgm::budget::Margin $design $r $plan [all_banks [single 1e14]] 10 [dict get $::dewgm::budget::corners ss]] degrees crossover
    list [near 90.0 $degrees 1e-6] [near [expr {80e-6 * 0.78 / (2 * $pi * 10e-12 * 1.1155)}] $crossover 2e-3]
} -result {1 1}

test budget-3.1.2 {at f = 0 the crossover of a far-pole bank is B^63 lower, and ff's is 1/0.72 of tt's} -body {
    set ff [dict get $::dewgm::budget::corners ff]
    lassign [::dewgm::budget::Margin $design $r $plan [all_banks [single 1e14]] 10 {gm 1.0 cap 1.0} 0] degrees low
    lassign [::dewgm::budget::Margin $design $r $plan [all_banks [single 1e14]] 10 $ff 63] degrees fast
    list [near [expr {80e-6 / 1.01 ** 63 / (2 * $pi * 10e-12)}] $low 2e-3] \
        [near [expr {80e-6 / 0.72 / (2 * $pi * 10e-12)}] $fast 2e-3]
} -result {1 1}

test budget-3.1.1 {at tt factors the crossover of a far-pole bank is g_m / 2 pi C} -body {
    lassign [::dewgm::budget::Margin $design $r $plan [all_banks [single 1e14]] 10 {gm 1.0 cap 1.0}] degrees crossover
    list [near 90.0 $degrees 1e-6] [near [expr {80e-6 / (2 * $pi * 10e-12)}] $crossover 2e-3]
} -result {1 1}

test budget-3.2 {one pole in the CM1 path of a main word: half the output lags atan(f/p)} -body {
    set banks [all_banks [single 1e14]]
    dict set banks cm1_main [single 2e6]
    lassign [::dewgm::budget::Margin $design $r $plan $banks 9 [dict get $::dewgm::budget::corners ss]] degrees crossover
    set x [expr {$crossover / 2e6}]
    set re [expr {0.5 / (1 + $x * $x) + 0.5}]
    set im [expr {-0.5 * $x / (1 + $x * $x)}]
    near [expr {90 + atan2($im, $re) * 180 / $pi}] $degrees 1e-6
} -result 1

test budget-3.3 {equal poles give 2 w0 tau = 3 w0 / wp on a main word, case S1} -body {
    near 0.03 [::dewgm::budget::Excess $plan [all_banks [single 10e6]] 9] 1e-3
} -result 1

test budget-3.4 {a bank's response: diode through its cascode, then the leg's cascode node} -body {
    set bank {gm 2e-5 gate 1e-12 cascode 3e7}
    set f 2e6
    set w [expr {2 * $pi * $f}]
    set x [expr {$w / 3e7}]
    # gm / (gm - w^2 C / wc + j w C) times 1 / (1 + j x), by hand
    set ar [expr {2e-5 - $w * 1e-12 * $x}]
    set ai [expr {$w * 1e-12}]
    set d [expr {$ar * $ar + $ai * $ai}]
    set dr [expr {2e-5 * $ar / $d}]
    set di [expr {-2e-5 * $ai / $d}]
    set hr [expr {($dr + $di * $x) / (1 + $x * $x)}]
    set hi [expr {($di - $dr * $x) / (1 + $x * $x)}]
    lassign [::dewgm::budget::Response $bank $f] re im
    list [near $hr $re 1e-9] [near $hi $im 1e-9]
} -result {1 1}

test budget-3.5 {pole of a one-pole bank is gm / 2 pi C, and the first crossing is taken past the wrap} -body {
    set slow {gm 1e-4 gate 1e-11 cascode 1e15}
    set wrapped {gm 1e-4 gate 1e-11 cascode 1e7}
    set first [::dewgm::budget::pole $wrapped]
    lassign [::dewgm::budget::Response $wrapped [expr {$first * 0.99}]] re im
    list [near [expr {1e-4 / (2 * $pi * 1e-11)}] [::dewgm::budget::pole $slow] 1e-6] \
        [expr {$first < 1e-4 / (2 * $pi * 1e-11)}] [expr {atan2($im, $re) > -0.7854}]
} -result {1 1 1}

test budget-3.6 {a bank that never reaches -45 degrees fails} -body {
    catch {::dewgm::budget::pole {gm 1e-4 gate 1e-40 cascode 1e40}} message
    string match {budget: a bank has no -45 degree point below *} $message
} -result 1

# Limits: a case just past each, the worst in both orders, missing input

test budget-4.1 {figures inside every limit pass} -body {
    ::dewgm::budget::failures [passing]
} -result {}

test budget-4.2 {offset just past 8 mV fails, at 8 mV it passes} -body {
    set past [passing]
    dict set past offsets 0 worst_mv 8.001
    set edge [passing]
    dict set edge offsets 0 worst_mv 8.0
    list [lindex [::dewgm::budget::failures $past] 0 0] [::dewgm::budget::failures $edge]
} -result {offset {}}

test budget-4.3 {phase margin just below 60 degrees fails, at 60 it passes} -body {
    set past [passing]
    dict set past margins {10 63 ss} degrees 59.99
    set edge [passing]
    dict set edge margins {10 63 ss} degrees 60.0
    list [lindex [::dewgm::budget::failures $past] 0 1] [::dewgm::budget::failures $edge]
} -result {{phase margin 59.99 degrees at word 10, f = 63, ss is below 60 degrees} {}}

test budget-4.3.1 {a miss at one middle word alone is refused and named} -body {
    set past [passing]
    dict set past offsets 5 worst_mv 8.01
    ::dewgm::budget::failures $past
} -result {{offset {offset mean + 3 sigma 8.01 mV at (5, 63) is above 8.0 mV}}}

test budget-4.3.2 {a miss at f = 0 alone, or at ff alone, is refused and named} -body {
    set low [passing]
    dict set low margins {4 0 tt} degrees 59.5
    set fast [passing]
    dict set fast margins {7 63 ff} degrees 59.5
    list [lindex [::dewgm::budget::failures $low] 0 1] [lindex [::dewgm::budget::failures $fast] 0 1]
} -result {{phase margin 59.50 degrees at word 4, f = 0, tt is below 60 degrees} {phase margin 59.50 degrees at word 7, f = 63, ff is below 60 degrees}}

test budget-4.3.3 {a missing word, fine end or corner fails} -body {
    set messages {}
    set figures [passing]
    dict unset figures offsets 7
    catch {::dewgm::budget::failures $figures} message
    lappend messages $message
    set figures [passing]
    dict unset figures margins {3 0 ss}
    catch {::dewgm::budget::failures $figures} message
    lappend messages $message
    set figures [passing]
    dict unset figures gains 10
    catch {::dewgm::budget::failures $figures} message
    lappend messages $message
} -result {{budget: offsets has no entry for word 7} {budget: margins has no entry for word 3, f = 0, ss} {budget: gains has no entry for word 10}}

test budget-4.4 {overlap just below 5 % fails, gain just past 0.5 % fails} -body {
    set past [passing]
    dict set past overlaps 4 worst_pct 4.99
    dict set past gains 1 0.501
    lmap failure [::dewgm::budget::failures $past] {lindex $failure 0}
} -result {overlap gain}

test budget-4.5 {the worst offset is found in either order} -body {
    set first [passing]
    dict set first offsets 0 worst_mv 8.5
    dict set first offsets 10 worst_mv 8.2
    set last [passing]
    dict set last offsets 0 worst_mv 8.2
    dict set last offsets 10 worst_mv 8.5
    list [lindex [::dewgm::budget::failures $first] 0 1] [lindex [::dewgm::budget::failures $last] 0 1]
} -result {{offset mean + 3 sigma 8.50 mV at (0, 63) is above 8.0 mV} {offset mean + 3 sigma 8.50 mV at (10, 63) is above 8.0 mV}}

test budget-4.6 {the least phase margin and overlap are found in either order} -body {
    set first [passing]
    dict set first margins {0 0 ff} degrees 55.0
    dict set first margins {10 63 tt} degrees 57.0
    dict set first overlaps 0 worst_pct 4.0
    dict set first overlaps 4 worst_pct 4.5
    set last [passing]
    dict set last margins {0 0 ff} degrees 57.0
    dict set last margins {10 63 tt} degrees 55.0
    dict set last overlaps 0 worst_pct 4.5
    dict set last overlaps 4 worst_pct 4.0
    list [lmap failure [::dewgm::budget::failures $first] {lindex $failure 1}] \
        [lmap failure [::dewgm::budget::failures $last] {lindex $failure 1}]
} -result {{{phase margin 55.00 degrees at word 0, f = 0, ff is below 60 degrees} {overlap less 3 sigma 4.00 % at boundary 0/1 is below 5.0 %}} {{phase margin 55.00 degrees at word 10, f = 63, tt is below 60 degrees} {overlap less 3 sigma 4.00 % at boundary 4/5 is below 5.0 %}}}

test budget-4.7 {missing figures fail} -body {
    set missing [passing]
    dict unset missing margins
    set garbled [passing]
    dict set garbled offsets 10 {sigma_mv 2.0}
    
    list [catch {::dewgm::budget::failures $missing} one] $one [catch {::dewgm::budget::failures $garbled} two] $two
} -result {1 {budget: no margins in the figures} 1 {budget: entry 10 has no number worst_mv}}

test budget-4.8 {a unit with no sweep figure fails} -body {
    set units $chosen
    dict set units cm2 {3 7}
    catch {::dewgm::budget::evaluate $design $r $plan $tables $units $k} message
    set message
} -result {budget: no sweep figure for main_p, unit 3/7 um, at tt}

# Choice on the committed sweep

test budget-5.1 {the search keeps the drawn units, which meet the drawn scope and miss the whole code space} -body {
    set figures [::dewgm::budget::choose $design $r $plan $tables $::dewgm::units::candidates $k]
    puts "budget-5.1: score [dict get $figures score]"
    list [dict get $figures units] [::dewgm::budget::failures $figures drawn] \
        [lmap miss [::dewgm::budget::failures $figures] {lindex $miss 1}]
} -output {*} -match glob -result [list $chosen {} {{offset mean + 3 sigma 14.07 mV at (5, 63) is above 8.0 mV} {phase margin 35.24 degrees at word 4, f = 0, ff is below 60 degrees}}]

test budget-5.3 {the drawn scope reads only its words, fine end and corner, and an unknown scope fails} -body {
    set figures [passing]
    dict set figures offsets 5 worst_mv 9.0
    dict set figures margins {4 0 ff} degrees 40.0
    dict set figures margins {4 63 tt} degrees 50.0
    set drawn [::dewgm::budget::failures $figures drawn]
    dict set figures margins {4 63 ss} degrees 59.0
    list $drawn [lmap miss [::dewgm::budget::failures $figures drawn] {lindex $miss 1}] \
        [catch {::dewgm::budget::failures $figures nokit} message] $message
} -result {{} {{phase margin 59.00 degrees at word 4, f = 63, ss is below 60 degrees}} 1 {budget: unknown scope 'nokit', not one of whole, drawn}}

test budget-5.2 {a design that needs twice the swing misses the offset} -body {
    set wide $design
    dict set wide input_current 17.6e-6
    set figures [::dewgm::budget::evaluate $wide $r $plan $tables $chosen $k]
    lmap failure [::dewgm::budget::failures $figures] {lindex $failure 0}
} -result {offset}

cleanupTests
