v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ISO inverter} -260 -300 0 0 0.3 0.3 {}
T {NAND of IN and ISOB} -20 -300 0 0 0.3 0.3 {}
T {output inverter} 320 -300 0 0 0.3 0.3 {}
N -180 -130 -180 -150 {lab=VDD}
N -180 -70 -180 -50 {lab=ISOB}
N -220 -100 -240 -100 {lab=ISO}
N -180 -100 -160 -100 {lab=VDD}
N -180 30 -180 10 {lab=ISOB}
N -180 90 -180 110 {lab=VSS}
N -220 60 -240 60 {lab=ISO}
N -180 60 -160 60 {lab=VSS}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=N1}
N -20 -100 -40 -100 {lab=IN}
N 20 -100 40 -100 {lab=VDD}
N 180 -130 180 -150 {lab=VDD}
N 180 -70 180 -50 {lab=N1}
N 140 -100 120 -100 {lab=ISOB}
N 180 -100 200 -100 {lab=VDD}
N 100 30 100 10 {lab=N1}
N 100 90 100 110 {lab=N2}
N 60 60 40 60 {lab=IN}
N 100 60 120 60 {lab=VSS}
N 100 170 100 150 {lab=N2}
N 100 230 100 250 {lab=VSS}
N 60 200 40 200 {lab=ISOB}
N 100 200 120 200 {lab=VSS}
N 400 -130 400 -150 {lab=VDD}
N 400 -70 400 -50 {lab=OUT}
N 360 -100 340 -100 {lab=N1}
N 400 -100 420 -100 {lab=VDD}
N 400 30 400 10 {lab=OUT}
N 400 90 400 110 {lab=VSS}
N 360 60 340 60 {lab=N1}
N 400 60 420 60 {lab=VSS}
C {devices/ipin.sym} -420 -260 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -420 -220 0 0 {name=p2 lab=ISO sim_pinnumber=2}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/iopin.sym} -300 -220 2 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -300 -180 2 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=M4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 0 {name=M6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=M7
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=M8
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l2 sig_type=std_logic lab=ISOB}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l3 sig_type=std_logic lab=ISO}
C {devices/lab_pin.sym} -160 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 10 0 1 {name=l5 sig_type=std_logic lab=ISOB}
C {devices/lab_pin.sym} -180 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 60 0 0 {name=l7 sig_type=std_logic lab=ISO}
C {devices/lab_pin.sym} -160 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l15 sig_type=std_logic lab=ISOB}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 10 0 1 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 100 110 0 1 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 40 60 0 0 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 150 0 1 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 100 250 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l23 sig_type=std_logic lab=ISOB}
C {devices/lab_pin.sym} 120 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l27 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 10 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 110 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 60 0 0 {name=l31 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
