# rajo_cmfb layout after the replica's gain stage was added

## Cause

The first layout with the new replica devices put Mxr, Mg and Mxrc in the band of the replica's NMOS devices, beside Mxq and Mx0. That band grew from 70.4 um to 97.0 um wide, the widest of the block, and every band is centred on it, so the bounding box grew from 14150 um2 to 20104 um2. The same run failed LVS on Cx: the schematic asked for a 35 um square (1225 um2) and the kit's cap_cmim generator drew 30 um (900 um2), its largest.

## Fix

The copies of ix have a band of their own between the wells and the replica's NMOS devices: Mxq, Mx0 and Mxr side by side, so that the three copies stay together, then Mxd, Mg, Mxrc and the power-down switch of ixd. The widest band is then the passives at 67.6 um, and the block is 14707 um2. Cx is 30 um square in both views, and the replica loop keeps 63 degrees of phase margin at tt with it.

The widths are from a copy of layout/rajo_cmfb.tcl that printed each band's width, run by hand in Magic. The areas and the LVS result are from signoff run of signoff/rajo_cmfb.toml on the drawn layout (the area figure area_um2), and the phase margin from a deck run by hand on the extracted view, as in rajo_cmfb-replica-level.md.
