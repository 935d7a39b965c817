# Folding cascode out of saturation at ff

In the first cut the NMOS folding cascodes of rajo_ota1 were sg13_lv_nmos w=4u l=1u at 10 uA, and the second-stage common sources of rajo_ota2 were w=4u l=0.3u. At ff, 1.32 V, 85 C the first-stage outputs sat at 376 mV with the folding nodes at 215 mV. The cascodes then had 161 mV across them against a saturation voltage of 184 mV, a margin of -23 mV, and the DC gain fell to 70 dB.

## Cause

The first-stage output level is set by the gate voltage of the second stage, which is lowest at ff and 85 C. The folding node is held near 0.22 V by vbnc, so the cascode gets only the difference, and a narrow cascode in moderate inversion needs more than that.

## Fix

The cascodes were widened to w=8u l=1u ng=2, which lowers their saturation voltage, and the second-stage devices were narrowed to w=3.5u l=0.3u, which raises o1 to 392 mV at ff. The cascode margin is now +14 mV at ff and +21 mV at ff with a 1.08 V supply, and the gain at ff is 74.7 dB. The second-stage transconductance fell from 522 uS to 496 uS at tt, and the phase margin stayed above 69 deg. Note that vbnc must be made for the new cascode density (W/L = 8 at 10 uA, which is W/L = 2 per 2.5 uA at L = 1 um). The margin at ff remains thin and is printed by the ota_op testbench (ota1_xm7_margin_mv).

Every figure in this note is from the schematic netlists, simulated with the block decks ota_op and ota_openloop of benches/blocks (make block), whose bias lines and common-mode loop are ideal test fixtures.
