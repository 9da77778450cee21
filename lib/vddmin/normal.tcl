# =============================================================================
# normal.tcl
# Normal distribution to 1e-15 relative, and the Williams approximation
# =============================================================================

namespace eval ::gf::normal {
    # Fixed-point bits of the series. Its terms reach exp(x^2/2) at the cut,
    # about 2^52, and the result must keep 2^-56 to 53 bits of its own.
    variable bits 320

    # Beyond this |x| the continued fraction of the tail is used.
    variable cut 8.5

    variable inverse_sqrt_two_pi {}
}

# ---- constants ---------------------------------------------------------------

# arctan(1/k) in fixed point, by its alternating series.
proc ::gf::normal::arctan_inverse {k scale} {
    set power [expr {$scale / $k}]
    set sum $power
    set square [expr {$k * $k}]
    set n 1
    while {$power != 0} {
        set power [expr {$power / $square}]
        set term [expr {$power / (2 * $n + 1)}]
        set sum [expr {$n % 2 ? $sum - $term : $sum + $term}]
        incr n
    }
    return $sum
}

# 1/sqrt(2 pi) in fixed point, pi by Machin's formula with guard bits.
proc ::gf::normal::constant {} {
    variable bits
    variable inverse_sqrt_two_pi
    if {$inverse_sqrt_two_pi ne ""} {
        return $inverse_sqrt_two_pi
    }
    set guard 32
    set wide [expr {1 << ($bits + $guard)}]
    set pi [expr {16 * [arctan_inverse 5 $wide] - 4 * [arctan_inverse 239 $wide]}]
    set pi [expr {$pi >> $guard}]
    set scale [expr {1 << $bits}]
    set root [expr {isqrt(2 * $pi * $scale)}]
    set inverse_sqrt_two_pi [expr {$scale * $scale / $root}]
    return $inverse_sqrt_two_pi
}

# ---- conversion --------------------------------------------------------------

# A positive fixed-point number as the nearest double.
proc ::gf::normal::to_double {value} {
    variable bits
    if {$value <= 0} {
        return 0.0
    }
    set length [expr {int(log($value) / log(2.0))}]
    set shift [expr {max(0, $length - 60)}]
    set mantissa [expr {$value >> $shift}]
    return [expr {double($mantissa) * 2.0 ** ($shift - $bits)}]
}

# ---- cumulative distribution -------------------------------------------------

# Phi(x). Inside the cut, Phi(x) = 1/2 + x/sqrt(2 pi) sum (-1)^k (x^2/2)^k /
# (k! (2k + 1)) is summed in fixed point, so that no digit is lost where the
# terms cancel. Beyond it the lower tail is exp(-x^2/2) over sqrt(2 pi) times
# Laplace's continued fraction, with x^2/2 split so that the exponential of
# its large part is taken of an exact argument.
proc ::gf::normal::cdf {x} {
    variable bits
    variable cut
    if {![string is double -strict $x] || $x != $x} {
        ::gf::fail "normal CDF of '$x', which is not a number"
    }
    if {$x <= -$cut} {
        return [lower_tail [expr {-$x}]]
    }
    if {$x >= $cut} {
        return [expr {1.0 - [lower_tail $x]}]
    }
    set scale [expr {1 << $bits}]
    set point [expr {entier($x * 2.0 ** 60) << ($bits - 60)}]
    set half_square [expr {($point * $point) >> ($bits + 1)}]
    set term $scale
    set sum $scale
    set k 1
    while {$term != 0} {
        set term [expr {-($term * $half_square / $scale) / $k}]
        set sum [expr {$sum + $term / (2 * $k + 1)}]
        incr k
    }
    set value [expr {$scale / 2 + (((($point * $sum) >> $bits) * [constant]) >> $bits)}]
    return [to_double $value]
}

# Phi(-x) for x at or beyond the cut, where the fraction's depth of 100 is
# far more than its convergence needs.
proc ::gf::normal::lower_tail {x} {
    set high [expr {floor($x * 1048576.0) / 1048576.0}]
    set low [expr {$x - $high}]
    set gauss [expr {exp(-0.5 * $high * $high) * exp(-0.5 * $low * ($x + $high))}]

    # Laplace's fraction z + (1/2)/(z + (2/2)/(z + (3/2)/(z + ...))), taken
    # from a fixed depth backwards; the forward evaluation lost 1.5e-15.
    set z [expr {$x / sqrt(2.0)}]
    set tail 0.0
    for {set k 100} {$k >= 1} {incr k -1} {
        set tail [expr {($k / 2.0) / ($z + $tail)}]
    }
    return [expr {$gauss / (2.0 * sqrt(acos(-1.0)) * ($z + $tail))}]
}

# ---- Williams approximation, eqs. (30) to (33) -------------------------------

proc ::gf::normal::williams {x} {
    set root [expr {sqrt(1.0 - exp(-2.0 * $x * $x / acos(-1.0)))}]
    return [expr {$x >= 0 ? 0.5 + 0.5 * $root : 0.5 - 0.5 * $root}]
}

proc ::gf::normal::williams_tail {x} {
    set quarter [expr {0.25 * exp(-2.0 * $x * $x / acos(-1.0))}]
    return [expr {$x >= 0 ? 1.0 - $quarter : $quarter}]
}
