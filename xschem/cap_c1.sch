v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=bus}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=22.065u l=22.065u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=bus}
T {drawn small: the reset switch's strips and the wiring across c1 add 12.8 ff (extracted), and the floating cd1 plates couple e1's output into the summing node like about 6 ff more, so c1 with them matches cin} 20 40 0 0 0.2 0.2 {}
