# Coarse ratio, legs and words

package require Tcl 8.6
package require dewgm::util
package require dewgm::linalg
package provide dewgm::coarse 0.1

namespace eval ::dewgm::coarse {
    namespace export ratio legs word_pattern word_gain finger_plan plan_gains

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
    variable plan_tolerance 0.005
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

# Largest relative error of the 11 words for leg counts against a reference
proc ::dewgm::coarse::plan_error {r reference counts} {
    set weights [dict map {bit count} $counts {expr {double($count) / $reference}}]
    set worst 0.0
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        set error [expr {abs([word_gain $weights $word] / [nominal_gain $r $word] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Smallest Fibonacci reference whose rounded leg counts keep every word
# within half the mirror_gain limit, leaving the rest for the silicon.
proc ::dewgm::coarse::finger_plan {r} {
    variable legs
    variable plan_tolerance

    if {$r <= 1.0} {
        ::dewgm::util::fail "coarse: r = $r gives no finger plan"
    }
    set previous 1
    set reference 2
    while {$reference <= 10000} {
        set counts {}
        foreach {leg bit power} $legs {
            dict set counts $bit [expr {round($reference * pow($r, $power))}]
        }
        if {[lsearch -exact [dict values $counts] 0] < 0} {
            set error [plan_error $r $reference $counts]
            if {$error <= $plan_tolerance} {
                return [dict create reference $reference legs $counts error $error]
            }
        }
        set next [expr {$previous + $reference}]
        set previous $reference
        set reference $next
    }
    ::dewgm::util::fail "coarse: no Fibonacci reference up to 10000 meets [expr {$plan_tolerance * 100}] %"
}
