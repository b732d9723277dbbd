v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -480 0 0 {name=p5 lab=out}
C {ipin.sym} -300 -460 0 0 {name=p6 lab=ibias}
C {ipin.sym} -300 -440 0 0 {name=p7 lab=comp}
C {ipin.sym} -300 -420 0 0 {name=p8 lab=comp_b}
C {ipin.sym} -300 -400 0 0 {name=p9 lab=park}
C {ipin.sym} -300 -380 0 0 {name=p10 lab=park_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 1 ua from the bias cell; l 4u for output resistance} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M5 l=4u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 500 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 12 units: 12 ua, scaled with cc for noise} 280 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair in weak inversion (gm/id 26), 6 ua a side; l 1u for less gate area} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, as m1} 1180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M9 l=1u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode, gate on d1: lv nmos early voltage is only 2-3 v} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=1u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode, wide so the pair keeps 0.1 v of vds at ss_cold} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=M3 l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -220 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -190 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load, 6 ua in weak inversion} 580 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=M4 l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -220 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -190 0 1 {name=l31 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 -220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {load, as m3} 1180 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -220 0 0 {name=M6 l=1u w=180u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -220 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1820 -190 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {15 load units at the density of m4, so o1 sits at d1} 1780 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M7 l=4u w=120u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink, 15 units: 18 ua for gm6 0.43 ms into 16.7 pf (t1)} 1780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -60 0 0 {name=R1 w=0.5u l=11.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -90 0 1 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2400 -30 0 1 {name=l42 sig_type=std_logic lab=zero}
T {rz 6k: zero near the t1 second pole} 2430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 120 0 0 {name=C1 model=cap_cmim w=77.41u l=77.41u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 90 0 1 {name=l43 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 150 0 1 {name=l44 sig_type=std_logic lab=out}
T {cc 9 pf: gbw 3 mhz; sampled noise goes as 1/cc} 2430 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 120 0 0 {name=C2 model=cap_cmim w=77.41u l=77.41u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 90 0 1 {name=l45 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 3000 150 0 1 {name=l46 sig_type=std_logic lab=out}
T {cc2 9 pf, as cc, in the last tick of a phase: gbw halves to 1.5 mhz, and the loop (about 0.3 us in t1) still settles within the tick} 3030 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -260 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -290 0 1 {name=l47 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2980 -260 0 0 {name=l48 sig_type=std_logic lab=comp}
C {lab_pin.sym} 3020 -230 0 1 {name=l49 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 3020 -260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cc2 onto m10's source, which carries its current to o1 and hardly moves with out} 2980 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -60 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -90 0 1 {name=l51 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2980 -60 0 0 {name=l52 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} 3020 -30 0 1 {name=l53 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 3020 -60 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {as wide as m13, so the two gate edges' overlap charges cancel} 2980 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -260 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -290 0 1 {name=l55 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 3580 -260 0 0 {name=l56 sig_type=std_logic lab=park}
C {lab_pin.sym} 3620 -230 0 1 {name=l57 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3620 -260 0 1 {name=l58 sig_type=std_logic lab=vss}
T {parks cc2 on the replica between last ticks; small, since shunt only follows out's slow moves} 3580 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -90 0 1 {name=l59 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 3580 -60 0 0 {name=l60 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 3620 -30 0 1 {name=l61 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3620 -60 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {as m15} 3580 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -220 0 0 {name=M11 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -250 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -220 0 0 {name=l64 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 4220 -190 0 1 {name=l65 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 4220 -220 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {half-circuit replica, 2 units at the density of m3, m9, m2 and m5: ref sits at c2's level, so connecting cc2 leaves c2 where it was} 4180 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M17 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l71 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 4180 0 0 0 {name=l72 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 4220 30 0 1 {name=l73 sig_type=std_logic lab=ref}
C {lab_pin.sym} 4220 0 0 1 {name=l74 sig_type=std_logic lab=vss}
T {as m9} 4180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 150 0 0 {name=M18 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 120 0 1 {name=l75 sig_type=std_logic lab=ref}
C {lab_pin.sym} 4180 150 0 0 {name=l76 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4220 180 0 1 {name=l77 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 4220 150 0 1 {name=l78 sig_type=std_logic lab=vss}
T {as m2, gate on inp: the sink sees the tail's own vds, so ref follows c2 at every corner} 4180 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=M12 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l67 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 4180 300 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4220 330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {2 tail units} 4180 345 0 0 0.2 0.2 {}
