v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trig}
C {opin.sym} -400 40 0 0 {name=p2 lab=pr}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Trips where (1 - k) vdd = Vsg(flip) - Vgs(follower): the n and p threshold shifts cancel, and k is a ratio of equal rppd units.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rt0 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=dt0}
T {divider unit, upper leg: k = 19/21 by unit count} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=rt1 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=dt0}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=t}
T {divider unit, upper leg} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=rb0 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 lab=t}
C {lab_pin.sym} 1120 30 0 0 {name=l6 lab=db0}
T {divider unit, lower leg} 1180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=rb1 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l7 lab=db0}
C {lab_pin.sym} 1680 30 0 0 {name=l8 lab=db1}
T {divider unit, lower leg} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=rb2 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=db1}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=db2}
T {divider unit, lower leg} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=rb3 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 210 0 0 {name=l11 lab=db2}
C {lab_pin.sym} 560 270 0 0 {name=l12 lab=db3}
T {divider unit, lower leg} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=rb4 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l13 lab=db3}
C {lab_pin.sym} 1120 270 0 0 {name=l14 lab=db4}
T {divider unit, lower leg} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 240 0 0 {name=rb5 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 210 0 0 {name=l15 lab=db4}
C {lab_pin.sym} 1680 270 0 0 {name=l16 lab=db5}
T {divider unit, lower leg} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=rb6 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l17 lab=db5}
C {lab_pin.sym} 0 510 0 0 {name=l18 lab=db6}
T {divider unit, lower leg} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 480 0 0 {name=rb7 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 450 0 0 {name=l19 lab=db6}
C {lab_pin.sym} 560 510 0 0 {name=l20 lab=db7}
T {divider unit, lower leg} 620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 480 0 0 {name=rb8 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 450 0 0 {name=l21 lab=db7}
C {lab_pin.sym} 1120 510 0 0 {name=l22 lab=db8}
T {divider unit, lower leg} 1180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=rb9 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l23 lab=db8}
C {lab_pin.sym} 1680 510 0 0 {name=l24 lab=db9}
T {divider unit, lower leg} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=rb10 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l25 lab=db9}
C {lab_pin.sym} 0 750 0 0 {name=l26 lab=db10}
T {divider unit, lower leg} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 720 0 0 {name=rb11 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 690 0 0 {name=l27 lab=db10}
C {lab_pin.sym} 560 750 0 0 {name=l28 lab=db11}
T {divider unit, lower leg} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 720 0 0 {name=rb12 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 690 0 0 {name=l29 lab=db11}
C {lab_pin.sym} 1120 750 0 0 {name=l30 lab=db12}
T {divider unit, lower leg} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 720 0 0 {name=rb13 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 690 0 0 {name=l31 lab=db12}
C {lab_pin.sym} 1680 750 0 0 {name=l32 lab=db13}
T {divider unit, lower leg} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=rb14 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l33 lab=db13}
C {lab_pin.sym} 0 990 0 0 {name=l34 lab=db14}
T {divider unit, lower leg} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 960 0 0 {name=rb15 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 930 0 0 {name=l35 lab=db14}
C {lab_pin.sym} 560 990 0 0 {name=l36 lab=db15}
T {divider unit, lower leg} 620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 960 0 0 {name=rb16 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 930 0 0 {name=l37 lab=db15}
C {lab_pin.sym} 1120 990 0 0 {name=l38 lab=db16}
T {divider unit, lower leg} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 960 0 0 {name=rb17 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 930 0 0 {name=l39 lab=db16}
C {lab_pin.sym} 1680 990 0 0 {name=l40 lab=db17}
T {divider unit, lower leg} 1740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=rb18 w=0.5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l41 lab=db17}
C {lab_pin.sym} 0 1230 0 0 {name=l42 lab=vss}
T {divider unit, lower leg} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=mn_fol00 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 1230 0 0 {name=l44 lab=fc0_0}
C {lab_pin.sym} 540 1200 0 0 {name=l45 lab=t}
C {lab_pin.sym} 580 1200 0 0 {name=l46 lab=vss}
T {follower unit, 6 x 6 for matching: s one Vgs(n) below the tap} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=mn_fol01 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l47 lab=fc0_0}
C {lab_pin.sym} 1140 1230 0 0 {name=l48 lab=fc0_1}
C {lab_pin.sym} 1100 1200 0 0 {name=l49 lab=t}
C {lab_pin.sym} 1140 1200 0 0 {name=l50 lab=vss}
T {follower unit} 1180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=mn_fol02 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l51 lab=fc0_1}
C {lab_pin.sym} 1700 1230 0 0 {name=l52 lab=fc0_2}
C {lab_pin.sym} 1660 1200 0 0 {name=l53 lab=t}
C {lab_pin.sym} 1700 1200 0 0 {name=l54 lab=vss}
T {follower unit} 1740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=mn_fol03 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l55 lab=fc0_2}
C {lab_pin.sym} 20 1470 0 0 {name=l56 lab=fc0_3}
C {lab_pin.sym} -20 1440 0 0 {name=l57 lab=t}
C {lab_pin.sym} 20 1440 0 0 {name=l58 lab=vss}
T {follower unit} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1440 0 0 {name=mn_fol04 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1410 0 0 {name=l59 lab=fc0_3}
C {lab_pin.sym} 580 1470 0 0 {name=l60 lab=fc0_4}
C {lab_pin.sym} 540 1440 0 0 {name=l61 lab=t}
C {lab_pin.sym} 580 1440 0 0 {name=l62 lab=vss}
T {follower unit} 620 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1440 0 0 {name=mn_fol05 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 0 {name=l63 lab=fc0_4}
C {lab_pin.sym} 1140 1470 0 0 {name=l64 lab=s}
C {lab_pin.sym} 1100 1440 0 0 {name=l65 lab=t}
C {lab_pin.sym} 1140 1440 0 0 {name=l66 lab=vss}
T {follower unit} 1180 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=mn_fol10 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1700 1470 0 0 {name=l68 lab=fc1_0}
C {lab_pin.sym} 1660 1440 0 0 {name=l69 lab=t}
C {lab_pin.sym} 1700 1440 0 0 {name=l70 lab=vss}
T {follower unit} 1740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=mn_fol11 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l71 lab=fc1_0}
C {lab_pin.sym} 20 1710 0 0 {name=l72 lab=fc1_1}
C {lab_pin.sym} -20 1680 0 0 {name=l73 lab=t}
C {lab_pin.sym} 20 1680 0 0 {name=l74 lab=vss}
T {follower unit} 60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1680 0 0 {name=mn_fol12 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1650 0 0 {name=l75 lab=fc1_1}
C {lab_pin.sym} 580 1710 0 0 {name=l76 lab=fc1_2}
C {lab_pin.sym} 540 1680 0 0 {name=l77 lab=t}
C {lab_pin.sym} 580 1680 0 0 {name=l78 lab=vss}
T {follower unit} 620 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1680 0 0 {name=mn_fol13 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1650 0 0 {name=l79 lab=fc1_2}
C {lab_pin.sym} 1140 1710 0 0 {name=l80 lab=fc1_3}
C {lab_pin.sym} 1100 1680 0 0 {name=l81 lab=t}
C {lab_pin.sym} 1140 1680 0 0 {name=l82 lab=vss}
T {follower unit} 1180 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=mn_fol14 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 0 {name=l83 lab=fc1_3}
C {lab_pin.sym} 1700 1710 0 0 {name=l84 lab=fc1_4}
C {lab_pin.sym} 1660 1680 0 0 {name=l85 lab=t}
C {lab_pin.sym} 1700 1680 0 0 {name=l86 lab=vss}
T {follower unit} 1740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=mn_fol15 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l87 lab=fc1_4}
C {lab_pin.sym} 20 1950 0 0 {name=l88 lab=s}
C {lab_pin.sym} -20 1920 0 0 {name=l89 lab=t}
C {lab_pin.sym} 20 1920 0 0 {name=l90 lab=vss}
T {follower unit} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1920 0 0 {name=mn_fol20 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1890 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 580 1950 0 0 {name=l92 lab=fc2_0}
C {lab_pin.sym} 540 1920 0 0 {name=l93 lab=t}
C {lab_pin.sym} 580 1920 0 0 {name=l94 lab=vss}
T {follower unit} 620 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1920 0 0 {name=mn_fol21 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1890 0 0 {name=l95 lab=fc2_0}
C {lab_pin.sym} 1140 1950 0 0 {name=l96 lab=fc2_1}
C {lab_pin.sym} 1100 1920 0 0 {name=l97 lab=t}
C {lab_pin.sym} 1140 1920 0 0 {name=l98 lab=vss}
T {follower unit} 1180 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1920 0 0 {name=mn_fol22 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 0 {name=l99 lab=fc2_1}
C {lab_pin.sym} 1700 1950 0 0 {name=l100 lab=fc2_2}
C {lab_pin.sym} 1660 1920 0 0 {name=l101 lab=t}
C {lab_pin.sym} 1700 1920 0 0 {name=l102 lab=vss}
T {follower unit} 1740 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=mn_fol23 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l103 lab=fc2_2}
C {lab_pin.sym} 20 2190 0 0 {name=l104 lab=fc2_3}
C {lab_pin.sym} -20 2160 0 0 {name=l105 lab=t}
C {lab_pin.sym} 20 2160 0 0 {name=l106 lab=vss}
T {follower unit} 60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2160 0 0 {name=mn_fol24 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2130 0 0 {name=l107 lab=fc2_3}
C {lab_pin.sym} 580 2190 0 0 {name=l108 lab=fc2_4}
C {lab_pin.sym} 540 2160 0 0 {name=l109 lab=t}
C {lab_pin.sym} 580 2160 0 0 {name=l110 lab=vss}
T {follower unit} 620 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2160 0 0 {name=mn_fol25 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2130 0 0 {name=l111 lab=fc2_4}
C {lab_pin.sym} 1140 2190 0 0 {name=l112 lab=s}
C {lab_pin.sym} 1100 2160 0 0 {name=l113 lab=t}
C {lab_pin.sym} 1140 2160 0 0 {name=l114 lab=vss}
T {follower unit} 1180 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2160 0 0 {name=mn_fol30 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1700 2190 0 0 {name=l116 lab=fc3_0}
C {lab_pin.sym} 1660 2160 0 0 {name=l117 lab=t}
C {lab_pin.sym} 1700 2160 0 0 {name=l118 lab=vss}
T {follower unit} 1740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=mn_fol31 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l119 lab=fc3_0}
C {lab_pin.sym} 20 2430 0 0 {name=l120 lab=fc3_1}
C {lab_pin.sym} -20 2400 0 0 {name=l121 lab=t}
C {lab_pin.sym} 20 2400 0 0 {name=l122 lab=vss}
T {follower unit} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=mn_fol32 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2370 0 0 {name=l123 lab=fc3_1}
C {lab_pin.sym} 580 2430 0 0 {name=l124 lab=fc3_2}
C {lab_pin.sym} 540 2400 0 0 {name=l125 lab=t}
C {lab_pin.sym} 580 2400 0 0 {name=l126 lab=vss}
T {follower unit} 620 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2400 0 0 {name=mn_fol33 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 0 {name=l127 lab=fc3_2}
C {lab_pin.sym} 1140 2430 0 0 {name=l128 lab=fc3_3}
C {lab_pin.sym} 1100 2400 0 0 {name=l129 lab=t}
C {lab_pin.sym} 1140 2400 0 0 {name=l130 lab=vss}
T {follower unit} 1180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=mn_fol34 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l131 lab=fc3_3}
C {lab_pin.sym} 1700 2430 0 0 {name=l132 lab=fc3_4}
C {lab_pin.sym} 1660 2400 0 0 {name=l133 lab=t}
C {lab_pin.sym} 1700 2400 0 0 {name=l134 lab=vss}
T {follower unit} 1740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=mn_fol35 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l135 lab=fc3_4}
C {lab_pin.sym} 20 2670 0 0 {name=l136 lab=s}
C {lab_pin.sym} -20 2640 0 0 {name=l137 lab=t}
C {lab_pin.sym} 20 2640 0 0 {name=l138 lab=vss}
T {follower unit} 60 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2640 0 0 {name=mn_fol40 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2610 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 580 2670 0 0 {name=l140 lab=fc4_0}
C {lab_pin.sym} 540 2640 0 0 {name=l141 lab=t}
C {lab_pin.sym} 580 2640 0 0 {name=l142 lab=vss}
T {follower unit} 620 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2640 0 0 {name=mn_fol41 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2610 0 0 {name=l143 lab=fc4_0}
C {lab_pin.sym} 1140 2670 0 0 {name=l144 lab=fc4_1}
C {lab_pin.sym} 1100 2640 0 0 {name=l145 lab=t}
C {lab_pin.sym} 1140 2640 0 0 {name=l146 lab=vss}
T {follower unit} 1180 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2640 0 0 {name=mn_fol42 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 0 {name=l147 lab=fc4_1}
C {lab_pin.sym} 1700 2670 0 0 {name=l148 lab=fc4_2}
C {lab_pin.sym} 1660 2640 0 0 {name=l149 lab=t}
C {lab_pin.sym} 1700 2640 0 0 {name=l150 lab=vss}
T {follower unit} 1740 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=mn_fol43 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l151 lab=fc4_2}
C {lab_pin.sym} 20 2910 0 0 {name=l152 lab=fc4_3}
C {lab_pin.sym} -20 2880 0 0 {name=l153 lab=t}
C {lab_pin.sym} 20 2880 0 0 {name=l154 lab=vss}
T {follower unit} 60 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2880 0 0 {name=mn_fol44 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2850 0 0 {name=l155 lab=fc4_3}
C {lab_pin.sym} 580 2910 0 0 {name=l156 lab=fc4_4}
C {lab_pin.sym} 540 2880 0 0 {name=l157 lab=t}
C {lab_pin.sym} 580 2880 0 0 {name=l158 lab=vss}
T {follower unit} 620 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2880 0 0 {name=mn_fol45 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2850 0 0 {name=l159 lab=fc4_4}
C {lab_pin.sym} 1140 2910 0 0 {name=l160 lab=s}
C {lab_pin.sym} 1100 2880 0 0 {name=l161 lab=t}
C {lab_pin.sym} 1140 2880 0 0 {name=l162 lab=vss}
T {follower unit} 1180 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2880 0 0 {name=mn_fol50 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1700 2910 0 0 {name=l164 lab=fc5_0}
C {lab_pin.sym} 1660 2880 0 0 {name=l165 lab=t}
C {lab_pin.sym} 1700 2880 0 0 {name=l166 lab=vss}
T {follower unit} 1740 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=mn_fol51 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l167 lab=fc5_0}
C {lab_pin.sym} 20 3150 0 0 {name=l168 lab=fc5_1}
C {lab_pin.sym} -20 3120 0 0 {name=l169 lab=t}
C {lab_pin.sym} 20 3120 0 0 {name=l170 lab=vss}
T {follower unit} 60 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3120 0 0 {name=mn_fol52 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3090 0 0 {name=l171 lab=fc5_1}
C {lab_pin.sym} 580 3150 0 0 {name=l172 lab=fc5_2}
C {lab_pin.sym} 540 3120 0 0 {name=l173 lab=t}
C {lab_pin.sym} 580 3120 0 0 {name=l174 lab=vss}
T {follower unit} 620 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3120 0 0 {name=mn_fol53 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3090 0 0 {name=l175 lab=fc5_2}
C {lab_pin.sym} 1140 3150 0 0 {name=l176 lab=fc5_3}
C {lab_pin.sym} 1100 3120 0 0 {name=l177 lab=t}
C {lab_pin.sym} 1140 3120 0 0 {name=l178 lab=vss}
T {follower unit} 1180 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3120 0 0 {name=mn_fol54 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 0 {name=l179 lab=fc5_3}
C {lab_pin.sym} 1700 3150 0 0 {name=l180 lab=fc5_4}
C {lab_pin.sym} 1660 3120 0 0 {name=l181 lab=t}
C {lab_pin.sym} 1700 3120 0 0 {name=l182 lab=vss}
T {follower unit} 1740 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=mn_fol55 w=1.029u l=1.558u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l183 lab=fc5_4}
C {lab_pin.sym} 20 3390 0 0 {name=l184 lab=s}
C {lab_pin.sym} -20 3360 0 0 {name=l185 lab=t}
C {lab_pin.sym} 20 3360 0 0 {name=l186 lab=vss}
T {follower unit} 60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3360 0 0 {name=rs_fol w=0.5u l=2328.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3330 0 0 {name=l187 lab=s}
C {lab_pin.sym} 560 3390 0 0 {name=l188 lab=vss}
T {follower load: weak inversion, so R moves Vgs only by its log} 620 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3360 0 0 {name=rh_ref w=0.5u l=402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3330 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1120 3390 0 0 {name=l190 lab=d}
T {hold reference, (vdd - Vgs) / R} 1180 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3360 0 0 {name=mn_ref00 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 0 {name=l191 lab=d}
C {lab_pin.sym} 1700 3390 0 0 {name=l192 lab=rc0_0}
C {lab_pin.sym} 1660 3360 0 0 {name=l193 lab=d}
C {lab_pin.sym} 1700 3360 0 0 {name=l194 lab=vss}
T {mirror unit, reference diode: 4 x 4 each side for matching} 1740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=mn_ref01 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l195 lab=rc0_0}
C {lab_pin.sym} 20 3630 0 0 {name=l196 lab=rc0_1}
C {lab_pin.sym} -20 3600 0 0 {name=l197 lab=d}
C {lab_pin.sym} 20 3600 0 0 {name=l198 lab=vss}
T {mirror unit, reference side} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3600 0 0 {name=mn_ref02 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3570 0 0 {name=l199 lab=rc0_1}
C {lab_pin.sym} 580 3630 0 0 {name=l200 lab=rc0_2}
C {lab_pin.sym} 540 3600 0 0 {name=l201 lab=d}
C {lab_pin.sym} 580 3600 0 0 {name=l202 lab=vss}
T {mirror unit, reference side} 620 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3600 0 0 {name=mn_ref03 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3570 0 0 {name=l203 lab=rc0_2}
C {lab_pin.sym} 1140 3630 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1100 3600 0 0 {name=l205 lab=d}
C {lab_pin.sym} 1140 3600 0 0 {name=l206 lab=vss}
T {mirror unit, reference side} 1180 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=mn_ref10 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 0 {name=l207 lab=d}
C {lab_pin.sym} 1700 3630 0 0 {name=l208 lab=rc1_0}
C {lab_pin.sym} 1660 3600 0 0 {name=l209 lab=d}
C {lab_pin.sym} 1700 3600 0 0 {name=l210 lab=vss}
T {mirror unit, reference side} 1740 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=mn_ref11 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l211 lab=rc1_0}
C {lab_pin.sym} 20 3870 0 0 {name=l212 lab=rc1_1}
C {lab_pin.sym} -20 3840 0 0 {name=l213 lab=d}
C {lab_pin.sym} 20 3840 0 0 {name=l214 lab=vss}
T {mirror unit, reference side} 60 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3840 0 0 {name=mn_ref12 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3810 0 0 {name=l215 lab=rc1_1}
C {lab_pin.sym} 580 3870 0 0 {name=l216 lab=rc1_2}
C {lab_pin.sym} 540 3840 0 0 {name=l217 lab=d}
C {lab_pin.sym} 580 3840 0 0 {name=l218 lab=vss}
T {mirror unit, reference side} 620 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3840 0 0 {name=mn_ref13 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3810 0 0 {name=l219 lab=rc1_2}
C {lab_pin.sym} 1140 3870 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1100 3840 0 0 {name=l221 lab=d}
C {lab_pin.sym} 1140 3840 0 0 {name=l222 lab=vss}
T {mirror unit, reference side} 1180 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3840 0 0 {name=mn_ref20 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3810 0 0 {name=l223 lab=d}
C {lab_pin.sym} 1700 3870 0 0 {name=l224 lab=rc2_0}
C {lab_pin.sym} 1660 3840 0 0 {name=l225 lab=d}
C {lab_pin.sym} 1700 3840 0 0 {name=l226 lab=vss}
T {mirror unit, reference side} 1740 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4080 0 0 {name=mn_ref21 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 0 {name=l227 lab=rc2_0}
C {lab_pin.sym} 20 4110 0 0 {name=l228 lab=rc2_1}
C {lab_pin.sym} -20 4080 0 0 {name=l229 lab=d}
C {lab_pin.sym} 20 4080 0 0 {name=l230 lab=vss}
T {mirror unit, reference side} 60 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4080 0 0 {name=mn_ref22 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4050 0 0 {name=l231 lab=rc2_1}
C {lab_pin.sym} 580 4110 0 0 {name=l232 lab=rc2_2}
C {lab_pin.sym} 540 4080 0 0 {name=l233 lab=d}
C {lab_pin.sym} 580 4080 0 0 {name=l234 lab=vss}
T {mirror unit, reference side} 620 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4080 0 0 {name=mn_ref23 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4050 0 0 {name=l235 lab=rc2_2}
C {lab_pin.sym} 1140 4110 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1100 4080 0 0 {name=l237 lab=d}
C {lab_pin.sym} 1140 4080 0 0 {name=l238 lab=vss}
T {mirror unit, reference side} 1180 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4080 0 0 {name=mn_ref30 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4050 0 0 {name=l239 lab=d}
C {lab_pin.sym} 1700 4110 0 0 {name=l240 lab=rc3_0}
C {lab_pin.sym} 1660 4080 0 0 {name=l241 lab=d}
C {lab_pin.sym} 1700 4080 0 0 {name=l242 lab=vss}
T {mirror unit, reference side} 1740 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4320 0 0 {name=mn_ref31 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 0 {name=l243 lab=rc3_0}
C {lab_pin.sym} 20 4350 0 0 {name=l244 lab=rc3_1}
C {lab_pin.sym} -20 4320 0 0 {name=l245 lab=d}
C {lab_pin.sym} 20 4320 0 0 {name=l246 lab=vss}
T {mirror unit, reference side} 60 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4320 0 0 {name=mn_ref32 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4290 0 0 {name=l247 lab=rc3_1}
C {lab_pin.sym} 580 4350 0 0 {name=l248 lab=rc3_2}
C {lab_pin.sym} 540 4320 0 0 {name=l249 lab=d}
C {lab_pin.sym} 580 4320 0 0 {name=l250 lab=vss}
T {mirror unit, reference side} 620 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4320 0 0 {name=mn_ref33 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4290 0 0 {name=l251 lab=rc3_2}
C {lab_pin.sym} 1140 4350 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1100 4320 0 0 {name=l253 lab=d}
C {lab_pin.sym} 1140 4320 0 0 {name=l254 lab=vss}
T {mirror unit, reference side} 1180 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4320 0 0 {name=mn_hold00 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4290 0 0 {name=l255 lab=x}
C {lab_pin.sym} 1700 4350 0 0 {name=l256 lab=hc0_0}
C {lab_pin.sym} 1660 4320 0 0 {name=l257 lab=d}
C {lab_pin.sym} 1700 4320 0 0 {name=l258 lab=vss}
T {mirror unit, hold: wins below V_aux} 1740 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=mn_hold01 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l259 lab=hc0_0}
C {lab_pin.sym} 20 4590 0 0 {name=l260 lab=hc0_1}
C {lab_pin.sym} -20 4560 0 0 {name=l261 lab=d}
C {lab_pin.sym} 20 4560 0 0 {name=l262 lab=vss}
T {mirror unit, hold side} 60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4560 0 0 {name=mn_hold02 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4530 0 0 {name=l263 lab=hc0_1}
C {lab_pin.sym} 580 4590 0 0 {name=l264 lab=hc0_2}
C {lab_pin.sym} 540 4560 0 0 {name=l265 lab=d}
C {lab_pin.sym} 580 4560 0 0 {name=l266 lab=vss}
T {mirror unit, hold side} 620 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4560 0 0 {name=mn_hold03 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4530 0 0 {name=l267 lab=hc0_2}
C {lab_pin.sym} 1140 4590 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1100 4560 0 0 {name=l269 lab=d}
C {lab_pin.sym} 1140 4560 0 0 {name=l270 lab=vss}
T {mirror unit, hold side} 1180 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4560 0 0 {name=mn_hold10 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4530 0 0 {name=l271 lab=x}
C {lab_pin.sym} 1700 4590 0 0 {name=l272 lab=hc1_0}
C {lab_pin.sym} 1660 4560 0 0 {name=l273 lab=d}
C {lab_pin.sym} 1700 4560 0 0 {name=l274 lab=vss}
T {mirror unit, hold side} 1740 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=mn_hold11 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l275 lab=hc1_0}
C {lab_pin.sym} 20 4830 0 0 {name=l276 lab=hc1_1}
C {lab_pin.sym} -20 4800 0 0 {name=l277 lab=d}
C {lab_pin.sym} 20 4800 0 0 {name=l278 lab=vss}
T {mirror unit, hold side} 60 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4800 0 0 {name=mn_hold12 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4770 0 0 {name=l279 lab=hc1_1}
C {lab_pin.sym} 580 4830 0 0 {name=l280 lab=hc1_2}
C {lab_pin.sym} 540 4800 0 0 {name=l281 lab=d}
C {lab_pin.sym} 580 4800 0 0 {name=l282 lab=vss}
T {mirror unit, hold side} 620 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4800 0 0 {name=mn_hold13 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4770 0 0 {name=l283 lab=hc1_2}
C {lab_pin.sym} 1140 4830 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 1100 4800 0 0 {name=l285 lab=d}
C {lab_pin.sym} 1140 4800 0 0 {name=l286 lab=vss}
T {mirror unit, hold side} 1180 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4800 0 0 {name=mn_hold20 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4770 0 0 {name=l287 lab=x}
C {lab_pin.sym} 1700 4830 0 0 {name=l288 lab=hc2_0}
C {lab_pin.sym} 1660 4800 0 0 {name=l289 lab=d}
C {lab_pin.sym} 1700 4800 0 0 {name=l290 lab=vss}
T {mirror unit, hold side} 1740 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5040 0 0 {name=mn_hold21 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5010 0 0 {name=l291 lab=hc2_0}
C {lab_pin.sym} 20 5070 0 0 {name=l292 lab=hc2_1}
C {lab_pin.sym} -20 5040 0 0 {name=l293 lab=d}
C {lab_pin.sym} 20 5040 0 0 {name=l294 lab=vss}
T {mirror unit, hold side} 60 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5040 0 0 {name=mn_hold22 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5010 0 0 {name=l295 lab=hc2_1}
C {lab_pin.sym} 580 5070 0 0 {name=l296 lab=hc2_2}
C {lab_pin.sym} 540 5040 0 0 {name=l297 lab=d}
C {lab_pin.sym} 580 5040 0 0 {name=l298 lab=vss}
T {mirror unit, hold side} 620 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5040 0 0 {name=mn_hold23 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5010 0 0 {name=l299 lab=hc2_2}
C {lab_pin.sym} 1140 5070 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 1100 5040 0 0 {name=l301 lab=d}
C {lab_pin.sym} 1140 5040 0 0 {name=l302 lab=vss}
T {mirror unit, hold side} 1180 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5040 0 0 {name=mn_hold30 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5010 0 0 {name=l303 lab=x}
C {lab_pin.sym} 1700 5070 0 0 {name=l304 lab=hc3_0}
C {lab_pin.sym} 1660 5040 0 0 {name=l305 lab=d}
C {lab_pin.sym} 1700 5040 0 0 {name=l306 lab=vss}
T {mirror unit, hold side} 1740 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5280 0 0 {name=mn_hold31 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5250 0 0 {name=l307 lab=hc3_0}
C {lab_pin.sym} 20 5310 0 0 {name=l308 lab=hc3_1}
C {lab_pin.sym} -20 5280 0 0 {name=l309 lab=d}
C {lab_pin.sym} 20 5280 0 0 {name=l310 lab=vss}
T {mirror unit, hold side} 60 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5280 0 0 {name=mn_hold32 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5250 0 0 {name=l311 lab=hc3_1}
C {lab_pin.sym} 580 5310 0 0 {name=l312 lab=hc3_2}
C {lab_pin.sym} 540 5280 0 0 {name=l313 lab=d}
C {lab_pin.sym} 580 5280 0 0 {name=l314 lab=vss}
T {mirror unit, hold side} 620 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5280 0 0 {name=mn_hold33 w=0.62u l=3.019u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5250 0 0 {name=l315 lab=hc3_2}
C {lab_pin.sym} 1140 5310 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 1100 5280 0 0 {name=l317 lab=d}
C {lab_pin.sym} 1140 5280 0 0 {name=l318 lab=vss}
T {mirror unit, hold side} 1180 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5280 0 0 {name=mp_flip00 w=6.626u l=1.934u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5250 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1700 5310 0 0 {name=l320 lab=pc0_0}
C {lab_pin.sym} 1660 5280 0 0 {name=l321 lab=s}
C {lab_pin.sym} 1700 5280 0 0 {name=l322 lab=vdd}
T {flip unit, 2 x 2: Vsg = (1 - k) vdd + Vgs(n), wins above V_aux} 1740 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5520 0 0 {name=mp_flip01 w=6.626u l=1.934u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l323 lab=pc0_0}
C {lab_pin.sym} 20 5550 0 0 {name=l324 lab=x}
C {lab_pin.sym} -20 5520 0 0 {name=l325 lab=s}
C {lab_pin.sym} 20 5520 0 0 {name=l326 lab=vdd}
T {flip unit} 60 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 5520 0 0 {name=mp_flip10 w=6.626u l=1.934u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 5490 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 580 5550 0 0 {name=l328 lab=pc1_0}
C {lab_pin.sym} 540 5520 0 0 {name=l329 lab=s}
C {lab_pin.sym} 580 5520 0 0 {name=l330 lab=vdd}
T {flip unit} 620 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5520 0 0 {name=mp_flip11 w=6.626u l=1.934u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5490 0 0 {name=l331 lab=pc1_0}
C {lab_pin.sym} 1140 5550 0 0 {name=l332 lab=x}
C {lab_pin.sym} 1100 5520 0 0 {name=l333 lab=s}
C {lab_pin.sym} 1140 5520 0 0 {name=l334 lab=vdd}
T {flip unit} 1180 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5520 0 0 {name=mp_hyst w=0.15u l=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5490 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1700 5550 0 0 {name=l336 lab=hy}
C {lab_pin.sym} 1660 5520 0 0 {name=l337 lab=s}
C {lab_pin.sym} 1700 5520 0 0 {name=l338 lab=vdd}
T {extra flip above V_aux: about 12 mV of hysteresis} 1740 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5760 0 0 {name=mp_hyst_sw w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5730 0 0 {name=l339 lab=hy}
C {lab_pin.sym} 20 5790 0 0 {name=l340 lab=x}
C {lab_pin.sym} -20 5760 0 0 {name=l341 lab=en_b}
C {lab_pin.sym} 20 5760 0 0 {name=l342 lab=vdd}
T {hysteresis switch} 60 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5760 0 0 {name=mn_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5730 0 0 {name=l343 lab=en_b}
C {lab_pin.sym} 580 5790 0 0 {name=l344 lab=vss}
C {lab_pin.sym} 540 5760 0 0 {name=l345 lab=x}
C {lab_pin.sym} 580 5760 0 0 {name=l346 lab=vss}
T {first gain stage, long: low crowbar} 620 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 5760 0 0 {name=mp_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 5730 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1140 5790 0 0 {name=l348 lab=en_b}
C {lab_pin.sym} 1100 5760 0 0 {name=l349 lab=x}
C {lab_pin.sym} 1140 5760 0 0 {name=l350 lab=vdd}
T {first gain stage} 1180 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5760 0 0 {name=mn_s2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5730 0 0 {name=l351 lab=en}
C {lab_pin.sym} 1700 5790 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 1660 5760 0 0 {name=l353 lab=en_b}
C {lab_pin.sym} 1700 5760 0 0 {name=l354 lab=vss}
T {enable} 1740 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=mp_s2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 20 6030 0 0 {name=l356 lab=en}
C {lab_pin.sym} -20 6000 0 0 {name=l357 lab=en_b}
C {lab_pin.sym} 20 6000 0 0 {name=l358 lab=vdd}
T {enable} 60 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 6000 0 0 {name=mn_na w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5970 0 0 {name=l359 lab=pr_b}
C {lab_pin.sym} 580 6030 0 0 {name=l360 lab=na}
C {lab_pin.sym} 540 6000 0 0 {name=l361 lab=trig}
C {lab_pin.sym} 580 6000 0 0 {name=l362 lab=vss}
T {pulse gate, trig nearest the output} 620 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 6000 0 0 {name=mn_nb w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 5970 0 0 {name=l363 lab=na}
C {lab_pin.sym} 1140 6030 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 1100 6000 0 0 {name=l365 lab=en}
C {lab_pin.sym} 1140 6000 0 0 {name=l366 lab=vss}
T {pulse gate} 1180 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6000 0 0 {name=mp_na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5970 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1700 6030 0 0 {name=l368 lab=pr_b}
C {lab_pin.sym} 1660 6000 0 0 {name=l369 lab=trig}
C {lab_pin.sym} 1700 6000 0 0 {name=l370 lab=vdd}
T {pulse gate, weak: late fall of pr} 1740 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6240 0 0 {name=mp_nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 20 6270 0 0 {name=l372 lab=pr_b}
C {lab_pin.sym} -20 6240 0 0 {name=l373 lab=en}
C {lab_pin.sym} 20 6240 0 0 {name=l374 lab=vdd}
T {pulse gate} 60 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 6240 0 0 {name=mn_o w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 6210 0 0 {name=l375 lab=pr}
C {lab_pin.sym} 580 6270 0 0 {name=l376 lab=vss}
C {lab_pin.sym} 540 6240 0 0 {name=l377 lab=pr_b}
C {lab_pin.sym} 580 6240 0 0 {name=l378 lab=vss}
T {output, weak NMOS: late fall of pr} 620 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 6240 0 0 {name=mp_o w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 6210 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1140 6270 0 0 {name=l380 lab=pr}
C {lab_pin.sym} 1100 6240 0 0 {name=l381 lab=pr_b}
C {lab_pin.sym} 1140 6240 0 0 {name=l382 lab=vdd}
T {output, drives the xorbuf} 1180 6230 0 0 0.2 0.2 {}
