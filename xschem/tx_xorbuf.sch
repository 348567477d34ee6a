v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pc}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pr}
C {ipin.sym} -400 80 0 0 {name=p3 lab=prh}
C {ipin.sym} -400 120 0 0 {name=p4 lab=aux_en}
C {opin.sym} -400 160 0 0 {name=p5 lab=gm}
C {opin.sym} -400 200 0 0 {name=p6 lab=ga}
C {opin.sym} -400 240 0 0 {name=p7 lab=gu}
C {opin.sym} -400 280 0 0 {name=p8 lab=gf}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {pc is a 60-110 ps pulse, too short to pass through a fan-out chain in this process. Its two edges set two latches (start, stop)} -400 -500 0 0 0.3 0.3 {}
T {whose outputs are wide, so the chains carry edges only; the pulse is formed again at one gate (pulse_b) in front of the drivers.} -400 -460 0 0 0.3 0.3 {}
T {The start and stop latches have one idle state (soft pull-ups, clears driven at idle), so the operating point is unique. The pr latch keeps its state on purpose; the first pc sets or clears it.} -400 -420 0 0 0.3 0.3 {}
T {START LATCH: SET BY THE RISING EDGE OF PC, CLEARED BY STOP} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCLEAR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=start_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=stop_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clear once stop is set} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSET w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=start_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {set: discharges start_b within a 60 ps pc} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPHOLD w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=start_b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {soft pull-up, 3 uA: one idle state} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSTART w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
T {small: start_b stays light} 1310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNSTART w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l16 lab=vss}
T {half the PMOS} 1310 150 0 0 0.2 0.2 {}
N 1220 30 1220 80 {lab=start}
N 1220 80 1220 130 {lab=start}
N 1180 0 1180 80 {lab=start_b}
N 1180 80 1180 160 {lab=start_b}
N 1140 80 1180 80 {lab=start_b}
N 1220 80 1260 80 {lab=start}
C {lab_pin.sym} 1140 80 0 0 {name=l17 lab=start_b}
C {lab_pin.sym} 1260 80 0 1 {name=l18 lab=start}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPSTART1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {fan-out 3 into start_2 and its wire} 1910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MNSTART1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l22 lab=vss}
T {half the PMOS} 1910 150 0 0 0.2 0.2 {}
N 1820 30 1820 80 {lab=start_1}
N 1820 80 1820 130 {lab=start_1}
N 1780 0 1780 80 {lab=start}
N 1780 80 1780 160 {lab=start}
N 1740 80 1780 80 {lab=start}
N 1820 80 1860 80 {lab=start_1}
C {lab_pin.sym} 1740 80 0 0 {name=l23 lab=start}
C {lab_pin.sym} 1860 80 0 1 {name=l24 lab=start_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPSTART2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l26 lab=vdd}
T {drives the pulse gate, fan-out 3: it carries an edge, not the pulse} 2510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MNSTART2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2420 160 0 1 {name=l28 lab=vss}
T {half the PMOS} 2510 150 0 0 0.2 0.2 {}
N 2420 30 2420 80 {lab=start_2}
N 2420 80 2420 130 {lab=start_2}
N 2380 0 2380 80 {lab=start_1}
N 2380 80 2380 160 {lab=start_1}
N 2340 80 2380 80 {lab=start_1}
N 2420 80 2460 80 {lab=start_2}
C {lab_pin.sym} 2340 80 0 0 {name=l29 lab=start_1}
C {lab_pin.sym} 2460 80 0 1 {name=l30 lab=start_2}
T {STOP LATCH: SET BY THE FALLING EDGE OF PC ONCE START IS SET, CLEARED WITH START} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 700 0 0 {name=MPPCIN w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 670 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -580 700 0 1 {name=l32 lab=vdd}
T {slow rise: gm a few ps wider than pc} -490 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 860 0 0 {name=MNPCIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 890 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -580 860 0 1 {name=l34 lab=vss}
T {falls before start rises} -490 850 0 0 0.2 0.2 {}
N -580 730 -580 780 {lab=pc_b}
N -580 780 -580 830 {lab=pc_b}
N -620 700 -620 780 {lab=pc}
N -620 780 -620 860 {lab=pc}
N -660 780 -620 780 {lab=pc}
N -580 780 -540 780 {lab=pc_b}
C {lab_pin.sym} -660 780 0 0 {name=l35 lab=pc}
C {lab_pin.sym} -540 780 0 1 {name=l36 lab=pc_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPSTOPCLEAR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l37 lab=stop_b}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=start}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vdd}
T {clear while start is low, also at idle} 110 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNSTOPA w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=stop_b}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=pc_b}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=stop_stack}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
T {set by pc_b} 110 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNSTOPB w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=stop_stack}
C {lab_pin.sym} -20 1100 0 0 {name=l46 lab=start}
C {lab_pin.sym} 20 1130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l48 lab=vss}
T {armed by start} 110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MPHOLDSTOP w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l49 lab=stop_b}
C {lab_pin.sym} 580 700 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l52 lab=vdd}
T {soft pull-up} 710 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MPSTOP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l54 lab=vdd}
T {as start_1} 1310 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MNSTOP w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 860 0 1 {name=l56 lab=vss}
T {as start_1} 1310 850 0 0 0.2 0.2 {}
N 1220 730 1220 780 {lab=stop}
N 1220 780 1220 830 {lab=stop}
N 1180 700 1180 780 {lab=stop_b}
N 1180 780 1180 860 {lab=stop_b}
N 1140 780 1180 780 {lab=stop_b}
N 1220 780 1260 780 {lab=stop}
C {lab_pin.sym} 1140 780 0 0 {name=l57 lab=stop_b}
C {lab_pin.sym} 1260 780 0 1 {name=l58 lab=stop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MPSTOP1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l60 lab=vdd}
T {as start_2} 1910 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MNSTOP1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 890 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1820 860 0 1 {name=l62 lab=vss}
T {as start_2} 1910 850 0 0 0.2 0.2 {}
N 1820 730 1820 780 {lab=stop_1}
N 1820 780 1820 830 {lab=stop_1}
N 1780 700 1780 780 {lab=stop}
N 1780 780 1780 860 {lab=stop}
N 1740 780 1780 780 {lab=stop}
N 1820 780 1860 780 {lab=stop_1}
C {lab_pin.sym} 1740 780 0 0 {name=l63 lab=stop}
C {lab_pin.sym} 1860 780 0 1 {name=l64 lab=stop_1}
T {PULSE GATE AND GATE DRIVERS: GM AND GF FROM ONE NODE, FAN-OUT ABOUT 2.2} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPPULSEA w=18u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=pulse_b}
C {lab_pin.sym} -20 1500 0 0 {name=l66 lab=stop_1}
C {lab_pin.sym} 20 1470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l68 lab=vdd}
T {stop_1 ends the pulse} 110 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNPULSEA w=19.5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l69 lab=pulse_b}
C {lab_pin.sym} -20 1700 0 0 {name=l70 lab=start_2}
C {lab_pin.sym} 20 1730 0 1 {name=l71 lab=pulse_stack}
C {lab_pin.sym} 20 1700 0 1 {name=l72 lab=vss}
T {start_2 nearest the output: pulse_b falls without first draining the stack node} 110 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPPULSEB w=18u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l73 lab=pulse_b}
C {lab_pin.sym} 580 1500 0 0 {name=l74 lab=start_2}
C {lab_pin.sym} 620 1470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 1500 0 1 {name=l76 lab=vdd}
T {fan-out 2.2 into 81u of gate drivers (gm, gf, ga, gu); 17u before gu: gm a 0.88 V runt at 1.0 V on the schematic with gu added} 710 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MNPULSEB w=19.5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l77 lab=pulse_stack}
C {lab_pin.sym} 580 1700 0 0 {name=l78 lab=stop_1}
C {lab_pin.sym} 620 1730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 1700 0 1 {name=l80 lab=vss}
T {stop_1 holds the stack node at vss between pulses} 710 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPGM w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 1500 0 1 {name=l82 lab=vdd}
T {gm rise: 45 fF of main gate and wire} 1610 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1660 0 0 {name=MNGM w=7u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1690 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1520 1660 0 1 {name=l84 lab=vss}
T {gm fall against the drain's Miller step} 1610 1650 0 0 0.2 0.2 {}
N 1520 1530 1520 1580 {lab=gm}
N 1520 1580 1520 1630 {lab=gm}
N 1480 1500 1480 1580 {lab=pulse_b}
N 1480 1580 1480 1660 {lab=pulse_b}
N 1440 1580 1480 1580 {lab=pulse_b}
N 1520 1580 1560 1580 {lab=gm}
C {lab_pin.sym} 1440 1580 0 0 {name=l85 lab=pulse_b}
C {lab_pin.sym} 1560 1580 0 1 {name=l86 lab=gm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPGF w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2120 1500 0 1 {name=l88 lab=vdd}
T {flyback off as gm rises} 2210 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1660 0 0 {name=MNGF w=12.6u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1690 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2120 1660 0 1 {name=l90 lab=vss}
T {flyback on 1 to 7 ps after gm falls through half the supply; each ps later adds about 10 mV of drain overshoot at ss with bcs passives} 2210 1650 0 0 0.2 0.2 {}
N 2120 1530 2120 1580 {lab=gf}
N 2120 1580 2120 1630 {lab=gf}
N 2080 1500 2080 1580 {lab=pulse_b}
N 2040 1580 2080 1580 {lab=pulse_b}
N 2120 1580 2160 1580 {lab=gf}
C {lab_pin.sym} 2040 1580 0 0 {name=l91 lab=pulse_b}
C {lab_pin.sym} 2160 1580 0 1 {name=l92 lab=gf}
N 2080 1580 2080 1660 {lab=pulse_b}
T {PR LATCH: HOLDS ITS STATE FROM PULSE TO PULSE, SO IT SWITCHES ONLY WHEN THE SUPPLY CROSSES V_AUX} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MNPRSET w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l97 lab=pr_seen_b}
C {lab_pin.sym} -20 2500 0 0 {name=l98 lab=pr}
C {lab_pin.sym} 20 2530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l100 lab=vss}
T {set, as start's} 110 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=MPHOLDPR w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l101 lab=pr_seen_b}
C {lab_pin.sym} 580 2300 0 0 {name=l102 lab=pr_seen}
C {lab_pin.sym} 620 2270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 620 2300 0 1 {name=l104 lab=vdd}
T {latch feedback: holds pr_seen_b high; MNPRSET wins against it 4 to 1} 710 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MPBLOCKA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 1 {name=l105 lab=aux_block}
C {lab_pin.sym} 1180 2300 0 0 {name=l106 lab=pr_seen_b}
C {lab_pin.sym} 1220 2270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 2300 0 1 {name=l108 lab=vdd}
T {aux blocked: disabled or pr seen; switches only when the state changes} 1310 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MNBLOCKA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l109 lab=aux_block}
C {lab_pin.sym} 1180 2500 0 0 {name=l110 lab=pr_seen_b}
C {lab_pin.sym} 1220 2530 0 1 {name=l111 lab=aux_block_stack}
C {lab_pin.sym} 1220 2500 0 1 {name=l112 lab=vss}
T {as the PMOS: 40 fF of static ga gate load, changed only with the state} 1310 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=MPBLOCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2330 0 1 {name=l113 lab=aux_block}
C {lab_pin.sym} 1780 2300 0 0 {name=l114 lab=aux_en}
C {lab_pin.sym} 1820 2270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 2300 0 1 {name=l116 lab=vdd}
T {aux_en low blocks ga} 1910 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MNBLOCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 1 {name=l117 lab=aux_block_stack}
C {lab_pin.sym} 1780 2500 0 0 {name=l118 lab=aux_en}
C {lab_pin.sym} 1820 2530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 2500 0 1 {name=l120 lab=vss}
T {series pair} 1910 2490 0 0 0.2 0.2 {}
T {GA GATE: NOR OF PULSE_B AND THE BLOCK, ALIGNED WITH GM} 0 2740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MPGABLOCK w=18u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l121 lab=ga_stack}
C {lab_pin.sym} -20 2900 0 0 {name=l122 lab=aux_block}
C {lab_pin.sym} 20 2870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 2900 0 1 {name=l124 lab=vdd}
T {static: made wide, so ga rises nearly as fast as an inverter} 110 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=MPGA w=9u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l125 lab=ga}
C {lab_pin.sym} -20 3100 0 0 {name=l126 lab=pulse_b}
C {lab_pin.sym} 20 3070 0 1 {name=l127 lab=ga_stack}
C {lab_pin.sym} 20 3100 0 1 {name=l128 lab=vdd}
T {series pair, the static header twice as wide} 110 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3100 0 0 {name=MNGA w=10.5u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3070 0 1 {name=l129 lab=ga}
C {lab_pin.sym} 580 3100 0 0 {name=l130 lab=pulse_b}
C {lab_pin.sym} 620 3130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 620 3100 0 1 {name=l132 lab=vss}
T {ga falls 10 to 13 ps ahead of gm, so the auxiliary pulse ends inside the main one} 710 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3100 0 0 {name=MNGABLOCK w=3.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l133 lab=ga}
C {lab_pin.sym} 1180 3100 0 0 {name=l134 lab=aux_block}
C {lab_pin.sym} 1220 3130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 3100 0 1 {name=l136 lab=vss}
T {holds ga low when blocked} 1310 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2500 0 0 {name=MNKEEPPR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 1 {name=l141 lab=pr_seen_b}
C {lab_pin.sym} 2380 2500 0 0 {name=l142 lab=pr_seen}
C {lab_pin.sym} 2420 2530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2420 2500 0 1 {name=l144 lab=vss}
T {latch feedback: holds pr_seen_b low through idle bits} 2510 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2300 0 0 {name=MPPRSEEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2330 0 1 {name=l145 lab=pr_seen}
C {lab_pin.sym} 2980 2300 0 0 {name=l146 lab=pr_seen_b}
C {lab_pin.sym} 3020 2270 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3020 2300 0 1 {name=l148 lab=vdd}
T {latch forward inverter; the clear stack wins against it 10 to 1} 3110 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2500 0 0 {name=MNPRSEEN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 1 {name=l149 lab=pr_seen}
C {lab_pin.sym} 2980 2500 0 0 {name=l150 lab=pr_seen_b}
C {lab_pin.sym} 3020 2530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3020 2500 0 1 {name=l152 lab=vss}
T {small: loads pr_seen_b lightly} 3110 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MNPRCLEAR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l153 lab=pr_seen}
C {lab_pin.sym} -20 2300 0 0 {name=l154 lab=pc}
C {lab_pin.sym} 20 2330 0 1 {name=l155 lab=pr_clear_stack}
C {lab_pin.sym} 20 2300 0 1 {name=l156 lab=vss}
T {clear only while pc is high: pr covers pc, so a live pr never meets it. 2u stack: at 1u a 100 ps pc left pr_seen set after a droop (droop bench)} 110 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MNPRCLEARB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l157 lab=pr_clear_stack}
C {lab_pin.sym} -20 2420 0 0 {name=l158 lab=pr_b}
C {lab_pin.sym} 20 2450 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l160 lab=vss}
T {and only when pr is absent} 110 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2300 0 0 {name=MPPRB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2330 0 1 {name=l161 lab=pr_b}
C {lab_pin.sym} 3580 2300 0 0 {name=l162 lab=pr}
C {lab_pin.sym} 3620 2270 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3620 2300 0 1 {name=l164 lab=vdd}
T {pr inverted; with MNPRSET pr sees 3 um of gate, as the vaux bench assumes} 3710 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2500 0 0 {name=MNPRB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2470 0 1 {name=l165 lab=pr_b}
C {lab_pin.sym} 3580 2500 0 0 {name=l166 lab=pr}
C {lab_pin.sym} 3620 2530 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3620 2500 0 1 {name=l168 lab=vss}
T {pr inverted} 3710 2490 0 0 0.2 0.2 {}
T {PRH LATCH: THE PR LATCH AGAIN FOR THE UPPER DETECTOR'S PULSE PRH, WHICH DIES BELOW V_HI} 0 3540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNPRHSET w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l201 lab=prh_seen_b}
C {lab_pin.sym} -20 3900 0 0 {name=l202 lab=prh}
C {lab_pin.sym} 20 3930 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=l204 lab=vss}
T {set, as the pr latch's} 110 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MPHOLDPRH w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3730 0 1 {name=l205 lab=prh_seen_b}
C {lab_pin.sym} 580 3700 0 0 {name=l206 lab=prh_seen}
C {lab_pin.sym} 620 3670 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 620 3700 0 1 {name=l208 lab=vdd}
T {latch feedback, as MPHOLDPR} 710 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3700 0 0 {name=MPUPBLOCKA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3730 0 1 {name=l209 lab=up_block}
C {lab_pin.sym} 1180 3700 0 0 {name=l210 lab=prh_seen_b}
C {lab_pin.sym} 1220 3670 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 3700 0 1 {name=l212 lab=vdd}
T {upper leg blocked: disabled or prh seen} 1310 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=MNUPBLOCKA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 1 {name=l213 lab=up_block}
C {lab_pin.sym} 1180 3900 0 0 {name=l214 lab=prh_seen_b}
C {lab_pin.sym} 1220 3930 0 1 {name=l215 lab=up_block_stack}
C {lab_pin.sym} 1220 3900 0 1 {name=l216 lab=vss}
T {as the PMOS; static gu gate load} 1310 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3700 0 0 {name=MPUPBLOCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3730 0 1 {name=l217 lab=up_block}
C {lab_pin.sym} 1780 3700 0 0 {name=l218 lab=aux_en}
C {lab_pin.sym} 1820 3670 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1820 3700 0 1 {name=l220 lab=vdd}
T {aux_en low blocks gu too} 1910 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3900 0 0 {name=MNUPBLOCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 1 {name=l221 lab=up_block_stack}
C {lab_pin.sym} 1780 3900 0 0 {name=l222 lab=aux_en}
C {lab_pin.sym} 1820 3930 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1820 3900 0 1 {name=l224 lab=vss}
T {series pair} 1910 3890 0 0 0.2 0.2 {}
T {GU GATE: NOR OF PULSE_B AND THE UPPER BLOCK, MADE AS GA} 0 4140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MPGUBLOCK w=10.8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 1 {name=l225 lab=gu_stack}
C {lab_pin.sym} -20 4300 0 0 {name=l226 lab=up_block}
C {lab_pin.sym} 20 4270 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 4300 0 1 {name=l228 lab=vdd}
T {as MPGABLOCK at 0.6: gu drives the 12u upper switch} 110 4290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPGU w=5.4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l229 lab=gu}
C {lab_pin.sym} -20 4500 0 0 {name=l230 lab=pulse_b}
C {lab_pin.sym} 20 4470 0 1 {name=l231 lab=gu_stack}
C {lab_pin.sym} 20 4500 0 1 {name=l232 lab=vdd}
T {as MPGA at 0.6} 110 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4500 0 0 {name=MNGU w=6.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4470 0 1 {name=l233 lab=gu}
C {lab_pin.sym} 580 4500 0 0 {name=l234 lab=pulse_b}
C {lab_pin.sym} 620 4530 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 620 4500 0 1 {name=l236 lab=vss}
T {as MNGA at 0.6: gu falls ahead of gm} 710 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4500 0 0 {name=MNGUBLOCK w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l237 lab=gu}
C {lab_pin.sym} 1180 4500 0 0 {name=l238 lab=up_block}
C {lab_pin.sym} 1220 4530 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1220 4500 0 1 {name=l240 lab=vss}
T {holds gu low when blocked, as MNGABLOCK at 0.6} 1310 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=MNKEEPPRH w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3870 0 1 {name=l241 lab=prh_seen_b}
C {lab_pin.sym} 2380 3900 0 0 {name=l242 lab=prh_seen}
C {lab_pin.sym} 2420 3930 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2420 3900 0 1 {name=l244 lab=vss}
T {as MNKEEPPR} 2510 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3700 0 0 {name=MPPRHSEEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3730 0 1 {name=l245 lab=prh_seen}
C {lab_pin.sym} 2980 3700 0 0 {name=l246 lab=prh_seen_b}
C {lab_pin.sym} 3020 3670 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 3020 3700 0 1 {name=l248 lab=vdd}
T {as MPPRSEEN} 3110 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3900 0 0 {name=MNPRHSEEN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3870 0 1 {name=l249 lab=prh_seen}
C {lab_pin.sym} 2980 3900 0 0 {name=l250 lab=prh_seen_b}
C {lab_pin.sym} 3020 3930 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3020 3900 0 1 {name=l252 lab=vss}
T {as MNPRSEEN} 3110 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNPRHCLEAR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l253 lab=prh_seen}
C {lab_pin.sym} -20 3700 0 0 {name=l254 lab=pc}
C {lab_pin.sym} 20 3730 0 1 {name=l255 lab=prh_clear_stack}
C {lab_pin.sym} 20 3700 0 1 {name=l256 lab=vss}
T {clear while pc is high and prh absent, as MNPRCLEAR} 110 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3820 0 0 {name=MNPRHCLEARB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3790 0 1 {name=l257 lab=prh_clear_stack}
C {lab_pin.sym} -20 3820 0 0 {name=l258 lab=prh_b}
C {lab_pin.sym} 20 3850 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 3820 0 1 {name=l260 lab=vss}
T {and only when prh is absent} 110 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3700 0 0 {name=MPPRHB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3730 0 1 {name=l261 lab=prh_b}
C {lab_pin.sym} 3580 3700 0 0 {name=l262 lab=prh}
C {lab_pin.sym} 3620 3670 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3620 3700 0 1 {name=l264 lab=vdd}
T {prh inverted; prh sees 3 um of gate, as pr does} 3710 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3900 0 0 {name=MNPRHB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3870 0 1 {name=l265 lab=prh_b}
C {lab_pin.sym} 3580 3900 0 0 {name=l266 lab=prh}
C {lab_pin.sym} 3620 3930 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3620 3900 0 1 {name=l268 lab=vss}
T {prh inverted} 3710 3890 0 0 0.2 0.2 {}
