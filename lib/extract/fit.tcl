# =============================================================================
# fit.tcl
# Least-squares fit of eq. (1) and look-up over the supply ladder
# =============================================================================

namespace eval ::gf::fit {
    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
    variable kelvin     273.15

    # Sums kept per network, in the order the deck prints them.
    variable sums {count bad s1 s2 sy s11 s12 s22 s1y s2y syy}

    # Sweep values are sums of steps, so the limits of the point filter are
    # widened by this fraction to keep points that sit on them.
    variable guard 1e-9
}

proc ::gf::fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

# ---- point filter ------------------------------------------------------------

proc ::gf::fit::limits {vfit fraction} {
    variable guard
    return [list [expr {$fraction * $vfit * (1.0 - $guard)}] [expr {$vfit * (1.0 + $guard)}]]
}

# ---- sums --------------------------------------------------------------------

# Sums of the linear form of eq. (1) over points {vgs vds current} that pass
# the filter: x1 = V_GS/U_T, x2 = V_DS/U_T, y = ln I - ln(1 - exp(-V_DS/U_T)).
# The deck forms the same sums with the lines of moment_lines.
proc ::gf::fit::moments {points vfit ut fraction} {
    lassign [limits $vfit $fraction] vds_min vgs_max
    set total [dict create count 0 bad 0]
    foreach name {s1 s2 sy s11 s12 s22 s1y s2y syy} {
        dict set total $name 0.0
    }
    foreach point $points {
        if {[llength $point] != 3} {
            ::gf::fail "fit point '$point' is not {vgs vds current}"
        }
        lassign $point vgs vds current
        foreach value $point {
            if {![string is double -strict $value]} {
                ::gf::fail "fit point '$point' holds '$value', which is not a number"
            }
        }
        if {$vds < $vds_min || $vgs > $vgs_max} continue
        dict incr total count
        if {$current <= 0} {
            dict incr total bad
            continue
        }
        set x1 [expr {$vgs / $ut}]
        set x2 [expr {$vds / $ut}]
        set y [expr {log($current) - log(1.0 - exp(-$vds / $ut))}]
        foreach {name value} [list s1 $x1 s2 $x2 sy $y s11 [expr {$x1 * $x1}] \
                s12 [expr {$x1 * $x2}] s22 [expr {$x2 * $x2}] s1y [expr {$x1 * $y}] \
                s2y [expr {$x2 * $y}] syy [expr {$y * $y}]] {
            dict set total $name [expr {[dict get $total $name] + $value}]
        }
    }
    return $total
}

# Control lines of one network that print its sums as fit_NETWORK_NAME. The
# vectors vgs_NETWORK, vds_NETWORK and cur_NETWORK and the scalar ut must
# exist. Points outside the filter enter every sum with weight zero, and
# their current and V_DS are replaced by one before the logarithms are taken.
proc ::gf::fit::moment_lines {network vfit fraction} {
    lassign [limits $vfit $fraction] vds_min vgs_max
    set n $network
    set lines [list \
        "* sums of network $n" \
        "let m_$n = (vds_$n ge $vds_min) and (vgs_$n le $vgs_max)" \
        "let size_$n = length(m_$n)" \
        "let safe_$n = abs(cur_$n) * m_$n + (1 - m_$n) + m_$n * (cur_$n eq 0)" \
        "let drop_$n = vds_$n * m_$n + (1 - m_$n)" \
        "let x1_$n = m_$n * vgs_$n / ut" \
        "let x2_$n = m_$n * vds_$n / ut" \
        "let y_$n = m_$n * (ln(safe_$n) - ln(1 - exp(-drop_$n / ut)))" \
        "let fit_${n}_count = mean(m_$n) * size_$n" \
        "let fit_${n}_bad = mean(m_$n and (cur_$n le 0)) * size_$n"]
    foreach {name expression} {
        s1 x1 s2 x2 sy y s11 {x1 * x1} s12 {x1 * x2} s22 {x2 * x2}
        s1y {x1 * y} s2y {x2 * y} syy {y * y}
    } {
        set vectors [regsub -all {\m(x1|x2|y)\M} $expression "\\1_$n"]
        lappend lines "let fit_${n}_$name = mean($vectors) * size_$n"
    }
    lappend lines "print [join [lmap name {count bad s1 s2 sy s11 s12 s22 s1y s2y syy} {string cat fit_ ${n} _ $name}] { }]"
    return [join $lines \n]
}

# ---- solution ----------------------------------------------------------------

# Solves the normal equations for ln beta, 1/n and eta/n. Returns ln_beta,
# beta, n, eta, points and rms (residual of ln I).
proc ::gf::fit::solve {total label} {
    variable sums
    foreach name $sums {
        if {![dict exists $total $name] || ![string is double -strict [dict get $total $name]]} {
            ::gf::fail "$label: sum $name is missing or not a number"
        }
    }
    set count [dict get $total count]
    if {[dict get $total bad] > 0} {
        ::gf::fail "$label: [expr {int([dict get $total bad])}] of the fit points have a current that is not positive"
    }
    if {$count < 5} {
        ::gf::fail "$label: [expr {int($count)}] fit points, fewer than the 5 that three parameters need"
    }
    dict with total {
        set matrix [list [list $count $s1 $s2] [list $s1 $s11 $s12] [list $s2 $s12 $s22]]
        set right [list $sy $s1y $s2y]
    }
    set theta [linear_solve $matrix $right $label]
    lassign $theta ln_beta inverse_n eta_over_n
    foreach value $theta {
        if {![finite $value]} {
            ::gf::fail "$label: the fit is not finite"
        }
    }
    if {$inverse_n <= 0} {
        ::gf::fail "$label: the fitted slope of ln I over V_GS is not positive"
    }
    set residual [dict get $total syy]
    foreach value $theta term $right {
        set residual [expr {$residual - $value * $term}]
    }
    if {$residual < -1e-9 * abs([dict get $total syy])} {
        ::gf::fail "$label: the sums give a negative residual"
    }
    set n [expr {1.0 / $inverse_n}]
    return [dict create ln_beta $ln_beta beta [expr {exp($ln_beta)}] n $n \
        eta [expr {$eta_over_n * $n}] points [expr {int($count)}] \
        rms [expr {sqrt(max($residual, 0.0) / $count)}]]
}

proc ::gf::fit::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Gaussian elimination with partial pivoting; a pivot below 1e-12 of the
# largest entry is a singular system.
proc ::gf::fit::linear_solve {matrix right label} {
    ::gf::linear::solve $matrix $right 1e-12 "$label: the fit points do not fix all three parameters"
}

# ---- equivalent inverter -----------------------------------------------------

# n by eq. (7), the strength ratio, and a_f, a_g, b and c in the readings of
# eqs. (24), (26) and (27) given in the architecture.
proc ::gf::fit::equivalent {pull_down pull_up ut} {
    set n_n [dict get $pull_down n]
    set n_p [dict get $pull_up n]
    set eta_n [dict get $pull_down eta]
    set eta_p [dict get $pull_up eta]
    set n [expr {2.0 / (1.0 / $n_p + 1.0 / $n_n)}]
    set ln_ratio [expr {[dict get $pull_up ln_beta] - [dict get $pull_down ln_beta]}]
    return [dict create n $n ratio [expr {exp($ln_ratio)}] \
        a_f [expr {2.0 - $n / $n_p + $n * $eta_n / $n_n}] \
        a_g [expr {$n / $n_p * (1.0 + $eta_p)}] \
        b [expr {-$n * $ut * $ln_ratio}] \
        c [expr {$n * $ut * (1.0 - log(2.0 / $n))}]]
}

# Logical thresholds by eqs. (9), (10), (12) and (13).
proc ::gf::fit::thresholds {pull_down pull_up vdd ut} {
    set n_n [dict get $pull_down n]
    set n_p [dict get $pull_up n]
    set n [expr {2.0 / (1.0 / $n_p + 1.0 / $n_n)}]
    set ln_np [expr {[dict get $pull_down ln_beta] - [dict get $pull_up ln_beta]}]
    return [dict create \
        vil [expr {$vdd / 2.0 * $n * (1.0 / $n_p - [dict get $pull_down eta] / $n_n) \
                   - $n / 2.0 * $ut * ($ln_np + log(2.0 / $n))}] \
        voh [expr {$vdd - $n / 2.0 * $ut}] \
        vih [expr {$vdd / 2.0 * $n / $n_p * (1.0 + [dict get $pull_up eta]) \
                   + $n / 2.0 * $ut * (-$ln_np + log(2.0 / $n))}] \
        vol [expr {$n / 2.0 * $ut}]]
}

# ---- ladder look-up ----------------------------------------------------------

# Parameters at a supply between ladder points, each interpolated linearly.
# The ladder is a dict supply -> dict of parameters; a supply outside it is
# an error, never a clamped value.
proc ::gf::fit::lookup {ladder supply {label "parameter look-up"}} {
    if {![string is double -strict $supply]} {
        ::gf::fail "$label: supply '$supply' is not a number"
    }
    set supplies [lsort -real [dict keys $ladder]]
    if {![llength $supplies]} {
        ::gf::fail "$label: no fitted supply"
    }
    set lowest [lindex $supplies 0]
    set highest [lindex $supplies end]
    if {$supply < $lowest - 1e-12 || $supply > $highest + 1e-12} {
        ::gf::fail [format "%s: %.4g V lies outside the fitted supplies %.4g V to %.4g V" \
            $label $supply $lowest $highest]
    }
    set keys [dict keys [dict get $ladder $lowest]]
    for {set index 0} {$index < [llength $supplies]} {incr index} {
        set upper [lindex $supplies $index]
        if {abs($supply - $upper) <= 1e-12} {
            return [dict get $ladder $upper]
        }
        if {$upper > $supply} break
    }
    set lower [lindex $supplies [expr {$index - 1}]]
    set weight [expr {($supply - $lower) / ($upper - $lower)}]
    set result [dict create]
    foreach key $keys {
        foreach end [list $lower $upper] {
            if {![dict exists $ladder $end $key] || ![string is double -strict [dict get $ladder $end $key]]} {
                ::gf::fail "$label: parameter $key at $end V is missing or not a number"
            }
        }
        set low [dict get $ladder $lower $key]
        set high [dict get $ladder $upper $key]
        dict set result $key [expr {$low + $weight * ($high - $low)}]
    }
    return $result
}
