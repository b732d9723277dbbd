v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=sum}
C {opin.sym} -400 -260 0 0 {name=p3 lab=sum_b}
C {opin.sym} -400 -240 0 0 {name=p4 lab=bus}
C {opin.sym} -400 -220 0 0 {name=p5 lab=bus_b}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 0 0 1 {name=l9 sig_type=std_logic lab=d1}
T {one kit delay step} -60 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 0 0 1 {name=l11 sig_type=std_logic lab=d2}
T {second step for the bus plates} 240 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l12 sig_type=std_logic lab=d1}
C {lab_pin.sym} -60 220 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 60 200 0 1 {name=l14 sig_type=std_logic lab=sum_b}
T {low only while d1 and d2 are high} -60 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 200 0 0 {name=l15 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 340 200 0 1 {name=l16 sig_type=std_logic lab=sum}
T {four tgate_sum gates, sized to keep sum within 0.3 ns of sum_b} 240 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 40 400 0 1 {name=l18 sig_type=std_logic lab=bus_b}
T {four tgate_bus gates, about 4 pf} -60 430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 300 400 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l19 sig_type=std_logic lab=bus_b}
C {lab_pin.sym} 340 400 0 1 {name=l20 sig_type=std_logic lab=bus}
T {four tgate_bus gates} 240 430 0 0 0.2 0.2 {}
