# Merged extraction of the charging mirror

cd build/layout
load jarro_mirror
select top cell

# Extract with capacitance only. Magic warns once for each of the 160 dummies,
# whose source and drain are one net ("device missing 1 terminal").
puts "jarro_mirror: extracting"
extract no resistance
extract all

# Write each group of parallel units as one device with M=N, keeping the port order
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice merge conservative
ext2spice cthresh 0.01
ext2spice -o jarro_mirror.spice
# Give each merged group its unit count as mult too. The kit scales its mismatch
# by 1/sqrt(l w mult), so M alone would draw one unit's spread for a whole group.
set handle [open jarro_mirror.spice r]
set netlist [read $handle]
close $handle
set groups [regsub -all -line { M=([0-9]+)$} $netlist { mult=\1 m=\1} netlist]
set handle [open jarro_mirror.spice w]
puts -nonewline $handle $netlist
close $handle
puts "jarro_mirror: wrote build/layout/jarro_mirror.spice, $groups merged groups"
quit -noprompt
