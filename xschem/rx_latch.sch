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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd_rx}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkl1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd_rx}
T {latch clock delay} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNC1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=clkl1}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {latch clock delay} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPC2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vdd_rx}
C {lab_pin.sym} 1420 30 0 0 {name=l10 lab=clkl}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=clkl1}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd_rx}
T {latch clock: fires after the switches open} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNC2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=clkl}
C {lab_pin.sym} 2120 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l15 lab=clkl1}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
T {latch clock: fires after the switches open} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPSWP w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=hp}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vdd_rx}
T {sampling switch: opens at the rising clk, keeps kickback off the coil} 140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MPSWN w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l21 lab=hn}
C {lab_pin.sym} 720 270 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 680 240 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 720 240 0 0 {name=l24 lab=vdd_rx}
T {sampling switch: opens at the rising clk, keeps kickback off the coil} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MNCHP w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1380 240 0 0 {name=l27 lab=hp}
C {lab_pin.sym} 1420 240 0 0 {name=l28 lab=vss}
T {hold capacitor: L 2u against dL mismatch} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MNCHN w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 240 0 0 {name=l31 lab=hn}
C {lab_pin.sym} 2120 240 0 0 {name=l32 lab=vss}
T {hold capacitor: L 2u against dL mismatch} 2240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MINP w=20u l=0.3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 20 510 0 0 {name=l34 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=hp}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vss}
T {input pair: 6 um2 for 2.3 mV sigma, L 0.3u against dL} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MINN w=20u l=0.3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 720 510 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 680 480 0 0 {name=l39 lab=hn}
C {lab_pin.sym} 720 480 0 0 {name=l40 lab=vss}
T {input pair: 6 um2 for 2.3 mV sigma, L 0.3u against dL} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MTAIL w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1420 510 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1380 480 0 0 {name=l43 lab=clkl}
C {lab_pin.sym} 1420 480 0 0 {name=l44 lab=vss}
T {tail: small, keeps the input pair saturated; gain against latch offset} 1540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=MPRT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l45 lab=vdd_rx}
C {lab_pin.sym} 2120 510 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 2080 480 0 0 {name=l47 lab=clkl}
C {lab_pin.sym} 2120 480 0 0 {name=l48 lab=vdd_rx}
T {tail precharge: input pair off and settled in reset} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPRDN w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=vdd_rx}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=dn}
C {lab_pin.sym} -20 720 0 0 {name=l51 lab=clkl}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vdd_rx}
T {input drain precharge: no memory} 140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=MPRDP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l53 lab=vdd_rx}
C {lab_pin.sym} 720 750 0 0 {name=l54 lab=dp}
C {lab_pin.sym} 680 720 0 0 {name=l55 lab=clkl}
C {lab_pin.sym} 720 720 0 0 {name=l56 lab=vdd_rx}
T {input drain precharge: no memory} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MNXN w=8u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l57 lab=on}
C {lab_pin.sym} 1420 750 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 1380 720 0 0 {name=l59 lab=op}
C {lab_pin.sym} 1420 720 0 0 {name=l60 lab=vss}
T {cross NMOS: L 0.26u against dL mismatch} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MNXP w=8u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l61 lab=op}
C {lab_pin.sym} 2120 750 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 2080 720 0 0 {name=l63 lab=on}
C {lab_pin.sym} 2120 720 0 0 {name=l64 lab=vss}
T {cross NMOS: L 0.26u against dL mismatch} 2240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPREN w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=vdd_rx}
C {lab_pin.sym} 20 990 0 0 {name=l66 lab=on}
C {lab_pin.sym} -20 960 0 0 {name=l67 lab=clkl}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=vdd_rx}
T {output precharge} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MPREP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l69 lab=vdd_rx}
C {lab_pin.sym} 720 990 0 0 {name=l70 lab=op}
C {lab_pin.sym} 680 960 0 0 {name=l71 lab=clkl}
C {lab_pin.sym} 720 960 0 0 {name=l72 lab=vdd_rx}
T {output precharge} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MPXN w=8u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l73 lab=vdd_rx}
C {lab_pin.sym} 1420 990 0 0 {name=l74 lab=on}
C {lab_pin.sym} 1380 960 0 0 {name=l75 lab=op}
C {lab_pin.sym} 1420 960 0 0 {name=l76 lab=vdd_rx}
T {cross PMOS: L 0.26u against dL mismatch} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 960 0 0 {name=MPXP w=8u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l77 lab=vdd_rx}
C {lab_pin.sym} 2120 990 0 0 {name=l78 lab=op}
C {lab_pin.sym} 2080 960 0 0 {name=l79 lab=on}
C {lab_pin.sym} 2120 960 0 0 {name=l80 lab=vdd_rx}
T {cross PMOS: L 0.26u against dL mismatch} 2240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=vdd_rx}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=sn}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=on}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vdd_rx}
T {output buffer: state-free load on the StrongARM} 140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 720 1230 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l87 lab=on}
C {lab_pin.sym} 720 1200 0 0 {name=l88 lab=vss}
T {output buffer: state-free load on the StrongARM} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l89 lab=vdd_rx}
C {lab_pin.sym} 1420 1230 0 0 {name=l90 lab=rn}
C {lab_pin.sym} 1380 1200 0 0 {name=l91 lab=op}
C {lab_pin.sym} 1420 1200 0 0 {name=l92 lab=vdd_rx}
T {output buffer: state-free load on the StrongARM} 1540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNBP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l93 lab=rn}
C {lab_pin.sym} 2120 1230 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l95 lab=op}
C {lab_pin.sym} 2120 1200 0 0 {name=l96 lab=vss}
T {output buffer: state-free load on the StrongARM} 2240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPS1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l97 lab=vdd_rx}
C {lab_pin.sym} 20 1470 0 0 {name=l98 lab=qm}
C {lab_pin.sym} -20 1440 0 0 {name=l99 lab=rn}
C {lab_pin.sym} 20 1440 0 0 {name=l100 lab=vdd_rx}
T {SR NOR: q} 140 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=MPS2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 0 {name=l101 lab=qm}
C {lab_pin.sym} 720 1470 0 0 {name=l102 lab=qi}
C {lab_pin.sym} 680 1440 0 0 {name=l103 lab=qbi}
C {lab_pin.sym} 720 1440 0 0 {name=l104 lab=vdd_rx}
T {SR NOR: q} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=MNS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l105 lab=qi}
C {lab_pin.sym} 1420 1470 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1380 1440 0 0 {name=l107 lab=rn}
C {lab_pin.sym} 1420 1440 0 0 {name=l108 lab=vss}
T {SR NOR: q, reset by op} 1540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=MNS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 0 {name=l109 lab=qi}
C {lab_pin.sym} 2120 1470 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2080 1440 0 0 {name=l111 lab=qbi}
C {lab_pin.sym} 2120 1440 0 0 {name=l112 lab=vss}
T {SR NOR: q} 2240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l113 lab=vdd_rx}
C {lab_pin.sym} 20 1710 0 0 {name=l114 lab=qbm}
C {lab_pin.sym} -20 1680 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 20 1680 0 0 {name=l116 lab=vdd_rx}
T {SR NOR: q inverse} 140 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1680 0 0 {name=MPR2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1650 0 0 {name=l117 lab=qbm}
C {lab_pin.sym} 720 1710 0 0 {name=l118 lab=qbi}
C {lab_pin.sym} 680 1680 0 0 {name=l119 lab=qi}
C {lab_pin.sym} 720 1680 0 0 {name=l120 lab=vdd_rx}
T {SR NOR: q inverse} 840 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1680 0 0 {name=MNR1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 0 {name=l121 lab=qbi}
C {lab_pin.sym} 1420 1710 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1380 1680 0 0 {name=l123 lab=sn}
C {lab_pin.sym} 1420 1680 0 0 {name=l124 lab=vss}
T {SR NOR: q inverse, set by on} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1680 0 0 {name=MNR2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1650 0 0 {name=l125 lab=qbi}
C {lab_pin.sym} 2120 1710 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2080 1680 0 0 {name=l127 lab=qi}
C {lab_pin.sym} 2120 1680 0 0 {name=l128 lab=vss}
T {SR NOR: q inverse} 2240 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l129 lab=vdd_rx}
C {lab_pin.sym} 20 1950 0 0 {name=l130 lab=q}
C {lab_pin.sym} -20 1920 0 0 {name=l131 lab=qbi}
C {lab_pin.sym} 20 1920 0 0 {name=l132 lab=vdd_rx}
T {output inverter} 140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1920 0 0 {name=MNQ w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l133 lab=q}
C {lab_pin.sym} 720 1950 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 680 1920 0 0 {name=l135 lab=qbi}
C {lab_pin.sym} 720 1920 0 0 {name=l136 lab=vss}
T {output inverter} 840 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=MPQD w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l137 lab=vdd_rx}
C {lab_pin.sym} 1420 1950 0 0 {name=l138 lab=qdummy}
C {lab_pin.sym} 1380 1920 0 0 {name=l139 lab=qi}
C {lab_pin.sym} 1420 1920 0 0 {name=l140 lab=vdd_rx}
T {dummy: balances the SR latch} 1540 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MNQD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l141 lab=qdummy}
C {lab_pin.sym} 2120 1950 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2080 1920 0 0 {name=l143 lab=qi}
C {lab_pin.sym} 2120 1920 0 0 {name=l144 lab=vss}
T {dummy: balances the SR latch} 2240 1910 0 0 0.2 0.2 {}
