# Writes the results tables (doc/results) and the plots (PNG) from the spec
# values and report of one signoff run.
#   tclsh bench/results.tcl CONFIG RUN_FOLDER DOC_FOLDER PLOT_FOLDER RUN_TEXT CELL...

package require json

namespace eval results {
    variable figures {
        delay_rise_ns {Rise delay (ns)}
        delay_fall_ns {Fall delay (ns)}
        energy_fj {Energy (fJ)}
        static_nw {Static power (nW)}
    }
    # the VDDL step that the side-by-side table shows
    variable compared 0.4
}

proc results::fail {message} {
    error $message {} RESULTS
}

proc results::read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc results::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corners and spec rows of a configuration and the files that it includes,
# read with Python's TOML reader
proc results::configuration {config} {
    set script {import json, sys, tomllib
def load(path):
    data = tomllib.load(open(path, "rb"))
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, value in load(other).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
    return data
data = load(sys.argv[1])
print(json.dumps({"corner": data.get("corner", []), "spec": data.get("spec", [])}))}
    if {![file readable $config]} {
        fail "no configuration $config"
    }
    if {[catch {exec python3 -c $script $config} text]} {
        fail "can't read $config: [lindex [split $text \n] end]"
    }
    return [json::json2dict $text]
}

# {corner name, changes dict} of a values.csv 'where'
proc results::place {where} {
    set words [split $where " "]
    set changes {}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![string is double -strict $value]} {
            fail "can't read the conditions '$where'"
        }
        dict set changes $name $value
    }
    return [list [lindex $words 0] $changes]
}

# rows of values.csv as {row where value}
proc results::values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header of signoff's values.csv"
    }
    set found {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path line $index can't be read: $line"
        }
        if {[lindex $fields 4] ne "layout"} {
            fail "$path line $index is not from an extracted netlist: $line"
        }
        lappend found [lrange $fields 0 2]
    }
    return $found
}

# status and text of each spec item of report.json
proc results::judged {path} {
    if {[catch {json::json2dict [read_text $path]} report]} {
        if {$::errorCode eq "RESULTS"} {
            fail $report
        }
        fail "$path is not JSON: $report"
    }
    if {![dict exists $report checks spec items]} {
        fail "$path has no spec items: the run did not check the specification"
    }
    set found {}
    foreach item [dict get $report checks spec items] {
        set pending [expr {[dict exists $item pending] ? [dict get $item pending] : "not listed"}]
        dict set found [dict get $item name] [list [dict get $item status] [dict get $item text] $pending]
    }
    return $found
}

# {condition label} for a corner and its changes: the corner's name, with a
# changed temperature added
proc results::condition {corner changes} {
    if {[dict exists $changes temp]} {
        return "$corner at [format %g [dict get $changes temp]] C"
    }
    return $corner
}

# The values of the named cells, as a dict:
#   CELL steps CONDITION VDDL FIGURE value
#   CELL vmin CONDITION value, CELL area value, conditions {in order}
proc results::collect {configuration specs rows cells} {
    set corners {}
    foreach corner [dict get $configuration corner] {
        dict set corners [dict get $corner name] $corner
    }
    set table [dict create conditions {}]
    foreach entry $rows {
        lassign $entry row where value
        if {![dict exists $specs $row]} {
            fail "values.csv names the row $row, which the configuration does not hold"
        }
        set figure [dict get $specs $row figure]
        if {![regexp {^(step|vmin)_(\w+)\.(\w+)$} $figure -> bench cell quantity]
                && ![regexp {^(\w+)\.(area_um2)$} $figure -> cell quantity]} {
            continue
        }
        if {$cell ni $cells} {
            continue
        }
        if {$quantity eq "area_um2"} {
            dict set table $cell area $value
            continue
        }
        lassign [place $where] corner changes
        if {![dict exists $corners $corner]} {
            fail "values.csv names the corner $corner, which the configuration does not hold"
        }
        set condition [condition $corner $changes]
        if {$condition ni [dict get $table conditions]} {
            dict lappend table conditions $condition
        }
        if {$bench eq "vmin"} {
            set key [list $cell vmin $condition]
        } else {
            if {[dict exists $changes vddl]} {
                set vddl [dict get $changes vddl]
            } elseif {[dict exists $corners $corner params vddl]} {
                set vddl [dict get $corners $corner params vddl]
            } else {
                fail "the value of $row at $where has no VDDL"
            }
            set key [list $cell steps $condition [format %.3f $vddl] $quantity]
        }
        if {[dict exists $table {*}$key] && [dict get $table {*}$key] != $value} {
            fail "two values for $key: [dict get $table {*}$key] and $value (row $row)"
        }
        dict set table {*}$key $value
    }
    foreach cell $cells {
        if {![dict exists $table $cell steps]} {
            fail "the run gave no bench values for $cell"
        }
    }
    return $table
}

proc results::number {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc results::title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc results::list_table {header rows {widths {}}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {[llength $widths]} {
        append text "   :widths: [join $widths]\n"
    }
    append text \n
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            append text [string trimright "[expr {$first ? "   * - " : "     - "}]$cell"] \n
            set first 0
        }
    }
    return $text
}

proc results::ordered_conditions {table} {
    # Liberty corners first, in the configuration's order, then the changed ones
    set plain [lmap condition [dict get $table conditions] {expr {[string match "* at *" $condition] ? [continue] : $condition}}]
    set changed [lmap condition [dict get $table conditions] {expr {[string match "* at *" $condition] ? $condition : [continue]}}]
    return [concat $plain $changed]
}

# the figures of one step, or "does not convert"
proc results::step_cells {values} {
    variable figures
    if {[dict exists $values converts] && ![dict get $values converts]} {
        return [list "does not convert" {*}[lrepeat [expr {[dict size $figures] - 1}] ""]]
    }
    return [lmap figure [dict keys $figures] {
        expr {[dict exists $values $figure] ? [number [dict get $values $figure]] : "not measured"}
    }]
}

proc results::header {} {
    return ".. Generated by bench/results.tcl (make results) from the run named below;\n   edit the generator, not this file.\n\n"
}

proc results::cell_page {table judged specs cell run} {
    variable figures
    set text [header]
    append text [title "$cell on the bench" =] \n
    append text "Run: $run. The netlist is the one that ``signoff extract`` writes, with RC parasitics.\n\n"
    if {[dict exists $table $cell area]} {
        append text "Area as the specification row reads it (the layout's bounding box): [number [dict get $table $cell area]] um2.\n\n"
    }

    set missed {}
    dict for {name spec} $specs {
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            continue
        }
        set about [expr {[dict exists $spec cell] ? [dict get $spec cell] : [regsub {^(step_|vmin_)?(\w+)\..*$} [dict get $spec figure] {\2}]}]
        if {$about ne $cell || ![dict exists $judged $name]} {
            continue
        }
        lassign [dict get $judged $name] status words pending
        regsub { \(only: [^)]*\)} $words {} words
        regsub {; see \S+$} $words {} words
        if {$status ne "pass"} {
            set limit {}
            foreach {key word} {min "at least" max "at most"} {
                if {[dict exists $spec $key]} {
                    lappend limit "$word [dict get $spec $key][expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]"
                }
            }
            lappend missed [list $name [join $limit {, }] $words $pending]
        }
    }
    if {[llength $missed]} {
        append text [title "Rows missed" -] \n
        append text "These binding rows are not met in this run. The last column gives each one's reason in signoff/pending.\n\n"
        append text [list_table {Row Limit Result {Reason listed}} $missed {15 10 30 45}] \n
    } else {
        append text "Every binding row of $cell is met in this run.\n\n"
    }

    append text [title "Least convertible VDDL" -] \n
    set rows {}
    foreach condition [ordered_conditions $table] {
        if {[dict exists $table $cell vmin $condition]} {
            lappend rows [list $condition "[number [dict get $table $cell vmin $condition]]"]
        } else {
            lappend rows [list $condition "not found in this run"]
        }
    }
    append text [list_table {Condition {vmin (mV)}} $rows] \n

    foreach condition [ordered_conditions $table] {
        if {![dict exists $table $cell steps $condition]} {
            continue
        }
        append text [title $condition -] \n
        set rows {}
        foreach vddl [lsort -real [dict keys [dict get $table $cell steps $condition]]] {
            set values [dict get $table $cell steps $condition $vddl]
            lappend rows [list [format %g [expr {$vddl * 1000}]] {*}[step_cells $values]]
        }
        append text [list_table [list {VDDL (mV)} {*}[dict values $figures]] $rows] \n
        if {[lsearch [concat {*}$rows] "not measured"] >= 0} {
            append text "Where a figure is not measured, the deck gave none: it gives static power and energy only where both held states stay in their 10 % band and their power settles within 1 % (bench/step.inc).\n\n"
        }
    }
    return [string trimright $text]\n
}

proc results::index_page {table cells run} {
    variable figures
    variable compared
    set text [header]
    append text [title "Results" =] \n
    append text "Each low-voltage shifter on the stepped and vmin benches, from its extracted netlist. Run: $run.\n\n"
    append text ".. toctree::\n   :maxdepth: 1\n\n"
    foreach cell $cells {
        append text "   $cell\n"
    }
    append text \n
    set conditions [ordered_conditions $table]
    append text [title "Least convertible VDDL (mV)" -] \n
    set rows {}
    foreach cell $cells {
        set row [list $cell]
        foreach condition $conditions {
            lappend row [expr {[dict exists $table $cell vmin $condition] ? [number [dict get $table $cell vmin $condition]] : "not found"}]
        }
        lappend rows $row
    }
    append text [list_table [list Cell {*}$conditions] $rows] \n
    set step [format %.3f $compared]
    append text [title "At VDDL = [format %g [expr {$compared * 1000}]] mV" -] \n
    set rows {}
    foreach cell $cells {
        foreach condition $conditions {
            set row [list $cell $condition]
            if {![dict exists $table $cell steps $condition $step]} {
                lappend row "not run" {*}[lrepeat [expr {[dict size $figures] - 1}] ""]
            } else {
                lappend row {*}[step_cells [dict get $table $cell steps $condition $step]]
            }
            lappend rows $row
        }
    }
    append text [list_table [list Cell Condition {*}[dict values $figures]] $rows] \n
    return [string trimright $text]\n
}

# gnuplot data and script for one cell and condition
proc results::plot {table cell condition folder} {
    set name [string map {" " _} "${cell}_$condition"]
    set data [file join $folder $name.dat]
    set lines {}
    foreach vddl [lsort -real [dict keys [dict get $table $cell steps $condition]]] {
        set values [dict get $table $cell steps $condition $vddl]
        if {![dict exists $values delay_rise_ns]} {
            continue
        }
        set row [list [expr {$vddl * 1000}]]
        foreach figure {delay_rise_ns delay_fall_ns energy_fj} {
            if {[dict exists $values $figure]} {
                lappend row [dict get $values $figure]
            } else {
                lappend row NaN
            }
        }
        lappend lines [join $row " "]
    }
    if {![llength $lines]} {
        return {}
    }
    write_text $data [join $lines \n]\n
    set energy [lsearch -not -exact [lmap line $lines {lindex $line 3}] NaN]
    set script [list "set terminal png size [expr {$energy < 0 ? 450 : 900}],420 noenhanced" \
        "set output '[file join $folder $name.png]'" \
        "set multiplot layout 1,[expr {$energy < 0 ? 1 : 2}] title '$cell, $condition'" \
        "set xlabel 'VDDL (mV)'" "set xrange \[0:550\]" "set grid" "set key top left" \
        "set logscale y" "set ylabel 'delay (ns)'" \
        "plot '$data' using 1:2 with linespoints title 'rise', '$data' using 1:3 with linespoints title 'fall'"]
    # no energy where no held state settled
    if {$energy >= 0} {
        lappend script "unset logscale y" "set ylabel 'energy (fJ)'" \
            "plot '$data' using 1:4 with linespoints title 'energy'"
    }
    lappend script "unset multiplot"
    set script [join $script \n]
    write_text [file join $folder $name.gp] $script\n
    return [file join $folder $name.gp]
}

proc results::main {config run_folder doc_folder plot_folder run cells} {
    set configuration [configuration $config]
    set specs {}
    foreach spec [dict get $configuration spec] {
        dict set specs [dict get $spec name] $spec
    }
    set values [values [file join $run_folder spec values.csv]]
    set judged [judged [file join $run_folder report.json]]
    set table [collect $configuration $specs $values $cells]
    file mkdir $doc_folder $plot_folder
    foreach cell $cells {
        write_text [file join $doc_folder $cell.rst] [cell_page $table $judged $specs $cell $run]
    }
    write_text [file join $doc_folder index.rst] [index_page $table $cells $run]
    set scripts {}
    foreach cell $cells {
        foreach condition [ordered_conditions $table] {
            if {[dict exists $table $cell steps $condition]} {
                lappend scripts {*}[plot $table $cell $condition $plot_folder]
            }
        }
    }
    return $scripts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 6} {
        puts stderr "usage: tclsh bench/results.tcl CONFIG RUN_FOLDER DOC_FOLDER PLOT_FOLDER RUN_TEXT CELL..."
        exit 1
    }
    lassign $argv config run_folder doc_folder plot_folder run
    if {[catch {results::main $config $run_folder $doc_folder $plot_folder $run [lrange $argv 5 end]} scripts]} {
        puts stderr "results: $scripts"
        exit 1
    }
    foreach script $scripts {
        if {[catch {exec -ignorestderr gnuplot $script} message]} {
            puts stderr "results: gnuplot failed on $script: $message"
            exit 1
        }
    }
    puts "results: [llength $scripts] plots in $plot_folder"
}
