source [file join [file dirname [info script]] escal.tcl]

# Without this the resizer swaps one shifter for another of the same
# function, buffer_ports puts a VDD buffer on a VDDL-level input, and the
# platform's footprint match can put a kit inverter in place of inv_1.
foreach inst [escal_instances] {
    $inst setDoNotTouch 1
}
puts "escal: dont_touch on [llength [escal_instances]] instances"
