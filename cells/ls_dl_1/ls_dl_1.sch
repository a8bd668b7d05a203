v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL inverter} -440 -380 0 0 0.3 0.3 {}
T {input pair} -160 -380 0 0 0.3 0.3 {}
T {left branch: top diode M7, load M3, limiter M5} 120 -380 0 0 0.3 0.3 {}
T {right branch: top diode M8, load M4, limiter M6} 520 -380 0 0 0.3 0.3 {}
T {split-gate output inverter} 920 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} -560 -260 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} -560 -220 0 0 {name=p3 lab=VDDL sim_pinnumber=3}
C {devices/iopin.sym} -560 -180 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=VSS sim_pinnumber=5}
N -420 -200 -440 -200 {lab=IN}
N -380 -230 -380 -250 {lab=VDDL}
N -380 -170 -380 -150 {lab=INB}
N -380 -200 -360 -200 {lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M11
l=0.25u
w=5.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -200 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -380 -250 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -360 -200 0 1 {name=l4 sig_type=std_logic lab=VDDL}
N -420 0 -440 0 {lab=IN}
N -380 -30 -380 -50 {lab=INB}
N -380 30 -380 50 {lab=VSS}
N -380 0 -360 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M12
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -440 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l6 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -380 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -140 0 -160 0 {lab=IN}
N -100 -30 -100 -50 {lab=N1}
N -100 30 -100 50 {lab=VSS}
N -100 0 -80 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=M1
l=0.5u
w=3u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 0 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -100 50 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -140 160 -160 160 {lab=INB}
N -100 130 -100 110 {lab=N2}
N -100 190 -100 210 {lab=VSS}
N -100 160 -80 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 160 0 0 {name=M2
l=0.5u
w=3u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 160 0 0 {name=l13 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -100 110 0 0 {name=l14 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -100 210 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 140 -300 120 -300 {lab=N5}
N 180 -330 180 -350 {lab=VDD}
N 180 -270 180 -250 {lab=N5}
N 180 -300 200 -300 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M7
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l17 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l19 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 140 -160 120 -160 {lab=N2}
N 180 -190 180 -210 {lab=N5}
N 180 -130 180 -110 {lab=N3}
N 180 -160 200 -160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 180 -210 0 0 {name=l22 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l23 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 140 -20 120 -20 {lab=N1}
N 180 -50 180 -70 {lab=N3}
N 180 10 180 30 {lab=N1}
N 180 -20 200 -20 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -20 0 0 {name=M5
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l25 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l26 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 180 30 0 0 {name=l27 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 540 -300 520 -300 {lab=N6}
N 580 -330 580 -350 {lab=VDD}
N 580 -270 580 -250 {lab=N6}
N 580 -300 600 -300 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=M8
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l29 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l31 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 540 -160 520 -160 {lab=N1}
N 580 -190 580 -210 {lab=N6}
N 580 -130 580 -110 {lab=N4}
N 580 -160 600 -160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=M4
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l33 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 580 -210 0 0 {name=l34 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l35 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 540 -20 520 -20 {lab=N2}
N 580 -50 580 -70 {lab=N4}
N 580 10 580 30 {lab=N2}
N 580 -20 600 -20 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -20 0 0 {name=M6
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l37 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l38 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 580 30 0 0 {name=l39 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 940 -160 920 -160 {lab=N3}
N 980 -190 980 -210 {lab=VDD}
N 980 -130 980 -110 {lab=OUT}
N 980 -160 1000 -160 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=M10
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l41 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -110 0 0 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1000 -160 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 940 0 920 0 {lab=N1}
N 980 -30 980 -50 {lab=OUT}
N 980 30 980 50 {lab=VSS}
N 980 0 1000 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M9
l=1u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 0 0 0 {name=l45 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 50 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
