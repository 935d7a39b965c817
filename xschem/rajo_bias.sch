v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 800 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 400 0 0 {name=p3 lab=pd}
C {opin.sym} 320 400 0 0 {name=p4 lab=pdb}
C {opin.sym} 1660 1280 0 0 {name=p5 lab=vbp}
C {opin.sym} 2360 1280 0 0 {name=p6 lab=vbt}
C {opin.sym} 1220 3040 0 0 {name=p7 lab=vbpc}
C {opin.sym} 820 1800 0 0 {name=p8 lab=vbn}
C {opin.sym} 940 1260 0 0 {name=p9 lab=vbnc}
C {opin.sym} 1240 2860 0 1 {name=p10 lab=vcm}
T {pdb} 40 -120 0 0 0.4 0.4 {}
T {pdb rises in about 1 ns
into 0.3 pf of switch gates} 30 200 0 0 0.2 0.2 {}
T {pdb pull-down} 200 560 0 0 0.2 0.2 {}
T {start-up latch} 540 -120 0 0 0.4 0.4 {}
T {weaker than M10, so start
wins on a supply ramp} 540 150 0 0 0.2 0.2 {}
T {latch pull-down} 440 505 0 0 0.2 0.2 {}
T {weak, so M11 wins} 975 22 0 0 0.2 0.2 {}
T {arms the latch
in power-down} 1260 80 0 0 0.2 0.2 {}
T {wide and short to sense
the core current on ngate} 710 345 0 0 0.2 0.2 {}
T {switch, short leaks least} 970 530 0 0 0.2 0.2 {}
T {nbs to vdd, so M11
holds no voltage} 1260 360 0 0 0.2 0.2 {}
T {long, limits
kick current} 1410 140 0 0 0.2 0.2 {}
T {off in power-down,
narrow against leakage} 1550 505 0 0 0.2 0.2 {}
T {kick to vdd
in power-down} 1730 295 0 0 0.2 0.2 {}
T {core} 2020 -120 0 0 0.4 0.4 {}
T {core mirror at iu/2,
short for a light
pgate} 1740 100 0 0 0.2 0.2 {}
T {diode, as M1} 2280 80 0 0 0.2 0.2 {}
T {w/l 4 in weak
inversion gives the
constant-gm law} 1995 425 0 0 0.2 0.2 {}
T {switch, short
leaks least} 2320 225 0 0 0.2 0.2 {}
T {four times M3, so R1
sees n vt ln4} 2195 440 0 0 0.2 0.2 {}
T {45k sets iu to
2.5 ua at tt} 2195 680 0 0 0.2 0.2 {}
T {ngate to vss} 1850 580 0 0 0.2 0.2 {}
T {pgate to vdd} 2640 100 0 0 0.2 0.2 {}
T {ncas to vss} 2640 350 0 0 0.2 0.2 {}
T {vbn and vbnc} 220 980 0 0 0.4 0.4 {}
T {six core devices
give 3 iu} 520 1160 0 0 0.2 0.2 {}
T {9k, the vbnr tap
for the vbp leg
cascode} 290 1295 0 0 0.2 0.2 {}
T {24k, with R2 lifts
vbnc 0.25 v
above vbn} 280 1435 0 0 0.2 0.2 {}
T {cascode, reference drain
near the sink drain} 435 1685 0 0 0.2 0.2 {}
T {three nmos units,
diode through M17} 280 1850 0 0 0.2 0.2 {}
T {vbnc to vss} 710 1360 0 0 0.2 0.2 {}
T {vbn to vss} 730 1660 0 0 0.2 0.2 {}
T {xnn to vss} 80 1860 0 0 0.2 0.2 {}
T {vbp} 1160 980 0 0 0.4 0.4 {}
T {four unit A, diode,
fast on the vbp load} 1010 1150 0 0 0.2 0.2 {}
T {switch, about 10 mv drop,
short leaks least} 970 1310 0 0 0.2 0.2 {}
T {long and wide, so xnp
leaves 50 mv to it and
to M22 at 1.08 v} 980 1435 0 0 0.2 0.2 {}
T {four nmos units
copy vbn} 970 1610 0 0 0.2 0.2 {}
T {vbp to vdd} 1470 1238 0 0 0.2 0.2 {}
T {xcp to vss} 1470 1530 0 0 0.2 0.2 {}
T {xnp to vss} 1470 1690 0 0 0.2 0.2 {}
T {vbt} 1860 980 0 0 0.4 0.4 {}
T {three unit B diodes,
fast on the vbt load} 1710 1150 0 0 0.2 0.2 {}
T {switch, 10 mv drop,
short leaks least} 1710 1310 0 0 0.2 0.2 {}
T {cascode fixes the sink
drain against vbt} 1680 1450 0 0 0.2 0.2 {}
T {three nmos units
copy vbn} 1670 1610 0 0 0.2 0.2 {}
T {vbt to vdd} 2170 1238 0 0 0.2 0.2 {}
T {xct to vss} 2170 1530 0 0 0.2 0.2 {}
T {xnt to vss} 2170 1690 0 0 0.2 0.2 {}
T {vbpc} 320 2220 0 0 0.4 0.4 {}
T {vbpc is vdd/5, because the first-stage outputs stay near 0.45 v, and a fixed share of
the supply keeps the top sources and their cascodes saturated from 1.08 v to 1.32 v} 320 2270 0 0 0.2 0.2 {}
T {opens the divider
in power-down} 735 3220 0 0 0.2 0.2 {}
T {R12 to R18 are seven
equal 41k segments
above vbpc} 1050 2480 0 0 0.2 0.2 {}
T {R19 is 71k, the
bottom fifth} 1050 2580 0 0 0.2 0.2 {}
T {vbpc to vdd} 1140 2960 0 0 0.2 0.2 {}
T {vcm} 1300 2220 0 0 0.4 0.4 {}
T {eight equal 100k segments,
four per half for matching} 1300 2270 0 0 0.2 0.2 {}
T {wide, so its on resistance
moves vcm by under 0.5 mv} 1430 2420 0 0 0.2 0.2 {}
T {vcm to vss} 1370 2990 0 0 0.2 0.2 {}
T {wire loads, left out of LVS: 20 ff on the outputs that route to other blocks,
3 ff on internal nodes, 2 ff on divider taps} -40 3360 0 0 0.2 0.2 {}
N 0 0 2700 0 {lab=vdd}
N 0 800 2700 800 {lab=vss}
N 140 300 120 300 {lab=pd}
N 120 300 120 500 {lab=pd}
N 120 500 140 500 {lab=pd}
N 40 400 120 400 {lab=pd}
N 180 270 180 0 {lab=vdd}
N 180 300 200 300 {lab=vdd}
N 200 300 200 260 {lab=vdd}
N 200 260 180 260 {lab=vdd}
N 180 530 180 800 {lab=vss}
N 180 500 200 500 {lab=vss}
N 200 500 200 540 {lab=vss}
N 200 540 180 540 {lab=vss}
N 180 330 180 470 {lab=pdb}
N 180 400 320 400 {lab=pdb}
N 260 400 260 450 {lab=pdb}
N 260 510 260 800 {lab=vss}
N 640 230 640 0 {lab=vdd}
N 640 260 620 260 {lab=vdd}
N 620 260 620 220 {lab=vdd}
N 620 220 640 220 {lab=vdd}
N 640 490 640 800 {lab=vss}
N 640 460 620 460 {lab=vss}
N 620 460 620 500 {lab=vss}
N 620 500 640 500 {lab=vss}
N 640 290 640 430 {lab=latch}
N 680 260 700 260 {lab=start}
N 700 260 700 460 {lab=start}
N 700 460 680 460 {lab=start}
N 960 70 960 0 {lab=vdd}
N 960 100 980 100 {lab=vdd}
N 980 100 980 60 {lab=vdd}
N 980 60 960 60 {lab=vdd}
N 1160 70 1160 0 {lab=vdd}
N 1160 100 1180 100 {lab=vdd}
N 1180 100 1180 60 {lab=vdd}
N 1180 60 1160 60 {lab=vdd}
N 960 130 960 270 {lab=start}
N 1160 130 1160 200 {lab=start}
N 960 200 1500 200 {lab=start}
N 960 200 700 200 {lab=start}
N 700 200 700 260 {lab=start}
N 640 360 520 360 {lab=latch}
N 520 360 520 50 {lab=latch}
N 520 50 900 50 {lab=latch}
N 900 50 900 100 {lab=latch}
N 900 100 920 100 {lab=latch}
N 960 330 960 430 {lab=nbs}
N 960 490 960 800 {lab=vss}
N 960 460 980 460 {lab=vss}
N 980 460 980 500 {lab=vss}
N 980 500 960 500 {lab=vss}
N 960 300 860 300 {lab=vss}
N 1160 410 1160 420 {lab=nbs}
N 1160 420 960 420 {lab=nbs}
N 1160 350 1160 330 {lab=vdd}
N 1160 380 1180 380 {lab=vdd}
N 1180 380 1180 340 {lab=vdd}
N 1180 340 1160 340 {lab=vdd}
N 740 50 740 80 {lab=latch}
N 780 200 780 230 {lab=start}
N 1090 420 1090 460 {lab=nbs}
N 1540 230 1540 410 {lab=kick}
N 1540 470 1540 800 {lab=vss}
N 1540 440 1560 440 {lab=vss}
N 1560 440 1560 480 {lab=vss}
N 1560 480 1540 480 {lab=vss}
N 1540 200 1620 200 {lab=vss}
N 1720 230 1720 0 {lab=vdd}
N 1720 260 1740 260 {lab=vdd}
N 1740 260 1740 220 {lab=vdd}
N 1740 220 1720 220 {lab=vdd}
N 1720 290 1720 330 {lab=kick}
N 1720 330 1540 330 {lab=kick}
N 1630 330 1630 360 {lab=kick}
N 1540 170 1540 40 {lab=pgate}
N 1540 40 2060 40 {lab=pgate}
N 2060 40 2060 100 {lab=pgate}
N 1640 40 1640 70 {lab=pgate}
N 1980 70 1980 0 {lab=vdd}
N 1980 100 1960 100 {lab=vdd}
N 1960 100 1960 60 {lab=vdd}
N 1960 60 1980 60 {lab=vdd}
N 2180 70 2180 0 {lab=vdd}
N 2180 100 2200 100 {lab=vdd}
N 2200 100 2200 60 {lab=vdd}
N 2200 60 2180 60 {lab=vdd}
N 2020 100 2140 100 {lab=pgate}
N 2120 100 2120 160 {lab=pgate}
N 2120 160 2180 160 {lab=pgate}
N 2180 130 2180 210 {lab=pgate}
N 2180 270 2180 370 {lab=ncas}
N 2180 430 2180 670 {lab=nres}
N 2180 730 2180 800 {lab=vss}
N 1980 130 1980 370 {lab=ngate}
N 1980 430 1980 800 {lab=vss}
N 1980 400 1960 400 {lab=vss}
N 1960 400 1960 440 {lab=vss}
N 1960 440 1980 440 {lab=vss}
N 2020 400 2140 400 {lab=ngate}
N 2040 400 2040 340 {lab=ngate}
N 2040 340 1980 340 {lab=ngate}
N 2180 240 2280 240 {lab=vss}
N 2180 400 2280 400 {lab=vss}
N 1980 250 1840 250 {lab=ngate}
N 1840 250 1840 630 {lab=ngate}
N 1840 600 1400 600 {lab=ngate}
N 1400 600 1400 300 {lab=ngate}
N 1400 300 1000 300 {lab=ngate}
N 1840 690 1840 800 {lab=vss}
N 1840 660 1860 660 {lab=vss}
N 1860 660 1860 700 {lab=vss}
N 1860 700 1840 700 {lab=vss}
N 1660 600 1660 630 {lab=ngate}
N 1660 690 1660 800 {lab=vss}
N 2540 80 2540 0 {lab=vdd}
N 2540 110 2560 110 {lab=vdd}
N 2560 110 2560 70 {lab=vdd}
N 2560 70 2540 70 {lab=vdd}
N 2540 140 2540 180 {lab=pgate}
N 2540 180 2180 180 {lab=pgate}
N 2540 330 2540 300 {lab=ncas}
N 2540 300 2180 300 {lab=ncas}
N 2540 390 2540 800 {lab=vss}
N 2540 360 2560 360 {lab=vss}
N 2560 360 2560 400 {lab=vss}
N 2560 400 2540 400 {lab=vss}
N 2350 300 2350 330 {lab=ncas}
N 2180 540 2310 540 {lab=nres}
N 2310 540 2310 570 {lab=nres}
N -40 1100 2420 1100 {lab=vdd}
N -40 2000 2420 2000 {lab=vss}
N 420 1170 420 1100 {lab=vdd}
N 420 1200 440 1200 {lab=vdd}
N 440 1200 440 1160 {lab=vdd}
N 440 1160 420 1160 {lab=vdd}
N 200 1200 380 1200 {lab=pgate}
N 420 1230 420 1310 {lab=vbnc}
N 420 1370 420 1450 {lab=vbnr}
N 420 1510 420 1610 {lab=vbn}
N 420 1670 420 1770 {lab=xnn}
N 420 1830 420 2000 {lab=vss}
N 420 1800 400 1800 {lab=vss}
N 400 1800 400 1840 {lab=vss}
N 400 1840 420 1840 {lab=vss}
N 420 1260 260 1260 {lab=vbnc}
N 260 1260 260 1640 {lab=vbnc}
N 260 1640 380 1640 {lab=vbnc}
N 420 1640 520 1640 {lab=vss}
N 420 1560 600 1560 {lab=vbn}
N 600 1560 600 1800 {lab=vbn}
N 600 1800 460 1800 {lab=vbn}
N 420 1260 940 1260 {lab=vbnc}
N 420 1410 1140 1410 {lab=vbnr}
N 1140 1410 1140 1520 {lab=vbnr}
N 1140 1520 1180 1520 {lab=vbnr}
N 600 1560 1100 1560 {lab=vbn}
N 1100 1560 1100 1680 {lab=vbn}
N 1100 1680 1180 1680 {lab=vbn}
N 600 1800 820 1800 {lab=vbn}
N 700 1290 700 1260 {lab=vbnc}
N 700 1320 720 1320 {lab=vss}
N 720 1320 720 1350 {lab=vss}
N 720 1350 700 1350 {lab=vss}
N 860 1260 860 1290 {lab=vbnc}
N 860 1410 860 1440 {lab=vbnr}
N 720 1590 720 1560 {lab=vbn}
N 720 1620 740 1620 {lab=vss}
N 740 1620 740 1650 {lab=vss}
N 740 1650 720 1650 {lab=vss}
N 880 1560 880 1590 {lab=vbn}
N 420 1730 200 1730 {lab=xnn}
N 200 1730 200 1770 {lab=xnn}
N 200 1830 200 2000 {lab=vss}
N 200 1800 220 1800 {lab=vss}
N 220 1800 220 1840 {lab=vss}
N 220 1840 200 1840 {lab=vss}
N 200 1730 40 1730 {lab=xnn}
N 40 1730 40 1760 {lab=xnn}
N 40 1820 40 2000 {lab=vss}
N 1220 1170 1220 1100 {lab=vdd}
N 1220 1200 1240 1200 {lab=vdd}
N 1240 1200 1240 1160 {lab=vdd}
N 1240 1160 1220 1160 {lab=vdd}
N 1160 1200 1160 1250 {lab=vbp}
N 1160 1250 1220 1250 {lab=vbp}
N 1180 1200 1160 1200 {lab=vbp}
N 1220 1230 1220 1330 {lab=vbp}
N 1220 1360 1320 1360 {lab=vss}
N 1220 1390 1220 1490 {lab=xcp}
N 1220 1520 1320 1520 {lab=vss}
N 1220 1550 1220 1650 {lab=xnp}
N 1220 1710 1220 2000 {lab=vss}
N 1220 1680 1240 1680 {lab=vss}
N 1240 1680 1240 1720 {lab=vss}
N 1240 1720 1220 1720 {lab=vss}
N 1460 1170 1460 1100 {lab=vdd}
N 1460 1200 1480 1200 {lab=vdd}
N 1480 1200 1480 1160 {lab=vdd}
N 1480 1160 1460 1160 {lab=vdd}
N 1460 1230 1460 1280 {lab=vbp}
N 1460 1280 1220 1280 {lab=vbp}
N 1460 1280 1660 1280 {lab=vbp}
N 1580 1280 1580 1310 {lab=vbp}
N 1220 1420 1460 1420 {lab=xcp}
N 1460 1420 1460 1460 {lab=xcp}
N 1460 1490 1480 1490 {lab=vss}
N 1480 1490 1480 1520 {lab=vss}
N 1480 1520 1460 1520 {lab=vss}
N 1460 1420 1580 1420 {lab=xcp}
N 1580 1420 1580 1450 {lab=xcp}
N 1220 1590 1460 1590 {lab=xnp}
N 1460 1590 1460 1620 {lab=xnp}
N 1460 1650 1480 1650 {lab=vss}
N 1480 1650 1480 1680 {lab=vss}
N 1480 1680 1460 1680 {lab=vss}
N 1460 1590 1580 1590 {lab=xnp}
N 1580 1590 1580 1620 {lab=xnp}
N 1920 1170 1920 1100 {lab=vdd}
N 1920 1200 1940 1200 {lab=vdd}
N 1940 1200 1940 1160 {lab=vdd}
N 1940 1160 1920 1160 {lab=vdd}
N 1860 1200 1860 1250 {lab=vbt}
N 1860 1250 1920 1250 {lab=vbt}
N 1880 1200 1860 1200 {lab=vbt}
N 1920 1230 1920 1330 {lab=vbt}
N 1920 1360 2020 1360 {lab=vss}
N 1920 1390 1920 1490 {lab=xct}
N 1920 1520 2020 1520 {lab=vss}
N 1920 1550 1920 1650 {lab=xnt}
N 1920 1710 1920 2000 {lab=vss}
N 1920 1680 1940 1680 {lab=vss}
N 1940 1680 1940 1720 {lab=vss}
N 1940 1720 1920 1720 {lab=vss}
N 2160 1170 2160 1100 {lab=vdd}
N 2160 1200 2180 1200 {lab=vdd}
N 2180 1200 2180 1160 {lab=vdd}
N 2180 1160 2160 1160 {lab=vdd}
N 2160 1230 2160 1280 {lab=vbt}
N 2160 1280 1920 1280 {lab=vbt}
N 2160 1280 2360 1280 {lab=vbt}
N 2280 1280 2280 1310 {lab=vbt}
N 1920 1420 2160 1420 {lab=xct}
N 2160 1420 2160 1460 {lab=xct}
N 2160 1490 2180 1490 {lab=vss}
N 2180 1490 2180 1520 {lab=vss}
N 2180 1520 2160 1520 {lab=vss}
N 2160 1420 2280 1420 {lab=xct}
N 2280 1420 2280 1450 {lab=xct}
N 1920 1590 2160 1590 {lab=xnt}
N 2160 1590 2160 1620 {lab=xnt}
N 2160 1650 2180 1650 {lab=vss}
N 2180 1650 2180 1680 {lab=vss}
N 2180 1680 2160 1680 {lab=vss}
N 2160 1590 2280 1590 {lab=xnt}
N 2280 1590 2280 1620 {lab=xnt}
N -40 2400 2400 2400 {lab=vdd}
N -40 3300 2400 3300 {lab=vss}
N 720 2430 720 2400 {lab=vdd}
N 720 2490 720 2520 {lab=dv1}
N 720 2580 720 2610 {lab=dv2}
N 720 2670 720 2700 {lab=dv3}
N 720 2760 720 2790 {lab=dv4}
N 720 2850 720 2880 {lab=dv5}
N 720 2940 720 2970 {lab=dv6}
N 720 3030 720 3060 {lab=vbpc}
N 720 3120 720 3150 {lab=dvb}
N 720 3210 720 3300 {lab=vss}
N 720 3180 740 3180 {lab=vss}
N 740 3180 740 3220 {lab=vss}
N 740 3220 720 3220 {lab=vss}
N 940 2570 940 3300 {lab=vss}
N 720 2500 820 2500 {lab=dv1}
N 820 2500 820 2510 {lab=dv1}
N 820 2570 940 2570 {lab=vss}
N 720 2590 820 2590 {lab=dv2}
N 820 2590 820 2600 {lab=dv2}
N 820 2660 940 2660 {lab=vss}
N 720 2680 820 2680 {lab=dv3}
N 820 2680 820 2690 {lab=dv3}
N 820 2750 940 2750 {lab=vss}
N 720 2770 820 2770 {lab=dv4}
N 820 2770 820 2780 {lab=dv4}
N 820 2840 940 2840 {lab=vss}
N 720 2860 820 2860 {lab=dv5}
N 820 2860 820 2870 {lab=dv5}
N 820 2930 940 2930 {lab=vss}
N 720 2950 820 2950 {lab=dv6}
N 820 2950 820 2960 {lab=dv6}
N 820 3020 940 3020 {lab=vss}
N 720 3140 860 3140 {lab=dvb}
N 860 3140 860 3170 {lab=dvb}
N 860 3230 940 3230 {lab=vss}
N 720 3040 1220 3040 {lab=vbpc}
N 1040 2950 1040 2400 {lab=vdd}
N 1040 2980 1060 2980 {lab=vdd}
N 1060 2980 1060 2940 {lab=vdd}
N 1060 2940 1040 2940 {lab=vdd}
N 1040 3010 1040 3040 {lab=vbpc}
N 1140 3040 1140 3070 {lab=vbpc}
N 1700 2430 1700 2400 {lab=vdd}
N 1700 2460 1720 2460 {lab=vdd}
N 1720 2460 1720 2420 {lab=vdd}
N 1720 2420 1700 2420 {lab=vdd}
N 1700 2490 1700 2520 {lab=dtop}
N 1700 2580 1700 2610 {lab=dt1}
N 1700 2670 1700 2700 {lab=dt2}
N 1700 2760 1700 2790 {lab=dt3}
N 1700 2850 1700 2880 {lab=vcm}
N 1700 2940 1700 2970 {lab=db1}
N 1700 3030 1700 3060 {lab=db2}
N 1700 3120 1700 3150 {lab=db3}
N 1700 3210 1700 3300 {lab=vss}
N 1480 2570 1480 3300 {lab=vss}
N 1700 2500 1600 2500 {lab=dtop}
N 1600 2500 1600 2510 {lab=dtop}
N 1600 2570 1480 2570 {lab=vss}
N 1700 2590 1600 2590 {lab=dt1}
N 1600 2590 1600 2600 {lab=dt1}
N 1600 2660 1480 2660 {lab=vss}
N 1700 2680 1600 2680 {lab=dt2}
N 1600 2680 1600 2690 {lab=dt2}
N 1600 2750 1480 2750 {lab=vss}
N 1700 2770 1600 2770 {lab=dt3}
N 1600 2770 1600 2780 {lab=dt3}
N 1600 2840 1480 2840 {lab=vss}
N 1700 2860 1600 2860 {lab=vcm}
N 1600 2860 1600 2870 {lab=vcm}
N 1600 2930 1480 2930 {lab=vss}
N 1700 2950 1600 2950 {lab=db1}
N 1600 2950 1600 2960 {lab=db1}
N 1600 3020 1480 3020 {lab=vss}
N 1700 3040 1600 3040 {lab=db2}
N 1600 3040 1600 3050 {lab=db2}
N 1600 3110 1480 3110 {lab=vss}
N 1700 3130 1600 3130 {lab=db3}
N 1600 3130 1600 3140 {lab=db3}
N 1600 3200 1480 3200 {lab=vss}
N 1600 2860 1240 2860 {lab=vcm}
N 1360 2910 1360 2860 {lab=vcm}
N 1360 2970 1360 3300 {lab=vss}
N 1360 2940 1380 2940 {lab=vss}
N 1380 2940 1380 2980 {lab=vss}
N 1380 2980 1360 2980 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 1 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 100 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 1 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=M5 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2180 700 0 1 {name=R1 w=1e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 110 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=M10 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 1 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 380 0 0 {name=M43 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 200 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 440 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=M44 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 260 0 1 {name=M14 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 460 0 1 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M16 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 1340 0 0 {name=R2 w=1e-6 l=35.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 1480 0 0 {name=R3 w=1e-6 l=91.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1640 0 0 {name=M17 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 1 {name=M18 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1800 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1620 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1320 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M19 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=M21 l=8u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=M22 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1490 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1650 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=M23 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1360 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1520 0 0 {name=M24 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1680 0 0 {name=M25 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1200 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1490 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1650 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 2460 0 1 {name=R12 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2550 0 1 {name=R13 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2640 0 1 {name=R14 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2730 0 1 {name=R15 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2820 0 1 {name=R16 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 2910 0 1 {name=R17 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 3000 0 1 {name=R18 w=0.5e-6 l=78.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 3090 0 1 {name=R19 w=0.5e-6 l=137.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3180 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2980 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=M32 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 500 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2460 0 0 {name=M34 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 2550 0 0 {name=R4 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 2640 0 0 {name=R5 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 2730 0 0 {name=R6 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 2820 0 0 {name=R7 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 2910 0 0 {name=R8 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 3000 0 0 {name=R9 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 3090 0 0 {name=R10 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 3180 0 0 {name=R11 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2940 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1580 1340 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 2280 1340 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1140 3100 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 880 1620 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 860 1320 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2900 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 260 480 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1640 100 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1660 660 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 2350 360 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 2310 600 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 780 260 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 740 110 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1630 390 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1090 490 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 40 1790 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 860 1470 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1580 1480 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1580 1650 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 2280 1480 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 2280 1650 0 0 {name=C21 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 860 3200 0 0 {name=C22 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2540 0 0 {name=C23 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2630 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2720 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2810 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 2990 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 3080 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1600 3170 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2540 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2630 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2720 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2810 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2900 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 820 2990 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1120 100 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 890 200 0 0 {name=l2 sig_type=std_logic lab=start}
C {lab_wire.sym} 520 170 3 0 {name=l3 sig_type=std_logic lab=latch}
C {lab_pin.sym} 920 460 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 860 300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 380 0 0 {name=l7 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 960 390 3 0 {name=l8 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 740 140 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 290 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 520 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 440 0 0 {name=l12 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1620 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 260 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1540 380 3 0 {name=l15 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1630 420 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 240 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 2100 400 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2280 240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 400 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2180 300 3 0 {name=l22 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 2180 560 3 0 {name=l23 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1800 660 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2500 110 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2380 180 0 1 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2500 360 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2350 390 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 630 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1100 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 2000 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1200 0 0 {name=l32 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 520 1640 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 1730 3 0 {name=l34 sig_type=std_logic lab=xnn}
C {lab_wire.sym} 540 1410 0 0 {name=l35 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 700 1350 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1320 0 0 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 1350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1650 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1620 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} 880 1650 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1800 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1180 1360 0 0 {name=l44 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1320 1360 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1520 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 1440 3 0 {name=l47 sig_type=std_logic lab=xcp}
C {lab_wire.sym} 1220 1600 3 0 {name=l48 sig_type=std_logic lab=xnp}
C {lab_pin.sym} 1420 1200 0 0 {name=l49 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1580 1370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1520 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1490 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 1510 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1680 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1650 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 1680 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1360 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 1360 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1520 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1520 0 0 {name=l60 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1880 1680 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1920 1440 3 0 {name=l62 sig_type=std_logic lab=xct}
C {lab_wire.sym} 1920 1600 3 0 {name=l63 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 2120 1200 0 0 {name=l64 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2280 1370 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1520 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1490 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2280 1510 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1680 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1650 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2280 1680 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 2400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 3300 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 3180 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 770 2500 0 0 {name=l75 sig_type=std_logic lab=dv1}
C {lab_wire.sym} 770 2590 0 0 {name=l76 sig_type=std_logic lab=dv2}
C {lab_wire.sym} 770 2680 0 0 {name=l77 sig_type=std_logic lab=dv3}
C {lab_wire.sym} 770 2770 0 0 {name=l78 sig_type=std_logic lab=dv4}
C {lab_wire.sym} 770 2860 0 0 {name=l79 sig_type=std_logic lab=dv5}
C {lab_wire.sym} 770 2950 0 0 {name=l80 sig_type=std_logic lab=dv6}
C {lab_wire.sym} 790 3140 0 0 {name=l81 sig_type=std_logic lab=dvb}
C {lab_pin.sym} 1000 2980 0 0 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1140 3130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2460 0 0 {name=l84 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1650 2500 0 0 {name=l85 sig_type=std_logic lab=dtop}
C {lab_wire.sym} 1650 2590 0 0 {name=l86 sig_type=std_logic lab=dt1}
C {lab_wire.sym} 1650 2680 0 0 {name=l87 sig_type=std_logic lab=dt2}
C {lab_wire.sym} 1650 2770 0 0 {name=l88 sig_type=std_logic lab=dt3}
C {lab_wire.sym} 1650 2950 0 0 {name=l89 sig_type=std_logic lab=db1}
C {lab_wire.sym} 1650 3040 0 0 {name=l90 sig_type=std_logic lab=db2}
C {lab_wire.sym} 1650 3130 0 0 {name=l91 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1320 2940 0 0 {name=l92 sig_type=std_logic lab=pd}
