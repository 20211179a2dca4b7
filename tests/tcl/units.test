# Unit finger sweep tests: deck text, parsing of ngspice output, one real sweep

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require dewgm::units

set cases [file join $root tests cases units]
set pdk_default [expr {![info exists ::env(PDK_ROOT)]}]
if {$pdk_default} {
    set ::env(PDK_ROOT) /opt/pdk
}

# The fixtures were made with these two candidates and two requests
set two {{0.5 1} {4 20}}
set pair {{main_n nfet 1e-7} {sub_p pfet 5.5e-9}}
set saved_candidates $::dewgm::units::candidates

# Parse a fixture with the two candidates and return the failure message
proc parse_fails {file {corner tt}} {
    global cases two pair saved_candidates
    set ::dewgm::units::candidates $two
    try {
        ::dewgm::units::parse [file join $cases $file] $corner $pair
    } trap {DEWGM USER} {message} {
        return $message
    } finally {
        set ::dewgm::units::candidates $saved_candidates
    }
    return "no failure"
}

# Candidates and corners

test units-1.1 {28 candidates, every W with every L up to 20 um} -body {
    set c $::dewgm::units::candidates
    list [llength $c] [lsort -unique -real [lmap p $c {lindex $p 0}]] \
        [lsort -unique -real [lmap p $c {lindex $p 1}]] [llength [lsort -unique $c]]
} -result {28 {0.5 1 2 4} {1 2 4 8 12 16 20} 28}

test units-1.2 {three corners} -body {
    dict map {corner settings} $::dewgm::units::corners {
        list [dict get $settings process] [dict get $settings temp] [dict get $settings vdd]
    }
} -result {tt {tt 27 3.3} ss {ss 125 3.0} ff {ff -40 3.6}}

# Deck

test units-2.1 {one device per request and candidate, with the right models} -body {
    set deck [::dewgm::units::deck ff {{main_n nfet 9.89e-8} {sub_p pfet 5.5e-9}}]
    set nfets [regexp -all -line {^xmain_n_w\S+ (\S+) \1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=\S+ L=\S+ AD=\S+ AS=\S+ PD=\S+ PS=\S+$} $deck]
    set pfets [regexp -all -line {^xsub_p_w\S+ (\S+) \1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=\S+ L=\S+ AD=\S+ AS=\S+ PD=\S+ PS=\S+$} $deck]
    set devices [regexp -all -line {^x} $deck]
    set sources_n [regexp -all -line {^imain_n_\S+ 0 main_n_\S+ 9.89e-0?8$} $deck]
    set sources_p [regexp -all -line {^isub_p_\S+ sub_p_\S+ 0 5.5e-0?9$} $deck]
    set echoes [regexp -all -line {^echo unit (main_n|sub_p) \S+ \S+ \$&u_gm_id \$&u_cgg \$&u_vdsat \$&u_vgs \$&u_source \$&u_drain$} $deck]
    list $nfets $pfets $devices $sources_n $sources_p $echoes
} -result {28 28 56 28 28 56}

test units-2.2 {supply, kit section, temperature, options and control at each corner} -body {
    lmap corner {tt ss ff} {
        set deck [::dewgm::units::deck $corner {{a pfet 1e-9}}]
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        list [regexp -all -line {^vdd vdd 0 (\S+)$} $deck -> vdd] $vdd \
            [regexp -line "^\\.lib [string map {. \\.} $library] (\\S+)\$" $deck -> process] $process \
            [regexp -line {^\.temp (\S+)$} $deck -> temp] $temp \
            [regexp -line {^\.options gmin=1e-15 abstol=1e-18 reltol=1e-6$} $deck] \
            [regexp {\n\.control\nset num_threads=1\nop\n} $deck] \
            [regexp {\n\.endc\n\.end\n$} $deck]
    }
} -result {{1 3.3 1 tt 1 27 1 1 1} {1 3.0 1 ss 1 125 1 1 1} {1 3.6 1 ff 1 -40 1 1 1}}

test units-2.3 {first line names dewgm size, the kit file and the corner} -body {
    set first [lindex [split [::dewgm::units::deck ss {{a nfet 1e-9}}] \n] 0]
    list [string match "\\* dewgm size wrote *" $first] [string match "*corner ss*" $first] \
        [string match "*$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice*" $first]
} -result {1 1 1}

test units-2.4 {values are read from the inner device of each instance} -body {
    set ::dewgm::units::candidates {{0.5 12}}
    set deck [::dewgm::units::deck tt {{Main_p pfet 1e-9}}]
    set ::dewgm::units::candidates $saved_candidates
    lsearch -all -inline -regexp [split $deck \n] {^(x|let|echo)}
} -result {{xmain_p_w0p5_l12 main_p_w0p5_l12 main_p_w0p5_l12 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=12 AD=0.145 AS=0.145 PD=1.58 PS=1.58} {let u_gm_id = @m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[gm] / abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[id])} {let u_cgg = abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[cgg])} {let u_vdsat = abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[vdsat])} {let u_vgs = abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[vgs])} {let u_source = abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[css]) + abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[capbs])} {let u_drain = abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[cdd]) + abs(@m.xmain_p_w0p5_l12.msky130_fd_pr__pfet_g5v0d10v5[capbd])} {echo unit Main_p 0.5 12 $&u_gm_id $&u_cgg $&u_vdsat $&u_vgs $&u_source $&u_drain}}

test units-2.5 {bad requests and corners fail with what is wrong} -body {
    set messages {}
    foreach {corner requests} {
        tt {{main_n nmos 1e-7}}
        tt {{main_n nfet 0}}
        tt {{main_n nfet -1e-9}}
        tt {{main_n nfet abc}}
        tt {{main_n nfet nan}}
        tt {{{main n} nfet 1e-9}}
        tt {{9n nfet 1e-9}}
        tt {{main_n nfet}}
        tt {{a nfet 1e-9} {A pfet 1e-9}}
        tt {}
        sf {{main_n nfet 1e-7}}
    } {
        catch {::dewgm::units::deck $corner $requests} message options
        lappend messages [dict get $options -errorcode] $message
    }
    join $messages \n
} -result {DEWGM USER
units: request main_n: kind 'nmos' is not nfet or pfet
DEWGM USER
units: request main_n: current 0 A must be above 0
DEWGM USER
units: request main_n: current -1e-9 A must be above 0
DEWGM USER
units: request main_n: current 'abc' is not a number
DEWGM USER
units: request main_n: current 'nan' is not a number
DEWGM USER
units: request name 'main n' is not a plain word (a letter, then letters, digits or _)
DEWGM USER
units: request name '9n' is not a plain word (a letter, then letters, digits or _)
DEWGM USER
units: request 'main_n nfet' is not {name kind current}
DEWGM USER
units: request name A is given twice
DEWGM USER
units: requests must be a list of {name kind current}
DEWGM USER
units: unknown corner 'sf', not one of tt, ss, ff}

test units-2.6 {PDK_ROOT unset fails, and is restored afterwards} -setup {
    set kept $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    catch {::dewgm::units::deck tt {{main_n nfet 1e-7}}} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    set ::env(PDK_ROOT) $kept
} -result {{DEWGM USER} {units: PDK_ROOT is not set, so the kit library cannot be found}}

# Parse

test units-3.1 {a real ngspice output parses to its numbers} -setup {
    set ::dewgm::units::candidates $two
} -body {
    set units [::dewgm::units::parse [file join $cases good.out] tt $pair]
    list [dict keys $units] [dict keys [dict get $units main_n]] [dict keys [dict get $units sub_p]] \
        [dict get $units main_n {0.5 1}] [dict get $units sub_p {4 20}]
} -cleanup {
    set ::dewgm::units::candidates $saved_candidates
} -result {{main_n sub_p} {{0.5 1} {4 20}} {{0.5 1} {4 20}} {gm_id 17.161 cgg 9.54881e-16 vdsat 0.0637329 vgs 0.790913 source_cap 8.83455e-16 drain_cap 2.00035e-16} {gm_id 18.517 cgg 1.02283e-13 vdsat 0.0549406 vgs 0.975508 source_cap 5.58047e-14 drain_cap 1.49998e-15}}

test units-3.2 {lines of a name left out of the requests fail, even in a good output} -setup {
    set ::dewgm::units::candidates $two
} -body {
    ::dewgm::units::parse [file join $cases good.out] tt {{sub_p pfet 5.5e-9}}
} -cleanup {
    set ::dewgm::units::candidates $saved_candidates
} -returnCodes error -result {units: */good.out, line 12: main_n was not requested (requested: sub_p)} -match glob

test units-3.3 {damaged outputs fail naming the file and the line} -body {
    set messages {}
    foreach file {truncated.out garbled.out nan.out negative.out unrequested.out repeated.out model_error.out empty.out} {
        lappend messages [string map [list $cases/ {}] [parse_fails $file]]
    }
    join $messages \n
} -result {units: truncated.out, line 14: the file ends with no unit line for sub_p W = 4 um, L = 20 um
units: garbled.out, line 12: cgg '9.5488?E-16' is not a number: 'unit main_n 0.5 1 17.161 9.5488?E-16 0.0637329 0.790913 8.83455E-16 2.00035E-16'
units: nan.out, line 13: gm_id 'nan' is not a number: 'unit main_n 4 20 nan 1.68402E-13 0.0984379 0.86578 1.26417E-13 1.43967E-15'
units: negative.out, line 14: cgg -5.44307E-16 must be above 0: 'unit sub_p 0.5 1 19.2831 -5.44307E-16 0.0500453 0.810222 5.46132E-16 2.35951E-16'
units: unrequested.out, line 15: aux_p was not requested (requested: main_n, sub_p)
units: repeated.out, line 14: main_n W = 0.5 um, L = 1 um repeats line 12
units: model_error.out, line 7: ngspice reports an error: 'Error on line 837 or its substitute:'
units: empty.out, line 1: the file is empty, so ngspice wrote no unit line}

test units-3.4 {a line of a candidate that was not asked for fails} -body {
    set two {{0.5 1} {4 16}}
    string map [list $cases/ {}] [parse_fails good.out]
} -cleanup {
    set two {{0.5 1} {4 20}}
} -result {units: good.out, line 13: W = 4 um, L = 20 um is not a candidate finger}

test units-3.5 {a missing file fails naming it} -body {
    catch {::dewgm::units::parse [file join $cases absent.out] tt $pair} message options
    list [dict get $options -errorcode] [string map [list $cases/ {}] $message]
} -result {{DEWGM USER} {units: cannot read the ngspice output absent.out}}

test units-3.6 {an output of another corner fails at its title} -body {
    string map [list $cases/ {}] [parse_fails good.out ss]
} -result {units: good.out, line 5: the deck was written for corner tt, not ss}

test units-3.7 {parse checks its requests and corner too} -body {
    list [catch {::dewgm::units::parse [file join $cases good.out] tt {{main_n jfet 1e-7}}} message] $message \
        [catch {::dewgm::units::parse [file join $cases good.out] xx $pair} message] $message
} -result {1 {units: request main_n: kind 'jfet' is not nfet or pfet} 1 {units: unknown corner 'xx', not one of tt, ss, ff}}

# Sweep: one request, two candidates, three corners in ngspice (a few seconds)

test units-4.1 {a real sweep gives gm/Id of 10 to 40 /V at 5 nA and cgg growing with W L} -setup {
    set folder /tmp/dewgm_units_[pid]
    set ::dewgm::units::candidates {{0.5 1} {2 8}}
} -body {
    set result [::dewgm::units::sweep $folder {{bank_n nfet 5e-9}}]
    set checks [list [dict keys $result]]
    dict for {corner units} $result {
        set small [dict get $units bank_n {0.5 1}]
        set large [dict get $units bank_n {2 8}]
        lappend checks $corner [file exists [file join $folder $corner sweep.cir]] \
            [expr {[dict get $small gm_id] > 10 && [dict get $small gm_id] < 40}] \
            [expr {[dict get $large gm_id] > 10 && [dict get $large gm_id] < 40}] \
            [expr {[dict get $large cgg] > 4 * [dict get $small cgg]}] \
            [expr {[dict get $small vgs] > [dict get $small vdsat]}]
    }
    set checks
} -cleanup {
    set ::dewgm::units::candidates $saved_candidates
    file delete -force $folder
} -output {*units: tt done*units: ss done*units: ff done*} -match glob \
    -result {{tt ss ff} tt 1 1 1 1 1 ss 1 1 1 1 1 ff 1 1 1 1 1}

test units-4.2 {sweep fails when ngspice is not on PATH} -setup {
    set kept $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
} -body {
    catch {::dewgm::units::sweep /tmp/dewgm_units_never {{a nfet 1e-9}}} message options
    list [dict get $options -errorcode] $message [file exists /tmp/dewgm_units_never]
} -cleanup {
    set ::env(PATH) $kept
    auto_reset
} -result {{DEWGM USER} {units: ngspice is not on PATH} 0}

if {$pdk_default} {
    unset ::env(PDK_ROOT)
}
unset -nocomplain saved_candidates two pair cases root pdk_default
cleanupTests
