package require tcltest

namespace eval kit_lvs_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kit_lvs_test_[pid]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}
source [file join $kit_lvs_test::root flow kit_lvs.tcl]

# exit status and output lines of a script under the kit's Python
proc kit_lvs_test::script {name args} {
    variable root
    variable python
    set status [catch {exec $python [file join $root flow $name] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$name did not finish: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status {*}[split $output \n]]
}

proc kit_lvs_test::python {code args} {
    variable python
    exec $python -c $code {*}$args 2>@1
}

proc kit_lvs_test::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    klayout_lvs::write_text $path $text
    return $path
}

# a top cell with one label, placing a child cell with two
proc kit_lvs_test::draw {path} {
    python {
import sys
import klayout.db as db
layout = db.Layout()
layer = layout.layer(8, 25)
top = layout.create_cell('top')
child = layout.create_cell('child')
child.shapes(layer).insert(db.Text('in', 0, 0))
child.shapes(layer).insert(db.Text('out', 1000, 0))
child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 200))
top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
top.shapes(layer).insert(db.Text('port', 500, 100))
layout.write(sys.argv[1])
} $path
}

# labels per cell of a GDS, as cell:count
proc kit_lvs_test::labels {path} {
    python {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
    count = sum(len(list(cell.shapes(layer).each(db.Shapes.STexts))) for layer in layout.layer_indexes())
    print('%s:%d' % (cell.name, count))
} $path
}

# the deck on inv_1 beside tap_1, through the cells' own LVS; the lvsdb is
# kept whatever the verdict
proc kit_lvs_test::deck_inv_1 {work args} {
    variable root
    set here [pwd]
    cd $root
    catch {exec [info nameofexecutable] layout/klayout_lvs.tcl inv_1 --work $work {*}$args 2>@1}
    cd $here
    return [file join $work run inv_1_tapped.lvsdb]
}

# inv_1 with its input and output nets renamed into each other
proc kit_lvs_test::renamed_inv_1 {path} {
    variable root
    set lines {}
    foreach line [split [klayout_lvs::read_text [file join $root build netlist inv_1.spice]] \n] {
        if {[string match -nocase x* $line]} {
            set line [join [lmap word [split $line " "] {
                string map {A Y Y A} $word
            }]]
        }
        lappend lines $line
    }
    klayout_lvs::write_text $path [join $lines \n]
}

::tcltest::test kit_lvs-1.1 {the verdict on a missing lvsdb fails} -body {
    kit_lvs_test::script lvs_verdict.py [file join $kit_lvs_test::scratch missing.lvsdb] ls_block
} -match glob -result {2 {lvs_verdict: cannot read *missing.lvsdb*}}

::tcltest::test kit_lvs-1.2 {the verdict on a truncated lvsdb fails} -body {
    kit_lvs_test::script lvs_verdict.py [kit_lvs_test::write truncated.lvsdb "#%lvsdb-klayout\nJ(\n W(ls_block)\n U(0.001)\n L(l1\n"] ls_block
} -cleanup {
    file delete -force $kit_lvs_test::scratch
} -match glob -result {2 {lvs_verdict: cannot read *truncated.lvsdb*}}

::tcltest::test kit_lvs-1.3 {the verdict on a file that is no lvsdb fails} -body {
    kit_lvs_test::script lvs_verdict.py [kit_lvs_test::write garbled.lvsdb ".subckt ls_block in out\n.ends\n"] ls_block
} -cleanup {
    file delete -force $kit_lvs_test::scratch
} -match glob -result {2 {lvs_verdict: *garbled.lvsdb*}}

::tcltest::test kit_lvs-2.1 {the copy keeps the top cell's label and drops the child's two} -setup {
    file mkdir $kit_lvs_test::scratch
    kit_lvs_test::draw [file join $kit_lvs_test::scratch drawn.gds]
} -body {
    list {*}[kit_lvs_test::script top_labels.py [file join $kit_lvs_test::scratch drawn.gds] \
        [file join $kit_lvs_test::scratch copy.gds]] \
        {*}[kit_lvs_test::labels [file join $kit_lvs_test::scratch copy.gds]]
} -cleanup {
    file delete -force $kit_lvs_test::scratch
} -result {0 {removed 2 labels below top, kept 1 of its own} child:0 top:1}

::tcltest::test kit_lvs-2.2 {the copy of a missing GDS fails} -body {
    kit_lvs_test::script top_labels.py [file join $kit_lvs_test::scratch missing.gds] \
        [file join $kit_lvs_test::scratch copy.gds]
} -match glob -result {1 {top_labels: cannot read *missing.gds*}}

::tcltest::test kit_lvs-3.1 {the verdict agrees with the deck on a match} -body {
    kit_lvs_test::script lvs_verdict.py [kit_lvs_test::deck_inv_1 [file join $kit_lvs_test::scratch match]] inv_1_tapped
} -cleanup {
    file delete -force $kit_lvs_test::scratch
} -result {0 {match: inv_1_tapped and its 4 ports}}

::tcltest::test kit_lvs-3.2 {ports on each other's nets fail although the netlists match} -setup {
    file mkdir $kit_lvs_test::scratch
    kit_lvs_test::renamed_inv_1 [file join $kit_lvs_test::scratch inv_1.spice]
} -body {
    kit_lvs_test::script lvs_verdict.py [kit_lvs_test::deck_inv_1 [file join $kit_lvs_test::scratch renamed] \
        --netlist [file join $kit_lvs_test::scratch inv_1.spice]] inv_1_tapped
} -cleanup {
    file delete -force $kit_lvs_test::scratch
} -result {1 {mismatch: netlists match, 2 of 4 ports misnamed (A on Y, Y on A)}}

::tcltest::test kit_lvs-4.1 {the swap moves two nets on the instances and not on the ports} -body {
    kit_lvs::swap_nets ".SUBCKT top a b\n+ c\nXone a x cell\nXtwo b y cell\n.ENDS top\n.subckt cell a y\nXthree a b y leaf\n.ends" top a b
} -result ".SUBCKT top a b c\nXone b x cell\nXtwo a y cell\n.ENDS top\n.subckt cell a y\nXthree a b y leaf\n.ends"

::tcltest::test kit_lvs-4.2 {a swap of a net that no instance uses fails} -body {
    list [catch {kit_lvs::swap_nets ".SUBCKT top a b\nXone a x cell\n.ENDS" top a b} message] $message
} -result {1 {no instance of top connects to b, so there is nothing to swap}}

::tcltest::cleanupTests
