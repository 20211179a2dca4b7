# Layout geometry tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] lib]]
package require dewgm::coarse
package require dewgm::magic
package require dewgm::cell::mirror

# A small plan keeps the full-layout checks quick
set small_plan {
    main {reference 9 legs {D9 2 D10 3 D11 5} feed 2}
    sub {reference 7 legs {D6 1 D7 2 D8 3}}
}
set placeholder {main {w 500 l 2000} sub {w 4000 l 8000} turn {w 1000 l 20000}}
set pfet_units {main {w 1000 l 8000} sub {w 4000 l 16000} cm2 {w 1000 l 8000}}
set small [::dewgm::cell::mirror::mirror_n $small_plan $placeholder]
set small_p [::dewgm::cell::mirror::mirror_p $small_plan $pfet_units]

# Minimum spacing of the routing layers in nm
set spacing {locali 170 metal1 140 metal2 140 metal3 300}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# Li, metal 1, metal 2 and metal 3 of a plan with their nets, the
# generated fingers modelled from the generator geometry
proc wiring {bank plan} {
    set shapes {}
    foreach block [lrange [dict get $plan blocks] 0 end-1] {
        set name [dict get $block name]
        set array [dict get $bank banks $name]
        set frame [dict get $block frame]
        set w [dict get $frame w]
        set l [dict get $frame l]
        set rail [dict get $array rail]
        foreach stack [dict get $block stacks] {
            set x [dict get $stack x]
            set y [dict get $stack y]
            set leg [dict get $stack leg]
            if {$leg eq "dummy"} {
                set nets [dict create gate $rail bias $rail middle $rail source $rail drain $rail rail $rail]
            } else {
                set nets [dict create gate [dict get $array gate] bias [dict get $array bias] \
                    middle x_[dict get $stack name] source $rail drain [dict get $array drains $leg] rail $rail]
            }
            foreach shape [dict get $block templates [dict get $stack template]] {
                lassign $shape layer x0 y0 x1 y1 role
                if {$layer ne "device"} {
                    lappend shapes [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] \
                        [expr {$y + $y1}] [dict get $nets $role]]
                }
            }
            foreach side {bottom top} offset [list 0 [dict get $frame cascode]] \
                    terminals {{left source right middle gate gate} {left drain right middle gate bias}} {
                foreach shape [::dewgm::magic::finger $w $l $side [dict get $frame kind]] {
                    lassign $shape layer x0 y0 x1 y1 terminal
                    lappend shapes [list $layer [expr {$x + $x0}] [expr {$y + $offset + $y0}] [expr {$x + $x1}] \
                        [expr {$y + $offset + $y1}] [dict get $nets [dict get $terminals $terminal]]]
                }
            }
        }
        lappend shapes {*}[dict get $block ring]
        if {[llength [dict get $block stub]]} {
            lappend shapes {*}[dict get $block stub shapes]
        }
    }

    # Switch strips as the generator draws them, with the wiring over them
    set block [lindex [dict get $plan blocks] end]
    lappend shapes {*}[dict get $block ring] {*}[dict get $block shapes]
    if {[llength [dict get $block stub]]} {
        lappend shapes {*}[dict get $block stub shapes]
    }
    set l [dict get $block l]
    foreach place [dict get $block placed] switch [dict get $block switches] base [lrange [dict get $block bases] 0 end-1] {
        set xc [lindex $place 0]
        for {set strip 0} {$strip <= [dict get $block nf]} {incr strip} {
            set x [expr {$xc - [dict get $block half] + 145 + $strip * ($l + 290)}]
            set net [dict get $switch [expr {$strip % 2 ? "b" : "a"}]]
            lappend shapes [list metal1 [expr {$x - 115}] $base [expr {$x + 115}] [expr {$base + [dict get $block w]}] $net]
        }
    }

    # Guard ring of a pfet cell
    if {[llength [dict get $plan guard]]} {
        lappend shapes {*}[dict get $plan guard shapes] {*}[dict get $plan guard stub shapes]
    }

    lappend shapes {*}[dict get $plan wires]
    foreach track [dict get $plan tracks] {
        lassign $track net x low high
        lappend shapes [list metal3 [expr {$x - 200}] $low [expr {$x + 200}] $high $net]
    }
    return $shapes
}

# Shorts and spacing errors between shapes of different nets, one layer at
# a time, swept along x
proc violations {shapes spacing} {
    set found {}
    dict for {layer least} $spacing {
        set layer_shapes [lsort -integer -index 1 [lsearch -all -inline -index 0 $shapes $layer]]
        set count [llength $layer_shapes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $layer_shapes $i] - ax0 ay0 ax1 ay1 anet
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $layer_shapes $j] - bx0 by0 bx1 by1 bnet
                if {$bx0 >= $ax1 + $least} {
                    break
                }
                if {$anet eq $bnet} {
                    continue
                }
                set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {$dx <= 0 && $dy <= 0} {
                    lappend found [list short $layer $anet $bnet $bx0 $by0]
                } elseif {$dx > 0 && $dy > 0 && hypot($dx, $dy) < $least} {
                    lappend found [list corner $layer $anet $bnet $bx0 $by0]
                } elseif {max($dx, $dy) < $least && min($dx, $dy) <= 0} {
                    lappend found [list spacing $layer $anet $bnet $bx0 $by0]
                }
            }
        }
    }
    return $found
}

# Frame of a bank

test layout-1.1 {pitches and heights of the placeholder main bank} -body {
    set frame [::dewgm::cell::mirror::frame 500 2000 4]
    dict with frame {
        list $pitch_x $pitch_y $cascode $top $band $gate_y $bias_y $buses
    }
} -result {3000 4785 970 1470 3315 -275 1745 {2205 2665 3125 3585}}

test layout-1.2 {pitches of the largest finger} -body {
    set frame [::dewgm::cell::mirror::frame 4000 20000 4]
    list [dict get $frame pitch_x] [dict get $frame pitch_y]
} -result {21000 11785}

test layout-1.3 {origins of the one-sided generated fingers} -body {
    lmap w {500 4000} {
        set frame [::dewgm::cell::mirror::frame $w 1000 4]
        list [dict get $frame mirror_origin] [dict get $frame cascode_origin]
    }
} -result {{95 1375} {1845 6625}}

test layout-1.4 {VSS row sits between the gate contacts and the top drain via} -body {
    lassign [::dewgm::magic::tap_row] contact_top contact_bottom metal_top metal_bottom
    set frame [::dewgm::cell::mirror::frame 1000 2000 4]
    set pad_top [expr {[lindex [dict get $frame buses] end] + 160 - [dict get $frame pitch_y]}]
    list $contact_top $contact_bottom [expr {-275 - 130 + $metal_top}] [expr {-$metal_bottom - $pad_top}]
} -result {660 830 225 180}

test layout-1.5 {a thick-oxide gap at the HVI merge distance is refused} -body {
    set ::dewgm::magic::column_gap 1060
    failure {::dewgm::cell::mirror::frame 500 2000 4}
} -cleanup {
    set ::dewgm::magic::column_gap 420
} -result {magic: column_gap of 1060 nm is outside 300 to 1055 nm}

test layout-1.6 {a gap just under the merge distance and one at its rule pass} -body {
    set ::dewgm::magic::column_gap 1055
    set ::dewgm::magic::tap_below 595
    dict get [::dewgm::cell::mirror::frame 500 2000 4] pitch_x
} -cleanup {
    set ::dewgm::magic::column_gap 420
    set ::dewgm::magic::tap_below 600
} -result 3635

test layout-1.7 {a tap closer than licon.9 to the gate contacts is refused} -body {
    set ::dewgm::magic::tap_below 590
    failure {::dewgm::cell::mirror::frame 500 2000 4}
} -cleanup {
    set ::dewgm::magic::tap_below 600
} -result {magic: tap_below of 590 nm is outside 595 to 1055 nm}

test layout-1.8 {a bank without leg buses is refused} -body {
    failure {::dewgm::cell::mirror::frame 500 2000 0}
} -result {magic: a bank needs at least one leg bus, not '0'}

test layout-1.9 {pfet straps sit 45 nm further out on the gate contacts, the buses with them} -body {
    set frame [::dewgm::cell::mirror::frame 500 2000 4 pfet]
    dict with frame {
        list $pitch_y $gate_y $bias_y $buses $mirror_origin $cascode_origin
    }
} -result {4830 -320 1790 {2250 2710 3170 3630} 70 1400}

test layout-1.10 {an unknown device kind is refused} -body {
    failure {::dewgm::cell::mirror::frame 500 2000 4 pmos}
} -result {magic: device kind 'pmos' is not one of nfet, pfet}

# Generator geometry, read off Magic for W 0.5 um, L 2 um, nf 1

test layout-2.1 {strips and gate contact of a generated finger} -body {
    ::dewgm::magic::finger 500 2000 bottom
} -result {{locali -1230 -20 -1060 520 left} {locali 1060 -20 1230 520 right} {metal1 -1260 0 -1030 500 left} {metal1 1030 0 1260 500 right} {locali -1000 -360 1000 -190 gate}}

test layout-2.2 {the cascode contact is above its diffusion} -body {
    lindex [::dewgm::magic::finger 500 2000 top] end
} -result {locali -1000 690 1000 860 gate}

test layout-2.3 {the pfet gate contacts lie 235 to 405 nm off the diffusion} -body {
    list [lindex [::dewgm::magic::finger 500 2000 bottom pfet] end] [lindex [::dewgm::magic::finger 500 2000 top pfet] end]
} -result {{locali -1000 -405 1000 -235 gate} {locali -1000 735 1000 905 gate}}

# Placement of the grid

test layout-3.1 {every grid slot has one stack at its place, with a dummy at each row end} -body {
    set plan [::dewgm::cell::mirror::plan $small]
    set wrong {}
    foreach block [lrange [dict get $plan blocks] 0 end-1] {
        set name [dict get $block name]
        set grid [dict get $small banks $name grid]
        set frame [dict get $block frame]
        set columns [llength [lindex $grid 0]]
        set first [dict get [lindex [dict get $block stacks] 0] x]
        set seen {}
        foreach stack [dict get $block stacks] {
            dict with stack {
                if {$column < 0 || $column == $columns} {
                    set expected dummy
                } else {
                    set expected [lindex $grid $row $column]
                }
                if {$leg ne $expected
                    || $x != $first + ($column + 1) * [dict get $frame pitch_x]
                    || $y != [lindex [dict get $block bases] $row]
                    || [dict exists $seen $row/$column]} {
                    lappend wrong $name/$row/$column
                }
                dict set seen $row/$column 1
            }
        }
        if {[dict size $seen] != [llength $grid] * ($columns + 2)} {
            lappend wrong "$name has [dict size $seen] stacks"
        }
    }
    set wrong
} -result {}

test layout-3.2 {rows are one pitch apart and the dummies close every row} -body {
    set plan [::dewgm::cell::mirror::plan $small]
    lmap block [lrange [dict get $plan blocks] 0 end-1] {
        set columns [llength [lindex [dict get $small banks [dict get $block name] grid] 0]]
        set bases [dict get $block bases]
        set steps [lsort -unique [lmap low [lrange $bases 0 end-1] high [lrange $bases 1 end] {expr {$high - $low}}]]
        set ends [lsort -unique [lmap stack [dict get $block stacks] {
            if {[dict get $stack leg] ne "dummy"} continue
            dict get $stack column
        }]]
        list [expr {$steps == [dict get $block frame pitch_y]}] [lindex $ends 0] [expr {[lindex $ends end] == $columns}]
    }
} -result {{1 -1 1} {1 -1 1} {1 -1 1}}

test layout-3.3 {each unit's drain via lands on its own leg's bus} -body {
    set plan [::dewgm::cell::mirror::plan $small]
    set wrong {}
    foreach block [lrange [dict get $plan blocks] 0 end-1] {
        set array [dict get $small banks [dict get $block name]]
        set buses {}
        foreach line [dict get $block lines] {
            lassign $line net y start role row
            dict set buses $row/$y [list $net $start]
        }
        foreach stack [dict get $block stacks] {
            if {[dict get $stack leg] eq "dummy"} continue
            set via [lindex [dict get $block templates [dict get $stack template]] end]
            set y [expr {[dict get $stack y] + ([lindex $via 2] + [lindex $via 4]) / 2}]
            set x [expr {[dict get $stack x] + [lindex $via 1]}]
            set key [dict get $stack row]/$y
            if {![dict exists $buses $key]
                || [lindex [dict get $buses $key] 0] ne [dict get $array drains [dict get $stack leg]]
                || [lindex [dict get $buses $key] 1] > $x - 30} {
                lappend wrong [dict get $stack name]
            }
        }
    }
    set wrong
} -result {}

test layout-3.4 {straps and buses of all rows keep their metal 2 spacing} -body {
    set plan [::dewgm::cell::mirror::plan $small]
    lmap block [dict get $plan blocks] {
        set heights [lsort -integer [lmap line [dict get $block lines] {lindex $line 1}]]
        tcl::mathfunc::min {*}[lmap low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
            expr {$high - $low - 300}
        }]
    }
} -result {160 160 160 200}

test layout-3.5 {no shorts or spacing errors on li, metal 1, metal 2 and metal 3} -body {
    violations [wiring $small [::dewgm::cell::mirror::plan $small]] $spacing
} -result {}

test layout-3.6 {a VSS row 5 nm past its metal 1 spacing to the gate vias is caught} -body {
    set found {}
    foreach over {115 120} {
        set ::dewgm::magic::metal1_over $over
        set errors [violations [wiring $small [::dewgm::cell::mirror::plan $small]] $spacing]
        lappend found [lsort -unique [lmap error $errors {lrange $error 0 3}]]
    }
    set found
} -cleanup {
    set ::dewgm::magic::metal1_over 30
} -result {{} {{spacing metal1 VSS IN} {spacing metal1 VSS INS} {spacing metal1 VSS TIN}}}

test layout-3.7 {the check finds a short and a gap 5 nm under each spacing} -body {
    set found {}
    dict for {layer least} $spacing {
        set near [expr {$least - 5}]
        lappend found [llength [violations [list [list $layer 0 0 100 500 A] [list $layer [expr {100 + $near}] 0 400 500 B]] $spacing]] \
            [llength [violations [list [list $layer 0 0 100 500 A] [list $layer [expr {100 + $least}] 0 400 500 B]] $spacing]]
    }
    lappend found [lindex [violations {{metal1 0 0 100 500 A} {metal1 100 400 300 900 B}} $spacing] 0 0]
} -result {1 0 1 0 1 0 1 0 short}

# Floor plan

test layout-4.1 {tracks of a channel are one pitch apart and band lines do not overlap} -body {
    set plan [::dewgm::cell::mirror::plan $small]
    set steps {}
    foreach channel [dict get $plan channels] {
        set xs [dict values [dict get $channel tracks]]
        lappend steps {*}[lmap low [lrange $xs 0 end-1] high [lrange $xs 1 end] {expr {$high - $low}}]
    }
    set blocks [tcl::mathfunc::max {*}[lmap block [dict get $plan blocks] {dict get $block y1}]]
    set band [lsort -integer [lmap wire [dict get $plan wires] {
        if {[lindex $wire 2] < $blocks || [lindex $wire 4] - [lindex $wire 2] != 300} continue
        lindex $wire 2
    }]]
    list [lsort -unique $steps] [llength $band] \
        [lsort -unique [lmap low [lrange $band 0 end-1] high [lrange $band 1 end] {expr {$high - $low}}]]
} -result {800 7 600}

set r [::dewgm::coarse::ratio]
set bank [::dewgm::cell::mirror::mirror_n [::dewgm::coarse::bank_plan $r] $placeholder]

# Blocks stacked on others: {lower upper} pairs that break the fit or the
# shared ring side, and {overlap a b} for blocks of two columns whose
# extents with their channels overlap
proc stacking {plan} {
    set blocks [dict get $plan blocks]
    set channels [dict get $plan channels]
    set wrong {}
    foreach column [dict get $plan columns] {
        foreach lower [lrange $column 0 end-1] upper [lrange $column 1 end] {
            set below [lindex $blocks $lower]
            set above [lindex $blocks $upper]
            if {[dict get $above x0] != [dict get $below x0]
                || [lindex [dict get $above bases] 0] != [lindex [dict get $below bases] end]
                || [dict get [lindex $channels $upper] right] > [dict get $below x1]} {
                lappend wrong [list $lower $upper]
            }
        }
    }
    foreach first [dict get $plan columns] {
        foreach second [dict get $plan columns] {
            if {$first eq $second} continue
            foreach a $first {
                foreach b $second {
                    set one [lindex $blocks $a]
                    set two [lindex $blocks $b]
                    if {$a < $b
                        && [dict get $one x0] < [dict get [lindex $channels $b] right]
                        && [dict get $two x0] < [dict get [lindex $channels $a] right]
                        && [dict get $one y0] < [dict get $two y1] && [dict get $two y0] < [dict get $one y1]} {
                        lappend wrong [list overlap $a $b]
                    }
                }
            }
        }
    }
    return $wrong
}

test layout-4.2 {a block stands on another only where it and its channel fit, on the shared ring side} -body {
    set wide [::dewgm::cell::mirror::plan $bank]
    set tiny [::dewgm::cell::mirror::mirror_n {
        main {reference 3 legs {D9 1 D10 1 D11 1} feed 1}
        sub {reference 4 legs {D6 1 D7 1 D8 1}}
    } $placeholder]
    set narrow [::dewgm::cell::mirror::plan $tiny]
    list [stacking $wide] [dict get $wide columns] [stacking $narrow] [dict get $narrow columns]
} -result {{} {{2 0 3} 1} {} {0 {2 1} 3}}

test layout-4.3 {the stacking check sees a block 5 nm off its column and one 5 nm into the next} -body {
    set plan [::dewgm::cell::mirror::plan $bank]
    set blocks [dict get $plan blocks]
    set shifted [lreplace $blocks 3 3 [dict replace [lindex $blocks 3] x0 [expr {[dict get [lindex $blocks 3] x0] + 5}]]]
    set reach [expr {[dict get [lindex [dict get $plan channels] 2] right] - 5}]
    set crowded [lreplace $blocks 1 1 [dict replace [lindex $blocks 1] x0 $reach]]
    list [stacking [dict replace $plan blocks $shifted]] [stacking [dict replace $plan blocks $crowded]]
} -result {{{0 3}} {{overlap 1 2}}}

test layout-4.4 {only the top block of a column keeps its rail stub} -body {
    set plan [::dewgm::cell::mirror::plan $bank]
    lmap column [dict get $plan columns] {
        lmap index $column {
            llength [dict get [lindex [dict get $plan blocks] $index] stub]
        }
    }
} -result {{0 0 8} 8}

test layout-4.5 {the placeholder banks wire without shorts or spacing errors} -body {
    violations [wiring $bank [::dewgm::cell::mirror::plan $bank]] $spacing
} -result {}

test layout-4.6 {the narrower of two blocks goes on top, in either order} -body {
    lmap order {{0 1} {1 0}} {
        set widths [lmap index $order {lindex {20000 4000} $index}]
        set heights [lmap index $order {lindex {10000 3000} $index}]
        set feet [lmap index $order {lindex {22000 6000} $index}]
        set best [::dewgm::magic::arrange $widths $heights $feet 0 1]
        list [dict get $best columns] [dict get $best area] [dict get $best places]
    }
} -result {{{{0 1}} 325600000 {{0 0} {0 9500}}} {{{1 0}} 325600000 {{0 9500} {0 0}}}}

test layout-4.7 {a foot 5 nm wider than the block below keeps the blocks side by side} -body {
    lmap foot {20000 20005} {
        dict get [::dewgm::magic::arrange {20000 4000} {10000 3000} [list 22000 $foot] 0 1] columns
    }
} -result {{{0 1}} {0 1}}

test layout-4.8 {the guard margin surrounds the blocks} -body {
    set best [::dewgm::magic::arrange {20000 4000} {10000 3000} {20500 6000} 1260 1]
    list [dict get $best places] [dict get $best area]
} -result {{{1260 1260} {1260 10760}} 390046400}

test layout-4.9 {missing, unequal and garbled block sizes are refused} -body {
    list [failure {::dewgm::magic::arrange {} {} {} 0 1}] \
        [failure {::dewgm::magic::arrange {10000 4000} {5000} {12000 6000} 0 1}] \
        [failure {::dewgm::magic::arrange {10000} {5000} {9000} 0 1}]
} -result {{magic: no blocks to arrange, or sizes of unequal count} {magic: no blocks to arrange, or sizes of unequal count} {magic: a block of width 10000 nm has a narrower foot of 9000 nm}}

test layout-4.10 {every grouping of up to four blocks into columns is tried} -body {
    lmap count {1 2 3 4} {llength [::dewgm::magic::Partitions $count]}
} -result {1 2 5 15}

# Generated script

set script [::dewgm::cell::mirror::layout $bank test]

test layout-5.1 {every coordinate of the script is on the 5 nm grid} -body {
    set off {}
    foreach word [regexp -all -inline {[^\s{}]+} $script] {
        if {[string is double -strict $word] && [string first . $word] >= 0
            && abs($word * 200 - round($word * 200)) > 1e-6} {
            lappend off $word
        }
    }
    list [expr {[llength [regexp -all -inline {\d+\.\d{3}} $script]] > 1000}] $off
} -result {1 {}}

test layout-5.2 {every port is labelled once, in port order} -body {
    set labelled [lmap line [lsearch -all -inline [split $script \n] {pin *}] {lindex $line 1}]
    expr {$labelled eq [dict get $bank ports]}
} -result 1

test layout-5.3 {one place line for every stack of the netlist} -body {
    set placed [llength [lsearch -all [split $script \n] {place *}]]
    set stacks 0
    dict for {name array} [dict get $bank banks] {
        incr stacks [llength [::dewgm::cell::mirror::stacks $name $array]]
    }
    expr {$placed == $stacks}
} -result 1

test layout-5.4 {the script draws the switches and writes the GDS} -body {
    list [llength [lsearch -all [split $script \n] {device switch *}]] \
        [lsearch -inline [split $script \n] {gds write *}]
} -result {12 {gds write build/gds/pta_mirror_n.gds}}

test layout-5.5 {every finger of the n cell comes from the nfet generator} -body {
    lsort -unique [lmap line [lsearch -all -inline [split $script \n] {make *}] {lindex $line 2}]
} -result sky130_fd_pr__nfet_g5v0d10v5

# Refused inputs

test layout-6.1 {a unit finger off the 10 nm grid is refused} -body {
    failure {::dewgm::cell::mirror::layout [::dewgm::cell::mirror::mirror_n $small_plan [dict replace $placeholder main {w 505 l 2000}]] test}
} -result {magic: main bank has W = 505 nm, L = 2000 nm; W must be a positive multiple of 10 nm}

test layout-6.2 {a finger just under the gate via length is refused} -body {
    list [failure {::dewgm::cell::mirror::layout [::dewgm::cell::mirror::mirror_n $small_plan [dict replace $placeholder sub {w 500 l 590}]] test}] \
        [expr {[string length [::dewgm::cell::mirror::layout [::dewgm::cell::mirror::mirror_n $small_plan [dict replace $placeholder sub {w 500 l 600}]] test]] > 0}]
} -result {{magic: sub bank has L = 590 nm, below the 600 nm that leaves room for the gate via} 1}

test layout-6.3 {a port without a track is refused} -body {
    set extra $small
    dict lappend extra ports EXTRA
    failure {::dewgm::cell::mirror::plan $extra}
} -result {magic: port EXTRA has no track}

test layout-6.4 {a ragged grid and an unknown slot are refused} -body {
    set ragged [dict get $small banks main grid]
    lset ragged 0 [lrange [lindex $ragged 0] 1 end]
    set unknown [dict get $small banks main grid]
    lset unknown 0 0 D5
    list [failure {::dewgm::cell::mirror::plan [dict replace $small banks [dict replace [dict get $small banks] main \
            [dict replace [dict get $small banks main] grid $ragged]]]}] \
        [failure {::dewgm::cell::mirror::plan [dict replace $small banks [dict replace [dict get $small banks] main \
            [dict replace [dict get $small banks main] grid $unknown]]]}]
} -result {{magic: main bank grid row 1 has 5 slots, row 0 has 4} {magic: main bank grid has slot 'D5' with no drain net}}

test layout-6.5 {switches of unequal size are refused} -body {
    set switches [dict get $small switches]
    lset switches 3 [dict replace [lindex $switches 3] l 600]
    failure {::dewgm::cell::mirror::plan [dict replace $small switches $switches]}
} -result {magic: switch d10_d differs in size from d11_s}

test layout-6.6 {a bank without a kind or of an unknown kind is refused} -body {
    list [failure {::dewgm::cell::mirror::plan [dict replace $small banks [dict replace [dict get $small banks] main \
            [dict remove [dict get $small banks main] kind]]]}] \
        [failure {::dewgm::cell::mirror::plan [dict replace $small banks [dict replace [dict get $small banks] sub \
            [dict replace [dict get $small banks sub] kind pmos]]]}]
} -result {{magic: main bank has no device kind} {magic: sub bank has device kind 'pmos', not one of nfet, pfet}}

test layout-6.7 {a bank whose rail is missing or not the net of its taps is refused} -body {
    list [failure {::dewgm::cell::mirror::plan [dict replace $small_p banks [dict replace [dict get $small_p banks] cm2 \
            [dict replace [dict get $small_p banks cm2] rail VSS]]]}] \
        [failure {::dewgm::cell::mirror::plan [dict replace $small banks [dict replace [dict get $small banks] turn \
            [dict remove [dict get $small banks turn] rail]]]}]
} -result {{magic: cm2 bank of pfet has its rail on VSS; its taps need AVDD} {magic: turn bank of nfet has its rail unset; its taps need VSS}}

test layout-6.8 {a cell that mixes nfet and pfet blocks is refused} -body {
    set switches [dict get $small_p switches]
    lset switches 5 [dict replace [lindex $switches 5] kind nfet]
    list [failure {::dewgm::cell::mirror::plan [dict replace $small_p switches $switches]}] \
        [failure {::dewgm::cell::mirror::plan [dict replace $small switches [dict get $small_p switches]]}]
} -result {{magic: pta_mirror_p mixes pfet (switch d6_d) and nfet (switch d9_d) blocks} {magic: pta_mirror_n mixes nfet (turn) and pfet (switch d6_d) blocks}}

test layout-6.9 {a cell without banks or switches is refused} -body {
    failure {::dewgm::cell::mirror::plan [dict replace $small banks {} switches {}]}
} -result {magic: pta_mirror_n has neither banks nor switches}

# PMOS cell

set bank_p [::dewgm::cell::mirror::mirror_p [::dewgm::coarse::bank_plan $r] $pfet_units]
set plan_p [::dewgm::cell::mirror::plan $bank_p]
set script_p [::dewgm::cell::mirror::layout $bank_p test]

# Least gap from the n-well edge to the rings of the blocks inside, and
# from those rings to the inner edge of the guard ring, in nm
proc well_gaps {plan} {
    set guard [dict get $plan guard]
    lassign [dict get $guard well] well_x0 well_y0 well_x1 well_y1
    set inner_x0 [expr {[dict get $guard x0] + 500}]
    set inner_y0 [expr {[dict get $guard y0] + 500}]
    set inner_x1 [expr {[dict get $guard x1] - 500}]
    set inner_y1 [expr {[dict get $guard y1] - 500}]
    set inside {}
    set outside {}
    foreach block [dict get $plan blocks] {
        lassign [lmap key {x0 y0 x1 y1} {dict get $block $key}] x0 y0 x1 y1
        lappend inside [expr {$x0 - $well_x0}] [expr {$y0 - $well_y0}] [expr {$well_x1 - $x1}] [expr {$well_y1 - $y1}]
        lappend outside [expr {$x0 - $inner_x0}] [expr {$y0 - $inner_y0}] [expr {$inner_x1 - $x1}] [expr {$inner_y1 - $y1}]
    }
    list [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::min {*}$outside]
}

test layout-7.1 {every finger of the p cell comes from the pfet generator} -body {
    set makes [lsearch -all -inline [split $script_p \n] {make *}]
    list [llength $makes] [lsort -unique [lmap line $makes {lindex $line 2}]] \
        [llength [lsearch -all [split $script_p \n] {device switch *}]]
} -result {7 sky130_fd_pr__pfet_g5v0d10v5 12}

test layout-7.2 {rings and tap rows of pfet blocks are n-tap on AVDD, those of nfet blocks p-tap on VSS} -body {
    lmap plan [list $plan_p [::dewgm::cell::mirror::plan $bank]] {
        lsort -unique [concat {*}[lmap block [dict get $plan blocks] {
            lmap shape [dict get $block ring] {
                if {![string match *subdiff* [lindex $shape 0]]} continue
                list [lindex $shape 0] [lindex $shape end]
            }
        }]]
    }
} -result {{{mvnsubdiff AVDD} {mvnsubdiffcont AVDD}} {{mvpsubdiff VSS} {mvpsubdiffcont VSS}}}

test layout-7.3 {one n-well covers every pfet block, and a closed p-tap ring on VSS surrounds it} -body {
    set guard [dict get $plan_p guard]
    set taps [lmap shape [dict get $guard shapes] {
        if {[lindex $shape 0] ni {nwell mvpsubdiff}} continue
        set shape
    }]
    dict with guard {
        set expected [list [list nwell {*}$well AVDD] \
            [list mvpsubdiff $x0 $y0 $x1 [expr {$y0 + 500}] VSS] [list mvpsubdiff $x0 [expr {$y1 - 500}] $x1 $y1 VSS] \
            [list mvpsubdiff $x0 $y0 [expr {$x0 + 500}] $y1 VSS] [list mvpsubdiff [expr {$x1 - 500}] $y0 $x1 $y1 VSS]]
        list [expr {$taps eq $expected}] $x0 $y0 [lmap edge $well {expr {$edge > 0}}] \
            [expr {$x1 <= [dict get $plan_p width] && $y1 < [dict get $plan_p height]}]
    }
} -result {1 0 0 {1 1 1 1} 1}

test layout-7.4 {the well keeps 330 nm past every ring and the guard 760 nm off them, and 5 nm less is seen} -body {
    set found [list [well_gaps $plan_p]]
    set ::dewgm::magic::well_over 325
    lappend found [well_gaps [::dewgm::cell::mirror::plan $small_p]]
    set ::dewgm::magic::well_over 330
    set ::dewgm::magic::guard_gap 425
    lappend found [well_gaps [::dewgm::cell::mirror::plan $small_p]]
} -cleanup {
    set ::dewgm::magic::well_over 330
    set ::dewgm::magic::guard_gap 430
} -result {{330 760} {325 755} {330 755}}

test layout-7.5 {the p cell wires without shorts or spacing errors} -body {
    list [violations [wiring $small_p [::dewgm::cell::mirror::plan $small_p]] $spacing] \
        [violations [wiring $bank_p $plan_p] $spacing]
} -result {{} {}}

test layout-7.6 {a tap row 5 nm past its metal 1 spacing to the pfet gate vias is caught} -body {
    set found {}
    foreach over {70 75} {
        set ::dewgm::magic::metal1_over $over
        set errors [violations [wiring $small_p [::dewgm::cell::mirror::plan $small_p]] $spacing]
        lappend found [lsort -unique [lmap error $errors {lrange $error 0 3}]]
    }
    set found
} -cleanup {
    set ::dewgm::magic::metal1_over 30
} -result {{} {{spacing metal1 AVDD IN1} {spacing metal1 AVDD IN1S} {spacing metal1 AVDD IN2}}}

test layout-7.7 {the band joins the AVDD stubs and the guard's VSS stub to the switch channel's tracks} -body {
    set channel [lindex [dict get $plan_p channels] end]
    set stubs [lmap block [list {*}[dict get $plan_p blocks] [dict get $plan_p guard]] {
        if {![llength [dict get $block stub]]} continue
        dict get $block stub net
    }]
    list [dict exists $channel tracks AVDD] [dict exists $channel tracks VSS] $stubs
} -result {1 1 {AVDD AVDD VSS}}

test layout-7.8 {every port of the p cell is labelled once in port order, and every stack placed} -body {
    set labelled [lmap line [lsearch -all -inline [split $script_p \n] {pin *}] {lindex $line 1}]
    set stacks 0
    dict for {name array} [dict get $bank_p banks] {
        incr stacks [llength [::dewgm::cell::mirror::stacks $name $array]]
    }
    list [expr {$labelled eq [dict get $bank_p ports]}] \
        [expr {[llength [lsearch -all [split $script_p \n] {place *}]] == $stacks}] \
        [lsearch -inline [split $script_p \n] {gds write *}]
} -result {1 1 {gds write build/gds/pta_mirror_p.gds}}

cleanupTests
