# Fine DAC cell pta_dac

package require Tcl 8.6
package require dewgm::util
package require dewgm::netlist
package require dewgm::magic
package provide dewgm::cell::dac 0.1

namespace eval ::dewgm::cell::dac {
    namespace export check grids netlist plan layout drawn

    variable ports {IREF VREFM VREFP VTAIL F0 F1 F2 F3 F4 F5 F0B F1B F2B F3B F4B F5B AVDD VSS}
    variable keys {cell ports groups string switch}
    variable group_keys {kind w l count drain gate source}

    # Mirror blocks and their groups; the reference block is an array, the
    # others one row each
    variable blocks {
        bias {bias_diode bias_leg}
        reference {reference minus_leg plus_leg}
        replica {replica_minus replica_plus}
    }
    variable array_block reference
    variable aspect_limit 2.0

    variable segments 63
    variable levels 6

    # Bars of res_xhigh_po_0p35 from the generator with guard 0, in nm. The
    # body is drawn 160 nm shorter than l and centred on the origin, each
    # head is 2160 long, and the head's metal 1 is 250 wide from 25 nm past
    # the body to 30 nm short of the head end.
    variable bar_model sky130_fd_pr__res_xhigh_po_0p35
    variable bar_width 350
    variable body_short 160
    variable head 2160
    variable head_half 125
    variable head_outer 30

    # A finger narrower than 480 nm gets its HVI widened to 840 nm inside
    # the generated cell only, and neighbouring fingers then leave slivers
    # of HVI spacing (hvi.2a) between them.
    variable least_width 480

    # Shortest bar of the generator and the grid of the lengths
    variable shortest 500
    variable grid 5

    # Bars closer than 1270 nm share one URPM shape; further apart their
    # implants leave a gap under the 840 nm of rpm.2. Magic's gds write then
    # reports that parent and child disagree on URPM at both string ends,
    # where a bar cell's own 1270 nm URPM reaches past the merged one. The
    # GDS keeps the wider shapes, which pass the kit's DRC.
    variable implant_reach 1270

    # Metal 3 from a landing via to the middle of a jog on the same track:
    # 200 nm of track past the via, 300 nm of spacing, half the 400 nm jog
    variable jog_clear 700
}

proc ::dewgm::cell::dac::Whole {what value least step} {
    ::dewgm::util::whole_nm "dac: $what" $value $least $step
}

# Refuse a description that the netlist and layout cannot draw
proc ::dewgm::cell::dac::check {dac} {
    variable ports
    variable keys
    variable blocks

    if {[catch {dict size $dac}]} {
        ::dewgm::util::fail "dac: the description is not a dict"
    }
    foreach key $keys {
        if {![dict exists $dac $key]} {
            ::dewgm::util::fail "dac: the description has no '$key'"
        }
    }
    if {[dict get $dac ports] ne $ports} {
        ::dewgm::util::fail "dac: ports are '[dict get $dac ports]', not '$ports' in that order"
    }

    # Groups
    set groups [dict get $dac groups]
    if {[catch {dict size $groups}]} {
        ::dewgm::util::fail "dac: groups is not a dict"
    }
    dict for {block names} $blocks {
        foreach name $names {
            Check_group $groups $name
        }
        Check_block $groups $block $names
    }
    set known [concat {*}[dict values $blocks]]
    foreach name [dict keys $groups] {
        if {$name ni $known} {
            ::dewgm::util::fail "dac: group '$name' belongs to no block"
        }
    }

    Check_string [dict get $dac string]
    Check_switch [dict get $dac switch]
    return $dac
}

# Refuse a mirror group that is missing or incomplete, of an unknown kind,
# without fingers or off the finger grid
proc ::dewgm::cell::dac::Check_group {groups name} {
    variable group_keys
    variable least_width
    if {![dict exists $groups $name]} {
        ::dewgm::util::fail "dac: group $name is missing"
    }
    set group [dict get $groups $name]
    foreach key $group_keys {
        if {[catch {dict exists $group $key} found] || !$found} {
            ::dewgm::util::fail "dac: group $name has no '$key'"
        }
    }
    set kind [dict get $group kind]
    if {$kind ni {nfet pfet}} {
        ::dewgm::util::fail "dac: group $name has kind '$kind', not nfet or pfet"
    }
    set count [dict get $group count]
    if {![string is integer -strict $count] || $count < 1} {
        ::dewgm::util::fail "dac: group $name has count '$count', not a whole number of at least 1"
    }
    Whole "group $name W" [dict get $group w] $least_width 10
    Whole "group $name L" [dict get $group l] 500 10
    set body [::dewgm::netlist::body $kind]
    if {[dict get $group source] ne $body} {
        ::dewgm::util::fail "dac: group $name has its source on [dict get $group source], not on $body under its fingers"
    }
}

# Refuse a mirror block whose groups differ in kind or finger size, or
# whose fingers can neither share a gate line nor be diodes
proc ::dewgm::cell::dac::Check_block {groups block names} {
    # One kind and finger size per block
    set first [dict get $groups [lindex $names 0]]
    foreach name [lrange $names 1 end] {
        foreach key {kind w l} {
            if {[dict get $groups $name $key] ne [dict get $first $key]} {
                ::dewgm::util::fail "dac: group $name has $key [dict get $groups $name $key], unlike [lindex $names 0] in the $block block"
            }
        }
    }

    # A common gate takes a gate line; otherwise each finger is a diode
    set gates [lsort -unique [lmap name $names {dict get $groups $name gate}]]
    if {[llength $gates] == 1} {
        set least $::dewgm::magic::minimum_length
        if {[dict get $first l] < $least} {
            ::dewgm::util::fail "dac: $block block has L = [dict get $first l] nm, below the $least nm that leaves room for the gate via"
        }
    } else {
        foreach name $names {
            if {[dict get $groups $name gate] ne [dict get $groups $name drain]} {
                ::dewgm::util::fail "dac: $block block has gates [join $gates {, }], and group $name is not diode-connected"
            }
        }
    }
}

# Refuse a string of another model or width, or with a segment off the
# length grid
proc ::dewgm::cell::dac::Check_string {string} {
    variable segments
    variable bar_model
    variable bar_width
    variable shortest
    variable grid
    foreach key {model w lengths} {
        if {[catch {dict exists $string $key} found] || !$found} {
            ::dewgm::util::fail "dac: string has no '$key'"
        }
    }
    if {[dict get $string model] ne $bar_model} {
        ::dewgm::util::fail "dac: string model is '[dict get $string model]', not $bar_model"
    }
    if {[dict get $string w] ne $bar_width} {
        ::dewgm::util::fail "dac: string W is '[dict get $string w]' nm, not the $bar_width nm of $bar_model"
    }
    set lengths [dict get $string lengths]
    if {[llength $lengths] != $segments} {
        ::dewgm::util::fail "dac: string has [llength $lengths] lengths, not $segments"
    }
    set index 0
    foreach length $lengths {
        Whole "string segment $index length" $length $shortest $grid
        incr index
    }
}

# Refuse switches that are not nfets or are off the finger grid
proc ::dewgm::cell::dac::Check_switch {switch} {
    variable least_width
    foreach key {kind w l} {
        if {[catch {dict exists $switch $key} found] || !$found} {
            ::dewgm::util::fail "dac: switch has no '$key'"
        }
    }
    if {[dict get $switch kind] ne "nfet"} {
        ::dewgm::util::fail "dac: switch kind is '[dict get $switch kind]'; the tree is drawn in nfets"
    }
    Whole "switch W" [dict get $switch w] $least_width 10
    Whole "switch L" [dict get $switch l] 500 10
}

# Tap net of the string
proc ::dewgm::cell::dac::Tap {index} {
    variable segments
    if {$index == 0} {
        return VREFM
    }
    if {$index == $segments} {
        return VREFP
    }
    return T$index
}

# Mirror rows: height of a row from its diffusion bottom to the next and
# the height of each drain bus. The band up to the next row is at least a
# ring side, so that a block stacked above keeps its distance.
proc ::dewgm::cell::dac::Row {w buses} {
    set bus_pitch $::dewgm::magic::bus_pitch
    set heights {}
    for {set index 1} {$index <= $buses} {incr index} {
        lappend heights [expr {$w + $index * $bus_pitch}]
    }
    set pitch [expr {[lindex $heights end] + $::dewgm::magic::pad_long + $::dewgm::magic::bus_clear \
        + [lindex [::dewgm::magic::tap_row] 3]}]
    set least [expr {$w + $::dewgm::magic::tap_above + $::dewgm::magic::ring_width + $::dewgm::magic::tap_below}]
    list [expr {max($pitch, $least)}] $heights
}

# Drain nets of a block's groups in order
proc ::dewgm::cell::dac::Drains {groups names} {
    ::dewgm::magic::Unique [lmap name $names {dict get $groups $name drain}]
}

# Rows and columns of the array block: the fewest slots with its sides
# within the aspect limit, then the squarest
proc ::dewgm::cell::dac::Shape {total pitch_x pitch_y} {
    variable aspect_limit
    set best {}
    for {set columns 1} {$columns <= $total} {incr columns} {
        set rows [expr {($total + $columns - 1) / $columns}]
        set width [expr {($columns + 2.0) * $pitch_x}]
        set height [expr {$rows * double($pitch_y)}]
        set aspect [expr {max($width, $height) / min($width, $height)}]
        set key [list [expr {$aspect > $aspect_limit}] [expr {($columns + 2) * $rows}] $aspect]
        if {![llength $best] || [Before $key [lindex $best 0]]} {
            set best [list $key $rows $columns]
        }
    }
    lrange $best 1 2
}

# Whether key sorts before other, value by value
proc ::dewgm::cell::dac::Before {key other} {
    foreach value $key against $other {
        if {$value < $against} {
            return 1
        }
        if {$value > $against} {
            return 0
        }
    }
    return 0
}

# Common-centroid slots of a grid. Slot i and slot size-1-i lie point
# symmetric about the centre; a group takes whole pairs, interleaved by its
# share from the centre out. An odd group leaves one finger: one goes to
# the centre slot, the others share pairs nearest it. Fillers take the
# outermost pairs.
proc ::dewgm::cell::dac::Centroid {counts rows columns} {
    set size [expr {$rows * $columns}]
    set pairs {}
    for {set i 0} {$i < $size / 2} {incr i} {
        set dr [expr {2 * ($i / $columns) - ($rows - 1)}]
        set dc [expr {2 * ($i % $columns) - ($columns - 1)}]
        lappend pairs [list $i [expr {$dr * $dr + $dc * $dc}]]
    }
    set order [lmap pair [lsort -integer -index 1 $pairs] {lindex $pair 0}]
    set slots [lrepeat $size dummy]

    # Whole pairs and odd fingers
    set shares {}
    set singles {}
    dict for {label count} $counts {
        if {$count % 2} {
            lappend singles $label
        }
        if {$count / 2} {
            dict set shares $label [expr {$count / 2}]
        }
    }

    # Centre slot
    if {$size % 2} {
        set centre [lindex $singles 0]
        foreach label $singles {
            if {$centre eq "dummy" || ($label ne "dummy" && [dict get $counts $label] > [dict get $counts $centre])} {
                set centre $label
            }
        }
        lset slots [expr {$size / 2}] $centre
        set singles [lreplace $singles [lsearch -exact $singles $centre] [lsearch -exact $singles $centre]]
    }

    # Fillers outermost
    if {[dict exists $shares dummy]} {
        for {set k 0} {$k < [dict get $shares dummy]} {incr k} {
            set order [lrange $order 0 end-1]
        }
        dict unset shares dummy
    }

    # Odd fingers nearest the centre
    foreach {first second} $singles {
        set i [lindex $order 0]
        set order [lrange $order 1 end]
        lset slots $i $first
        lset slots [expr {$size - 1 - $i}] $second
    }

    # Whole pairs by share
    set total [tcl::mathop::+ 0 {*}[dict values $shares]]
    set given [dict map {label share} $shares {set share 0}]
    set k 0
    foreach i $order {
        incr k
        set chosen {}
        dict for {label share} $shares {
            set deficit [expr {double($k) * $share / $total - [dict get $given $label]}]
            if {$chosen eq {} || $deficit > $best + 1e-9
                    || (abs($deficit - $best) <= 1e-9 && $share < [dict get $shares $chosen])} {
                set chosen $label
                set best $deficit
            }
        }
        dict incr given $chosen
        lset slots $i $chosen
        lset slots [expr {$size - 1 - $i}] $chosen
    }

    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $slots [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# Slots of every mirror block in rows, a dummy at each row end
proc ::dewgm::cell::dac::grids {dac} {
    variable blocks
    variable array_block
    set groups [dict get $dac groups]
    set result {}
    dict for {block names} $blocks {
        set counts {}
        foreach name $names {
            dict set counts $name [dict get $groups $name count]
        }
        set total [tcl::mathop::+ {*}[dict values $counts]]
        set first [dict get $groups [lindex $names 0]]
        if {$block eq $array_block} {
            set pitch_x [expr {[dict get $first l] + 2 * $::dewgm::magic::diffusion + $::dewgm::magic::column_gap}]
            set pitch_y [lindex [Row [dict get $first w] [llength [Drains $groups $names]]] 0]
            lassign [Shape $total $pitch_x $pitch_y] rows columns
        } else {
            set rows 1
            set columns $total
        }
        set fillers [expr {$rows * $columns - $total}]
        if {$fillers} {
            dict set counts dummy $fillers
        }
        dict set result $block [lmap slots [Centroid $counts $rows $columns] {list dummy {*}$slots dummy}]
    }
    return $result
}

# Fingers of a block in drawing order: {name label row column}
proc ::dewgm::cell::dac::Fingers {block grid} {
    set fingers {}
    set numbers {}
    set row 0
    foreach slots $grid {
        set column 0
        foreach label $slots {
            set prefix [expr {$label eq "dummy" ? "${block}_dummy" : $label}]
            dict incr numbers $prefix
            lappend fingers [list ${prefix}_[expr {[dict get $numbers $prefix] - 1}] $label $row $column]
            incr column
        }
        incr row
    }
    return $fingers
}

# Segments and the end dummies: {name a b length}
proc ::dewgm::cell::dac::Resistors {dac} {
    variable segments
    set lengths [dict get $dac string lengths]
    set result {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend result [list string_$i [Tap $i] [Tap [expr {$i + 1}]] [lindex $lengths $i]]
    }
    lappend result [list string_dummy_0 VSS VSS [lindex $lengths 0]] \
        [list string_dummy_1 VSS VSS [lindex $lengths end]]
}

# Switches of the tree: {name input gate output level index}. Level k
# switches input i to node N<k>_<i/2> on F<k-1>B when i is even and on
# F<k-1> when it is odd; level 1 takes the taps, the last node is VTAIL.
proc ::dewgm::cell::dac::Tree {} {
    variable levels
    set switches {}
    for {set level 1} {$level <= $levels} {incr level} {
        set inputs [expr {1 << ($levels - $level + 1)}]
        for {set i 0} {$i < $inputs} {incr i} {
            set input [expr {$level == 1 ? [Tap $i] : "N[expr {$level - 1}]_$i"}]
            set output [expr {$level == $levels ? "VTAIL" : "N${level}_[expr {$i / 2}]"}]
            set gate F[expr {$level - 1}][expr {$i % 2 ? "" : "B"}]
            lappend switches [list switch_${level}_$i $input $gate $output $level $i]
        }
    }
    return $switches
}

# Netlist of the cell, one instance for every drawn device
proc ::dewgm::cell::dac::netlist {dac source} {
    variable bar_model
    variable blocks
    check $dac
    set groups [dict get $dac groups]
    set text ""

    # Mirror blocks
    dict for {block grid} [grids $dac] {
        append text "* $block block, [llength $grid] rows\n"
        foreach finger [Fingers $block $grid] {
            lassign $finger name label
            if {$label eq "dummy"} {
                set first [dict get $groups [lindex [dict get $blocks $block] 0]]
                set rail [::dewgm::netlist::body [dict get $first kind]]
                append text [::dewgm::netlist::Device $name $rail $rail $rail [dict get $first kind] \
                    [dict get $first w] [dict get $first l]]
            } else {
                set group [dict get $groups $label]
                append text [::dewgm::netlist::Device $name [dict get $group drain] [dict get $group gate] \
                    [dict get $group source] [dict get $group kind] [dict get $group w] [dict get $group l]]
            }
        }
    }

    # String
    append text "* string, dummies at both ends\n"
    set width [::dewgm::netlist::Length [dict get $dac string w]]
    foreach resistor [Resistors $dac] {
        lassign $resistor name a b length
        append text "X$name $a $b VSS $bar_model W=$width L=[::dewgm::netlist::Length $length]\n"
    }

    # Switch tree
    append text "* switch tree\n"
    set switch [dict get $dac switch]
    foreach item [Tree] {
        lassign $item name input gate output
        append text [::dewgm::netlist::Device $name $input $gate $output nfet [dict get $switch w] [dict get $switch l]]
    }
    ::dewgm::netlist::subcircuit [dict get $dac cell] [dict get $dac ports] $source $text
}

# Strip of a switch taken down from its diffusion bottom to a metal 2 line
proc ::dewgm::cell::dac::Drop {x base y net} {
    namespace upvar ::dewgm::magic strip_metal1 strip_metal1 pad_long pad_long
    lassign $strip_metal1 inner outer
    set half [expr {($outer - $inner) / 2}]
    list [list metal1 [expr {$x - $half}] [expr {$y - $pad_long}] [expr {$x + $half}] $base $net] \
        {*}[::dewgm::magic::Via1 $x $y $net]
}

# Base of the next row above a row whose diffusion ends at top and whose
# metal 1 ends at metal: a ring side of tap between, and the tap row's
# metal 1 clear of the row's
proc ::dewgm::cell::dac::Next {top metal} {
    namespace upvar ::dewgm::magic tap_above tap_above tap_below tap_below ring_width ring_width bus_clear bus_clear
    expr {max($top + $tap_above + $ring_width + $tap_below, $metal + $bus_clear + [lindex [::dewgm::magic::tap_row] 3])}
}

# Rail line of a block from a via on the right end of its top tap row
proc ::dewgm::cell::dac::Rail {x1 last net} {
    namespace upvar ::dewgm::magic ring_width ring_width pad_long pad_long
    set stub [::dewgm::magic::Stub [expr {$x1 - $ring_width}] $last $net]
    list [list $net [dict get $stub y] [expr {[dict get $stub x] - $pad_long}]] [dict get $stub shapes]
}

# Geometry of a mirror block's fingers and rows, in nm
proc ::dewgm::cell::dac::Mirror_frame {dac block} {
    variable blocks
    namespace upvar ::dewgm::magic diffusion diffusion column_gap column_gap strip_li strip_li \
        strip_metal1 strip_metal1

    set groups [dict get $dac groups]
    set names [dict get $blocks $block]
    set first [dict get $groups [lindex $names 0]]
    set kind [dict get $first kind]
    set w [dict get $first w]
    set l [dict get $first l]
    set device [::dewgm::magic::Device $kind]
    lassign [dict get $device gate_li] low high
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    set gates [lsort -unique [lmap name $names {dict get $groups $name gate}]]
    set drains [Drains $groups $names]
    lassign [Row $w [llength $drains]] pitch_y heights
    set half [expr {$l / 2}]
    dict create kind $kind w $w l $l rail [::dewgm::netlist::body $kind] \
        strap [dict get $device strap] shift [dict get $device shift] low $low high $high \
        li_in $li_in li_out $li_out metal_in $metal_in metal_out $metal_out \
        common [expr {[llength $gates] == 1 ? [lindex $gates 0] : ""}] drains $drains \
        pitch_y $pitch_y heights $heights half $half pitch_x [expr {$l + 2 * $diffusion + $column_gap}] \
        column [expr {$half + $diffusion / 2}] tap [lindex [::dewgm::magic::tap_row] 3] \
        tie [expr {$li_out - $li_in}]
}

# One mirror block in rows inside its tap ring, lower left corner at x0 y0.
# Every finger has its gate contact below and its source strip down to the
# tap row. A common gate runs on a line under each row; a block of several
# gates ties each finger's gate to its drain strip in li. Drains rise to a
# bus each above the row. Dummies have both strips on the tap row and the
# gate tied to the left strip.
proc ::dewgm::cell::dac::Mirror {dac block grid x0 y0} {
    namespace upvar ::dewgm::magic diffusion diffusion ring_width ring_width ring_gap ring_gap \
        tap_below tap_below
    set frame [Mirror_frame $dac $block]
    dict with frame {}

    # Columns and row bases
    set first_x [expr {$x0 + $ring_width + $ring_gap + $diffusion + $half}]
    set columns [llength [lindex $grid 0]]
    set rows [llength $grid]
    set x1 [expr {$first_x + ($columns - 1) * $pitch_x + $half + $diffusion + $ring_gap + $ring_width}]
    set bases {}
    set tops {}
    for {set row 0} {$row <= $rows} {incr row} {
        set base [expr {$y0 + $tap_below + $ring_width + $row * $pitch_y}]
        lappend bases $base
        if {$row < $rows} {
            lappend tops [expr {$base + $w}]
        }
    }
    lassign [Mirror_fingers $dac $block $grid $frame $first_x $bases] devices shapes starts

    # Gate line and buses of each row, and the rail
    set lines {}
    dict for {row found} $starts {
        set base [lindex $bases $row]
        dict for {net start} $found {
            if {$net eq "gate"} {
                lappend lines [list $common [expr {$base - $strap}] $start]
            } else {
                lappend lines [list $net [expr {$base + [lindex $heights [lsearch -exact $drains $net]]}] $start]
            }
        }
    }
    lassign [Rail $x1 [lindex $bases end] $rail] line stub
    lappend lines $line
    lappend shapes {*}$stub

    set nets [::dewgm::magic::Unique [list {*}[expr {$common ne "" ? [list $common] : {}}] {*}$drains $rail]]
    set makes [list [list ${block}_finger sky130_fd_pr__${kind}_g5v0d10v5 \
        [list w [::dewgm::magic::Um $w] l [::dewgm::magic::Um $l] nf 1 topc 0 botc 1 viagate 0]]]
    dict create name $block kind $kind rail $rail x0 $x0 y0 $y0 x1 $x1 \
        y1 [expr {[lindex $bases end] - $tap_below}] ring [::dewgm::magic::Ring $x0 $x1 $bases $tops $kind $rail] \
        devices $devices shapes $shapes lines $lines nets $nets makes $makes stub {} \
        rows $rows columns $columns
}

# Fingers of a mirror block placed from the first column at first_x on the
# row bases, as {devices shapes starts} where starts holds the left end of
# each row's gate line and buses
proc ::dewgm::cell::dac::Mirror_fingers {dac block grid frame first_x bases} {
    namespace upvar ::dewgm::magic pad_long pad_long
    dict with frame {}
    set groups [dict get $dac groups]
    set key ${block}_finger
    set devices {}
    set shapes {}
    set starts {}
    foreach finger [Fingers $block $grid] {
        lassign $finger name label row index
        set x [expr {$first_x + $index * $pitch_x}]
        set base [lindex $bases $row]
        lappend devices [list $key $x [expr {$base + $w / 2 - $shift}]]
        lappend shapes [list metal1 [expr {$x - $half - $metal_out}] [expr {$base - $tap}] \
            [expr {$x - $half - $metal_in}] $base $rail]
        if {$label eq "dummy"} {
            lappend shapes \
                [list metal1 [expr {$x + $half + $metal_in}] [expr {$base - $tap}] [expr {$x + $half + $metal_out}] $base $rail] \
                [list locali [expr {$x - $half - $li_out}] [expr {$base - $high}] [expr {$x - $half - $li_in}] $base $rail] \
                [list locali [expr {$x - $half - $li_out}] [expr {$base - $high}] [expr {$x - $half + $tie}] \
                    [expr {$base - $low}] $rail]
            continue
        }

        set drain [dict get $groups $label drain]
        if {$common ne ""} {
            foreach shape [::dewgm::magic::Gate_via [expr {$base - $strap}] gate] {
                lassign $shape layer a b c d
                lappend shapes [list $layer [expr {$x + $a}] $b [expr {$x + $c}] $d $common]
            }
            if {![dict exists $starts $row gate]} {
                dict set starts $row gate [expr {$x - $pad_long}]
            }
        } else {
            lappend shapes \
                [list locali [expr {$x + $half + $li_in}] [expr {$base - $high}] [expr {$x + $half + $li_out}] $base $drain] \
                [list locali [expr {$x + $half - $tie}] [expr {$base - $high}] [expr {$x + $half + $li_out}] \
                    [expr {$base - $low}] $drain]
        }
        set bus [expr {$base + [lindex $heights [lsearch -exact $drains $drain]]}]
        lappend shapes [list metal1 [expr {$x + $half + $metal_in}] [expr {$base + $w}] \
            [expr {$x + $half + $metal_out}] [expr {$bus + $pad_long}] $drain] \
            {*}[::dewgm::magic::Via1 [expr {$x + $column}] $bus $drain]
        if {![dict exists $starts $row $drain]} {
            dict set starts $row $drain [expr {$x + $column - $pad_long}]
        }
    }
    list $devices $shapes $starts
}

# A pfet block in its n-well inside a p-tap guard ring on VSS
proc ::dewgm::cell::dac::Welled {dac block grid x0 y0} {
    namespace upvar ::dewgm::magic ring_width ring_width guard_gap guard_gap well_over well_over
    set margin [expr {$ring_width + $guard_gap + $well_over}]
    set inner [Mirror $dac $block $grid [expr {$x0 + $margin}] [expr {$y0 + $margin}]]
    set guard [::dewgm::magic::Guard [expr {[dict get $inner x0] - $well_over}] [expr {[dict get $inner y0] - $well_over}] \
        [expr {[dict get $inner x1] + $well_over}] [expr {[dict get $inner y1] + $well_over}]]
    set x1 [dict get $guard x1]
    set y1 [dict get $guard y1]
    set x [expr {$x1 - $ring_width / 2}]
    set y [expr {$y1 - $ring_width / 2}]
    dict set inner ring [list {*}[dict get $guard shapes] {*}[dict get $inner ring]]
    dict lappend inner shapes {*}[::dewgm::magic::Via1 $x $y VSS]
    dict lappend inner lines [list VSS $y [expr {$x - $::dewgm::magic::pad_long}]]
    dict lappend inner nets VSS
    dict merge $inner [dict create x0 [dict get $guard x0] y0 [dict get $guard y0] x1 $x1 y1 $y1]
}

# Bar length the generator is asked for: the next 10 nm, as it centres the body
proc ::dewgm::cell::dac::Drawn {length} {
    expr {10 * (($length + 9) / 10)}
}

# Geometry of the string over the switch tree, in nm: the column centres,
# the bar positions and the heights of the switch rows and the bars
proc ::dewgm::cell::dac::Fine_frame {dac x0 y0} {
    variable segments
    variable levels
    variable bar_width
    variable body_short
    variable head
    variable head_outer
    variable implant_reach
    variable jog_clear
    variable grid
    namespace upvar ::dewgm::magic diffusion diffusion column_gap column_gap stack_gap stack_gap \
        ring_width ring_width ring_gap ring_gap tap_below tap_below bus_pitch bus_pitch \
        bus_clear bus_clear pad_long pad_long via1 via1 gate_inset gate_inset

    set w [dict get $dac switch w]
    set l [dict get $dac switch l]
    set half [expr {$l / 2}]
    set pitch [expr {$l + 2 * $diffusion + $column_gap}]
    set bar_pitch [expr {$pitch / 2}]
    if {$bar_pitch > $implant_reach} {
        ::dewgm::util::fail "dac: switch L of $l nm sets the string bars $bar_pitch nm apart, past the $implant_reach nm at which their implants overlap"
    }
    set device [::dewgm::magic::Device nfet]
    set strap [dict get $device strap]
    set columns [expr {1 << ($levels - 1)}]
    set depth [expr {[lindex [::dewgm::magic::tap_row] 2] - $bus_clear}]
    set lengths [dict get $dac string lengths]

    # Column centres
    set side [expr {max($half + $diffusion, $bar_pitch + $bar_width / 2)}]
    set centre0 [expr {$x0 + $ring_width + $ring_gap + $side}]
    set centres {}
    for {set j 0} {$j < $columns} {incr j} {
        lappend centres [expr {$centre0 + $j * $pitch}]
    }
    set bars {}
    for {set b 0} {$b < $segments} {incr b} {
        lappend bars [expr {$centre0 + $b * $bar_pitch}]
    }

    # Row heights
    set nodes [expr {$levels - 2}]
    set base0 [expr {$y0 + $ring_width + $tap_below}]
    set b0 [expr {$base0 + max(0, $nodes * $bus_pitch + $pad_long - $depth)}]
    set gate0 [expr {$b0 + $w + $strap}]
    set base1 [Next [expr {$b0 + $w}] [expr {$gate0 + (2 * $nodes - 1) * $bus_pitch + $pad_long}]]
    set drop [expr {max($bus_pitch, $jog_clear - $w / 2)}]
    set b1 [expr {$base1 + max(0, $drop + $pad_long - $depth)}]
    set gate1 [expr {$b1 + $w + $strap}]
    set base2 [Next [expr {$b1 + $w}] [expr {$gate1 + $bus_pitch + $pad_long}]]
    set even [expr {$base2 + max(0, $strap + $via1 - $depth)}]
    set odd [expr {$even + $w + max($stack_gap, 2 * $jog_clear - $w)}]
    set base3 [Next [expr {$odd + $w}] [expr {$odd + $w + $strap + $via1}]]
    set bar_tops [lmap length $lengths {expr {$base3 + $length - $body_short + 2 * $head}}]
    set highest [tcl::mathfunc::max {*}$bar_tops]
    set last [Next $highest [expr {$highest - $head_outer}]]

    dict create cell [dict get $dac cell] w $w l $l offset [expr {$half + $diffusion / 2}] strap $strap \
        shift [dict get $device shift] reach [expr {$half - $gate_inset}] columns $columns lengths $lengths \
        x0 $x0 x1 [expr {[lindex $centres end] + $side + $ring_gap + $ring_width}] \
        bar_pitch $bar_pitch centre0 $centre0 centres $centres bars $bars \
        b0 $b0 gate0 $gate0 b1 $b1 node2 [expr {$b1 - $drop}] gate1 $gate1 even $even odd $odd \
        jog [expr {$even + $w / 2 + $jog_clear + $grid * (($odd - $even - 2 * $jog_clear) / (2 * $grid))}] \
        base3 $base3 bar_tops $bar_tops last $last bases [list $base0 $base1 $base2 $base3 $last] \
        tops [list [expr {$b0 + $w}] [expr {$b1 + $w}] [expr {$odd + $w}] $highest]
}

# String over the switch tree in one p-tap ring, lower left corner at x0 y0.
# The tree stands in 32 columns of a switch pitch, two string bars to a
# column, each column with a metal 3 track over either strip. Rows from the
# bottom: levels 3 to 6 with their node lines below and gate lines above,
# level 2, level 1 for the even taps with its gate below and for the odd
# taps above it, then the bars with the even taps at their feet and the odd
# ones at their heads.
proc ::dewgm::cell::dac::Fine {dac x0 y0} {
    variable levels
    namespace upvar ::dewgm::magic tap_below tap_below

    # Draw the rows bottom up and collect their parts
    set frame [Fine_frame $dac $x0 $y0]
    set devices {}
    set shapes {}
    set lines {}
    set starts {}
    set bars [Bars $frame]
    foreach part [list [Deep_levels $frame] [Level_two $frame] [Level_one $frame] $bars \
            [Even_taps $frame] [Odd_taps $frame] [Dummy_heads $frame]] {
        lappend devices {*}[dict get $part devices]
        lappend shapes {*}[dict get $part shapes]
        lappend lines {*}[dict get $part lines]
        set starts [dict merge $starts [dict get $part starts]]
    }

    # Gate lines and the rail
    foreach net [lsort -dictionary [dict keys $starts]] {
        lassign [dict get $starts $net] y start
        lappend lines [list $net $y $start]
    }
    set x1 [dict get $frame x1]
    set last [dict get $frame last]
    lassign [Rail $x1 $last VSS] line stub
    lappend lines $line
    lappend shapes {*}$stub

    set bits {}
    for {set bit 0} {$bit < $levels} {incr bit} {
        lappend bits F$bit
    }
    set size [list w [::dewgm::magic::Um [dict get $frame w]] l [::dewgm::magic::Um [dict get $frame l]] nf 1]
    set makes [list \
        [list switch_top sky130_fd_pr__nfet_g5v0d10v5 [list {*}$size topc 1 botc 0]] \
        [list switch_bottom sky130_fd_pr__nfet_g5v0d10v5 [list {*}$size topc 0 botc 1]]]
    dict create name fine kind nfet rail VSS x0 $x0 y0 $y0 x1 $x1 y1 [expr {$last - $tap_below}] \
        ring [::dewgm::magic::Ring $x0 $x1 [dict get $frame bases] [dict get $frame tops] nfet VSS] \
        devices $devices shapes $shapes lines $lines \
        nets [list VREFM VREFP VTAIL {*}$bits {*}[lmap bit $bits {string cat $bit B}] VSS] makes $makes \
        bars [dict get $bars keys] stub {}
}

# Devices, shapes, lines and gate line starts of one part of the fine
# block, empty where the part has none
proc ::dewgm::cell::dac::Part {args} {
    dict merge {devices {} shapes {} lines {} starts {}} [dict create {*}$args]
}

# Levels 3 to 6: switch k of input i in column 2^(k-2) i + 2^(k-3) - 1
proc ::dewgm::cell::dac::Deep_levels {frame} {
    namespace upvar ::dewgm::magic bus_pitch bus_pitch pad_long pad_long line_half line_half \
        track_over track_over
    dict with frame {}
    set devices {}
    set shapes {}
    set lines {}
    set starts {}
    set points {}
    foreach item [Tree] {
        lassign $item name input gate output level i
        if {$level < 3} {
            continue
        }
        set x [lindex $centres [expr {(1 << ($level - 2)) * $i + (1 << ($level - 3)) - 1}]]
        lappend devices [list switch_top $x [expr {$b0 + $w / 2 + $shift}]]
        if {$level == 3} {
            lappend shapes {*}[::dewgm::magic::Landing [expr {$x - $offset}] [expr {$b0 + $w / 2}] $input] \
                [::dewgm::magic::Track [expr {$x - $offset}] [expr {$b0 + $w / 2 - $track_over}] \
                    [expr {$node2 + $track_over}] $input]
        } else {
            set y [expr {$b0 - ($level - 3) * $bus_pitch}]
            lappend shapes {*}[Drop [expr {$x - $offset}] $b0 $y $input]
            dict lappend points $input [list [expr {$x - $offset}] $y]
        }
        set y [expr {$b0 - ($level - 2) * $bus_pitch}]
        lappend shapes {*}[Drop [expr {$x + $offset}] $b0 $y $output]
        dict lappend points $output [list [expr {$x + $offset}] $y]
        set line [expr {$gate0 + (2 * ($level - 3) + $i % 2) * $bus_pitch}]
        lappend shapes {*}[::dewgm::magic::Gate_bar $x $gate0 $line $reach $gate]
        if {![dict exists $starts $gate]} {
            dict set starts $gate [list $line [expr {$x - $pad_long}]]
        }
    }

    # Join the node strips of each net, VTAIL out to its track
    dict for {net found} $points {
        set xs [lmap point $found {lindex $point 0}]
        set y [lindex $found 0 1]
        set start [expr {[tcl::mathfunc::min {*}$xs] - $pad_long}]
        if {$net eq "VTAIL"} {
            lappend lines [list VTAIL $y $start]
        } else {
            lappend shapes [list metal2 $start [expr {$y - $line_half}] [expr {[tcl::mathfunc::max {*}$xs] + $pad_long}] \
                [expr {$y + $line_half}] $net]
        }
    }
    Part devices $devices shapes $shapes lines $lines starts $starts
}

# Level 2 in every column, nodes joined under each pair
proc ::dewgm::cell::dac::Level_two {frame} {
    namespace upvar ::dewgm::magic bus_pitch bus_pitch pad_long pad_long line_half line_half \
        via2 via2 via2_over via2_over
    dict with frame {}
    set devices {}
    set shapes {}
    set starts {}
    foreach item [Tree] {
        lassign $item name input gate output level i
        if {$level != 2} {
            continue
        }
        set x [lindex $centres $i]
        lappend devices [list switch_top $x [expr {$b1 + $w / 2 + $shift}]]
        lappend shapes {*}[::dewgm::magic::Landing [expr {$x - $offset}] [expr {$b1 + $w / 2}] $input] \
            {*}[Drop [expr {$x + $offset}] $b1 $node2 $output]
        set line [expr {$gate1 + ($i % 2) * $bus_pitch}]
        lappend shapes {*}[::dewgm::magic::Gate_bar $x $gate1 $line $reach $gate]
        if {![dict exists $starts $gate]} {
            dict set starts $gate [list $line [expr {$x - $pad_long}]]
        }
        if {$i % 2 == 0} {
            set left [expr {$x - $offset}]
            lappend shapes [list metal2 [expr {$left - $via2 - $via2_over}] [expr {$node2 - $line_half}] \
                [expr {[lindex $centres [expr {$i + 1}]] + $offset + $pad_long}] [expr {$node2 + $line_half}] $output] \
                [list via2 [expr {$left - $via2}] [expr {$node2 - $via2}] [expr {$left + $via2}] [expr {$node2 + $via2}] $output]
        }
    }
    Part devices $devices shapes $shapes starts $starts
}

# Level 1: the even tap's switch with its gate below, the odd tap's
# above it, their left strips joined on N1. The even tap comes down the
# left track and jogs to the right one under the odd tap's landing.
proc ::dewgm::cell::dac::Level_one {frame} {
    namespace upvar ::dewgm::magic pad_long pad_long track_over track_over strip_metal1 strip_metal1 \
        track_width track_width
    dict with frame {}
    set devices {}
    set shapes {}
    set strip [expr {([lindex $strip_metal1 1] - [lindex $strip_metal1 0]) / 2}]
    set track_half [expr {$track_width / 2}]
    for {set j 0} {$j < $columns} {incr j} {
        set x [lindex $centres $j]
        set left [expr {$x - $offset}]
        set right [expr {$x + $offset}]
        set node N1_$j
        set low_tap [Tap [expr {2 * $j}]]
        set high_tap [Tap [expr {2 * $j + 1}]]
        lappend devices [list switch_bottom $x [expr {$even + $w / 2 - $shift}]] \
            [list switch_top $x [expr {$odd + $w / 2 + $shift}]]
        lappend shapes {*}[::dewgm::magic::Gate_bar $x [expr {$even - $strap}] [expr {$even - $strap}] $reach F0B] \
            {*}[::dewgm::magic::Gate_bar $x [expr {$odd + $w + $strap}] [expr {$odd + $w + $strap}] $reach F0] \
            {*}[::dewgm::magic::Landing $right [expr {$even + $w / 2}] $low_tap] \
            {*}[::dewgm::magic::Landing $left [expr {$even + $w / 2}] $node] \
            {*}[::dewgm::magic::Landing $right [expr {$odd + $w / 2}] $high_tap] \
            [list metal1 [expr {$left - $strip}] [expr {$even + $w}] [expr {$left + $strip}] $odd $node] \
            [::dewgm::magic::Track $left [expr {$b1 + $w / 2 - $track_over}] [expr {$even + $w / 2 + $track_over}] $node] \
            [::dewgm::magic::Track $right [expr {$even + $w / 2 - $track_over}] [expr {$jog + $track_over}] $low_tap] \
            [list metal3 [expr {$left - $track_half}] [expr {$jog - $track_half}] [expr {$right + $track_half}] \
                [expr {$jog + $track_half}] $low_tap]
    }
    set starts [dict create \
        F0B [list [expr {$even - $strap}] [expr {[lindex $centres 0] - $pad_long}]] \
        F0 [list [expr {$odd + $w + $strap}] [expr {[lindex $centres 0] - $pad_long}]]]
    Part devices $devices shapes $shapes starts $starts
}

# Bars, dummies at both ends, and the bar cell of each length as keys
proc ::dewgm::cell::dac::Bars {frame} {
    variable segments
    variable body_short
    variable head
    dict with frame {}
    set devices {}
    set keys {}
    for {set b -1} {$b <= $segments} {incr b} {
        set index [expr {min(max($b, 0), $segments - 1)}]
        set length [lindex $lengths $index]
        set key ${cell}_bar_$length
        dict set keys $key $length
        set x [expr {$centre0 + $b * $bar_pitch}]
        lappend devices [list $key $x [expr {$base3 + ([Drawn $length] - $body_short + 2 * $head) / 2}]]
    }
    Part devices $devices keys $keys
}

# Even taps at the feet of the bars, and VREFM
proc ::dewgm::cell::dac::Even_taps {frame} {
    variable head_half
    variable head_outer
    namespace upvar ::dewgm::magic pad_long pad_long bus_pitch bus_pitch via2 via2 via2_over via2_over \
        track_over track_over
    dict with frame {}
    set pad [expr {2 * $pad_long}]
    set foot [expr {$base3 + $head_outer + $pad_long}]
    set low [expr {$jog - $track_over}]
    set shapes {}
    for {set j 1} {$j < $columns} {incr j} {
        set left [expr {[lindex $centres $j] - $offset}]
        set net [Tap [expr {2 * $j}]]
        lappend shapes [list metal1 [expr {[lindex $bars [expr {2 * $j - 1}]] - $head_half}] [expr {$base3 + $head_outer}] \
            [expr {[lindex $bars [expr {2 * $j}]] + $head_half}] [expr {$base3 + $head_outer + $pad}] $net] \
            {*}[::dewgm::magic::Landing $left $foot $net] \
            [::dewgm::magic::Track $left $low [expr {$foot + $track_over}] $net]
    }
    set minus_y [expr {$foot + $bus_pitch}]
    set left [expr {$centre0 - $offset}]
    lappend shapes {*}[::dewgm::magic::Via1 $centre0 $minus_y VREFM] \
        [list via2 [expr {$left - $via2}] [expr {$minus_y - $via2}] [expr {$left + $via2}] [expr {$minus_y + $via2}] VREFM] \
        [::dewgm::magic::Track $left $low [expr {$minus_y + $track_over}] VREFM]
    Part shapes $shapes lines [list [list VREFM $minus_y [expr {$left - $via2 - $via2_over}]]]
}

# Odd taps at the heads, the shorter head of a pair taken up to the
# taller, and VREFP
proc ::dewgm::cell::dac::Odd_taps {frame} {
    variable head_half
    variable head_outer
    namespace upvar ::dewgm::magic pad_long pad_long via2 via2 track_over track_over
    dict with frame {}
    set pad [expr {2 * $pad_long}]
    set low [expr {$odd + $w / 2 - $track_over}]
    set shapes {}
    for {set j 0} {$j < $columns - 1} {incr j} {
        set right [expr {[lindex $centres $j] + $offset}]
        set net [Tap [expr {2 * $j + 1}]]
        set top [expr {max([lindex $bar_tops [expr {2 * $j}]], [lindex $bar_tops [expr {2 * $j + 1}]])}]
        foreach b [list [expr {2 * $j}] [expr {2 * $j + 1}]] {
            if {[lindex $bar_tops $b] < $top} {
                set x [lindex $bars $b]
                lappend shapes [list metal1 [expr {$x - $head_half}] [expr {[lindex $bar_tops $b] - $head_outer}] \
                    [expr {$x + $head_half}] [expr {$top - $head_outer}] $net]
            }
        }
        set y [expr {$top - $head_outer - $pad_long}]
        lappend shapes [list metal1 [expr {[lindex $bars [expr {2 * $j}]] - $head_half}] [expr {$top - $head_outer - $pad}] \
            [expr {[lindex $bars [expr {2 * $j + 1}]] + $head_half}] [expr {$top - $head_outer}] $net] \
            {*}[::dewgm::magic::Landing $right $y $net] \
            [::dewgm::magic::Track $right $low [expr {$y + $track_over}] $net]
    }
    set x [lindex $bars end]
    set right [expr {[lindex $centres end] + $offset}]
    set plus_y [expr {[lindex $bar_tops end] - $head_outer - $pad_long}]
    lappend shapes {*}[::dewgm::magic::Via1 $x $plus_y VREFP] \
        [list via2 [expr {$right - $via2}] [expr {$plus_y - $via2}] [expr {$right + $via2}] [expr {$plus_y + $via2}] VREFP] \
        [::dewgm::magic::Track $right $low [expr {$plus_y + $track_over}] VREFP]
    Part shapes $shapes lines [list [list VREFP $plus_y [expr {$x - $pad_long}]]]
}

# Dummy heads to the ring sides
proc ::dewgm::cell::dac::Dummy_heads {frame} {
    variable segments
    variable head_half
    variable head_outer
    namespace upvar ::dewgm::magic pad_long pad_long ring_metal1 ring_metal1
    dict with frame {}
    set pad [expr {2 * $pad_long}]
    set shapes {}
    foreach x [list [expr {$centre0 - $bar_pitch}] [expr {$centre0 + $segments * $bar_pitch}]] \
            top [list [lindex $bar_tops 0] [lindex $bar_tops end]] \
            edges [list [list [expr {$x0 + $ring_metal1}] [expr {$centre0 - $bar_pitch + $head_half}]] \
                [list [expr {$centre0 + $segments * $bar_pitch - $head_half}] [expr {$x1 - $ring_metal1}]]] {
        lassign $edges from to
        lappend shapes [list metal1 $from [expr {$base3 + $head_outer}] $to [expr {$base3 + $head_outer + $pad}] VSS] \
            [list metal1 $from [expr {$top - $head_outer - $pad}] $to [expr {$top - $head_outer}] VSS]
    }
    Part shapes $shapes
}

# One block of the cell with its lower left corner at x0 y0
proc ::dewgm::cell::dac::Block {dac grids name x0 y0} {
    variable blocks
    if {$name eq "fine"} {
        return [Fine $dac $x0 $y0]
    }
    set first [dict get $dac groups [lindex [dict get $blocks $name] 0]]
    if {[dict get $first kind] eq "pfet"} {
        return [Welled $dac $name [dict get $grids $name] $x0 $y0]
    }
    Mirror $dac $name [dict get $grids $name] $x0 $y0
}

# Floor plan: the blocks in the columns of magic::arrange, each with its
# channel of tracks on its right, wired by magic::Assemble
proc ::dewgm::cell::dac::plan {dac} {
    variable blocks
    check $dac
    set grids [grids $dac]
    set names [list fine {*}[dict keys $blocks]]
    set rails {VSS AVDD}

    # Size and channel of every block, drawn once at the origin
    set widths {}
    set heights {}
    set feet {}
    set nets {}
    foreach name $names {
        set block [Block $dac $grids $name 0 0]
        lappend widths [dict get $block x1]
        lappend heights [dict get $block y1]
        lappend feet [dict get [::dewgm::magic::Channel [dict get $block x1] [dict get $block nets]] right]
        lappend nets [dict get $block nets]
    }
    set lines [llength [::dewgm::magic::Joined $rails [lmap channel_nets $nets {::dewgm::magic::Channel 0 $channel_nets}]]]
    set best [::dewgm::magic::arrange $widths $heights $feet 0 $lines]

    # Blocks at their places
    set placed {}
    set channels {}
    foreach name $names place [dict get $best places] channel_nets $nets {
        lassign $place x y
        set block [Block $dac $grids $name $x $y]
        lappend placed $block
        lappend channels [::dewgm::magic::Channel [dict get $block x1] $channel_nets]
    }
    set cell [dict create cell [dict get $dac cell] ports [dict get $dac ports]]
    dict merge [::dewgm::magic::Assemble $cell $placed $channels {} $rails] \
        [dict create columns [lmap column [dict get $best columns] {lmap index $column {lindex $names $index}}]]
}

# Layout script of the cell
proc ::dewgm::cell::dac::layout {dac source} {
    set plan [plan $dac]
    set cell [dict get $plan cell]
    set blocks [dict get $plan blocks]

    # Script head
    set text [::dewgm::magic::head $cell $source]
    append text {
# The generator centres a bar's body, so a length that is an odd multiple
# of 5 nm would come out 5 nm long. Such a bar is drawn 5 nm longer and its
# top head moved down 5 nm. Each bar cell is renamed after its length, so
# that a later bar of the longer length gets a cell of its own.
proc bar {key length drawn} {
    global cells
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 guard 0 w 0.350 l $drawn]
    if {$drawn != $length} {
        set top [expr {($drawn - 0.16) / 2}]
        magic::pushstack $name
        box [um -1] [um $top] [um 1] [um [expr {$top + 3}]]
        select area
        move s 0.005um
        select clear
        property parameters [dict replace [property parameters] l $length]
        magic::popstack
    }
    cellname rename $name $key
    set cells($key) $key
}
}
    append text [Script_devices $blocks] [Script_blocks $blocks] [Script_lines $plan]
    append text [::dewgm::magic::tail $plan]
}

# Generated devices and bar cells of every block
proc ::dewgm::cell::dac::Script_devices {blocks} {
    set text "\n# Devices\n"
    foreach block $blocks {
        foreach make [dict get $block makes] {
            lassign $make key device parameters
            append text "make $key $device {$parameters}\n"
        }
    }
    foreach block $blocks {
        if {[dict exists $block bars]} {
            foreach key [lsort -dictionary [dict keys [dict get $block bars]]] {
                set length [dict get $block bars $key]
                append text "bar $key [::dewgm::magic::Um $length] [::dewgm::magic::Um [Drawn $length]]\n"
            }
        }
    }
    return $text
}

# Ring, devices and wiring of every block
proc ::dewgm::cell::dac::Script_blocks {blocks} {
    set text ""
    foreach block $blocks {
        set name [dict get $block name]
        append text "\n# Block $name ring and taps\n"
        append text [::dewgm::magic::Shapes [dict get $block ring]]
        append text "\n# Block $name devices\n"
        foreach device [dict get $block devices] {
            lassign $device key x y
            append text "device $key [::dewgm::magic::Um $x] [::dewgm::magic::Um $y]\n"
        }
        append text "\n# Block $name wiring\n"
        append text [::dewgm::magic::Shapes [dict get $block shapes]]
    }
    return $text
}

# Lines and vias to the tracks
proc ::dewgm::cell::dac::Script_lines {plan} {
    namespace upvar ::dewgm::magic via2 via2
    set text "\n# Lines to the tracks\n"
    append text [::dewgm::magic::Shapes [dict get $plan wires]]
    foreach via [dict get $plan vias] {
        lassign $via x y
        append text [::dewgm::magic::Rect via2 [expr {$x - $via2}] [expr {$y - $via2}] [expr {$x + $via2}] [expr {$y + $via2}]]
    }
    return $text
}

# String and switch tree of a drawn DAC netlist: {note DICT lengths
# {um ...} switches {{a b gate} ...}}, the string walked from VREFM to VREFP.
# The note line holds the figures that the taps were sized from.
proc ::dewgm::cell::dac::drawn {path} {
    if {[catch {open $path} channel]} {
        ::dewgm::util::fail "netlist: cannot read $path"
    }
    set note {}
    set pieces {}
    set switches {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {[regexp {^\*\s*fine:\s*(.*)$} $line -> values]} {
            if {[catch {dict size $values}]} {
                close $channel
                ::dewgm::util::fail "netlist: $path line $number has a fine note that is not key value pairs"
            }
            set note $values
            continue
        }
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {res_xhigh_po} $line]} {
            if {![regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+W=\S+\s+L=(\S+)$} $line -> a b length]
                || ![string is double -strict $length]} {
                close $channel
                ::dewgm::util::fail "netlist: $path line $number cannot be read as a string segment: $line"
            }
            # Dummy bars have both ends on VSS
            if {$a ne "VSS" || $b ne "VSS"} {
                lappend pieces [list $a $b $length]
            }
        } elseif {[llength $fields] >= 4 && [regexp {^F[0-5]B?$} [lindex $fields 2]]} {
            lappend switches [list [lindex $fields 1] [lindex $fields 3] [lindex $fields 2]]
        }
    }
    close $channel

    set lengths [Walk $path $pieces]
    if {![dict size $note]} {
        ::dewgm::util::fail "netlist: $path has no fine note line"
    }
    dict create note $note lengths $lengths switches $switches
}

# Segment lengths of a drawn string walked from VREFM to VREFP, refused
# where it forks, breaks, loops or leaves segments off the walk
proc ::dewgm::cell::dac::Walk {path pieces} {
    set lengths {}
    set last_piece {}
    set node VREFM
    while {$node ne "VREFP"} {
        set found {}
        foreach piece $pieces {
            lassign $piece a b length
            if {$a eq $node || $b eq $node} {
                lappend found $piece
            }
        }
        set found [lsearch -all -inline -not -exact $found [lindex $last_piece 0]]
        if {[llength $found] != 1} {
            ::dewgm::util::fail "netlist: $path has [llength $found] string segments on $node after [llength $lengths] segments"
        }
        set piece [lindex $found 0]
        set last_piece [list $piece]
        lassign $piece a b length
        lappend lengths $length
        set node [expr {$a eq $node ? $b : $a}]
        if {[llength $lengths] > [llength $pieces]} {
            ::dewgm::util::fail "netlist: $path has a string that loops back without reaching VREFP"
        }
    }
    if {[llength $lengths] != [llength $pieces]} {
        ::dewgm::util::fail "netlist: $path has [llength $pieces] string segments, [llength $lengths] of them from VREFM to VREFP"
    }
    return $lengths
}
