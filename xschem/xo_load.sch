v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_load: 12 pF on each crystal pin} -40 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=XIN}
C {devices/iopin.sym} 0 -80 0 1 {name=p2 lab=XOUT}
C {devices/iopin.sym} 0 -60 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.35 L=24.35 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l_C1_top sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 300 30 0 1 {name=l_C1_bot sig_type=std_logic lab=VSS}
T {12 pF, ten 1.2 pF units} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.35 L=24.35 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l_C2_top sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 720 30 0 1 {name=l_C2_bot sig_type=std_logic lab=VSS}
T {12 pF} 780 40 0 0 0.2 0.2 {}
