v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leakage settles HI high and LO low} -160 -300 0 0 0.3 0.3 {}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=HI}
N -20 -100 -40 -100 {lab=LO}
N 20 -100 40 -100 {lab=VDD}
N 20 30 20 10 {lab=LO}
N 20 90 20 110 {lab=VSS}
N -20 60 -40 60 {lab=HI}
N 20 60 40 60 {lab=VSS}
C {devices/opin.sym} -140 -240 0 0 {name=p1 lab=HI sim_pinnumber=1}
C {devices/opin.sym} -140 -200 0 0 {name=p2 lab=LO sim_pinnumber=2}
C {devices/iopin.sym} -140 -160 2 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -140 -120 2 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 60 0 0 {name=l7 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 40 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
