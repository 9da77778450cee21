# anchor_1363c0d.tcl: cost of the anchor stage of sg13g2_inv_1 at commit
# 1363c0d, measured on 2026-12-20 on the 8-core machine of this project's
# sessions, from an empty cache, by `/usr/bin/time -v tclsh bin/gist-floor
# anchor -cell sg13g2_inv_1` with ngspice run through `/usr/bin/time` so that
# each run's user and system seconds were logged. The stage was run three
# times, each time next to a run of the present stage, and the CPU seconds of
# each run are listed. Decks and transients are those the stage printed and
# the 30 x 15 plus 50 x 29 load loops of its two rounds. The Liberty sample
# committed at that commit is kept beside this file.
{
    commit               1363c0d
    cell                 sg13g2_inv_1
    arc_states           1
    workers              8
    decks                80
    transients           1900
    ngspice_cpu_seconds  {184.44 253.49 214.54}
    peak_memory_mb       2949.7
    cache_bytes          359513881
}
