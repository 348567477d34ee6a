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
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=mn_fol0 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 1230 0 0 {name=l44 lab=fc_0}
C {lab_pin.sym} 540 1200 0 0 {name=l45 lab=t}
C {lab_pin.sym} 580 1200 0 0 {name=l46 lab=vss}
T {follower, six in series of 9 fingers 1.03u x 1.17u: short units keep the halo threshold; s one Vgs(n) below the tap; the length pairs with the flip's, so that the corners' V_aux spread stays within 45 mV} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=mn_fol1 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l47 lab=fc_0}
C {lab_pin.sym} 1140 1230 0 0 {name=l48 lab=fc_1}
C {lab_pin.sym} 1100 1200 0 0 {name=l49 lab=t}
C {lab_pin.sym} 1140 1200 0 0 {name=l50 lab=vss}
T {follower, series unit} 1180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=mn_fol2 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l51 lab=fc_1}
C {lab_pin.sym} 1700 1230 0 0 {name=l52 lab=fc_2}
C {lab_pin.sym} 1660 1200 0 0 {name=l53 lab=t}
C {lab_pin.sym} 1700 1200 0 0 {name=l54 lab=vss}
T {follower, series unit} 1740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=mn_fol3 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l55 lab=fc_2}
C {lab_pin.sym} 20 1470 0 0 {name=l56 lab=fc_3}
C {lab_pin.sym} -20 1440 0 0 {name=l57 lab=t}
C {lab_pin.sym} 20 1440 0 0 {name=l58 lab=vss}
T {follower, series unit} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1440 0 0 {name=mn_fol4 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1410 0 0 {name=l59 lab=fc_3}
C {lab_pin.sym} 580 1470 0 0 {name=l60 lab=fc_4}
C {lab_pin.sym} 540 1440 0 0 {name=l61 lab=t}
C {lab_pin.sym} 580 1440 0 0 {name=l62 lab=vss}
T {follower, series unit} 620 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1440 0 0 {name=mn_fol5 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 0 {name=l63 lab=fc_4}
C {lab_pin.sym} 1140 1470 0 0 {name=l64 lab=s}
C {lab_pin.sym} 1100 1440 0 0 {name=l65 lab=t}
C {lab_pin.sym} 1140 1440 0 0 {name=l66 lab=vss}
T {follower, series unit} 1180 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3360 0 0 {name=rs_fol w=0.5u l=1164.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3330 0 0 {name=l187 lab=s}
C {lab_pin.sym} 560 3390 0 0 {name=l188 lab=vss}
T {follower load: weak inversion, so R moves Vgs only by its log} 620 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3360 0 0 {name=rh_ref w=0.5u l=196u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3330 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1120 3390 0 0 {name=l190 lab=d}
T {hold reference, (vdd - Vgs) / R; its length sets V_aux at typical} 1180 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3360 0 0 {name=mn_ref0 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 0 {name=l191 lab=d}
C {lab_pin.sym} 1700 3390 0 0 {name=l192 lab=rc_0}
C {lab_pin.sym} 1660 3360 0 0 {name=l193 lab=d}
C {lab_pin.sym} 1700 3360 0 0 {name=l194 lab=vss}
T {mirror reference diode, four in series of 4 fingers, matched to the hold} 1740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=mn_ref1 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l195 lab=rc_0}
C {lab_pin.sym} 20 3630 0 0 {name=l196 lab=rc_1}
C {lab_pin.sym} -20 3600 0 0 {name=l197 lab=d}
C {lab_pin.sym} 20 3600 0 0 {name=l198 lab=vss}
T {mirror, series unit} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3600 0 0 {name=mn_ref2 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3570 0 0 {name=l199 lab=rc_1}
C {lab_pin.sym} 580 3630 0 0 {name=l200 lab=rc_2}
C {lab_pin.sym} 540 3600 0 0 {name=l201 lab=d}
C {lab_pin.sym} 580 3600 0 0 {name=l202 lab=vss}
T {mirror, series unit} 620 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3600 0 0 {name=mn_ref3 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3570 0 0 {name=l203 lab=rc_2}
C {lab_pin.sym} 1140 3630 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1100 3600 0 0 {name=l205 lab=d}
C {lab_pin.sym} 1140 3600 0 0 {name=l206 lab=vss}
T {mirror, series unit} 1180 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4320 0 0 {name=mn_hold0 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4290 0 0 {name=l255 lab=x}
C {lab_pin.sym} 1700 4350 0 0 {name=l256 lab=hc_0}
C {lab_pin.sym} 1660 4320 0 0 {name=l257 lab=d}
C {lab_pin.sym} 1700 4320 0 0 {name=l258 lab=vss}
T {hold, four in series of 4 fingers: wins below V_aux} 1740 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=mn_hold1 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l259 lab=hc_0}
C {lab_pin.sym} 20 4590 0 0 {name=l260 lab=hc_1}
C {lab_pin.sym} -20 4560 0 0 {name=l261 lab=d}
C {lab_pin.sym} 20 4560 0 0 {name=l262 lab=vss}
T {hold, series unit} 60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4560 0 0 {name=mn_hold2 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4530 0 0 {name=l263 lab=hc_1}
C {lab_pin.sym} 580 4590 0 0 {name=l264 lab=hc_2}
C {lab_pin.sym} 540 4560 0 0 {name=l265 lab=d}
C {lab_pin.sym} 580 4560 0 0 {name=l266 lab=vss}
T {hold, series unit} 620 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4560 0 0 {name=mn_hold3 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4530 0 0 {name=l267 lab=hc_2}
C {lab_pin.sym} 1140 4590 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1100 4560 0 0 {name=l269 lab=d}
C {lab_pin.sym} 1140 4560 0 0 {name=l270 lab=vss}
T {hold, series unit} 1180 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5280 0 0 {name=mp_flip0 w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5250 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1700 5310 0 0 {name=l320 lab=pc_0}
C {lab_pin.sym} 1660 5280 0 0 {name=l321 lab=s}
C {lab_pin.sym} 1700 5280 0 0 {name=l322 lab=vdd}
T {flip, two in series of 2 fingers 6.63u x 0.97u: Vsg = (1 - k) vdd + Vgs(n), wins above V_aux; a quarter of the former area, so s and x carry a quarter of its capacitance} 1740 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5520 0 0 {name=mp_flip1 w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l323 lab=pc_0}
C {lab_pin.sym} 20 5550 0 0 {name=l324 lab=x}
C {lab_pin.sym} -20 5520 0 0 {name=l325 lab=s}
C {lab_pin.sym} 20 5520 0 0 {name=l326 lab=vdd}
T {flip, series unit} 60 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5520 0 0 {name=mp_hyst w=0.3u l=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5490 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1700 5550 0 0 {name=l336 lab=hy}
C {lab_pin.sym} 1660 5520 0 0 {name=l337 lab=s}
C {lab_pin.sym} 1700 5520 0 0 {name=l338 lab=vdd}
T {extra flip above V_aux: about 12 mV of hysteresis} 1740 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5760 0 0 {name=mp_hyst_sw w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
