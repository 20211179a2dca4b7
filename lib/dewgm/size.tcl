# Mirror bank sizing and row plan

package require Tcl 8.6
package require dewgm::util
package require dewgm::coarse
package provide dewgm::size 0.1

namespace eval ::dewgm::size {
    namespace export mirror_n

    # Fingers in one drawn row, so that the bank stays near square
    variable row_fingers 64

    # Leg switches: two 1 um fingers at the shortest thick-oxide length,
    # OUT on the shared middle diffusion. At 125 C the junction of that
    # diffusion is the leakage left in OUT. The drop across a switch only
    # raises the cascode drain.
    variable switch {w 1000 l 500 nf 2}

    variable leg_order {ref D11 D10 D9 D8 D7 D6}
}

# Split n fingers into rows of at most row_fingers, as even as they come
proc ::dewgm::size::Rows {fingers} {
    variable row_fingers
    set count [expr {($fingers + $row_fingers - 1) / $row_fingers}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [expr {$fingers / $count + ($index < $fingers % $count ? 1 : 0)}]
    }
    return $rows
}

proc ::dewgm::size::Row {name leg role kind width length fingers a b gate} {
    dict create name $name leg $leg role $role kind $kind w $width l $length \
        nf $fingers a $a b $b g $gate
}

# NMOS bank CM3: low-voltage cascode mirror, reference plus six legs.
# An off leg is cut from OUT by its series switch and steered to AVDD by a
# second switch on the complement bit. Left floating, the leg would pull
# the series switch source to VSS and leave the switch at V_GS = 0 with
# AVDD/2 across it, which leaks nanoamps into OUT at ss and 125 C.
proc ::dewgm::size::mirror_n {design} {
    variable switch
    variable leg_order

    set r [::dewgm::coarse::ratio]
    set plan [::dewgm::coarse::finger_plan $r]
    set width [expr {round([dict get $design unit_finger w] * 1000)}]
    set length [expr {round([dict get $design unit_finger l] * 1000)}]

    set rows {}
    foreach leg $leg_order {
        if {$leg eq "ref"} {
            set fingers [dict get $plan reference]
            set x x_ref
            set y IN
        } else {
            set fingers [dict get $plan legs $leg]
            set x x_[string tolower $leg]
            set y y_[string tolower $leg]
        }
        set tag [string tolower $leg]

        # Mirror rows
        set index 0
        foreach count [Rows $fingers] {
            lappend rows [Row ${tag}_m$index $leg mirror nfet $width $length $count VSS $x IN]
            incr index
        }

        # Cascode rows
        set index 0
        foreach count [Rows $fingers] {
            lappend rows [Row ${tag}_c$index $leg cascode nfet $width $length $count $x $y VCN]
            incr index
        }

        # Leg switches to OUT and to AVDD
        if {$leg ne "ref"} {
            lappend rows [Row ${tag}_s $leg switch nfet [dict get $switch w] \
                [dict get $switch l] [dict get $switch nf] $y OUT $leg]
            lappend rows [Row ${tag}_d $leg steer nfet [dict get $switch w] \
                [dict get $switch l] [dict get $switch nf] AVDD $y ${leg}B]
        }
    }

    dict create cell pta_mirror_n \
        ports {IN OUT VCN D6 D7 D8 D9 D10 D11 D6B D7B D8B D9B D10B D11B AVDD VSS} \
        r $r plan $plan rows $rows
}
