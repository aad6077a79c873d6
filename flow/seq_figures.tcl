# Violations and worst slack of the routed sequencer at one corner, from the database and the timer

set corner $::env(SEQ_CORNER)

proc fail {message} {
    puts "seq_figures: $message"
    exit 1
}

read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_spef [file rootname $::env(SEQ_ODB)].spef
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Something must be timed
if {[llength [all_clocks]] != 2} {
    fail "expected the reference clock and the gated clock, found [llength [all_clocks]]"
}
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no constrained path at $corner (worst slack $slack)"
    }
}
puts [format "setup_%s_ns = %.4f" $corner $setup]
puts [format "hold_%s_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]

# Routing, antenna and open-net violations, counted once at slow
if {$corner eq "slow"} {
    set block [ord::get_db_block]
    if {[llength [$block getInsts]] == 0} {
        fail "the database holds no design"
    }
    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL" || $category eq ""} {
        fail "the database has no DRC marker category, so detailed routing did not run"
    }
    set drc [$category getMarkerCount]
    set antenna [check_antennas]

    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] eq "SIGNAL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1
            && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "drc_markers = $drc"
    puts "antenna_violations = $antenna"
    puts "unrouted_nets = $unrouted"
    puts "violations = [expr {$drc + $antenna + $unrouted}]"
}
