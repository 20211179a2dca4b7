# Dense linear algebra

package require Tcl 8.6
package provide dewgm::linalg 0.1

namespace eval ::dewgm::linalg {
    namespace export vadd vsub vscale dot norm matmul matvec transpose \
        identity shape lu lu_solve solve det qr lstsq clstsq newton

    variable tolerance 1e-12
}

# Input checks

proc ::dewgm::linalg::Fail {code message} {
    throw [list LINALG $code] "linalg: $message"
}

proc ::dewgm::linalg::Number {value} {
    if {![string is double -strict $value]} {
        Fail NUMBER "not a number"
    }

    # Reject NaN here, since expr raises its own error on it.
    if {[catch {expr {abs($value) < Inf}} finite]} {
        Fail NUMBER "not a number"
    }
    if {!$finite} {
        Fail FINITE "not finite"
    }
    return [expr {double($value)}]
}

proc ::dewgm::linalg::Vector {values} {
    if {![string is list $values]} {
        Fail NUMBER "not a number"
    }
    lmap value $values {Number $value}
}

proc ::dewgm::linalg::Matrix {rows} {
    if {![string is list $rows]} {
        Fail NUMBER "not a number"
    }
    if {[llength $rows] == 0 || [llength [lindex $rows 0]] == 0} {
        Fail EMPTY "empty matrix"
    }
    set cols [llength [lindex $rows 0]]
    lmap row $rows {
        set row [Vector $row]
        if {[llength $row] != $cols} {
            Fail SIZE "size mismatch"
        }
        set row
    }
}

proc ::dewgm::linalg::Complex {value} {
    if {![string is list $value] || [llength $value] != 2} {
        Fail NUMBER "not a number"
    }
    Vector $value
}

proc ::dewgm::linalg::ComplexVector {values} {
    if {![string is list $values]} {
        Fail NUMBER "not a number"
    }
    lmap value $values {Complex $value}
}

proc ::dewgm::linalg::ComplexMatrix {rows} {
    if {![string is list $rows]} {
        Fail NUMBER "not a number"
    }
    if {[llength $rows] == 0 || [llength [lindex $rows 0]] == 0} {
        Fail EMPTY "empty matrix"
    }
    set cols [llength [lindex $rows 0]]
    lmap row $rows {
        if {![string is list $row] || [llength $row] != $cols} {
            Fail SIZE "size mismatch"
        }
        lmap value $row {Complex $value}
    }
}

proc ::dewgm::linalg::SameLength {a b} {
    if {[llength $a] != [llength $b]} {
        Fail SIZE "size mismatch"
    }
}

# Unchecked kernels

proc ::dewgm::linalg::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x*$y}]
    }
    return $sum
}

proc ::dewgm::linalg::Norm {a} {
    set largest 0.0
    foreach x $a {
        set largest [expr {max($largest, abs($x))}]
    }
    if {$largest == 0.0} {
        return 0.0
    }

    # Scale first so squares of large entries do not overflow.
    set sum 0.0
    foreach x $a {
        set sum [expr {$sum + ($x/$largest)**2}]
    }
    expr {$largest*sqrt($sum)}
}

proc ::dewgm::linalg::Transpose {a} {
    set cols [llength [lindex $a 0]]
    set result {}
    for {set j 0} {$j < $cols} {incr j} {
        lappend result [lmap row $a {lindex $row $j}]
    }
    return $result
}

proc ::dewgm::linalg::LargestEntry {a} {
    set largest 0.0
    foreach row $a {
        foreach x $row {
            set largest [expr {max($largest, abs($x))}]
        }
    }
    return $largest
}

# Vector operations

proc ::dewgm::linalg::vadd {a b} {
    set a [Vector $a]
    set b [Vector $b]
    SameLength $a $b
    lmap x $a y $b {expr {$x + $y}}
}

proc ::dewgm::linalg::vsub {a b} {
    set a [Vector $a]
    set b [Vector $b]
    SameLength $a $b
    lmap x $a y $b {expr {$x - $y}}
}

proc ::dewgm::linalg::vscale {s a} {
    set s [Number $s]
    lmap x [Vector $a] {expr {$s*$x}}
}

proc ::dewgm::linalg::dot {a b} {
    set a [Vector $a]
    set b [Vector $b]
    SameLength $a $b
    Dot $a $b
}

proc ::dewgm::linalg::norm {a} {
    Norm [Vector $a]
}

# Matrix basics

proc ::dewgm::linalg::shape {A} {
    set a [Matrix $A]
    list [llength $a] [llength [lindex $a 0]]
}

proc ::dewgm::linalg::transpose {A} {
    Transpose [Matrix $A]
}

proc ::dewgm::linalg::identity {n} {
    if {![string is integer -strict $n] || $n < 0} {
        Fail NUMBER "not a number"
    }
    if {$n == 0} {
        Fail EMPTY "empty matrix"
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lrepeat $n 0.0]
        lset row $i 1.0
        lappend result $row
    }
    return $result
}

proc ::dewgm::linalg::matmul {A B} {
    set a [Matrix $A]
    set b [Matrix $B]
    if {[llength [lindex $a 0]] != [llength $b]} {
        Fail SIZE "size mismatch"
    }
    set columns [Transpose $b]
    lmap row $a {
        lmap column $columns {Dot $row $column}
    }
}

proc ::dewgm::linalg::matvec {A x} {
    set a [Matrix $A]
    set x [Vector $x]
    SameLength [lindex $a 0] $x
    lmap row $a {Dot $row $x}
}

# LU decomposition

proc ::dewgm::linalg::lu {A} {
    variable tolerance

    set a [Matrix $A]
    set n [llength $a]
    if {[llength [lindex $a 0]] != $n} {
        Fail SQUARE "not square"
    }
    set threshold [expr {$tolerance*[LargestEntry $a]}]
    set perm {}
    for {set i 0} {$i < $n} {incr i} {
        lappend perm $i
    }
    set sign 1

    for {set k 0} {$k < $n} {incr k} {
        # Pick the largest pivot in column k
        set pivotRow $k
        set best [expr {abs([lindex $a $k $k])}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set candidate [expr {abs([lindex $a $i $k])}]
            if {$candidate > $best} {
                set pivotRow $i
                set best $candidate
            }
        }
        if {$best == 0.0 || $best < $threshold} {
            Fail SINGULAR "singular matrix"
        }

        # Swap rows
        if {$pivotRow != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivotRow]
            lset a $pivotRow $row
            set index [lindex $perm $k]
            lset perm $k [lindex $perm $pivotRow]
            lset perm $pivotRow $index
            set sign [expr {-$sign}]
        }

        # Eliminate below the pivot
        set upper [lindex $a $k]
        set pivot [lindex $upper $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $a $i]
            set factor [expr {[lindex $row $k]/$pivot}]
            lset row $k $factor
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor*[lindex $upper $j]}]
            }
            lset a $i $row
        }
    }
    dict create lu $a perm $perm sign $sign
}

proc ::dewgm::linalg::lu_solve {LU b} {
    if {[catch {dict get $LU lu} a] || [catch {dict get $LU perm} perm]} {
        Fail FORMAT "not an lu result"
    }
    set n [llength $perm]
    if {$n == 0} {
        Fail EMPTY "empty matrix"
    }
    set b [Vector $b]
    SameLength $perm $b

    # Solve L y = P b
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set sum [lindex $b [lindex $perm $i]]
        set row [lindex $a $i]
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {$sum - [lindex $row $j]*[lindex $y $j]}]
        }
        lappend y $sum
    }

    # Solve U x = y
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        set row [lindex $a $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $row $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/[lindex $row $i]}]
    }
    return $x
}

proc ::dewgm::linalg::solve {A b} {
    set a [Matrix $A]
    if {[llength [lindex $a 0]] != [llength $a]} {
        Fail SQUARE "not square"
    }
    set b [Vector $b]
    SameLength $a $b
    lu_solve [lu $a] $b
}

proc ::dewgm::linalg::det {A} {
    # Return zero for a matrix that lu rejects as singular.
    try {
        set factors [lu $A]
    } trap {LINALG SINGULAR} {} {
        return 0.0
    }

    set a [dict get $factors lu]
    set product [expr {double([dict get $factors sign])}]
    for {set i 0} {$i < [llength $a]} {incr i} {
        set product [expr {$product*[lindex $a $i $i]}]
    }
    return $product
}

# Householder QR

proc ::dewgm::linalg::Reflect {a} {
    set m [llength $a]
    set n [llength [lindex $a 0]]
    if {$m < $n} {
        Fail SHAPE "wide matrix"
    }
    set reflectors {}

    for {set k 0} {$k < $n} {incr k} {
        # Build the reflector for column k
        set x [lmap row [lrange $a $k end] {lindex $row $k}]
        set length [Norm $x]
        if {$length == 0.0} {
            lappend reflectors {}
            continue
        }

        # Take alpha opposite in sign to the lead entry to avoid cancellation.
        set lead [lindex $x 0]
        set alpha [expr {$lead >= 0.0 ? -$length : $length}]
        set v $x
        lset v 0 [expr {$lead - $alpha}]
        set scale [expr {2.0/[Dot $v $v]}]

        # Apply it to the remaining columns
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set column [lmap row [lrange $a $k end] {lindex $row $j}]
            set factor [expr {$scale*[Dot $v $column]}]
            set i $k
            foreach vi $v xi $column {
                lset a $i $j [expr {$xi - $factor*$vi}]
                incr i
            }
        }

        # Store column k as reduced
        lset a $k $k $alpha
        for {set i [expr {$k + 1}]} {$i < $m} {incr i} {
            lset a $i $k 0.0
        }
        lappend reflectors [list $v $scale]
    }
    list $a $reflectors
}

proc ::dewgm::linalg::ApplyReflector {reflector k b} {
    if {[llength $reflector] == 0} {
        return $b
    }
    lassign $reflector v scale
    set factor [expr {$scale*[Dot $v [lrange $b $k end]]}]
    set i $k
    foreach vi $v {
        lset b $i [expr {[lindex $b $i] - $factor*$vi}]
        incr i
    }
    return $b
}

proc ::dewgm::linalg::qr {A} {
    lassign [Reflect [Matrix $A]] r reflectors
    set m [llength $r]
    set n [llength $reflectors]

    # Form the thin Q column by column
    set columns {}
    for {set j 0} {$j < $n} {incr j} {
        set column [lrepeat $m 0.0]
        lset column $j 1.0
        for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
            set column [ApplyReflector [lindex $reflectors $k] $k $column]
        }
        lappend columns $column
    }
    dict create q [Transpose $columns] r [lrange $r 0 [expr {$n - 1}]]
}

proc ::dewgm::linalg::lstsq {A b} {
    variable tolerance

    set a [Matrix $A]
    set b [Vector $b]
    SameLength $a $b
    lassign [Reflect $a] r reflectors
    set n [llength $reflectors]

    # Check the diagonal of R
    set largest 0.0
    for {set i 0} {$i < $n} {incr i} {
        set largest [expr {max($largest, abs([lindex $r $i $i]))}]
    }
    for {set i 0} {$i < $n} {incr i} {
        set entry [expr {abs([lindex $r $i $i])}]
        if {$entry == 0.0 || $entry < $tolerance*$largest} {
            Fail RANK "rank deficient"
        }
    }

    # Form Q^T b
    for {set k 0} {$k < $n} {incr k} {
        set b [ApplyReflector [lindex $reflectors $k] $k $b]
    }

    # Solve R x = Q^T b
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        set row [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $row $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/[lindex $row $i]}]
    }
    return $x
}

proc ::dewgm::linalg::clstsq {A b} {
    set a [ComplexMatrix $A]
    set b [ComplexVector $b]
    SameLength $a $b
    set n [llength [lindex $a 0]]

    # Stack into [Re -Im; Im Re]
    set top {}
    set bottom {}
    foreach row $a {
        set re [lmap value $row {lindex $value 0}]
        set im [lmap value $row {lindex $value 1}]
        lappend top [concat $re [lmap x $im {expr {-$x}}]]
        lappend bottom [concat $im $re]
    }
    set rhs [concat [lmap value $b {lindex $value 0}] \
        [lmap value $b {lindex $value 1}]]

    set x [lstsq [concat $top $bottom] $rhs]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [list [lindex $x $i] [lindex $x [expr {$n + $i}]]]
    }
    return $result
}

# Newton iteration

proc ::dewgm::linalg::newton {f df x0 iterations} {
    set x [Number $x0]
    if {![string is integer -strict $iterations] || $iterations < 0} {
        Fail ITERATIONS "bad iteration count"
    }

    for {set i 0} {$i < $iterations} {incr i} {
        set value [Number [uplevel 1 [list {*}$f $x]]]

        # Stop at an exact root, where a flat derivative would be harmless.
        if {$value == 0.0} {
            break
        }

        set slope [Number [uplevel 1 [list {*}$df $x]]]
        if {$slope == 0.0} {
            Fail DERIVATIVE "zero derivative"
        }
        set x [Number [expr {$x - $value/$slope}]]
    }
    return $x
}
