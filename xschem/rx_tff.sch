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
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vdd_rx}
C {lab_pin.sym} 1420 30 0 0 {name=l10 lab=cd2}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd_rx}
T {clock input: the toggle acts on the rising clock after the decision} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MND2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=cd2}
C {lab_pin.sym} 2120 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
T {clock input} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPCKB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vdd_rx}
C {lab_pin.sym} 20 290 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=cd2}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd_rx}
T {clock buffer} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MNCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 720 290 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 680 260 0 0 {name=l23 lab=cd2}
C {lab_pin.sym} 720 260 0 0 {name=l24 lab=vss}
T {clock buffer} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPCKP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l25 lab=vdd_rx}
C {lab_pin.sym} 1420 290 0 0 {name=l26 lab=clkp}
C {lab_pin.sym} 1380 260 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 1420 260 0 0 {name=l28 lab=vdd_rx}
T {clock buffer} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNCKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l29 lab=clkp}
C {lab_pin.sym} 2120 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 260 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} 2120 260 0 0 {name=l32 lab=vss}
T {clock buffer} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNTE w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=e}
C {lab_pin.sym} 20 550 0 0 {name=l34 lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l35 lab=clkp}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {enable latch, open while clk low} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MPTE w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l37 lab=q}
C {lab_pin.sym} 720 550 0 0 {name=l38 lab=e}
C {lab_pin.sym} 680 520 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 720 520 0 0 {name=l40 lab=vdd_rx}
T {enable latch, open while clk low} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MPG1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l41 lab=vdd_rx}
C {lab_pin.sym} 1420 550 0 0 {name=l42 lab=tckb}
C {lab_pin.sym} 1380 520 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 1420 520 0 0 {name=l44 lab=vdd_rx}
T {toggle clock gate} 1540 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPG2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l45 lab=vdd_rx}
C {lab_pin.sym} 2120 550 0 0 {name=l46 lab=tckb}
C {lab_pin.sym} 2080 520 0 0 {name=l47 lab=e}
C {lab_pin.sym} 2120 520 0 0 {name=l48 lab=vdd_rx}
T {toggle clock gate} 2240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNG1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=tckb}
C {lab_pin.sym} 20 810 0 0 {name=l50 lab=gn}
C {lab_pin.sym} -20 780 0 0 {name=l51 lab=clkb}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=vss}
T {toggle clock gate: falling tckb is the toggle} 140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MNG2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l53 lab=gn}
C {lab_pin.sym} 720 810 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 680 780 0 0 {name=l55 lab=e}
C {lab_pin.sym} 720 780 0 0 {name=l56 lab=vss}
T {toggle clock gate} 840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MPTB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l57 lab=vdd_rx}
C {lab_pin.sym} 1420 810 0 0 {name=l58 lab=tck}
C {lab_pin.sym} 1380 780 0 0 {name=l59 lab=tckb}
C {lab_pin.sym} 1420 780 0 0 {name=l60 lab=vdd_rx}
T {toggle clock} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNTB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l61 lab=tck}
C {lab_pin.sym} 2120 810 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l63 lab=tckb}
C {lab_pin.sym} 2120 780 0 0 {name=l64 lab=vss}
T {toggle clock} 2240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNTM w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=m}
C {lab_pin.sym} 20 1070 0 0 {name=l66 lab=sk}
C {lab_pin.sym} -20 1040 0 0 {name=l67 lab=tckb}
C {lab_pin.sym} 20 1040 0 0 {name=l68 lab=vss}
T {master: follows sk, the state two inverters on, while tck low, so tck skew cannot race it through} 140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MPTM w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l69 lab=sk}
C {lab_pin.sym} 720 1070 0 0 {name=l70 lab=m}
C {lab_pin.sym} 680 1040 0 0 {name=l71 lab=tck}
C {lab_pin.sym} 720 1040 0 0 {name=l72 lab=vdd_rx}
T {master pass gate} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MPMI w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l73 lab=vdd_rx}
C {lab_pin.sym} 1420 1070 0 0 {name=l74 lab=mb}
C {lab_pin.sym} 1380 1040 0 0 {name=l75 lab=m}
C {lab_pin.sym} 1420 1040 0 0 {name=l76 lab=vdd_rx}
T {master output} 1540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNMI w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 2120 1070 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2080 1040 0 0 {name=l79 lab=m}
C {lab_pin.sym} 2120 1040 0 0 {name=l80 lab=vss}
T {master output} 2240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNTS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l81 lab=s}
C {lab_pin.sym} 20 1330 0 0 {name=l82 lab=mb}
C {lab_pin.sym} -20 1300 0 0 {name=l83 lab=tck}
C {lab_pin.sym} 20 1300 0 0 {name=l84 lab=vss}
T {slave: takes mb while tck high} 140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MPTS w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l85 lab=mb}
C {lab_pin.sym} 720 1330 0 0 {name=l86 lab=s}
C {lab_pin.sym} 680 1300 0 0 {name=l87 lab=tckb}
C {lab_pin.sym} 720 1300 0 0 {name=l88 lab=vdd_rx}
T {slave: takes mb while tck high} 840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPO w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l89 lab=vdd_rx}
C {lab_pin.sym} 1420 1330 0 0 {name=l90 lab=dout}
C {lab_pin.sym} 1380 1300 0 0 {name=l91 lab=s}
C {lab_pin.sym} 1420 1300 0 0 {name=l92 lab=vdd_rx}
T {output} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNO w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l93 lab=dout}
C {lab_pin.sym} 2120 1330 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l95 lab=s}
C {lab_pin.sym} 2120 1300 0 0 {name=l96 lab=vss}
T {output} 2240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPSK w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l97 lab=vdd_rx}
C {lab_pin.sym} 20 1590 0 0 {name=l98 lab=sk}
C {lab_pin.sym} -20 1560 0 0 {name=l99 lab=dout}
C {lab_pin.sym} 20 1560 0 0 {name=l100 lab=vdd_rx}
T {slave keeper and master input: drives the master gate, so sized like a logic inverter} 140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MNSK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l101 lab=sk}
C {lab_pin.sym} 720 1590 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 680 1560 0 0 {name=l103 lab=dout}
C {lab_pin.sym} 720 1560 0 0 {name=l104 lab=vss}
T {slave keeper} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MNTK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l105 lab=s}
C {lab_pin.sym} 1420 1590 0 0 {name=l106 lab=sk}
C {lab_pin.sym} 1380 1560 0 0 {name=l107 lab=tckb}
C {lab_pin.sym} 1420 1560 0 0 {name=l108 lab=vss}
T {slave keeper, closed while tck low} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MPTK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l109 lab=sk}
C {lab_pin.sym} 2120 1590 0 0 {name=l110 lab=s}
C {lab_pin.sym} 2080 1560 0 0 {name=l111 lab=tck}
C {lab_pin.sym} 2120 1560 0 0 {name=l112 lab=vdd_rx}
T {slave keeper, closed while tck low} 2240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPRI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l113 lab=vdd_rx}
C {lab_pin.sym} 20 1850 0 0 {name=l114 lab=rstb}
C {lab_pin.sym} -20 1820 0 0 {name=l115 lab=rst}
C {lab_pin.sym} 20 1820 0 0 {name=l116 lab=vdd_rx}
T {reset inverse} 140 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=MNRI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l117 lab=rstb}
C {lab_pin.sym} 720 1850 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 680 1820 0 0 {name=l119 lab=rst}
C {lab_pin.sym} 720 1820 0 0 {name=l120 lab=vss}
T {reset inverse} 840 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1820 0 0 {name=MPRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l121 lab=vdd_rx}
C {lab_pin.sym} 1420 1850 0 0 {name=l122 lab=s}
C {lab_pin.sym} 1380 1820 0 0 {name=l123 lab=rstb}
C {lab_pin.sym} 1420 1820 0 0 {name=l124 lab=vdd_rx}
T {reset: dout low} 1540 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MNRM w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l125 lab=m}
C {lab_pin.sym} 2120 1850 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2080 1820 0 0 {name=l127 lab=rst}
C {lab_pin.sym} 2120 1820 0 0 {name=l128 lab=vss}
T {reset: master low, overrides MPTM; a toggle clock rewrites s high} 2240 1810 0 0 0.2 0.2 {}
