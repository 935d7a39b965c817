v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=pvdd lab=vdd}
C {iopin.sym} 0 1000 0 1 {name=pvss lab=vss}
C {ipin.sym} 40 640 0 0 {name=poutp lab=outp}
C {ipin.sym} 2880 640 0 1 {name=poutn lab=outn}
C {ipin.sym} 1460 560 1 0 {name=pvcm lab=vcm}
C {opin.sym} 2680 1470 0 0 {name=ptailwell lab=tailwell}
C {ipin.sym} 40 120 0 0 {name=pvbp lab=vbp}
C {ipin.sym} 800 80 0 0 {name=pvbt lab=vbt}
C {ipin.sym} 1160 3240 0 0 {name=pvbn lab=vbn}
C {ipin.sym} 800 200 0 0 {name=ppd lab=pd}
C {ipin.sym} 2440 1400 0 0 {name=ppdb lab=pdb}
T {sense pairs} 40 -180 0 0 0.4 0.4 {}
T {pair sources to kc when
off, no path from kc} 110 300 0 0 0.2 0.2 {}
T {drains the
sources to kc} 330 300 0 0 0.2 0.2 {}
T {straight from pd,
beats vcm falling
to vss} 500 290 0 0 0.2 0.2 {}
T {three unit B, 7.5 uA
per pair, sets the gain} 975 65 0 0 0.2 0.2 {}
T {tail switch, wide
for a small drop} 975 185 0 0 0.2 0.2 {}
T {small gate for a
fast turn-off} 975 305 0 0 0.2 0.2 {}
T {10 kohm, light
degeneration} 560 485 0 0 0.2 0.2 {}
T {same as Rsensep} 1115 520 0 0 0.2 0.2 {}
T {sense, well at outp, 20 um2,
w/l 20 keeps the source low} 410 680 0 0 0.2 0.2 {}
T {reference of the outp
pair, matched} 900 665 0 0 0.2 0.2 {}
T {one to one, cancels the
sense current at rest} 1010 860 0 0 0.2 0.2 {}
T {48 by 8 um, halves the share of
mirror mismatch in the common mode} 1435 925 0 0 0.2 0.2 {}
T {mirror gates to
vss when off} 1860 860 0 0 0.2 0.2 {}
T {same as Mtailp} 1945 65 0 1 0.2 0.2 {}
T {same as Mtailswp} 1945 185 0 1 0.2 0.2 {}
T {same as Mstarvp} 1945 305 0 1 0.2 0.2 {}
T {same as Mtailoffp} 2810 300 0 1 0.2 0.2 {}
T {same as Mstoffp} 2590 300 0 1 0.2 0.2 {}
T {same as Mtailpdp} 2420 290 0 1 0.2 0.2 {}
T {same as Rsensep} 2360 485 0 1 0.2 0.2 {}
T {same as Rref1} 1805 520 0 1 0.2 0.2 {}
T {sense, well at outn, matched} 2510 680 0 1 0.2 0.2 {}
T {reference of the outn
pair, matched} 2020 665 0 1 0.2 0.2 {}
T {overdrive starving} 60 1120 0 0 0.4 0.4 {}
T {an output below about 0.2 v opens its own pair tail at once and ties the pair sources to kc,
well before the detector acts} 60 1170 0 0 0.2 0.2 {}
T {about 0.6 uA,
sets trip and speed} 250 1450 0 0 0.2 0.2 {}
T {trips near 0.2 v at tt,
below the swing at ss} 170 1950 0 0 0.2 0.2 {}
T {low in power-down,
so Mlowp leaks nothing} 400 1950 0 0 0.2 0.2 {}
T {same as Mlowsrcp} 650 1450 0 0 0.2 0.2 {}
T {same as Mlowp} 570 1950 0 0 0.2 0.2 {}
T {same as Mlowoffp} 800 1950 0 0 0.2 0.2 {}
T {about 100 nA pull-up} 1095 1435 0 0 0.2 0.2 {}
T {bothb high in
power-down} 1360 1380 0 0 0.2 0.2 {}
T {either pair starved,
first input} 930 1740 0 0 0.2 0.2 {}
T {second input,
in parallel} 1270 1845 0 0 0.2 0.2 {}
T {removes the drop while either
pair is starved, so a low
output rises} 1360 1660 0 0 0.2 0.2 {}
T {clamp gates to vdd,
Mlimit off} 1650 1590 0 0 0.2 0.2 {}
T {clamp diode
on tailwell} 1920 1485 0 0 0.2 0.2 {}
T {five times Mgl, caps the drop near
1.5 rest drops, as the rail release
in rajo_ota2 frees the outputs} 2220 1495 0 0 0.2 0.2 {}
T {cascode, holds Mxq
at the diode vds} 1560 1720 0 0 0.2 0.2 {}
T {narrow, so kc sits at
the diode voltages} 2135 1740 0 0 0.2 0.2 {}
T {three fingers of four,
the rest of the load current} 2220 2045 0 0 0.2 0.2 {}
T {one finger of four,
clamp reference current} 1855 2085 0 0 0.2 0.2 {}
T {power-down pull-down} 1580 2005 0 0 0.2 0.2 {}
T {power-down pull-down} 2350 1720 0 0 0.2 0.2 {}
T {power-down pull-down} 2310 2005 0 0 0.2 0.2 {}
T {59 kohm, 1.05 times Rrw,
keeps the tailwell pole high} 1880 1360 0 0 0.2 0.2 {}
T {tailwell to vdd
in power-down} 2640 1380 0 0 0.2 0.2 {}
T {load and clamp} 1740 1120 0 0 0.4 0.4 {}
T {local cascode gates} 200 2480 0 0 0.4 0.4 {}
T {one unit B for the
local cascode gates} 800 2640 0 0 0.2 0.2 {}
T {65 kohm, with Rlb2
puts cg where vbnc is} 720 2815 0 0 0.2 0.2 {}
T {34 kohm, pg near the
input common mode} 720 2935 0 0 0.2 0.2 {}
T {copy of the
vbn cascode} 550 3120 0 0 0.2 0.2 {}
T {one nmos unit,
so nb follows vbn} 450 3290 0 0 0.2 0.2 {}
T {takes cg and pg down
through the resistors} 950 3145 0 0 0.2 0.2 {}
T {rest drop replica} 1160 2420 0 0 0.4 0.4 {}
T {the loop sets rw so that five tail units carry seven nmos units, as the first stage needs at balance,
and copies the current of Rrw into Rload} 1160 2470 0 0 0.2 0.2 {}
T {five unit B, the first-stage
tail in its own well} 1360 2640 0 0 0.2 0.2 {}
T {input pair density, holds
xr at the tail drain voltage} 1360 2825 0 0 0.2 0.2 {}
T {folding cascode copy, sinks
at the first-stage vds} 1360 3020 0 0 0.2 0.2 {}
T {seven nmos units, sinks
minus tops of the first stage} 950 3280 0 0 0.2 0.2 {}
T {1.35 pF to vdd, the dominant pole
of the loop. x starts high, so
ix rises from zero} 1360 2975 0 0 0.2 0.2 {}
T {x to vdd in power-down} 1530 2805 0 0 0.2 0.2 {}
T {x at one nmos vgs, inside both
cascode ranges at any supply} 1480 3100 0 0 0.2 0.2 {}
T {on vbp, above the largest ix.
vbt rings under overload} 1730 2625 0 0 0.2 0.2 {}
T {diode, four fingers
like Mxr} 1890 3090 0 0 0.2 0.2 {}
T {takes ix from Rrw, four fingers.
Mx0 and Mxq copy three and one} 2290 3090 0 0 0.2 0.2 {}
T {cascode, holds Mxr
near the kc voltage} 2290 2880 0 0 0.2 0.2 {}
T {power-down pull-down} 2050 3050 0 0 0.2 0.2 {}
T {Rload over 1.05, for the tops
and the vdd tail unit left out} 1980 2620 0 0 0.2 0.2 {}
T {power-down pull-down} 1450 3260 0 0 0.2 0.2 {}
T {cascode gate replica} 2400 2420 0 0 0.4 0.4 {}
T {about 1.2 uA, Mrepdiode
at the mirror density} 2700 2680 0 0 0.2 0.2 {}
T {one cascode finger} 2750 2990 0 0 0.2 0.2 {}
T {same density as
Mdiode and Mxd} 2700 3145 0 0 0.2 0.2 {}
T {power-down
pull-down} 2880 2900 0 0 0.2 0.2 {}
N 0 0 2920 0 {lab=vdd}
N 0 1000 2920 1000 {lab=vss}
N 900 50 900 0 {lab=vdd}
N 900 110 900 170 {lab=tailswp}
N 900 230 900 290 {lab=tailgp}
N 900 350 900 380 {lab=tailp}
N 960 320 960 0 {lab=vdd}
N 900 80 960 80 {lab=vdd}
N 900 200 960 200 {lab=vdd}
N 900 320 960 320 {lab=vdd}
N 800 80 860 80 {lab=vbt}
N 800 200 860 200 {lab=pd}
N 180 380 1100 380 {lab=tailp}
N 700 380 700 410 {lab=tailp}
N 1100 380 1100 510 {lab=tailp}
N 700 470 700 610 {lab=sensep}
N 1100 570 1100 610 {lab=refs1}
N 700 670 700 780 {lab=kc}
N 1100 670 1100 720 {lab=ref}
N 1100 720 1460 720 {lab=ref}
N 1100 640 1460 640 {lab=vcm}
N 180 380 180 410 {lab=tailp}
N 380 380 380 410 {lab=tailp}
N 580 380 580 410 {lab=tailp}
N 180 470 180 780 {lab=kc}
N 380 470 380 780 {lab=kc}
N 180 440 230 440 {lab=vss}
N 380 440 430 440 {lab=vss}
N 580 440 600 440 {lab=vss}
N 600 440 600 470 {lab=vss}
N 600 470 580 470 {lab=vss}
N 180 780 700 780 {lab=kc}
N 700 640 40 640 {lab=outp}
N 2020 50 2020 0 {lab=vdd}
N 2020 110 2020 170 {lab=tailswn}
N 2020 230 2020 290 {lab=tailgn}
N 2020 350 2020 380 {lab=tailn}
N 1960 320 1960 0 {lab=vdd}
N 2020 80 1960 80 {lab=vdd}
N 2020 200 1960 200 {lab=vdd}
N 2020 320 1960 320 {lab=vdd}
N 2740 380 1820 380 {lab=tailn}
N 2220 380 2220 410 {lab=tailn}
N 1820 380 1820 510 {lab=tailn}
N 2220 470 2220 610 {lab=sensen}
N 1820 570 1820 610 {lab=refs2}
N 2220 670 2220 780 {lab=kc}
N 1820 670 1820 720 {lab=ref}
N 1820 720 1460 720 {lab=ref}
N 1820 640 1460 640 {lab=vcm}
N 2740 380 2740 410 {lab=tailn}
N 2540 380 2540 410 {lab=tailn}
N 2340 380 2340 410 {lab=tailn}
N 2740 470 2740 780 {lab=kc}
N 2540 470 2540 780 {lab=kc}
N 2740 440 2690 440 {lab=vss}
N 2540 440 2490 440 {lab=vss}
N 2340 440 2320 440 {lab=vss}
N 2320 440 2320 470 {lab=vss}
N 2320 470 2340 470 {lab=vss}
N 2740 780 2220 780 {lab=kc}
N 2220 640 2880 640 {lab=outn}
N 700 780 2220 780 {lab=kc}
N 2740 780 2920 780 {lab=kc}
N 1460 560 1460 640 {lab=vcm}
N 1360 850 1360 780 {lab=kc}
N 1560 850 1560 720 {lab=ref}
N 1400 880 1520 880 {lab=ref}
N 1560 830 1500 830 {lab=ref}
N 1500 830 1500 880 {lab=ref}
N 1560 810 1760 810 {lab=ref}
N 1760 810 1760 850 {lab=ref}
N 1360 910 1360 1000 {lab=vss}
N 1360 880 1340 880 {lab=vss}
N 1340 880 1340 920 {lab=vss}
N 1340 920 1360 920 {lab=vss}
N 1560 910 1560 1000 {lab=vss}
N 1560 880 1580 880 {lab=vss}
N 1580 880 1580 920 {lab=vss}
N 1580 920 1560 920 {lab=vss}
N 1760 910 1760 1000 {lab=vss}
N 1760 880 1780 880 {lab=vss}
N 1780 880 1780 920 {lab=vss}
N 1780 920 1760 920 {lab=vss}
N -40 1300 2920 1300 {lab=vdd}
N -40 2300 2920 2300 {lab=vss}
N 240 1370 240 1300 {lab=vdd}
N 240 1400 260 1400 {lab=vdd}
N 260 1400 260 1360 {lab=vdd}
N 260 1360 240 1360 {lab=vdd}
N 240 1430 240 1870 {lab=lowp}
N 240 1930 240 2300 {lab=vss}
N 240 1900 260 1900 {lab=vss}
N 260 1900 260 1940 {lab=vss}
N 260 1940 240 1940 {lab=vss}
N 240 1820 420 1820 {lab=lowp}
N 420 1820 420 1870 {lab=lowp}
N 420 1930 420 2300 {lab=vss}
N 420 1900 440 1900 {lab=vss}
N 440 1900 440 1940 {lab=vss}
N 440 1940 420 1940 {lab=vss}
N 640 1370 640 1300 {lab=vdd}
N 640 1400 660 1400 {lab=vdd}
N 660 1400 660 1360 {lab=vdd}
N 660 1360 640 1360 {lab=vdd}
N 640 1430 640 1870 {lab=lown}
N 640 1930 640 2300 {lab=vss}
N 640 1900 660 1900 {lab=vss}
N 660 1900 660 1940 {lab=vss}
N 660 1940 640 1940 {lab=vss}
N 640 1820 820 1820 {lab=lown}
N 820 1820 820 1870 {lab=lown}
N 820 1930 820 2300 {lab=vss}
N 820 1900 840 1900 {lab=vss}
N 840 1900 840 1940 {lab=vss}
N 840 1940 820 1940 {lab=vss}
N 1080 1370 1080 1300 {lab=vdd}
N 1080 1400 1100 1400 {lab=vdd}
N 1100 1400 1100 1360 {lab=vdd}
N 1100 1360 1080 1360 {lab=vdd}
N 1260 1370 1260 1300 {lab=vdd}
N 1260 1400 1280 1400 {lab=vdd}
N 1280 1400 1280 1360 {lab=vdd}
N 1280 1360 1260 1360 {lab=vdd}
N 1080 1830 1080 2300 {lab=vss}
N 1080 1800 1100 1800 {lab=vss}
N 1100 1800 1100 1840 {lab=vss}
N 1100 1840 1080 1840 {lab=vss}
N 1260 1830 1260 2300 {lab=vss}
N 1260 1800 1280 1800 {lab=vss}
N 1280 1800 1280 1840 {lab=vss}
N 1280 1840 1260 1840 {lab=vss}
N 1080 1430 1080 1770 {lab=bothb}
N 1260 1430 1260 1470 {lab=bothb}
N 1260 1470 1080 1470 {lab=bothb}
N 1260 1770 1260 1730 {lab=bothb}
N 1260 1730 1080 1730 {lab=bothb}
N 1460 1520 1460 1300 {lab=vdd}
N 1460 1550 1480 1550 {lab=vdd}
N 1480 1550 1480 1510 {lab=vdd}
N 1480 1510 1460 1510 {lab=vdd}
N 1460 1580 1460 1640 {lab=gl}
N 1640 1520 1640 1300 {lab=vdd}
N 1640 1550 1660 1550 {lab=vdd}
N 1660 1550 1660 1510 {lab=vdd}
N 1660 1510 1640 1510 {lab=vdd}
N 1640 1580 1640 1640 {lab=gl}
N 1080 1550 1420 1550 {lab=bothb}
N 1460 1640 1840 1640 {lab=gl}
N 1840 1470 1840 1510 {lab=tailwell}
N 1840 1540 1820 1540 {lab=tailwell}
N 1820 1540 1820 1500 {lab=tailwell}
N 1820 1500 1840 1500 {lab=tailwell}
N 2120 1470 2120 1510 {lab=tailwell}
N 2120 1540 2140 1540 {lab=tailwell}
N 2140 1540 2140 1500 {lab=tailwell}
N 2140 1500 2120 1500 {lab=tailwell}
N 1840 1570 1840 1670 {lab=gl}
N 2120 1570 2120 1670 {lab=kd}
N 1880 1540 2080 1540 {lab=gl}
N 1840 1600 1900 1600 {lab=gl}
N 1900 1600 1900 1540 {lab=gl}
N 1880 1700 2080 1700 {lab=vc}
N 1840 1730 1840 2030 {lab=gq}
N 2120 1730 2120 2030 {lab=kc}
N 1880 2060 2080 2060 {lab=ixd}
N 1840 2090 1840 2300 {lab=vss}
N 1840 2060 1820 2060 {lab=vss}
N 1820 2060 1820 2100 {lab=vss}
N 1820 2100 1840 2100 {lab=vss}
N 2120 2090 2120 2300 {lab=vss}
N 2120 2060 2140 2060 {lab=vss}
N 2140 2060 2140 2100 {lab=vss}
N 2140 2100 2120 2100 {lab=vss}
N 1840 1700 1740 1700 {lab=vss}
N 2120 1700 2220 1700 {lab=vss}
N 1840 1900 1640 1900 {lab=gq}
N 1640 1900 1640 1930 {lab=gq}
N 1640 1990 1640 2300 {lab=vss}
N 1640 1960 1660 1960 {lab=vss}
N 1660 1960 1660 2000 {lab=vss}
N 1660 2000 1640 2000 {lab=vss}
N 2120 1620 2340 1620 {lab=kd}
N 2340 1620 2340 1650 {lab=kd}
N 2340 1680 2360 1680 {lab=vss}
N 2360 1680 2360 1710 {lab=vss}
N 2360 1710 2340 1710 {lab=vss}
N 2120 1900 2460 1900 {lab=kc}
N 2300 1900 2300 1930 {lab=kc}
N 2300 1990 2300 2300 {lab=vss}
N 2300 1960 2320 1960 {lab=vss}
N 2320 1960 2320 2000 {lab=vss}
N 2320 2000 2300 2000 {lab=vss}
N 2300 1370 2300 1300 {lab=vdd}
N 2540 1370 2540 1300 {lab=vdd}
N 2540 1400 2560 1400 {lab=vdd}
N 2560 1400 2560 1360 {lab=vdd}
N 2560 1360 2540 1360 {lab=vdd}
N 2440 1400 2500 1400 {lab=pdb}
N 1840 1470 2680 1470 {lab=tailwell}
N 2300 1430 2300 1470 {lab=tailwell}
N 2540 1430 2540 1470 {lab=tailwell}
N -40 2600 2920 2600 {lab=vdd}
N -40 3400 2920 3400 {lab=vss}
N 700 2670 700 2600 {lab=vdd}
N 700 2700 720 2700 {lab=vdd}
N 720 2700 720 2660 {lab=vdd}
N 720 2660 700 2660 {lab=vdd}
N 700 2730 700 2810 {lab=cg}
N 700 2870 700 2930 {lab=pg}
N 700 2990 700 3070 {lab=nb}
N 700 3130 700 3210 {lab=nbs}
N 700 3270 700 3400 {lab=vss}
N 700 3240 680 3240 {lab=vss}
N 680 3240 680 3280 {lab=vss}
N 680 3280 700 3280 {lab=vss}
N 700 3100 760 3100 {lab=vss}
N 700 2770 530 2770 {lab=cg}
N 530 2770 530 3100 {lab=cg}
N 530 3100 660 3100 {lab=cg}
N 700 3030 940 3030 {lab=nb}
N 940 3030 940 3070 {lab=nb}
N 820 3030 820 3240 {lab=nb}
N 820 3240 740 3240 {lab=nb}
N 940 3130 940 3400 {lab=vss}
N 940 3100 960 3100 {lab=vss}
N 960 3100 960 3140 {lab=vss}
N 960 3140 940 3140 {lab=vss}
N 1260 2670 1260 2600 {lab=vdd}
N 1260 2730 1260 2810 {lab=xr}
N 1260 2840 1280 2840 {lab=xr}
N 1280 2840 1280 2800 {lab=xr}
N 1280 2800 1260 2800 {lab=xr}
N 1260 2870 1260 3050 {lab=x}
N 1260 3110 1260 3210 {lab=n1}
N 1260 3270 1260 3400 {lab=vss}
N 1260 3240 1280 3240 {lab=vss}
N 1280 3240 1280 3280 {lab=vss}
N 1280 3280 1260 3280 {lab=vss}
N 1160 3240 1220 3240 {lab=vbn}
N 1260 3080 1360 3080 {lab=vss}
N 700 2900 1140 2900 {lab=pg}
N 1140 2900 1140 2840 {lab=pg}
N 1140 2840 1220 2840 {lab=pg}
N 700 2770 1180 2770 {lab=cg}
N 1180 2770 1180 3080 {lab=cg}
N 1180 3080 1220 3080 {lab=cg}
N 1260 2960 1640 2960 {lab=x}
N 1640 2960 1640 3020 {lab=x}
N 1640 3020 1660 3020 {lab=x}
N 1600 2870 1600 2850 {lab=vdd}
N 1600 2900 1620 2900 {lab=vdd}
N 1620 2900 1620 2860 {lab=vdd}
N 1620 2860 1600 2860 {lab=vdd}
N 1600 2930 1600 2960 {lab=x}
N 1260 3160 1440 3160 {lab=n1}
N 1440 3160 1440 3190 {lab=n1}
N 1440 3250 1440 3400 {lab=vss}
N 1440 3220 1460 3220 {lab=vss}
N 1460 3220 1460 3260 {lab=vss}
N 1460 3260 1440 3260 {lab=vss}
N 1820 2670 1820 2600 {lab=vdd}
N 1820 2730 1820 2760 {lab=rw}
N 1260 2700 1320 2700 {lab=rw}
N 1320 2700 1320 2760 {lab=rw}
N 1320 2760 2260 2760 {lab=rw}
N 1700 2670 1700 2600 {lab=vdd}
N 1700 2700 1720 2700 {lab=vdd}
N 1720 2700 1720 2640 {lab=vdd}
N 1720 2640 1700 2640 {lab=vdd}
N 1700 2730 1700 2930 {lab=ixd}
N 1700 2930 1700 2990 {lab=ixd}
N 1700 3050 1700 3400 {lab=vss}
N 1700 3020 1720 3020 {lab=vss}
N 1720 3020 1720 3080 {lab=vss}
N 1720 3080 1700 3080 {lab=vss}
N 1700 2930 2200 2930 {lab=ixd}
N 1820 2930 1820 3020 {lab=ixd}
N 1820 3020 1840 3020 {lab=ixd}
N 1880 2930 1880 2990 {lab=ixd}
N 1880 3050 1880 3400 {lab=vss}
N 1880 3020 1900 3020 {lab=vss}
N 1900 3020 1900 3080 {lab=vss}
N 1900 3080 1880 3080 {lab=vss}
N 2060 2930 2060 2960 {lab=ixd}
N 2060 3020 2060 3400 {lab=vss}
N 2060 2990 2080 2990 {lab=vss}
N 2080 2990 2080 3030 {lab=vss}
N 2080 3030 2060 3030 {lab=vss}
N 2200 2930 2200 3020 {lab=ixd}
N 2200 3020 2220 3020 {lab=ixd}
N 2260 2760 2260 2810 {lab=rw}
N 2260 2870 2260 2990 {lab=xs}
N 2260 2840 2360 2840 {lab=vss}
N 2260 3050 2260 3400 {lab=vss}
N 2260 3020 2280 3020 {lab=vss}
N 2280 3020 2280 3080 {lab=vss}
N 2280 3080 2260 3080 {lab=vss}
N 2600 2670 2600 2600 {lab=vdd}
N 2600 2700 2620 2700 {lab=vdd}
N 2620 2700 2620 2660 {lab=vdd}
N 2620 2660 2600 2660 {lab=vdd}
N 2600 2730 2600 2970 {lab=vc}
N 2600 3030 2600 3130 {lab=repd}
N 2600 3190 2600 3400 {lab=vss}
N 2600 3160 2620 3160 {lab=vss}
N 2620 3160 2620 3200 {lab=vss}
N 2620 3200 2600 3200 {lab=vss}
N 2600 3000 2700 3000 {lab=vss}
N 2600 2940 2540 2940 {lab=vc}
N 2540 2940 2540 3000 {lab=vc}
N 2540 3000 2560 3000 {lab=vc}
N 2600 3100 2540 3100 {lab=repd}
N 2540 3100 2540 3160 {lab=repd}
N 2540 3160 2560 3160 {lab=repd}
N 2600 2850 2780 2850 {lab=vc}
N 2780 2850 2780 2890 {lab=vc}
N 2780 2920 2800 2920 {lab=vss}
N 2800 2920 2800 2950 {lab=vss}
N 2800 2950 2780 2950 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 80 0 0 {name=Mtailp l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=Mtailswp l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=Mstarvp l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 440 0 0 {name=Rsensep w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 540 0 1 {name=Rref1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 1 {name=Msensep l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=Mref1 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=Mtailoffp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=Mstoffp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=Mtailpdp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 80 0 1 {name=Mtailn l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 200 0 1 {name=Mtailswn l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 320 0 1 {name=Mstarvn l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2220 440 0 1 {name=Rsensen w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 540 0 0 {name=Rref2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 640 0 0 {name=Msensen l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 640 0 1 {name=Mref2 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 440 0 1 {name=Mtailoffn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 440 0 1 {name=Mstoffn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 440 0 1 {name=Mtailpdn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 880 0 0 {name=Mdiode l=8u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 880 0 1 {name=Mmirror l=8u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 880 0 0 {name=Mrefoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=Mlimit l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1700 0 0 {name=Mcasc l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2060 0 0 {name=Mx0 l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1540 0 1 {name=Mgl l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1700 0 1 {name=Mxqc l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2060 0 1 {name=Mxq l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2300 1400 0 1 {name=Rload w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1400 0 0 {name=Mwellon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1680 0 0 {name=Mkdoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1960 0 0 {name=Mkcoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1550 0 0 {name=Mglon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1550 0 0 {name=Mbothgl l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1960 0 0 {name=Mgqoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1400 0 0 {name=Mbothsrc l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1400 0 0 {name=Mbothon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1800 0 0 {name=Mbothp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1800 0 0 {name=Mbothn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=Mlowsrcp l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1900 0 0 {name=Mlowp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=Mlowoffp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1400 0 0 {name=Mlowsrcn l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1900 0 0 {name=Mlown l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=Mlowoffn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 2700 0 0 {name=Mrepsrc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 3000 0 0 {name=Mrepcasc l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 3160 0 0 {name=Mrepdiode l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2920 0 0 {name=Mvcoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1820 2700 0 0 {name=Rrw w=0.5e-6 l=109.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2700 0 0 {name=Mgsrc l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3020 0 0 {name=Mg l=4u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2840 0 0 {name=Mxrc l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3020 0 0 {name=Mxr l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3020 0 0 {name=Mxd l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2990 0 0 {name=Mixdoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2700 0 0 {name=Mrep l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2840 0 0 {name=Mrepc l=0.7u w=98u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3080 0 0 {name=Mrepsinkc l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3240 0 0 {name=Mrepsink l=4u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 2930 0 0 {name=Cx model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2900 0 0 {name=Mxon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3220 0 0 {name=Mn1off l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2700 0 0 {name=Mlb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 2840 0 1 {name=Rlb1 w=0.5e-6 l=127e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 2960 0 1 {name=Rlb2 w=0.5e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3100 0 0 {name=Mlbc l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3240 0 1 {name=Mlbd l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3100 0 0 {name=Mnboff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 320 0 0 {name=l1 sig_type=std_logic lab=lowp}
C {lab_wire.sym} 900 140 0 0 {name=l2 sig_type=std_logic lab=tailswp}
C {lab_wire.sym} 900 260 0 0 {name=l3 sig_type=std_logic lab=tailgp}
C {lab_wire.sym} 1010 380 0 0 {name=l4 sig_type=std_logic lab=tailp}
C {lab_wire.sym} 700 480 3 0 {name=l5 sig_type=std_logic lab=sensep}
C {lab_wire.sym} 1100 590 0 1 {name=l6 sig_type=std_logic lab=refs1}
C {lab_pin.sym} 740 640 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 440 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 440 0 0 {name=l10 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 540 440 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 230 440 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 440 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 470 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 80 0 1 {name=l15 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 200 0 1 {name=l16 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2060 320 0 1 {name=l17 sig_type=std_logic lab=lown}
C {lab_wire.sym} 2020 140 0 1 {name=l18 sig_type=std_logic lab=tailswn}
C {lab_wire.sym} 2020 260 0 1 {name=l19 sig_type=std_logic lab=tailgn}
C {lab_wire.sym} 1910 380 0 0 {name=l20 sig_type=std_logic lab=tailn}
C {lab_wire.sym} 2220 480 3 0 {name=l21 sig_type=std_logic lab=sensen}
C {lab_wire.sym} 1820 590 0 0 {name=l22 sig_type=std_logic lab=refs2}
C {lab_pin.sym} 2180 640 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 440 0 1 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2580 440 0 1 {name=l26 sig_type=std_logic lab=lown}
C {lab_pin.sym} 2380 440 0 1 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2690 440 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2490 440 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 470 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 780 0 1 {name=l31 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1720 880 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1210 720 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_wire.sym} 1210 780 0 0 {name=l34 sig_type=std_logic lab=kc}
C {lab_pin.sym} -40 1300 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 2300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1400 0 0 {name=l37 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 200 1900 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1900 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_wire.sym} 240 1630 0 1 {name=l40 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 600 1400 0 0 {name=l41 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 600 1900 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 1900 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_wire.sym} 640 1630 0 1 {name=l44 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1040 1400 0 0 {name=l45 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1220 1400 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1040 1800 0 0 {name=l47 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1220 1800 0 0 {name=l48 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1600 1550 0 0 {name=l49 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1180 1550 0 0 {name=l50 sig_type=std_logic lab=bothb}
C {lab_pin.sym} 1740 1700 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1700 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 1700 0 0 {name=l53 sig_type=std_logic lab=vc}
C {lab_wire.sym} 1980 2060 0 0 {name=l54 sig_type=std_logic lab=ixd}
C {lab_wire.sym} 1980 1540 0 0 {name=l55 sig_type=std_logic lab=gl}
C {lab_wire.sym} 1840 1900 0 0 {name=l56 sig_type=std_logic lab=gq}
C {lab_pin.sym} 1600 1960 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2340 1710 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1680 0 0 {name=l59 sig_type=std_logic lab=pd}
C {lab_wire.sym} 2210 1620 0 0 {name=l60 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2260 1960 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2460 1900 0 1 {name=l62 sig_type=std_logic lab=kc}
C {lab_pin.sym} -40 2600 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 3400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=l65 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 760 3100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 3100 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_wire.sym} 700 3170 0 1 {name=l68 sig_type=std_logic lab=nbs}
C {lab_wire.sym} 890 3030 0 0 {name=l69 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 2700 0 0 {name=l70 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1360 3080 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1260 2770 0 0 {name=l72 sig_type=std_logic lab=xr}
C {lab_wire.sym} 1260 3160 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1020 2770 0 0 {name=l74 sig_type=std_logic lab=cg}
C {lab_wire.sym} 1020 2900 0 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 2900 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1340 2960 0 0 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 2850 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 2900 0 0 {name=l79 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1400 3220 0 0 {name=l80 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1560 2760 0 0 {name=l81 sig_type=std_logic lab=rw}
C {lab_pin.sym} 1660 2700 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 2990 0 0 {name=l83 sig_type=std_logic lab=pd}
C {lab_wire.sym} 2140 2930 0 0 {name=l84 sig_type=std_logic lab=ixd}
C {lab_pin.sym} 2220 2840 0 0 {name=l91 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2360 2840 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2260 2940 0 0 {name=l93 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2560 2700 0 0 {name=l85 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2700 3000 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 2950 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 2920 0 0 {name=l88 sig_type=std_logic lab=pd}
C {lab_wire.sym} 2600 2800 0 0 {name=l89 sig_type=std_logic lab=vc}
C {lab_wire.sym} 2600 3070 0 0 {name=l90 sig_type=std_logic lab=repd}
