v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 720 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 590 0 0 {name=p3 lab=o1p}
C {ipin.sym} 2400 590 0 1 {name=p4 lab=o1n}
C {opin.sym} 940 500 0 0 {name=p5 lab=outp}
C {opin.sym} 1460 500 0 1 {name=p6 lab=outn}
C {ipin.sym} 580 100 0 0 {name=p7 lab=vbt}
C {ipin.sym} 820 590 0 0 {name=p8 lab=pd}
C {ipin.sym} 1160 100 0 0 {name=p9 lab=pdb}
C {ipin.sym} 1160 280 0 0 {name=p10 lab=vbn}
T {six unit B, 15 uA beats the 10 uA
that a starved first stage takes from o1} 250 90 0 0 0.2 0.2 {}
T {same as M10} 2150 90 0 1 0.2 0.2 {}
T {off in normal operation,
so o1 sees only its drain} 250 220 0 0 0.2 0.2 {}
T {same as M12} 2150 220 0 1 0.2 0.2 {}
T {twenty unit B, 50 uA, low
saturation voltage for swing} 700 90 0 0 0.2 0.2 {}
T {same as M3} 1700 90 0 1 0.2 0.2 {}
T {6.8 kohm, the left-half-plane zero
offsets the input pole of the
feedback network} 390 290 0 0 0.2 0.2 {}
T {same as R1} 2010 290 0 1 0.2 0.2 {}
T {1.1 pF, bottom plate
on the output} 470 462 0 0 0.2 0.2 {}
T {same as C1} 1930 462 0 1 0.2 0.2 {}
T {long enough
to leak little} 830 645 0 0 0.2 0.2 {}
T {same as M5} 1570 645 0 1 0.2 0.2 {}
T {either output a threshold
below vdd holds low high} 930 150 0 1 0.2 0.2 {}
T {same as M7} 1470 150 0 0 0.2 0.2 {}
T {vgs 0.47 v leaves room for the
folding cascode, gm 500 uS} 560 545 0 1 0.2 0.2 {}
T {same as M1} 1840 545 0 0 0.2 0.2 {}
T {output route
to the pins} 715 595 0 0 0.2 0.2 {}
T {about 0.15 uA, pulls low only with
both outputs at the upper rail} 1190 300 0 1 0.2 0.2 {}
T {release off
in power-down} 1210 185 0 0 0.2 0.2 {}
N 0 0 2240 0 {lab=vdd}
N 0 720 1780 720 {lab=vss}
N 160 70 160 0 {lab=vdd}
N 160 130 160 200 {lab=lp}
N 160 100 200 100 {lab=vdd}
N 200 100 200 60 {lab=vdd}
N 200 60 160 60 {lab=vdd}
N 160 230 200 230 {lab=vdd}
N 200 230 200 100 {lab=vdd}
N 160 260 160 590 {lab=o1p}
N 160 165 40 165 {lab=lp}
N 620 70 620 0 {lab=vdd}
N 620 100 660 100 {lab=vdd}
N 660 100 660 60 {lab=vdd}
N 660 60 620 60 {lab=vdd}
N 620 130 620 560 {lab=outp}
N 620 620 620 720 {lab=vss}
N 620 590 660 590 {lab=vss}
N 660 590 660 630 {lab=vss}
N 660 630 620 630 {lab=vss}
N 160 590 580 590 {lab=o1p}
N 160 590 0 590 {lab=o1p}
N 160 290 260 290 {lab=o1p}
N 260 350 260 440 {lab=zp}
N 260 500 620 500 {lab=outp}
N 260 395 420 395 {lab=zp}
N 620 500 940 500 {lab=outp}
N 940 500 940 100 {lab=outp}
N 940 100 980 100 {lab=outp}
N 700 530 700 500 {lab=outp}
N 700 590 700 720 {lab=vss}
N 860 560 860 500 {lab=outp}
N 860 620 860 720 {lab=vss}
N 860 590 900 590 {lab=vss}
N 900 590 900 630 {lab=vss}
N 900 630 860 630 {lab=vss}
N 1020 70 1020 0 {lab=vdd}
N 1020 100 1060 100 {lab=vdd}
N 1060 100 1060 60 {lab=vdd}
N 1060 60 1020 60 {lab=vdd}
N 1020 130 1020 170 {lab=low}
N 2240 70 2240 0 {lab=vdd}
N 2240 130 2240 200 {lab=ln}
N 2240 100 2200 100 {lab=vdd}
N 2200 100 2200 60 {lab=vdd}
N 2200 60 2240 60 {lab=vdd}
N 2240 230 2200 230 {lab=vdd}
N 2200 230 2200 100 {lab=vdd}
N 2240 260 2240 590 {lab=o1n}
N 2240 165 2360 165 {lab=ln}
N 1780 70 1780 0 {lab=vdd}
N 1780 100 1740 100 {lab=vdd}
N 1740 100 1740 60 {lab=vdd}
N 1740 60 1780 60 {lab=vdd}
N 1780 130 1780 560 {lab=outn}
N 1780 620 1780 720 {lab=vss}
N 1780 590 1740 590 {lab=vss}
N 1740 590 1740 630 {lab=vss}
N 1740 630 1780 630 {lab=vss}
N 2240 590 1820 590 {lab=o1n}
N 2240 590 2400 590 {lab=o1n}
N 2240 290 2140 290 {lab=o1n}
N 2140 350 2140 440 {lab=zn}
N 2140 500 1780 500 {lab=outn}
N 2140 395 1980 395 {lab=zn}
N 1780 500 1460 500 {lab=outn}
N 1460 500 1460 100 {lab=outn}
N 1460 100 1420 100 {lab=outn}
N 1700 530 1700 500 {lab=outn}
N 1700 590 1700 720 {lab=vss}
N 1540 560 1540 500 {lab=outn}
N 1540 620 1540 720 {lab=vss}
N 1540 590 1500 590 {lab=vss}
N 1500 590 1500 630 {lab=vss}
N 1500 630 1540 630 {lab=vss}
N 1380 70 1380 0 {lab=vdd}
N 1380 100 1340 100 {lab=vdd}
N 1340 100 1340 60 {lab=vdd}
N 1340 60 1380 60 {lab=vdd}
N 1380 130 1380 170 {lab=low}
N 1020 170 1380 170 {lab=low}
N 1200 70 1200 0 {lab=vdd}
N 1200 130 1200 170 {lab=low}
N 1200 100 1240 100 {lab=vdd}
N 1240 100 1240 60 {lab=vdd}
N 1240 60 1200 60 {lab=vdd}
N 1200 250 1200 170 {lab=low}
N 1200 310 1200 720 {lab=vss}
N 1200 280 1240 280 {lab=vss}
N 1240 280 1240 320 {lab=vss}
N 1240 320 1200 320 {lab=vss}
N 1300 210 1300 170 {lab=low}
N 1300 270 1300 720 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 100 0 0 {name=M10 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 230 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 195 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 590 0 0 {name=M1 l=0.3u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M3 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=R1 w=1e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 470 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 425 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 700 560 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 590 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 100 0 1 {name=M11 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 230 0 1 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2360 195 0 1 {name=C9 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 590 0 1 {name=M2 l=0.3u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 1 {name=M4 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2140 320 0 1 {name=R2 w=1e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2140 470 0 1 {name=C2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1980 425 0 1 {name=C6 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/cap_cpara.sym} 1700 560 0 1 {name=C4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 590 0 1 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 1 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 100 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 280 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 240 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 120 100 0 0 {name=l1 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 120 230 0 0 {name=l2 sig_type=std_logic lab=low}
C {lab_wire.sym} 110 165 0 0 {name=l3 sig_type=std_logic lab=lp}
C {lab_pin.sym} 40 225 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 455 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 320 395 0 1 {name=l6 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2280 100 0 1 {name=l7 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2280 230 0 1 {name=l8 sig_type=std_logic lab=low}
C {lab_wire.sym} 2290 165 0 1 {name=l9 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2360 225 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l11 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1980 455 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2080 395 0 0 {name=l13 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1580 590 0 1 {name=l14 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1140 170 0 0 {name=l15 sig_type=std_logic lab=low}
