set cells $env(CELLS)
set output build/lef/escal.lef

# Drops GatPoly from a macro: magic writes the poly of a gate net into its
# pin and the obstructions, where no router can use it and the kit's own
# LEF has none.
proc drop_poly {text} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        set word [lindex $line 0]
        if {$word eq "LAYER"} {
            set skipping [expr {[lindex $line 1] eq "GatPoly"}]
        } elseif {$word ni {RECT POLYGON}} {
            set skipping 0
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# magic writes one file a macro; keep its first header and every macro body
if {[catch {
    file mkdir build/lef/cells
    foreach cell $cells {
        load [file normalize build/mag/$cell.mag] -silent
        select top cell
        lef write [file normalize build/lef/cells/$cell.lef] -toplayer
    }
    set out [open $output w]
    set first 1
    foreach cell $cells {
        set in [open build/lef/cells/$cell.lef]
        set text [read $in]
        close $in
        set start [string first "MACRO $cell" $text]
        set stop [string first "END LIBRARY" $text]
        if {$start < 0 || $stop < 0} {
            error "no macro $cell in the LEF magic wrote"
        }
        if {$first} {
            puts -nonewline $out [string range $text 0 [expr {$start - 1}]]
            set first 0
        }
        puts -nonewline $out [drop_poly [string range $text $start [expr {$stop - 1}]]]
    }
    puts $out "END LIBRARY"
    close $out
} message]} {
    puts stderr "lef: $message"
    exit 1
}
exit 0
