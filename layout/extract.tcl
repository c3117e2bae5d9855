# merged netlist of a drawn block: parallel units as one device with M equal to the count

set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
foreach name $env(PORTS) {
    findlabel $name
    port make
}

extract no resistance
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o $cell.spice
quit -noprompt
