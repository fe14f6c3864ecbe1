# Magic extraction of hacro_csa: EXTRACT_MODE=lvs for netgen, pex for ngspice with wiring capacitance
set mode $env(EXTRACT_MODE)
drc off
load hacro_csa
select top cell
extract do local
extract no resistance
extract no adjust
if {$mode eq "lvs"} {
    extract no capacitance
    extract no coupling
} else {
    extract do capacitance
    extract do coupling
}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
if {$mode eq "pex"} {
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice merge conservative
}
file mkdir $mode
ext2spice -o $mode/hacro_csa.spice
quit -noprompt
