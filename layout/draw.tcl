set cell $env(CELL)
if {[catch {source cells/$cell/$cell.tcl} message]} {
    puts stderr "$cell: $message"
    exit 1
}
exit 0
