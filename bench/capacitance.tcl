set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char spice.tcl]
source [file join $root char liberty.tcl]

namespace eval capacitance {
    variable ours_path {build/lib/escal_{corner}.lib}
    variable kit_path {ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib}
    variable names {capacitance rise_capacitance fall_capacitance}
    # capacitive_load_unit, in fF
    variable units {ff 1.0 pf 1000.0}
}

proc capacitance::fail {message} {
    error $message {} CAPACITANCE
}

proc capacitance::number {path what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path: $what '$value' is no number"
    }
    return $value
}

proc capacitance::scale {path unit} {
    variable units
    if {[llength $unit] != 2} {
        fail "$path: capacitive_load_unit '$unit' is not (number, unit)"
    }
    lassign $unit factor name
    set name [string tolower $name]
    if {![dict exists $units $name]} {
        fail "$path: capacitive_load_unit in '$name', neither ff nor pf"
    }
    return [expr {[number $path capacitive_load_unit $factor] * [dict get $units $name]}]
}

# ESCAL's Liberty, through the characteriser's reader

proc capacitance::ours {path cell} {
    variable names
    if {[catch {escal::char::read_liberty $path} library]} {
        fail $library
    }
    set scale [scale $path [escal::char::attribute $library capacitive_load_unit]]
    set found [lmap group [escal::char::groups $library cell] {
        expr {[lindex $group 2] eq [list $cell] ? $group : [continue]}
    }]
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] cell groups $cell, not one"
    }
    set group [lindex $found 0]
    foreach kind {bus bundle} {
        if {[llength [escal::char::groups $group $kind]]} {
            fail "$path: cell $cell has a $kind group, which is not read"
        }
    }
    set inputs {}
    foreach pin [escal::char::groups $group pin] {
        set direction [lmap item [lindex $pin 3] {
            expr {[lrange $item 0 1] eq {attribute direction} ? [lindex $item 2] : [continue]}
        }]
        if {[llength $direction] != 1} {
            fail "$path: pin [lindex $pin 2] of $cell has [llength $direction] directions, not one"
        }
        if {[lindex $direction 0] eq "input"} {
            lappend inputs $pin
        }
    }
    if {[llength $inputs] != 1} {
        fail "$path: cell $cell has [llength $inputs] input pins, not one"
    }
    set pin [lindex $inputs 0]
    set values [dict create pin [lindex $pin 2]]
    foreach name $names {
        set given [lmap item [lindex $pin 3] {
            expr {[lrange $item 0 1] eq [list attribute $name] ? [lindex $item 2] : [continue]}
        }]
        if {[llength $given] != 1} {
            fail "$path: pin [lindex $pin 2] of $cell gives $name [llength $given] times, not once"
        }
        dict set values $name [expr {[number $path "$cell $name" [lindex $given 0]] * $scale}]
    }
    return $values
}

# The kit's Liberty. Only the library's capacitive_load_unit and the
# cell's own group are read, and every token of that group must parse.

proc capacitance::tokens {text start} {
    set pattern {/\*.*?\*/|"[^"\n]*"|\\\n|[-+.A-Za-z0-9_!&|']+|[(){}:;,]|\S}
    set found {}
    foreach range [regexp -all -inline -indices -start $start $pattern $text] {
        set token [string range $text {*}$range]
        if {[string match /\\** $token] || $token eq "\\\n"} {
            continue
        }
        lappend found [list $token [lindex $range 0]]
    }
    return $found
}

proc capacitance::line {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
}

# one group from the token at position: {NAME ARGUMENTS ITEMS}, each item
# {attribute NAME VALUE}, {complex NAME ARGUMENTS} or {group ...}
proc capacitance::group {path text tokens positionName} {
    upvar 1 $positionName position
    set word {^[-+.A-Za-z0-9_!&|']+$}
    set name [lindex $tokens $position 0]
    set arguments [arguments $path $text $tokens position]
    expect $path $text $tokens position "\{"
    set items {}
    while {1} {
        if {$position >= [llength $tokens]} {
            fail "$path: group $name ($arguments) is never closed"
        }
        lassign [lindex $tokens $position] token at
        if {$token eq "\}"} {
            incr position
            return [list $name $arguments $items]
        }
        if {![regexp $word $token]} {
            fail "$path line [line $text $at]: '$token' where a name belongs"
        }
        set next [lindex $tokens $position+1 0]
        if {$next eq ":"} {
            incr position 2
            lassign [lindex $tokens $position] value at
            if {![regexp $word $value] && ![regexp {^"[^"]*"$} $value]} {
                fail "$path line [line $text $at]: '$value' is no value of $token"
            }
            incr position
            expect $path $text $tokens position ";"
            lappend items [list attribute $token [string trim $value \"]]
        } elseif {$next eq "("} {
            set start $position
            set values [arguments $path $text $tokens position]
            if {[lindex $tokens $position 0] eq ";"} {
                incr position
                lappend items [list complex $token $values]
            } else {
                set position $start
                lappend items [list group {*}[group $path $text $tokens position]]
            }
        } else {
            fail "$path line [line $text $at]: '$next' after $token"
        }
    }
}

# NAME ( ARGUMENT, ... ), leaving position after the ')'
proc capacitance::arguments {path text tokens positionName} {
    upvar 1 $positionName position
    incr position
    expect $path $text $tokens position (
    set values {}
    set wanted value
    while {1} {
        if {$position >= [llength $tokens]} {
            fail "$path: an argument list is never closed"
        }
        lassign [lindex $tokens $position] token at
        incr position
        if {$token eq ")" && $wanted ne "value after comma"} {
            return $values
        }
        if {$wanted eq "comma"} {
            if {$token ne ","} {
                fail "$path line [line $text $at]: '$token' where ',' or ')' belongs"
            }
            set wanted "value after comma"
            continue
        }
        if {![regexp {^[-+.A-Za-z0-9_!&|']+$} $token] && ![regexp {^"[^"]*"$} $token]} {
            fail "$path line [line $text $at]: '$token' is no argument"
        }
        lappend values [string trim $token \"]
        set wanted comma
    }
}

proc capacitance::expect {path text tokens positionName wanted} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        fail "$path ends where '$wanted' belongs"
    }
    lassign [lindex $tokens $position] token at
    if {$token ne $wanted} {
        fail "$path line [line $text $at]: '$token' where '$wanted' belongs"
    }
    incr position
}

proc capacitance::kit {path cell} {
    variable names
    if {![file readable $path]} {
        fail "no Liberty file $path"
    }
    set text [escal::char::read_text $path]
    set units [regexp -all -inline -line {^\s*capacitive_load_unit\s*\(([^)]*)\)\s*;\s*$} $text]
    if {[llength $units] != 2} {
        fail "$path gives capacitive_load_unit [expr {[llength $units] / 2}] times, not once"
    }
    set scale [scale $path [lmap part [split [lindex $units 1] ,] {string trim $part}]]
    set starts [regexp -all -inline -indices -line "^\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $text]
    if {[llength $starts] != 1} {
        fail "$path holds [llength $starts] cell groups $cell, not one"
    }
    set tokens [tokens $text [lindex $starts 0 0]]
    set position 0
    lassign [group $path $text $tokens position] - - items

    set inputs {}
    foreach item $items {
        lassign $item kind name
        if {$kind eq "group" && $name in {bus bundle}} {
            fail "$path: cell $cell has a $name group, which is not read"
        }
        if {$kind ne "group" || $name ne "pin"} {
            continue
        }
        lassign $item - - pins body
        if {[llength $pins] != 1} {
            fail "$path: cell $cell has a pin group for '[join $pins {, }]', not for one pin"
        }
        set direction [lmap entry $body {expr {[lrange $entry 0 1] eq {attribute direction} ? [lindex $entry 2] : [continue]}}]
        if {[llength $direction] != 1} {
            fail "$path: pin $pins of $cell has [llength $direction] directions, not one"
        }
        if {[lindex $direction 0] eq "input"} {
            lappend inputs [list $pins $body]
        }
    }
    if {[llength $inputs] != 1} {
        fail "$path: cell $cell has [llength $inputs] input pins, not one"
    }
    lassign [lindex $inputs 0] pin body
    set values [dict create pin $pin]
    foreach name $names {
        set given [lmap entry $body {expr {[lrange $entry 0 1] eq [list attribute $name] ? [lindex $entry 2] : [continue]}}]
        if {[llength $given] != 1} {
            fail "$path: pin $pin of $cell gives $name [llength $given] times, not once"
        }
        dict set values $name [expr {[number $path "$cell $name" [lindex $given 0]] * $scale}]
    }
    return $values
}

# Each capacitance of ours in percent of the kit's, and the one of largest
# magnitude; where two are equally large the first in names counts.
proc capacitance::differences {ours theirs} {
    variable names
    set found {}
    set largest {}
    foreach name $names {
        set kit [dict get $theirs $name]
        if {$kit <= 0} {
            fail "the kit's $name is $kit, so no percentage can be taken"
        }
        set percent [expr {100.0 * ([dict get $ours $name] - $kit) / $kit}]
        dict set found ${name}_pct $percent
        if {$largest eq {} || abs($percent) > abs($largest)} {
            set largest $percent
        }
    }
    dict set found difference_pct $largest
    return $found
}

proc capacitance::report {cell kit_cell ours_file kit_file} {
    set ours [ours $ours_file $cell]
    set theirs [kit $kit_file $kit_cell]
    set lines {}
    foreach name [lrange [dict keys $ours] 1 end] {
        lappend lines [format "* %s: %s pin %s %.6g fF, %s pin %s %.6g fF" $name \
            $cell [dict get $ours pin] [dict get $ours $name] \
            $kit_cell [dict get $theirs pin] [dict get $theirs $name]]
    }
    dict for {name value} [differences $ours $theirs] {
        lappend lines [format "%s = %.4f" $name $value]
    }
    return [join $lines \n]
}

proc capacitance::path {template corner} {
    return [string map [list {{corner}} $corner] $template]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/capacitance.tcl CELL KIT_CELL"
        exit 2
    }
    if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
        puts stderr "capacitance: SIGNOFF_CORNER is not set; signoff runs this bench at each corner"
        exit 1
    }
    set corner $env(SIGNOFF_CORNER)
    set ours_file [capacitance::path $capacitance::ours_path $corner]
    set kit_file [file join $env(PDK_ROOT) [capacitance::path $capacitance::kit_path $corner]]
    if {[catch {capacitance::report {*}$argv $ours_file $kit_file} result]} {
        puts stderr "capacitance: $result"
        exit 1
    }
    puts $result
}
