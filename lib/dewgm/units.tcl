# Unit finger sweep

package require Tcl 8.6
package require dewgm::util
package provide dewgm::units 0.1

namespace eval ::dewgm::units {
    namespace export deck parse sweep

    # Candidate fingers as {w l} in um. The kit's narrow-device bins stop at
    # L = 20 um: L = 25 um with W below 20 um has no model.
    variable candidates {}
    foreach w {0.5 1 2 4} {
        foreach l {1 2 4 8 12 16 20} {
            lappend candidates [list $w $l]
        }
    }
    unset w l

    variable corners {
        tt {process tt temp 27 vdd 3.3}
        ss {process ss temp 125 vdd 3.0}
        ff {process ff temp -40 vdd 3.6}
    }

    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }

    # Source and drain length of a generated single finger in um, as the
    # extraction of the drawn cells gives it (AD = 0.29 W)
    variable diffusion 0.29

    # Quantities of each unit line, in the order that the deck prints them.
    # source_cap and drain_cap are the capacitances of the source and drain
    # nodes, junction included, which load the node between a mirror finger
    # and its cascode.
    variable quantities {gm_id cgg vdsat vgs source_cap drain_cap}
}

# Input checks

proc ::dewgm::units::Finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

proc ::dewgm::units::Corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::dewgm::util::fail "units: unknown corner '$corner', not one of [join [dict keys $corners] {, }]"
    }
    dict get $corners $corner
}

# Check a request list and return it as {name kind current} with the
# current as a double
proc ::dewgm::units::Requests {requests} {
    variable models
    if {[catch {llength $requests} count] || $count == 0} {
        ::dewgm::util::fail "units: requests must be a list of {name kind current}"
    }
    set checked {}
    set seen {}
    foreach request $requests {
        if {[catch {llength $request} size] || $size != 3} {
            ::dewgm::util::fail "units: request '$request' is not {name kind current}"
        }
        lassign $request name kind current
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            ::dewgm::util::fail "units: request name '$name' is not a plain word (a letter, then letters, digits or _)"
        }
        # ngspice folds instance names to lower case
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            ::dewgm::util::fail "units: request name $name is given twice"
        }
        dict set seen $key 1
        if {![dict exists $models $kind]} {
            ::dewgm::util::fail "units: request $name: kind '$kind' is not nfet or pfet"
        }
        if {![Finite $current]} {
            ::dewgm::util::fail "units: request $name: current '$current' is not a number"
        }
        if {$current <= 0} {
            ::dewgm::util::fail "units: request $name: current $current A must be above 0"
        }
        lappend checked [list $name $kind [expr {double($current)}]]
    }
    return $checked
}

proc ::dewgm::units::Library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::dewgm::util::fail "units: PDK_ROOT is not set, so the kit library cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        ::dewgm::util::fail "units: cannot read the kit library $library (PDK_ROOT is $::env(PDK_ROOT))"
    }
    return $library
}

# Instance name of one request and candidate: xNAME_w0p5_l12. A dot would
# split the ngspice instance path, so it becomes p.
proc ::dewgm::units::Instance {name w l} {
    return [string tolower [string map {. p} "x${name}_w${w}_l${l}"]]
}

# Source and drain junctions of one drawn finger
proc ::dewgm::units::Junctions {w} {
    variable diffusion
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    format "AD=%.4g AS=%.4g PD=%.4g PS=%.4g" $area $area $perimeter $perimeter
}

# Deck

proc ::dewgm::units::deck {corner requests} {
    variable candidates
    variable models

    set settings [Corner $corner]
    set requests [Requests $requests]
    set library [Library]
    set process [dict get $settings process]
    set temp [dict get $settings temp]
    set vdd [dict get $settings vdd]

    set lines {}
    lappend lines "* dewgm size wrote this deck: unit finger sweep, corner $corner\
        (process $process, $temp C, vdd $vdd V), kit $library"
    lappend lines ".lib $library $process"
    lappend lines ".temp $temp"
    lappend lines ".options gmin=1e-15 abstol=1e-18 reltol=1e-6"
    lappend lines "vdd vdd 0 $vdd"

    # One diode-connected finger per request and candidate
    set prints {}
    foreach request $requests {
        lassign $request name kind current
        set model [dict get $models $kind]
        lappend lines "" "* $name: $kind at $current A"
        foreach candidate $candidates {
            lassign $candidate w l
            set instance [Instance $name $w $l]
            set node [string range $instance 1 end]
            set junctions [Junctions $w]
            if {$kind eq "nfet"} {
                lappend lines "$instance $node $node 0 0 $model W=$w L=$l $junctions"
                lappend lines "i[string range $instance 1 end] 0 $node $current"
            } else {
                lappend lines "$instance $node $node vdd vdd $model W=$w L=$l $junctions"
                lappend lines "i[string range $instance 1 end] $node 0 $current"
            }
            set device "@m.$instance.m$model"
            lappend prints \
                "let u_gm_id = $device\[gm\] / abs($device\[id\])" \
                "let u_cgg = abs($device\[cgg\])" \
                "let u_vdsat = abs($device\[vdsat\])" \
                "let u_vgs = abs($device\[vgs\])" \
                "let u_source = abs($device\[css\]) + abs($device\[capbs\])" \
                "let u_drain = abs($device\[cdd\]) + abs($device\[capbd\])" \
                "echo unit $name $w $l \$&u_gm_id \$&u_cgg \$&u_vdsat \$&u_vgs \$&u_source \$&u_drain"
        }
    }

    lappend lines "" ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# Output

proc ::dewgm::units::Fail {path line message} {
    ::dewgm::util::fail "units: $path, line $line: $message"
}

proc ::dewgm::units::parse {path corner requests} {
    variable candidates
    variable quantities

    Corner $corner
    set requests [Requests $requests]

    if {![file isfile $path] || [catch {open $path} channel]} {
        ::dewgm::util::fail "units: cannot read the ngspice output $path"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        Fail $path 1 "the file is empty, so ngspice wrote no unit line"
    }

    set names {}
    foreach request $requests {
        dict set names [lindex $request 0] 1
    }

    # Read every unit line, keyed by name and candidate
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*unit(\s|$)} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4 + [llength $quantities]} {
                Fail $path $number "unit line does not parse, it needs\
                    'unit NAME W L [join $quantities]': '[string trim $line]'"
            }
            lassign $fields -> name w l
            set values [lrange $fields 4 end]
            foreach label [list W L {*}$quantities] value [list $w $l {*}$values] {
                if {![Finite $value]} {
                    Fail $path $number "$label '$value' is not a number: '[string trim $line]'"
                }
            }
            foreach label $quantities value $values {
                if {$label in {gm_id cgg} && $value <= 0} {
                    Fail $path $number "$label $value must be above 0: '[string trim $line]'"
                }
                if {$value < 0} {
                    Fail $path $number "$label $value is a magnitude and cannot be negative: '[string trim $line]'"
                }
            }
            if {![dict exists $names $name]} {
                Fail $path $number "$name was not requested (requested: [join [dict keys $names] {, }])"
            }
            set key {}
            foreach candidate $candidates {
                lassign $candidate cw cl
                if {abs($w - $cw) <= 1e-9 * $cw && abs($l - $cl) <= 1e-9 * $cl} {
                    set key $candidate
                    break
                }
            }
            if {$key eq {}} {
                Fail $path $number "W = $w um, L = $l um is not a candidate finger"
            }
            if {[dict exists $found $name $key]} {
                Fail $path $number "$name W = $w um, L = $l um repeats line [dict get $found $name $key line]"
            }
            set entry [dict create line $number]
            foreach label $quantities value $values {
                dict set entry $label [expr {double($value)}]
            }
            dict set found $name $key $entry
        } elseif {[regexp {Error|ERROR|could not find a valid modelname} $line]} {
            Fail $path $number "ngspice reports an error: '[string trim $line]'"
        } elseif {[regexp {^Circuit: .*dewgm size wrote.*corner (\S+?),? } $line -> written]
            && $written ne $corner} {
            Fail $path $number "the deck was written for corner $written, not $corner"
        }
    }

    # Every requested name and candidate needs its line
    set last [expr {[string index $text end] eq "\n" ? $number - 1 : $number}]
    set result {}
    set missing {}
    foreach request $requests {
        set name [lindex $request 0]
        foreach candidate $candidates {
            if {![dict exists $found $name $candidate]} {
                lappend missing "$name W = [lindex $candidate 0] um, L = [lindex $candidate 1] um"
                continue
            }
            dict set result $name $candidate [dict remove [dict get $found $name $candidate] line]
        }
    }
    if {[llength $missing]} {
        set more [expr {[llength $missing] > 1 ? " and [expr {[llength $missing] - 1}] more" : ""}]
        Fail $path $last "the file ends with no unit line for [lindex $missing 0]$more"
    }
    return $result
}

# Sweep

proc ::dewgm::units::sweep {folder requests} {
    variable corners
    variable candidates

    if {[auto_execok ngspice] eq ""} {
        ::dewgm::util::fail "units: ngspice is not on PATH"
    }
    set files {}
    dict for {corner settings} $corners {
        dict set files [file join $folder $corner sweep.cir] [deck $corner $requests]
    }
    ::dewgm::util::write_all $files

    # Start every corner before waiting for any, so that they run together.
    # Each runs in its own folder; cd is undone before the next step.
    set here [pwd]
    set runs {}
    set start [clock milliseconds]
    try {
        dict for {corner settings} $corners {
            set directory [file join $folder $corner]
            file delete -force [file join $directory sweep.out]
            cd $directory
            try {
                set channel [open |[list ngspice -b sweep.cir -o sweep.out </dev/null 2>@1] r]
            } finally {
                cd $here
            }
            dict set runs $corner $channel
        }
    } on error {message} {
        dict for {corner channel} $runs {
            catch {close $channel}
        }
        ::dewgm::util::fail "units: cannot start ngspice: $message"
    }

    # Wait for each in turn, then report the first failure
    set failures {}
    set devices [expr {[llength $requests] * [llength $candidates]}]
    dict for {corner channel} $runs {
        set output [file join $folder $corner sweep.out]
        read $channel
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {set why "exit status [lindex $code 2]"}
                CHILDKILLED {set why "killed by [lindex $code 2]"}
                default {set why $message}
            }
            lappend failures "units: ngspice failed at corner $corner ($why), see $output"
            puts "units: $corner failed ($why), see $output"
        } else {
            puts [format "units: %s done, %d fingers in %.1f s, %s" $corner $devices \
                [expr {([clock milliseconds] - $start) / 1000.0}] $output]
        }
    }
    flush stdout
    if {[llength $failures]} {
        ::dewgm::util::fail [join $failures \n]
    }

    set result {}
    dict for {corner settings} $corners {
        dict set result $corner [parse [file join $folder $corner sweep.out] $corner $requests]
    }
    return $result
}
