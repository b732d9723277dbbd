v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=on}
C {opin.sym} -400 -260 0 0 {name=p3 lab=on_b}
C {opin.sym} -400 -240 0 0 {name=p4 lab=park}
C {opin.sym} -400 -220 0 0 {name=p5 lab=park_b}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 0 0 1 {name=l9 sig_type=std_logic lab=d1}
T {one kit delay step, as the plate drivers' first} -60 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 0 0 1 {name=l11 sig_type=std_logic lab=d2}
T {second step} 240 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l12 sig_type=std_logic lab=d2}
C {lab_pin.sym} 640 0 0 1 {name=l13 sig_type=std_logic lab=d3}
T {third step: cc2 leaves o1 two steps after the summing plates open, whose drivers carry far more gate} 540 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 0 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 0 0 0 {name=l24 sig_type=std_logic lab=d3}
C {lab_pin.sym} 940 0 0 1 {name=l25 sig_type=std_logic lab=d4}
T {fourth step, the gap between park and on} 840 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l14 sig_type=std_logic lab=d3}
C {lab_pin.sym} -60 220 0 0 {name=l15 sig_type=std_logic lab=d4}
C {lab_pin.sym} 60 200 0 1 {name=l16 sig_type=std_logic lab=on_b}
T {low only while d3 and d4 are high} -60 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 200 0 0 {name=l17 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 340 200 0 1 {name=l18 sig_type=std_logic lab=on}
T {one 4 um switch pair} 240 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l19 sig_type=std_logic lab=d3}
C {lab_pin.sym} -60 420 0 0 {name=l20 sig_type=std_logic lab=d4}
C {lab_pin.sym} 60 400 0 1 {name=l21 sig_type=std_logic lab=park}
T {high only while d3 and d4 are low, so park and on never overlap} -60 430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l22 sig_type=std_logic lab=park}
C {lab_pin.sym} 340 400 0 1 {name=l23 sig_type=std_logic lab=park_b}
T {one 1 um switch pair} 240 430 0 0 0.2 0.2 {}
