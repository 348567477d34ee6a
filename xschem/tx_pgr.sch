v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trig}
C {opin.sym} -400 40 0 0 {name=p2 lab=pr}
C {opin.sym} -400 80 0 0 {name=p5 lab=prh}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
T {Two detectors on one divider of 69 equal rppd units. Each trips where (1 - k) vdd = Vsg(flip) - Vgs(follower): the n and p threshold shifts cancel, and k is a ratio of unit counts. pr dies below V_lo (tap tl, 7 units from the top), prh below V_hi (tap th, 6 units from the top). V_hi / V_lo is 1.10, not 7/6: the trip difference Vsg - Vgs falls with the supply.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rd0 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=dv1}
T {divider unit: 600 um of rppd in 69 units of 8.7 um, as the former 21 units of 28.6 um, so the taps keep their impedance; short units folded in three rows of 23} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=rd1 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=dv1}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=dv2}
T {divider unit} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=rd2 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 lab=dv2}
C {lab_pin.sym} 1120 30 0 0 {name=l6 lab=dv3}
T {divider unit} 1180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=rd3 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l7 lab=dv3}
C {lab_pin.sym} 1680 30 0 0 {name=l8 lab=dv4}
T {divider unit} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=rd4 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=dv4}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=dv5}
T {divider unit} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=rd5 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 210 0 0 {name=l11 lab=dv5}
C {lab_pin.sym} 560 270 0 0 {name=l12 lab=th}
T {divider unit above th: 6 of 69} 620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=rd6 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l13 lab=th}
C {lab_pin.sym} 1120 270 0 0 {name=l14 lab=tl}
T {divider unit between th and tl: 7 of 69 above tl} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 240 0 0 {name=rd7 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 210 0 0 {name=l15 lab=tl}
C {lab_pin.sym} 1680 270 0 0 {name=l16 lab=dv8}
T {divider unit} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=rd8 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l17 lab=dv8}
C {lab_pin.sym} 0 510 0 0 {name=l18 lab=dv9}
T {divider unit} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 480 0 0 {name=rd9 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 450 0 0 {name=l19 lab=dv9}
C {lab_pin.sym} 560 510 0 0 {name=l20 lab=dv10}
T {divider unit} 620 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 480 0 0 {name=rd10 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 450 0 0 {name=l21 lab=dv10}
C {lab_pin.sym} 1120 510 0 0 {name=l22 lab=dv11}
T {divider unit} 1180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 480 0 0 {name=rd11 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l23 lab=dv11}
C {lab_pin.sym} 1680 510 0 0 {name=l24 lab=dv12}
T {divider unit} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=rd12 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l25 lab=dv12}
C {lab_pin.sym} 0 750 0 0 {name=l26 lab=dv13}
T {divider unit} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 720 0 0 {name=rd13 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 690 0 0 {name=l27 lab=dv13}
C {lab_pin.sym} 560 750 0 0 {name=l28 lab=dv14}
T {divider unit} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 720 0 0 {name=rd14 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 690 0 0 {name=l29 lab=dv14}
C {lab_pin.sym} 1120 750 0 0 {name=l30 lab=dv15}
T {divider unit} 1180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 720 0 0 {name=rd15 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 690 0 0 {name=l31 lab=dv15}
C {lab_pin.sym} 1680 750 0 0 {name=l32 lab=dv16}
T {divider unit} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=rd16 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l33 lab=dv16}
C {lab_pin.sym} 0 990 0 0 {name=l34 lab=dv17}
T {divider unit} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 960 0 0 {name=rd17 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 930 0 0 {name=l35 lab=dv17}
C {lab_pin.sym} 560 990 0 0 {name=l36 lab=dv18}
T {divider unit} 620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 960 0 0 {name=rd18 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 930 0 0 {name=l37 lab=dv18}
C {lab_pin.sym} 1120 990 0 0 {name=l38 lab=dv19}
T {divider unit} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 960 0 0 {name=rd19 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 930 0 0 {name=l39 lab=dv19}
C {lab_pin.sym} 1680 990 0 0 {name=l40 lab=dv20}
T {divider unit} 1740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=rd20 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l41 lab=dv20}
C {lab_pin.sym} 0 1230 0 0 {name=l42 lab=dv21}
T {divider unit} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1200 0 0 {name=rd21 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1170 0 0 {name=l43 lab=dv21}
C {lab_pin.sym} 560 1230 0 0 {name=l44 lab=dv22}
T {divider unit} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1200 0 0 {name=rd22 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1170 0 0 {name=l45 lab=dv22}
C {lab_pin.sym} 1120 1230 0 0 {name=l46 lab=dv23}
T {divider unit} 1180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=rd23 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l47 lab=dv23}
C {lab_pin.sym} 1680 1230 0 0 {name=l48 lab=dv24}
T {divider unit} 1740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=rd24 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l49 lab=dv24}
C {lab_pin.sym} 0 1470 0 0 {name=l50 lab=dv25}
T {divider unit} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1440 0 0 {name=rd25 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1410 0 0 {name=l51 lab=dv25}
C {lab_pin.sym} 560 1470 0 0 {name=l52 lab=dv26}
T {divider unit} 620 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1440 0 0 {name=rd26 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1410 0 0 {name=l53 lab=dv26}
C {lab_pin.sym} 1120 1470 0 0 {name=l54 lab=dv27}
T {divider unit} 1180 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1440 0 0 {name=rd27 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1410 0 0 {name=l55 lab=dv27}
C {lab_pin.sym} 1680 1470 0 0 {name=l56 lab=dv28}
T {divider unit} 1740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=rd28 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l57 lab=dv28}
C {lab_pin.sym} 0 1710 0 0 {name=l58 lab=dv29}
T {divider unit} 60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1680 0 0 {name=rd29 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1650 0 0 {name=l59 lab=dv29}
C {lab_pin.sym} 560 1710 0 0 {name=l60 lab=dv30}
T {divider unit} 620 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1680 0 0 {name=rd30 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1650 0 0 {name=l61 lab=dv30}
C {lab_pin.sym} 1120 1710 0 0 {name=l62 lab=dv31}
T {divider unit} 1180 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1680 0 0 {name=rd31 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1650 0 0 {name=l63 lab=dv31}
C {lab_pin.sym} 1680 1710 0 0 {name=l64 lab=dv32}
T {divider unit} 1740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=rd32 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l65 lab=dv32}
C {lab_pin.sym} 0 1950 0 0 {name=l66 lab=dv33}
T {divider unit} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1920 0 0 {name=rd33 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1890 0 0 {name=l67 lab=dv33}
C {lab_pin.sym} 560 1950 0 0 {name=l68 lab=dv34}
T {divider unit} 620 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1920 0 0 {name=rd34 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1890 0 0 {name=l69 lab=dv34}
C {lab_pin.sym} 1120 1950 0 0 {name=l70 lab=dv35}
T {divider unit} 1180 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1920 0 0 {name=rd35 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1890 0 0 {name=l71 lab=dv35}
C {lab_pin.sym} 1680 1950 0 0 {name=l72 lab=dv36}
T {divider unit} 1740 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=rd36 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=l73 lab=dv36}
C {lab_pin.sym} 0 2190 0 0 {name=l74 lab=dv37}
T {divider unit} 60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2160 0 0 {name=rd37 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2130 0 0 {name=l75 lab=dv37}
C {lab_pin.sym} 560 2190 0 0 {name=l76 lab=dv38}
T {divider unit} 620 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 2160 0 0 {name=rd38 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2130 0 0 {name=l77 lab=dv38}
C {lab_pin.sym} 1120 2190 0 0 {name=l78 lab=dv39}
T {divider unit} 1180 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2160 0 0 {name=rd39 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2130 0 0 {name=l79 lab=dv39}
C {lab_pin.sym} 1680 2190 0 0 {name=l80 lab=dv40}
T {divider unit} 1740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=rd40 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l81 lab=dv40}
C {lab_pin.sym} 0 2430 0 0 {name=l82 lab=dv41}
T {divider unit} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2400 0 0 {name=rd41 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2370 0 0 {name=l83 lab=dv41}
C {lab_pin.sym} 560 2430 0 0 {name=l84 lab=dv42}
T {divider unit} 620 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 2400 0 0 {name=rd42 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2370 0 0 {name=l85 lab=dv42}
C {lab_pin.sym} 1120 2430 0 0 {name=l86 lab=dv43}
T {divider unit} 1180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2400 0 0 {name=rd43 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2370 0 0 {name=l87 lab=dv43}
C {lab_pin.sym} 1680 2430 0 0 {name=l88 lab=dv44}
T {divider unit} 1740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=rd44 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 0 {name=l89 lab=dv44}
C {lab_pin.sym} 0 2670 0 0 {name=l90 lab=dv45}
T {divider unit} 60 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2640 0 0 {name=rd45 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2610 0 0 {name=l91 lab=dv45}
C {lab_pin.sym} 560 2670 0 0 {name=l92 lab=dv46}
T {divider unit} 620 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 2640 0 0 {name=rd46 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2610 0 0 {name=l93 lab=dv46}
C {lab_pin.sym} 1120 2670 0 0 {name=l94 lab=dv47}
T {divider unit} 1180 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2640 0 0 {name=rd47 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2610 0 0 {name=l95 lab=dv47}
C {lab_pin.sym} 1680 2670 0 0 {name=l96 lab=dv48}
T {divider unit} 1740 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2880 0 0 {name=rd48 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2850 0 0 {name=l97 lab=dv48}
C {lab_pin.sym} 0 2910 0 0 {name=l98 lab=dv49}
T {divider unit} 60 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2880 0 0 {name=rd49 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2850 0 0 {name=l99 lab=dv49}
C {lab_pin.sym} 560 2910 0 0 {name=l100 lab=dv50}
T {divider unit} 620 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 2880 0 0 {name=rd50 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2850 0 0 {name=l101 lab=dv50}
C {lab_pin.sym} 1120 2910 0 0 {name=l102 lab=dv51}
T {divider unit} 1180 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2880 0 0 {name=rd51 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2850 0 0 {name=l103 lab=dv51}
C {lab_pin.sym} 1680 2910 0 0 {name=l104 lab=dv52}
T {divider unit} 1740 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=rd52 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l105 lab=dv52}
C {lab_pin.sym} 0 3150 0 0 {name=l106 lab=dv53}
T {divider unit} 60 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3120 0 0 {name=rd53 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3090 0 0 {name=l107 lab=dv53}
C {lab_pin.sym} 560 3150 0 0 {name=l108 lab=dv54}
T {divider unit} 620 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3120 0 0 {name=rd54 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3090 0 0 {name=l109 lab=dv54}
C {lab_pin.sym} 1120 3150 0 0 {name=l110 lab=dv55}
T {divider unit} 1180 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3120 0 0 {name=rd55 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3090 0 0 {name=l111 lab=dv55}
C {lab_pin.sym} 1680 3150 0 0 {name=l112 lab=dv56}
T {divider unit} 1740 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3360 0 0 {name=rd56 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3330 0 0 {name=l113 lab=dv56}
C {lab_pin.sym} 0 3390 0 0 {name=l114 lab=dv57}
T {divider unit} 60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3360 0 0 {name=rd57 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3330 0 0 {name=l115 lab=dv57}
C {lab_pin.sym} 560 3390 0 0 {name=l116 lab=dv58}
T {divider unit} 620 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3360 0 0 {name=rd58 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3330 0 0 {name=l117 lab=dv58}
C {lab_pin.sym} 1120 3390 0 0 {name=l118 lab=dv59}
T {divider unit} 1180 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3360 0 0 {name=rd59 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3330 0 0 {name=l119 lab=dv59}
C {lab_pin.sym} 1680 3390 0 0 {name=l120 lab=dv60}
T {divider unit} 1740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=rd60 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l121 lab=dv60}
C {lab_pin.sym} 0 3630 0 0 {name=l122 lab=dv61}
T {divider unit} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3600 0 0 {name=rd61 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3570 0 0 {name=l123 lab=dv61}
C {lab_pin.sym} 560 3630 0 0 {name=l124 lab=dv62}
T {divider unit} 620 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3600 0 0 {name=rd62 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3570 0 0 {name=l125 lab=dv62}
C {lab_pin.sym} 1120 3630 0 0 {name=l126 lab=dv63}
T {divider unit} 1180 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3600 0 0 {name=rd63 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3570 0 0 {name=l127 lab=dv63}
C {lab_pin.sym} 1680 3630 0 0 {name=l128 lab=dv64}
T {divider unit} 1740 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3840 0 0 {name=rd64 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3810 0 0 {name=l129 lab=dv64}
C {lab_pin.sym} 0 3870 0 0 {name=l130 lab=dv65}
T {divider unit} 60 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 3840 0 0 {name=rd65 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3810 0 0 {name=l131 lab=dv65}
C {lab_pin.sym} 560 3870 0 0 {name=l132 lab=dv66}
T {divider unit} 620 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 3840 0 0 {name=rd66 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3810 0 0 {name=l133 lab=dv66}
C {lab_pin.sym} 1120 3870 0 0 {name=l134 lab=dv67}
T {divider unit} 1180 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3840 0 0 {name=rd67 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3810 0 0 {name=l135 lab=dv67}
C {lab_pin.sym} 1680 3870 0 0 {name=l136 lab=dv68}
T {divider unit} 1740 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4080 0 0 {name=rd68 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4050 0 0 {name=l137 lab=dv68}
C {lab_pin.sym} 0 4110 0 0 {name=l138 lab=vss}
T {divider unit} 60 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4320 0 0 {name=mn_fol0 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4290 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 580 4350 0 0 {name=l140 lab=fc_0}
C {lab_pin.sym} 540 4320 0 0 {name=l141 lab=tl}
C {lab_pin.sym} 580 4320 0 0 {name=l142 lab=vss}
T {follower, six in series of 9 fingers 1.03u x 1.17u: short units keep the halo threshold; s one Vgs(n) below the tap; the length pairs with the flip's, so that the corners' V_aux spread stays within 45 mV} 620 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4320 0 0 {name=mn_fol1 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4290 0 0 {name=l143 lab=fc_0}
C {lab_pin.sym} 1140 4350 0 0 {name=l144 lab=fc_1}
C {lab_pin.sym} 1100 4320 0 0 {name=l145 lab=tl}
C {lab_pin.sym} 1140 4320 0 0 {name=l146 lab=vss}
T {follower, series unit} 1180 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4320 0 0 {name=mn_fol2 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4290 0 0 {name=l147 lab=fc_1}
C {lab_pin.sym} 1700 4350 0 0 {name=l148 lab=fc_2}
C {lab_pin.sym} 1660 4320 0 0 {name=l149 lab=tl}
C {lab_pin.sym} 1700 4320 0 0 {name=l150 lab=vss}
T {follower, series unit} 1740 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=mn_fol3 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l151 lab=fc_2}
C {lab_pin.sym} 20 4590 0 0 {name=l152 lab=fc_3}
C {lab_pin.sym} -20 4560 0 0 {name=l153 lab=tl}
C {lab_pin.sym} 20 4560 0 0 {name=l154 lab=vss}
T {follower, series unit} 60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4560 0 0 {name=mn_fol4 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4530 0 0 {name=l155 lab=fc_3}
C {lab_pin.sym} 580 4590 0 0 {name=l156 lab=fc_4}
C {lab_pin.sym} 540 4560 0 0 {name=l157 lab=tl}
C {lab_pin.sym} 580 4560 0 0 {name=l158 lab=vss}
T {follower, series unit} 620 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4560 0 0 {name=mn_fol5 w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 4530 0 0 {name=l159 lab=fc_4}
C {lab_pin.sym} 1140 4590 0 0 {name=l160 lab=s}
C {lab_pin.sym} 1100 4560 0 0 {name=l161 lab=tl}
C {lab_pin.sym} 1140 4560 0 0 {name=l162 lab=vss}
T {follower, series unit} 1180 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 6480 0 0 {name=rs_fol w=0.5u l=1164.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 6450 0 0 {name=l163 lab=s}
C {lab_pin.sym} 560 6510 0 0 {name=l164 lab=vss}
T {follower load: weak inversion, so R moves Vgs only by its log} 620 6470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 6480 0 0 {name=rh_ref w=0.5u l=186u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 6450 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1120 6510 0 0 {name=l166 lab=d}
T {hold reference, (vdd - Vgs) / R; its length sets V_aux at typical} 1180 6470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 6480 0 0 {name=mn_ref0 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6450 0 0 {name=l167 lab=d}
C {lab_pin.sym} 1700 6510 0 0 {name=l168 lab=rc_0}
C {lab_pin.sym} 1660 6480 0 0 {name=l169 lab=d}
C {lab_pin.sym} 1700 6480 0 0 {name=l170 lab=vss}
T {mirror reference diode, four in series of 4 fingers, matched to the hold} 1740 6470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6720 0 0 {name=mn_ref1 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6690 0 0 {name=l171 lab=rc_0}
C {lab_pin.sym} 20 6750 0 0 {name=l172 lab=rc_1}
C {lab_pin.sym} -20 6720 0 0 {name=l173 lab=d}
C {lab_pin.sym} 20 6720 0 0 {name=l174 lab=vss}
T {mirror, series unit} 60 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 6720 0 0 {name=mn_ref2 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 6690 0 0 {name=l175 lab=rc_1}
C {lab_pin.sym} 580 6750 0 0 {name=l176 lab=rc_2}
C {lab_pin.sym} 540 6720 0 0 {name=l177 lab=d}
C {lab_pin.sym} 580 6720 0 0 {name=l178 lab=vss}
T {mirror, series unit} 620 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 6720 0 0 {name=mn_ref3 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 6690 0 0 {name=l179 lab=rc_2}
C {lab_pin.sym} 1140 6750 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1100 6720 0 0 {name=l181 lab=d}
C {lab_pin.sym} 1140 6720 0 0 {name=l182 lab=vss}
T {mirror, series unit} 1180 6710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7440 0 0 {name=mn_hold0 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 7410 0 0 {name=l183 lab=x}
C {lab_pin.sym} 1700 7470 0 0 {name=l184 lab=hc_0}
C {lab_pin.sym} 1660 7440 0 0 {name=l185 lab=d}
C {lab_pin.sym} 1700 7440 0 0 {name=l186 lab=vss}
T {hold, four in series of 4 fingers: wins below V_aux} 1740 7430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7680 0 0 {name=mn_hold1 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7650 0 0 {name=l187 lab=hc_0}
C {lab_pin.sym} 20 7710 0 0 {name=l188 lab=hc_1}
C {lab_pin.sym} -20 7680 0 0 {name=l189 lab=d}
C {lab_pin.sym} 20 7680 0 0 {name=l190 lab=vss}
T {hold, series unit} 60 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 7680 0 0 {name=mn_hold2 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 7650 0 0 {name=l191 lab=hc_1}
C {lab_pin.sym} 580 7710 0 0 {name=l192 lab=hc_2}
C {lab_pin.sym} 540 7680 0 0 {name=l193 lab=d}
C {lab_pin.sym} 580 7680 0 0 {name=l194 lab=vss}
T {hold, series unit} 620 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 7680 0 0 {name=mn_hold3 w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 7650 0 0 {name=l195 lab=hc_2}
C {lab_pin.sym} 1140 7710 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1100 7680 0 0 {name=l197 lab=d}
C {lab_pin.sym} 1140 7680 0 0 {name=l198 lab=vss}
T {hold, series unit} 1180 7670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 8400 0 0 {name=mp_flip0 w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 8370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1700 8430 0 0 {name=l200 lab=pc_0}
C {lab_pin.sym} 1660 8400 0 0 {name=l201 lab=s}
C {lab_pin.sym} 1700 8400 0 0 {name=l202 lab=vdd}
T {flip, two in series of 2 fingers 6.63u x 0.97u: Vsg = (1 - k) vdd + Vgs(n), wins above V_aux; a quarter of the former area, so s and x carry a quarter of its capacitance} 1740 8390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8640 0 0 {name=mp_flip1 w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8610 0 0 {name=l203 lab=pc_0}
C {lab_pin.sym} 20 8670 0 0 {name=l204 lab=x}
C {lab_pin.sym} -20 8640 0 0 {name=l205 lab=s}
C {lab_pin.sym} 20 8640 0 0 {name=l206 lab=vdd}
T {flip, series unit} 60 8630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 8640 0 0 {name=mp_hyst w=0.3u l=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 8610 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1700 8670 0 0 {name=l208 lab=hy}
C {lab_pin.sym} 1660 8640 0 0 {name=l209 lab=s}
C {lab_pin.sym} 1700 8640 0 0 {name=l210 lab=vdd}
T {extra flip above V_aux: about 12 mV of hysteresis} 1740 8630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8880 0 0 {name=mp_hyst_sw w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8850 0 0 {name=l211 lab=hy}
C {lab_pin.sym} 20 8910 0 0 {name=l212 lab=x}
C {lab_pin.sym} -20 8880 0 0 {name=l213 lab=en_b}
C {lab_pin.sym} 20 8880 0 0 {name=l214 lab=vdd}
T {hysteresis switch} 60 8870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 8880 0 0 {name=mn_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 8850 0 0 {name=l215 lab=en_b}
C {lab_pin.sym} 580 8910 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 540 8880 0 0 {name=l217 lab=x}
C {lab_pin.sym} 580 8880 0 0 {name=l218 lab=vss}
T {first gain stage, long: low crowbar} 620 8870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 8880 0 0 {name=mp_s1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 8850 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1140 8910 0 0 {name=l220 lab=en_b}
C {lab_pin.sym} 1100 8880 0 0 {name=l221 lab=x}
C {lab_pin.sym} 1140 8880 0 0 {name=l222 lab=vdd}
T {first gain stage} 1180 8870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 8880 0 0 {name=mn_s2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 8850 0 0 {name=l223 lab=en}
C {lab_pin.sym} 1700 8910 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1660 8880 0 0 {name=l225 lab=en_b}
C {lab_pin.sym} 1700 8880 0 0 {name=l226 lab=vss}
T {enable} 1740 8870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9120 0 0 {name=mp_s2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 9090 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 9150 0 0 {name=l228 lab=en}
C {lab_pin.sym} -20 9120 0 0 {name=l229 lab=en_b}
C {lab_pin.sym} 20 9120 0 0 {name=l230 lab=vdd}
T {enable} 60 9110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 9120 0 0 {name=mn_na w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 9090 0 0 {name=l231 lab=pr_b}
C {lab_pin.sym} 580 9150 0 0 {name=l232 lab=na}
C {lab_pin.sym} 540 9120 0 0 {name=l233 lab=trig}
C {lab_pin.sym} 580 9120 0 0 {name=l234 lab=vss}
T {pulse gate, trig nearest the output} 620 9110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 9120 0 0 {name=mn_nb w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 9090 0 0 {name=l235 lab=na}
C {lab_pin.sym} 1140 9150 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1100 9120 0 0 {name=l237 lab=en}
C {lab_pin.sym} 1140 9120 0 0 {name=l238 lab=vss}
T {pulse gate} 1180 9110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 9120 0 0 {name=mp_na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 9090 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1700 9150 0 0 {name=l240 lab=pr_b}
C {lab_pin.sym} 1660 9120 0 0 {name=l241 lab=trig}
C {lab_pin.sym} 1700 9120 0 0 {name=l242 lab=vdd}
T {pulse gate, weak: late fall of pr} 1740 9110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9360 0 0 {name=mp_nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 9330 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 9390 0 0 {name=l244 lab=pr_b}
C {lab_pin.sym} -20 9360 0 0 {name=l245 lab=en}
C {lab_pin.sym} 20 9360 0 0 {name=l246 lab=vdd}
T {pulse gate} 60 9350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 9360 0 0 {name=mn_o w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 9330 0 0 {name=l247 lab=pr}
C {lab_pin.sym} 580 9390 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 540 9360 0 0 {name=l249 lab=pr_b}
C {lab_pin.sym} 580 9360 0 0 {name=l250 lab=vss}
T {output, weak NMOS: late fall of pr} 620 9350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 9360 0 0 {name=mp_o w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 9330 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1140 9390 0 0 {name=l252 lab=pr}
C {lab_pin.sym} 1100 9360 0 0 {name=l253 lab=pr_b}
C {lab_pin.sym} 1140 9360 0 0 {name=l254 lab=vdd}
T {output, drives the xorbuf} 1180 9350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 10320 0 0 {name=mn_fol0h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 10290 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 580 10350 0 0 {name=l256 lab=fc_0h}
C {lab_pin.sym} 540 10320 0 0 {name=l257 lab=th}
C {lab_pin.sym} 580 10320 0 0 {name=l258 lab=vss}
T {upper detector, a copy of the lower one on tap th: follower, six in series of 9 fingers 1.03u x 1.17u: short units keep the halo threshold; s one Vgs(n) below the tap; the length pairs with the flip's, so that the corners' V_aux spread stays within 45 mV} 620 10310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 10320 0 0 {name=mn_fol1h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 10290 0 0 {name=l259 lab=fc_0h}
C {lab_pin.sym} 1140 10350 0 0 {name=l260 lab=fc_1h}
C {lab_pin.sym} 1100 10320 0 0 {name=l261 lab=th}
C {lab_pin.sym} 1140 10320 0 0 {name=l262 lab=vss}
T {follower, series unit} 1180 10310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 10320 0 0 {name=mn_fol2h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 10290 0 0 {name=l263 lab=fc_1h}
C {lab_pin.sym} 1700 10350 0 0 {name=l264 lab=fc_2h}
C {lab_pin.sym} 1660 10320 0 0 {name=l265 lab=th}
C {lab_pin.sym} 1700 10320 0 0 {name=l266 lab=vss}
T {follower, series unit} 1740 10310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10560 0 0 {name=mn_fol3h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10530 0 0 {name=l267 lab=fc_2h}
C {lab_pin.sym} 20 10590 0 0 {name=l268 lab=fc_3h}
C {lab_pin.sym} -20 10560 0 0 {name=l269 lab=th}
C {lab_pin.sym} 20 10560 0 0 {name=l270 lab=vss}
T {follower, series unit} 60 10550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 10560 0 0 {name=mn_fol4h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 10530 0 0 {name=l271 lab=fc_3h}
C {lab_pin.sym} 580 10590 0 0 {name=l272 lab=fc_4h}
C {lab_pin.sym} 540 10560 0 0 {name=l273 lab=th}
C {lab_pin.sym} 580 10560 0 0 {name=l274 lab=vss}
T {follower, series unit} 620 10550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 10560 0 0 {name=mn_fol5h w=9.27u l=1.17u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 10530 0 0 {name=l275 lab=fc_4h}
C {lab_pin.sym} 1140 10590 0 0 {name=l276 lab=sh}
C {lab_pin.sym} 1100 10560 0 0 {name=l277 lab=th}
C {lab_pin.sym} 1140 10560 0 0 {name=l278 lab=vss}
T {follower, series unit} 1180 10550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 12480 0 0 {name=rs_folh w=0.5u l=1164.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 12450 0 0 {name=l279 lab=sh}
C {lab_pin.sym} 560 12510 0 0 {name=l280 lab=vss}
T {follower load: weak inversion, so R moves Vgs only by its log} 620 12470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 12480 0 0 {name=rh_refh w=0.5u l=186u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 12450 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1120 12510 0 0 {name=l282 lab=dh}
T {hold reference, (vdd - Vgs) / R; its length sets V_aux at typical} 1180 12470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 12480 0 0 {name=mn_ref0h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 12450 0 0 {name=l283 lab=dh}
C {lab_pin.sym} 1700 12510 0 0 {name=l284 lab=rc_0h}
C {lab_pin.sym} 1660 12480 0 0 {name=l285 lab=dh}
C {lab_pin.sym} 1700 12480 0 0 {name=l286 lab=vss}
T {mirror reference diode, four in series of 4 fingers, matched to the hold} 1740 12470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 12720 0 0 {name=mn_ref1h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 12690 0 0 {name=l287 lab=rc_0h}
C {lab_pin.sym} 20 12750 0 0 {name=l288 lab=rc_1h}
C {lab_pin.sym} -20 12720 0 0 {name=l289 lab=dh}
C {lab_pin.sym} 20 12720 0 0 {name=l290 lab=vss}
T {mirror, series unit} 60 12710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 12720 0 0 {name=mn_ref2h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 12690 0 0 {name=l291 lab=rc_1h}
C {lab_pin.sym} 580 12750 0 0 {name=l292 lab=rc_2h}
C {lab_pin.sym} 540 12720 0 0 {name=l293 lab=dh}
C {lab_pin.sym} 580 12720 0 0 {name=l294 lab=vss}
T {mirror, series unit} 620 12710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 12720 0 0 {name=mn_ref3h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 12690 0 0 {name=l295 lab=rc_2h}
C {lab_pin.sym} 1140 12750 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1100 12720 0 0 {name=l297 lab=dh}
C {lab_pin.sym} 1140 12720 0 0 {name=l298 lab=vss}
T {mirror, series unit} 1180 12710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 13440 0 0 {name=mn_hold0h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 13410 0 0 {name=l299 lab=xh}
C {lab_pin.sym} 1700 13470 0 0 {name=l300 lab=hc_0h}
C {lab_pin.sym} 1660 13440 0 0 {name=l301 lab=dh}
C {lab_pin.sym} 1700 13440 0 0 {name=l302 lab=vss}
T {hold, four in series of 4 fingers: wins below V_aux} 1740 13430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 13680 0 0 {name=mn_hold1h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 13650 0 0 {name=l303 lab=hc_0h}
C {lab_pin.sym} 20 13710 0 0 {name=l304 lab=hc_1h}
C {lab_pin.sym} -20 13680 0 0 {name=l305 lab=dh}
C {lab_pin.sym} 20 13680 0 0 {name=l306 lab=vss}
T {hold, series unit} 60 13670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 13680 0 0 {name=mn_hold2h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 13650 0 0 {name=l307 lab=hc_1h}
C {lab_pin.sym} 580 13710 0 0 {name=l308 lab=hc_2h}
C {lab_pin.sym} 540 13680 0 0 {name=l309 lab=dh}
C {lab_pin.sym} 580 13680 0 0 {name=l310 lab=vss}
T {hold, series unit} 620 13670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 13680 0 0 {name=mn_hold3h w=4.96u l=3.019u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 13650 0 0 {name=l311 lab=hc_2h}
C {lab_pin.sym} 1140 13710 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 1100 13680 0 0 {name=l313 lab=dh}
C {lab_pin.sym} 1140 13680 0 0 {name=l314 lab=vss}
T {hold, series unit} 1180 13670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 14400 0 0 {name=mp_flip0h w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 14370 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1700 14430 0 0 {name=l316 lab=pc_0h}
C {lab_pin.sym} 1660 14400 0 0 {name=l317 lab=sh}
C {lab_pin.sym} 1700 14400 0 0 {name=l318 lab=vdd}
T {flip, two in series of 2 fingers 6.63u x 0.97u: Vsg = (1 - k) vdd + Vgs(n), wins above V_aux; a quarter of the former area, so s and x carry a quarter of its capacitance} 1740 14390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 14640 0 0 {name=mp_flip1h w=13.26u l=0.97u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 14610 0 0 {name=l319 lab=pc_0h}
C {lab_pin.sym} 20 14670 0 0 {name=l320 lab=xh}
C {lab_pin.sym} -20 14640 0 0 {name=l321 lab=sh}
C {lab_pin.sym} 20 14640 0 0 {name=l322 lab=vdd}
T {flip, series unit} 60 14630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 14640 0 0 {name=mp_hysth w=0.3u l=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 14610 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1700 14670 0 0 {name=l324 lab=hyh}
C {lab_pin.sym} 1660 14640 0 0 {name=l325 lab=sh}
C {lab_pin.sym} 1700 14640 0 0 {name=l326 lab=vdd}
T {extra flip above V_aux: about 12 mV of hysteresis} 1740 14630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 14880 0 0 {name=mp_hyst_swh w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 14850 0 0 {name=l327 lab=hyh}
C {lab_pin.sym} 20 14910 0 0 {name=l328 lab=xh}
C {lab_pin.sym} -20 14880 0 0 {name=l329 lab=en_bh}
C {lab_pin.sym} 20 14880 0 0 {name=l330 lab=vdd}
T {hysteresis switch} 60 14870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 14880 0 0 {name=mn_s1h w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 14850 0 0 {name=l331 lab=en_bh}
C {lab_pin.sym} 580 14910 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 540 14880 0 0 {name=l333 lab=xh}
C {lab_pin.sym} 580 14880 0 0 {name=l334 lab=vss}
T {first gain stage, long: low crowbar} 620 14870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 14880 0 0 {name=mp_s1h w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 14850 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1140 14910 0 0 {name=l336 lab=en_bh}
C {lab_pin.sym} 1100 14880 0 0 {name=l337 lab=xh}
C {lab_pin.sym} 1140 14880 0 0 {name=l338 lab=vdd}
T {first gain stage} 1180 14870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 14880 0 0 {name=mn_s2h w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 14850 0 0 {name=l339 lab=enh}
C {lab_pin.sym} 1700 14910 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1660 14880 0 0 {name=l341 lab=en_bh}
C {lab_pin.sym} 1700 14880 0 0 {name=l342 lab=vss}
T {enable} 1740 14870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 15120 0 0 {name=mp_s2h w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 15090 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 20 15150 0 0 {name=l344 lab=enh}
C {lab_pin.sym} -20 15120 0 0 {name=l345 lab=en_bh}
C {lab_pin.sym} 20 15120 0 0 {name=l346 lab=vdd}
T {enable} 60 15110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 15120 0 0 {name=mn_nah w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 15090 0 0 {name=l347 lab=prh_b}
C {lab_pin.sym} 580 15150 0 0 {name=l348 lab=nah}
C {lab_pin.sym} 540 15120 0 0 {name=l349 lab=trig}
C {lab_pin.sym} 580 15120 0 0 {name=l350 lab=vss}
T {pulse gate, trig nearest the output} 620 15110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 15120 0 0 {name=mn_nbh w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 15090 0 0 {name=l351 lab=nah}
C {lab_pin.sym} 1140 15150 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 1100 15120 0 0 {name=l353 lab=enh}
C {lab_pin.sym} 1140 15120 0 0 {name=l354 lab=vss}
T {pulse gate} 1180 15110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 15120 0 0 {name=mp_nah w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 15090 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1700 15150 0 0 {name=l356 lab=prh_b}
C {lab_pin.sym} 1660 15120 0 0 {name=l357 lab=trig}
C {lab_pin.sym} 1700 15120 0 0 {name=l358 lab=vdd}
T {pulse gate, weak: late fall of pr} 1740 15110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 15360 0 0 {name=mp_nbh w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 15330 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 20 15390 0 0 {name=l360 lab=prh_b}
C {lab_pin.sym} -20 15360 0 0 {name=l361 lab=enh}
C {lab_pin.sym} 20 15360 0 0 {name=l362 lab=vdd}
T {pulse gate} 60 15350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 15360 0 0 {name=mn_oh w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 15330 0 0 {name=l363 lab=prh}
C {lab_pin.sym} 580 15390 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 540 15360 0 0 {name=l365 lab=prh_b}
C {lab_pin.sym} 580 15360 0 0 {name=l366 lab=vss}
T {output, weak NMOS: late fall of pr} 620 15350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 15360 0 0 {name=mp_oh w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 15330 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1140 15390 0 0 {name=l368 lab=prh}
C {lab_pin.sym} 1100 15360 0 0 {name=l369 lab=prh_b}
C {lab_pin.sym} 1140 15360 0 0 {name=l370 lab=vdd}
T {output, drives the xorbuf} 1180 15350 0 0 0.2 0.2 {}
