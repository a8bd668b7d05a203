package require tcltest

namespace eval compare_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] compare_test_[pid]]
    variable reference [file join $cases compare_reference.lib]
}
source [file join $compare_test::root char compare.tcl]

# The reference library with each text of pairs replaced once by its
# partner, written to the scratch folder; a text that is not found exactly
# once stops the test, so that no case compares the reference with itself.
proc compare_test::variant {pairs} {
    variable reference
    variable scratch
    set text [escal::char::read_text $reference]
    foreach {from to} $pairs {
        set count [regexp -all -- [regsub -all {[][\\^$.|?*+(){}]} $from {\\&}] $text]
        if {$count != 1} {
            error "'$from' is in the reference $count times, not once"
        }
        set text [string map [list $from $to] $text]
    }
    file mkdir $scratch
    set path [file join $scratch variant_[incr ::compare_test::count].lib]
    escal::char::write_text $path $text
    return $path
}

# the reference library without its table of one group, written to the
# scratch folder
proc compare_test::without {group} {
    variable reference
    variable scratch
    set text [escal::char::read_text $reference]
    if {[regsub -all "\n *$group \\(\[^()\]*\\) \\{\[^{}\]*\\}" $text "" text] != 1} {
        error "the reference holds no single $group table"
    }
    file mkdir $scratch
    set path [file join $scratch variant_[incr ::compare_test::count].lib]
    escal::char::write_text $path $text
    return $path
}

# the report of a variant against the reference: whether it agrees, and the
# line of one kind
proc compare_test::outcome {pairs kind} {
    variable reference
    lassign [escal::compare::report $reference [variant $pairs]] lines agreed
    foreach line $lines {
        if {[lindex $line 0] eq $kind} {
            return [list $agreed $line]
        }
    }
    return [list $agreed "no line of $kind"]
}

::tcltest::test compare-1.1 {a delay 0.0999 % from the reference agrees} -body {
    lindex [compare_test::outcome {{"1, 2"} {"1.000999, 2"}} time] 0
} -result 1

::tcltest::test compare-1.2 {a delay 0.1001 % from the reference disagrees} -body {
    compare_test::outcome {{"1, 2"} {"1.001001, 2"}} time
} -match glob -result {0 {time *8 entries, 1 disagree; largest 0.1001 % (1.001 against 1)*}}

::tcltest::test compare-1.3 {a delay 0.2 % off but 0.099 ps from the reference agrees under the floor} -body {
    lindex [compare_test::outcome {{"0.05, 1"} {"0.050099, 1"}} time] 0
} -result 1

::tcltest::test compare-1.4 {a delay 0.101 ps and 0.2 % from the reference disagrees} -body {
    lindex [compare_test::outcome {{"0.05, 1"} {"0.050101, 1"}} time] 0
} -result 0

::tcltest::test compare-1.5 {energy just inside and just past its 0.01 fJ floor} -body {
    list [lindex [compare_test::outcome {{"0.001, 0.002"} {"0.001009, 0.002"}} energy] 0] \
        [lindex [compare_test::outcome {{"0.001, 0.002"} {"0.0010101, 0.002"}} energy] 0]
} -result {1 0}

::tcltest::test compare-1.6 {capacitance just inside and just past its 0.01 fF floor} -body {
    list [lindex [compare_test::outcome {{rise_capacitance : 0.003;} {rise_capacitance : 0.0030099;}} capacitance] 0] \
        [lindex [compare_test::outcome {{rise_capacitance : 0.003;} {rise_capacitance : 0.0030101;}} capacitance] 0]
} -result {1 0}

::tcltest::test compare-1.7 {a range's end past the limit disagrees} -body {
    compare_test::outcome {{rise_capacitance_range (0.0025, 0.0035);} {rise_capacitance_range (0.0025, 0.0035101);}} capacitance
} -match glob -result {0 {capacitance *7 entries, 1 disagree;*rise_capacitance_range high}}

::tcltest::test compare-1.8 {leakage has no floor: 0.1 % agrees, 0.1025 % does not} -body {
    list [lindex [compare_test::outcome {{cell_leakage_power : 40;} {cell_leakage_power : 40.04;}} leakage] 0] \
        [lindex [compare_test::outcome {{cell_leakage_power : 40;} {cell_leakage_power : 40.041;}} leakage] 0]
} -result {1 0}

::tcltest::test compare-2.1 {the largest difference is found where it comes last in its row} -body {
    lindex [compare_test::outcome {{"3, 4"} {"3.0015, 4.0032"}} time] 1
} -match glob -result {time *largest 0.0800 % (4.0032 against 4) at test_1 Y A {} cell_fall 1 0.01}

::tcltest::test compare-2.2 {the largest difference is found where it comes first in its row} -body {
    lindex [compare_test::outcome {{"3, 4"} {"3.0024, 4.002"}} time] 1
} -match glob -result {time *largest 0.0800 % (3.0024 against 3) at test_1 Y A {} cell_fall 1 0.001}

::tcltest::test compare-2.3 {a miss outranks a larger share that the floor takes} -body {
    lindex [compare_test::outcome {{"0.05, 1"} {"0.050099, 1.002"}} time] 1
} -match glob -result {time *1 disagree; largest 0.2000 % (1.002 against 1)*cell_rise 0.1 0.01}

::tcltest::test compare-3.1 {a table missing from the rebuilt file disagrees} -body {
    lassign [escal::compare::report $compare_test::reference [compare_test::without rise_power]] lines agreed
    list $agreed [llength [lsearch -all $lines {only in the reference file: *rise_power*}]] [lindex $lines end]
} -result {0 4 DISAGREE}

::tcltest::test compare-3.2 {a table that only the rebuilt file holds disagrees} -body {
    lassign [escal::compare::report [compare_test::without rise_power] $compare_test::reference] lines agreed
    list $agreed [llength [lsearch -all $lines {only in the rebuilt file: *rise_power*}]]
} -result {0 4}

::tcltest::test compare-3.3 {an energy table on another slew axis disagrees} -body {
    lassign [escal::compare::report $compare_test::reference \
        [compare_test::variant {{input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");} {input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 2");}}]] lines agreed
    list $agreed [lindex $lines end]
} -result {0 DISAGREE}

::tcltest::test compare-3.4 {a garbled entry stops the comparison} -body {
    list [catch {escal::compare::report $compare_test::reference [compare_test::variant {{"0.05, 1"} {"0.0x5, 1"}}]} message] $message
} -result {1 {'0.0x5' in a table is no number}}

::tcltest::test compare-3.5 {a missing file stops the comparison} -body {
    list [catch {escal::compare::report $compare_test::reference $compare_test::scratch/nowhere.lib} message] $message
} -match glob -result {1 {no Liberty file */nowhere.lib}}

::tcltest::test compare-3.6 {an entry of no known kind is refused} -body {
    list [catch {escal::compare::agrees power 1 1} message] $message
} -result {1 {no floor is known for entries of kind 'power'}}

::tcltest::test compare-4.1 {the script exits 0 on agreement, 1 on a miss and 1 on a garbled file} -body {
    set script [file join $compare_test::root char compare.tcl]
    set codes {}
    foreach pairs {{{"1, 2"} {"1.000999, 2"}} {{"1, 2"} {"1.001001, 2"}} {{"1, 2"} {"1, 2x"}}} {
        set path [compare_test::variant $pairs]
        lappend codes [catch {exec tclsh $script $compare_test::reference $path 2>@1}]
    }
    set codes
} -result {0 1 1}

file delete -force $compare_test::scratch
::tcltest::cleanupTests
