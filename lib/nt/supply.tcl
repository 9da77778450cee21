# =============================================================================
# supply.tcl
# Near-threshold supply by the rule of the operating point
# =============================================================================

namespace eval ::gf::nt {}

# The near-threshold supply: the lowest multiple of the step at least the
# factor times the largest V_DDmin at the design point over every cell and
# arc state, each taken as the largest of its closed form and exact value in
# both readings of the margins (from the predictions) and its stage answer
# (from the model file), all in the network reading of the spread. Every
# figure must have a value. Returns the supply, the largest figure with its
# state and method, and every state's figures.
proc ::gf::nt::supply {prediction model settings highest} {
    foreach margins {fit curve} {
        if {![dict exists $prediction predictions $margins network design]} {
            ::gf::fail "the predictions hold no design point in the $margins reading and the network reading"
        }
    }
    if {![dict exists $model design_network]} {
        ::gf::fail "the model file holds no design point in the network reading"
    }
    set states [dict create]
    set largest ""
    set where {}
    dict for {cell result} [dict get $prediction predictions fit network design] {
        if {![dict exists $model design_network $cell states]} {
            ::gf::fail "the model file has no design-point answer of $cell in the network reading"
        }
        dict for {key state} [dict get $result states] {
            if {![dict exists $model design_network $cell states $key]} {
                ::gf::fail "the model file has no design-point answer of $key in the network reading"
            }
            if {![dict exists $prediction predictions curve network design $cell states $key]} {
                ::gf::fail "the predictions hold no curve reading of $key at the design point"
            }
            set curve [dict get $prediction predictions curve network design $cell states $key]
            set figures [dict create closed [dict get $state closed] exact [dict get $state exact] \
                curve_closed [dict get $curve closed] curve_exact [dict get $curve exact] \
                model [dict get $model design_network $cell states $key]]
            dict for {method answer} $figures {
                if {[dict get $answer status] ne "ok" || [dict get $answer value] eq ""} {
                    ::gf::fail "the near-threshold rule needs the $method V_DDmin of $key at the design point, which is [dict get $answer status]"
                }
                set value [dict get $answer value]
                dict set states $key $method $value
                if {$largest eq "" || $value > $largest} {
                    set largest $value
                    set where [list $key $method]
                }
            }
        }
    }
    if {$largest eq ""} {
        ::gf::fail "the near-threshold rule has no prediction"
    }
    set supply [::gf::predict::rule_supply $largest [dict get $settings vnt_factor] [dict get $settings vnt_step] $highest]
    return [dict create supply $supply largest $largest state [lindex $where 0] method [lindex $where 1] states $states]
}

# The words for a figure of the rule.
proc ::gf::nt::rule_label {method} {
    set labels {
        closed       "fit reading's closed form"
        exact        "fit reading's exact value"
        curve_closed "curve reading's closed form"
        curve_exact  "curve reading's exact value"
        model        "stage answer"
    }
    if {![dict exists $labels $method]} {
        ::gf::fail "unknown figure '$method' of the near-threshold rule"
    }
    return [dict get $labels $method]
}
