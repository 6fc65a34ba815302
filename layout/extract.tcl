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
set caps {}
set first -1
set i 0
foreach line $lines {
    if {[regexp {^C[0-9]+ (.*)$} $line -> rest]} {
        if {$first < 0} {set first $i}
        lappend caps $rest
    } elseif {$first >= 0 && [llength $caps] > 0 && ![info exists last]} {
        set last $i
    }
    incr i
}
if {$first < 0 || ![info exists last] || $last - $first != [llength $caps]} {
    error "core_merged.spice: the capacitors are not one block of lines"
}
set sorted {}
set n 0
foreach rest [lsort $caps] {
    lappend sorted "C$n $rest"
    incr n
}
set lines [lreplace $lines $first [expr {$last - 1}] {*}$sorted]
set f [open ../core_merged.spice w]
puts $f [join $lines "\n"]
close $f
quit -noprompt
