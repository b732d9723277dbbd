v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -280 0 0 {name=p2 lab=en}
C {opin.sym} -400 -260 0 0 {name=p3 lab=en_b}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 0 0 1 {name=l7 sig_type=std_logic lab=en_b}
T {four reset gates, about 0.4 pf} -60 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 340 0 0 1 {name=l9 sig_type=std_logic lab=en}
T {buffer made of two inverters} 240 30 0 0 0.2 0.2 {}
