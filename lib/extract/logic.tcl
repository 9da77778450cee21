# =============================================================================
# logic.tcl
# Liberty function, unateness and arc states from a truth table
# =============================================================================

namespace eval ::gf::logic {
    namespace export analyse evaluate when
}

# -----------------------------------------------------------------------------
# Public interface
# -----------------------------------------------------------------------------

# Analyse a truth table.
#   inputs  input pin names in netlist order
#   truth   2^n output bits; entry v is the output for the vector in which
#           input i has the value of bit (n-1-i) of v (first input = MSB)
# Returns a dict with keys function, unate and arcs.
proc ::gf::logic::analyse {inputs truth} {
    CheckTable $inputs $truth
    set n [llength $inputs]

    # Unateness and arc states, one pass over every input and side vector.
    set unate [dict create]
    set arcs {}
    for {set i 0} {$i < $n} {incr i} {
        set pin [lindex $inputs $i]
        set others [lreplace $inputs $i $i]
        set rises 0
        set falls 0
        for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
            set low [Insert $s $i $n 0]
            set high [Insert $s $i $n 1]
            set before [lindex $truth $low]
            set after [lindex $truth $high]
            if {$before == $after} continue
            set side [dict create]
            for {set k 0} {$k < $n - 1} {incr k} {
                dict set side [lindex $others $k] [expr {($s >> ($n - 2 - $k)) & 1}]
            }
            if {$after == 0} {
                set sense negative_unate
                incr falls
            } else {
                set sense positive_unate
                incr rises
            }
            lappend arcs [dict create pin $pin side $side sense $sense]
        }
        if {$rises == 0 && $falls == 0} {
            ::gf::fail "output does not depend on input $pin"
        } elseif {$falls == 0} {
            dict set unate $pin positive_unate
        } elseif {$rises == 0} {
            dict set unate $pin negative_unate
        } else {
            dict set unate $pin non_unate
        }
    }

    set function [FunctionString $inputs $truth]

    # Self-check: the string must reproduce every row of the table.
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set values [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set values [lindex $inputs $i] [expr {($v >> ($n - 1 - $i)) & 1}]
        }
        if {[evaluate $function $values] != [lindex $truth $v]} {
            ::gf::fail "internal error: function $function disagrees with row $v of the truth table"
        }
    }

    return [dict create function $function unate $unate arcs $arcs]
}

# Evaluate a Liberty function string for a dict pin -> 0/1.
# Operators: ! and postfix ' (NOT), & * and space (AND), ^ (XOR), + and | (OR),
# parentheses and the constants 0 and 1. Precedence NOT > AND > XOR > OR.
proc ::gf::logic::evaluate {function values} {
    if {[catch {dict size $values}]} {
        ::gf::fail "pin values are not a dictionary: $values"
    }
    dict for {pin value} $values {
        if {$value ne "0" && $value ne "1"} {
            ::gf::fail "value of pin $pin is not 0 or 1: $value"
        }
    }
    set tokens [Tokenise $function]
    if {[llength $tokens] == 0} {
        ::gf::fail "empty function expression"
    }
    set depth 0
    foreach token $tokens {
        if {$token eq "("} {
            incr depth
        } elseif {$token eq ")"} {
            incr depth -1
            if {$depth < 0} break
        }
    }
    if {$depth != 0} {
        ::gf::fail "unbalanced parentheses in function \"$function\""
    }
    set position 0
    set result [ParseOr $function $tokens position $values]
    if {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        ::gf::fail "unexpected \"$token\" in function \"$function\""
    }
    return $result
}

# The Liberty when string of a side vector dict pin -> 0/1, e.g.
# {A2 1 B1 0} -> A2&!B1.
proc ::gf::logic::when {side} {
    if {[catch {dict size $side} size]} {
        ::gf::fail "side vector is not a dictionary: $side"
    }
    if {$size == 0} {
        ::gf::fail "empty side vector has no when condition"
    }
    set literals {}
    dict for {pin value} $side {
        CheckName $pin
        if {$value eq "1"} {
            lappend literals $pin
        } elseif {$value eq "0"} {
            lappend literals !$pin
        } else {
            ::gf::fail "side value of pin $pin is not 0 or 1: $value"
        }
    }
    return [join $literals &]
}

# -----------------------------------------------------------------------------
# Truth table checks and helpers
# -----------------------------------------------------------------------------

proc ::gf::logic::CheckName {pin} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
        ::gf::fail "invalid pin name \"$pin\""
    }
}

proc ::gf::logic::CheckTable {inputs truth} {
    if {[catch {llength $inputs} n] || [catch {llength $truth} rows]} {
        ::gf::fail "inputs and truth table must be lists"
    }
    if {$n == 0} {
        ::gf::fail "no inputs given"
    }
    if {$n > 6} {
        ::gf::fail "$n inputs given, at most 6 are supported"
    }
    set seen [dict create]
    foreach pin $inputs {
        CheckName $pin
        if {[dict exists $seen $pin]} {
            ::gf::fail "duplicate input pin $pin in {$inputs}"
        }
        dict set seen $pin 1
    }
    if {$rows != (1 << $n)} {
        ::gf::fail "truth table has $rows entries, [expr {1 << $n}] expected for $n inputs"
    }
    set ones 0
    set v 0
    foreach bit $truth {
        if {$bit eq "1"} {
            incr ones
        } elseif {$bit ne "0"} {
            ::gf::fail "truth table entry $v is not 0 or 1: \"$bit\""
        }
        incr v
    }
    if {$ones == 0 || $ones == $rows} {
        ::gf::fail "constant function (all entries [lindex $truth 0])"
    }
}

# Full vector from side vector s (n-1 bits, first side input MSB) with input i
# set to bit.
proc ::gf::logic::Insert {s i n bit} {
    set shift [expr {$n - 1 - $i}]
    set upper [expr {($s >> $shift) << ($shift + 1)}]
    set lower [expr {$s & ((1 << $shift) - 1)}]
    return [expr {$upper | ($bit << $shift) | $lower}]
}

proc ::gf::logic::PopCount {x} {
    set count 0
    while {$x} {
        incr count [expr {$x & 1}]
        set x [expr {$x >> 1}]
    }
    return $count
}

# -----------------------------------------------------------------------------
# Function string
# -----------------------------------------------------------------------------

proc ::gf::logic::FunctionString {inputs truth} {
    set n [llength $inputs]
    set rows [expr {1 << $n}]

    # Parity of all inputs, or its complement (two or more inputs).
    if {$n >= 2} {
        set even 1
        set odd 1
        for {set v 0} {$v < $rows} {incr v} {
            set parity [expr {[PopCount $v] & 1}]
            if {[lindex $truth $v] != $parity} { set even 0 }
            if {[lindex $truth $v] == $parity} { set odd 0 }
        }
        set xor "([join $inputs ^])"
        if {$even} { return $xor }
        if {$odd} { return "!$xor" }
    }

    set onset {}
    set offset {}
    for {set v 0} {$v < $rows} {incr v} {
        if {[lindex $truth $v]} {
            lappend onset $v
        } else {
            lappend offset $v
        }
    }

    lassign [MinimalSop $inputs $onset] onString onLiterals
    lassign [MinimalSop $inputs $offset] offSop offLiterals
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $offSop]} {
        set offString "!$offSop"
    } else {
        set offString "!($offSop)"
    }

    if {$offLiterals < $onLiterals} {
        return $offString
    } elseif {$onLiterals < $offLiterals} {
        return $onString
    }
    if {[Bangs $offString] < [Bangs $onString]} {
        return $offString
    }
    return $onString
}

proc ::gf::logic::Bangs {text} {
    return [regexp -all {!} $text]
}

# Prime implicants of a set of minterms by Quine-McCluskey. An implicant is a
# pair {value dc}: dc holds the bits that are free, value the fixed bits (zero
# where dc is set).
proc ::gf::logic::PrimeImplicants {n minterms} {
    set current [dict create]
    foreach m $minterms {
        dict set current [list $m 0] 1
    }
    set primes {}
    while {[dict size $current] > 0} {
        set next [dict create]
        set merged [dict create]
        set terms [dict keys $current]
        # Group by dc mask; two terms merge when they share dc and differ in one
        # fixed bit.
        set groups [dict create]
        foreach term $terms {
            dict lappend groups [lindex $term 1] $term
        }
        dict for {dc group} $groups {
            set count [llength $group]
            for {set a 0} {$a < $count} {incr a} {
                set ta [lindex $group $a]
                set va [lindex $ta 0]
                for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                    set tb [lindex $group $b]
                    set diff [expr {$va ^ [lindex $tb 0]}]
                    if {$diff != 0 && ($diff & ($diff - 1)) == 0} {
                        dict set next [list [expr {$va & ~$diff}] [expr {$dc | $diff}]] 1
                        dict set merged $ta 1
                        dict set merged $tb 1
                    }
                }
            }
        }
        foreach term $terms {
            if {![dict exists $merged $term]} {
                lappend primes $term
            }
        }
        set current $next
    }
    return $primes
}

# Minimal sum of products of a non-empty, non-full set of minterms. Returns
# {string literals}. Covers are ranked by literal count, then by the number of
# complemented literals, then by product count, then by the string itself, so
# the choice is deterministic.
proc ::gf::logic::MinimalSop {inputs minterms} {
    set n [llength $inputs]
    set full [expr {(1 << $n) - 1}]
    set primes [PrimeImplicants $n $minterms]

    # Coverage of each prime as a bit mask over minterm positions.
    set position [dict create]
    set k 0
    foreach m $minterms {
        dict set position $m $k
        incr k
    }
    set target [expr {(1 << [llength $minterms]) - 1}]
    set covers {}
    set costs {}
    foreach prime $primes {
        lassign $prime value dc
        set mask 0
        foreach m $minterms {
            if {($m & ($full & ~$dc)) == $value} {
                set mask [expr {$mask | (1 << [dict get $position $m])}]
            }
        }
        lappend covers $mask
        lappend costs [expr {$n - [PopCount $dc]}]
    }

    # Essential primes.
    set chosen {}
    set covered 0
    for {set bit 0} {$bit < [llength $minterms]} {incr bit} {
        set only {}
        set count 0
        set p 0
        foreach mask $covers {
            if {($mask >> $bit) & 1} {
                incr count
                set only $p
            }
            incr p
        }
        if {$count == 1 && $only ni $chosen} {
            lappend chosen $only
            set covered [expr {$covered | [lindex $covers $only]}]
        }
    }
    set cost 0
    foreach p $chosen {
        incr cost [lindex $costs $p]
    }

    set best {}
    Search $inputs $primes $covers $costs \
        [expr {$target & ~$covered}] $chosen $cost 0 best
    return [list [lindex $best 3] [lindex $best 0]]
}

# Branch and bound over the primes covering the uncovered minterm with the
# fewest candidates. Primes tried in earlier branches are forbidden in later
# ones, so every set of primes is visited at most once. Ties in literal count
# are explored so that the full ranking of MinimalSop applies.
proc ::gf::logic::Search {inputs primes covers costs uncovered chosen cost forbidden bestVar} {
    upvar 1 $bestVar best
    if {$uncovered == 0} {
        set key [CoverKey $inputs $primes $chosen]
        if {$best eq "" || [KeyLess $key $best]} {
            set best $key
        }
        return
    }
    if {$best ne "" && $cost + 1 > [lindex $best 0]} {
        return
    }
    # Uncovered minterm with the fewest allowed primes.
    set bestBit -1
    set bestCandidates {}
    set bit 0
    set rest $uncovered
    while {$rest} {
        if {$rest & 1} {
            set candidates {}
            set p 0
            foreach mask $covers {
                if {(($mask >> $bit) & 1) && !(($forbidden >> $p) & 1)} {
                    lappend candidates $p
                }
                incr p
            }
            if {[llength $candidates] == 0} {
                return
            }
            if {$bestBit < 0 || [llength $candidates] < [llength $bestCandidates]} {
                set bestBit $bit
                set bestCandidates $candidates
            }
        }
        set rest [expr {$rest >> 1}]
        incr bit
    }
    foreach p $bestCandidates {
        set newCost [expr {$cost + [lindex $costs $p]}]
        if {$best eq "" || $newCost <= [lindex $best 0]} {
            Search $inputs $primes $covers $costs \
                [expr {$uncovered & ~[lindex $covers $p]}] \
                [concat $chosen [list $p]] $newCost $forbidden best
        }
        set forbidden [expr {$forbidden | (1 << $p)}]
    }
}

# Ranking key of a cover: {literals bangs products string}.
proc ::gf::logic::CoverKey {inputs primes chosen} {
    set n [llength $inputs]
    set products {}
    foreach p $chosen {
        lassign [lindex $primes $p] value dc
        set literals {}
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {$n - 1 - $i}]
            if {($dc >> $bit) & 1} continue
            lappend literals [list $i [expr {(($value >> $bit) & 1) ? 0 : 1}]]
        }
        lappend products $literals
    }
    set products [lsort -command ::gf::logic::CompareProducts $products]
    set literalCount 0
    set bangs 0
    set texts {}
    foreach product $products {
        set text {}
        foreach literal $product {
            lassign $literal i negated
            incr literalCount
            incr bangs $negated
            lappend text [expr {$negated ? "!" : ""}][lindex $inputs $i]
        }
        lappend texts [join $text &]
    }
    return [list $literalCount $bangs [llength $products] [join $texts +]]
}

proc ::gf::logic::KeyLess {a b} {
    foreach index {0 1 2} {
        if {[lindex $a $index] < [lindex $b $index]} { return 1 }
        if {[lindex $a $index] > [lindex $b $index]} { return 0 }
    }
    return [expr {[string compare [lindex $a 3] [lindex $b 3]] < 0}]
}

# Products ordered by their literals in turn: input order first, a plain
# literal before its complement, a shorter product before a longer one with the
# same leading literals.
proc ::gf::logic::CompareProducts {a b} {
    foreach la $a lb $b {
        if {$la eq ""} { return -1 }
        if {$lb eq ""} { return 1 }
        lassign $la ia na
        lassign $lb ib nb
        if {$ia != $ib} { return [expr {$ia < $ib ? -1 : 1}] }
        if {$na != $nb} { return [expr {$na < $nb ? -1 : 1}] }
    }
    return 0
}

# -----------------------------------------------------------------------------
# Function string parser
# -----------------------------------------------------------------------------

proc ::gf::logic::Tokenise {function} {
    set tokens {}
    set length [string length $function]
    set i 0
    while {$i < $length} {
        set c [string index $function $i]
        if {[string is space $c]} {
            incr i
            continue
        }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_]*} $function name]} {
            lappend tokens $name
            incr i [string length $name]
            continue
        }
        if {$c in {0 1 ! ' & * + | ^ ( )}} {
            # A constant must stand alone, not lead a longer number.
            if {$c in {0 1} && [regexp {[0-9A-Za-z_]} [string index $function [expr {$i + 1}]]]} {
                ::gf::fail "invalid token at position $i in function \"$function\""
            }
            lappend tokens $c
            incr i
            continue
        }
        ::gf::fail "invalid character \"$c\" at position $i in function \"$function\""
    }
    return $tokens
}

proc ::gf::logic::ParseOr {function tokens positionVar values} {
    upvar 1 $positionVar position
    set result [ParseXor $function $tokens position $values]
    while {[lindex $tokens $position] in {+ |}} {
        incr position
        set right [ParseXor $function $tokens position $values]
        set result [expr {$result | $right}]
    }
    return $result
}

proc ::gf::logic::ParseXor {function tokens positionVar values} {
    upvar 1 $positionVar position
    set result [ParseAnd $function $tokens position $values]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set right [ParseAnd $function $tokens position $values]
        set result [expr {$result ^ $right}]
    }
    return $result
}

proc ::gf::logic::ParseAnd {function tokens positionVar values} {
    upvar 1 $positionVar position
    set result [ParseUnary $function $tokens position $values]
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {!($token eq "(" || $token eq "!" || [regexp {^[A-Za-z_0-9]} $token])} {
            break
        }
        # Otherwise juxtaposition (space) is AND.
        set right [ParseUnary $function $tokens position $values]
        set result [expr {$result & $right}]
    }
    return $result
}

proc ::gf::logic::ParseUnary {function tokens positionVar values} {
    upvar 1 $positionVar position
    if {[lindex $tokens $position] eq "!"} {
        incr position
        return [expr {1 - [ParseUnary $function $tokens position $values]}]
    }
    set result [ParsePrimary $function $tokens position $values]
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set result [expr {1 - $result}]
    }
    return $result
}

proc ::gf::logic::ParsePrimary {function tokens positionVar values} {
    upvar 1 $positionVar position
    if {$position >= [llength $tokens]} {
        ::gf::fail "missing operand at end of function \"$function\""
    }
    set token [lindex $tokens $position]
    incr position
    if {$token eq "("} {
        if {[lindex $tokens $position] eq ")"} {
            ::gf::fail "empty expression in parentheses in function \"$function\""
        }
        set result [ParseOr $function $tokens position $values]
        if {[lindex $tokens $position] ne ")"} {
            ::gf::fail "unexpected \"[lindex $tokens $position]\" in function \"$function\""
        }
        incr position
        return $result
    }
    if {$token in {0 1}} {
        return $token
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $values $token]} {
            ::gf::fail "unknown pin $token in function \"$function\""
        }
        return [dict get $values $token]
    }
    ::gf::fail "missing operand before \"$token\" in function \"$function\""
}
