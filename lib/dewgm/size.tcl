# Common-centroid placement of the mirror banks

package require Tcl 8.6
package require dewgm::util
package provide dewgm::size 0.1

namespace eval ::dewgm::size {
    namespace export placement centroids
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
    lassign [Half $rows $columns] half centre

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
    lassign [Singles $grid $singles $half $rows $columns] grid taken

    # Deal the pairs out by share
    set free [lmap slot $half {
        if {$slot in $taken} continue
        set slot
    }]
    Deal $grid $pairs $free $rows $columns
}

# Slots of the first half of a grid in a serpentine walk, less the centre
# slot, and the centre slot of an odd grid: {half centre}
proc ::dewgm::size::Half {rows columns} {
    set slots [expr {$rows * $columns}]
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
    list $half $centre
}

# Odd legs in the slots of half nearest the centre, two legs to a slot and
# its image: {grid taken}
proc ::dewgm::size::Singles {grid singles half rows columns} {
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
    list $grid $taken
}

# Pairs of each leg on the free slots and their images, in the order of
# free, each pair to the leg furthest behind its share. Slots left over
# stay dummies.
proc ::dewgm::size::Deal {grid pairs free rows columns} {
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
