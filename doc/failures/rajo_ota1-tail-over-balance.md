# First-stage tail above balance with tailwell at vdd

The first cut of rajo_ota1 had a tail of eight unit B devices, six on tailwell and two in a well at vdd, sized for the nominal 20 uA. In the open-loop testbench at tt the outputs sat at 20 mV, o1p and o1n at 0.91 V, and the common-mode stand-in was pinned at its vdd limit.

## Cause

The folding sinks run at a drain voltage of 0.22 V, below the gate voltage of the diode that sets vbn, so each carries 19.4 uA rather than 20 uA. The tail devices see more drain voltage than the vbt diode, so each carries slightly more than 2.5 uA. With tailwell at vdd the tail therefore gave 20.3 uA against a balance of about 19.4 uA. Forward bias of tailwell can only raise the tail current, so no CMFB drop could balance the stage.

## Fix

The tail is now six unit B devices, five on tailwell (five sixths of the width) and one at vdd. With tailwell at vdd it carries 15.0 uA at tt, and the balance of 19.2 uA is reached with tailwell 115 mV below vdd. The balance drop stays between 86 mV and 142 mV over the corners and crossings that were run. The tail current with tailwell at vdd and the balance drop are printed by the ota_op testbench (tail_vdd_ua, tail_ua, tailwell_drop_mv).

Every figure in this note is from the schematic netlists, simulated with the block decks ota_op and ota_openloop of benches/blocks (make block), whose bias lines and common-mode loop are ideal test fixtures.
