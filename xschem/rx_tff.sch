v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=q}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=rst}
C {opin.sym} -600 -280 0 0 {name=p4 lab=dout}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd_rx}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCKB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd_rx}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd_rx}
T {clock buffer} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {clock buffer} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPCKP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vdd_rx}
C {lab_pin.sym} 1420 30 0 0 {name=l10 lab=clkp}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd_rx}
T {clock buffer} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNCKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=clkp}
C {lab_pin.sym} 2120 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
T {clock buffer} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPQB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=vdd_rx}
C {lab_pin.sym} 2820 30 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 2780 0 0 0 {name=l19 lab=q}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vdd_rx}
T {decision inverse} 2940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNQB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 3520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 3480 0 0 0 {name=l23 lab=q}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vss}
T {decision inverse} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPX1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=vdd_rx}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=xu}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=q}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd_rx}
T {XOR pull-up} 140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MPX2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l29 lab=vdd_rx}
C {lab_pin.sym} 720 270 0 0 {name=l30 lab=xu}
C {lab_pin.sym} 680 240 0 0 {name=l31 lab=y}
C {lab_pin.sym} 720 240 0 0 {name=l32 lab=vdd_rx}
T {XOR pull-up} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MPX3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l33 lab=xu}
C {lab_pin.sym} 1420 270 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1380 240 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 1420 240 0 0 {name=l36 lab=vdd_rx}
T {XOR pull-up} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=MPX4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l37 lab=xu}
C {lab_pin.sym} 2120 270 0 0 {name=l38 lab=d}
C {lab_pin.sym} 2080 240 0 0 {name=l39 lab=yb}
C {lab_pin.sym} 2120 240 0 0 {name=l40 lab=vdd_rx}
T {XOR pull-up} 2240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MNX1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=l41 lab=d}
C {lab_pin.sym} 2820 270 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 2780 240 0 0 {name=l43 lab=q}
C {lab_pin.sym} 2820 240 0 0 {name=l44 lab=vss}
T {XOR: toggle when q} 2940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 240 0 0 {name=MNX2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 3520 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 3480 240 0 0 {name=l47 lab=y}
C {lab_pin.sym} 3520 240 0 0 {name=l48 lab=vss}
T {XOR: toggle when q} 3640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNX3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=d}
C {lab_pin.sym} 20 510 0 0 {name=l50 lab=xb}
C {lab_pin.sym} -20 480 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {XOR: hold when not q} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MNX4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l53 lab=xb}
C {lab_pin.sym} 720 510 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 680 480 0 0 {name=l55 lab=yb}
C {lab_pin.sym} 720 480 0 0 {name=l56 lab=vss}
T {XOR: hold when not q} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MNTG1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l57 lab=d}
C {lab_pin.sym} 1420 510 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1380 480 0 0 {name=l59 lab=clkp}
C {lab_pin.sym} 1420 480 0 0 {name=l60 lab=vss}
T {master input, clk high} 1540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=MPTG1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l61 lab=a}
C {lab_pin.sym} 2120 510 0 0 {name=l62 lab=d}
C {lab_pin.sym} 2080 480 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 2120 480 0 0 {name=l64 lab=vdd_rx}
T {master input, clk high} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MNTG2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 0 {name=l65 lab=af}
C {lab_pin.sym} 2820 510 0 0 {name=l66 lab=a}
C {lab_pin.sym} 2780 480 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 2820 480 0 0 {name=l68 lab=vss}
T {master hold, clk low} 2940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 480 0 0 {name=MPTG2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 0 {name=l69 lab=a}
C {lab_pin.sym} 3520 510 0 0 {name=l70 lab=af}
C {lab_pin.sym} 3480 480 0 0 {name=l71 lab=clkp}
C {lab_pin.sym} 3520 480 0 0 {name=l72 lab=vdd_rx}
T {master hold, clk low} 3640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPM1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=vdd_rx}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=xm}
C {lab_pin.sym} -20 720 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vdd_rx}
T {master NOR, reset clears} 140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=MPM2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l77 lab=xm}
C {lab_pin.sym} 720 750 0 0 {name=l78 lab=x}
C {lab_pin.sym} 680 720 0 0 {name=l79 lab=a}
C {lab_pin.sym} 720 720 0 0 {name=l80 lab=vdd_rx}
T {master NOR} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MNM1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l81 lab=x}
C {lab_pin.sym} 1420 750 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1380 720 0 0 {name=l83 lab=a}
C {lab_pin.sym} 1420 720 0 0 {name=l84 lab=vss}
T {master NOR} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MNM2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l85 lab=x}
C {lab_pin.sym} 2120 750 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2080 720 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 2120 720 0 0 {name=l88 lab=vss}
T {master NOR, reset clears} 2240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MPMF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l89 lab=vdd_rx}
C {lab_pin.sym} 2820 750 0 0 {name=l90 lab=af}
C {lab_pin.sym} 2780 720 0 0 {name=l91 lab=x}
C {lab_pin.sym} 2820 720 0 0 {name=l92 lab=vdd_rx}
T {master keeper} 2940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=MNMF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 690 0 0 {name=l93 lab=af}
C {lab_pin.sym} 3520 750 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 3480 720 0 0 {name=l95 lab=x}
C {lab_pin.sym} 3520 720 0 0 {name=l96 lab=vss}
T {master keeper} 3640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNTG3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=x}
C {lab_pin.sym} 20 990 0 0 {name=l98 lab=b}
C {lab_pin.sym} -20 960 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {slave input, clk low} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MPTG3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l101 lab=b}
C {lab_pin.sym} 720 990 0 0 {name=l102 lab=x}
C {lab_pin.sym} 680 960 0 0 {name=l103 lab=clkp}
C {lab_pin.sym} 720 960 0 0 {name=l104 lab=vdd_rx}
T {slave input, clk low} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MNTG4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l105 lab=yb}
C {lab_pin.sym} 1420 990 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1380 960 0 0 {name=l107 lab=clkp}
C {lab_pin.sym} 1420 960 0 0 {name=l108 lab=vss}
T {slave hold, clk high} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 960 0 0 {name=MPTG4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l109 lab=b}
C {lab_pin.sym} 2120 990 0 0 {name=l110 lab=yb}
C {lab_pin.sym} 2080 960 0 0 {name=l111 lab=clkb}
C {lab_pin.sym} 2120 960 0 0 {name=l112 lab=vdd_rx}
T {slave hold, clk high} 2240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MPS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l113 lab=vdd_rx}
C {lab_pin.sym} 2820 990 0 0 {name=l114 lab=ym}
C {lab_pin.sym} 2780 960 0 0 {name=l115 lab=rst}
C {lab_pin.sym} 2820 960 0 0 {name=l116 lab=vdd_rx}
T {slave NOR, reset clears} 2940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 960 0 0 {name=MPS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 930 0 0 {name=l117 lab=ym}
C {lab_pin.sym} 3520 990 0 0 {name=l118 lab=y}
C {lab_pin.sym} 3480 960 0 0 {name=l119 lab=b}
C {lab_pin.sym} 3520 960 0 0 {name=l120 lab=vdd_rx}
T {slave NOR} 3640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=y}
C {lab_pin.sym} 20 1230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l123 lab=b}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {slave NOR} 140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l125 lab=y}
C {lab_pin.sym} 720 1230 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l127 lab=rst}
C {lab_pin.sym} 720 1200 0 0 {name=l128 lab=vss}
T {slave NOR, reset clears} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPSF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l129 lab=vdd_rx}
C {lab_pin.sym} 1420 1230 0 0 {name=l130 lab=yb}
C {lab_pin.sym} 1380 1200 0 0 {name=l131 lab=y}
C {lab_pin.sym} 1420 1200 0 0 {name=l132 lab=vdd_rx}
T {state inverse, slave keeper} 1540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNSF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l133 lab=yb}
C {lab_pin.sym} 2120 1230 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l135 lab=y}
C {lab_pin.sym} 2120 1200 0 0 {name=l136 lab=vss}
T {state inverse, slave keeper} 2240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPO w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l137 lab=vdd_rx}
C {lab_pin.sym} 2820 1230 0 0 {name=l138 lab=dout}
C {lab_pin.sym} 2780 1200 0 0 {name=l139 lab=yb}
C {lab_pin.sym} 2820 1200 0 0 {name=l140 lab=vdd_rx}
T {output buffer} 2940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MNO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 0 {name=l141 lab=dout}
C {lab_pin.sym} 3520 1230 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 3480 1200 0 0 {name=l143 lab=yb}
C {lab_pin.sym} 3520 1200 0 0 {name=l144 lab=vss}
T {output buffer} 3640 1190 0 0 0.2 0.2 {}
