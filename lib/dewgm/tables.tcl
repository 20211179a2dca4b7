# Device tables

package require Tcl 8.6
package require dewgm::util
package require dewgm::linalg
package provide dewgm::tables 0.1

namespace eval ::dewgm::tables {
    namespace export corners deck mismatch_deck write load at vgs_for fit \
        resistor mismatch command

    variable corners {
        tt      {process tt temp 27 avdd 3.3 passives typical}
        ss      {process ss temp 125 avdd 3.0 passives high}
        ff      {process ff temp -40 avdd 3.6 passives low}
        ss_cold {process ss temp -40 avdd 3.0 passives high}
        ff_hot  {process ff temp 125 avdd 3.0 passives low}
    }

    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }

    # Grid in um and V. The pfet biases are magnitudes too.
    variable widths {0.5 1 2 4}
    variable lengths {0.5 1 2 4 8 12 16 20}
    variable body_biases {0 0.5 1 1.5}
    variable drain_biases {0.05 0.1 0.2 0.4 0.8 1.6 3}
    variable gate_sweep {start 0.2 stop 2.6 step 0.05}

    # Source and drain length of a drawn finger in um, as in dewgm::units
    variable diffusion 0.29

    # Model quantities that each finger's sweep writes, in order
    variable quantities {id gm gds vth vdsat cgg cdd capbd}

    variable columns {id_w gm_id gds_id vt vdsat cgg_w cdd_w}
    variable header {kind w l vgs vds vsb id_w gm_id gds_id vt vdsat cgg_w cdd_w}
    variable units_note {# units: w l um; vgs vds vsb V, magnitudes; id_w A/um; gm_id gds_id 1/V; vt vdsat V, magnitudes; cgg_w cdd_w F/um, cdd_w with the drain junction}

    variable resistor {
        model sky130_fd_pr__res_xhigh_po_0p35 width 0.35 lengths {2 5 10 20 40} bias 0.3
    }

    # Mismatch samples. The gates sit about 0.2 V above the typical
    # thresholds at V_DS = 1 V, 0.82 V for the nfet and 0.90 V for the pfet.
    variable sampling {
        section tt_mm temp 27 seed 11 samples 500 batch 50 areas {{1 1} {4 4}}
        drain 1 gates {nfet 1.0 pfet 1.1}
    }

    # nproc counts the host's processors, more than the two cores that this
    # machine shares, so no more than two runs go at once.
    variable most_jobs 2

    # Handles that load has given out, and the runs that have ended
    variable handles 0
    variable finished {}
}

# Input checks

proc ::dewgm::tables::Finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

proc ::dewgm::tables::Number {value label} {
    if {![Finite $value]} {
        ::dewgm::util::fail "tables: $label '$value' is not a number"
    }
    expr {double($value)}
}

proc ::dewgm::tables::Kind {kind} {
    variable models
    if {![dict exists $models $kind]} {
        ::dewgm::util::fail "tables: kind '$kind' is not nfet or pfet"
    }
    return $kind
}

proc ::dewgm::tables::corners {} {
    variable corners
    return $corners
}

proc ::dewgm::tables::Corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::dewgm::util::fail "tables: unknown corner '$corner', not one of [join [dict keys $corners] {, }]"
    }
    dict get $corners $corner
}

proc ::dewgm::tables::Describe {corner} {
    set settings [Corner $corner]
    format "corner %s (process %s, %s C, avdd %s V, passives %s)" $corner \
        [dict get $settings process] [dict get $settings temp] \
        [dict get $settings avdd] [dict get $settings passives]
}

# Kit and simulator

proc ::dewgm::tables::Library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::dewgm::util::fail "tables: PDK_ROOT is not set, so the kit library cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        ::dewgm::util::fail "tables: cannot read the kit library $library (PDK_ROOT is $::env(PDK_ROOT))"
    }
    return $library
}

proc ::dewgm::tables::Version {} {
    if {[auto_execok ngspice] eq ""} {
        ::dewgm::util::fail "tables: ngspice is not on PATH"
    }
    if {[catch {exec ngspice -v </dev/null 2>@1} text]
        || ![regexp {(ngspice-\S+)} $text -> version]} {
        ::dewgm::util::fail "tables: 'ngspice -v' names no version: [string range $text 0 200]"
    }
    return $version
}

# Cards of one section of a model library, with whole paths, and the
# sections that it calls written out in place
proc ::dewgm::tables::Section {path name} {
    if {[catch {open $path} channel]} {
        ::dewgm::util::fail "tables: cannot read the kit library $path"
    }
    set text [read $channel]
    close $channel

    set folder [file dirname $path]
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        set card [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$card eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name}]
            continue
        }
        switch -- $card {
            .endl {
                return $cards
            }
            .lib {
                lappend cards {*}[Section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include - .inc {
                set included [file join $folder [lindex $words 1]]
                if {![file readable $included]} {
                    ::dewgm::util::fail "tables: section $name of $path includes $included, which cannot be read"
                }
                lappend cards ".include $included"
            }
            default {
                if {[string index $card 0] in {. +}} {
                    lappend cards [string trim $line]
                }
            }
        }
    }
    ::dewgm::util::fail "tables: $path has no section $name"
}

# Model cards of a corner. The kit pairs its passive corners with typical
# transistors only, so the section's passive files are swapped for the high
# or low ones, as signoff does for res and cap.
proc ::dewgm::tables::Models {library section passives} {
    set cards [Section $library $section]
    if {$passives eq "typical"} {
        return $cards
    }
    set text [join $cards \n]
    if {[string first res_nom $text] < 0} {
        ::dewgm::util::fail "tables: section $section of $library names no passive corner to swap"
    }
    set swapped [string map [list res_nom res_$passives cap_nom cap_$passives \
        res_typical__cap_typical res_${passives}__cap_$passives] $text]
    foreach card [split $swapped \n] {
        if {[regexp {^\.include (.*)$} $card -> included] && ![file readable $included]} {
            ::dewgm::util::fail "tables: the $passives passives of section $section need $included, which cannot be read"
        }
    }
    split $swapped \n
}

# Deck pieces

# Instance name of one finger: xn_w0p5_l12. A dot would split the ngspice
# instance path, so it becomes p.
proc ::dewgm::tables::Instance {kind w l {sample {}}} {
    set name "x[string index $kind 0]_w${w}_l$l"
    if {$sample ne ""} {
        append name _s$sample
    }
    string map {. p} $name
}

proc ::dewgm::tables::Junctions {w} {
    variable diffusion
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    format "AD=%.4g AS=%.4g PD=%.4g PS=%.4g" $area $area $perimeter $perimeter
}

proc ::dewgm::tables::Gates {} {
    variable gate_sweep
    dict with gate_sweep {}
    set count [expr {round(($stop - $start) / $step)}]
    set gates {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend gates [format %g [expr {$start + $i * $step}]]
    }
    return $gates
}

proc ::dewgm::tables::Fingers {} {
    variable widths
    variable lengths
    set fingers {}
    foreach kind {nfet pfet} {
        foreach w $widths {
            foreach l $lengths {
                lappend fingers [list [Instance $kind $w $l] $kind $w $l]
            }
        }
    }
    return $fingers
}

proc ::dewgm::tables::Device {instance kind} {
    variable models
    return "@m.$instance.m[dict get $models $kind]"
}

# Decks

proc ::dewgm::tables::deck {corner} {
    variable models
    variable body_biases
    variable drain_biases
    variable gate_sweep
    variable quantities
    variable resistor

    set settings [Corner $corner]
    set library [Library]
    set lines {}
    lappend lines "* dewgm tables wrote this deck: [Describe $corner], kit $library"
    lappend lines {*}[Models $library [dict get $settings process] [dict get $settings passives]]
    lappend lines ".temp [dict get $settings temp]"
    lappend lines ".options gmin=1e-15 abstol=1e-18 reltol=1e-6"

    # Biases, mirrored for the pfets
    lappend lines "" \
        "vgate gate 0 [dict get $gate_sweep start]" \
        "vdrain drain 0 [lindex $drain_biases 0]" \
        "vbody 0 body [lindex $body_biases 0]" \
        "egate gate_p 0 gate 0 -1" \
        "edrain drain_p 0 drain 0 -1" \
        "ebody body_p 0 body 0 -1"

    # One finger of each kind, width and length
    set saves {}
    set writes {}
    lappend lines ""
    foreach finger [Fingers] {
        lassign $finger instance kind w l
        set nodes [expr {$kind eq "nfet" ? "drain gate 0 body" : "drain_p gate_p 0 body_p"}]
        lappend lines "$instance $nodes [dict get $models $kind] W=$w L=$l [Junctions $w]"
        set device [Device $instance $kind]
        set vectors [join [lmap quantity $quantities {string cat $device \[ $quantity \]}]]
        lappend saves "save $vectors"
        lappend writes "wrdata sweep.dat v(drain) v(body) $vectors"
    }

    # String resistor pieces, each on its own source
    set prints {}
    lappend lines ""
    foreach length [dict get $resistor lengths] {
        set name [string map {. p} "res_l$length"]
        lappend lines "v$name $name 0 [dict get $resistor bias]" \
            "x$name $name 0 0 [dict get $resistor model] l=$length"
        lappend saves "save v$name#branch"
        lappend prints "let current = abs(v$name#branch)" "echo resistor $length \$&current"
    }

    # Sweep V_GS at every V_SB and V_DS, then the resistor point
    set sweep "dc vgate [dict get $gate_sweep start] [dict get $gate_sweep stop] [dict get $gate_sweep step]"
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite" "save v(drain) v(body)" {*}$saves \
        "foreach body $body_biases" "alter vbody dc = \$body" \
        "foreach drain $drain_biases" "alter vdrain dc = \$drain" \
        $sweep {*}$writes "end" "end" \
        "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# Mismatch decks as {file text}: deck.cir loads batch.cir once for each
# batch of samples. Parsing grows with the square of the instance count
# (80 s for 2000 fingers in one circuit against 1.3 s for 200), so the
# samples come in batches, and the seed is set once so that each batch
# draws on from where the last stopped.
proc ::dewgm::tables::mismatch_deck {} {
    variable models
    variable sampling

    set library [Library]
    dict with sampling {}
    if {$samples % $batch} {
        ::dewgm::util::fail "tables: $samples samples do not split into batches of $batch"
    }

    # One batch of fingers
    set lines {}
    lappend lines "* dewgm tables wrote this batch: $batch mismatch samples of each kind and area,\
        section $section, $temp C"
    lappend lines {*}[Section $library $section]
    lappend lines ".temp $temp" ".options gmin=1e-15 abstol=1e-18 reltol=1e-6"
    lappend lines "" \
        "vgate_n gate_n 0 [dict get $gates nfet]" "vdrain_n drain_n 0 $drain" \
        "vgate_p gate_p 0 -[dict get $gates pfet]" "vdrain_p drain_p 0 -$drain"
    foreach kind {nfet pfet} {
        set suffix [string index $kind 0]
        lappend lines ""
        foreach area $areas {
            lassign $area w l
            for {set sample 1} {$sample <= $batch} {incr sample} {
                lappend lines "[Instance $kind $w $l $sample] drain_$suffix gate_$suffix 0 0\
                    [dict get $models $kind] W=$w L=$l [Junctions $w]"
            }
        }
    }
    lappend lines ".end"
    set batch_text "[join $lines \n]\n"

    # Every batch in turn, each instance with its own draw
    set lines {}
    lappend lines "* dewgm tables wrote this deck: mismatch samples, section $section, $temp C,\
        seed $seed, $samples samples per area in batches of $batch, kit $library"
    lappend lines ".control" "set num_threads=1" "setseed $seed"
    for {set first 0} {$first < $samples} {incr first $batch} {
        lappend lines "source batch.cir" "op"
        foreach kind {nfet pfet} {
            foreach area $areas {
                lassign $area w l
                for {set sample 1} {$sample <= $batch} {incr sample} {
                    set device [Device [Instance $kind $w $l $sample] $kind]
                    lappend lines "let vt = abs($device\[vth\])" "let id = abs($device\[id\])" \
                        "let gm = abs($device\[gm\])" \
                        "echo sample $kind $w $l [expr {$first + $sample}] \$&vt \$&id \$&gm"
                }
            }
        }
        lappend lines "remcirc"
    }
    lappend lines ".endc" ".end"
    dict create deck.cir "[join $lines \n]\n" batch.cir $batch_text
}

# Runs

proc ::dewgm::tables::Start {name directory} {
    set here [pwd]
    cd $directory
    try {
        set channel [open |[list ngspice -b deck.cir -o deck.log </dev/null 2>@1] r]
    } on error {message} {
        ::dewgm::util::fail "tables: cannot start ngspice for $name: $message"
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::dewgm::tables::Drain $name $channel]
    return [clock milliseconds]
}

proc ::dewgm::tables::Drain {name channel} {
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }

    # Only a blocking close waits for ngspice and reports its status
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit status [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    lappend finished [list $name $status [clock milliseconds]]
}

# Run every deck, at most jobs at a time, and fail after the running ones
# end if any run failed
proc ::dewgm::tables::Run {runs jobs start} {
    variable finished
    set finished {}
    set waiting [dict keys $runs]
    set running {}
    set failures {}
    set done 0
    set total [dict size $runs]

    while {1} {
        while {[llength $waiting] && [dict size $running] < $jobs && ![llength $failures]} {
            set waiting [lassign $waiting name]
            dict set running $name [Start $name [dict get $runs $name]]
        }
        if {![dict size $running]} {
            break
        }
        vwait ::dewgm::tables::finished
        set ended $finished
        set finished {}
        foreach entry $ended {
            lassign $entry name status stop
            set began [dict get $running $name]
            dict unset running $name
            incr done
            set log [file join [dict get $runs $name] deck.log]
            if {$status ne "ok"} {
                lappend failures "tables: ngspice failed for $name ($status), see $log"
                puts "tables: $name failed ($status), see $log"
            } else {
                puts [format "tables: %s done in %.1f s (%d of %d, %.1f s since the start)" $name \
                    [expr {($stop - $began) / 1000.0}] $done $total [expr {($stop - $start) / 1000.0}]]
            }
            flush stdout
        }
    }
    if {[llength $failures]} {
        ::dewgm::util::fail [join $failures \n]
    }
}

# Outputs of ngspice

proc ::dewgm::tables::Fail {path line message} {
    ::dewgm::util::fail "tables: $path, line $line: $message"
}

# Every field of a line must be a finite number
proc ::dewgm::tables::Numbers {path line values} {
    foreach value $values {
        if {![Finite $value]} {
            Fail $path $line "'$value' is not a number"
        }
    }
}

proc ::dewgm::tables::Slurp {path what} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        ::dewgm::util::fail "tables: cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Index of a value on a list of grid values, or -1
proc ::dewgm::tables::Slot {value grid} {
    set i 0
    foreach entry $grid {
        if {abs($value - $entry) <= 1e-6 * max(1.0, abs($entry))} {
            return $i
        }
        incr i
    }
    return -1
}

# Log lines that void a run
proc ::dewgm::tables::CheckLog {path} {
    set number 0
    foreach line [split [Slurp $path "the ngspice log"] \n] {
        incr number
        if {[regexp {Error|ERROR|error:|could not find a valid modelname|is not available|aborted} $line]} {
            Fail $path $number "ngspice reports an error: '[string trim $line]'"
        }
    }
}

# Table lines of one corner from its sweep output, in grid order
proc ::dewgm::tables::ReadSweep {path} {
    variable body_biases
    variable drain_biases
    variable quantities

    set gates [Gates]
    set fingers {}
    foreach finger [Fingers] {
        dict set fingers [lindex $finger 0] [lrange $finger 1 end]
    }
    set width [expr {3 + [llength $quantities]}]
    set text [Slurp $path "the sweep output"]

    # Blocks of one finger at one V_SB and V_DS, each under its header
    set blocks {}
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # A row of plain numbers is a list as it stands
        if {[llength $block] && [regexp {^[-+.0-9eE \t]+$} $line] && [llength $line] == $width
                && ![catch {::tcl::mathop::+ {*}$line}]} {
            lset block 2 end+1 [list $number {*}$line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[lindex $fields 0] eq "v-sweep"} {
            if {[llength $block]} {
                lappend blocks $block
            }
            if {[llength $fields] != $width
                || ![regexp {^@m\.([^.]+)\.m} [lindex $fields 3] -> instance]
                || ![dict exists $fingers $instance]} {
                Fail $path $number "column header names no finger of the grid: '[string trim $line]'"
            }
            set block [list $instance $number {}]
            continue
        }
        if {![llength $block]} {
            Fail $path $number "numbers before the first column header"
        }
        if {[llength $fields] != $width} {
            Fail $path $number "[llength $fields] numbers where the header names $width"
        }
        Numbers $path $number $fields
        lset block 2 end+1 [list $number {*}$fields]
    }
    if {[llength $block]} {
        lappend blocks $block
    }

    # Check each block's grid and work out the columns
    set found {}
    foreach block $blocks {
        lassign $block instance first rows
        lassign [dict get $fingers $instance] kind w l
        if {[llength $rows] != [llength $gates]} {
            Fail $path $first "$instance has [llength $rows] V_GS points, not [llength $gates]"
        }
        lassign [lindex $rows 0] -> -> drain body
        set d [Slot $drain $drain_biases]
        set b [Slot [expr {-$body}] $body_biases]
        if {$d < 0 || $b < 0} {
            Fail $path $first "$instance at V_DS = $drain V, V_SB = [expr {-$body}] V is off the grid"
        }
        if {[dict exists $found $instance $b $d]} {
            Fail $path $first "$instance at V_DS = $drain V, V_SB = [expr {-$body}] V repeats the block at line [dict get $found $instance $b $d line]"
        }
        set lines {}
        foreach row $rows gate $gates {
            lassign $row number vgs vds vbody id gm gds vth vdsat cgg cdd capbd
            if {abs($vgs - $gate) > 1e-6 || abs($vds - $drain) > 1e-9 || abs($vbody - $body) > 1e-9} {
                Fail $path $number "$instance: V_GS $vgs, V_DS $vds, V_B $vbody V, where the sweep is at $gate, $drain and $body V"
            }
            set id [expr {abs($id)}]
            if {$id == 0.0 || $cgg == 0.0} {
                Fail $path $number "$instance: I_D or C_gg is zero at V_GS = $gate V"
            }
            lappend lines [format "%s %s %s %s %s %s %.6g %.6g %.6g %.6g %.6g %.6g %.6g" \
                $kind $w $l $gate [lindex $drain_biases $d] [lindex $body_biases $b] \
                [expr {$id / $w}] [expr {abs($gm) / $id}] [expr {abs($gds) / $id}] \
                [expr {abs($vth)}] [expr {abs($vdsat)}] [expr {abs($cgg) / $w}] \
                [expr {(abs($cdd) + abs($capbd)) / $w}]]
        }
        dict set found $instance $b $d [dict create line $first lines $lines]
    }

    # Every finger at every V_SB and V_DS
    set last [expr {[string index $text end] eq "\n" ? $number - 1 : $number}]
    set result {}
    dict for {instance finger} $fingers {
        for {set b 0} {$b < [llength $body_biases]} {incr b} {
            for {set d 0} {$d < [llength $drain_biases]} {incr d} {
                if {![dict exists $found $instance $b $d]} {
                    Fail $path $last "the file ends with no sweep of $instance at V_SB =\
                        [lindex $body_biases $b] V, V_DS = [lindex $drain_biases $d] V"
                }
                lappend result {*}[dict get $found $instance $b $d lines]
            }
        }
    }
    return $result
}

# Resistance of each length, from the resistor lines of the log
proc ::dewgm::tables::ReadResistor {path} {
    variable resistor
    set bias [dict get $resistor bias]
    set found {}
    set number 0
    foreach line [split [Slurp $path "the ngspice log"] \n] {
        incr number
        if {![regexp {^resistor(\s|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> length current
        if {[llength $fields] != 3 || ![Finite $length] || ![Finite $current] || $current <= 0} {
            Fail $path $number "resistor line does not parse, it needs 'resistor L CURRENT': '[string trim $line]'"
        }
        set slot [Slot $length [dict get $resistor lengths]]
        if {$slot < 0 || [dict exists $found $slot]} {
            Fail $path $number "resistor length $length um is not asked for, or repeats"
        }
        dict set found $slot [list [lindex [dict get $resistor lengths] $slot] [expr {$bias / $current}]]
    }
    set points {}
    foreach length [dict get $resistor lengths] {
        set slot [Slot $length [dict get $resistor lengths]]
        if {![dict exists $found $slot]} {
            Fail $path $number "the log has no resistor line for L = $length um"
        }
        lappend points [dict get $found $slot]
    }
    return $points
}

# R = head + per_um L, and the largest residual in ohm
proc ::dewgm::tables::FitResistor {points} {
    set rows [lmap point $points {list 1.0 [lindex $point 0]}]
    set values [lmap point $points {lindex $point 1}]
    lassign [::dewgm::linalg::lstsq $rows $values] head per_um
    set residual 0.0
    foreach point $points {
        lassign $point length value
        set residual [expr {max($residual, abs($value - $head - $per_um * $length))}]
    }
    list $head $per_um $residual
}

# Samples of the mismatch log as kind -> {w l} -> list of {vt id gm}
proc ::dewgm::tables::ReadSamples {path} {
    variable sampling
    set found {}
    set number 0
    foreach line [split [Slurp $path "the ngspice log"] \n] {
        incr number
        if {![regexp {^sample(\s|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> kind w l sample vt id gm
        if {[llength $fields] != 8 || $kind ni {nfet pfet}} {
            Fail $path $number "sample line does not parse, it needs 'sample KIND W L N VT ID GM': '[string trim $line]'"
        }
        foreach label {W L N V_T I_D g_m} value [list $w $l $sample $vt $id $gm] {
            if {![Finite $value] || $value <= 0} {
                Fail $path $number "$label '$value' is not a number above 0: '[string trim $line]'"
            }
        }
        set area [list $w $l]
        if {[dict exists $found $kind $area $sample]} {
            Fail $path $number "sample $kind $w/$l $sample repeats"
        }
        dict set found $kind $area $sample [list $vt $id $gm]
    }

    set samples [dict get $sampling samples]
    set result {}
    foreach kind {nfet pfet} {
        foreach area [dict get $sampling areas] {
            set values {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                if {![dict exists $found $kind $area $sample]} {
                    Fail $path $number "the log has no sample $sample of $kind W/L = [join $area /]"
                }
                lappend values [dict get $found $kind $area $sample]
            }

            # Instances that share a draw would hide the mismatch. echo
            # prints six digits, 1 uV here, so a few thresholds coincide.
            set distinct [llength [lsort -unique -real [lmap value $values {lindex $value 0}]]]
            if {$distinct < 0.9 * $samples} {
                Fail $path $number "$kind W/L = [join $area /] has $distinct different thresholds\
                    in $samples samples, so its instances share their mismatch"
            }
            dict set result $kind $area $values
        }
    }
    return $result
}

proc ::dewgm::tables::Spread {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# A_VT and A_beta of one area. The current spread less the part that the
# threshold explains, through each sample's g_m/I_D, is the beta spread.
proc ::dewgm::tables::Pelgrom {w l values} {
    lassign [Spread [lmap value $values {lindex $value 0}]] vt_mean vt_sigma
    set id_mean [expr {[::tcl::mathop::+ {*}[lmap value $values {lindex $value 1}]] / [llength $values]}]
    set betas [lmap value $values {
        lassign $value vt id gm
        expr {log($id / $id_mean) + $gm / $id * ($vt - $vt_mean)}
    }]
    set beta_sigma [lindex [Spread $betas] 1]
    set root [expr {sqrt($w * $l)}]
    list $vt_sigma $beta_sigma [expr {$vt_sigma * $root}] [expr {$beta_sigma * $root}]
}

# Table texts

proc ::dewgm::tables::Provenance {what library version} {
    return "# dewgm tables wrote this file: $what, kit $library, $version"
}

proc ::dewgm::tables::MismatchText {first samples} {
    variable sampling
    set lines [list $first \
        "# area KIND W_um L_um VGS_V VDS_V SAMPLES SIGMA_VT_V SIGMA_BETA AVT_Vum ABETA_um" \
        "# estimate KIND AVT_Vum ABETA_um, the root mean square of both areas"]
    foreach kind {nfet pfet} {
        set squares {0.0 0.0}
        foreach area [dict get $sampling areas] {
            lassign $area w l
            set figures [Pelgrom $w $l [dict get $samples $kind $area]]
            lassign $figures vt_sigma beta_sigma avt abeta
            lappend lines [format "area %s %s %s %s %s %d %.5g %.5g %.5g %.5g" $kind $w $l \
                [dict get $sampling gates $kind] [dict get $sampling drain] \
                [dict get $sampling samples] {*}$figures]
            set squares [list [expr {[lindex $squares 0] + $avt ** 2}] [expr {[lindex $squares 1] + $abeta ** 2}]]
        }
        set count [llength [dict get $sampling areas]]
        lappend lines [format "estimate %s %.5g %.5g" $kind \
            [expr {sqrt([lindex $squares 0] / $count)}] [expr {sqrt([lindex $squares 1] / $count)}]]
    }
    return "[join $lines \n]\n"
}

proc ::dewgm::tables::ResistorText {first points} {
    variable resistor
    lassign [FitResistor $points] head per_um residual
    set lines [list $first "# point L_um R_ohm" "# fit HEAD_ohm PER_UM_ohm WIDTH_um RESIDUAL_ohm"]
    foreach point $points {
        lappend lines [format "point %s %.7g" {*}$point]
    }
    lappend lines [format "fit %.7g %.7g %s %.4g" $head $per_um [dict get $resistor width] $residual]
    return "[join $lines \n]\n"
}

# Write

proc ::dewgm::tables::Jobs {} {
    variable most_jobs
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        set cores 1
    }
    expr {min($cores, $most_jobs)}
}

proc ::dewgm::tables::write {folder {jobs {}}} {
    variable corners
    variable sampling
    variable resistor
    variable header
    variable units_note

    if {$jobs eq ""} {
        set jobs [Jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::dewgm::util::fail "tables: jobs '$jobs' is not a count of 1 or more"
    }
    set library [Library]
    set version [Version]
    set start [clock milliseconds]

    # Decks, one run folder each
    set runs {}
    set decks {}
    foreach name [list {*}[dict keys $corners] mismatch] {
        set directory [file join $folder run $name]
        dict set runs $name $directory
        if {$name eq "mismatch"} {
            dict for {file text} [mismatch_deck] {
                dict set decks [file join $directory $file] $text
            }
        } else {
            dict set decks [file join $directory deck.cir] [deck $name]
        }

        # wrdata appends, so an old output would be read twice
        file delete -force [file join $directory sweep.dat] [file join $directory deck.log]
    }
    ::dewgm::util::write_all $decks
    puts "tables: [dict size $runs] ngspice runs under [file join $folder run], $jobs at a time"
    flush stdout

    Run $runs $jobs $start

    # Tables of each corner
    set files {}
    dict for {corner settings} $corners {
        set directory [dict get $runs $corner]
        set log [file join $directory deck.log]
        CheckLog $log
        set lines [ReadSweep [file join $directory sweep.dat]]
        set first [Provenance [Describe $corner] $library $version]
        dict set files [file join $folder $corner.tbl] \
            "[join [list $first $units_note $header {*}$lines] \n]\n"
        set first [Provenance "resistor [dict get $resistor model] at [Describe $corner],\
            [dict get $resistor bias] V across" $library $version]
        dict set files [file join $folder $corner.res] [ResistorText $first [ReadResistor $log]]
    }

    # Mismatch estimate
    set log [file join [dict get $runs mismatch] deck.log]
    CheckLog $log
    dict with sampling {
        set first [Provenance "mismatch samples of section $section at $temp C, seed $seed,\
            $samples samples per area" $library $version]
    }
    dict set files [file join $folder mismatch.tbl] [MismatchText $first [ReadSamples $log]]

    ::dewgm::util::write_all $files
    puts [format "tables: wrote %d files to %s in %.1f s" [dict size $files] $folder \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stdout
    return [dict keys $files]
}

# Reading

proc ::dewgm::tables::Lines {path} {
    set text [Slurp $path "the table"]
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        Fail $path 1 "the file is empty"
    }
    if {![string match "# dewgm tables wrote this file: *" [lindex $lines 0]]} {
        Fail $path 1 "the first line is not one that dewgm tables writes: '[string range [lindex $lines 0] 0 80]'"
    }
    return $lines
}

# Only the first line, so that load need not read a whole grid
proc ::dewgm::tables::FirstLine {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        ::dewgm::util::fail "tables: cannot read the table $path"
    }
    gets $channel first
    close $channel
    if {![string match "# dewgm tables wrote this file: *" $first]} {
        Fail $path 1 "the first line is not one that dewgm tables writes: '[string range $first 0 80]'"
    }
    return $first
}

# Fields of a line that the quick pattern refused: spacing is forgiven,
# anything else fails
proc ::dewgm::tables::Fields {path number line} {
    variable header
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        Fail $path $number "[llength $fields] fields where the header names [llength $header]"
    }
    set kind [lindex $fields 0]
    if {$kind ni {nfet pfet}} {
        Fail $path $number "kind '$kind' is not nfet or pfet"
    }
    foreach label [lrange $header 1 end] value [lrange $fields 1 end] {
        if {![Finite $value]} {
            Fail $path $number "$label '$value' is not a number"
        }
    }
    return $fields
}

# Grid names of a width and length
proc ::dewgm::tables::Size {path number w l} {
    variable widths
    variable lengths
    set column [Slot $w $widths]
    if {$column < 0} {
        Fail $path $number "W = $w um is not a width of the grid ([join $widths {, }] um)"
    }
    set row [Slot $l $lengths]
    if {$row < 0} {
        Fail $path $number "L = $l um is not a length of the grid ([join $lengths {, }] um)"
    }
    list [lindex $widths $column] [lindex $lengths $row]
}

# Line number of the first line of a point, for the message on its repeat
proc ::dewgm::tables::Repeated {path lines key sizes} {
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 13 || ![dict exists $sizes {*}[lrange $fields 1 2]]} {
            continue
        }
        lassign $fields kind w l vgs vds vsb
        if {[catch {list $kind {*}[dict get $sizes $w $l] [expr {double($vsb)}] \
                [expr {double($vds)}] [expr {double($vgs)}]} candidate]} {
            continue
        }
        if {$candidate eq $key} {
            return $number
        }
    }
}

# Grid of one corner's table as kind -> {widths lengths vsb vds vgs data},
# data holding for each {w l} the rows in V_SB, V_DS, V_GS order
proc ::dewgm::tables::ReadTable {path corner} {
    variable header

    set lines [Lines $path]
    if {![regexp {^# dewgm tables wrote this file: corner (\S+) } [lindex $lines 0] -> written]} {
        Fail $path 1 "the first line names no corner"
    }
    if {$written ne $corner} {
        Fail $path 1 "the file was written for corner $written, not $corner"
    }

    # Points keyed by kind, W, L and the three biases. A line of plain
    # numbers is a list as it stands; any other gets each field checked,
    # which would be slow on a whole grid.
    set size [llength $header]
    set points {}
    set sizes {}
    set number 1
    set named 0
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {!$named} {
            if {[regexp -all -inline {\S+} $line] ne $header} {
                Fail $path $number "the column header must read '$header'"
            }
            set named 1
            continue
        }
        if {[regexp {^(?:nfet|pfet)[-+.0-9eE ]+$} $line] && [llength $line] == $size
                && ![catch {::tcl::mathop::+ {*}[lrange $line 1 end]}]} {
            set fields $line
        } else {
            set fields [Fields $path $number $line]
        }
        lassign $fields kind w l vgs vds vsb id_w
        if {![dict exists $sizes $w $l]} {
            dict set sizes $w $l [Size $path $number $w $l]
        }
        lassign [dict get $sizes $w $l] w l
        if {$id_w <= 0 || [lindex $fields 11] <= 0} {
            Fail $path $number "id_w and cgg_w must be above 0"
        }
        set key [list $kind $w $l [expr {double($vsb)}] [expr {double($vds)}] [expr {double($vgs)}]]
        if {[dict exists $points {*}$key]} {
            Fail $path $number "the point repeats line [Repeated $path $lines $key $sizes]"
        }
        dict set points {*}$key [lrange $fields 6 end]
    }
    if {!$named} {
        Fail $path $number "the file has no column header"
    }

    # Axes and a complete grid for both kinds
    set grid {}
    foreach kind {nfet pfet} {
        if {![dict exists $points $kind]} {
            Fail $path $number "the file holds no $kind line"
        }
        set kind_points [dict get $points $kind]
        set axes [dict create widths {} lengths {} vsb {} vds {} vgs {}]
        dict for {w by_length} $kind_points {
            dict lappend axes widths $w
            dict for {l by_body} $by_length {
                dict lappend axes lengths $l
                dict for {vsb by_drain} $by_body {
                    dict lappend axes vsb $vsb
                    dict for {vds by_gate} $by_drain {
                        dict lappend axes vds $vds
                        dict lappend axes vgs {*}[dict keys $by_gate]
                    }
                }
            }
        }
        dict for {axis values} $axes {
            dict set axes $axis [lsort -real -unique $values]
        }
        set data {}
        foreach w [dict get $axes widths] {
            foreach l [dict get $axes lengths] {
                set rows {}
                foreach b [dict get $axes vsb] {
                    foreach d [dict get $axes vds] {
                        foreach g [dict get $axes vgs] {
                            if {![dict exists $kind_points $w $l $b $d $g]} {
                                Fail $path $number "the grid is not complete: no line for $kind W = $w um,\
                                    L = $l um, V_SB = $b V, V_DS = $d V, V_GS = $g V"
                            }
                            lappend rows [dict get $kind_points $w $l $b $d $g]
                        }
                    }
                }
                dict set data [list $w $l] $rows
            }
        }
        dict set axes data $data
        dict set grid $kind $axes
    }
    return $grid
}

proc ::dewgm::tables::ReadResistorTable {path} {
    set lines [Lines $path]
    set number 1
    set points {}
    set fit {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set values [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            point {set count 2}
            fit {set count 4}
            default {
                Fail $path $number "line is not a point or fit line: '[string trim $line]'"
            }
        }
        if {[llength $values] != $count} {
            Fail $path $number "[lindex $fields 0] line needs $count numbers: '[string trim $line]'"
        }
        Numbers $path $number $values
        if {[lindex $fields 0] eq "point"} {
            lappend points $values
        } elseif {[llength $fit]} {
            Fail $path $number "second fit line"
        } else {
            set fit [lmap value $values {expr {double($value)}}]
        }
    }
    if {![llength $fit]} {
        Fail $path $number "the file has no fit line"
    }
    return $fit
}

proc ::dewgm::tables::ReadMismatch {path} {
    set lines [Lines $path]
    set number 1
    set result {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            area {set count 11}
            estimate {set count 4}
            default {
                Fail $path $number "line is not an area or estimate line: '[string trim $line]'"
            }
        }
        set kind [lindex $fields 1]
        if {[llength $fields] != $count || $kind ni {nfet pfet}} {
            Fail $path $number "[lindex $fields 0] line needs a kind and [expr {$count - 2}] numbers: '[string trim $line]'"
        }
        foreach value [lrange $fields 2 end] {
            if {![Finite $value] || $value < 0} {
                Fail $path $number "'$value' is not a number of 0 or more"
            }
        }
        if {[lindex $fields 0] eq "estimate"} {
            if {[dict exists $result $kind]} {
                Fail $path $number "second estimate of $kind"
            }
            dict set result $kind [dict create avt [expr {double([lindex $fields 2])}] \
                abeta [expr {double([lindex $fields 3])}]]
        }
    }
    foreach kind {nfet pfet} {
        if {![dict exists $result $kind]} {
            Fail $path $number "the file has no estimate of $kind"
        }
    }
    return $result
}

proc ::dewgm::tables::load {folder {selected {}}} {
    variable corners
    variable handles
    if {![llength $selected]} {
        set selected [dict keys $corners]
    }
    foreach corner $selected {
        Corner $corner
    }

    # Small files now, each corner's grid at its first use
    set state [dict create folder $folder corners $selected grids {} resistors {}]
    foreach corner $selected {
        FirstLine [file join $folder $corner.tbl]
        dict set state resistors $corner [ReadResistorTable [file join $folder $corner.res]]
    }
    dict set state mismatch [ReadMismatch [file join $folder mismatch.tbl]]

    set handle ::dewgm::tables::handle[incr handles]
    set $handle $state
    return $handle
}

proc ::dewgm::tables::State {tables} {
    if {![string match ::dewgm::tables::handle* $tables] || ![info exists $tables]} {
        ::dewgm::util::fail "tables: '$tables' is not a handle that load returned"
    }
    return $tables
}

# Grid of one corner and kind, and the table's path
proc ::dewgm::tables::Grid {tables corner kind} {
    upvar #0 [State $tables] state
    Kind $kind
    if {$corner ni [dict get $state corners]} {
        ::dewgm::util::fail "tables: corner '$corner' was not loaded (loaded: [join [dict get $state corners] {, }])"
    }
    set path [file join [dict get $state folder] $corner.tbl]
    if {![dict exists $state grids $corner]} {
        dict set state grids $corner [ReadTable $path $corner]
    }
    list $path [dict get $state grids $corner $kind]
}

# Interpolation

# Bracket of a value on an axis as {i t}, failing outside the axis
proc ::dewgm::tables::Locate {value axis quantity path} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set tolerance [expr {1e-9 * max(1.0, abs($high))}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        ::dewgm::util::fail "tables: $path: $quantity = $value V is outside the table's range $low to $high V"
    }
    set count [llength $axis]
    if {$count == 1} {
        return {0 0.0}
    }
    set i 0
    while {$i < $count - 2 && [lindex $axis [expr {$i + 1}]] <= $value} {
        incr i
    }
    set left [lindex $axis $i]
    set t [expr {($value - $left) / ([lindex $axis [expr {$i + 1}]] - $left)}]
    if {abs($t) < 1e-9} {
        set t 0.0
    } elseif {abs($t - 1.0) < 1e-9} {
        set t 1.0
    }
    list $i [expr {min(1.0, max(0.0, $t))}]
}

# Neighbours and their weights
proc ::dewgm::tables::Weights {i t} {
    if {$t == 0.0} {
        return [list $i 1.0]
    }
    if {$t == 1.0} {
        return [list [expr {$i + 1}] 1.0]
    }
    list $i [expr {1.0 - $t}] [expr {$i + 1}] $t
}

proc ::dewgm::tables::Key {value axis quantity path} {
    set slot [Slot $value $axis]
    if {$slot < 0} {
        ::dewgm::util::fail "tables: $path: $quantity = $value um is not one of the table's\
            ([join $axis {, }] um); the models are binned, so W and L are never interpolated"
    }
    lindex $axis $slot
}

# The seven columns at one bias: I_D/W by log-linear weights on every axis,
# because it falls exponentially with V_SB below threshold; the rest linear
proc ::dewgm::tables::Point {path grid w l vgs vds vsb} {
    set rows [dict get $grid data [list [Key $w [dict get $grid widths] W $path] \
        [Key $l [dict get $grid lengths] L $path]]]
    set gates [dict get $grid vgs]
    set drains [dict get $grid vds]
    set count_gate [llength $gates]
    set count_drain [llength $drains]
    lassign [Locate $vgs $gates V_GS $path] gate_index gate_t
    lassign [Locate $vds $drains V_DS $path] drain_index drain_t
    lassign [Locate $vsb [dict get $grid vsb] V_SB $path] body_index body_t

    set result {0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    foreach {b body_weight} [Weights $body_index $body_t] {
        foreach {d drain_weight} [Weights $drain_index $drain_t] {
            set base [expr {($b * $count_drain + $d) * $count_gate + $gate_index}]
            set row [lindex $rows $base]
            if {$gate_t > 0.0} {
                set next [lindex $rows [expr {$base + 1}]]
                set mixed [list [expr {exp((1.0 - $gate_t) * log([lindex $row 0]) + $gate_t * log([lindex $next 0]))}]]
                foreach a [lrange $row 1 end] z [lrange $next 1 end] {
                    lappend mixed [expr {(1.0 - $gate_t) * $a + $gate_t * $z}]
                }
                set row $mixed
            }
            set weight [expr {$body_weight * $drain_weight}]
            lset row 0 [expr {log([lindex $row 0])}]
            set result [lmap sum $result value $row {expr {$sum + $weight * $value}}]
        }
    }
    lset result 0 [expr {exp([lindex $result 0])}]
    return $result
}

proc ::dewgm::tables::at {tables corner kind w l vgs vds vsb} {
    variable columns
    foreach label {W L V_GS V_DS V_SB} value [list $w $l $vgs $vds $vsb] {
        Number $value $label
    }
    lassign [Grid $tables $corner $kind] path grid
    set values [Point $path $grid $w $l $vgs $vds $vsb]
    set result [dict create]
    foreach column $columns value $values {
        dict set result $column $value
    }
    dict set result id [expr {[lindex $values 0] * $w}]
    return $result
}

proc ::dewgm::tables::vgs_for {tables corner kind w l current vds vsb} {
    foreach label {W L I_D V_DS V_SB} value [list $w $l $current $vds $vsb] {
        Number $value $label
    }
    if {$current <= 0} {
        ::dewgm::util::fail "tables: I_D $current A must be above 0"
    }
    lassign [Grid $tables $corner $kind] path grid
    set gates [dict get $grid vgs]
    set currents [lmap gate $gates {
        expr {[lindex [Point $path $grid $w $l $gate $vds $vsb] 0] * $w}
    }]
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    if {$current < $low || $current > $high} {
        ::dewgm::util::fail [format "tables: %s: I_D = %.4g A is outside the table's range %.4g to %.4g A\
            for %s W = %s um, L = %s um at V_DS = %s V, V_SB = %s V" $path $current $low $high \
            $kind $w $l $vds $vsb]
    }

    # First grid step that holds the current, then bisection within it
    set i 0
    while {([lindex $currents $i] - $current) * ([lindex $currents [expr {$i + 1}]] - $current) > 0} {
        incr i
    }
    set left [lindex $gates $i]
    set right [lindex $gates [expr {$i + 1}]]
    set rising [expr {[lindex $currents [expr {$i + 1}]] >= [lindex $currents $i]}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($left + $right)}]
        set value [expr {[lindex [Point $path $grid $w $l $middle $vds $vsb] 0] * $w}]
        if {($value < $current) == $rising} {
            set left $middle
        } else {
            set right $middle
        }
        if {$right - $left < 1e-9} {
            break
        }
    }
    expr {0.5 * ($left + $right)}
}

proc ::dewgm::tables::fit {tables corner kind w l vds vsb vgs_low vgs_high} {
    foreach label {W L V_DS V_SB V_GS V_GS} value [list $w $l $vds $vsb $vgs_low $vgs_high] {
        Number $value $label
    }
    if {$vgs_low >= $vgs_high} {
        ::dewgm::util::fail "tables: the fit range $vgs_low to $vgs_high V is empty"
    }
    lassign [Grid $tables $corner $kind] path grid
    set gates [dict get $grid vgs]
    Locate $vgs_low $gates V_GS $path
    Locate $vgs_high $gates V_GS $path

    # Square root of I_D against V_GS over the grid points of the range
    set tolerance 1e-9
    set rows {}
    set roots {}
    set currents {}
    foreach gate $gates {
        if {$gate < $vgs_low - $tolerance || $gate > $vgs_high + $tolerance} {
            continue
        }
        set id [expr {[lindex [Point $path $grid $w $l $gate $vds $vsb] 0] * $w}]
        lappend rows [list $gate 1.0]
        lappend roots [expr {sqrt($id)}]
        lappend currents [list $gate $id]
    }
    if {[llength $rows] < 3} {
        ::dewgm::util::fail "tables: $path: [llength $rows] grid points of V_GS lie in $vgs_low to\
            $vgs_high V, and the fit needs 3"
    }
    lassign [::dewgm::linalg::lstsq $rows $roots] slope intercept
    if {$slope <= 0} {
        ::dewgm::util::fail "tables: $path: I_D of $kind W = $w um, L = $l um does not rise over $vgs_low to $vgs_high V"
    }
    set k [expr {$slope ** 2}]
    set vt [expr {-$intercept / $slope}]
    set residual 0.0
    foreach point $currents {
        lassign $point gate id
        set residual [expr {max($residual, abs($k * ($gate - $vt) ** 2 - $id) / $id)}]
    }
    list $k $vt $residual
}

proc ::dewgm::tables::resistor {tables corner} {
    upvar #0 [State $tables] state
    if {![dict exists $state resistors $corner]} {
        ::dewgm::util::fail "tables: corner '$corner' was not loaded (loaded: [join [dict get $state corners] {, }])"
    }
    lassign [dict get $state resistors $corner] head per_um width residual
    list $head $per_um $width $residual
}

proc ::dewgm::tables::mismatch {tables} {
    upvar #0 [State $tables] state
    dict get $state mismatch
}

# Command line

proc ::dewgm::tables::command {args} {
    set usage "usage: dewgm tables \[--out DIR\] \[--jobs N\]"
    set folder build/tables
    set jobs {}
    while {[llength $args]} {
        set args [lassign $args option value]
        if {$option ni {--out --jobs} || $value eq ""} {
            puts stderr $usage
            return 2
        }
        if {$option eq "--out"} {
            set folder $value
        } else {
            set jobs $value
        }
    }
    write $folder $jobs
    puts "dewgm tables: wrote the corner tables, resistor fits and mismatch.tbl to $folder"
    return 0
}
