# Coarse decoder gate model

package require Tcl 8.6
package require json
package require dewgm::util
package provide dewgm::decoder 0.1

namespace eval ::dewgm::decoder {
    namespace export read_netlist subcircuit command

    # Yosys cell types and their XSPICE gates
    variable types {
        $_AND_ {model logic_and inputs {A B}}
        $_OR_  {model logic_or inputs {A B}}
        $_NOT_ {model logic_not inputs {A}}
    }

    variable delay 100p

    # Input thresholds as fractions of dvdd
    variable threshold_low 0.45
    variable threshold_high 0.55

    variable supplies {DVDD VSS}
}

proc ::dewgm::decoder::Field {value key where} {
    if {[catch {dict exists $value $key} present] || !$present} {
        ::dewgm::util::fail "decoder: $where has no $key"
    }
    dict get $value $key
}

# Net of one bit. Yosys numbers its nets from 2 and writes the constants as
# the strings "0" and "1". json2dict drops the quotes, so 0 and 1 are read
# as constants, which they always are in Yosys output.
proc ::dewgm::decoder::Bit {bit where} {
    if {$bit in {0 1}} {
        return [expr {$bit ? "tie_high" : "tie_low"}]
    }
    if {![string is integer -strict $bit] || $bit < 2} {
        ::dewgm::util::fail "decoder: $where is the undefined bit '$bit'"
    }
    return n$bit
}

# Ports of the module as {direction spice_name bit}, inputs first, each
# group sorted by port name and bit index
proc ::dewgm::decoder::Ports {ports} {
    variable supplies
    set rows {}
    dict for {name port} $ports {
        set direction [Field $port direction "port $name"]
        if {$direction ni {input output}} {
            ::dewgm::util::fail "decoder: port $name is an $direction, only inputs and outputs are modelled"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            ::dewgm::util::fail "decoder: port '$name' is not a plain SPICE name"
        }
        set bits [Field $port bits "port $name"]
        set offset 0
        if {[dict exists $port offset]} {
            set offset [dict get $port offset]
        }
        if {![string is integer -strict $offset]} {
            ::dewgm::util::fail "decoder: port $name has the offset '$offset'"
        }

        # Yosys lists the bits from the least significant, which is the
        # highest index of a port declared [low:high] (upto)
        set upto [expr {[dict exists $port upto] && [dict get $port upto] eq "1"}]
        set count [llength $bits]
        set position 0
        foreach bit $bits {
            set index [expr {$offset + ($upto ? $count - 1 - $position : $position)}]
            set spice [string toupper $name]
            if {$count > 1 || $offset != 0} {
                append spice $index
            }
            lappend rows [list [expr {$direction eq "input" ? 0 : 1}] $name $index $direction $spice $bit]
            incr position
        }
    }
    set rows [lsort -integer -index 2 $rows]
    set rows [lsort -dictionary -index 1 $rows]
    set rows [lsort -integer -index 0 $rows]

    # Refuse a name twice, a supply name or the name of a logic net, because
    # ngspice reads N2 and n2 as one node
    set seen $supplies
    set result {}
    foreach row $rows {
        lassign $row order name index direction spice bit
        if {$spice in $seen || [regexp {^(N[0-9]+|TIE_HIGH|TIE_LOW)$} $spice]} {
            ::dewgm::util::fail "decoder: port $name gives the SPICE port $spice, which is taken"
        }
        lappend seen $spice
        lappend result [list $direction $spice $bit]
    }
    return $result
}

# Module of a Yosys JSON file as a dict: module, source, ports and gates
proc ::dewgm::decoder::read_netlist {path} {
    variable types
    if {![file isfile $path] || ![file readable $path]} {
        ::dewgm::util::fail "decoder: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Parse, refusing trailing text that json2dict would pass over
    if {![json::validate $text] || [catch {json::json2dict $text} top]} {
        ::dewgm::util::fail "decoder: $path is not valid JSON"
    }
    set modules [Field $top modules $path]
    if {[catch {dict size $modules} count] || $count != 1} {
        ::dewgm::util::fail "decoder: $path must hold exactly one module, flattened"
    }
    set module [lindex [dict keys $modules] 0]
    set body [dict get $modules $module]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $module]} {
        ::dewgm::util::fail "decoder: module '$module' is not a plain SPICE name"
    }

    # Source file from the module's src attribute
    set attributes [Field $body attributes "module $module"]
    if {![dict exists $attributes src]} {
        ::dewgm::util::fail "decoder: module $module has no src attribute to name its source"
    }
    set source [regsub {:[0-9.-]+$} [dict get $attributes src] {}]

    # Ports and the nets that the inputs drive
    set ports {}
    set drivers {}
    foreach row [Ports [Field $body ports "module $module"]] {
        lassign $row direction spice bit
        set net [Bit $bit "port $spice"]
        lappend ports [list $direction $spice $net]
        if {$direction eq "input"} {
            if {$net in {tie_high tie_low}} {
                ::dewgm::util::fail "decoder: input $spice is tied to a constant"
            }
            dict set drivers $net "input $spice"
        }
    }

    # Gates, sorted by the net that each drives
    set cells {}
    dict for {name cell} [Field $body cells "module $module"] {
        set type [Field $cell type "cell $name"]
        if {![dict exists $types $type]} {
            ::dewgm::util::fail "decoder: cell $name is a $type, only [join [dict keys $types] {, }] are modelled"
        }
        set connections [Field $cell connections "cell $name"]
        set pins [list {*}[dict get $types $type inputs] Y]
        if {[lsort [dict keys $connections]] ne [lsort $pins]} {
            ::dewgm::util::fail "decoder: cell $name ($type) has pins [lsort [dict keys $connections]], not [lsort $pins]"
        }
        set nets {}
        foreach pin $pins {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                ::dewgm::util::fail "decoder: pin $pin of cell $name is [llength $bits] bits wide"
            }
            lappend nets [Bit [lindex $bits 0] "pin $pin of cell $name"]
        }
        set output [lindex $nets end]
        if {$output in {tie_high tie_low}} {
            ::dewgm::util::fail "decoder: cell $name drives a constant"
        }
        if {[dict exists $drivers $output]} {
            ::dewgm::util::fail "decoder: net $output has two drivers, [dict get $drivers $output] and cell $name"
        }
        dict set drivers $output "cell $name"
        lappend cells [list [string range $output 1 end] $type [lrange $nets 0 end-1] $output]
    }
    set cells [lsort -integer -index 0 $cells]

    # Every net that is read must be driven
    set read {}
    foreach cell $cells {
        foreach net [lindex $cell 2] {
            lappend read $net "an input of the gate on [lindex $cell 3]"
        }
    }
    foreach port $ports {
        lassign $port direction spice net
        if {$direction eq "output"} {
            lappend read $net "output $spice"
        }
    }
    foreach {net reader} $read {
        if {$net ni {tie_high tie_low} && ![dict exists $drivers $net]} {
            ::dewgm::util::fail "decoder: net $net of $reader has no driver"
        }
    }
    if {![llength [lsearch -all -exact -index 0 $ports output]]} {
        ::dewgm::util::fail "decoder: module $module has no output"
    }

    dict create module $module source $source ports $ports \
        gates [lmap cell $cells {lrange $cell 1 end}]
}

# XSPICE subcircuit of a read netlist
proc ::dewgm::decoder::subcircuit {netlist} {
    variable types
    variable delay
    variable threshold_low
    variable threshold_high
    variable supplies
    dict with netlist {}

    set text "* $module: XSPICE gate model generated by dewgm decoder from $source, do not edit\n"
    append text ".subckt $module [join [lmap port $ports {lindex $port 1}]] [join $supplies]\n"

    # Input bridges
    append text "\n* Input bridges\n"
    foreach port $ports {
        lassign $port direction spice net
        if {$direction eq "input"} {
            append text "ain_[string tolower $spice] \[%vd($spice VSS)\] \[$net\] logic_in\n"
        }
    }

    # Ties, only when a gate or an output reads a constant
    set used [concat {*}[lmap gate $gates {lindex $gate 1}] [lmap port $ports {lindex $port 2}]]
    if {"tie_high" in $used || "tie_low" in $used} {
        append text "\n* Ties from DVDD\n"
        append text "atie_high \[%vd(DVDD VSS)\] \[tie_high\] logic_in\n"
        if {"tie_low" in $used} {
            append text "atie_low tie_high tie_low logic_not\n"
        }
    }

    # Gates
    if {[llength $gates]} {
        append text "\n* Gates\n"
    }
    foreach gate $gates {
        lassign $gate type inputs output
        set model [dict get $types $type model]
        if {$type eq {$_NOT_}} {
            append text "agate_$output $inputs $output $model\n"
        } else {
            append text "agate_$output \[[join $inputs]\] $output $model\n"
        }
    }

    # Output bridges
    append text "\n* Output bridges\n"
    foreach port $ports {
        lassign $port direction spice net
        if {$direction eq "output"} {
            append text "aout_[string tolower $spice] \[$net\] \[%vd($spice VSS)\] logic_out\n"
        }
    }

    # Models
    append text "\n* Levels follow the bench's global parameter dvdd, because a bridge level is a\n"
    append text "* model parameter and cannot follow the DVDD node. Feed DVDD from the same {dvdd}.\n"
    append text [format ".model logic_in adc_bridge(in_low={%s*dvdd} in_high={%s*dvdd} rise_delay=%s fall_delay=%s)\n" \
        $threshold_low $threshold_high $delay $delay]
    foreach {type model} {$_AND_ d_and $_OR_ d_or $_NOT_ d_inverter} {
        append text [format ".model %s %s(rise_delay=%s fall_delay=%s)\n" \
            [dict get $types $type model] $model $delay $delay]
    }
    append text [format ".model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=%s t_fall=%s)\n" \
        $delay $delay]
    append text ".ends $module\n"
}

proc ::dewgm::decoder::command {args} {
    set usage "usage: dewgm decoder \[--json FILE\] \[--out FILE\]"
    set json build/decoder/coarse_decoder.json
    set out models/coarse_decoder.spice
    while {[llength $args]} {
        set args [lassign $args option value]
        if {$option ni {--json --out} || $value eq ""} {
            puts stderr $usage
            return 2
        }
        if {$option eq "--json"} {
            set json $value
        } else {
            set out $value
        }
    }
    set netlist [read_netlist $json]
    ::dewgm::util::write_all [dict create $out [subcircuit $netlist]]

    # Count the gates of each kind
    variable types
    set summary {}
    foreach type [dict keys $types] {
        set count [llength [lsearch -all -exact -index 0 [dict get $netlist gates] $type]]
        if {$count} {
            lappend summary "$count [string trim $type {$_}]"
        }
    }
    puts "dewgm decoder: wrote $out, [dict get $netlist module] with\
        [expr {[llength $summary] ? [join $summary {, }] : {no gates}}] from $json"
    return 0
}
