# Linear algebra tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]] lib]]
package require dewgm::linalg
namespace import ::dewgm::linalg::*

# Compare nested number lists within 1e-9
proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1 && [llength [lindex $expected 0]] == 1} {
        if {![string is double -strict $actual]} {
            return 0
        }
        return [expr {abs($expected - $actual) <= 1e-9*max(1.0, abs($expected))}]
    }
    foreach e $expected a $actual {
        if {![approxMatch $e $a]} {
            return 0
        }
    }
    return 1
}
customMatch approx approxMatch

# Vector and matrix basics

test linalg-1.1 {vadd and vsub} -body {
    list [vadd {1 2 3} {4 5 6}] [vsub {1 2 3} {4 5 6}]
} -match approx -result {{5 7 9} {-3 -3 -3}}

test linalg-1.2 {vscale, dot and norm} -body {
    list [vscale 2 {1 -2}] [dot {1 2 3} {4 5 6}] [norm {3 4}]
} -match approx -result {{2 -4} 32 5}

test linalg-1.3 {norm of large entries does not overflow} -body {
    norm {3e200 4e200}
} -match approx -result 5e200

test linalg-1.4 {matmul of 2x3 by 3x2} -body {
    matmul {{1 2 3} {4 5 6}} {{7 8} {9 10} {11 12}}
} -match approx -result {{58 64} {139 154}}

test linalg-1.5 {matvec, transpose, identity and shape} -body {
    list [matvec {{1 2} {3 4}} {1 1}] [transpose {{1 2 3} {4 5 6}}] \
        [identity 2] [shape {{1 2 3} {4 5 6}}]
} -match approx -result {{3 7} {{1 4} {2 5} {3 6}} {{1 0} {0 1}} {2 3}}

test linalg-1.6 {vadd with mismatched lengths} -body {
    vadd {1 2} {1 2 3}
} -returnCodes error -result {linalg: size mismatch}

test linalg-1.7 {matmul with mismatched inner size} -body {
    matmul {{1 2} {3 4}} {{1 2} {3 4} {5 6}}
} -returnCodes error -result {linalg: size mismatch}

test linalg-1.8 {ragged matrix} -body {
    shape {{1 2} {3}}
} -returnCodes error -result {linalg: size mismatch}

test linalg-1.9 {identity of size 0} -body {
    identity 0
} -returnCodes error -result {linalg: empty matrix}

# Square systems

test linalg-2.1 {2x2 system: 2x + y = 5, x + 3y = 10} -body {
    solve {{2 1} {1 3}} {5 10}
} -match approx -result {1 3}

test linalg-2.2 {3x3 system with a zero leading pivot} -body {
    solve {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}
} -match approx -result {1 2 3}

test linalg-2.3 {lu swaps rows of the 3x3 system twice} -body {
    set factors [lu {{0 2 1} {1 1 1} {2 1 3}}]
    list [dict get $factors perm] [dict get $factors sign] [dict get $factors lu]
} -match approx -result {{2 0 1} 1 {{2 1 3} {0 2 1} {0.5 0.25 -0.75}}}

test linalg-2.4 {lu_solve reuses one factorization} -body {
    set factors [lu {{2 1} {1 3}}]
    list [lu_solve $factors {5 10}] [lu_solve $factors {3 4}]
} -match approx -result {{1 3} {1 1}}

test linalg-2.5 {determinant with one row swap is negative} -body {
    det {{1 2} {3 4}}
} -match approx -result -2

test linalg-2.6 {determinant of the 3x3 system} -body {
    det {{0 2 1} {1 1 1} {2 1 3}}
} -match approx -result -3

test linalg-2.7 {determinant of a singular matrix is zero} -body {
    det {{1 2} {2 4}}
} -match approx -result 0

# Rejected systems

test linalg-3.1 {singular system} -body {
    solve {{1 2} {2 4}} {3 6}
} -returnCodes error -result {linalg: singular matrix}

test linalg-3.2 {nearly singular system below the relative threshold} -body {
    solve {{1 1} {1 1.000000000000001}} {2 2}
} -returnCodes error -result {linalg: singular matrix}

test linalg-3.3 {zero matrix} -body {
    lu {{0 0} {0 0}}
} -returnCodes error -result {linalg: singular matrix}

test linalg-3.4 {non-square system} -body {
    solve {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -result {linalg: not square}

test linalg-3.5 {determinant of a non-square matrix} -body {
    det {{1 2 3} {4 5 6}}
} -returnCodes error -result {linalg: not square}

test linalg-3.6 {empty matrix} -body {
    solve {} {}
} -returnCodes error -result {linalg: empty matrix}

test linalg-3.7 {matrix with an empty row} -body {
    det {{}}
} -returnCodes error -result {linalg: empty matrix}

test linalg-3.8 {right-hand side too long} -body {
    solve {{1 0} {0 1}} {1 2 3}
} -returnCodes error -result {linalg: size mismatch}

test linalg-3.9 {garbled matrix entry} -body {
    solve {{1 abc} {3 4}} {1 2}
} -returnCodes error -result {linalg: not a number}

test linalg-3.10 {garbled right-hand side} -body {
    solve {{1 0} {0 1}} {1 abc}
} -returnCodes error -result {linalg: not a number}

test linalg-3.11 {NaN entry} -body {
    det {{1 NaN} {3 4}}
} -returnCodes error -result {linalg: not a number}

test linalg-3.12 {error code for a singular matrix} -body {
    catch {solve {{1 2} {2 4}} {3 6}} message options
    dict get $options -errorcode
} -result {LINALG SINGULAR}

# QR and least squares

test linalg-4.1 {QR of a 3x2 matrix: Q^T Q = I} -body {
    set factors [qr {{1 2} {3 4} {5 6}}]
    set q [dict get $factors q]
    matmul [transpose $q] $q
} -match approx -result {{1 0} {0 1}}

test linalg-4.2 {QR of a 3x2 matrix: Q R = A, R upper triangular} -body {
    set factors [qr {{1 2} {3 4} {5 6}}]
    list [matmul [dict get $factors q] [dict get $factors r]] \
        [lindex [dict get $factors r] 1 0] [shape [dict get $factors q]]
} -match approx -result {{{1 2} {3 4} {5 6}} 0 {3 2}}

test linalg-4.3 {QR of a wide matrix} -body {
    qr {{1 2 3} {4 5 6}}
} -returnCodes error -result {linalg: wide matrix}

test linalg-4.4 {line fit to y = 2x + 1 with cancelling noise} -body {
    set design {}
    set samples {}
    foreach x {0 1 2 3} noise {0.1 -0.1 -0.1 0.1} {
        lappend design [list $x 1]
        lappend samples [expr {2*$x + 1 + $noise}]
    }
    lstsq $design $samples
} -match approx -result {2 1}

test linalg-4.5 {square lstsq matches solve} -body {
    lstsq {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}
} -match approx -result {1 2 3}

test linalg-4.6 {rank-deficient tall matrix} -body {
    lstsq {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -result {linalg: rank deficient}

test linalg-4.7 {zero tall matrix} -body {
    lstsq {{0 0} {0 0} {0 0}} {1 2 3}
} -returnCodes error -result {linalg: rank deficient}

test linalg-4.8 {lstsq with a short right-hand side} -body {
    lstsq {{1 0} {0 1} {1 1}} {1 2}
} -returnCodes error -result {linalg: size mismatch}

test linalg-4.9 {complex fit of a consistent 3x2 system} -body {
    # x = {1+2i, 3-i}, b = A x worked by hand
    clstsq {{{1 0} {0 1}} {{2 1} {1 0}} {{0 -1} {1 1}}} {{2 5} {3 4} {6 1}}
} -match approx -result {{1 2} {3 -1}}

test linalg-4.10 {complex fit of a constant is the mean} -body {
    clstsq {{{1 0}} {{1 0}} {{1 0}}} {{1 1} {2 3} {3 2}}
} -match approx -result {{2 2}}

test linalg-4.11 {complex entry with one part} -body {
    clstsq {{{1 0}} {1}} {{1 1} {2 3}}
} -returnCodes error -result {linalg: not a number}

# Newton iteration

test linalg-5.1 {Newton on x^2 - 2 from 1} -body {
    newton {apply {x {expr {$x*$x - 2}}}} {apply {x {expr {2*$x}}}} 1 20
} -match approx -result 1.4142135623730951

test linalg-5.2 {Newton on x^2 - 2 from -1} -body {
    newton {apply {x {expr {$x*$x - 2}}}} {apply {x {expr {2*$x}}}} -1 20
} -match approx -result -1.4142135623730951

test linalg-5.3 {Newton with a zero derivative} -body {
    newton {apply {x {expr {$x*$x - 2}}}} {apply {x {expr {2*$x}}}} 0 20
} -returnCodes error -result {linalg: zero derivative}

test linalg-5.4 {Newton with a non-finite function value} -body {
    newton {apply {x {return Inf}}} {apply {x {return 1}}} 0 5
} -returnCodes error -result {linalg: not finite}

test linalg-5.5 {Newton with zero iterations returns the start} -body {
    newton {apply {x {expr {$x*$x - 2}}}} {apply {x {expr {2*$x}}}} 1 0
} -match approx -result 1

cleanupTests
