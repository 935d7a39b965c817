# rajo_cmfb rest drop replica at slow, hot, low supply with bcs passives

The replica's high-impedance node x drove the gate of a PMOS (Mx, 2 um by 2 um) whose source was rw, so x sat one PMOS source-gate voltage below rw and followed the supply. The range in which both replica cascodes stay saturated is set from ground instead: n1 (the sink cascode's source) from below and xr (the tail replica's drain) from above. At ss, 1.08 V, 85 C with bcs passives x sat at 0.259 V with n1 at 0.175 V, so Mrepsinkc kept 85 mV and left saturation. The replica loop's DC gain fell to 7 dB (36 dB at tt), the replica stopped following the first stage's balance drop, and the swing testbench gave 32.8 mV of common-mode error with 24.9 mV at rest. At ff, 1.32 V, 85 C with wcs passives x sat 42 mV below xr, at the other end of the range. A wider Mx (8 um by 1 um) raised x to 0.447 V at the slow crossing (11.4 mV at rest) but left Mrepc 10 mV at ff, 1.32 V, 85 C with wcs passives (26.6 mV at rest), so no size of a PMOS on rw serves both ends.

x now drives an NMOS (Mg, 0.7 um by 4 um) that takes part of the current of a source on vbp (Mgsrc, 7 um by 4 um). The rest flows in the diode Mxd, and Mxr, cascoded by Mxrc, draws the same current from rw through Rrw. A rise of x lowers that current, as the PMOS did, and x sits at one NMOS gate-source voltage near its zero temperature coefficient, 0.40 V to 0.57 V over the five CI corners and the six crossings, where Mrepsinkc keeps at least 238 mV and Mrepc at least 135 mV. The loop's DC gain is 34 dB to 41 dB and its phase margin 63 to 76 degrees at those eleven corners, with the loop broken at the gate of Mg in the gain of -2 network at rest.

Five trials did not stay. Their figures are the tailwell drop's peak in the swing testbench, set when both outputs are overdriven high. Trials 2 to 4 had Mgsrc on vbt.

1. Mgsrc on vbt, which rings by about 15 mV in that overdrive. The source current fell while the replica asked for more, and the peak was 267 mV at ff and 274 mV at the slow crossing (in that trial the mirror devices were 2 um long). vbp moves by about 3.5 mV in the same event, and the peaks are 242 mV and 262 mV.
2. Mgsrc on vbt through a 500 kOhm, 1 pF low-pass. The peaks fell to 234 mV and 252 mV, but the source then came up late after pd fell, and the common mode was still 30.4 mV off 2 us after wake-up at the slow crossing.
3. A 20 kOhm resistor in series with Cx, for a zero near the loop's crossover. The phase margin rose to 67 to 80 degrees, but current into x then moves x at once, and the peak was 273 mV at the slow crossing.
4. A slower loop, with Cx 35 um square or Mg twice as long and no zero (52 to 102 degrees of phase margin). The peaks rose to 284 mV to 291 mV, as the loop answered the fall of the source later.
5. Cx 35 um square with the final devices, for more phase margin. The kit's cap_cmim generator draws at most 30 um, and the 30 um square (1.35 pF) leaves 63 degrees at tt, so one capacitor stays.

The sizing runs used the extracted netlist of the earlier layout with the new devices edited in by hand, in the swing testbench and in a rest deck at the eleven corners. The loop gains, phase margins and levels of x above are from decks run by hand on the extracted view of the present layout, and the final figures from the testbenches on the same view: output_cm is 13.2 mV at ss, 1.08 V, 85 C with bcs passives, 5.5 mV at ss, 1.08 V, -20 C with bcs passives and 18.0 mV at ff, 1.32 V, 85 C with wcs passives, and 14.3 mV at ff among the CI corners (make datasheet at commit c64178f).
