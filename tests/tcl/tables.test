# Device table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require dewgm::tables

set cases [file join $root tests cases tables]
set good [file join $cases good]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join [temporaryDirectory] dewgm_tables_[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1e-30, abs($expected))}
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no failure"
}

# A folder holding the good fixture with one file replaced or left out
proc folder {name {replace {}} {source {}}} {
    global good scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {tt.tbl tt.res mismatch.tbl} {
        if {$file ne $replace} {
            file copy [file join $good $file] $folder
        } elseif {$source ne ""} {
            file copy $source [file join $folder $file]
        }
    }
    return $folder
}

# Message of a damaged grid, with the scratch folder cut off
proc damaged {file} {
    global cases scratch
    set folder [folder [file rootname $file] tt.tbl [file join $cases $file]]
    lassign [failure {
        set handle [::dewgm::tables::load $folder tt]
        ::dewgm::tables::at $handle tt nfet 1 1 1 1 0
    }] code message
    list $code [string map [list $scratch/ {}] $message]
}

# A table that follows I_D = k (V_GS - V_T)^2 above V_T + 50 mV and falls
# exponentially below it. The reader takes only files that begin with the
# first line that the tool writes.
proc square_law {name k vt} {
    global good scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $good tt.res] [file join $good mismatch.tbl] $folder
    set lines [list "# dewgm tables wrote this file: corner tt (square law of tables.test, k = $k A/V^2, V_T = $vt V)" \
        $::dewgm::tables::header]
    foreach kind {nfet pfet} {
        for {set i 0} {$i <= 24} {incr i} {
            set vgs [format %g [expr {0.2 + 0.1 * $i}]]
            set knee [expr {$vt + 0.05}]
            if {$vgs >= $knee} {
                set id [expr {$k * ($vgs - $vt) ** 2}]
            } else {
                set id [expr {$k * 0.05 ** 2 * exp(($vgs - $knee) / 0.05)}]
            }
            lappend lines [format "%s 1 1 %s 1 0 %.12g 5 0.1 %s 0.2 1e-15 1e-16" $kind $vgs $id $vt]
        }
    }
    set channel [open [file join $folder tt.tbl] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

set tables [::dewgm::tables::load $good tt]

# Corners and decks

test tables-1.1 {five corners with process, temperature, supply and passives} -body {
    dict map {corner settings} [::dewgm::tables::corners] {
        list [dict get $settings process] [dict get $settings temp] \
            [dict get $settings avdd] [dict get $settings passives]
    }
} -result {tt {tt 27 3.3 typical} ss {ss 125 3.0 high} ff {ff -40 3.6 low} ss_cold {ss -40 3.0 high} ff_hot {ff 125 3.0 low}}

test tables-1.2 {a corner deck holds 64 fingers with junctions, one thread and the sweep loops} -body {
    set deck [::dewgm::tables::deck tt]
    list [regexp -all -line {^xn_w\S+ drain gate 0 body sky130_fd_pr__nfet_g5v0d10v5 W=\S+ L=\S+ AD=\S+ AS=\S+ PD=\S+ PS=\S+$} $deck] \
        [regexp -all -line {^xp_w\S+ drain_p gate_p 0 body_p sky130_fd_pr__pfet_g5v0d10v5 W=\S+ L=\S+ AD=\S+ AS=\S+ PD=\S+ PS=\S+$} $deck] \
        [regexp -line {^xn_w4_l20 .* AD=1.16 AS=1.16 PD=8.58 PS=8.58$} $deck] \
        [regexp {\n\.control\nset num_threads=1\n} $deck] \
        [regexp -line {^foreach body 0 0.5 1 1.5$} $deck] \
        [regexp -line {^foreach drain 0.05 0.1 0.2 0.4 0.8 1.6 3$} $deck] \
        [regexp -line {^dc vgate 0.2 2.6 0.05$} $deck] \
        [regexp -all -line {^xres_l\S+ res_l\S+ 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=\S+$} $deck] \
        [regexp -line {^\.temp 27$} $deck]
} -result {32 32 1 1 1 1 1 5 1}

test tables-1.3 {passives: high and low swap the section's resistor and capacitor files, typical keeps them} -body {
    lmap corner {tt ss ff ff_hot} {
        set deck [::dewgm::tables::deck $corner]
        set settings [dict get [::dewgm::tables::corners] $corner]
        set passives [dict get $settings passives]
        set name [expr {$passives eq "typical" ? "nom" : $passives}]
        set table [expr {$passives eq "typical" ? "typical" : $passives}]
        list $corner [regexp -line "^\\.include \\S+/continuous/parameters_fet_[dict get $settings process]\\.spice\$" $deck] \
            [regexp -line "^\\.include \\S+/continuous/parameters_res_$name\\.spice\$" $deck] \
            [regexp -line "^\\.include \\S+/continuous/parameters_cap_$name\\.spice\$" $deck] \
            [regexp -line "^\\.include \\S+/rescap/res_${table}__cap_$table\\.spice\$" $deck] \
            [regexp -all -line {^\.include } $deck]
    }
} -result {{tt 1 1 1 1 13} {ss 1 1 1 1 13} {ff 1 1 1 1 13} {ff_hot 1 1 1 1 13}}

test tables-1.4 {mismatch decks: seed 11 once, ten batches of 50 samples of each kind and area} -body {
    set decks [::dewgm::tables::mismatch_deck]
    set deck [dict get $decks deck.cir]
    set batch [dict get $decks batch.cir]
    list [dict keys $decks] [regexp {\n\.control\nset num_threads=1\nsetseed 11\n} $deck] \
        [regexp -all -line {^source batch.cir$} $deck] [regexp -all -line {^echo sample } $deck] \
        [regexp -all -line {^xn_w1_l1_s\d+ } $batch] [regexp -all -line {^xp_w4_l4_s\d+ } $batch] \
        [regexp -line {^\.param MC_MM_SWITCH=1$} $batch] [regexp -line {^echo sample pfet 4 4 500 } $deck]
} -result {{deck.cir batch.cir} 1 10 2000 50 50 1 1}

test tables-1.5 {a section that is missing, or names no passive corner, fails} -setup {
    set library [file join $scratch nokit.lib.spice]
    set channel [open $library w]
    puts $channel ".lib tt\n.param nokit_switch=1\n.endl tt"
    close $channel
} -body {
    list [failure {::dewgm::tables::Models $library tt high}] \
        [failure {::dewgm::tables::Models $library ss typical}] \
        [failure {::dewgm::tables::deck sf}]
} -result [list [list {DEWGM USER} "tables: section tt of $scratch/nokit.lib.spice names no passive corner to swap"] \
    [list {DEWGM USER} "tables: $scratch/nokit.lib.spice has no section ss"] \
    {{DEWGM USER} {tables: unknown corner 'sf', not one of tt, ss, ff, ss_cold, ff_hot}}]

test tables-1.6 {PDK_ROOT unset fails, and is restored afterwards} -setup {
    set kept $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    failure {::dewgm::tables::deck tt}
} -cleanup {
    set ::env(PDK_ROOT) $kept
} -result {{DEWGM USER} {tables: PDK_ROOT is not set, so the kit library cannot be found}}

# Reading ngspice output, on two blocks of a real sweep

test tables-2.1 {sweep blocks become table lines, the same as the full build's} -setup {
    set saved [list $::dewgm::tables::widths $::dewgm::tables::lengths \
        $::dewgm::tables::body_biases $::dewgm::tables::drain_biases]
    set ::dewgm::tables::widths 1
    set ::dewgm::tables::lengths 1
    set ::dewgm::tables::body_biases 0
    set ::dewgm::tables::drain_biases 0.4
} -body {
    set lines [::dewgm::tables::ReadSweep [file join $cases sweep.dat]]
    set channel [open [file join $good tt.tbl]]
    set expected {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(nfet|pfet) 1 1 \S+ 0.4 0 } $line]} {
            lappend expected $line
        }
    }
    close $channel
    set kept [lmap line $lines {
        if {[expr {round([lindex $line 3] * 1000) % 200}]} continue
        set line
    }]
    list [llength $lines] [llength $expected] [expr {$kept eq $expected}]
} -cleanup {
    lassign $saved ::dewgm::tables::widths ::dewgm::tables::lengths \
        ::dewgm::tables::body_biases ::dewgm::tables::drain_biases
} -result {98 26 1}

test tables-2.2 {a garbled or cut sweep fails naming the line} -setup {
    set saved [list $::dewgm::tables::widths $::dewgm::tables::lengths \
        $::dewgm::tables::body_biases $::dewgm::tables::drain_biases]
    set ::dewgm::tables::widths 1
    set ::dewgm::tables::lengths 1
    set ::dewgm::tables::body_biases 0
    set ::dewgm::tables::drain_biases 0.4
} -body {
    lmap file {sweep_garbled.dat sweep_short.dat absent.dat} {
        string map [list $cases/ {}] [lindex [failure {::dewgm::tables::ReadSweep [file join $cases $file]}] 1]
    }
} -cleanup {
    lassign $saved ::dewgm::tables::widths ::dewgm::tables::lengths \
        ::dewgm::tables::body_biases ::dewgm::tables::drain_biases
} -result {{tables: sweep_garbled.dat, line 20: '4.00000000e-0x' is not a number} {tables: sweep_short.dat, line 51: xp_w1_l1 has 8 V_GS points, not 49} {tables: cannot read the sweep output absent.dat}}

test tables-2.3 {an error in the log fails, a clean log passes} -body {
    list [::dewgm::tables::CheckLog [file join $cases deck.log]] \
        [string map [list $cases/ {}] [lindex [failure {::dewgm::tables::CheckLog [file join $cases deck_error.log]}] 1]]
} -result {{} {tables: deck_error.log, line 12: ngspice reports an error: 'Error on line 837 or its substitute:'}}

test tables-2.4 {resistor lines of the log fit to the committed head and slope} -body {
    set points [::dewgm::tables::ReadResistor [file join $cases deck.log]]
    lassign [::dewgm::tables::FitResistor $points] head per_um residual
    list [lmap point $points {lindex $point 0}] [format %.7g $head] [format %.7g $per_um] [format %.4g $residual]
} -result {{2 5 10 20 40} -216.3366 7375.995 1.192}

test tables-2.5 {A_VT and A_beta of samples whose current follows the threshold alone} -body {
    set values {}
    foreach shift {-0.01 0.01 -0.02 0.02 0.0} {
        set id [expr {1e-6 * exp(-10.0 * $shift)}]
        lappend values [list [expr {0.8 + $shift}] $id [expr {10.0 * $id}]]
    }
    lassign [::dewgm::tables::Pelgrom 2 2 $values] sigma_vt sigma_beta avt abeta
    list [near [expr {sqrt(0.001 / 4)}] $sigma_vt] [near [expr {2 * $sigma_vt}] $avt] \
        [expr {$sigma_beta < 1e-12}] [expr {$abeta < 1e-12}]
} -result {1 1 1 1}

test tables-2.6 {a failing ngspice stops the runs and names its log} -setup {
    set bin [file join $scratch bin]
    file mkdir $bin
    set fake [file join $bin ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\nexit 3"
    close $channel
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set runs [dict create first [file join $scratch run first] second [file join $scratch run second]]
    dict for {name directory} $runs {
        file mkdir $directory
    }
} -body {
    set message [lindex [failure {::dewgm::tables::Run $runs 1 [clock milliseconds]}] 1]
    string map [list $scratch/ {}] $message
} -cleanup {
    set ::env(PATH) $path
} -output "tables: first failed (exit status 3), see $scratch/run/first/deck.log\n" \
  -result {tables: ngspice failed for first (exit status 3), see run/first/deck.log}

# Interpolation on the committed slice

test tables-3.1 {at a grid point the line comes back, with I_D of one finger} -body {
    set point [::dewgm::tables::at $tables tt pfet 2 1 1.6 0.4 0]
    list [dict keys $point] [lrange [dict values $point] 1 end-1] \
        [near 6.21649e-6 [dict get $point id_w]] [near 1.243298e-5 [dict get $point id]]
} -result {{id_w gm_id gds_id vt vdsat cgg_w cdd_w id} {2.1686 1.17884 0.941381 0.510934 2.05909e-15 6.81398e-16} 1 1}

test tables-3.2 {midway on all three biases: log I_D on every axis, all else linear} -body {
    set point [::dewgm::tables::at $tables tt nfet 1 1 1.3 1.0 0.25]
    set id_w [expr {pow(7.60706e-06 * 1.51664e-05 * 8.73302e-06 * 1.82789e-05
        * 2.91375e-06 * 8.99268e-06 * 3.29083e-06 * 1.04605e-05, 1.0 / 8)}]
    set gm_id [expr {(4.45077 + 2.6936 + 4.62094 + 3.0134 + 7.93165 + 4.05379 + 8.00804 + 4.28163) / 8}]
    set vt [expr {(0.819721 + 0.819942 + 0.819742 + 0.820022 + 0.991259 + 0.991397 + 0.991253 + 0.991415) / 8}]
    list [near $id_w [dict get $point id_w]] [near $gm_id [dict get $point gm_id]] \
        [near $vt [dict get $point vt]] [near $id_w [dict get $point id]]
} -result {1 1 1 1}

test tables-3.3 {unequal weights: a quarter in V_GS and V_DS, four fifths in V_SB} -body {
    set point [::dewgm::tables::at $tables tt nfet 1 1 1.25 0.7 0.4]
    set along [lmap {low high} {7.60706e-06 1.51664e-05 8.73302e-06 1.82789e-05
            2.91375e-06 8.99268e-06 3.29083e-06 1.04605e-05} {
        expr {0.75 * log($low) + 0.25 * log($high)}
    }]
    lassign $along a b c d
    set id_w [expr {exp(0.2 * (0.75 * $a + 0.25 * $b) + 0.8 * (0.75 * $c + 0.25 * $d))}]
    set cdd_low [expr {0.2 * (0.75 * (0.75 * 7.57615e-16 + 0.25 * 1.07778e-15) + 0.25 * (0.75 * 3.17129e-16 + 0.25 * 3.17448e-16))}]
    set cdd_high [expr {0.8 * (0.75 * (0.75 * 5.20501e-16 + 0.25 * 8.35357e-16) + 0.25 * (0.75 * 3.03485e-16 + 0.25 * 3.03723e-16))}]
    list [near $id_w [dict get $point id_w]] [near [expr {$cdd_low + $cdd_high}] [dict get $point cdd_w]]
} -result {1 1}

test tables-3.4 {vgs_for gives back the gate voltage of a current, on and between grid points} -body {
    lmap vgs {1.2 1.3 0.77} {
        set current [dict get [::dewgm::tables::at $tables tt nfet 2 1 $vgs 1.0 0.25] id]
        near $vgs [::dewgm::tables::vgs_for $tables tt nfet 2 1 $current 1.0 0.25] 1e-8
    }
} -result {1 1 1}

test tables-3.5 {the ends of every axis are inside the table} -body {
    list [dict exists [::dewgm::tables::at $tables tt nfet 1 1 0.2 0.4 0] id] \
        [dict exists [::dewgm::tables::at $tables tt pfet 2 1 2.6 1.6 0.5] id]
} -result {1 1}

test tables-3.6 {just past each end of each axis fails naming the file, the quantity and the range} -body {
    set messages {}
    foreach {vgs vds vsb} {0.199999 1 0 2.600001 1 0 1 0.399999 0 1 1.600001 0 1 1 -0.000001 1 1 0.500001} {
        lappend messages [string map [list $good/ {}] [lindex [failure {::dewgm::tables::at $tables tt nfet 1 1 $vgs $vds $vsb}] 1]]
    }
    join $messages \n
} -result {tables: tt.tbl: V_GS = 0.199999 V is outside the table's range 0.2 to 2.6 V
tables: tt.tbl: V_GS = 2.600001 V is outside the table's range 0.2 to 2.6 V
tables: tt.tbl: V_DS = 0.399999 V is outside the table's range 0.4 to 1.6 V
tables: tt.tbl: V_DS = 1.600001 V is outside the table's range 0.4 to 1.6 V
tables: tt.tbl: V_SB = -0.000001 V is outside the table's range 0.0 to 0.5 V
tables: tt.tbl: V_SB = 0.500001 V is outside the table's range 0.0 to 0.5 V}

test tables-3.7 {W or L off the grid fails: the models are binned} -body {
    lmap {w l} {4 1 1.5 1 1 2 1 0.999} {
        string map [list $good/ {}] [lindex [failure {::dewgm::tables::at $tables tt nfet $w $l 1 1 0}] 1]
    }
} -result {{tables: tt.tbl: W = 4 um is not one of the table's (1, 2 um); the models are binned, so W and L are never interpolated} {tables: tt.tbl: W = 1.5 um is not one of the table's (1, 2 um); the models are binned, so W and L are never interpolated} {tables: tt.tbl: L = 2 um is not one of the table's (1 um); the models are binned, so W and L are never interpolated} {tables: tt.tbl: L = 0.999 um is not one of the table's (1 um); the models are binned, so W and L are never interpolated}}

test tables-3.8 {a current just outside the table's range fails, its ends pass} -body {
    set low [dict get [::dewgm::tables::at $tables tt nfet 1 1 0.2 1.6 0] id]
    set high [dict get [::dewgm::tables::at $tables tt nfet 1 1 2.6 1.6 0] id]
    list [near 0.2 [::dewgm::tables::vgs_for $tables tt nfet 1 1 $low 1.6 0] 1e-8] \
        [near 2.6 [::dewgm::tables::vgs_for $tables tt nfet 1 1 $high 1.6 0] 1e-8] \
        [string map [list $good/ {}] [lindex [failure {::dewgm::tables::vgs_for $tables tt nfet 1 1 [expr {$low * 0.999}] 1.6 0}] 1]] \
        [string map [list $good/ {}] [lindex [failure {::dewgm::tables::vgs_for $tables tt nfet 1 1 [expr {$high * 1.001}] 1.6 0}] 1]] \
        [lindex [failure {::dewgm::tables::vgs_for $tables tt nfet 1 1 0 1.6 0}] 1]
} -result {1 1 {tables: tt.tbl: I_D = 6.77e-12 A is outside the table's range 6.777e-12 to 0.0001171 A for nfet W = 1 um, L = 1 um at V_DS = 1.6 V, V_SB = 0 V} {tables: tt.tbl: I_D = 0.0001172 A is outside the table's range 6.777e-12 to 0.0001171 A for nfet W = 1 um, L = 1 um at V_DS = 1.6 V, V_SB = 0 V} {tables: I_D 0 A must be above 0}}

test tables-3.9 {bad kinds, corners, handles and numbers fail} -body {
    list [lindex [failure {::dewgm::tables::at $tables tt nmos 1 1 1 1 0}] 1] \
        [lindex [failure {::dewgm::tables::at $tables ss nfet 1 1 1 1 0}] 1] \
        [lindex [failure {::dewgm::tables::at nokit tt nfet 1 1 1 1 0}] 1] \
        [lindex [failure {::dewgm::tables::at $tables tt nfet 1 1 nan 1 0}] 1]
} -result {{tables: kind 'nmos' is not nfet or pfet} {tables: corner 'ss' was not loaded (loaded: tt)} {tables: 'nokit' is not a handle that load returned} {tables: V_GS 'nan' is not a number}}

# Square-law fit

test tables-4.1 {a square-law table gives back its k and V_T} -body {
    set handle [::dewgm::tables::load [square_law square 2.5e-4 0.7] tt]
    lassign [::dewgm::tables::fit $handle tt nfet 1 1 1 0 1.0 2.0] k vt residual
    list [near 2.5e-4 $k 1e-9] [near 0.7 $vt 1e-9] [expr {$residual < 1e-9}]
} -result {1 1 1}

test tables-4.2 {below the knee the fit misses, and says so in its residual} -body {
    set handle [::dewgm::tables::load [square_law square 2.5e-4 0.7] tt]
    lassign [::dewgm::tables::fit $handle tt pfet 1 1 1 0 0.5 1.5] k vt residual
    expr {$residual > 0.1}
} -result 1

test tables-4.3 {a fit range with two grid points, or past the grid, fails} -body {
    set folder [square_law square 2.5e-4 0.7]
    set handle [::dewgm::tables::load $folder tt]
    list [string map [list $folder/ {}] [lindex [failure {::dewgm::tables::fit $handle tt nfet 1 1 1 0 1.0 1.15}] 1]] \
        [string map [list $folder/ {}] [lindex [failure {::dewgm::tables::fit $handle tt nfet 1 1 1 0 1.0 2.7}] 1]] \
        [lindex [failure {::dewgm::tables::fit $handle tt nfet 1 1 1 0 1.5 1.0}] 1]
} -result {{tables: tt.tbl: 2 grid points of V_GS lie in 1.0 to 1.15 V, and the fit needs 3} {tables: tt.tbl: V_GS = 2.7 V is outside the table's range 0.2 to 2.6 V} {tables: the fit range 1.5 to 1.0 V is empty}}

# Damaged and missing tables

test tables-5.1 {damaged grids fail naming the file and the line} -body {
    set messages {}
    foreach file {garbled.tbl short.tbl off_grid.tbl foreign.tbl other_corner.tbl incomplete.tbl repeated.tbl no_header.tbl} {
        lappend messages [damaged $file]
    }
    join $messages \n
} -result {{DEWGM USER} {tables: garbled/tt.tbl, line 20: gm_id '16.83x6' is not a number}
{DEWGM USER} {tables: short/tt.tbl, line 30: 12 fields where the header names 13}
{DEWGM USER} {tables: off_grid/tt.tbl, line 70: W = 3 um is not a width of the grid (0.5, 1, 2, 4 um)}
{DEWGM USER} {tables: foreign/tt.tbl, line 1: the first line is not one that dewgm tables writes: '# written by hand: corner tt (process tt, 27 C, avdd 3.3 V, passives typical), ki'}
{DEWGM USER} {tables: other_corner/tt.tbl, line 1: the file was written for corner ss, not tt}
{DEWGM USER} {tables: incomplete/tt.tbl, line 211: the grid is not complete: no line for nfet W = 1 um, L = 1 um, V_SB = 0.5 V, V_DS = 1.6 V, V_GS = 1.4 V}
{DEWGM USER} {tables: repeated/tt.tbl, line 61: the point repeats line 60}
{DEWGM USER} {tables: no_header/tt.tbl, line 4: the column header must read 'kind w l vgs vds vsb id_w gm_id gds_id vt vdsat cgg_w cdd_w'}}

test tables-5.2 {a missing table, resistor fit or mismatch file fails at load} -body {
    lmap file {tt.tbl tt.res mismatch.tbl} {
        string map [list $scratch/ {}] [lindex [failure {::dewgm::tables::load [folder missing $file] tt}] 1]
    }
} -result {{tables: cannot read the table missing/tt.tbl} {tables: cannot read the table missing/tt.res} {tables: cannot read the table missing/mismatch.tbl}}

test tables-5.3 {the default corners need every corner's files} -body {
    string map [list $good/ {}] [lindex [failure {::dewgm::tables::load $good}] 1]
} -result {tables: cannot read the table ss.tbl}

test tables-5.4 {damaged resistor and mismatch files fail naming the line} -setup {
    set folder [folder damaged_small]
    foreach {file from to} {tt.res {fit -216.3366} {fit -216.3x66} mismatch.tbl {estimate pfet} {estimate nfet}} {
        set path [file join $folder $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open [file join $folder bad_$file] w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
    }
} -body {
    list [string map [list $folder/ {}] [lindex [failure {::dewgm::tables::ReadResistorTable [file join $folder bad_tt.res]}] 1]] \
        [string map [list $folder/ {}] [lindex [failure {::dewgm::tables::ReadMismatch [file join $folder bad_mismatch.tbl]}] 1]]
} -result {{tables: bad_tt.res, line 9: '-216.3x66' is not a number} {tables: bad_mismatch.tbl, line 9: second estimate of nfet}}

# Resistor and mismatch

test tables-6.1 {resistor fit of the corner} -body {
    ::dewgm::tables::resistor $tables tt
} -result {-216.3366 7375.995 0.35 1.192}

# A_VT by hand from the kit: each finger's delvto carries
# sw_mm_vth0 * mismatch_factor * AGAUSS(0, a, n) / sqrt(l w mult), so the
# threshold spreads by sw_mm_vth0 * mismatch_factor * a / n / sqrt(W L)
proc kit_avt {kind} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set model sky130_fd_pr__${kind}_g5v0d10v5
    foreach {file pattern} [list \
            continuous/models_global.spice "sw_mm_vth0_$model = (\\S+)" \
            sky130.lib.spice {\.lib tt_mm\n(?:[^\n]*\n)*?\.param mismatch_factor=(\S+)} \
            continuous/models_fet.spice "\\.subckt +$model .*?delvto = \[^\\n\]*\\+sw_mm_vth0_$model\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,(\[0-9.\]+),(\[0-9.\]+)\\)/sqrt\\(l\\*w\\*mult\\)"] {
        set channel [open [file join $folder $file]]
        set text [read $channel]
        close $channel
        if {![regexp $pattern $text -> first second]} {
            error "kit_avt: $file does not match $pattern"
        }
        lappend found $first
        if {[info exists second] && $second ne ""} {
            lappend found $second
        }
        unset -nocomplain first second
    }
    lassign $found constant factor alpha count
    expr {$constant * $factor * $alpha / $count}
}

# The estimate stands within 25 % of the hand value, tight enough to catch
# a factor of 2 either way
proc agrees {estimate hand} {
    expr {abs($estimate / $hand - 1.0) <= 0.25}
}

test tables-6.2 {hand A_VT from the kit's parameters: 8.2 mV um nfet, 12 mV um pfet} -body {
    list [near 8.2e-3 [kit_avt nfet]] [near 12e-3 [kit_avt pfet]]
} -result {1 1}

test tables-6.3 {the 25 % check: just inside passes, just past and a factor of 2 fail, either way} -body {
    lmap ratio {0.76 1.24 0.74 1.26 0.5 2.0} {agrees [expr {$ratio * 8.2e-3}] 8.2e-3}
} -result {1 1 0 0 0 0}

test tables-6.4 {the committed estimate agrees with the hand A_VT, combined and at each area} -body {
    set estimate [::dewgm::tables::mismatch $tables]
    set rows {}
    foreach line [split [read [set channel [open [file join $good mismatch.tbl]]]][close $channel] \n] {
        if {[lindex $line 0] eq "area"} {
            lappend rows [list [lindex $line 1] [lindex $line 9]]
        }
    }
    list [agrees [dict get $estimate nfet avt] [kit_avt nfet]] \
        [agrees [dict get $estimate pfet avt] [kit_avt pfet]] \
        [lmap row $rows {agrees [lindex $row 1] [kit_avt [lindex $row 0]]}] \
        [expr {[dict get $estimate nfet abeta] < 0.01 && [dict get $estimate pfet abeta] < 0.01}]
} -result {1 1 {1 1 1 1} 1}

# Command line

test tables-7.1 {an unknown option or a bad job count fails before any run} -body {
    list [::dewgm::tables::command --bogus x] [::dewgm::tables::command --out] \
        [lindex [failure {::dewgm::tables::command --jobs 0}] 1]
} -output {} -errorOutput "usage: dewgm tables \[--out DIR\] \[--jobs N\]\nusage: dewgm tables \[--out DIR\] \[--jobs N\]\n" \
  -result {2 2 {tables: jobs '0' is not a count of 1 or more}}

file delete -force $scratch
cleanupTests
