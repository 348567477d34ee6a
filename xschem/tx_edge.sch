v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=din}
C {opin.sym} -400 40 0 0 {name=p2 lab=trig}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mn_in w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=din_b}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=din}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input buffer} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=mp_in w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 30 0 0 {name=l6 lab=din_b}
C {lab_pin.sym} 540 0 0 0 {name=l7 lab=din}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {input buffer} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=mn_d w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l11 lab=din_b}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
T {data} 1180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=mp_d w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1660 0 0 0 {name=l15 lab=din_b}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vdd}
T {data} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=mn_db w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=d_b}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=din_b}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
T {pass gate: d_b switches with d} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 240 0 0 {name=mp_db w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 0 {name=l21 lab=din_b}
C {lab_pin.sym} 580 270 0 0 {name=l22 lab=d_b}
C {lab_pin.sym} 540 240 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l24 lab=vdd}
T {pass gate} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=mn_c1 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 1140 270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1100 240 0 0 {name=l27 lab=d}
C {lab_pin.sym} 1140 240 0 0 {name=l28 lab=vss}
T {delay, long channel: trig outlasts the widest pc even at ff, 1.0 V} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 240 0 0 {name=mp_c1 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1700 270 0 0 {name=l30 lab=c1}
C {lab_pin.sym} 1660 240 0 0 {name=l31 lab=d}
C {lab_pin.sym} 1700 240 0 0 {name=l32 lab=vdd}
T {delay} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=mn_c2 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=c2}
C {lab_pin.sym} 20 510 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=c1}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vss}
T {delay} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 480 0 0 {name=mp_c2 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 510 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 540 480 0 0 {name=l39 lab=c1}
C {lab_pin.sym} 580 480 0 0 {name=l40 lab=vdd}
T {delay} 620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=mn_c3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 0 {name=l41 lab=c3}
C {lab_pin.sym} 1140 510 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 1140 480 0 0 {name=l44 lab=vss}
T {delay} 1180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=mp_c3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1700 510 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 1660 480 0 0 {name=l47 lab=c2}
C {lab_pin.sym} 1700 480 0 0 {name=l48 lab=vdd}
T {delay} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=mn_c4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=dd}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l51 lab=c3}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vss}
T {delayed data} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=mp_c4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l54 lab=dd}
C {lab_pin.sym} 540 720 0 0 {name=l55 lab=c3}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=vdd}
T {delayed data} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=mn_ddb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l57 lab=dd_b}
C {lab_pin.sym} 1140 750 0 0 {name=l58 lab=c3}
C {lab_pin.sym} 1100 720 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1140 720 0 0 {name=l60 lab=vss}
T {pass gate: dd_b switches with dd} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=mp_ddb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l61 lab=c3}
C {lab_pin.sym} 1700 750 0 0 {name=l62 lab=dd_b}
C {lab_pin.sym} 1660 720 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l64 lab=vdd}
T {pass gate} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=mn_xa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 20 990 0 0 {name=l66 lab=xa}
C {lab_pin.sym} -20 960 0 0 {name=l67 lab=d}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=vss}
T {xnor: low while d and dd differ} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=mn_xb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 930 0 0 {name=l69 lab=xa}
C {lab_pin.sym} 580 990 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l71 lab=dd_b}
C {lab_pin.sym} 580 960 0 0 {name=l72 lab=vss}
T {xnor} 620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 960 0 0 {name=mn_xc w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l73 lab=xn}
C {lab_pin.sym} 1140 990 0 0 {name=l74 lab=xc}
C {lab_pin.sym} 1100 960 0 0 {name=l75 lab=d_b}
C {lab_pin.sym} 1140 960 0 0 {name=l76 lab=vss}
T {xnor} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=mn_xd w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l77 lab=xc}
C {lab_pin.sym} 1700 990 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1660 960 0 0 {name=l79 lab=dd}
C {lab_pin.sym} 1700 960 0 0 {name=l80 lab=vss}
T {xnor} 1740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=mp_xa w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=xp}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=d}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vdd}
T {xnor} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=mp_xb w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 580 1230 0 0 {name=l86 lab=xp}
C {lab_pin.sym} 540 1200 0 0 {name=l87 lab=dd_b}
C {lab_pin.sym} 580 1200 0 0 {name=l88 lab=vdd}
T {xnor} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=mp_xc w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l89 lab=xp}
C {lab_pin.sym} 1140 1230 0 0 {name=l90 lab=xn}
C {lab_pin.sym} 1100 1200 0 0 {name=l91 lab=d_b}
C {lab_pin.sym} 1140 1200 0 0 {name=l92 lab=vdd}
T {xnor} 1180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=mp_xd w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l93 lab=xp}
C {lab_pin.sym} 1700 1230 0 0 {name=l94 lab=xn}
C {lab_pin.sym} 1660 1200 0 0 {name=l95 lab=dd}
C {lab_pin.sym} 1700 1200 0 0 {name=l96 lab=vdd}
T {xnor} 1740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=mn_t w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l97 lab=trig}
C {lab_pin.sym} 20 1470 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 1440 0 0 {name=l99 lab=xn}
C {lab_pin.sym} 20 1440 0 0 {name=l100 lab=vss}
T {trig buffer: sharp edges for both PGs} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1440 0 0 {name=mp_t w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1410 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1470 0 0 {name=l102 lab=trig}
C {lab_pin.sym} 540 1440 0 0 {name=l103 lab=xn}
C {lab_pin.sym} 580 1440 0 0 {name=l104 lab=vdd}
T {trig buffer} 620 1430 0 0 0.2 0.2 {}
