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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1_1 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=bus1}
T {section 1: 6.6672 units of 2.5 pf} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1_2 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l11 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 120 30 0 1 {name=l12 sig_type=std_logic lab=bus1}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1_3 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l13 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 240 30 0 1 {name=l14 sig_type=std_logic lab=bus1}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1_4 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l15 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 360 30 0 1 {name=l16 sig_type=std_logic lab=bus1}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1_5 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l17 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 480 30 0 1 {name=l18 sig_type=std_logic lab=bus1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1_6 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l19 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 600 30 0 1 {name=l20 sig_type=std_logic lab=bus1}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1_f model=cap_cmim w=33.135u l=33.45u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 sig_type=std_logic lab=sum1}
C {lab_pin.sym} 720 30 0 1 {name=l22 sig_type=std_logic lab=bus1}
T {fraction 0.6672 of a unit, perimeter included} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2_1 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l23 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 0 230 0 1 {name=l24 sig_type=std_logic lab=bus2}
T {section 2: 1.8519 units of 2.5 pf} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=C2_f model=cap_cmim w=37.625u l=37.625u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=sum2}
C {lab_pin.sym} 120 230 0 1 {name=l26 sig_type=std_logic lab=bus2}
T {fraction 0.8519 of a unit, perimeter included} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3_1 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l27 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 0 430 0 1 {name=l28 sig_type=std_logic lab=bus3}
T {section 3: 1.1927 units of 2.5 pf} 20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=C3_f model=cap_cmim w=17.765u l=17.97u m=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l29 sig_type=std_logic lab=sum3}
C {lab_pin.sym} 120 430 0 1 {name=l30 sig_type=std_logic lab=bus3}
T {fraction 0.1927 of a unit, perimeter included} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C4_1 model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l31 sig_type=std_logic lab=sum4}
C {lab_pin.sym} 0 630 0 1 {name=l32 sig_type=std_logic lab=bus4}
T {section 4: 1.0000 units of 2.5 pf} 20 640 0 0 0.2 0.2 {}
