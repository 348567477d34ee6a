v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -280 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd_rx}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNPREP w=28u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=hn}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ptail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {preamp pair: 11 um2 for offset, L 0.4u for low Vt} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNPREN w=28u l=0.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=hp}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=ptail}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {preamp pair: 11 um2 for offset, L 0.4u for low Vt} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RLP w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=vdd_rx}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=hp}
T {preamp load, 970 ohm: gain 2-3, 8 GHz; 14 um2 for matching} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RLN w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=vdd_rx}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=hn}
T {preamp load, 970 ohm: gain 2-3, 8 GHz; 14 um2 for matching} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RTAIL w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=ptail}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=vss}
T {preamp tail, 455 ohm: 0.56 mA at ss 1.0 V, 1.3 mA at ff 1.32 V} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MINP w=12u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 720 290 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 680 260 0 0 {name=l17 lab=hp}
C {lab_pin.sym} 720 260 0 0 {name=l18 lab=vss}
T {latch input: its offset is divided by the preamp gain} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MINN w=12u l=0.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 1420 290 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 1380 260 0 0 {name=l21 lab=hn}
C {lab_pin.sym} 1420 260 0 0 {name=l22 lab=vss}
T {latch input: its offset is divided by the preamp gain} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MTAIL w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 2120 290 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2080 260 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 2120 260 0 0 {name=l26 lab=vss}
T {tail: straight from the clk pin; 12u keeps the aperture short} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPRDN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l27 lab=vdd_rx}
C {lab_pin.sym} 20 550 0 0 {name=l28 lab=dn}
C {lab_pin.sym} -20 520 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 20 520 0 0 {name=l30 lab=vdd_rx}
T {input drain precharge} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MPRDP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l31 lab=vdd_rx}
C {lab_pin.sym} 720 550 0 0 {name=l32 lab=dp}
C {lab_pin.sym} 680 520 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 720 520 0 0 {name=l34 lab=vdd_rx}
T {input drain precharge} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MNXN w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l35 lab=on}
C {lab_pin.sym} 1420 550 0 0 {name=l36 lab=dn}
C {lab_pin.sym} 1380 520 0 0 {name=l37 lab=op}
C {lab_pin.sym} 1420 520 0 0 {name=l38 lab=vss}
T {cross NMOS: L 0.3u, Vt 0.40 V at ss 0 C} 1540 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNXP w=3u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l39 lab=op}
C {lab_pin.sym} 2120 550 0 0 {name=l40 lab=dp}
C {lab_pin.sym} 2080 520 0 0 {name=l41 lab=on}
C {lab_pin.sym} 2120 520 0 0 {name=l42 lab=vss}
T {cross NMOS: L 0.3u, Vt 0.40 V at ss 0 C} 2240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPREN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l43 lab=vdd_rx}
C {lab_pin.sym} 20 810 0 0 {name=l44 lab=on}
C {lab_pin.sym} -20 780 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 20 780 0 0 {name=l46 lab=vdd_rx}
T {output precharge} 140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MPREP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l47 lab=vdd_rx}
C {lab_pin.sym} 720 810 0 0 {name=l48 lab=op}
C {lab_pin.sym} 680 780 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 720 780 0 0 {name=l50 lab=vdd_rx}
T {output precharge} 840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MPXN w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l51 lab=vdd_rx}
C {lab_pin.sym} 1420 810 0 0 {name=l52 lab=on}
C {lab_pin.sym} 1380 780 0 0 {name=l53 lab=op}
C {lab_pin.sym} 1420 780 0 0 {name=l54 lab=vdd_rx}
T {cross PMOS} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPXP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l55 lab=vdd_rx}
C {lab_pin.sym} 2120 810 0 0 {name=l56 lab=op}
C {lab_pin.sym} 2080 780 0 0 {name=l57 lab=on}
C {lab_pin.sym} 2120 780 0 0 {name=l58 lab=vdd_rx}
T {cross PMOS} 2240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPBN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l59 lab=vdd_rx}
C {lab_pin.sym} 20 1070 0 0 {name=l60 lab=sn}
C {lab_pin.sym} -20 1040 0 0 {name=l61 lab=on}
C {lab_pin.sym} 20 1040 0 0 {name=l62 lab=vdd_rx}
T {set buffer} 140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=MNBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 720 1070 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 680 1040 0 0 {name=l65 lab=on}
C {lab_pin.sym} 720 1040 0 0 {name=l66 lab=vss}
T {set buffer} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MPBP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l67 lab=vdd_rx}
C {lab_pin.sym} 1420 1070 0 0 {name=l68 lab=rn}
C {lab_pin.sym} 1380 1040 0 0 {name=l69 lab=op}
C {lab_pin.sym} 1420 1040 0 0 {name=l70 lab=vdd_rx}
T {reset buffer} 1540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l71 lab=rn}
C {lab_pin.sym} 2120 1070 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2080 1040 0 0 {name=l73 lab=op}
C {lab_pin.sym} 2120 1040 0 0 {name=l74 lab=vss}
T {reset buffer} 2240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPDQ w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l75 lab=vdd_rx}
C {lab_pin.sym} 20 1330 0 0 {name=l76 lab=q}
C {lab_pin.sym} -20 1300 0 0 {name=l77 lab=snb}
C {lab_pin.sym} 20 1300 0 0 {name=l78 lab=vdd_rx}
T {q pull-up: from snb, so q's state never loads on} 140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MNDQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l79 lab=q}
C {lab_pin.sym} 720 1330 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 680 1300 0 0 {name=l81 lab=rn}
C {lab_pin.sym} 720 1300 0 0 {name=l82 lab=vss}
T {q pull-down} 840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPDQB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l83 lab=vdd_rx}
C {lab_pin.sym} 1420 1330 0 0 {name=l84 lab=qb}
C {lab_pin.sym} 1380 1300 0 0 {name=l85 lab=rnb}
C {lab_pin.sym} 1420 1300 0 0 {name=l86 lab=vdd_rx}
T {qb pull-up: from rnb, as MPDQ} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNDQB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 2120 1330 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l89 lab=sn}
C {lab_pin.sym} 2120 1300 0 0 {name=l90 lab=vss}
T {qb pull-down} 2240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPKQ w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l91 lab=vdd_rx}
C {lab_pin.sym} 20 1590 0 0 {name=l92 lab=q}
C {lab_pin.sym} -20 1560 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 20 1560 0 0 {name=l94 lab=vdd_rx}
T {keeper: holds q through the precharge} 140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MNKQ w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l95 lab=q}
C {lab_pin.sym} 720 1590 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 680 1560 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 720 1560 0 0 {name=l98 lab=vss}
T {keeper} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1560 0 0 {name=MPKQB w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l99 lab=vdd_rx}
C {lab_pin.sym} 1420 1590 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 1380 1560 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1420 1560 0 0 {name=l102 lab=vdd_rx}
T {keeper} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNKQB w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 2120 1590 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2080 1560 0 0 {name=l105 lab=q}
C {lab_pin.sym} 2120 1560 0 0 {name=l106 lab=vss}
T {keeper} 2240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPSB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l107 lab=vdd_rx}
C {lab_pin.sym} 20 1850 0 0 {name=l108 lab=snb}
C {lab_pin.sym} -20 1820 0 0 {name=l109 lab=sn}
C {lab_pin.sym} 20 1820 0 0 {name=l110 lab=vdd_rx}
T {second set buffer: small, slow edge into MPDQ} 140 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=MNSB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l111 lab=snb}
C {lab_pin.sym} 720 1850 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 680 1820 0 0 {name=l113 lab=sn}
C {lab_pin.sym} 720 1820 0 0 {name=l114 lab=vss}
T {second set buffer} 840 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1820 0 0 {name=MPRB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l115 lab=vdd_rx}
C {lab_pin.sym} 1420 1850 0 0 {name=l116 lab=rnb}
C {lab_pin.sym} 1380 1820 0 0 {name=l117 lab=rn}
C {lab_pin.sym} 1420 1820 0 0 {name=l118 lab=vdd_rx}
T {second reset buffer} 1540 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MNRB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l119 lab=rnb}
C {lab_pin.sym} 2120 1850 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2080 1820 0 0 {name=l121 lab=rn}
C {lab_pin.sym} 2120 1820 0 0 {name=l122 lab=vss}
T {second reset buffer} 2240 1810 0 0 0.2 0.2 {}
