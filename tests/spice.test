# =============================================================================
# spice.test
# Deck writer, runner, measure parser and result cache
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch spice]

# ---- template writer ---------------------------------------------------------

test fill-complete {every field filled} -body {
    ::gf::spice::fill "v1 a 0 @V@\nr1 a 0 @R@" {V 1.2 R 1k}
} -result "v1 a 0 1.2\nr1 a 0 1k"

test fill-unfilled {an unfilled field fails} -body {
    error_of {::gf::spice::fill "v1 a 0 @V@\nr1 a 0 @R@" {V 1.2}}
} -match glob -result {*field @R@ is not filled*}

test fill-extra {a value for no field fails} -body {
    error_of {::gf::spice::fill "v1 a 0 @V@" {V 1.2 R 1k}}
} -match glob -result {*value given for R, which is no field*}

test fill-lowercase-at {ngspice's @device[param] is no field} -body {
    ::gf::spice::fill "let i = @vdd\[i\]\nv1 a 0 @V@" {V 1}
} -result "let i = @vdd\[i\]\nv1 a 0 1"

test fill-template-missing {a missing template fails} -body {
    error_of {::gf::spice::deck nosuchdeck {}}
} -match glob -result {*missing deck template*}

# ---- measure parser ----------------------------------------------------------

set goodLog {
Circuit: test
tpd                 =  7.445836e-11 targ=  1.157792e-09 trig=  1.083333e-09
out_y_3 = 1.200000e+00
Note: Simulation executed from .control section
}

test parse-good {results by name} -body {
    ::gf::spice::parse_measures $goodLog {tpd out_y_3}
} -result {tpd 7.445836e-11 out_y_3 1.2}

test parse-failed {a failed measure fails} -body {
    error_of {::gf::spice::parse_measures "$goodLog\n meas tran tbad trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1 failed!\n" {tpd out_y_3}}
} -match glob -result {*a measure failed*}

test parse-failed-error-line {ngspice's measure error line fails} -body {
    error_of {::gf::spice::parse_measures "$goodLog\nError: measure  tbad  trig(TRIG) : out of interval\n" {tpd out_y_3}}
} -match glob -result {*a measure failed*}

test parse-non-numeric {a value that is not a number fails} -body {
    error_of {::gf::spice::parse_measures "tpd = abc\n" {tpd}}
} -match glob -result {*'abc', which is not a number*}

test parse-suffix {an engineering suffix is not read as a number} -body {
    error_of {::gf::spice::parse_measures "tpd = 74.5p\n" {tpd}}
} -match glob -result {*not a number*}

test parse-duplicate {a duplicate name fails} -body {
    error_of {::gf::spice::parse_measures "tpd = 1e-9\ntpd = 2e-9\n" {tpd}}
} -match glob -result {*printed twice*}

test parse-missing {a missing expected name fails} -body {
    error_of {::gf::spice::parse_measures $goodLog {tpd out_y_3 out_y_4}}
} -match glob -result {*expected result out_y_4 is missing*}

test parse-unexpected {a result the deck should not print fails} -body {
    error_of {::gf::spice::parse_measures $goodLog {tpd}}
} -match glob -result {*out_y_3 is not expected*}

test parse-optional {an optional name may be printed or left out} -body {
    list [::gf::spice::parse_measures $goodLog {tpd} "parse" {out_y_3 out_y_4}] \
         [::gf::spice::parse_measures "tpd = 1e-9\n" {tpd} "parse" {out_y_3}]
} -result {{tpd 7.445836e-11 out_y_3 1.2} {tpd 1e-9}}

test parse-optional-other {a name neither expected nor optional still fails} -body {
    error_of {::gf::spice::parse_measures $goodLog {tpd} "parse" {out_y_4}}
} -match glob -result {*out_y_3 is not expected*}

test scan-allowed-here {a pattern allowed for one run passes its line, and only that line} -body {
    set log "Warning: singular matrix:  check node c1_81\nWarning: Dynamic gmin stepping failed\n"
    list [error_of {::gf::spice::scan_log "Warning: singular matrix:  check node c1_81\n" run {{^Warning: singular matrix: +check node }}}] \
         [error_of {::gf::spice::scan_log $log run {{^Warning: singular matrix: +check node }}}] \
         [error_of {::gf::spice::scan_log "Warning: singular matrix:  check node c1_81\n" run}]
} -result {{no error} {run: ngspice reported 'Warning: Dynamic gmin stepping failed'} {run: ngspice reported 'Warning: singular matrix:  check node c1_81'}}

test parse-garbled {a garbled log with no results fails} -body {
    error_of {::gf::spice::parse_measures "\x01\x02 tpd ==\n%%%\n" {tpd}}
} -match glob -result {*expected result tpd is missing*}

# ---- progress ----------------------------------------------------------------

proc progress_points {total} {
    set points {}
    for {set done 0} {$done <= $total} {incr done} {
        if {[::gf::spice::progress_due $done $total]} {
            lappend points $done
        }
    }
    return $points
}

test progress-23 {a batch of 23 prints at every third run and at the last} -body {
    progress_points 23
} -result {3 6 9 12 15 18 21 23}

test progress-limit {a batch of 9 prints nothing, a batch of 10 prints at every run} -body {
    list [progress_points 9] [progress_points 10]
} -result {{} {1 2 3 4 5 6 7 8 9 10}}

test progress-step {a batch of 20 prints every second run, a batch of 21 every third} -body {
    list [progress_points 20] [progress_points 21]
} -result {{2 4 6 8 10 12 14 16 18 20} {3 6 9 12 15 18 21}}

test progress-garbled {a count past the batch, a negative count and a garbled count fail} -body {
    list [error_of {::gf::spice::progress_due 24 23}] [error_of {::gf::spice::progress_due -1 23}] \
         [error_of {::gf::spice::progress_due 3 2x3}]
} -result {{progress of 24 jobs done exceeds the batch of 23} {progress done '-1' is not a whole number of zero or more} {progress total '2x3' is not a whole number of zero or more}}

test progress-line {a labelled batch prints its stage, counts and seconds} -body {
    with_runner [file join $work progress] {
        ::gf::spice::configure -label chains
        ::gf::spice::progress 21 23 [clock milliseconds] runs
        ::gf::spice::progress 22 23 [clock milliseconds] runs
        ::gf::spice::progress 23 23 [expr {[clock milliseconds] - 412000}] runs
    }
} -output "chains: 21 of 23 runs done, 0 s\nchains: 23 of 23 runs done, 412 s\n"

test progress-unlabelled {a batch without a label prints nothing} -body {
    with_runner [file join $work progress] {
        ::gf::spice::progress 23 23 [clock milliseconds] runs
    }
} -output ""

test progress-garbled-label {a label that is not a plain stage name fails} -body {
    with_runner [file join $work progress] {
        list [error_of {::gf::spice::configure -label "chains now"}] \
             [error_of {::gf::spice::configure -label {nt[exit]}}] [::gf::spice::setting label]
    }
} -result {{progress label 'chains now' is not a plain stage name} {progress label 'nt[exit]' is not a plain stage name} {}}

# ---- runner ------------------------------------------------------------------

set inverterDeck {* runner test deck
.options num_threads=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
vin A 0 @VIN@
xdut Y A VDD VSS sg13g2_inv_1
.control
op
let out_y = v(Y)
print out_y
.endc
.end
}

proc inverter_job {name vin} {
    dict create name $name deck [::gf::spice::fill $::inverterDeck [list VIN $vin]] expect {out_y}
}

test run-good {a clean run returns its result and names the folder it leaves} -body {
    with_runner [file join $work good] {
        set result [lindex [::gf::spice::run [list [inverter_job low 0]]] 0]
        set folders [glob -directory [file join $work good runs] low-*]
        list [expr {[dict get $result measures out_y] > 1.19}] \
             [file exists [file join [lindex $folders 0] .spiceinit]] \
             [file exists [file join [lindex $folders 0] deck.sp]] \
             [expr {[dict get $result folder] eq [lindex $folders 0]}] \
             [lsort [dict keys $result]]
    }
} -result {1 1 1 1 {cpu_seconds folder key measures}}

test run-error-line {an ngspice error line fails and names the folder} -body {
    with_runner [file join $work error] {
        set job [dict create name broken deck [string map {sg13g2_inv_1 sg13g2_nosuchcell} \
            [::gf::spice::fill $inverterDeck {VIN 0}]] expect {out_y}]
        error_of {::gf::spice::run [list $job]}
    }
} -match regexp -result {ngspice run in \S+/runs/broken-[0-9a-f]+( exited with status|: ngspice reported)}

test run-failed-measure {a failed measure in a run fails and names the folder} -body {
    with_runner [file join $work measure] {
        set deck [string map {"print out_y" "tran 1p 10p\nmeas tran tbad when v(Y)=5"} \
            [::gf::spice::fill $inverterDeck {VIN 0}]]
        error_of {::gf::spice::run [list [dict create name measure deck $deck expect {tbad}]]}
    }
} -match regexp -result {ngspice run in \S+/runs/measure-[0-9a-f]+}

# A stand-in ngspice on PATH gives the exit status and log of a broken run.
proc with_fake_ngspice {folder body script} {
    file mkdir $folder
    set fake [file join $folder ngspice]
    ::gf::write_text $fake "#!/bin/sh\nif \[ \"\$1\" = \"-v\" \]; then echo '** ngspice-45 : fake'; exit 0; fi\n$body\n"
    file attributes $fake -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set version $::gf::spice::version_line
    set ::gf::spice::version_line ""
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        set ::gf::spice::version_line $version
    }
}

# The runner reads each run's CPU time around its close; a run that computes
# for a while and one that sleeps are told apart.
set spinBody {if grep -q spin deck.sp; then awk 'BEGIN { for (i = 0; i < 20000000; i++) s += i }'; else sleep 0.3; fi
echo 'out_y = 1.2'}

test run-cpu-seconds {the CPU seconds of a run are its own} -body {
    with_fake_ngspice [file join $work fake-cpu] $spinBody {
        with_runner [file join $work cpu] {
            ::gf::spice::configure -use_cache 0
            set spin  [dict create name spin deck "* spin\n.options num_threads=1\n" expect {out_y}]
            set sleep [dict create name sleep deck "* sleep\n.options num_threads=1\n" expect {out_y}]
            lassign [::gf::spice::run [list $spin $sleep] -jobs 2] first second
            list [expr {[dict get $first cpu_seconds] > 0.2}] [expr {[dict get $second cpu_seconds] < 0.1}] \
                [expr {abs([dict get $::gf::spice::last_counts cpu_seconds] \
                    - [dict get $first cpu_seconds] - [dict get $second cpu_seconds]) < 1e-9}]
        }
    }
} -result {1 1 1}

test run-exit-status {a non-zero ngspice exit fails and names the folder} -body {
    with_fake_ngspice [file join $work fake1] "echo 'out_y = 1.2'\nexit 3" {
        with_runner [file join $work exit] {
            error_of {::gf::spice::run [list [inverter_job status 0]]}
        }
    }
} -match regexp -result {ngspice run in \S+/runs/status-[0-9a-f]+ exited with status 3}

test run-error-exit-zero {an error line fails a run that exits with status 0} -body {
    with_fake_ngspice [file join $work fake3] "echo 'out_y = 1.2'\necho 'Error: no such model'\nexit 0" {
        with_runner [file join $work errzero] {
            error_of {::gf::spice::run [list [inverter_job errzero 0]]}
        }
    }
} -match regexp -result {ngspice run in \S+/runs/errzero-[0-9a-f]+: ngspice reported 'Error: no such model'}

test run-warning {a warning line fails a run} -body {
    with_fake_ngspice [file join $work fake4] "echo 'out_y = 1.2'\necho 'Warning: singular matrix'" {
        with_runner [file join $work warning] {
            error_of {::gf::spice::run [list [inverter_job warning 0]]}
        }
    }
} -match glob -result {*ngspice reported 'Warning: singular matrix'}

test run-garbled-log {a garbled log fails and names the folder} -body {
    with_fake_ngspice [file join $work fake2] "printf 'out_y = \\001\\002garbage\\n'" {
        with_runner [file join $work garbled] {
            error_of {::gf::spice::run [list [inverter_job garbled 0]]}
        }
    }
} -match regexp -result {ngspice run in \S+/runs/garbled-[0-9a-f]+: result out_y has the value}

foreach {label body pattern} {
    duplicate   "echo 'out_y = 1.2'\necho 'out_y = 1.3'"   {result out_y is printed twice}
    missing     "echo 'Circuit: test'"                     {expected result out_y is missing}
    nonnumeric  "echo 'out_y = high'"                      {result out_y has the value 'high'}
} {
    test run-$label "a $label result fails and names the folder" -body {
        with_fake_ngspice [file join $work fake-$label] $body {
            with_runner [file join $work $label] {
                error_of {::gf::spice::run [list [inverter_job $label 0]]}
            }
        }
    } -match regexp -result "ngspice run in \\S+/runs/$label-\[0-9a-f\]+: $pattern"
}

test run-no-ngspice {a missing ngspice fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $work empty]
    try {
        with_runner [file join $work none] {
            error_of {::gf::spice::run [list [inverter_job none 0]]}
        }
    } finally {
        set ::env(PATH) $saved
    }
} -result {ngspice is not on PATH}

test run-same-name {two runs of one name fail} -body {
    with_runner [file join $work twice] {
        error_of {::gf::spice::run [list [inverter_job twin 0] [inverter_job twin 1.2]]}
    }
} -match glob -result {*two runs are named twin*}

test run-threads {a deck without .options num_threads=1 is refused} -body {
    with_runner [file join $work threads] {
        set deck [string map {".options num_threads=1" ".options reltol=1e-3"} [::gf::spice::fill $inverterDeck {VIN 0}]]
        error_of {::gf::spice::run [list [dict create name threads deck $deck expect {out_y}]]}
    }
} -result {deck of run threads does not set .options num_threads=1}

test run-threads-two {num_threads=12 is not num_threads=1} -body {
    with_runner [file join $work threads2] {
        set deck [string map {"num_threads=1" "num_threads=12"} [::gf::spice::fill $inverterDeck {VIN 0}]]
        error_of {::gf::spice::run [list [dict create name threads2 deck $deck expect {out_y}]]}
    }
} -result {deck of run threads2 does not set .options num_threads=1}

test run-workers {the same decks give identical results with one worker and with four} -body {
    set jobs {}
    foreach vin {0 0.3 0.5 0.6 0.7 1.2} {
        lappend jobs [inverter_job v$vin $vin]
    }
    set results {}
    foreach workers {1 4} {
        with_runner [file join $work workers$workers] {
            ::gf::spice::configure -use_cache 0
            lappend results [lmap outcome [::gf::spice::run $jobs -jobs $workers] {dict get $outcome measures}]
        }
    }
    expr {[lindex $results 0] eq [lindex $results 1]}
} -result 1

test run-progress {a labelled batch of 10 counts its runs from the cache as done, then every run} -body {
    set jobs [lmap vin {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} {inverter_job p$vin $vin}]
    with_runner [file join $work progress-runs] {
        ::gf::spice::run [lrange $jobs 0 4] -jobs 2
        ::gf::spice::configure -label chains
        ::gf::spice::run $jobs -jobs 2
        list
    }
} -match regexp -output {^chains: 5 of 10 runs done, 0 s
chains: 6 of 10 runs done, \d+ s
chains: 7 of 10 runs done, \d+ s
chains: 8 of 10 runs done, \d+ s
chains: 9 of 10 runs done, \d+ s
chains: 10 of 10 runs done, \d+ s
$}

# ---- cache -------------------------------------------------------------------

# A copy of the kit's ngspice set-up and cell netlist under a new PDK_ROOT.
proc copy_kit {target} {
    set source [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach part {libs.tech/ngspice libs.ref/sg13g2_stdcell/spice} {
        file mkdir [file dirname [file join $target ihp-sg13g2 $part]]
        file copy -force [file join $source $part] [file join $target ihp-sg13g2 $part]
    }
    return $target
}

proc flip_byte {path offset} {
    set channel [open $path r+]
    fconfigure $channel -translation binary
    seek $channel $offset
    set byte [read $channel 1]
    binary scan $byte cu value
    seek $channel $offset
    puts -nonewline $channel [binary format c [expr {$value ^ 0x01}]]
    close $channel
}

proc key_under {root deck} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        return [::gf::spice::cache_key $deck]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

set copyRoot [copy_kit [file join $work kitcopy]]
set cacheDeck [::gf::spice::fill $inverterDeck {VIN 0}]
set baseKey [key_under $copyRoot $cacheDeck]

test cache-copy-same {an unchanged copy of the kit gives the same key} -body {
    expr {[key_under $copyRoot $cacheDeck] eq [::gf::spice::cache_key $cacheDeck]}
} -result 1

foreach {label part} {
    osdi      libs.tech/ngspice/osdi/psp103.osdi
    parm      libs.tech/ngspice/models/sg13g2_moslv_parm.lib
    mismatch  libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    netlist   libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    spiceinit libs.tech/ngspice/.spiceinit
} {
    test cache-key-$label "one byte changed in [file tail $part] changes the key" -body {
        set path [file join $copyRoot ihp-sg13g2 $part]
        flip_byte $path 200
        set changed [key_under $copyRoot $cacheDeck]
        flip_byte $path 200
        list [expr {$changed ne $baseKey}] [expr {[key_under $copyRoot $cacheDeck] eq $baseKey}]
    } -result {1 1}
}

test cache-key-deck {one character of the deck changes the key} -body {
    expr {[key_under $copyRoot [string map {{.temp 25} {.temp 26}} $cacheDeck]] ne $baseKey}
} -result 1

test cache-other-deck {a stored entry whose deck text differs is not used} -body {
    set folder [file join $work store]
    ::gf::spice::cache_store $folder $baseKey "other deck text" {measures {out_y 9.9} cpu_seconds 0.2}
    list [::gf::spice::cache_lookup $folder $baseKey $cacheDeck] \
         [::gf::spice::cache_lookup $folder $baseKey "other deck text"]
} -result {{} {measures {out_y 9.9} cpu_seconds 0.2}}

test cache-other-layout {an entry that holds waveform data is a miss} -body {
    set folder [file join $work layout]
    ::gf::spice::cache_store $folder $baseKey $cacheDeck {measures {out_y 9.9} data {wave.txt {names time columns {0}}}}
    ::gf::spice::cache_lookup $folder $baseKey $cacheDeck
} -result {}

test cache-hit {a second batch of the same deck is read from the cache, with the CPU time of its run} -body {
    with_runner [file join $work hit] {
        set first [::gf::spice::run [list [inverter_job hit 0]]]
        set counts1 $::gf::spice::last_counts
        set second [::gf::spice::run [list [inverter_job hit 0]]]
        list [expr {$first eq $second}] [dict get $counts1 runs] [dict get $counts1 cached] \
            [expr {[dict get $counts1 cpu_seconds] > 0}] $::gf::spice::last_counts
    }
} -result {1 1 0 1 {runs 0 cached 1 cpu_seconds 0.0}}

test cache-missing-kit-file {a missing model file fails the key} -body {
    file delete [file join $copyRoot ihp-sg13g2 libs.tech/ngspice/models/sg13g2_moslv_parm.lib]
    error_of {key_under $copyRoot $cacheDeck}
} -match glob -result {*sg13g2_moslv_parm.lib*}

file delete -force $work
cleanupTests
