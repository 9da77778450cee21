# =============================================================================
# load.tcl
# Loads the gist-floor library into the running interpreter
# =============================================================================

package require Tcl 8.6

namespace eval ::gf {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach ::gf::part {
    core/error.tcl
    core/text.tcl
    core/data.tcl
    core/config.tcl
    core/pending.tcl
    core/usage.tcl
    core/stats.tcl
    core/linear.tcl
    spice/template.tcl
    spice/measure.tcl
    spice/cache.tcl
    spice/runner.tcl
    kit/kit.tcl
    extract/logic.tcl
    extract/function.tcl
    extract/stages.tcl
    extract/fit.tcl
    extract/curve.tcl
    extract/extract.tcl
    variation/sigma.tcl
    variation/draw.tcl
    vddmin/normal.tcl
    vddmin/predict.tcl
    vddmin/chains.tcl
    vddmin/model.tcl
    vddmin/check.tcl
    vddmin/answer.tcl
    nt/supply.tcl
    nt/grid.tcl
    nt/devices.tcl
    nt/emodel.tcl
    nt/nodes.tcl
    nt/tables.tcl
    nt/pool.tcl
    nt/stage.tcl
    nt/command.tcl
    timing/table.tcl
    timing/anchor.tcl
    liberty/writer.tcl
    liberty/reader.tcl
    design/design.tcl
    report/results.tcl
    report/near_threshold.tcl
    report/extraction.tcl
    report/vddmin.tcl
    report/chains.tcl
} {
    source [file join $::gf::root lib $::gf::part]
}
unset ::gf::part
