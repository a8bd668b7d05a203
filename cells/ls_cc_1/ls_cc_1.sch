v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL inverter} -260 -280 0 0 0.3 0.3 {}
T {cross-coupled core} 20 -280 0 0 0.3 0.3 {}
T {output inverter} 380 -280 0 0 0.3 0.3 {}
N -300 -30 -260 -30 {lab=IN}
N -260 -30 -220 -30 {lab=IN}
N -220 -100 -220 -30 {lab=IN}
N -220 -30 -220 40 {lab=IN}
N -260 -160 -180 -160 {lab=VDDL}
N -180 -160 -180 -130 {lab=VDDL}
N -180 -100 -160 -100 {lab=VDDL}
N -180 -70 -180 -30 {lab=INB}
N -180 -30 -180 10 {lab=INB}
N -180 -30 -20 -30 {lab=INB}
N -20 -30 -20 40 {lab=INB}
N -20 40 40 40 {lab=INB}
N -180 40 -160 40 {lab=VSS}
N 20 -200 80 -200 {lab=VDD}
N 80 -200 240 -200 {lab=VDD}
N 240 -200 440 -200 {lab=VDD}
N 80 -200 80 -130 {lab=VDD}
N 240 -200 240 -130 {lab=VDD}
N 440 -200 440 -130 {lab=VDD}
N 60 -100 80 -100 {lab=VDD}
N 240 -100 260 -100 {lab=VDD}
N 80 -70 80 -20 {lab=N2}
N 80 -20 80 10 {lab=N2}
N 200 -100 200 -20 {lab=N2}
N 200 -20 80 -20 {lab=N2}
N 240 -70 240 -50 {lab=N1}
N 240 -50 240 -30 {lab=N1}
N 240 -30 240 10 {lab=N1}
N 120 -100 120 -50 {lab=N1}
N 120 -50 240 -50 {lab=N1}
N 240 -30 400 -30 {lab=N1}
N 80 40 100 40 {lab=VSS}
N 220 40 240 40 {lab=VSS}
N 280 40 300 40 {lab=IN}
N 400 -100 400 -30 {lab=N1}
N 400 -30 400 40 {lab=N1}
N 440 -100 460 -100 {lab=VDD}
N 440 -70 440 -30 {lab=OUT}
N 440 -30 440 10 {lab=OUT}
N 440 -30 500 -30 {lab=OUT}
N 440 40 460 40 {lab=VSS}
N -260 100 -180 100 {lab=VSS}
N -180 100 80 100 {lab=VSS}
N 80 100 240 100 {lab=VSS}
N 240 100 440 100 {lab=VSS}
N -180 70 -180 100 {lab=VSS}
N 80 70 80 100 {lab=VSS}
N 240 70 240 100 {lab=VSS}
N 440 70 440 100 {lab=VSS}
C {devices/ipin.sym} -300 -30 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} 500 -30 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} -260 -160 2 0 {name=p3 lab=VDDL sim_pinnumber=3}
C {devices/iopin.sym} 20 -200 2 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -260 100 2 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M7
l=0.33u
w=7.36u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M8
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 1 {name=M1
l=0.6u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=M2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=M3
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 1 {name=M4
l=3.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=M5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=M6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -100 0 1 {name=p6 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -160 40 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -100 0 0 {name=p8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 40 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 40 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 40 0 1 {name=p12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 460 -100 0 1 {name=p13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 40 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -30 0 1 {name=p15 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 80 -20 0 0 {name=p16 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 240 -30 0 1 {name=p17 sig_type=std_logic lab=N1}
