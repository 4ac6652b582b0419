# ----------------------------------------------------------------------
# drc.tcl  Magic full-rule DRC of a drawn cell
# ----------------------------------------------------------------------

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ota1"}]
addpath build/layout
load $cell
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set errors [drc listall why]
set total 0
foreach {why boxes} $errors {
    puts "[format %5d [llength $boxes]]  $why"
    foreach b [lrange $boxes 0 2] {
        puts "       at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
    incr total [llength $boxes]
}
puts "DRC $cell: $total errors"
quit -noprompt
