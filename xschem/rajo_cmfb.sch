v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 50 50 0 0 {name=pvdd lab=vdd}
C {iopin.sym} 50 70 0 0 {name=pvss lab=vss}
C {ipin.sym} 50 90 0 0 {name=poutp lab=outp}
C {ipin.sym} 50 110 0 0 {name=poutn lab=outn}
C {ipin.sym} 50 130 0 0 {name=pvcm lab=vcm}
C {opin.sym} 50 150 0 0 {name=ptailwell lab=tailwell}
C {ipin.sym} 50 170 0 0 {name=pvbp lab=vbp}
C {ipin.sym} 50 190 0 0 {name=pvbt lab=vbt}
C {ipin.sym} 50 210 0 0 {name=pvbn lab=vbn}
C {ipin.sym} 50 230 0 0 {name=ppd lab=pd}
C {ipin.sym} 50 250 0 0 {name=ppdb lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mtail l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {one unit b, 2.5 uA shared by four devices} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mtailsw l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 70 0 0 {name=l7 sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail switch, wide for a small drop} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Mtailoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 100 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {holds tail and all sources at vss when off} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=Msensep l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 70 0 0 {name=l15 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 1520 100 0 0 {name=l16 sig_type=std_logic lab=outp}
T {sense, well at outp, 10 um2, weak inversion} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=Msensen l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 70 0 0 {name=l19 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 1920 100 0 0 {name=l20 sig_type=std_logic lab=outn}
T {sense, well at outn, matched} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=Mref1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2280 100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 70 0 0 {name=l23 sig_type=std_logic lab=refs1}
C {lab_pin.sym} 2320 100 0 0 {name=l24 sig_type=std_logic lab=vcm}
T {reference, well at vcm, matched} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=Mref2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 260 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l27 sig_type=std_logic lab=refs2}
C {lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=vcm}
T {reference, well at vcm, matched} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=Mdiode l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l29 sig_type=std_logic lab=ref}
C {lab_pin.sym} 680 260 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {w/l 16 keeps ref low, short for a small gate area} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=Mmirror l=0.5u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l33 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1080 260 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1120 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {k = 9 copies of the diode} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=Mcasc l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l37 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1480 260 0 0 {name=l38 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 290 0 0 {name=l39 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1520 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {cascode, holds kc at the diode vds} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 260 0 0 {name=Minject l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l41 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1880 260 0 0 {name=l42 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1920 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {k-1 times the reference share, into kc} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=Mlimit l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l45 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2280 260 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 230 0 0 {name=l47 sig_type=std_logic lab=tailwell}
C {lab_pin.sym} 2320 260 0 0 {name=l48 sig_type=std_logic lab=tailwell}
T {foldback, limits the drop near 0.25 V, small gate area} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 420 0 0 {name=Mrepsrc l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l49 sig_type=std_logic lab=vc}
C {lab_pin.sym} 280 420 0 0 {name=l50 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 390 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 420 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {about 0.3 uA for the cascode bias} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=Mrepcasc l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l53 sig_type=std_logic lab=vc}
C {lab_pin.sym} 680 420 0 0 {name=l54 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 450 0 0 {name=l55 sig_type=std_logic lab=repd}
C {lab_pin.sym} 720 420 0 0 {name=l56 sig_type=std_logic lab=vss}
T {one cascode finger} 740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=Mrepdiode l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 390 0 0 {name=l57 sig_type=std_logic lab=repd}
C {lab_pin.sym} 1080 420 0 0 {name=l58 sig_type=std_logic lab=repd}
C {lab_pin.sym} 1120 450 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 420 0 0 {name=l60 sig_type=std_logic lab=vss}
T {one diode finger} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=Mkcoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l61 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1480 420 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 450 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 420 0 0 {name=l64 sig_type=std_logic lab=vss}
T {power-down pull-down} 1540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=Mkdoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l65 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1880 420 0 0 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 450 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 420 0 0 {name=l68 sig_type=std_logic lab=vss}
T {power-down pull-down} 1940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 420 0 0 {name=Mvcoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 390 0 0 {name=l69 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2280 420 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 450 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 420 0 0 {name=l72 sig_type=std_logic lab=vss}
T {power-down pull-down} 2340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=Mrefoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l73 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 580 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 610 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 580 0 0 {name=l76 sig_type=std_logic lab=vss}
T {mirror gates to vss when off} 340 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 580 0 0 {name=Mwellon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l77 sig_type=std_logic lab=tailwell}
C {lab_pin.sym} 680 580 0 0 {name=l78 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 720 550 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 580 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {tailwell to vdd in power-down} 740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 580 0 0 {name=Mthrsrc l=12u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l81 sig_type=std_logic lab=thra}
C {lab_pin.sym} 1080 580 0 0 {name=l82 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1120 550 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 580 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {about 50 nA} 1140 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=Mthrp l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 580 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 550 0 0 {name=l87 sig_type=std_logic lab=thra}
C {lab_pin.sym} 1520 580 0 0 {name=l88 sig_type=std_logic lab=thra}
T {pmos vsg, own well} 1540 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 580 0 0 {name=Mthrn l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 550 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 580 0 0 {name=l90 sig_type=std_logic lab=thra}
C {lab_pin.sym} 1920 610 0 0 {name=l91 sig_type=std_logic lab=thrb}
C {lab_pin.sym} 1920 580 0 0 {name=l92 sig_type=std_logic lab=vss}
T {follower, thrb = vsg - vgs near 0.3 V} 1940 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 580 0 0 {name=Mthrsink l=25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 0 {name=l93 sig_type=std_logic lab=thrb}
C {lab_pin.sym} 2280 580 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 610 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 580 0 0 {name=l96 sig_type=std_logic lab=vss}
T {about 50 nA} 2340 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=Mthraoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l97 sig_type=std_logic lab=thra}
C {lab_pin.sym} 280 740 0 0 {name=l98 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 770 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 740 0 0 {name=l100 sig_type=std_logic lab=vss}
T {power-down pull-down} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 740 0 0 {name=Mthrboff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l101 sig_type=std_logic lab=thrb}
C {lab_pin.sym} 680 740 0 0 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 770 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 740 0 0 {name=l104 sig_type=std_logic lab=vss}
T {power-down pull-down} 740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=Mcmptail l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l105 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 1080 740 0 0 {name=l106 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1120 710 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 740 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {about 100 nA} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 740 0 0 {name=Mcmpp l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l109 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 1480 740 0 0 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 710 0 0 {name=l111 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 1520 740 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {the lower output takes the tail} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 740 0 0 {name=Mcmpn l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l113 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 1880 740 0 0 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 710 0 0 {name=l115 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 1920 740 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {the lower output takes the tail} 1940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 740 0 0 {name=Mcmpr l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l117 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 2280 740 0 0 {name=l118 sig_type=std_logic lab=thrb}
C {lab_pin.sym} 2320 710 0 0 {name=l119 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 2320 740 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {threshold side pulls cmpx up when ready} 2340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mcmpdiode l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l121 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 280 900 0 0 {name=l122 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 320 930 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l124 sig_type=std_logic lab=vss}
T {four units, sinks the output side} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=Mcmpout l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l125 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 680 900 0 0 {name=l126 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 720 930 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 900 0 0 {name=l128 sig_type=std_logic lab=vss}
T {ratio 1/4 while on} 740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=Mcmphyst l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l129 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 1080 900 0 0 {name=l130 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 1120 930 0 0 {name=l131 sig_type=std_logic lab=cmph}
C {lab_pin.sym} 1120 900 0 0 {name=l132 sig_type=std_logic lab=vss}
T {ratio 1/2 while off, hysteresis} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=Mcmphsw l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l133 sig_type=std_logic lab=cmph}
C {lab_pin.sym} 1480 900 0 0 {name=l134 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 930 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l136 sig_type=std_logic lab=vss}
T {hysteresis switch} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=Mcmpsoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l137 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 1880 900 0 0 {name=l138 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 930 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 900 0 0 {name=l140 sig_type=std_logic lab=vss}
T {power-down pull-down} 1940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=Mcmpxoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l141 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 2280 900 0 0 {name=l142 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 930 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {power-down pull-down} 2340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=Mgainsrc l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1090 0 0 {name=l145 sig_type=std_logic lab=notready}
C {lab_pin.sym} 280 1060 0 0 {name=l146 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 1030 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1060 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {about 100 nA, sets the turn-off delay} 340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1060 0 0 {name=Mgain l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=l149 sig_type=std_logic lab=notready}
C {lab_pin.sym} 680 1060 0 0 {name=l150 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 720 1090 0 0 {name=l151 sig_type=std_logic lab=gains}
C {lab_pin.sym} 720 1060 0 0 {name=l152 sig_type=std_logic lab=vss}
T {restores full logic levels, small gate for speed} 740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=Mgainbias l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l153 sig_type=std_logic lab=gains}
C {lab_pin.sym} 1080 1060 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 1090 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1060 0 0 {name=l156 sig_type=std_logic lab=vss}
T {no pull-down before the bias is up} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=Mgainsoff l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l157 sig_type=std_logic lab=gains}
C {lab_pin.sym} 1480 1060 0 0 {name=l158 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1090 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1060 0 0 {name=l160 sig_type=std_logic lab=vss}
T {power-down pull-down} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1060 0 0 {name=Mreadyon l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1090 0 0 {name=l161 sig_type=std_logic lab=notready}
C {lab_pin.sym} 1880 1060 0 0 {name=l162 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1920 1030 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1060 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {starts not ready after power-down} 1940 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1060 0 0 {name=Mnorp1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1090 0 0 {name=l165 sig_type=std_logic lab=norm}
C {lab_pin.sym} 2280 1060 0 0 {name=l166 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 1030 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1060 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {nor of notready and pd} 2340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=Mnorp2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=l169 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 1220 0 0 {name=l170 sig_type=std_logic lab=notready}
C {lab_pin.sym} 320 1190 0 0 {name=l171 sig_type=std_logic lab=norm}
C {lab_pin.sym} 320 1220 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {nor of notready and pd} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1220 0 0 {name=Mnorn1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1190 0 0 {name=l173 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1220 0 0 {name=l174 sig_type=std_logic lab=notready}
C {lab_pin.sym} 720 1250 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1220 0 0 {name=l176 sig_type=std_logic lab=vss}
T {nor of notready and pd} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1220 0 0 {name=Mnorn2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1190 0 0 {name=l177 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 1220 0 0 {name=l178 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 1250 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1220 0 0 {name=l180 sig_type=std_logic lab=vss}
T {nor of notready and pd} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1220 0 0 {name=Minvp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 0 {name=l181 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 1220 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 1190 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1220 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {inverter} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1220 0 0 {name=Minvn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1190 0 0 {name=l185 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1880 1220 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 1250 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1220 0 0 {name=l188 sig_type=std_logic lab=vss}
T {inverter} 1940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1220 0 0 {name=Rsensep w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1190 0 0 {name=l189 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2300 1250 0 0 {name=l190 sig_type=std_logic lab=sensep}
T {degeneration, 250 kohm} 2340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1380 0 0 {name=Rsensen w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1350 0 0 {name=l191 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 1410 0 0 {name=l192 sig_type=std_logic lab=sensen}
T {degeneration, 250 kohm} 340 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1380 0 0 {name=Rref1 w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1350 0 0 {name=l193 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 1410 0 0 {name=l194 sig_type=std_logic lab=refs1}
T {degeneration, 250 kohm} 740 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1380 0 0 {name=Rref2 w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1350 0 0 {name=l195 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 1410 0 0 {name=l196 sig_type=std_logic lab=refs2}
T {degeneration, 250 kohm} 1140 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1380 0 0 {name=Rload w=0.5e-6 l=186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1350 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1410 0 0 {name=l198 sig_type=std_logic lab=tailwell}
T {load, 97 kohm, 0.12 V at rest} 1540 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1380 0 0 {name=Cready model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1350 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1410 0 0 {name=l200 sig_type=std_logic lab=notready}
T {keeps notready near vdd on a fast supply ramp} 1940 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1380 0 0 {name=Cwellp model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2300 1350 0 0 {name=l201 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2300 1410 0 0 {name=l202 sig_type=std_logic lab=vss}
T {sense well} 2340 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1540 0 0 {name=Cwelln model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1510 0 0 {name=l203 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 1570 0 0 {name=l204 sig_type=std_logic lab=vss}
T {sense well} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1540 0 0 {name=Cwellref model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 1510 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 1570 0 0 {name=l206 sig_type=std_logic lab=vss}
T {two reference wells} 740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1540 0 0 {name=Cwelltw model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1100 1510 0 0 {name=l207 sig_type=std_logic lab=tailwell}
C {lab_pin.sym} 1100 1570 0 0 {name=l208 sig_type=std_logic lab=vss}
T {limiter well and wire} 1140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1540 0 0 {name=Cwellthr model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1510 0 0 {name=l209 sig_type=std_logic lab=thra}
C {lab_pin.sym} 1500 1570 0 0 {name=l210 sig_type=std_logic lab=vss}
T {threshold pmos well} 1540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1540 0 0 {name=Cwtail model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1900 1510 0 0 {name=l211 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 1570 0 0 {name=l212 sig_type=std_logic lab=vss}
T {wire} 1940 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1540 0 0 {name=Cwtailsw model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2300 1510 0 0 {name=l213 sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 2300 1570 0 0 {name=l214 sig_type=std_logic lab=vss}
T {wire} 2340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=Cwsensep model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1670 0 0 {name=l215 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 300 1730 0 0 {name=l216 sig_type=std_logic lab=vss}
T {wire} 340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1700 0 0 {name=Cwsensen model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 1670 0 0 {name=l217 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 700 1730 0 0 {name=l218 sig_type=std_logic lab=vss}
T {wire} 740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1700 0 0 {name=Cwrefs1 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1100 1670 0 0 {name=l219 sig_type=std_logic lab=refs1}
C {lab_pin.sym} 1100 1730 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire} 1140 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1700 0 0 {name=Cwrefs2 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1670 0 0 {name=l221 sig_type=std_logic lab=refs2}
C {lab_pin.sym} 1500 1730 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire} 1540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1700 0 0 {name=Cwref model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1900 1670 0 0 {name=l223 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1900 1730 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire} 1940 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1700 0 0 {name=Cwkc model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2300 1670 0 0 {name=l225 sig_type=std_logic lab=kc}
C {lab_pin.sym} 2300 1730 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire} 2340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1860 0 0 {name=Cwkd model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1830 0 0 {name=l227 sig_type=std_logic lab=kd}
C {lab_pin.sym} 300 1890 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire} 340 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1860 0 0 {name=Cwvc model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 1830 0 0 {name=l229 sig_type=std_logic lab=vc}
C {lab_pin.sym} 700 1890 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire} 740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1860 0 0 {name=Cwrepd model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1100 1830 0 0 {name=l231 sig_type=std_logic lab=repd}
C {lab_pin.sym} 1100 1890 0 0 {name=l232 sig_type=std_logic lab=vss}
T {wire} 1140 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1860 0 0 {name=Cwthrb model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1830 0 0 {name=l233 sig_type=std_logic lab=thrb}
C {lab_pin.sym} 1500 1890 0 0 {name=l234 sig_type=std_logic lab=vss}
T {wire} 1540 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1860 0 0 {name=Cwcmps model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1900 1830 0 0 {name=l235 sig_type=std_logic lab=cmps}
C {lab_pin.sym} 1900 1890 0 0 {name=l236 sig_type=std_logic lab=vss}
T {wire} 1940 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1860 0 0 {name=Cwcmpx model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2300 1830 0 0 {name=l237 sig_type=std_logic lab=cmpx}
C {lab_pin.sym} 2300 1890 0 0 {name=l238 sig_type=std_logic lab=vss}
T {wire} 2340 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2020 0 0 {name=Cwcmpm model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1990 0 0 {name=l239 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 300 2050 0 0 {name=l240 sig_type=std_logic lab=vss}
T {wire} 340 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2020 0 0 {name=Cwcmph model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 1990 0 0 {name=l241 sig_type=std_logic lab=cmph}
C {lab_pin.sym} 700 2050 0 0 {name=l242 sig_type=std_logic lab=vss}
T {wire} 740 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2020 0 0 {name=Cwnotready model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1100 1990 0 0 {name=l243 sig_type=std_logic lab=notready}
C {lab_pin.sym} 1100 2050 0 0 {name=l244 sig_type=std_logic lab=vss}
T {wire} 1140 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2020 0 0 {name=Cwgains model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1990 0 0 {name=l245 sig_type=std_logic lab=gains}
C {lab_pin.sym} 1500 2050 0 0 {name=l246 sig_type=std_logic lab=vss}
T {wire} 1540 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 2020 0 0 {name=Cwenb model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1900 1990 0 0 {name=l247 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1900 2050 0 0 {name=l248 sig_type=std_logic lab=vss}
T {wire} 1940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2020 0 0 {name=Cwen model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2300 1990 0 0 {name=l249 sig_type=std_logic lab=en}
C {lab_pin.sym} 2300 2050 0 0 {name=l250 sig_type=std_logic lab=vss}
T {wire} 2340 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2180 0 0 {name=Cwnorm model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 2150 0 0 {name=l251 sig_type=std_logic lab=norm}
C {lab_pin.sym} 300 2210 0 0 {name=l252 sig_type=std_logic lab=vss}
T {wire} 340 2220 0 0 0.2 0.2 {}
