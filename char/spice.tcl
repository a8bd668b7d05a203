namespace eval escal::char {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc escal::char::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc escal::char::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corners

# signoff's configuration is the one place the corners are written, so they
# are read from it through Python's TOML reader
proc escal::char::corners {config} {
    package require json
    if {![file readable $config]} {
        error "no corner file $config"
    }
    set script {import json, sys, tomllib
print(json.dumps(tomllib.load(open(sys.argv[1], "rb")).get("corner", [])))}
    set found {}
    foreach entry [json::json2dict [exec python3 -c $script $config]] {
        dict set found [dict get $entry name] $entry
    }
    return $found
}

proc escal::char::corner {config name} {
    set corners [corners $config]
    if {![dict exists $corners $name]} {
        error "no corner $name in $config (it has [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name in $config gives no $key"
        }
    }
    if {![dict exists $corner params]} {
        dict set corner params {}
    }
    return $corner
}

# the corner's MOS sections, as signoff loads them; the cells hold no
# resistor, capacitor, diode or bipolar device
proc escal::char::model_lines {corner} {
    variable kit
    set folder [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# ports of the first subcircuit of a netlist, in order
proc escal::char::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "no netlist $netlist for $cell; run signoff extract first"
    }
    foreach line [split [read_text $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "$netlist holds no subcircuit $cell"
}

# run folders

# a fresh folder with the kit's start-up file, one thread a run
proc escal::char::run_folder {folder deck} {
    variable kit
    file delete -force $folder
    file mkdir $folder
    set init [read_text [file join $kit libs.tech ngspice .spiceinit]]
    append init "\nset num_threads=1\nset numdgt=10\n"
    write_text [file join $folder .spiceinit] $init
    write_text [file join $folder run.sp] $deck
}

proc escal::char::workers {} {
    if {[info exists ::env(ESCAL_JOBS)]} {
        set count $::env(ESCAL_JOBS)
    } elseif {[catch {exec nproc} count]} {
        set count 2
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ESCAL_JOBS must be a whole number of workers, not '$count'"
    }
    return $count
}

# Runs ngspice in every folder, a worker each, and returns once all have
# ended. Any run that exits non-zero or logs an error stops the whole job.
# A failed measure is left to the reader of the measures, which refuses it
# by name.
proc escal::char::run_all {folders {command ngspice}} {
    variable queue $folders
    variable running 0
    variable failures {}
    set ::env(PDK) ihp-sg13g2
    set limit [workers]
    while {[llength $queue] || $running} {
        while {$running < $limit && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $folder $command
        }
        vwait escal::char::running
    }
    if {[llength $failures]} {
        error "ngspice failed in [llength $failures] of [llength $folders] runs:\n[join $failures \n]"
    }
    foreach folder $folders {
        set problems [log_errors [read_text [file join $folder run.log]]]
        if {[llength $problems]} {
            error "ngspice reported errors in $folder/run.log: [join [lrange $problems 0 2] {; }]"
        }
    }
}

proc escal::char::start {folder command} {
    variable running
    set script "cd [list $folder] && exec $command -b run.sp > run.log 2>&1"
    set pipe [open |[list sh -c $script] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list escal::char::finished $pipe $folder]
    incr running
}

proc escal::char::finished {pipe folder} {
    variable running
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "$folder: [lindex [split $message \n] 0]"
    }
    incr running -1
}

proc escal::char::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure } $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|unable to open|ic on non-existent node} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The named measures of a run, each a number, from its log (run.log unless
# named). A missing, failed or garbled measure stops the job.
proc escal::char::measures {folder names {leaf run.log}} {
    set log [file join $folder $leaf]
    if {![file readable $log]} {
        error "no ngspice log in $folder"
    }
    set values {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    set found {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$log has no value for $name"
        }
        set value [dict get $values $name]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$log gives $name as '$value', which is no number"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}
