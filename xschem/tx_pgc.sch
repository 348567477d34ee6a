v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=t1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=t0}
C {opin.sym} -400 120 0 0 {name=p4 lab=pc}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mn_a1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=trig}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {trig inverted, drives start and wait} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=mp_a1 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 30 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=trig}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {trig inverted} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=mn_a2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=start}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
T {start: pr leads by two stages} 1180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=mp_a2 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l14 lab=start}
C {lab_pin.sym} 1660 0 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vdd}
T {start} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=mn_w w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=wait}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
T {width delay, strong pull-down: quick recovery} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 240 0 0 {name=mp_w w=0.92u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 270 0 0 {name=l22 lab=wait}
C {lab_pin.sym} 540 240 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 580 240 0 0 {name=l24 lab=vdd}
T {width delay pull-up: with its wire and the trim caps, gm is 106 ps at typical, trim 00} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 240 0 0 {name=mp_k0 w=0.45u l=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 0 {name=l25 lab=t0}
C {lab_pin.sym} 1140 270 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 1100 240 0 0 {name=l27 lab=wait}
C {lab_pin.sym} 1140 240 0 0 {name=l28 lab=vdd}
T {trim capacitor, one step (about 9 ps): on when t0 is high} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=mp_k1 w=1.5u l=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 1700 270 0 0 {name=l30 lab=t1}
C {lab_pin.sym} 1660 240 0 0 {name=l31 lab=wait}
C {lab_pin.sym} 1700 240 0 0 {name=l32 lab=vdd}
T {trim capacitor, larger step (about 27 ps)} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=mn_s w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=stop_b}
C {lab_pin.sym} 20 510 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=wait}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vss}
T {stop, a sharp edge for the wider nand} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 480 0 0 {name=mp_s w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 510 0 0 {name=l38 lab=stop_b}
C {lab_pin.sym} 540 480 0 0 {name=l39 lab=wait}
C {lab_pin.sym} 580 480 0 0 {name=l40 lab=vdd}
T {stop} 620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=mn_na w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 0 {name=l41 lab=pc_b}
C {lab_pin.sym} 1140 510 0 0 {name=l42 lab=na}
C {lab_pin.sym} 1100 480 0 0 {name=l43 lab=start}
C {lab_pin.sym} 1140 480 0 0 {name=l44 lab=vss}
T {nand, start nearest the output; swings pc_b fully in a 150 ps pulse at 1.0 V, ss} 1180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=mn_nb w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l45 lab=na}
C {lab_pin.sym} 1700 510 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1660 480 0 0 {name=l47 lab=stop_b}
C {lab_pin.sym} 1700 480 0 0 {name=l48 lab=vss}
T {nand} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=mp_na w=1.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=pc_b}
C {lab_pin.sym} -20 720 0 0 {name=l51 lab=start}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vdd}
T {nand} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=mp_nb w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l54 lab=pc_b}
C {lab_pin.sym} 540 720 0 0 {name=l55 lab=stop_b}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=vdd}
T {nand, ends the pulse} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=mn_o w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l57 lab=pc}
C {lab_pin.sym} 1140 750 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l59 lab=pc_b}
C {lab_pin.sym} 1140 720 0 0 {name=l60 lab=vss}
T {output: full swing into the xorbuf latches, 4.4 um of gate, at 1.0 V} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=mp_o w=4.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1700 750 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 1660 720 0 0 {name=l63 lab=pc_b}
C {lab_pin.sym} 1700 720 0 0 {name=l64 lab=vdd}
T {output} 1740 710 0 0 0.2 0.2 {}
