# Mirror budget

package require Tcl 8.6
package require dewgm::util
package require dewgm::coarse
package provide dewgm::budget 0.1

namespace eval ::dewgm::budget {
    namespace export requests currents evaluate failures choose pole use_mismatch

    # Mismatch per device: A_VT in V um and A_beta as a fraction um. The
    # kit constants (sw_mm_vth0 of the global model parameters) stand until
    # use_mismatch loads the estimate of the device tables.
    variable mismatch {
        nfet {avt 8.2e-3 abeta 0.0 source "kit constant"}
        pfet {avt 12e-3 abeta 0.0 source "kit constant"}
    }

    # Wiring on a gate line per unit, per_um times (L + margin). Fitted to
    # the six extracted gate lines of both drawn cells, IN, INS and TIN of
    # pta_mirror_n and IN1, IN1S and IN2 of pta_mirror_p, all within 7 %.
    variable wiring {per_um 0.62e-15 margin 1.9}

    # Limits of the budget
    variable limits {offset_mv 8.0 phase_margin_deg 60.0 gain_pct 0.5 overlap_pct 5.0}

    # Integrator at each corner. The replicas hold the currents, so g_m falls
    # to 0.78 of tt at ss 125 C, where the MIM capacitance is high (2.231
    # against 2.00 fF/um2 in the kit). At ff -40 C the capacitance is low
    # (1.778 fF/um2) and the codes need 0.72 of the tt transconductance, so
    # the crossover is 1/0.72 of tt.
    variable corners {
        tt {gm 1.0 cap 1.0}
        ss {gm 0.78 cap 1.1155}
        ff {gm 1.2350 cap 0.889}
    }

    # Fine ends: the tail, and with it every mirror current, is the DAC's
    # tail ratio K lower at f = 0 than at f = 63
    variable ends {63 0}

    # Scopes of the limits. The whole code space is every word, both fine
    # ends and every corner. The drawn cells were sized against the offsets
    # at words 0 and 10 and the phase margin at f = 63, ss, and the budget
    # over the whole code space does not close for their structure.
    variable scopes {
        whole {words {0 1 2 3 4 5 6 7 8 9 10} ends {63 0} corners {tt ss ff}}
        drawn {words {0 10} ends {63} corners {ss}}
    }

    # Biquad integrators: 2 pi 100 kHz 10 pF at tt, and the factor that
    # holds each corner's code against its passives and g_m
    variable biquad {f0 100e3 gm 6.2832e-6 corners {tt 1.0 ss 1.43 ff 0.72}}

    # Mirrors whose unit the budget chooses, with their device and the
    # sweep request that gives their unit current
    variable mirrors {
        cm3_sub    {kind nfet request sub_n}
        cm1_sub    {kind pfet request sub_p}
        cm2        {kind pfet request main_p}
        cm1_main   {kind pfet request main_p}
        cm3_main   {kind nfet request main_n}
        turnaround {kind nfet request main_n}
    }

    variable starts {{1 4} {0.5 12} {2 8}}
    variable softness 30.0
    variable sweeps 8
    variable bisections 22

    # Halvings of the crossover bracket, a factor of 100: 12 give 0.1 %
    variable crossover_steps 12
    variable pi 3.14159265358979
}

# Unit currents of each bank at both fine ends, as sweep requests. The
# f = 0 requests carry the suffix _f0 and 1/K of the f = 63 current. The
# turnaround has as many units a side as the feed, so it runs at the main
# unit current.
proc ::dewgm::budget::requests {design plan k} {
    if {![string is double -strict $k] || $k <= 1.0} {
        ::dewgm::util::fail "budget: the tail ratio K must be a number above 1, not '$k'"
    }
    set current [expr {double([dict get $design input_current])}]
    set main [expr {$current / [dict get $plan main reference]}]
    set sub [expr {$main * [dict get $plan main feed] / [dict get $plan sub reference]}]
    set result {}
    foreach {name kind unit} [list main_n nfet $main sub_n nfet $sub main_p pfet $main sub_p pfet $sub] {
        lappend result [list $name $kind $unit] [list ${name}_f0 $kind [expr {$unit / $k}]]
    }
    return $result
}

# Unit current of every request, as request -> A
proc ::dewgm::budget::currents {design plan k} {
    set result {}
    foreach request [requests $design $plan $k] {
        dict set result [lindex $request 0] [lindex $request 2]
    }
    return $result
}

# Request of a mirror at a fine end
proc ::dewgm::budget::Request {mirror end} {
    variable mirrors
    set request [dict get $mirrors $mirror request]
    expr {$end == 63 ? $request : "${request}_f0"}
}

proc ::dewgm::budget::Table {tables corner request unit} {
    if {![dict exists $tables $corner $request $unit]} {
        ::dewgm::util::fail "budget: no sweep figure for $request, unit [join $unit /] um, at $corner"
    }
    dict get $tables $corner $request $unit
}

# Device groups of CM1, CM2, CM3 and the turnaround: name -> {mirror count}
proc ::dewgm::budget::Groups {plan} {
    set main [dict get $plan main]
    set sub [dict get $plan sub]
    set feed [dict get $main feed]
    set groups [dict create \
        cm1_ref [list cm1_main [dict get $main reference]] \
        cm1_feed [list cm1_main $feed] \
        t_ref [list turnaround $feed] \
        t_out [list turnaround $feed] \
        cm1_sref [list cm1_sub [dict get $sub reference]] \
        cm2_ref [list cm2 [dict get $main reference]] \
        cm2_out [list cm2 [dict get $main reference]] \
        cm2_feed [list cm2 $feed] \
        cm3_ref [list cm3_main [dict get $main reference]] \
        cm3_sref [list cm3_sub [dict get $sub reference]]]
    dict for {bit count} [dict get $main legs] {
        dict set groups cm1_$bit [list cm1_main $count]
        dict set groups cm3_$bit [list cm3_main $count]
    }
    dict for {bit count} [dict get $sub legs] {
        dict set groups cm1_$bit [list cm1_sub $count]
        dict set groups cm3_$bit [list cm3_sub $count]
    }
    return $groups
}

# Take the mismatch estimate of the device tables
proc ::dewgm::budget::use_mismatch {estimate} {
    variable mismatch
    set result {}
    foreach kind {nfet pfet} {
        foreach key {avt abeta} {
            if {![dict exists $estimate $kind $key]
                || ![string is double -strict [dict get $estimate $kind $key]]
                || [dict get $estimate $kind $key] < 0} {
                ::dewgm::util::fail "budget: the mismatch estimate has no $kind $key"
            }
        }
        dict set result $kind [dict create avt [dict get $estimate $kind avt] \
            abeta [dict get $estimate $kind abeta] source "device tables"]
    }
    set mismatch $result
}

# Relative current sigma of every group at tt:
# hypot((gm/Id) A_VT, A_beta) / sqrt(n W L)
proc ::dewgm::budget::Sigmas {plan tables units} {
    variable mismatch
    variable mirrors
    set sigmas {}
    dict for {group entry} [Groups $plan] {
        lassign $entry mirror count
        set unit [dict get $units $mirror]
        set kind [dict get $mirrors $mirror kind]
        set point [Table $tables tt [dict get $mirrors $mirror request] $unit]
        lassign $unit w l
        set constants [dict get $mismatch $kind]
        dict set sigmas $group [expr {hypot([dict get $point gm_id] * [dict get $constants avt], \
            [dict get $constants abeta]) / sqrt($count * $w * $l)}]
    }
    return $sigmas
}

# Linear error of word c in CM1 and CM3 as group -> weight. A main leg
# follows its reference; a sub leg follows its sub reference, the feed, and
# in CM1 the turnaround. CM3 sees CM2 in every path.
proc ::dewgm::budget::Paths {plan word} {
    variable paths_cache
    set key [list $plan $word]
    if {![info exists paths_cache($key)]} {
        set paths_cache($key) [Path $plan $word]
    }
    return $paths_cache($key)
}

proc ::dewgm::budget::Path {plan word} {
    set weights [::dewgm::coarse::bank_weights $plan]
    set gain [::dewgm::coarse::word_gain $weights $word]
    set cm1 {}
    set cm3 {}
    dict for {bit on} [::dewgm::coarse::word_bits $word] {
        if {!$on} {
            continue
        }
        set share [expr {[dict get $weights $bit] / $gain}]
        if {[dict exists $plan main legs $bit]} {
            set one [list cm1_$bit 1 cm1_ref -1]
            set three [list cm3_$bit 1 cm3_ref -1 cm2_out 1 cm2_ref -1]
        } else {
            set one [list cm1_$bit 1 cm1_sref -1 t_out 1 t_ref -1 cm1_feed 1 cm1_ref -1]
            set three [list cm3_$bit 1 cm3_sref -1 cm2_feed 1 cm2_ref -1]
        }
        set cm1 [Combine $cm1 1 $one $share]
        set cm3 [Combine $cm3 1 $three $share]
    }
    list $cm1 $cm3
}

proc ::dewgm::budget::Variance {weights sigmas} {
    set sum 0.0
    dict for {group weight} $weights {
        set sum [expr {$sum + ($weight * [dict get $sigmas $group]) ** 2}]
    }
    return $sum
}

proc ::dewgm::budget::Combine {args} {
    set result {}
    foreach {weights factor} $args {
        dict for {group weight} $weights {
            dict set result $group [expr {([dict exists $result $group] ? [dict get $result $group] : 0.0) + $factor * $weight}]
        }
    }
    return $result
}

# Small-signal figures of every bank at a corner: the reference's gm, the
# gate line's capacitance with the reference cascode drains on it, and the
# pole of the node between each mirror finger and its cascode, gm over the
# source and drain capacitances of one unit
proc ::dewgm::budget::Banks {design plan tables units corner end k} {
    variable mirrors
    variable wiring
    set main [dict get $plan main]
    set sub [dict get $plan sub]
    set feed [dict get $main feed]
    set main_legs [tcl::mathop::+ {*}[dict values [dict get $main legs]]]
    set sub_legs [tcl::mathop::+ {*}[dict values [dict get $sub legs]]]
    set requests [currents $design $plan $k]
    set lines [dict create \
        cm1_main [list [dict get $main reference] [expr {[dict get $main reference] + $main_legs + $feed}]] \
        cm2 [list [dict get $main reference] [expr {2 * [dict get $main reference] + $feed}]] \
        cm3_main [list [dict get $main reference] [expr {[dict get $main reference] + $main_legs}]] \
        turnaround [list $feed [expr {2 * $feed}]] \
        cm1_sub [list [dict get $sub reference] [expr {[dict get $sub reference] + $sub_legs}]] \
        cm3_sub [list [dict get $sub reference] [expr {[dict get $sub reference] + $sub_legs}]]]
    set banks {}
    dict for {mirror line} $lines {
        lassign $line reference units_on_line
        set request [Request $mirror $end]
        set point [Table $tables $corner $request [dict get $units $mirror]]
        set unit_gm [expr {[dict get $point gm_id] * [dict get $requests $request]}]
        set length [lindex [dict get $units $mirror] 1]
        set wire [expr {$units_on_line * [dict get $wiring per_um] * ($length + [dict get $wiring margin])}]
        set gate [expr {$units_on_line * [dict get $point cgg] + $wire + $reference * [dict get $point drain_cap]}]
        set middle [expr {[dict get $point source_cap] + [dict get $point drain_cap]}]
        dict set banks $mirror [dict create gm [expr {$unit_gm * $reference}] gate $gate \
            cascode [expr {$unit_gm / $middle}] units $units_on_line wiring $wire]
    }
    return $banks
}

# Complex helpers on {re im}
proc ::dewgm::budget::Times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::dewgm::budget::Over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Current transfer of one bank at a frequency. The reference is a diode
# through its cascode, gm / (gm + s C (1 + s / wc)), and the leg passes its
# own cascode node, 1 / (1 + s / wc).
proc ::dewgm::budget::Response {bank frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set gm [dict get $bank gm]
    set x [expr {$omega / [dict get $bank cascode]}]
    set load [expr {$omega * [dict get $bank gate]}]
    set diode [Over [list $gm 0.0] [list [expr {$gm - $load * $x}] $load]]
    Times $diode [Over {1.0 0.0} [list 1.0 $x]]
}

# Frequency of -45 degrees of one bank, the pole that the AC bench measures.
# Step up in frequency to the first crossing, then halve the bracket,
# because the phase passes -180 degrees further up and atan2 wraps there.
proc ::dewgm::budget::pole {bank} {
    variable bisections
    set quarter -0.7853981633974483
    set low 1e2
    set high $low
    for {set step 0} {$step < 200} {incr step} {
        set high [expr {$low * 1.2589254117941673}]
        lassign [Response $bank $high] re im
        if {atan2($im, $re) <= $quarter} {
            break
        }
        set low $high
    }
    if {$step == 200} {
        ::dewgm::util::fail "budget: a bank has no -45 degree point below [format %.3g $high] Hz"
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [Response $bank $middle] re im
        if {atan2($im, $re) > $quarter} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Legs of word c as {share bank}: each leg's part of the word's current,
# halved between CM1 and the CM2 and CM3 path
proc ::dewgm::budget::Legs {plan word} {
    variable legs_cache
    set key [list $plan $word]
    if {[info exists legs_cache($key)]} {
        return $legs_cache($key)
    }
    set weights [::dewgm::coarse::bank_weights $plan]
    set gain [::dewgm::coarse::word_gain $weights $word]
    set legs {}
    dict for {bit on} [::dewgm::coarse::word_bits $word] {
        if {$on} {
            lappend legs [expr {0.5 * [dict get $weights $bit] / $gain}] \
                [expr {[dict exists $plan main legs $bit] ? "main" : "sub"}]
        }
    }
    set legs_cache($key) $legs
}

# Current transfer of word c at a frequency: half the output through CM1,
# half through CM2 and CM3, each leg through the banks of its path
proc ::dewgm::budget::Transfer {plan banks word frequency} {
    set legs [Legs $plan $word]
    set needed {cm1_main cm2 cm3_main}
    if {"sub" in $legs} {
        lappend needed turnaround cm1_sub cm3_sub
    }
    foreach mirror $needed {
        set p($mirror) [Response [dict get $banks $mirror] $frequency]
    }
    set main_one $p(cm1_main)
    set main_three [Times $p(cm2) $p(cm3_main)]
    if {"sub" in $legs} {
        set sub_one [Times [Times $p(cm1_main) $p(turnaround)] $p(cm1_sub)]
        set sub_three [Times $p(cm2) $p(cm3_sub)]
    }
    set re 0.0
    set im 0.0
    foreach {share bank} $legs {
        set one [set ${bank}_one]
        set three [set ${bank}_three]
        set re [expr {$re + $share * ([lindex $one 0] + [lindex $three 0])}]
        set im [expr {$im + $share * ([lindex $one 1] + [lindex $three 1])}]
    }
    list $re $im
}

# Phase margin in degrees of the unity-feedback integrator at word c and a
# fine end, with g_m and the load scaled by the corner's factors
proc ::dewgm::budget::Margin {design r plan banks word factors {end 63}} {
    variable crossover_steps
    variable pi
    set fine [expr {$end == 63 ? 1.0 : pow([dict get $design fine_step], -63)}]
    set gm [expr {[dict get $design gm_max] * pow($r, $word - 10) * $fine * [dict get $factors gm]}]
    set load [expr {[dict get $design load_cap] * [dict get $factors cap]}]

    # The mirrors only lower the loop gain, so the crossover lies below g_m / 2 pi C
    set high [expr {$gm / (2 * $pi * $load)}]
    set low [expr {$high / 100}]
    for {set step 0} {$step < $crossover_steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [Transfer $plan $banks $word $middle] re im
        if {$gm * hypot($re, $im) / (2 * $pi * $middle * $load) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [Transfer $plan $banks $word $low] re im
    list [expr {90.0 + atan2($im, $re) * 180 / $pi}] $low
}

# Excess phase 2 w0 tau of word c at the biquad's f0, from the group delay
proc ::dewgm::budget::Excess {plan banks word} {
    variable biquad
    set f0 [dict get $biquad f0]
    set step 1e-3
    lassign [Transfer $plan $banks $word [expr {$f0 * (1 + $step)}]] re im
    set above [expr {atan2($im, $re)}]
    lassign [Transfer $plan $banks $word [expr {$f0 * (1 - $step)}]] re im
    set below [expr {atan2($im, $re)}]
    expr {-($above - $below) / $step}
}

# Words whose fine range holds a transconductance
proc ::dewgm::budget::Words {design r gm} {
    set fine_range [expr {pow([dict get $design fine_step], 63)}]
    set gm_min [dict get $design gm_min]
    set words {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        set low [expr {$gm_min * pow($r, $word)}]
        if {$gm >= $low && $gm <= $low * $fine_range} {
            lappend words $word
        }
    }
    return $words
}

# Every figure of the budget for a choice of units. The search (full 0)
# leaves out the poles, the excess phase and the phase margins outside its scope.
proc ::dewgm::budget::evaluate {design r plan tables units k {full 1} {scope whole}} {
    variable biquad
    variable corners
    lassign [Scope [expr {$full ? "whole" : $scope}]] - ends chosen
    set sigmas [Sigmas $plan $tables $units]
    set swing [expr {[dict get $design input_current] / [dict get $design gm_max]}]
    set input [dict get $design input_offset_sigma]
    set fine_range [expr {pow([dict get $design fine_step], 63)}]
    set weights [::dewgm::coarse::bank_weights $plan]

    # Word sigmas of CM1 and CM3
    set words {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        lassign [Paths $plan $word] cm1 cm3
        set path($word) [list $cm1 $cm3]
        dict set words $word [dict create \
            cm1_sigma_pct [expr {100 * sqrt([Variance $cm1 $sigmas])}] \
            cm3_sigma_pct [expr {100 * sqrt([Variance $cm3 $sigmas])}]]
    }

    # Offset of every word at f = 63, where V_I is largest. CM1 and CM3
    # share the counts, so the mean from the counts is their difference.
    set offsets {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        lassign $path($word) cm1 cm3
        set sigma [expr {sqrt($swing ** 2 * [Variance [Combine $cm1 1 $cm3 -1] $sigmas] + $input ** 2)}]
        set mean 0.0
        dict set offsets $word [dict create mean_mv [expr {1e3 * $mean}] sigma_mv [expr {1e3 * $sigma}] \
            worst_mv [expr {1e3 * (abs($mean) + 3 * $sigma)}]]
    }

    # Overlap less 3 sigma of g_m(k, 63)/g_m(k + 1, 0) at every boundary
    set overlaps {}
    foreach word {0 1 2 3 4 5 6 7 8 9} {
        set next [expr {$word + 1}]
        lassign $path($word) cm1 cm3
        lassign $path($next) cm1_next cm3_next
        set ratio [Combine $cm1 0.5 $cm3 0.5 $cm1_next -0.5 $cm3_next -0.5]
        set nominal [expr {100 * ($fine_range * [::dewgm::coarse::word_gain $weights $word] \
            / [::dewgm::coarse::word_gain $weights $next] - 1)}]
        set spread [expr {300 * sqrt([Variance $ratio $sigmas])}]
        dict set overlaps $word [dict create nominal_pct $nominal three_sigma_pct $spread \
            worst_pct [expr {$nominal - $spread}]]
    }

    # Banks and phase margin of every word at both fine ends and every corner
    set banks {}
    set poles {}
    set margins {}
    dict for {corner factors} $corners {
        if {$corner ni $chosen} {
            continue
        }
        foreach end $ends {
            set bank [Banks $design $plan $tables $units $corner $end $k]
            dict set banks $corner $end $bank
            foreach word {0 1 2 3 4 5 6 7 8 9 10} {
                lassign [Margin $design $r $plan $bank $word $factors $end] degrees crossover
                dict set margins "$word $end $corner" [dict create word $word end $end corner $corner \
                    degrees $degrees crossover_hz $crossover]
            }
            if {$full} {
                dict for {mirror entry} $bank {
                    dict set poles $corner $end $mirror [pole $entry]
                }
            }
        }
    }

    # Excess phase at the biquad integrators' words, f = 63 currents
    set excess {}
    dict for {corner factor} [expr {$full ? [dict get $biquad corners] : {}}] {
        set gm [expr {[dict get $biquad gm] * $factor}]
        foreach word [Words $design $r $gm] {
            dict set excess $corner $word [Excess $plan [dict get $banks $corner 63] $word]
        }
    }

    # Gain of every word from the counts
    set gains {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        dict set gains $word [expr {100 * ([::dewgm::coarse::word_gain $weights $word] \
            / [::dewgm::coarse::nominal_gain $r $word] - 1)}]
    }

    dict create units $units k $k sigmas $sigmas swing_v $swing words $words offsets $offsets \
        overlaps $overlaps banks $banks poles $poles margins $margins excess $excess gains $gains
}

# Limits that a budget misses within a scope, as {limit text}; worst of
# each kind first. Every word, fine end and corner of the scope must be
# there, or the figures fail.
proc ::dewgm::budget::failures {figures {scope whole}} {
    variable limits
    set result {}
    foreach key {offsets margins overlaps gains} {
        if {![dict exists $figures $key] || ![dict size [dict get $figures $key]]} {
            ::dewgm::util::fail "budget: no $key in the figures"
        }
    }
    set all {0 1 2 3 4 5 6 7 8 9 10}
    Complete overlaps [dict get $figures overlaps] [lrange $all 0 end-1]
    Complete gains [dict get $figures gains] $all
    set figures [Within $figures $scope]

    set worst [Worst [dict get $figures offsets] worst_mv max]
    if {[lindex $worst 1] > [dict get $limits offset_mv]} {
        lappend result [list offset [format "offset mean + 3 sigma %.2f mV at (%s, 63) is above %.1f mV" \
            [lindex $worst 1] [lindex $worst 0] [dict get $limits offset_mv]]]
    }
    set worst [Worst [dict get $figures margins] degrees min]
    if {[lindex $worst 1] < [dict get $limits phase_margin_deg]} {
        lassign [lindex $worst 0] word end corner
        lappend result [list phase_margin [format "phase margin %.2f degrees at word %s, f = %s, %s is below %.0f degrees" \
            [lindex $worst 1] $word $end $corner [dict get $limits phase_margin_deg]]]
    }
    set worst [Worst [dict get $figures overlaps] worst_pct min]
    if {[lindex $worst 1] < [dict get $limits overlap_pct]} {
        lappend result [list overlap [format "overlap less 3 sigma %.2f %% at boundary %s/%d is below %.1f %%" \
            [lindex $worst 1] [lindex $worst 0] [expr {[lindex $worst 0] + 1}] [dict get $limits overlap_pct]]]
    }
    set worst [Worst [dict map {word error} [dict get $figures gains] {list error [expr {abs($error)}]}] error max]
    if {[lindex $worst 1] > [dict get $limits gain_pct]} {
        lappend result [list gain [format "gain of word %s from the counts is %.3f %% off, above %.1f %%" \
            [lindex $worst 0] [lindex $worst 1] [dict get $limits gain_pct]]]
    }
    return $result
}

# Scope as {words ends corners}
proc ::dewgm::budget::Scope {scope} {
    variable scopes
    if {![dict exists $scopes $scope]} {
        ::dewgm::util::fail "budget: unknown scope '$scope', not one of [join [dict keys $scopes] {, }]"
    }
    set entry [dict get $scopes $scope]
    list [dict get $entry words] [dict get $entry ends] [dict get $entry corners]
}

# Offsets and phase margins of a scope alone, each one required
proc ::dewgm::budget::Within {figures scope} {
    lassign [Scope $scope] words ends corners
    Complete offsets [dict get $figures offsets] $words
    set cases {}
    foreach word {0 1 2 3 4 5 6 7 8 9 10} {
        foreach end $ends {
            foreach corner $corners {
                lappend cases "$word $end $corner"
            }
        }
    }
    Complete margins [dict get $figures margins] $cases
    dict set figures offsets [dict filter [dict get $figures offsets] script {word entry} {expr {$word in $words}}]
    dict set figures margins [dict filter [dict get $figures margins] script {key entry} {expr {$key in $cases}}]
    return $figures
}

# Fail unless a figure holds every expected key
proc ::dewgm::budget::Complete {name entries keys} {
    foreach key $keys {
        if {![dict exists $entries $key]} {
            ::dewgm::util::fail "budget: $name has no entry for [Label $key]"
        }
    }
}

proc ::dewgm::budget::Label {key} {
    if {[llength $key] == 3} {
        lassign $key word end corner
        return "word $word, f = $end, $corner"
    }
    return "word $key"
}

# Key and value of the largest or least field over a dict of dicts
proc ::dewgm::budget::Worst {entries field sense} {
    set best {}
    dict for {key entry} $entries {
        if {![dict exists $entry $field] || ![string is double -strict [dict get $entry $field]]} {
            ::dewgm::util::fail "budget: entry $key has no number $field"
        }
        set value [dict get $entry $field]
        if {![llength $best]
            || ($sense eq "max" && $value > [lindex $best 1])
            || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# Soft minimum of the relative margins of every offset, phase margin and
# overlap, above zero when all are met. The soft minimum lets the search
# move a bank that does not set the worst margin yet.
proc ::dewgm::budget::Score {figures {scope whole}} {
    variable limits
    variable softness
    set figures [Within $figures $scope]
    set margins {}
    dict for {word entry} [dict get $figures offsets] {
        lappend margins [expr {1.0 - [dict get $entry worst_mv] / [dict get $limits offset_mv]}]
    }
    dict for {word entry} [dict get $figures margins] {
        lappend margins [expr {[dict get $entry degrees] / [dict get $limits phase_margin_deg] - 1.0}]
    }
    dict for {word entry} [dict get $figures overlaps] {
        lappend margins [expr {[dict get $entry worst_pct] / [dict get $limits overlap_pct] - 1.0}]
    }
    set least [tcl::mathfunc::min {*}$margins]
    set sum 0.0
    foreach margin $margins {
        set sum [expr {$sum + exp(-$softness * ($margin - $least))}]
    }
    expr {$least - log($sum) / $softness}
}

# Units of the most margin on the tightest limit, by coordinate search over
# the candidates from each fixed start; ties go to the smaller gate area
proc ::dewgm::budget::choose {design r plan tables candidates k {scope drawn}} {
    variable mirrors
    variable starts
    variable sweeps

    set best {}
    foreach start $starts {
        set units [dict map {mirror entry} $mirrors {set start}]
        set score [Score [evaluate $design $r $plan $tables $units $k 0 $scope] $scope]
        for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
            set moved 0
            foreach mirror [dict keys $mirrors] {
                foreach candidate $candidates {
                    if {$candidate eq [dict get $units $mirror]} {
                        continue
                    }
                    set trial $units
                    dict set trial $mirror $candidate
                    set trial_score [Score [evaluate $design $r $plan $tables $trial $k 0 $scope] $scope]
                    lassign $candidate w l
                    lassign [dict get $units $mirror] w_now l_now
                    if {$trial_score > $score + 1e-9
                        || (abs($trial_score - $score) <= 1e-9 && $w * $l < $w_now * $l_now)} {
                        set units $trial
                        set score $trial_score
                        set moved 1
                    }
                }
            }
            if {!$moved} {
                break
            }
        }
        puts [format "budget: start %s, score %.4f after %d sweeps" [join $start /] $score [expr {$sweep + 1}]]
        if {![llength $best] || $score > [lindex $best 0] + 1e-9} {
            set best [list $score $units [expr {$sweep + 1}]]
        }
    }

    lassign $best score units sweeps
    set figures [evaluate $design $r $plan $tables $units $k]
    dict set figures sweeps $sweeps
    dict set figures score $score
    dict set figures scope $scope
    dict set figures plan $plan
    dict set figures tables $tables
    return $figures
}
