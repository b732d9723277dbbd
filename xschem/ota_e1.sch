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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 1 ua from the bias cell; l 4u for output resistance} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M5 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 500 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 16 units: 16 ua, scaled with cc for noise} 280 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair in weak inversion (gm/id 26), 8 ua a side; l 1u keeps the gate area and its leakage at the first cut's} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, as m1} 1180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M9 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode, gate on d1: lv nmos early voltage is only 2-3 v} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode, wide so the pair keeps 0.1 v of vds at ss_cold} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=M3 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -220 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -190 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 -220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load, 8 ua in weak inversion: no headroom at ss_cold for a lower gm/id} 580 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=M4 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -220 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -190 0 1 {name=l31 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 -220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {load, as m3} 1180 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -220 0 0 {name=M6 l=1u w=120u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -220 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1820 -190 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {10 load units at the density of m4: o1 sits at d1, no systematic offset} 1780 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M7 l=4u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink, 20 units: 24 ua for gm6 0.48 ms into 9 pf (t4)} 1780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -60 0 0 {name=R1 w=0.5u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -90 0 1 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2400 -30 0 1 {name=l42 sig_type=std_logic lab=zero}
T {rz 4.5k: zero where the 1.5 pf design had it} 2430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 120 0 0 {name=C1 model=cap_cmim w=63.19u l=63.19u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 90 0 1 {name=l43 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 150 0 1 {name=l44 sig_type=std_logic lab=out}
T {cc 6 pf: gbw 6 mhz; sampled noise goes as 1/cc} 2430 110 0 0 0.2 0.2 {}
