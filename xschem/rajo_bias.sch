v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 50 0 0 {name=p201 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p202 lab=vss}
C {ipin.sym} -300 90 0 0 {name=p203 lab=pd}
C {opin.sym} -300 110 0 0 {name=p204 lab=pdb}
C {opin.sym} -300 130 0 0 {name=p205 lab=vbp}
C {opin.sym} -300 150 0 0 {name=p206 lab=vbt}
C {opin.sym} -300 170 0 0 {name=p207 lab=vbpc}
C {opin.sym} -300 190 0 0 {name=p208 lab=vbn}
C {opin.sym} -300 210 0 0 {name=p209 lab=vbnc}
C {opin.sym} -300 230 0 0 {name=p210 lab=vcm}
T {core} 180 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=p2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 230 0 0 {name=p3 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 200 0 0 {name=p4 sig_type=std_logic lab=vdd}
T {core mirror at iu/2, short for a light pgate} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 200 0 0 {name=p6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 480 230 0 0 {name=p7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 480 200 0 0 {name=p8 sig_type=std_logic lab=vdd}
T {diode of the core mirror, same as m1} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=p9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 180 500 0 0 {name=p10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 530 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=p12 sig_type=std_logic lab=vss}
T {w/l 4 in weak inversion gives the constant-gm law} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=p13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 440 400 0 0 {name=p14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 480 430 0 0 {name=p15 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 480 400 0 0 {name=p16 sig_type=std_logic lab=vss}
T {stacks with m5 to cut its power-down leakage} 500 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M5 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=p17 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 600 0 0 {name=p18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 480 630 0 0 {name=p19 sig_type=std_logic lab=nres}
C {lab_pin.sym} 480 600 0 0 {name=p20 sig_type=std_logic lab=vss}
T {four times m3, so r1 sees n vt ln4} 500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=R1 w=1e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=p21 sig_type=std_logic lab=nres}
C {lab_pin.sym} 700 730 0 0 {name=p22 sig_type=std_logic lab=vss}
T {45k sets iu to 2.5 ua at tt} 720 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=p24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 230 0 0 {name=p25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 740 200 0 0 {name=p26 sig_type=std_logic lab=vdd}
T {holds pgate at vdd in power-down} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 450 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 420 0 0 {name=p27 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 700 450 0 0 {name=p28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 480 0 0 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 450 0 0 {name=p30 sig_type=std_logic lab=vss}
T {holds ngate at vss in power-down} 760 490 0 0 0.2 0.2 {}
T {start-up latch} 980 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=p31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 980 400 0 0 {name=p32 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 430 0 0 {name=p33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 400 0 0 {name=p34 sig_type=std_logic lab=vss}
T {long kick device limits the start current} 1040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=p35 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 600 0 0 {name=p36 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 630 0 0 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=p38 sig_type=std_logic lab=vss}
T {kick leg off in power-down, narrow against leakage} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M10 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=p39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 200 0 0 {name=p40 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1280 230 0 0 {name=p41 sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 200 0 0 {name=p42 sig_type=std_logic lab=vdd}
T {weak, so m11 wins once the core runs} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=p43 sig_type=std_logic lab=start}
C {lab_pin.sym} 1240 400 0 0 {name=p44 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1280 430 0 0 {name=p45 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1280 400 0 0 {name=p46 sig_type=std_logic lab=vss}
T {wide and short to sense core current on ngate} 1300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=p47 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1240 600 0 0 {name=p48 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1280 630 0 0 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=p50 sig_type=std_logic lab=vss}
T {stacks with m11 against power-down leakage} 1300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=p52 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1540 230 0 0 {name=p53 sig_type=std_logic lab=start}
C {lab_pin.sym} 1540 200 0 0 {name=p54 sig_type=std_logic lab=vdd}
T {arms the latch in power-down} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M14 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 200 0 0 {name=p56 sig_type=std_logic lab=start}
C {lab_pin.sym} 1800 230 0 0 {name=p57 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1800 200 0 0 {name=p58 sig_type=std_logic lab=vdd}
T {weaker than m10, so start wins on a supply ramp} 1820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 450 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=p59 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1760 450 0 0 {name=p60 sig_type=std_logic lab=start}
C {lab_pin.sym} 1800 480 0 0 {name=p61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 450 0 0 {name=p62 sig_type=std_logic lab=vss}
T {latch pull-down} 1820 490 0 0 0.2 0.2 {}
T {vbn and vbnc} 2080 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M16 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=p63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=p64 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2120 230 0 0 {name=p65 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 200 0 0 {name=p66 sig_type=std_logic lab=vdd}
T {six core devices give 3 iu} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 350 0 0 {name=R2 w=1e-6 l=127.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 320 0 0 {name=p67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2300 380 0 0 {name=p68 sig_type=std_logic lab=vbn}
T {33k lifts vbnc 0.25 v above vbn} 2320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M17 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=p69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 500 0 0 {name=p70 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 530 0 0 {name=p71 sig_type=std_logic lab=xnn}
C {lab_pin.sym} 2120 500 0 0 {name=p72 sig_type=std_logic lab=vss}
T {cascode sets the reference drain near the sink drain} 2140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=M18 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=p73 sig_type=std_logic lab=xnn}
C {lab_pin.sym} 2080 700 0 0 {name=p74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 730 0 0 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=p76 sig_type=std_logic lab=vss}
T {three nmos units, diode through m17} 2140 740 0 0 0.2 0.2 {}
T {vbp and vbpc} 2580 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M19 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=p77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=p78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2620 230 0 0 {name=p79 sig_type=std_logic lab=xpp}
C {lab_pin.sym} 2620 200 0 0 {name=p80 sig_type=std_logic lab=vdd}
T {four unit a devices for speed on the vbp load} 2640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=M20 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=p81 sig_type=std_logic lab=xpp}
C {lab_pin.sym} 2580 400 0 0 {name=p82 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2620 430 0 0 {name=p83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2620 400 0 0 {name=p84 sig_type=std_logic lab=vdd}
T {cascode holds m19 at the top source voltage} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 550 0 0 {name=R3 w=1e-6 l=104.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 520 0 0 {name=p85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 580 0 0 {name=p86 sig_type=std_logic lab=vbpc}
T {27k drops vbpc 0.25 v below vbp} 2820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=M21 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=p87 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2580 700 0 0 {name=p88 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2620 730 0 0 {name=p89 sig_type=std_logic lab=xnp}
C {lab_pin.sym} 2620 700 0 0 {name=p90 sig_type=std_logic lab=vss}
T {unit cascodes as in the folding sinks} 2640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=M22 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=p91 sig_type=std_logic lab=xnp}
C {lab_pin.sym} 2580 900 0 0 {name=p92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 930 0 0 {name=p93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 900 0 0 {name=p94 sig_type=std_logic lab=vss}
T {four nmos units copy vbn} 2640 940 0 0 0.2 0.2 {}
T {vbt} 3080 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=M23 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=p95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 200 0 0 {name=p96 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3120 230 0 0 {name=p97 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3120 200 0 0 {name=p98 sig_type=std_logic lab=vdd}
T {three unit b diodes for speed on the vbt load} 3140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=M24 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 0 0 {name=p99 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3080 500 0 0 {name=p100 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3120 530 0 0 {name=p101 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 3120 500 0 0 {name=p102 sig_type=std_logic lab=vss}
T {cascode fixes the sink drain against vbt} 3140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 700 0 0 {name=M25 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=p103 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 3080 700 0 0 {name=p104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 730 0 0 {name=p105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 700 0 0 {name=p106 sig_type=std_logic lab=vss}
T {three nmos units copy vbn} 3140 740 0 0 0.2 0.2 {}
T {power-down, pdb and vcm} 180 1080 0 0 0.4 0.4 {}
T {stack midpoints xnn, xnp, xnt and xpp are left to leakage, because a pull to a rail puts the whole supply across one off device and raises the power-down current several times} 180 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=p107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=p108 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 1230 0 0 {name=p109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1200 0 0 {name=p110 sig_type=std_logic lab=vdd}
T {vbp to vdd} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=p111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=p112 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 480 1230 0 0 {name=p113 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 480 1200 0 0 {name=p114 sig_type=std_logic lab=vdd}
T {vbt to vdd} 500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=p115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=p116 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 1230 0 0 {name=p117 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 1200 0 0 {name=p118 sig_type=std_logic lab=vdd}
T {vbpc to vdd} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=p119 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1250 0 0 {name=p120 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 1280 0 0 {name=p121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=p122 sig_type=std_logic lab=vss}
T {vbn to vss} 1040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1250 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1220 0 0 {name=p123 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1240 1250 0 0 {name=p124 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 1280 0 0 {name=p125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1250 0 0 {name=p126 sig_type=std_logic lab=vss}
T {vbnc to vss} 1300 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1250 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1220 0 0 {name=p127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 1250 0 0 {name=p128 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1540 1280 0 0 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1250 0 0 {name=p130 sig_type=std_logic lab=vss}
T {vcm to vss} 1560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1200 0 0 {name=M32 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=p131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1200 0 0 {name=p132 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1800 1230 0 0 {name=p133 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1800 1200 0 0 {name=p134 sig_type=std_logic lab=vdd}
T {pdb rises in about 1 ns into 0.3 pf of switch gates} 1820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1450 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 0 {name=p135 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1760 1450 0 0 {name=p136 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1800 1480 0 0 {name=p137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1450 0 0 {name=p138 sig_type=std_logic lab=vss}
T {pdb pull-down} 1820 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M34 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=p139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=p140 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 1230 0 0 {name=p141 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2120 1200 0 0 {name=p142 sig_type=std_logic lab=vdd}
T {wide, so its on resistance moves vcm by under 0.5 mv} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1400 0 0 {name=R4 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1370 0 0 {name=p143 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2300 1430 0 0 {name=p144 sig_type=std_logic lab=dt1}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=R5 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=p145 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 2400 1430 0 0 {name=p146 sig_type=std_logic lab=dt2}
C {sg13g2_pr/rppd.sym} 2500 1400 0 0 {name=R6 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1370 0 0 {name=p147 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 2500 1430 0 0 {name=p148 sig_type=std_logic lab=dt3}
C {sg13g2_pr/rppd.sym} 2600 1400 0 0 {name=R7 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1370 0 0 {name=p149 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 2600 1430 0 0 {name=p150 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 2700 1400 0 0 {name=R8 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1370 0 0 {name=p151 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2700 1430 0 0 {name=p152 sig_type=std_logic lab=db1}
C {sg13g2_pr/rppd.sym} 2800 1400 0 0 {name=R9 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=p153 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2800 1430 0 0 {name=p154 sig_type=std_logic lab=db2}
C {sg13g2_pr/rppd.sym} 2900 1400 0 0 {name=R10 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1370 0 0 {name=p155 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2900 1430 0 0 {name=p156 sig_type=std_logic lab=db3}
C {sg13g2_pr/rppd.sym} 3000 1400 0 0 {name=R11 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1370 0 0 {name=p157 sig_type=std_logic lab=db3}
C {lab_pin.sym} 3000 1430 0 0 {name=p158 sig_type=std_logic lab=vss}
T {vcm divider, four equal 101k segments per half for matching} 2300 1480 0 0 0.2 0.2 {}
T {wire loads} 180 1680 0 0 0.4 0.4 {}
T {20 ff on the outputs that route to other blocks, 3 ff on internal nodes, 2 ff on divider taps} 180 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 200 1770 0 0 {name=p159 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 1830 0 0 {name=p160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1800 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 320 1770 0 0 {name=p161 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 1830 0 0 {name=p162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1800 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 440 1770 0 0 {name=p163 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 1830 0 0 {name=p164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 560 1770 0 0 {name=p165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 1830 0 0 {name=p166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 1800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 680 1770 0 0 {name=p167 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 680 1830 0 0 {name=p168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 1770 0 0 {name=p169 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 1830 0 0 {name=p170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1800 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 920 1770 0 0 {name=p171 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 1830 0 0 {name=p172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1040 1770 0 0 {name=p173 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1040 1830 0 0 {name=p174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 1800 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1160 1770 0 0 {name=p175 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1160 1830 0 0 {name=p176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1800 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1280 1770 0 0 {name=p177 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1280 1830 0 0 {name=p178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 1770 0 0 {name=p179 sig_type=std_logic lab=nres}
C {lab_pin.sym} 1400 1830 0 0 {name=p180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 1800 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1520 1770 0 0 {name=p181 sig_type=std_logic lab=start}
C {lab_pin.sym} 1520 1830 0 0 {name=p182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 1800 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1640 1770 0 0 {name=p183 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1640 1830 0 0 {name=p184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 1800 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1760 1770 0 0 {name=p185 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1760 1830 0 0 {name=p186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1800 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1880 1770 0 0 {name=p187 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1880 1830 0 0 {name=p188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2000 1770 0 0 {name=p189 sig_type=std_logic lab=xnn}
C {lab_pin.sym} 2000 1830 0 0 {name=p190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 1800 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2120 1770 0 0 {name=p191 sig_type=std_logic lab=xpp}
C {lab_pin.sym} 2120 1830 0 0 {name=p192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1800 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2240 1770 0 0 {name=p193 sig_type=std_logic lab=xnp}
C {lab_pin.sym} 2240 1830 0 0 {name=p194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 1800 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2360 1770 0 0 {name=p195 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 2360 1830 0 0 {name=p196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2480 1800 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2480 1770 0 0 {name=p197 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2480 1830 0 0 {name=p198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1800 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2600 1770 0 0 {name=p199 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 2600 1830 0 0 {name=p200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2720 1800 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2720 1770 0 0 {name=p211 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 2720 1830 0 0 {name=p212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2840 1800 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2840 1770 0 0 {name=p213 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 2840 1830 0 0 {name=p214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2960 1800 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2960 1770 0 0 {name=p215 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2960 1830 0 0 {name=p216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 1800 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3080 1770 0 0 {name=p217 sig_type=std_logic lab=db2}
C {lab_pin.sym} 3080 1830 0 0 {name=p218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1800 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3200 1770 0 0 {name=p219 sig_type=std_logic lab=db3}
C {lab_pin.sym} 3200 1830 0 0 {name=p220 sig_type=std_logic lab=vss}
