# Finger-merged extraction of the core for the benches: build/layout/core_merged.spice

set folder build/layout/extract
file mkdir $folder
drc off
gds read build/layout/core.gds
load core
cellname rename core core_drawn
select top cell
flatten core
load core
cd $folder
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ../core_merged.spice core

# Magic writes the coupling capacitors in an order that changes from one build
# to the next. ngspice's rounding follows that order, and at ss_cold with LO
# 1 GHz the receiver's gain moved by up to 0.6 dB between builds of the same
# sources. Sorting the capacitors by their nodes and renumbering them makes the
# deck the same on every build.
set f [open ../core_merged.spice r]
set lines [split [read -nonewline $f] "\n"]
close $f
set rows [lsearch -all -regexp $lines {^C[0-9]+ }]
set first [lindex $rows 0]
set last [lindex $rows end]
if {$first eq "" || $last - $first + 1 != [llength $rows]} {
    error "core_merged.spice: the capacitors are not one block of lines"
}
set sorted {}
foreach line [lsort [lmap line [lrange $lines $first $last] {regsub {^C[0-9]+ } $line ""}]] {
    lappend sorted "C[llength $sorted] $line"
}
set lines [lreplace $lines $first $last {*}$sorted]
set f [open ../core_merged.spice w]
puts $f [join $lines "\n"]
close $f
quit -noprompt
