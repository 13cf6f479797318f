# Tank core extraction with parallel fingers merged

set workdir [file normalize [lindex $argv end-2]]
set gdsfile [file normalize [lindex $argv end-1]]
set netlist [file normalize [lindex $argv end]]
file mkdir $workdir [file dirname $netlist]
cd $workdir
crashbackups stop
drc off

# Read and flatten the drawn cell
gds read $gdsfile
load tank_core
flatten tank_core_flat
load tank_core_flat
select top cell
expand

# Extract capacitance only
extract do local
extract no resistance
extract do aliases
extract all

# Every finger of a multi-finger device extracts as its own device, which costs CPU in each transient.
# Conservative merging joins only fingers of equal width and length on the same nets, as one device with M.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o merged.spice

# Name the subcircuit as the schematic does
set in [open merged.spice r]
set text [read $in]
close $in
regsub -all {tank_core_flat} $text {tank_core} text
set out [open $netlist w]
puts -nonewline $out "* tank_core, extracted by Magic from the drawn layout, capacitance only, parallel fingers merged\n$text"
close $out
puts "tank_core: wrote $netlist"
quit -noprompt
