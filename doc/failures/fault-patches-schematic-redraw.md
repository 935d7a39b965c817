# Fault patches broken by the schematic redraw

The faults cmfb_wells_swapped and cmfb_low_detector_series are patches of xschem/rajo_cmfb.sch and layout/rajo_cmfb.tcl. When the CMFB schematic was redrawn in bands, its wires moved and `git apply --check` rejected both schematic hunks, so the faults would have failed to apply in CI.

Both schematic hunks were made again on the new sheet with the same change of circuit. The netlist of each patched copy differs from the product's in the same device lines as before: the four body nets of Msensep, Msensen, Mref1 and Mref2, and the source of Mbothp and the drain of Mbothn on a new net boths. A redraw of a schematic must be followed by `git apply --check` of every patch in tests/cases.
