# Merged extraction of the charging mirror

cd build/layout
load jarro_mirror
select top cell

# Extract with capacitance only. Magic warns once for each of the 160 dummies,
# whose source and drain are one net ("device missing 1 terminal").
puts "jarro_mirror: extracting"
extract no resistance
extract all

# Write each group of parallel units as one device with M=N, keeping the port order.
# The threshold is 0.001 fF because at 0.01 fF RAMP1 and RAMP2 lost about 2% of
# their half femtofarad against a device-a-unit extraction.
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice merge conservative
ext2spice cthresh 0.001
ext2spice -o jarro_mirror.unchecked.spice

# Give each merged group its unit count as mult too. The kit scales its mismatch
# by 1/sqrt(l w mult), so M alone would draw one unit's spread for a whole group.
set handle [open jarro_mirror.unchecked.spice r]
set netlist [read $handle]
close $handle
file delete jarro_mirror.unchecked.spice
set groups [regsub -all -line { M=([0-9]+)$} $netlist { mult=\1 m=\1} netlist]

# Check mult against m on every device, and the units against the extracted devices
set problems {}
set merged 0
set devices 0
set units 0
regsub -all {\n\+} $netlist { } joined
foreach line [split $joined "\n"] {
    if {![string match {X*} $line]} {
        continue
    }
    incr devices
    set tokens [regexp -all -inline {\S+} $line]
    array unset size
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([A-Za-z]+)=(.*)$} $token -> key value]} {
            set key [string tolower $key]
            if {$key eq "m" || $key eq "mult"} {
                if {[info exists size($key)]} {
                    lappend problems "[lindex $tokens 0] gives $key twice"
                }
                set size($key) $value
            }
        }
    }
    foreach key {m mult} {
        if {![info exists size($key)]} {
            set size($key) 1
        } elseif {![string is integer -strict $size($key)] || $size($key) < 1} {
            lappend problems "[lindex $tokens 0] has $key=$size($key)"
            set size($key) 1
        }
    }
    if {$size(m) > 1 || $size(mult) > 1} {
        incr merged
        if {$size(mult) != $size(m)} {
            lappend problems "[lindex $tokens 0] has mult=$size(mult) but m=$size(m)"
        }
    }
    incr units $size(m)
}
set handle [open jarro_mirror.ext r]
set extracted [regexp -all -line {^(device|fet) } [read $handle]]
close $handle
if {$merged == 0 || $merged != $groups} {
    lappend problems "$merged merged devices found, $groups given mult"
}
if {$units != $extracted} {
    lappend problems "$units units in the merged netlist, $extracted devices extracted"
}

# Write no netlist if any check failed, so that make stops here
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts "jarro_mirror: $problem"
    }
    puts "jarro_mirror: merged netlist rejected, mult must equal m on every merged device"
    exit 1
}
puts "jarro_mirror: checked $merged merged devices, mult = m on each; $units units in $devices devices, $extracted extracted"

set handle [open jarro_mirror.spice w]
puts -nonewline $handle $netlist
close $handle
puts "jarro_mirror: wrote build/layout/jarro_mirror.spice"
quit -noprompt
