# =============================================================================
# logic.test
# Function strings, unateness, arc states and when strings
# =============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib load.tcl]
source [file join $root tests cases truth_tables.tcl]

# Row v of an n-input table as a dict pin -> 0/1, first input most significant.
proc logicTestRow {inputs v} {
    set n [llength $inputs]
    set values [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict set values [lindex $inputs $i] [expr {($v >> ($n - 1 - $i)) & 1}]
    }
    return $values
}

# Arc states as plain lists {pin side sense}, so that hand-written and computed
# dicts compare independently of white space.
proc logicTestArcs {arcs} {
    lmap arc $arcs {
        list [dict get $arc pin] [list {*}[dict get $arc side]] [dict get $arc sense]
    }
}

# Unateness written by hand, per cell.
set logicUnate {
    sg13g2_inv_1   {A negative_unate}
    sg13g2_nor2_1  {A negative_unate B negative_unate}
    sg13g2_nand3_1 {A negative_unate B negative_unate C negative_unate}
    sg13g2_a21oi_1 {A1 negative_unate A2 negative_unate B1 negative_unate}
    sg13g2_xnor2_1 {A non_unate B non_unate}
    sg13g2_buf_8   {A positive_unate}
}

# -----------------------------------------------------------------------------
# The six cells of the release
# -----------------------------------------------------------------------------

test logic-cases-1 {the hand cases hold the six cells of the release} -body {
    lsort [dict keys $truth_tables]
} -result {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand3_1 sg13g2_nor2_1 sg13g2_xnor2_1}

foreach cell [dict keys $truth_tables] {
    set case [dict get $truth_tables $cell]

    test logic-function-$cell "function string of $cell" -body {
        dict get [::gf::logic::analyse [dict get $case inputs] [dict get $case truth]] function
    } -result [dict get $case function]

    test logic-unate-$cell "unateness of $cell" -body {
        set unate [dict get [::gf::logic::analyse [dict get $case inputs] [dict get $case truth]] unate]
        list {*}$unate
    } -result [list {*}[dict get $logicUnate $cell]]

    test logic-arcs-$cell "arc states of $cell" -body {
        logicTestArcs [dict get [::gf::logic::analyse [dict get $case inputs] [dict get $case truth]] arcs]
    } -result [logicTestArcs [dict get $case arcs]]

    test logic-evaluate-$cell "evaluate reproduces every row of $cell" -body {
        set inputs [dict get $case inputs]
        set rows {}
        for {set v 0} {$v < [llength [dict get $case truth]]} {incr v} {
            lappend rows [::gf::logic::evaluate [dict get $case function] [logicTestRow $inputs $v]]
        }
        set rows
    } -result [dict get $case truth]
}

test logic-arcs-a21oi-b1 {a21oi_1 switches B1 under A1A2 = 00, 01, 10 in that order} -body {
    set case [dict get $truth_tables sg13g2_a21oi_1]
    set states {}
    foreach arc [dict get [::gf::logic::analyse [dict get $case inputs] [dict get $case truth]] arcs] {
        if {[dict get $arc pin] eq "B1"} {
            lappend states [join [dict values [dict get $arc side]] ""]
        }
    }
    set states
} -result {00 01 10}

# -----------------------------------------------------------------------------
# Further functions
# -----------------------------------------------------------------------------

test logic-function-a22oi {4-input AOI Y = !(A1&A2+B1&B2)} -body {
    dict get [::gf::logic::analyse {A1 A2 B1 B2} \
        {1 1 1 0  1 1 1 0  1 1 1 0  0 0 0 0}] function
} -result {!(A1&A2+B1&B2)}

test logic-function-a211oi {4-input AOI Y = !(A1&A2+B1+C1)} -body {
    dict get [::gf::logic::analyse {A1 A2 B1 C1} \
        {1 0 0 0  1 0 0 0  1 0 0 0  0 0 0 0}] function
} -result {!(A1&A2+B1+C1)}

test logic-unate-a22oi {every input of the AOI is negative unate} -body {
    dict get [::gf::logic::analyse {A1 A2 B1 B2} \
        {1 1 1 0  1 1 1 0  1 1 1 0  0 0 0 0}] unate
} -result {A1 negative_unate A2 negative_unate B1 negative_unate B2 negative_unate}

test logic-parity-3 {parity of three inputs} -body {
    dict get [::gf::logic::analyse {A B C} {0 1 1 0 1 0 0 1}] function
} -result {(A^B^C)}

test logic-parity-3-complement {complement of the parity of three inputs} -body {
    dict get [::gf::logic::analyse {A B C} {1 0 0 1 0 1 1 0}] function
} -result {!(A^B^C)}

test logic-parity-2 {xor2} -body {
    dict get [::gf::logic::analyse {A B} {0 1 1 0}] function
} -result {(A^B)}

test logic-parity-3-arcs {parity: every input non-unate with four arc states} -body {
    set result [::gf::logic::analyse {A B C} {0 1 1 0 1 0 0 1}]
    list [dict get $result unate] [llength [dict get $result arcs]] \
        [logicTestArcs [lrange [dict get $result arcs] 0 3]]
} -result {{A non_unate B non_unate C non_unate} 12 {{A {B 0 C 0} positive_unate} {A {B 0 C 1} negative_unate} {A {B 1 C 0} negative_unate} {A {B 1 C 1} positive_unate}}}

test logic-function-or2 {on-set wins a literal tie with fewer complements} -body {
    dict get [::gf::logic::analyse {A B} {0 1 1 1}] function
} -result {A+B}

test logic-function-and-not {on-set A&!B beats off-set !(!A+B)} -body {
    dict get [::gf::logic::analyse {A B} {0 0 1 0}] function
} -result {A&!B}

test logic-function-mux {products sorted by their first literal} -body {
    # Y = A&!S + B&S with inputs A B S
    dict get [::gf::logic::analyse {A B S} {0 0 0 1 1 0 1 1}] function
} -result {A&!S+B&S}

test logic-function-mux-order {products sorted by input order, not by name} -body {
    # Y = S&B + !S&A with inputs S A B: the first literal of each product is S
    dict get [::gf::logic::analyse {S A B} {0 0 1 1 0 1 0 1}] function
} -result {S&B+!S&A}

test logic-function-minimal {minimal cover drops the consensus term B&C} -body {
    # Y = A&B + !A&C, inputs A B C; both products start with A, the plain
    # literal sorts before its complement
    dict get [::gf::logic::analyse {A B C} {0 1 0 1 0 0 1 1}] function
} -result {A&B+!A&C}

test logic-function-six {six inputs: !(A&B&C+D&E&F)} -body {
    set truth {}
    for {set v 0} {$v < 64} {incr v} {
        lappend truth [expr {!((($v >> 3) == 7) || (($v & 7) == 7))}]
    }
    dict get [::gf::logic::analyse {A B C D E F} $truth] function
} -result {!(A&B&C+D&E&F)}

# -----------------------------------------------------------------------------
# Errors of analyse
# -----------------------------------------------------------------------------

test logic-error-constant-0 {constant 0 is an error} -body {
    ::gf::logic::analyse {A B} {0 0 0 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {constant function*}

test logic-error-constant-1 {constant 1 is an error} -body {
    ::gf::logic::analyse {A B} {1 1 1 1}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {constant function*}

test logic-error-short {a truth table one entry short is an error} -body {
    ::gf::logic::analyse {A B} {1 0 0}
} -returnCodes error -errorCode GISTFLOOR -result {truth table has 3 entries, 4 expected for 2 inputs}

test logic-error-long {a truth table one entry long is an error} -body {
    ::gf::logic::analyse {A B} {1 0 0 0 1}
} -returnCodes error -errorCode GISTFLOOR -result {truth table has 5 entries, 4 expected for 2 inputs}

test logic-error-entry-2 {an entry of 2 is an error} -body {
    ::gf::logic::analyse {A B} {1 0 2 0}
} -returnCodes error -errorCode GISTFLOOR -result {truth table entry 2 is not 0 or 1: "2"}

test logic-error-entry-text {an entry that is not a number is an error} -body {
    ::gf::logic::analyse {A B} {1 0 x 0}
} -returnCodes error -errorCode GISTFLOOR -result {truth table entry 2 is not 0 or 1: "x"}

test logic-error-entry-real {an entry of 1.0 is an error} -body {
    ::gf::logic::analyse {A B} {1 0 0 1.0}
} -returnCodes error -errorCode GISTFLOOR -result {truth table entry 3 is not 0 or 1: "1.0"}

test logic-error-duplicate {an input list with duplicates is an error} -body {
    ::gf::logic::analyse {A B A} {1 1 1 1 1 1 1 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {duplicate input pin A*}

test logic-error-unused-last {an input the output does not depend on is an error} -body {
    ::gf::logic::analyse {A B} {1 1 0 0}
} -returnCodes error -errorCode GISTFLOOR -result {output does not depend on input B}

test logic-error-unused-first {an unused first input is an error too} -body {
    ::gf::logic::analyse {A B} {1 0 1 0}
} -returnCodes error -errorCode GISTFLOOR -result {output does not depend on input A}

test logic-error-no-inputs {an empty input list is an error} -body {
    ::gf::logic::analyse {} {1}
} -returnCodes error -errorCode GISTFLOOR -result {no inputs given}

test logic-error-seven-inputs {more than six inputs is an error} -body {
    ::gf::logic::analyse {A B C D E F G} [lrepeat 128 0]
} -returnCodes error -errorCode GISTFLOOR -match glob -result {7 inputs given*}

test logic-error-pin-name {a pin name that cannot appear in a function is an error} -body {
    ::gf::logic::analyse {A B+C} {1 0 0 0}
} -returnCodes error -errorCode GISTFLOOR -result {invalid pin name "B+C"}

# -----------------------------------------------------------------------------
# evaluate
# -----------------------------------------------------------------------------

test logic-evaluate-and-over-or-1 {A+B&C is A+(B&C): A=1 B=0 C=0} -body {
    ::gf::logic::evaluate {A+B&C} {A 1 B 0 C 0}
} -result 1

test logic-evaluate-and-over-or-2 {A+B&C is A+(B&C): A=0 B=1 C=0} -body {
    ::gf::logic::evaluate {A+B&C} {A 0 B 1 C 0}
} -result 0

test logic-evaluate-and-over-or-3 {A+B&C with A=0 B=1 C=1} -body {
    ::gf::logic::evaluate {A+B&C} {A 0 B 1 C 1}
} -result 1

test logic-evaluate-and-over-or-4 {A&B+C is (A&B)+C: A=0 B=1 C=1} -body {
    ::gf::logic::evaluate {A&B+C} {A 0 B 1 C 1}
} -result 1

test logic-evaluate-and-over-or-5 {A&B+C is (A&B)+C: A=1 B=0 C=0} -body {
    ::gf::logic::evaluate {A&B+C} {A 1 B 0 C 0}
} -result 0

test logic-evaluate-xor-over-or-1 {A+B^C is A+(B^C): all ones} -body {
    ::gf::logic::evaluate {A+B^C} {A 1 B 1 C 1}
} -result 1

test logic-evaluate-xor-over-or-2 {A^B+C is (A^B)+C: all ones} -body {
    ::gf::logic::evaluate {A^B+C} {A 1 B 1 C 1}
} -result 1

test logic-evaluate-and-over-xor-1 {A^B&C is A^(B&C): A=1 B=1 C=0} -body {
    ::gf::logic::evaluate {A^B&C} {A 1 B 1 C 0}
} -result 1

test logic-evaluate-and-over-xor-2 {A&B^C is (A&B)^C: A=0 B=1 C=1} -body {
    ::gf::logic::evaluate {A&B^C} {A 0 B 1 C 1}
} -result 1

test logic-evaluate-not-over-and-1 {!A&B is (!A)&B: A=0 B=0} -body {
    ::gf::logic::evaluate {!A&B} {A 0 B 0}
} -result 0

test logic-evaluate-not-over-and-2 {B&!A with A=0 B=1} -body {
    ::gf::logic::evaluate {B&!A} {A 0 B 1}
} -result 1

test logic-evaluate-postfix-1 {A&B' is A&(!B): A=0 B=0} -body {
    ::gf::logic::evaluate {A&B'} {A 0 B 0}
} -result 0

test logic-evaluate-postfix-2 {(A&B)' with A=1 B=1} -body {
    ::gf::logic::evaluate {(A&B)'} {A 1 B 1}
} -result 0

test logic-evaluate-parentheses {(A+B)&C with A=1 B=0 C=0} -body {
    ::gf::logic::evaluate {(A+B)&C} {A 1 B 0 C 0}
} -result 0

test logic-evaluate-space-and {space is AND and binds tighter than +} -body {
    list [::gf::logic::evaluate {A B+C} {A 1 B 0 C 0}] \
         [::gf::logic::evaluate {A+B C} {A 1 B 0 C 0}] \
         [::gf::logic::evaluate {A !B} {A 1 B 0}]
} -result {0 1 1}

test logic-evaluate-star-bar {* is AND and | is OR} -body {
    list [::gf::logic::evaluate {A*B|C} {A 1 B 0 C 0}] \
         [::gf::logic::evaluate {A|B*C} {A 1 B 0 C 0}]
} -result {0 1}

test logic-evaluate-constants {constants 0 and 1} -body {
    list [::gf::logic::evaluate {A&1} {A 1}] [::gf::logic::evaluate {A+0} {A 0}] \
         [::gf::logic::evaluate {!0} {}] [::gf::logic::evaluate {1^1} {}]
} -result {1 0 1 0}

test logic-evaluate-double-not {!!A and A''} -body {
    list [::gf::logic::evaluate {!!A} {A 1}] [::gf::logic::evaluate {A''} {A 0}]
} -result {1 0}

test logic-evaluate-error-unknown {an unknown pin is an error} -body {
    ::gf::logic::evaluate {A&D} {A 1 B 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {unknown pin D*}

test logic-evaluate-error-open {an unclosed parenthesis is an error} -body {
    ::gf::logic::evaluate {!(A+B} {A 1 B 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {unbalanced parentheses*}

test logic-evaluate-error-close {a stray closing parenthesis is an error} -body {
    ::gf::logic::evaluate {A+B)} {A 1 B 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {unbalanced parentheses*}

test logic-evaluate-error-close-open {)( is unbalanced although the counts agree} -body {
    ::gf::logic::evaluate {A)+(B} {A 1 B 0}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {unbalanced parentheses*}

test logic-evaluate-error-empty {an empty expression is an error} -body {
    ::gf::logic::evaluate {} {A 1}
} -returnCodes error -errorCode GISTFLOOR -result {empty function expression}

test logic-evaluate-error-blank {a blank expression is an error} -body {
    ::gf::logic::evaluate {   } {A 1}
} -returnCodes error -errorCode GISTFLOOR -result {empty function expression}

test logic-evaluate-error-empty-parentheses {() is an error} -body {
    ::gf::logic::evaluate {A&()} {A 1}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {empty expression in parentheses*}

test logic-evaluate-error-trailing {a trailing operator is an error} -body {
    ::gf::logic::evaluate {A+} {A 1}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {missing operand*}

test logic-evaluate-error-character {an unknown character is an error} -body {
    ::gf::logic::evaluate {A%B} {A 1 B 1}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {invalid character "%"*}

test logic-evaluate-error-value {a pin value that is not 0 or 1 is an error} -body {
    ::gf::logic::evaluate {A} {A 2}
} -returnCodes error -errorCode GISTFLOOR -result {value of pin A is not 0 or 1: 2}

# -----------------------------------------------------------------------------
# when
# -----------------------------------------------------------------------------

test logic-when-1 {when of a two-pin side vector} -body {
    ::gf::logic::when {A2 1 B1 0}
} -result {A2&!B1}

test logic-when-2 {when keeps the order of the side vector} -body {
    ::gf::logic::when {A1 0 A2 0}
} -result {!A1&!A2}

test logic-when-3 {when of a single pin} -body {
    ::gf::logic::when {B 1}
} -result {B}

test logic-when-evaluate {when of each arc state is true under its own side vector} -body {
    set bad {}
    dict for {cell case} $truth_tables {
        foreach arc [dict get $case arcs] {
            set side [dict get $arc side]
            if {[dict size $side] == 0} continue
            if {[::gf::logic::evaluate [::gf::logic::when $side] $side] != 1} {
                lappend bad $cell $arc
            }
        }
    }
    set bad
} -result {}

test logic-when-error-empty {an empty side vector is an error} -body {
    ::gf::logic::when {}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {empty side vector*}

test logic-when-error-value {a side value that is not 0 or 1 is an error} -body {
    ::gf::logic::when {A 1 B x}
} -returnCodes error -errorCode GISTFLOOR -result {side value of pin B is not 0 or 1: x}

test logic-when-error-odd {a side vector that is not a dictionary is an error} -body {
    ::gf::logic::when {A 1 B}
} -returnCodes error -errorCode GISTFLOOR -match glob -result {side vector is not a dictionary*}

rename logicTestRow {}
rename logicTestArcs {}
cleanupTests
