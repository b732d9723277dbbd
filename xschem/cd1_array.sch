v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=sum1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=sum2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=sum3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=sum4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=bus1}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=bus2}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=bus3}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1_1 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=bus1}
T {section 1: 1.2280 units of 0.75 pf} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1_f model=cap_cmim w=10.62u l=10.625u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l11 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 120 30 0 1 {name=l12 sig_type=std_logic lab=bus1}
T {fraction 0.2280 of a unit, perimeter included} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2_1 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=bus2}
T {section 2: 4.4209 units of 0.75 pf} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=C2_2 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l15 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 120 230 0 1 {name=l16 sig_type=std_logic lab=bus2}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=C2_3 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l17 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 240 230 0 1 {name=l18 sig_type=std_logic lab=bus2}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=C2_4 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l19 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 360 230 0 1 {name=l20 sig_type=std_logic lab=bus2}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2_f model=cap_cmim w=14.345u l=14.56u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l21 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 480 230 0 1 {name=l22 sig_type=std_logic lab=bus2}
T {fraction 0.4209 of a unit, perimeter included} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3_1 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=bus3}
T {section 3: 6.8646 units of 0.75 pf} 20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=C3_2 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l25 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 120 430 0 1 {name=l26 sig_type=std_logic lab=bus3}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=C3_3 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l27 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 240 430 0 1 {name=l28 sig_type=std_logic lab=bus3}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=C3_4 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l29 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 360 430 0 1 {name=l30 sig_type=std_logic lab=bus3}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=C3_5 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l31 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 480 430 0 1 {name=l32 sig_type=std_logic lab=bus3}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3_6 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l33 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 600 430 0 1 {name=l34 sig_type=std_logic lab=bus3}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C3_f model=cap_cmim w=20.535u l=20.94u m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l35 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 720 430 0 1 {name=l36 sig_type=std_logic lab=bus3}
T {fraction 0.8646 of a unit, perimeter included} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4_1 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 0 630 0 1 {name=l38 sig_type=std_logic lab=bus4}
T {section 4: 8.1872 units of 0.75 pf} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 600 0 0 {name=C4_2 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l39 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 120 630 0 1 {name=l40 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=C4_3 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l41 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 240 630 0 1 {name=l42 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=C4_4 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l43 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 360 630 0 1 {name=l44 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=C4_5 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l45 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 480 630 0 1 {name=l46 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C4_6 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l47 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 600 630 0 1 {name=l48 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=C4_7 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l49 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 720 630 0 1 {name=l50 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=C4_8 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l51 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 840 630 0 1 {name=l52 sig_type=std_logic lab=bus4}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=C4_f model=cap_cmim w=9.425u l=9.82u m=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 1 {name=l53 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 960 630 0 1 {name=l54 sig_type=std_logic lab=bus4}
T {fraction 0.1872 of a unit, perimeter included} 980 640 0 0 0.2 0.2 {}
