v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rails, NWell and implants only, no device} -140 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -40 2 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -100 40 2 0 {name=p2 lab=VSS sim_pinnumber=2}
