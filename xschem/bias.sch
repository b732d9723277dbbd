v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: beta multiplier, 0.25 ua per branch} -60 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit pmos, l 4u for output resistance} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unit, diode} 160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit nmos, weak inversion} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {8 units, dvgs = n vt ln 8} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 250 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 220 220 0 1 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 280 0 1 {name=l18 sig_type=std_logic lab=r1}
T {4 x 75 k, rppd for low tc and +-10% corners} 180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 250 0 0 {name=R2 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 340 220 0 1 {name=l19 sig_type=std_logic lab=r1}
C {lab_pin.sym} 340 280 0 1 {name=l20 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 460 250 0 0 {name=R3 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 460 220 0 1 {name=l21 sig_type=std_logic lab=r2}
C {lab_pin.sym} 460 280 0 1 {name=l22 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 580 250 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 580 220 0 1 {name=l23 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {start-up: x high injects, the core pulls x down} 640 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MS1 l=75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=vn}
C {lab_pin.sym} 720 -270 0 1 {name=l27 sig_type=std_logic lab=w}
C {lab_pin.sym} 720 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak pull-up, two in series} 660 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MS2 l=75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l29 sig_type=std_logic lab=w}
C {lab_pin.sym} 680 -150 0 0 {name=l30 sig_type=std_logic lab=vn}
C {lab_pin.sym} 720 -120 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 to 40 na, far below ms3} 660 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MS3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 100 0 0 {name=l34 sig_type=std_logic lab=vn}
C {lab_pin.sym} 720 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {mn1 unit, 0.25 ua once running} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=MS4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=l37 sig_type=std_logic lab=vp}
C {lab_pin.sym} 930 100 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 970 130 0 1 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 970 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {injector, vgs below zero when off} 910 145 0 0 0.2 0.2 {}
T {outputs: 1 ua each} 1440 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MO1 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 -270 0 1 {name=l43 sig_type=std_logic lab=ibias_e1}
C {lab_pin.sym} 1520 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {four units, same l as the core} 1460 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MO2 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l46 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1720 -270 0 1 {name=l47 sig_type=std_logic lab=ibias_e2}
C {lab_pin.sym} 1720 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MO3 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=l50 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1920 -270 0 1 {name=l51 sig_type=std_logic lab=ibias_e3}
C {lab_pin.sym} 1920 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MO4 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l54 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2120 -270 0 1 {name=l55 sig_type=std_logic lab=ibias_e4}
C {lab_pin.sym} 2120 -300 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MO5 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -300 0 0 {name=l58 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2320 -270 0 1 {name=l59 sig_type=std_logic lab=ibias_e5}
C {lab_pin.sym} 2320 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ibias_e1}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ibias_e2}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ibias_e3}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ibias_e4}
C {opin.sym} -400 -180 0 0 {name=p7 lab=ibias_e5}
