# Shared helpers

package require Tcl 8.6
package provide dewgm::util 0.1

namespace eval ::dewgm::util {
    namespace export fail write_all
}

proc ::dewgm::util::fail {message} {
    throw {DEWGM USER} $message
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

