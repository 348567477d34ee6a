v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gm}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ga}
C {ipin.sym} -400 80 0 0 {name=p3 lab=gu}
C {ipin.sym} -400 120 0 0 {name=p4 lab=gf}
C {iopin.sym} -400 160 0 0 {name=p5 lab=coil}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {MAIN LEG} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RMAIN w=6.5e-6 l=7.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=coil}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sink}
T {310 ohm, set for the top segment alone: 47-49 mV received at 1.2 V, drain 100 mV above vdd at 1.32 V; 1.2 mA/um at 7.8 mA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNMAIN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l3 lab=sink}
C {lab_pin.sym} 780 0 0 0 {name=l4 lab=gm}
C {lab_pin.sym} 820 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l6 lab=vss}
T {about 10 ohm in triode at 5 mA, typical; damps the drain ring with the resistor} 910 -10 0 0 0.2 0.2 {}
T {LOWER AUXILIARY LEG} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RAUX w=6.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l7 lab=coil}
C {lab_pin.sym} 0 530 0 0 {name=l8 lab=aux_d}
T {100 ohm, for the current density and the ring; the switch, not the resistor, sets what the leg adds below V_lo} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNAUX w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l9 lab=aux_d}
C {lab_pin.sym} 780 500 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 820 530 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l12 lab=vss}
T {20u: adds 0.19-0.24 pJ a bit on top of the upper leg; near saturation on ga at 1.0 V; ga inside gm} 910 490 0 0 0.2 0.2 {}
T {UPPER AUXILIARY LEG} 0 840 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RUP w=6.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l17 lab=coil}
C {lab_pin.sym} 0 1030 0 0 {name=l18 lab=up_d}
T {100 ohm, as the lower leg} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNUP w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l19 lab=up_d}
C {lab_pin.sym} 780 1000 0 0 {name=l20 lab=gu}
C {lab_pin.sym} 820 1030 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l22 lab=vss}
T {12u: adds 0.16-0.28 pJ a bit below V_hi; 16u put the 1.2 V power (upper leg on) at 1.84-1.87 mW; gu inside gm} 910 990 0 0 0.2 0.2 {}
T {FLYBACK} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPFLY w=66u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l13 lab=coil}
C {lab_pin.sym} 780 1500 0 0 {name=l14 lab=gf}
C {lab_pin.sym} 820 1470 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l16 lab=vdd}
T {about 30 ohm at ss, 100 C: drain 155 mV above vdd at 5 mA} 910 1490 0 0 0.2 0.2 {}
