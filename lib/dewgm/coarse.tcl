# Coarse ratio, legs and words

package require Tcl 8.6
package require dewgm::util
package require dewgm::linalg
package provide dewgm::coarse 0.1

namespace eval ::dewgm::coarse {
    namespace export ratio legs word_pattern word_gain bank_plan bank_weights

    # Legs A1 to A6: bit and power of r, equation (24) of the filter paper
    variable legs {
        A1 D6  -10
        A2 D7  -9
        A3 D8  -7
        A4 D9  -5
        A5 D10 -3
        A6 D11 -1
    }

    # Table III of the filter paper, D11 first; words 11 to 15 give the top gain
    variable patterns {
        000001 000010 000011 000100 000111 001000
        001111 010000 011111 100000 111111
    }

    variable newton_steps 40

    # Half the mirror_gain limit is left for the silicon
    variable plan_tolerance 0.005

    # Legs at or above r^-5 sit in the main bank, which feeds the sub-bank
    # r^k of its current; the plan takes the feed power k with the fewest units
    variable split_power -5
    variable feed_powers {-5 -4 -3}
    variable reference_range {10 400}
}

proc ::dewgm::coarse::Residual {r} {
    expr {1.0 + $r - $r * $r}
}

proc ::dewgm::coarse::Slope {r} {
    expr {1.0 - 2.0 * $r}
}

# Solve 1 + r - r^2 = 0 by Newton from above the positive root
proc ::dewgm::coarse::ratio {} {
    variable newton_steps
    ::dewgm::linalg::newton ::dewgm::coarse::Residual ::dewgm::coarse::Slope 2.0 $newton_steps
}

proc ::dewgm::coarse::residual {r} {
    Residual $r
}

proc ::dewgm::coarse::legs {} {
    variable legs
    return $legs
}

proc ::dewgm::coarse::word_pattern {word} {
    variable patterns
    if {![string is integer -strict $word] || $word < 0 || $word > 15} {
        ::dewgm::util::fail "coarse: word must be 0 to 15, not '$word'"
    }
    lindex $patterns [expr {min($word, 10)}]
}

# Bits of a pattern as a dict D6 ... D11 -> 0 or 1
proc ::dewgm::coarse::word_bits {word} {
    set pattern [word_pattern $word]
    set bits {}
    foreach index {0 1 2 3 4 5} {
        dict set bits D[expr {11 - $index}] [string index $pattern $index]
    }
    return $bits
}

proc ::dewgm::coarse::nominal_gain {r word} {
    expr {pow($r, min($word, 10) - 10)}
}

# Gain of a word from leg weights (dict bit -> weight against the reference)
proc ::dewgm::coarse::word_gain {weights word} {
    set gain 0.0
    dict for {bit on} [word_bits $word] {
        if {$on} {
            set gain [expr {$gain + [dict get $weights $bit]}]
        }
    }
    return $gain
}

# Largest relative error of the 11 words for leg weights
proc ::dewgm::coarse::Worst {r weights} {
    set worst 0.0
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        set error [expr {abs([word_gain $weights $word] / [nominal_gain $r $word] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Leg weights of a two-bank plan: a main leg against the main reference, a
# sub-bank leg through the feed ratio and then against the sub reference
proc ::dewgm::coarse::bank_weights {plan} {
    set main [dict get $plan main]
    set sub [dict get $plan sub]
    set feed [expr {double([dict get $main feed]) / [dict get $main reference]}]
    set weights {}
    dict for {bit count} [dict get $main legs] {
        dict set weights $bit [expr {double($count) / [dict get $main reference]}]
    }
    dict for {bit count} [dict get $sub legs] {
        dict set weights $bit [expr {$feed * $count / [dict get $sub reference]}]
    }
    return $weights
}

# Two-bank plan with the fewest units, every word within plan_tolerance.
# The main bank holds A4 to A6 and the feed, the sub-bank A1 to A3, so a
# sub-bank leg is the feed ratio times its own ratio.
proc ::dewgm::coarse::bank_plan {r} {
    variable plan_tolerance
    variable reference_range
    variable feed_powers

    if {$r <= 1.0} {
        ::dewgm::util::fail "coarse: r = $r gives no finger plan"
    }
    set best {}
    foreach power $feed_powers {
        set plan [Plan $r $power]
        if {[llength $plan] && (![llength $best] || [dict get $plan units] < [dict get $best units])} {
            set best $plan
        }
    }
    if {![llength $best]} {
        lassign $reference_range lowest highest
        ::dewgm::util::fail "coarse: no two-bank plan with references of $lowest to $highest units meets [expr {$plan_tolerance * 100}] %"
    }
    return $best
}

# Fewest-unit plan for one feed power r^k, or nothing
proc ::dewgm::coarse::Plan {r feed_power} {
    variable legs
    variable plan_tolerance
    variable reference_range
    variable split_power
    lassign $reference_range lowest highest

    # Split the legs between the banks
    set main_powers {}
    set sub_powers {}
    foreach {leg bit power} $legs {
        if {$power >= $split_power} {
            lappend main_powers $bit $power
        } else {
            lappend sub_powers $bit [expr {$power - $feed_power}]
        }
    }

    # Main banks whose own words hold, and sub-banks with no empty leg
    set mains {}
    set subs {}
    for {set reference $lowest} {$reference <= $highest} {incr reference} {
        set counts [Counts $r $reference $main_powers]
        set nominal [expr {round($reference * pow($r, $feed_power))}]
        if {[lsearch -exact [dict values $counts] 0] < 0 && [Alone $r $reference $counts $main_powers]} {
            foreach feed [list [expr {$nominal - 1}] $nominal [expr {$nominal + 1}]] {
                if {$feed > 0} {
                    set units [expr {$reference + $feed + [tcl::mathop::+ {*}[dict values $counts]]}]
                    lappend mains [list $units $reference $counts $feed]
                }
            }
        }
        set counts [Counts $r $reference $sub_powers]
        if {[lsearch -exact [dict values $counts] 0] < 0} {
            set units [expr {$reference + [tcl::mathop::+ {*}[dict values $counts]]}]
            lappend subs [list $units $reference $counts]
        }
    }

    # Pair them, fewest units first
    set pairs {}
    foreach main $mains {
        foreach sub $subs {
            lappend pairs [list [expr {[lindex $main 0] + [lindex $sub 0]}] $main $sub]
        }
    }
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair units main sub
        set plan [dict create \
            main [dict create reference [lindex $main 1] legs [lindex $main 2] feed [lindex $main 3]] \
            sub [dict create reference [lindex $sub 1] legs [lindex $sub 2]]]
        set error [Worst $r [bank_weights $plan]]
        if {$error <= $plan_tolerance} {
            dict set plan error $error
            dict set plan units $units
            dict set plan feed_power $feed_power
            return $plan
        }
    }
    return {}
}

# Whether every main leg alone is within plan_tolerance, as words 5, 7 and 9 need
proc ::dewgm::coarse::Alone {r reference counts powers} {
    variable plan_tolerance
    foreach {bit power} $powers {
        if {abs([dict get $counts $bit] / ($reference * pow($r, $power)) - 1.0) > $plan_tolerance} {
            return 0
        }
    }
    return 1
}

# Counts of a reference and its legs, each leg rounded from its power of r
proc ::dewgm::coarse::Counts {r reference powers} {
    set counts {}
    foreach {bit power} $powers {
        dict set counts $bit [expr {round($reference * pow($r, $power))}]
    }
    return $counts
}
