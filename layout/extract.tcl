# Magic extraction of hacro_csa with wiring capacitance, finger by finger, for ngspice
drc off

# The cell is read back flat from its GDS. The hierarchical .mag extracts up to 240 fF more on
# VSS and 40 fF less on F1 and F2, and RZ becomes a resistor only where its poly and the top
# cell's EXTBlock hint are in one cell.
gds flatten 100000
gds read hacro_csa.gds
load hacro_csa
flatten hacro_csa_flat
load hacro_csa_flat
select top cell

extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice extresist off
file mkdir pex
ext2spice -o pex/hacro_csa.spice
quit -noprompt
