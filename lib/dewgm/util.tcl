# Shared helpers

package require Tcl 8.6
package provide dewgm::util 0.1

namespace eval ::dewgm::util {
    namespace export fail write_all whole_nm
}

proc ::dewgm::util::fail {message} {
    throw {DEWGM USER} $message
}

# Refuse a size that is not a whole number of nm, under its least value
# or off its grid. floor names where the least value comes from.
proc ::dewgm::util::whole_nm {label value least step {floor ""}} {
    if {![string is integer -strict $value]} {
        fail "$label is '$value', not a whole number of nm"
    }
    if {$value < $least} {
        fail "$label is $value nm, below ${floor}$least nm"
    }
    if {$value % $step} {
        fail "$label is $value nm, off the $step nm grid"
    }
}

# Write every file under a temporary name first, then rename them all, so
# that a failure part way leaves the previous outputs whole.
proc ::dewgm::util::write_all {files} {
    set temporary {}
    try {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set scratch "$path.tmp[pid]"
            set channel [open $scratch w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
            lappend temporary $scratch $path
        }
    } on error {message} {
        foreach {scratch path} $temporary {
            file delete -force $scratch
        }
        fail "cannot write outputs: $message"
    }
    foreach {scratch path} $temporary {
        file rename -force $scratch $path
    }
}

