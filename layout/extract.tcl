# SMDAC core extraction

# Read the drawn core and make its labels ports, in the schematic's order
crashbackups stop
drc off
gds read build/layout/smdac_core.gds
load smdac_core
select top cell
expand

set schematic [open spice/smdac_core.spice]
set header ""
set inside 0
while {[gets $schematic line] >= 0} {
    if {[string match ".subckt smdac_core *" $line]} {
        set header [lrange $line 2 end]
        set inside 1
    } elseif {$inside && [string match "+*" $line]} {
        lappend header {*}[string range $line 1 end]
    } elseif {$inside} {
        break
    }
}
close $schematic
if {$header eq ""} { error "no .subckt smdac_core in spice/smdac_core.spice" }

set index 1
foreach name $header {
    if {[catch {findlabel $name} problem]} { error "port $name: $problem" }
    port make $index
    incr index
}

# Extract coupling capacitance, no resistance, beside the layout
# The drawn units of each device merge back into one instance with M, so a simulation
# evaluates each device once instead of once a finger.
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o smdac_core.ext.spice
quit -noprompt
