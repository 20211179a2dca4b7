# Headroom of the mirror banks

package require Tcl 8.6
package require dewgm::util
package require dewgm::tables
package provide dewgm::headroom 0.1

namespace eval ::dewgm::headroom {
    namespace export margins refusals

    variable limit 0.1
    variable floor 0.05
    variable iterations 60

    # Banks of the drawn mirrors: device, reference count key, and the
    # nets that the output cascodes drive. An output is OUT (AVDD/2), a
    # diode-connected input of another bank (its gate voltage), or AVDD
    # or VSS through a steering switch.
    variable banks {
        cm3_main   {kind nfet reference main outputs {OUT out}}
        cm3_sub    {kind nfet reference sub outputs {OUT out}}
        turnaround {kind nfet reference feed outputs {TOUT cm1_sub}}
        cm1_main   {kind pfet reference main outputs {OUT out FEED1 turnaround}}
        cm1_sub    {kind pfet reference sub outputs {OUT out}}
        cm2        {kind pfet reference main outputs {OUT2 cm3_main FEED2 cm3_sub}}
    }
}

# Gate voltage magnitude of a unit at a current and drain voltage
proc ::dewgm::headroom::Gate {tables corner kind unit current vds vsb} {
    lassign $unit w l
    ::dewgm::tables::vgs_for $tables $corner $kind $w $l $current $vds $vsb
}

proc ::dewgm::headroom::Point {tables corner kind unit vgs vds vsb} {
    lassign $unit w l
    ::dewgm::tables::at $tables $corner $kind $w $l $vgs $vds $vsb
}

# Unit current of each bank at the input current I1
proc ::dewgm::headroom::Currents {plan current} {
    set main [expr {$current / [dict get $plan main reference]}]
    set sub [expr {$main * [dict get $plan main feed] / [dict get $plan sub reference]}]
    dict create cm3_main $main cm3_sub $sub turnaround $main cm1_main $main cm1_sub $sub cm2 $main
}

# Reference of one bank, biased as the cells' guides ask: the cascode gate
# held at the mirror gate plus the shift, the cascode's drain on the mirror
# gate. The mirror finger's V_DS is solved with the cascode's body effect.
# V_DS is read at no less than the tables' lowest value, where V_DSAT
# hardly moves, so that a squeezed finger still gets a (negative) margin.
proc ::dewgm::headroom::Reference {tables corner kind unit current shift} {
    variable floor
    variable iterations

    # Bisect f(V_DS) = V_GS + shift - V_GS,cascode - V_DS, which falls with V_DS
    set low $floor
    set high [expr {$shift + 1.0}]
    if {[Residual $tables $corner $kind $unit $current $shift $low] <= 0} {
        set high $low
    }
    for {set step 0} {$step < $iterations && $high - $low > 1e-5} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Residual $tables $corner $kind $unit $current $shift $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$high - $low > 1e-5} {
        ::dewgm::util::fail "headroom: the $kind reference at $corner did not settle in $iterations steps"
    }
    set middle $high

    set vgs [Gate $tables $corner $kind $unit $current $middle 0.0]
    set inner [expr {$vgs - $middle}]
    set cascode_vgs [Gate $tables $corner $kind $unit $current [expr {max($inner, $floor)}] $middle]
    set mirror [Point $tables $corner $kind $unit $vgs $middle 0.0]
    set cascode [Point $tables $corner $kind $unit $cascode_vgs [expr {max($inner, $floor)}] $middle]
    dict create gate $vgs middle $middle \
        mirror [expr {$middle - [dict get $mirror vdsat]}] \
        cascode [expr {$inner - [dict get $cascode vdsat]}] \
        cascode_vdsat [dict get $cascode vdsat]
}

proc ::dewgm::headroom::Residual {tables corner kind unit current shift middle} {
    variable floor
    set vgs [Gate $tables $corner $kind $unit $current $middle 0.0]
    set inner [expr {max($vgs - $middle, $floor)}]
    set cascode_vgs [Gate $tables $corner $kind $unit $current $inner $middle]
    expr {$vgs + $shift - $cascode_vgs - $middle}
}

# Margins V_DS - V_DSAT of every saturated mirror device at one corner and
# input current: {bank device margin}
proc ::dewgm::headroom::Corner {tables corner avdd plan units shifts current} {
    variable banks
    set currents [Currents $plan $current]

    # References first, for the gate voltages that outputs drive
    set references {}
    dict for {bank entry} $banks {
        dict set references $bank [Reference $tables $corner [dict get $entry kind] \
            [dict get $units $bank] [dict get $currents $bank] [dict get $shifts $bank]]
    }

    set rows {}
    dict for {bank entry} $banks {
        set kind [dict get $entry kind]
        set reference [dict get $references $bank]
        set shift [dict get $shifts $bank]
        lappend rows [list $bank mirror [dict get $reference mirror]]
        lappend rows [list $bank reference_cascode [dict get $reference cascode]]

        # Output cascodes, drain voltage measured from the bank's rail
        foreach {net load} [dict get $entry outputs] {
            if {$load eq "out"} {
                set drain [expr {$avdd / 2.0}]
            } else {
                set gate [dict get $references $load gate]
                set drain [expr {[dict get $banks $load kind] eq $kind ? $gate : $avdd - $gate}]
            }
            set vds [expr {$drain - [dict get $reference middle]}]
            set vdsat [dict get $reference cascode_vdsat]
            lappend rows [list $bank cascode_$net [expr {$vds - $vdsat}]]
        }
    }
    return $rows
}

# Margin table at codes (10, 0) and (10, 63) of every corner: a list of
# {corner code bank device margin}. I1 at f = 0 is I1 at f = 63 over K.
proc ::dewgm::headroom::margins {design tables plan units k} {
    set rows {}
    set shifts [dict get $design cascode_shift]
    set top [dict get $design input_current]
    dict for {corner settings} [::dewgm::tables::corners] {
        set avdd [dict get $settings avdd]
        foreach {code current} [list 0 [expr {$top / $k}] 63 $top] {
            foreach row [Corner $tables $corner $avdd $plan $units $shifts $current] {
                lappend rows [list $corner "10,$code" {*}$row]
            }
        }
    }
    return $rows
}

# Rows below the limit, smallest first
proc ::dewgm::headroom::refusals {rows} {
    variable limit
    set misses {}
    foreach row $rows {
        if {[lindex $row end] < $limit} {
            lappend misses $row
        }
    }
    lsort -real -index end $misses
}

# Smallest margin of a table
proc ::dewgm::headroom::smallest {rows} {
    if {![llength $rows]} {
        ::dewgm::util::fail "headroom: no margin rows"
    }
    lindex [lsort -real -index end $rows] 0
}
