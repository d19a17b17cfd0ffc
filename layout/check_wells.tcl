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

# A deep n-well node that no device touches is a floating well.
set wells {}
set devices {}
set ext [open wells.ext]
while {[gets $ext line] >= 0} {
    switch -- [lindex $line 0] {
        node {if {[lindex $line 6] eq "dnw"} {lappend wells [lindex $line 1]}}
        device {append devices $line "\n"}
    }
}
close $ext
set floating 0
foreach well $wells {
    if {[string first "\"$well\"" $devices] < 0} {
        puts "deep n-well left unconnected: $well"
        incr floating
    }
}
puts [expr {$floating ? "FAIL" : "PASS"}]
quit -noprompt
