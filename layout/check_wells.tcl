gds read build/layout/rectifier_core.gds
load rectifier_core
select top cell
flatten wells
load wells
file mkdir build/wells
cd build/wells
extract no capacitance
extract no coupling
extract no resistance
extract all
set floating 0
set ext [open wells.ext]
while {[gets $ext line] >= 0} {
    if {[lindex $line 0] eq "node" && [lindex $line 6] eq "dnw"} {
        puts "deep n-well left unconnected: [lindex $line 1]"
        incr floating
    }
}
close $ext
puts [expr {$floating ? "FAIL" : "PASS"}]
quit -noprompt
