# The drawn core's netlist for simulation: make layout runs it in batch after layout/core.tcl.
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl
# Magic extracts the flattened core with its wiring capacitance, and ext2spice merges the
# fingers of each device into one line with M = fingers. Coupling capacitors under 0.5 fF are
# dropped (about 1.5% of the total). The merged netlist simulates about four times faster than
# one line a finger, with the same devices and nets; signoff holds it to the schematic in LVS
# and to Magic's own extraction in capacitance.
# The kit's transistors scale their mismatch by 1/sqrt(l w mult), so a merged line carries
# mult = M as well as m = M: one draw for M alike fingers then has the spread of their average,
# as the schematic's single device of M fingers has.
set LAYOUT [file dirname [file normalize [info script]]]
set OUT [file join [file dirname $LAYOUT] build layout]
source [file join $LAYOUT draw.tcl]
drc off
gds read [file join $OUT core.gds]
load core
select top cell
flatten core_flat
load core_flat
extract do local
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0.5
ext2spice merge aggressive
ext2spice -o [file join $OUT core_flat.spice]
# wrap the flat netlist as the core's subcircuit, with the ports of spice/core.spice in order
set in [open [file join $OUT core_flat.spice]]
set out [open [file join $OUT core_ext.spice] w]
puts $out "* core extracted from build/layout/core.gds by layout/extract.tcl (generated, not committed)"
puts $out ".subckt core [subckt_ports [file join [file dirname $LAYOUT] spice core.spice] core]"
while {[gets $in line] >= 0} {
    if {[string index $line 0] eq "*" || [string match ".end*" $line]} { continue }
    regsub { M=([0-9]+)} $line { mult=\1 m=\1} line
    puts $out $line
}
puts $out ".ends core"
close $in
close $out
quit -noprompt
