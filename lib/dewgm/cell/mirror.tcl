# Mirror cells pta_mirror_n and pta_mirror_p

package require Tcl 8.6
package require dewgm::util
package require dewgm::size
package require dewgm::netlist
package require dewgm::magic
package provide dewgm::cell::mirror 0.1

namespace eval ::dewgm::cell::mirror {
    namespace export mirror_n mirror_p netlist layout plan stacks frame unit_shapes dummy_shapes drawn_banks

    # Leg switches: two fingers at the shortest thick-oxide length, OUT on
    # the shared middle diffusion. At 125 C the junction of that diffusion
    # is the leakage left in OUT. The drop across a switch only moves the
    # cascode drain. The pfet is twice as wide for its lower mobility.
    variable switch {nfet {w 1000 l 500 nf 2} pfet {w 2000 l 500 nf 2}}

    # Pitch of one mirror and cascode stack over L and 2 W in nm, as drawn
    # with four buses a row, for the aspect of the grid
    variable stack_margin {x 1000 y 3785}

    # Gap between the rows of the switch column in nm
    variable switch_gap 1700
}

# Grid of a bank: rows and inner columns for the units, close to square,
# with the fewest spare slots. A dummy column closes each row end.
proc ::dewgm::cell::mirror::Grid {units width length} {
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

# One bank: its units on a common-centroid grid, and the drain net of each leg
proc ::dewgm::cell::mirror::Bank {kind rail units gate bias counts drains} {
    set width [dict get $units w]
    set length [dict get $units l]
    lassign [Grid [tcl::mathop::+ {*}[dict values $counts]] $width $length] rows columns
    dict create kind $kind rail $rail w $width l $length gate $gate bias $bias \
        counts $counts drains $drains grid [::dewgm::size::placement $counts $rows $columns]
}

# Legs of a coarse bank of the plan, the reference first on its gate
proc ::dewgm::cell::mirror::Legs {plan bank gate} {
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
proc ::dewgm::cell::mirror::Leg_switches {kind on off far} {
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
proc ::dewgm::cell::mirror::mirror_n {plan units} {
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
        banks $banks switches [Leg_switches nfet @ @B AVDD]
}

# PMOS cell in one n-well: CM1 in two banks and CM2. CM1's main bank
# mirrors IN1 into A4 to A6 and into its feed leg FEED1, which drives the
# turnaround. CM1's sub-bank mirrors IN1S into A1 to A3. CM2 mirrors IN2
# 1:1 into OUT2, CM3's main reference, and into its feed leg FEED2, CM3's
# sub-bank reference. The switches of CM1 are pfets, so the series switch
# takes the complement bit and the steering switch, to VSS, the bit.
proc ::dewgm::cell::mirror::mirror_p {plan units} {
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
        banks $banks switches [Leg_switches pfet @B @ VSS]
}

# Stacks of a bank in drawing order, a row at a time with a dummy at each
# row end: {name leg row column} where column -1 and the row length are the ends
proc ::dewgm::cell::mirror::stacks {name bank} {
    set result {}
    set row 0
    foreach slots [dict get $bank grid] {
        set columns [llength $slots]
        set column -1
        foreach leg [list dummy {*}$slots dummy] {
            lappend result [list ${name}_r${row}_c[expr {$column + 1}] $leg $row $column]
            incr column
        }
        incr row
    }
    return $result
}

# Netlist of a mirror cell, one instance for every drawn finger, so that
# the binned models see the finger width that extraction gives. Each unit
# is a mirror finger under its own cascode finger, joined by a net of its
# own. Dummies have every terminal on the bank's rail.
proc ::dewgm::cell::mirror::netlist {bank source} {
    set text ""
    dict for {name array} [dict get $bank banks] {
        set kind [dict get $array kind]
        set w [dict get $array w]
        set l [dict get $array l]
        set rail [dict get $array rail]
        append text "* $name bank, [llength [dict get $array grid]] rows\n"
        foreach stack [stacks $name $array] {
            lassign $stack stack_name leg
            if {$leg eq "dummy"} {
                append text [::dewgm::netlist::Device ${stack_name}_m $rail $rail $rail $kind $w $l]
                append text [::dewgm::netlist::Device ${stack_name}_c $rail $rail $rail $kind $w $l]
                continue
            }
            set middle x_$stack_name
            append text [::dewgm::netlist::Device ${stack_name}_m $middle [dict get $array gate] $rail $kind $w $l]
            append text [::dewgm::netlist::Device ${stack_name}_c [dict get $array drains $leg] \
                [dict get $array bias] $middle $kind $w $l]
        }
    }

    append text "* leg switches\n"
    foreach switch [dict get $bank switches] {
        for {set finger 0} {$finger < [dict get $switch nf]} {incr finger} {
            append text [::dewgm::netlist::Device [dict get $switch name]_$finger [dict get $switch b] \
                [dict get $switch g] [dict get $switch a] [dict get $switch kind] \
                [dict get $switch w] [dict get $switch l]]
        }
    }
    ::dewgm::netlist::subcircuit [dict get $bank cell] [dict get $bank ports] $source $text
}

# Refuse a unit finger off the 10 nm grid or too short for the gate via
# between the strips
proc ::dewgm::cell::mirror::Check {name w l} {
    namespace upvar ::dewgm::magic minimum_length minimum_length
    foreach {key value} [list W $w L $l] {
        if {![string is integer -strict $value] || $value <= 0 || $value % 10} {
            ::dewgm::util::fail "magic: $name bank has W = $w nm, L = $l nm; $key must be a positive multiple of 10 nm"
        }
    }
    if {$l < $minimum_length} {
        ::dewgm::util::fail "magic: $name bank has L = $l nm, below the $minimum_length nm that leaves room for the gate via"
    }
}

# Device kind of a bank or switch
proc ::dewgm::cell::mirror::Kind {what item} {
    namespace upvar ::dewgm::magic kinds kinds
    if {![dict exists $item kind]} {
        ::dewgm::util::fail "magic: $what has no device kind"
    }
    set kind [dict get $item kind]
    if {![dict exists $kinds $kind]} {
        ::dewgm::util::fail "magic: $what has device kind '$kind', not one of [join [dict keys $kinds] {, }]"
    }
    return $kind
}

# Kind shared by every block of a cell, as one well holds all pfet blocks
# and no nfet may stand in it
proc ::dewgm::cell::mirror::Cell_kind {bank} {
    set found {}
    dict for {name array} [dict get $bank banks] {
        dict set found [Kind "$name bank" $array] $name
    }
    foreach switch [dict get $bank switches] {
        dict set found [Kind "switch [dict get $switch name]" $switch] "switch [dict get $switch name]"
    }
    if {![dict size $found]} {
        ::dewgm::util::fail "magic: [dict get $bank cell] has neither banks nor switches"
    }
    if {[dict size $found] != 1} {
        ::dewgm::util::fail "magic: [dict get $bank cell] mixes [join [lmap {kind name} $found {string cat "$kind ($name)"}] { and }] blocks"
    }
    lindex [dict keys $found] 0
}

# Pitches and heights of a bank in nm, from the mirror diffusion bottom of a
# row: the cascode diffusion, the gate and bias straps, the leg buses and
# the band up to the next row. The straps lie on the gate contacts.
proc ::dewgm::cell::mirror::frame {w l buses {kind nfet}} {
    namespace upvar ::dewgm::magic diffusion diffusion column_gap column_gap stack_gap stack_gap \
        bus_pitch bus_pitch bus_clear bus_clear pad_long pad_long hvi_merge hvi_merge least_gap least_gap

    # Thick-oxide gaps between their rules and the HVI merge distance
    dict for {name least} $least_gap {
        set gap [set ::dewgm::magic::$name]
        if {$gap < $least || $gap >= $hvi_merge} {
            ::dewgm::util::fail "magic: $name of $gap nm is outside $least to [expr {$hvi_merge - 5}] nm"
        }
    }
    if {![string is integer -strict $buses] || $buses < 1} {
        ::dewgm::util::fail "magic: a bank needs at least one leg bus, not '$buses'"
    }
    set device [::dewgm::magic::Device $kind]
    set strap [dict get $device strap]
    set shift [dict get $device shift]

    set cascode [expr {$w + $stack_gap}]
    set top [expr {$cascode + $w}]
    set bus_y {}
    for {set index 1} {$index <= $buses} {incr index} {
        lappend bus_y [expr {$top + $strap + $index * $bus_pitch}]
    }
    set band [expr {[lindex $bus_y end] + $pad_long + $bus_clear + [lindex [::dewgm::magic::tap_row] 3] - $top}]

    dict create kind $kind w $w l $l pitch_x [expr {$l + 2 * $diffusion + $column_gap}] \
        pitch_y [expr {$top + $band}] cascode $cascode top $top band $band \
        gate_y [expr {-$strap}] bias_y [expr {$top + $strap}] buses $bus_y gate_li [dict get $device gate_li] \
        mirror_origin [expr {$w / 2 - $shift}] cascode_origin [expr {$cascode + $w / 2 + $shift}]
}

# Shapes of a unit stack whose cascode drain goes to bus index, from the
# stack centre and the mirror diffusion bottom. The mirror has its gate
# contact below and the cascode above. The left strips take the source
# down to the tap row and the drain up to the bus.
proc ::dewgm::cell::mirror::unit_shapes {frame index} {
    namespace upvar ::dewgm::magic strip_li strip_li strip_metal1 strip_metal1 pad_long pad_long \
        diffusion diffusion

    set half [expr {[dict get $frame l] / 2}]
    set w [dict get $frame w]
    set cascode [dict get $frame cascode]
    set top [dict get $frame top]
    set bus [lindex [dict get $frame buses] $index]
    set row [lindex [::dewgm::magic::tap_row] 3]
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    set column [expr {$half + $diffusion / 2}]

    set shapes [list \
        [list device mirror 0 [dict get $frame mirror_origin]] \
        [list device cascode 0 [dict get $frame cascode_origin]] \
        [list locali [expr {$half + $li_in}] $w [expr {$half + $li_out}] $cascode middle] \
        [list metal1 [expr {$half + $metal_in}] $w [expr {$half + $metal_out}] $cascode middle] \
        [list metal1 [expr {-$half - $metal_out}] -$row [expr {-$half - $metal_in}] 0 source]]
    lappend shapes {*}[::dewgm::magic::Gate_via [dict get $frame gate_y] gate] \
        {*}[::dewgm::magic::Gate_via [dict get $frame bias_y] bias]
    lappend shapes \
        [list metal1 [expr {-$half - $metal_out}] $top [expr {-$half - $metal_in}] [expr {$bus + $pad_long}] drain] \
        {*}[::dewgm::magic::Via1 [expr {-$column}] $bus drain]
    return $shapes
}

# Shapes of a dummy stack. Li joins every strip of both fingers in the gap
# and ties each gate contact to its left strip, and the mirror source goes
# down to the tap row, so that every terminal is on the rail.
proc ::dewgm::cell::mirror::dummy_shapes {frame} {
    namespace upvar ::dewgm::magic strip_li strip_li strip_metal1 strip_metal1

    set half [expr {[dict get $frame l] / 2}]
    set w [dict get $frame w]
    set cascode [dict get $frame cascode]
    set top [dict get $frame top]
    set row [lindex [::dewgm::magic::tap_row] 3]
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    lassign [dict get $frame gate_li] low high
    set reach [expr {-$half + $li_out - $li_in}]

    list \
        [list device mirror 0 [dict get $frame mirror_origin]] \
        [list device cascode 0 [dict get $frame cascode_origin]] \
        [list locali [expr {-$half - $li_out}] $w [expr {$half + $li_out}] $cascode rail] \
        [list locali [expr {-$half - $li_out}] -$high [expr {-$half - $li_in}] 0 rail] \
        [list locali [expr {-$half - $li_out}] -$high $reach -$low rail] \
        [list locali [expr {-$half - $li_out}] $top [expr {-$half - $li_in}] [expr {$top + $high}] rail] \
        [list locali [expr {-$half - $li_out}] [expr {$top + $low}] $reach [expr {$top + $high}] rail] \
        [list metal1 [expr {-$half - $metal_out}] -$row [expr {-$half - $metal_in}] 0 rail]
}

# One bank array with its lower left ring corner at x0 y0
proc ::dewgm::cell::mirror::Array {name array x0 y0} {
    namespace upvar ::dewgm::magic ring_width ring_width ring_gap ring_gap diffusion diffusion \
        tap_below tap_below

    set kind [Kind "$name bank" $array]
    set body [::dewgm::netlist::body $kind]
    if {![dict exists $array rail] || [dict get $array rail] ne $body} {
        set rail [expr {[dict exists $array rail] ? "on [dict get $array rail]" : "unset"}]
        ::dewgm::util::fail "magic: $name bank of $kind has its rail $rail; its taps need $body"
    }
    set w [dict get $array w]
    set l [dict get $array l]
    Check $name $w $l
    set grid [dict get $array grid]
    set frame [frame $w $l [dict size [dict get $array drains]] $kind]
    set half [expr {$l / 2}]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set row 0
    foreach slots $grid {
        if {[llength $slots] != $columns} {
            ::dewgm::util::fail "magic: $name bank grid row $row has [llength $slots] slots, row 0 has $columns"
        }
        incr row
    }
    set legs [Bus_order $array]

    # Stack centres and row bases
    set first [expr {$x0 + $ring_width + $ring_gap + $diffusion + $half}]
    set pitch_x [dict get $frame pitch_x]
    set base0 [expr {$y0 + $tap_below + $ring_width}]
    set bases {}
    set tops {}
    for {set row 0} {$row <= $rows} {incr row} {
        set base [expr {$base0 + $row * [dict get $frame pitch_y]}]
        lappend bases $base
        if {$row < $rows} {
            lappend tops [expr {$base + [dict get $frame top]}]
        }
    }
    set x1 [expr {$first + ($columns + 1) * $pitch_x + $half + $diffusion + $ring_gap + $ring_width}]
    set stacks [Array_stacks $name $array $first $pitch_x $bases]
    set lines [Array_lines $array $frame $stacks $bases $legs]

    set templates [dict create ${name}_dummy [dummy_shapes $frame]]
    set index 0
    foreach leg $legs {
        dict set templates ${name}_$leg [unit_shapes $frame $index]
        incr index
    }
    set cell [list w [::dewgm::magic::Um $w] l [::dewgm::magic::Um $l] nf 1]
    set device sky130_fd_pr__${kind}_g5v0d10v5
    dict create name $name kind $kind rail $body frame $frame stacks $stacks lines $lines templates $templates \
        ring [::dewgm::magic::Ring $x0 $x1 $bases $tops $kind $body] bases $bases x0 $x0 y0 $y0 x1 $x1 \
        y1 [expr {[lindex $bases end] - $tap_below}] stub [::dewgm::magic::Stub $x0 [lindex $bases end] $body] \
        nets [::dewgm::magic::Unique [list [dict get $array gate] {*}[dict values [dict get $array drains]] \
            [dict get $array bias]]] \
        devices [dict create mirror [list $device [list {*}$cell topc 0 botc 1 viagate 0]] \
            cascode [list $device [list {*}$cell topc 1 botc 0 viagate 0]]]
}

# Legs of a bank in the order of their buses upwards from the bias strap,
# the gate's own net last, so that the reference drain couples to no
# cascode gate
proc ::dewgm::cell::mirror::Bus_order {array} {
    set legs {}
    set own {}
    dict for {leg net} [dict get $array drains] {
        if {$net eq [dict get $array gate]} {
            lappend own $leg
        } else {
            lappend legs $leg
        }
    }
    lappend legs {*}$own
}

# Stacks of a bank in the netlist's order, with the end dummies, each with
# its centre and the template that draws it
proc ::dewgm::cell::mirror::Array_stacks {name array first pitch_x bases} {
    set stacks {}
    foreach stack [stacks $name $array] {
        lassign $stack stack_name leg row column
        if {$leg eq "dummy"} {
            set template ${name}_dummy
        } elseif {[dict exists $array drains $leg]} {
            set template ${name}_$leg
        } else {
            ::dewgm::util::fail "magic: $name bank grid has slot '$leg' with no drain net"
        }
        lappend stacks [dict create name $stack_name leg $leg row $row column $column \
            x [expr {$first + ($column + 1) * $pitch_x}] y [lindex $bases $row] template $template]
    }
    return $stacks
}

# Straps and buses of each row, to the channel on the right, as
# {net y start role row}
proc ::dewgm::cell::mirror::Array_lines {array frame stacks bases legs} {
    namespace upvar ::dewgm::magic diffusion diffusion pad_long pad_long
    set lines {}
    set column_x [expr {[dict get $frame l] / 2 + $diffusion / 2}]
    for {set row 0} {$row < [llength $bases] - 1} {incr row} {
        set base [lindex $bases $row]
        set units [lmap stack $stacks {
            if {[dict get $stack row] != $row || [dict get $stack leg] eq "dummy"} continue
            set stack
        }]
        if {![llength $units]} {
            continue
        }
        set start [expr {[dict get [lindex $units 0] x] - $pad_long}]
        lappend lines [list [dict get $array gate] [expr {$base + [dict get $frame gate_y]}] $start gate $row] \
            [list [dict get $array bias] [expr {$base + [dict get $frame bias_y]}] $start bias $row]
        foreach leg $legs bus [dict get $frame buses] {
            foreach stack $units {
                if {[dict get $stack leg] eq $leg} {
                    set start [expr {[dict get $stack x] - $column_x - $pad_long}]
                    lappend lines [list [dict get $array drains $leg] [expr {$base + $bus}] $start $leg $row]
                    break
                }
            }
        }
    }
    return $lines
}

# Size and kind that every leg switch shares, as {kind w l nf}
proc ::dewgm::cell::mirror::Switch_size {switches} {
    namespace upvar ::dewgm::magic line_half line_half bus_clear bus_clear
    set first [lindex $switches 0]
    foreach key {w l nf} {
        set $key [dict get $first $key]
    }
    set kind [Kind "switch [dict get $first name]" $first]
    foreach switch $switches {
        if {[dict get $switch w] != $w || [dict get $switch l] != $l || [dict get $switch nf] != $nf} {
            ::dewgm::util::fail "magic: switch [dict get $switch name] differs in size from [dict get $first name]"
        }
    }
    if {$nf % 2 || $nf < 2} {
        ::dewgm::util::fail "magic: switches need an even finger count to keep b inside, not nf = $nf"
    }
    if {$w < 4 * $line_half + 2 * $bus_clear} {
        ::dewgm::util::fail "magic: switch W = $w nm is too narrow for buses a and b"
    }
    list $kind $w $l $nf
}

# Leg switches in one column inside a ring. Each has its outer diffusions
# on bus a, its middle diffusions on bus b and its gate bar on a third line.
proc ::dewgm::cell::mirror::Switch_column {switches x0 y0} {
    variable switch_gap
    namespace upvar ::dewgm::magic ring_width ring_width ring_gap ring_gap diffusion diffusion \
        tap_below tap_below gate_inset gate_inset pad_long pad_long

    lassign [Switch_size $switches] kind w l nf
    set body [::dewgm::netlist::body $kind]
    set device [::dewgm::magic::Device $kind]
    set strap [dict get $device strap]
    set half [expr {($nf * $l + ($nf + 1) * $diffusion) / 2}]
    set xc [expr {$x0 + $ring_width + $ring_gap + $half}]
    set x1 [expr {$xc + $half + $ring_gap + $ring_width}]
    set base0 [expr {$y0 + $tap_below + $ring_width}]
    set shift [dict get $device shift]
    set reach [expr {$nf * ($l + $diffusion) / 2 - $diffusion / 2 - $gate_inset}]

    set bases {}
    set tops {}
    set placed {}
    set shapes {}
    set lines {}
    set index 0
    foreach switch $switches {
        set base [expr {$base0 + $index * ($w + $switch_gap)}]
        lappend bases $base
        lappend tops [expr {$base + $w}]
        lappend placed [list $xc [expr {$base + $w / 2 + $shift}]]

        # Gate bar over the top contacts, via up to the gate line
        set gate [expr {$base + $w + $strap}]
        set net [dict get $switch g]
        lappend shapes {*}[::dewgm::magic::Gate_bar $xc $gate $gate $reach $net]
        lappend lines [list $net $gate [expr {$xc - $pad_long}] g $index]

        # Vias from the strips to buses a and b
        foreach side {a b} y [list [expr {$base + $w / 4}] [expr {$base + 3 * $w / 4}]] parity {0 1} {
            set net [dict get $switch $side]
            set start {}
            for {set strip $parity} {$strip <= $nf} {incr strip 2} {
                set x [expr {$xc - $half + $diffusion / 2 + $strip * ($l + $diffusion)}]
                lappend shapes {*}[::dewgm::magic::Via1 $x $y $net]
                if {$start eq ""} {
                    set start [expr {$x - $pad_long}]
                }
            }
            lappend lines [list $net $y $start $side $index]
        }
        incr index
    }
    lappend bases [expr {$base0 + $index * ($w + $switch_gap)}]

    dict create kind $kind rail $body x0 $x0 y0 $y0 x1 $x1 y1 [expr {[lindex $bases end] - $tap_below}] \
        bases $bases ring [::dewgm::magic::Ring $x0 $x1 $bases $tops $kind $body] shapes $shapes lines $lines \
        placed $placed w $w l $l nf $nf half $half switches $switches \
        device [list sky130_fd_pr__${kind}_g5v0d10v5 [list w [::dewgm::magic::Um $w] l [::dewgm::magic::Um $l] \
            nf $nf topc 1 botc 0]] \
        stub [::dewgm::magic::Stub $x0 [lindex $bases end] $body] \
        nets [::dewgm::magic::Unique [concat {*}[lmap switch $switches {
            list [dict get $switch a] [dict get $switch b] [dict get $switch g]
        }]]]
}

# Floor plan of the mirror cell: the banks and the switch column in the
# columns of arrange, each with its channel of tracks on its right. A pfet
# cell has one n-well over all its blocks inside a p-tap guard ring.
proc ::dewgm::cell::mirror::plan {bank} {
    namespace upvar ::dewgm::magic ring_width ring_width guard_gap guard_gap well_over well_over

    set kind [Cell_kind $bank]
    set margin 0
    set rails [list [::dewgm::netlist::body $kind]]
    if {$kind eq "pfet"} {
        set margin [expr {$ring_width + $guard_gap + $well_over}]
        lappend rails VSS
    }

    # Size and channel of every block, drawn once at the origin
    set names [dict keys [dict get $bank banks]]
    set sizes {}
    set nets {}
    foreach name $names {
        set block [Array $name [dict get $bank banks $name] 0 0]
        lappend sizes [dict get $block x1] [dict get $block y1]
        lappend nets [dict get $block nets]
    }
    set switches [dict get $bank switches]
    set block [Switch_column $switches 0 0]
    lappend sizes [dict get $block x1] [dict get $block y1]
    lappend nets [::dewgm::magic::Unique [list {*}[dict get $block nets] {*}$rails]]
    set widths {}
    set heights {}
    set feet {}
    foreach {width height} $sizes channel_nets $nets {
        lappend widths $width
        lappend heights $height
        lappend feet [dict get [::dewgm::magic::Channel $width $channel_nets] right]
    }
    set lines [llength [::dewgm::magic::Joined $rails [lmap channel_nets $nets {
        ::dewgm::magic::Channel 0 $channel_nets
    }]]]
    set best [::dewgm::magic::arrange $widths $heights $feet $margin $lines]

    # Blocks at their places; a block under another gives up its stub
    set blocks {}
    set index 0
    foreach name $names {
        lassign [lindex [dict get $best places] $index] x y
        lappend blocks [Array $name [dict get $bank banks $name] $x $y]
        incr index
    }
    lassign [lindex [dict get $best places] $index] x y
    lappend blocks [Switch_column $switches $x $y]
    foreach column [dict get $best columns] {
        foreach index [lrange $column 0 end-1] {
            lset blocks $index [dict replace [lindex $blocks $index] stub {}]
        }
    }
    set channels {}
    foreach block $blocks channel_nets $nets {
        lappend channels [::dewgm::magic::Channel [dict get $block x1] $channel_nets]
    }

    # Well and guard ring of a pfet cell
    set guard {}
    if {$kind eq "pfet"} {
        set x0 [tcl::mathfunc::min {*}[lmap block $blocks {dict get $block x0}]]
        set y0 [tcl::mathfunc::min {*}[lmap block $blocks {dict get $block y0}]]
        set x1 [tcl::mathfunc::max {*}[lmap block $blocks {dict get $block x1}]]
        set y1 [tcl::mathfunc::max {*}[lmap block $blocks {dict get $block y1}]]
        set guard [::dewgm::magic::Guard [expr {$x0 - $well_over}] [expr {$y0 - $well_over}] \
            [expr {$x1 + $well_over}] [expr {$y1 + $well_over}]]
    }
    dict merge [::dewgm::magic::Assemble $bank $blocks $channels $guard $rails] \
        [dict create columns [dict get $best columns]]
}

# Layout script of a mirror cell
proc ::dewgm::cell::mirror::layout {bank source} {
    set plan [plan $bank]
    set cell [dict get $plan cell]
    set blocks [dict get $plan blocks]
    set arrays [lrange $blocks 0 end-1]
    set switches [lindex $blocks end]

    # Script head
    set text [::dewgm::magic::head $cell $source]
    append text {
# Template shapes are relative to the stack centre and mirror diffusion bottom
proc place {name x y} {
    global templates
    foreach shape $templates($name) {
        set values [lassign $shape layer]
        if {$layer eq "device"} {
            lassign $values key dx dy
            device $key [expr {$x + $dx}] [expr {$y + $dy}]
        } else {
            lassign $values x0 y0 x1 y1
            rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
        }
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
}
    append text [Script_devices $arrays $switches] [Script_templates $arrays]

    # Well and guard ring
    if {[llength [dict get $plan guard]]} {
        append text "\n# N-well and guard ring\n"
        append text [::dewgm::magic::Shapes [dict get $plan guard shapes]]
    }

    append text [Script_banks $arrays] [Script_switches $switches] [Script_lines $plan]
    append text [::dewgm::magic::tail $plan]
}

# Generated devices of the banks and the switch column
proc ::dewgm::cell::mirror::Script_devices {arrays switches} {
    set text "\n# Devices\n"
    foreach block $arrays {
        dict for {role device} [dict get $block devices] {
            lassign $device name parameters
            append text "make [dict get $block name]_$role $name {$parameters}\n"
        }
    }
    lassign [dict get $switches device] name parameters
    append text "make switch $name {$parameters}\n"
}

# Stack templates of every bank, in um
proc ::dewgm::cell::mirror::Script_templates {arrays} {
    set text ""
    foreach block $arrays {
        set name [dict get $block name]
        dict for {template shapes} [dict get $block templates] {
            append text "\nset templates($template) \{\n"
            foreach shape $shapes {
                lassign $shape layer x0 y0 x1 y1
                if {$layer eq "device"} {
                    append text "    {device ${name}_$x0 [::dewgm::magic::Um $y0] [::dewgm::magic::Um $x1]}\n"
                } else {
                    append text "    {$layer [::dewgm::magic::Um $x0] [::dewgm::magic::Um $y0]\
                        [::dewgm::magic::Um $x1] [::dewgm::magic::Um $y1]}\n"
                }
            }
            append text "\}\n"
        }
    }
    return $text
}

# Ring, tap rows and placed stacks of every bank
proc ::dewgm::cell::mirror::Script_banks {arrays} {
    set text ""
    foreach block $arrays {
        set name [dict get $block name]
        append text "\n# Bank $name ring and tap rows\n"
        append text [::dewgm::magic::Shapes [dict get $block ring]]
        set row -1
        foreach stack [dict get $block stacks] {
            if {[dict get $stack row] != $row} {
                set row [dict get $stack row]
                append text "\n# Bank $name row $row\n"
            }
            append text "place [dict get $stack template] [::dewgm::magic::Um [dict get $stack x]]\
                [::dewgm::magic::Um [dict get $stack y]]\n"
        }
    }
    return $text
}

# Switch column: its ring, the switches and their wiring
proc ::dewgm::cell::mirror::Script_switches {switches} {
    set text "\n# Switches\n"
    append text [::dewgm::magic::Shapes [dict get $switches ring]]
    foreach place [dict get $switches placed] {
        lassign $place x y
        append text "device switch [::dewgm::magic::Um $x] [::dewgm::magic::Um $y]\n"
    }
    append text [::dewgm::magic::Shapes [dict get $switches shapes]]
}

# Lines, rail stubs and vias to the tracks
proc ::dewgm::cell::mirror::Script_lines {plan} {
    set text "\n# Lines to the tracks\n"
    set guard [dict get $plan guard]
    foreach block [list {*}[dict get $plan blocks] {*}[expr {[llength $guard] ? [list $guard] : {}}]] {
        if {[llength [dict get $block stub]]} {
            append text [::dewgm::magic::Shapes [dict get $block stub shapes]]
        }
    }
    append text [::dewgm::magic::Shapes [dict get $plan wires]]
    foreach via [dict get $plan vias] {
        lassign $via x y
        append text "via2 [::dewgm::magic::Um $x] [::dewgm::magic::Um $y]\n"
    }
    return $text
}

# Read the instances of a netlist as {name drain gate source body model w l}
proc ::dewgm::cell::mirror::Instances {path} {
    if {[catch {open $path} channel]} {
        ::dewgm::util::fail "netlist: cannot read $path"
    }
    set instances {}
    set number 0
    set inside 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            close $channel
            ::dewgm::util::fail "netlist: $path line $number is not an instance: $line"
        }
        if {![regexp -nocase {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)$} \
                $line -> name drain gate source body model width length]
            || ![string is double -strict $width] || ![string is double -strict $length]} {
            close $channel
            ::dewgm::util::fail "netlist: $path line $number cannot be read: $line"
        }
        lappend instances [list $name $drain $gate $source $body $model $width $length $number]
    }
    close $channel
    return $instances
}

# Units of each bank of a drawn netlist, counted by the net that their
# cascode drives: bank -> {units {net count} sizes {{w l} ...}}. gates maps a
# bank to {mirror_gate cascode_gate rail}. A unit is a mirror finger on the
# bank's gate with its source on the rail, whose drain is the source of
# exactly one cascode finger on the bank's cascode gate.
proc ::dewgm::cell::mirror::drawn_banks {path gates} {
    set instances [Instances $path]
    set cascodes {}
    foreach instance $instances {
        lassign $instance name drain gate source
        dict for {bank pair} $gates {
            if {$gate eq [lindex $pair 1]} {
                dict lappend cascodes $source $instance
            }
        }
    }

    set banks {}
    foreach instance $instances {
        lassign $instance name drain gate source body model width length number
        dict for {bank pair} $gates {
            lassign $pair mirror_gate cascode_gate rail
            if {$gate ne $mirror_gate} {
                continue
            }
            if {$source ne $rail} {
                ::dewgm::util::fail "netlist: $path line $number has a mirror finger with its source on $source, not $rail"
            }
            if {![dict exists $cascodes $drain] || [llength [dict get $cascodes $drain]] != 1} {
                ::dewgm::util::fail "netlist: $path line $number has a mirror finger without one cascode on $drain"
            }
            set cascode [lindex [dict get $cascodes $drain] 0]
            set net [lindex $cascode 1]
            set count 1
            if {[dict exists $banks $bank units $net]} {
                set count [expr {[dict get $banks $bank units $net] + 1}]
            }
            dict set banks $bank units $net $count
            set sizes {}
            if {[dict exists $banks $bank sizes]} {
                set sizes [dict get $banks $bank sizes]
            }
            dict set banks $bank sizes [lsort -unique [list {*}$sizes \
                [list $width $length] [lrange $cascode 6 7]]]
        }
    }
    dict for {bank pair} $gates {
        if {![dict exists $banks $bank units]} {
            ::dewgm::util::fail "netlist: $path holds no mirror finger on [lindex $pair 0]"
        }
    }
    return $banks
}
