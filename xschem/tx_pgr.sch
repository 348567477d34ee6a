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
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=rh_bias w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bias_mid}
T {bias, its negative TC cancels the flip's mobility drift} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=rp_bias w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=bias_mid}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=bias}
T {bias, flat TC} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=mp_follow w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 1140 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l8 lab=bias}
T {follower in its own well: bias one PMOS threshold up} 1180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=mn_hold w=1.42u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1700 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 1700 0 0 0 {name=l12 lab=vss}
T {hold, wins below V_aux; sets V_aux} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=mp_flip w=0.3u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=x}
C {lab_pin.sym} -20 240 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l16 lab=vdd}
T {weak pull-up, wins above V_aux; long for matching} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=mn_hyst w=0.15u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 0 {name=l17 lab=x}
C {lab_pin.sym} 580 270 0 0 {name=l18 lab=hyst}
C {lab_pin.sym} 540 240 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 580 240 0 0 {name=l20 lab=vss}
T {extra hold below V_aux: hysteresis} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=mn_hyst_sw w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 0 {name=l21 lab=hyst}
C {lab_pin.sym} 1140 270 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1100 240 0 0 {name=l23 lab=en_b}
C {lab_pin.sym} 1140 240 0 0 {name=l24 lab=vss}
T {hysteresis switch} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=mn_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 1700 270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1660 240 0 0 {name=l27 lab=x}
C {lab_pin.sym} 1700 240 0 0 {name=l28 lab=vss}
T {first gain stage, long: low crowbar} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=mp_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} -20 480 0 0 {name=l31 lab=x}
C {lab_pin.sym} 20 480 0 0 {name=l32 lab=vdd}
T {first gain stage} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 480 0 0 {name=mn_s2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l33 lab=en}
C {lab_pin.sym} 580 510 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 580 480 0 0 {name=l36 lab=vss}
T {enable} 620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 480 0 0 {name=mp_s2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1140 510 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1100 480 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} 1140 480 0 0 {name=l40 lab=vdd}
T {enable} 1180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=mn_na w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l41 lab=pr_b}
C {lab_pin.sym} 1700 510 0 0 {name=l42 lab=na}
C {lab_pin.sym} 1660 480 0 0 {name=l43 lab=trig}
C {lab_pin.sym} 1700 480 0 0 {name=l44 lab=vss}
T {pulse gate, trig nearest the output} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=mn_nb w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l45 lab=na}
C {lab_pin.sym} 20 750 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l47 lab=en}
C {lab_pin.sym} 20 720 0 0 {name=l48 lab=vss}
T {pulse gate} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=mp_na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l50 lab=pr_b}
C {lab_pin.sym} 540 720 0 0 {name=l51 lab=trig}
C {lab_pin.sym} 580 720 0 0 {name=l52 lab=vdd}
T {pulse gate, weak: late fall of pr} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 720 0 0 {name=mp_nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1140 750 0 0 {name=l54 lab=pr_b}
C {lab_pin.sym} 1100 720 0 0 {name=l55 lab=en}
C {lab_pin.sym} 1140 720 0 0 {name=l56 lab=vdd}
T {pulse gate} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=mn_o w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l57 lab=pr}
C {lab_pin.sym} 1700 750 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1660 720 0 0 {name=l59 lab=pr_b}
C {lab_pin.sym} 1700 720 0 0 {name=l60 lab=vss}
T {output, weak NMOS: late fall of pr} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=mp_o w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l62 lab=pr}
C {lab_pin.sym} -20 960 0 0 {name=l63 lab=pr_b}
C {lab_pin.sym} 20 960 0 0 {name=l64 lab=vdd}
T {output, drives the xorbuf} 60 950 0 0 0.2 0.2 {}
