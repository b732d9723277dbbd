v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=bus}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=22.17u l=22.17u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=bus}
T {1.2% below the unit: the reset switch across c1 adds 8.95 ff of its own strips (extracted), which the other capacitors of e1 do not carry} 20 40 0 0 0.2 0.2 {}
