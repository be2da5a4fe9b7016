v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_load: 12 pF on each crystal pin} -40 -200 0 0 0.5 0.5 {}
T {ten 23.78 um units, 11.45 pF here
and 12.00 pF extracted at tt
(signoff run of xo_load), as Magic
adds metal4 over metal3 on each MIM} 180 40 0 0 0.2 0.2 {}
T {matched to C1,
mirrored in the layout} 420 40 0 0 0.2 0.2 {}
N 0 -100 160 -100 {}
N 160 -100 160 -30 {}
N 560 -100 400 -100 {}
N 400 -100 400 -30 {}
N 0 100 160 100 {}
N 160 100 400 100 {}
N 160 30 160 100 {}
N 400 30 400 100 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=XIN}
C {devices/iopin.sym} 560 -100 0 0 {name=p2 lab=XOUT}
C {devices/iopin.sym} 0 100 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C1 model=cap_mim_m3_1 W=23.78 L=23.78 MF=10 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.78 L=23.78 MF=10 spiceprefix=X}
