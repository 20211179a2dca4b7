# Mirror bank sizing and placement

package require Tcl 8.6
package require dewgm::util
package require dewgm::coarse
package provide dewgm::size 0.1

namespace eval ::dewgm::size {
    namespace export mirror_n mirror_p placement centroids

    # Leg switches: two fingers at the shortest thick-oxide length, OUT on
    # the shared middle diffusion. At 125 C the junction of that diffusion
    # is the leakage left in OUT. The drop across a switch only moves the
    # cascode drain. The pfet is twice as wide for its lower mobility.
    variable switch {nfet {w 1000 l 500 nf 2} pfet {w 2000 l 500 nf 2}}

    # Pitch of one mirror and cascode stack over L and 2 W in nm, as drawn
    # with four buses a row, for the aspect of the grid
    variable stack_margin {x 1000 y 3785}
}

# Grid of a bank: rows and inner columns for the units, close to square,
# with the fewest spare slots. A dummy column closes each row end.
proc ::dewgm::size::Grid {units width length} {
    variable stack_margin
    set pitch_x [expr {$length + [dict get $stack_margin x]}]
    set pitch_y [expr {2 * $width + [dict get $stack_margin y]}]
    set best {}
    for {set rows 1} {$rows <= $units} {incr rows} {
        set columns [expr {($units + $rows - 1) / $rows}]
        set spare [expr {$rows * $columns - $units}]
        set aspect [expr {($columns + 2) * $pitch_x / double($rows * $pitch_y)}]
        set cost [expr {abs(log($aspect)) + 0.05 * $spare}]
        if {![llength $best] || $cost < [lindex $best 0]} {
            set best [list $cost $rows $columns]
        }
    }
    lrange $best 1 2
}

# Common-centroid placement of a bank's units on a rows x columns grid.
# Slots pair with their point image about the centre, so every leg that
# fills whole pairs has its centroid on the centre. Odd legs take the centre
# slot or share the pair nearest to it. The pairs are dealt out in a
# serpentine walk, each to the leg furthest behind its share, so that every
# leg spreads over the whole array. Spare slots are dummies.
proc ::dewgm::size::placement {counts rows columns} {
    set slots [expr {$rows * $columns}]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total > $slots} {
        ::dewgm::util::fail "size: $total units do not fit $rows x $columns slots"
    }
    set grid [lrepeat $rows [lrepeat $columns dummy]]

    # Slots of the first half in a serpentine walk, and the centre
    set half {}
    for {set row 0} {$row < $rows} {incr row} {
        set order {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend order $column
        }
        if {$row % 2} {
            set order [lreverse $order]
        }
        foreach column $order {
            if {$row * $columns + $column < $slots / 2} {
                lappend half [list $row $column]
            }
        }
    }
    set centre {}
    if {$slots % 2} {
        set centre [list [expr {$rows / 2}] [expr {$columns / 2}]]
    }
    set half [lmap slot $half {
        if {$slot eq $centre} continue
        set slot
    }]

    # Odd legs: one takes the centre, the others share the nearest pairs
    set pairs {}
    set singles {}
    dict for {leg count} $counts {
        dict set pairs $leg [expr {$count / 2}]
        if {$count % 2} {
            lappend singles $leg
        }
    }
    if {[llength $centre] && [llength $singles]} {
        lset grid {*}$centre [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    set near [lsort -real -index 0 [lmap slot $half {
        lassign $slot row column
        list [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}] $slot
    }]]
    set taken {}
    while {[llength $singles]} {
        set slot [lindex $near [llength $taken] 1]
        lappend taken $slot
        lset grid {*}$slot [lindex $singles 0]
        if {[llength $singles] > 1} {
            lset grid {*}[Image $slot $rows $columns] [lindex $singles 1]
        }
        set singles [lrange $singles 2 end]
    }

    # Deal the pairs out by share
    set free [lmap slot $half {
        if {$slot in $taken} continue
        set slot
    }]
    set wanted [tcl::mathop::+ {*}[dict values $pairs]]
    if {$wanted > [llength $free]} {
        ::dewgm::util::fail "size: $wanted unit pairs do not fit $rows x $columns slots"
    }
    dict set pairs dummy [expr {[llength $free] - $wanted}]
    set dealt [dict map {leg count} $pairs {expr {0}}]
    set step 0
    foreach slot $free {
        incr step
        set chosen {}
        set lag 0.0
        dict for {leg count} $pairs {
            if {[dict get $dealt $leg] >= $count} {
                continue
            }
            set behind [expr {$step * double($count) / [llength $free] - [dict get $dealt $leg]}]
            if {![llength $chosen] || $behind > $lag} {
                set chosen $leg
                set lag $behind
            }
        }
        dict incr dealt $chosen
        lset grid {*}$slot $chosen
        lset grid {*}[Image $slot $rows $columns] $chosen
    }
    return $grid
}

proc ::dewgm::size::Image {slot rows columns} {
    lassign $slot row column
    list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]
}

# Centroid of each leg against the grid centre, in slots
proc ::dewgm::size::centroids {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set sums {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set leg [lindex $grid $row $column]
            dict lappend sums $leg [list $row $column]
        }
    }
    set result {}
    dict for {leg slots} $sums {
        set x 0.0
        set y 0.0
        foreach slot $slots {
            set y [expr {$y + [lindex $slot 0] - ($rows - 1) / 2.0}]
            set x [expr {$x + [lindex $slot 1] - ($columns - 1) / 2.0}]
        }
        dict set result $leg [list [expr {$x / [llength $slots]}] [expr {$y / [llength $slots]}] [llength $slots]]
    }
    return $result
}

# One bank: its units on a common-centroid grid, and the drain net of each leg
proc ::dewgm::size::Bank {kind rail units gate bias counts drains} {
    set width [dict get $units w]
    set length [dict get $units l]
    lassign [Grid [tcl::mathop::+ {*}[dict values $counts]] $width $length] rows columns
    dict create kind $kind rail $rail w $width l $length gate $gate bias $bias \
        counts $counts drains $drains grid [placement $counts $rows $columns]
}

# Legs of a coarse bank of the plan, the reference first on its gate
proc ::dewgm::size::Legs {plan bank gate} {
    set counts [dict create ref [dict get $plan $bank reference]]
    set drains [dict create ref $gate]
    dict for {bit count} [dict get $plan $bank legs] {
        dict set counts $bit $count
        dict set drains $bit y_[string tolower $bit]
    }
    list $counts $drains
}

# Series and steering switch of every leg. The series switch joins the leg
# to OUT on its bit; the steering switch takes an off leg to the far rail.
proc ::dewgm::size::Switches {kind on off far} {
    variable switch
    set size [dict get $switch $kind]
    set switches {}
    foreach bit {D11 D10 D9 D8 D7 D6} {
        set drain y_[string tolower $bit]
        lappend switches [dict create name [string tolower $bit]_s leg $bit role switch kind $kind \
            w [dict get $size w] l [dict get $size l] nf [dict get $size nf] \
            a $drain b OUT g [string map [list @ $bit] $on]]
        lappend switches [dict create name [string tolower $bit]_d leg $bit role steer kind $kind \
            w [dict get $size w] l [dict get $size l] nf [dict get $size nf] \
            a $far b $drain g [string map [list @ $bit] $off]]
    }
    return $switches
}

# NMOS cell: CM3 in two banks and the turnaround of CM1's sub-bank feed.
# Each unit is a mirror finger under its own cascode finger. The main bank
# mirrors IN into A4 to A6, the sub-bank mirrors INS, which CM2's feed leg
# supplies, into A1 to A3. The turnaround mirrors TIN, the drain of CM1's
# feed leg, 1:1 into TOUT, which sinks CM1's sub-bank reference. An off leg
# is cut from OUT by its series switch and steered to AVDD by a second
# switch on the complement bit, so that it neither leaks into OUT nor
# changes the current the bank draws.
proc ::dewgm::size::mirror_n {plan units} {
    set banks {}
    foreach {bank gate bias} {main IN VCN sub INS VCNS} {
        lassign [Legs $plan $bank $gate] counts drains
        dict set banks $bank [Bank nfet VSS [dict get $units $bank] $gate $bias $counts $drains]
    }
    set feed [dict get $plan main feed]
    dict set banks turn [Bank nfet VSS [dict get $units turn] TIN VCNT \
        [dict create ref $feed out $feed] [dict create ref TIN out TOUT]]

    dict create cell pta_mirror_n \
        ports {IN INS OUT VCN VCNS TIN TOUT VCNT D6 D7 D8 D9 D10 D11 D6B D7B D8B D9B D10B D11B AVDD VSS} \
        banks $banks switches [Switches nfet @ @B AVDD]
}

# PMOS cell in one n-well: CM1 in two banks and CM2. CM1's main bank
# mirrors IN1 into A4 to A6 and into its feed leg FEED1, which drives the
# turnaround. CM1's sub-bank mirrors IN1S into A1 to A3. CM2 mirrors IN2
# 1:1 into OUT2, CM3's main reference, and into its feed leg FEED2, CM3's
# sub-bank reference. The switches of CM1 are pfets, so the series switch
# takes the complement bit and the steering switch, to VSS, the bit.
proc ::dewgm::size::mirror_p {plan units} {
    set banks {}
    foreach {bank gate bias} {main IN1 VCP sub IN1S VCPS} {
        lassign [Legs $plan $bank $gate] counts drains
        if {$bank eq "main"} {
            dict set counts feed [dict get $plan main feed]
            dict set drains feed FEED1
        }
        dict set banks $bank [Bank pfet AVDD [dict get $units $bank] $gate $bias $counts $drains]
    }
    set reference [dict get $plan main reference]
    dict set banks cm2 [Bank pfet AVDD [dict get $units cm2] IN2 VCP2 \
        [dict create ref $reference out $reference feed [dict get $plan main feed]] \
        [dict create ref IN2 out OUT2 feed FEED2]]

    dict create cell pta_mirror_p \
        ports {IN1 IN1S IN2 OUT FEED1 OUT2 FEED2 VCP VCPS VCP2 D6 D7 D8 D9 D10 D11 D6B D7B D8B D9B D10B D11B AVDD VSS} \
        banks $banks switches [Switches pfet @B @ VSS]
}
