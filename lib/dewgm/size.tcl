# Mirror bank sizing and placement

package require Tcl 8.6
package require dewgm::util
package require dewgm::coarse
package provide dewgm::size 0.1

namespace eval ::dewgm::size {
    namespace export mirror_n placement

    # Leg switches: two 1 um fingers at the shortest thick-oxide length,
    # OUT on the shared middle diffusion. At 125 C the junction of that
    # diffusion is the leakage left in OUT. The drop across a switch only
    # raises the cascode drain.
    variable switch {w 1000 l 500 nf 2}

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

# NMOS mirror CM3 in two banks. Each unit is a mirror finger under its own
# cascode finger. The main bank mirrors IN into A4 to A6, the sub-bank
# mirrors INS, which CM2's feed leg supplies, into A1 to A3. An off leg is
# cut from OUT by its series switch and steered to AVDD by a second switch
# on the complement bit, so that it neither leaks into OUT nor changes the
# current the bank draws.
proc ::dewgm::size::mirror_n {plan units} {
    variable switch

    set banks {}
    foreach {bank gate bias reference} {main IN VCN IN sub INS VCNS INS} {
        set counts [dict create ref [dict get $plan $bank reference]]
        dict for {bit count} [dict get $plan $bank legs] {
            dict set counts $bit $count
        }
        set width [dict get $units $bank w]
        set length [dict get $units $bank l]
        lassign [Grid [tcl::mathop::+ {*}[dict values $counts]] $width $length] rows columns
        set grid [placement $counts $rows $columns]

        # Drain net of each leg
        set drains [dict create ref $reference]
        dict for {bit count} [dict get $plan $bank legs] {
            dict set drains $bit y_[string tolower $bit]
        }
        dict set banks $bank [dict create kind nfet w $width l $length gate $gate bias $bias \
            counts $counts drains $drains grid $grid]
    }

    # Leg switches to OUT and to AVDD
    set switches {}
    foreach bit {D11 D10 D9 D8 D7 D6} {
        set drain y_[string tolower $bit]
        lappend switches [dict create name [string tolower $bit]_s leg $bit role switch kind nfet \
            w [dict get $switch w] l [dict get $switch l] nf [dict get $switch nf] \
            a $drain b OUT g $bit]
        lappend switches [dict create name [string tolower $bit]_d leg $bit role steer kind nfet \
            w [dict get $switch w] l [dict get $switch l] nf [dict get $switch nf] \
            a AVDD b $drain g ${bit}B]
    }

    dict create cell pta_mirror_n \
        ports {IN INS OUT VCN VCNS D6 D7 D8 D9 D10 D11 D6B D7B D8B D9B D10B D11B AVDD VSS} \
        banks $banks switches $switches
}
