# netgen set-up: the kit's, with room for the filter meanders' bends. Magic gives a meander's length
# along its centre line, about 1% over the sum of its stripes that the schematic's l and b give.
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
foreach circuit {1 2} {
    if {[lsearch [cells list -all -circuit$circuit] rppd] >= 0} {
        property "-circuit$circuit rppd" tolerance {l 0.02} {w 0.01}
    }
}
