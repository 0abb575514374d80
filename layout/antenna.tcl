# Magic's antenna check on one drawn block, with the kit's rules from sky130A.tech.
# The block's GDS (or a script that draws it) and its name come from the environment,
# and the result is one line: "CELL: antenna violations N". A block that cannot be read
# or is empty prints no such line.
set cell $env(ANTENNA_CELL)
set source_file [file normalize [expr {[info exists env(ANTENNA_GDS)] ? $env(ANTENNA_GDS) : $env(ANTENNA_SCRIPT)}]]
set work [file join [pwd] build antenna $cell]
file mkdir $work
cd $work
drc off

if {![file exists $source_file]} {
    puts "$cell: $source_file not found"
    quit -noprompt
}
if {[info exists env(ANTENNA_GDS)]} {
    gds read $source_file
    load $cell
} else {
    source $source_file
}

select top cell
lassign [box values] x0 y0 x1 y1
if {$x1 <= $x0 || $y1 <= $y0 || [llength [cellname list children $cell]] == 0} {
    puts "$cell: empty cell"
    quit -noprompt
}

extract do local
extract all
antennacheck
puts "$cell: antenna violations [feedback count]"
quit -noprompt
