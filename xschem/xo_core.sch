v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_core: split-tail balanced Pierce pair} -40 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -80 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -60 0 1 {name=p3 lab=XIN}
C {devices/iopin.sym} 0 -40 0 1 {name=p4 lab=XOUT}
C {devices/iopin.sym} 0 -20 0 1 {name=p5 lab=tail_ref}
C {devices/iopin.sym} 0 0 0 1 {name=p6 lab=nb}
C {devices/iopin.sym} 0 20 0 1 {name=p7 lab=cm}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M1_d sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M1_g sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M1_s sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M1_b sig_type=std_logic lab=VSS}
T {weak inversion at 160 nA (IC about 0.04)} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l_M2_d sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 700 0 0 0 {name=l_M2_g sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l_M2_s sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_M2_b sig_type=std_logic lab=VSS}
T {matched to M1} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 0 0 0 {name=R1
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l_R1_p sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l_R1_m sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l_R1_b sig_type=std_logic lab=VSS}
T {20 Mohm gate bias at minimum width, least capacitance per ohm} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 0 0 0 {name=R2
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_R2_p sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_R2_m sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_R2_b sig_type=std_logic lab=VSS}
T {20 Mohm, matched to R1} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l_C1_top sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 300 230 0 1 {name=l_C1_bot sig_type=std_logic lab=XIN}
T {Cc 2 pF in two 22.3 um units (the generator stops at 30 um), bottom plate on the drain} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C2 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l_C2_top sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 720 230 0 1 {name=l_C2_bot sig_type=std_logic lab=XOUT}
T {Cc 2 pF, two units} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=M5A
W=32
L=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l_M5A_d sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l_M5A_g sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l_M5A_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l_M5A_b sig_type=std_logic lab=VSS}
T {tail half, 8 units of M6} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=M5B
W=32
L=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l_M5B_d sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_M5B_g sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l_M5B_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l_M5B_b sig_type=std_logic lab=VSS}
T {tail half, 8 units of M6} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_M6_d sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_M6_g sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_M6_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_M6_b sig_type=std_logic lab=VSS}
T {mirror unit, 20 nA at start-up} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 400 0 0 {name=R3
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 370 0 1 {name=l_R3_p sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 720 430 0 1 {name=l_R3_m sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 700 400 0 0 {name=l_R3_b sig_type=std_logic lab=VSS}
T {Rf 20 Mohm, with Cf about 0.29 ms} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l_C3_top sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l_C3_bot sig_type=std_logic lab=VSS}
T {Cf 14.4 pF, dominant pole of the amplitude loop} 1200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=C4 model=cap_mim_m3_1 W=24.35 L=24.35 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l_C4_top sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1560 430 0 1 {name=l_C4_bot sig_type=std_logic lab=s1}
T {Cs half, 4.7 pF: at 6 pF the core relaxed at ss_0C with IREF 30% high; the other half has its bottom plate on s2} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C5 model=cap_mim_m3_1 W=24.35 L=24.35 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l_C5_top sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 300 630 0 1 {name=l_C5_bot sig_type=std_logic lab=s2}
T {Cs half, 4.7 pF} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 600 0 0 {name=R4
L=542
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l_R4_p sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 630 0 1 {name=l_R4_m sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l_R4_b sig_type=std_logic lab=VSS}
T {Rs 4 Mohm, removes the relaxation poles} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 600 0 0 {name=R5
L=5424
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l_R5_p sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l_R5_m sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l_R5_b sig_type=std_logic lab=VSS}
T {40 Mohm averaging} 1200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 600 0 0 {name=R6
L=5424
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l_R6_p sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l_R6_m sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l_R6_b sig_type=std_logic lab=VSS}
T {40 Mohm averaging} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C6 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l_C6_top sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 300 830 0 1 {name=l_C6_bot sig_type=std_logic lab=XIN}
T {1 pF bypass, keeps the common-mode loop damped} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C7 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l_C7_top sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 720 830 0 1 {name=l_C7_bot sig_type=std_logic lab=XOUT}
T {1 pF bypass} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 800 0 0 {name=M7
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l_M7_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l_M7_g sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l_M7_s sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l_M7_b sig_type=std_logic lab=VSS}
T {follower, 4/4 so that the pins sit low enough for the loads at 0.7 V} 1200 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M8
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l_M8_d sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l_M8_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l_M8_s sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l_M8_b sig_type=std_logic lab=VSS}
T {5 nA sink, four units in series} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M9
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 1 {name=l_M9_d sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l_M9_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l_M9_s sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l_M9_b sig_type=std_logic lab=VSS}
T {sink unit} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M10
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 970 0 1 {name=l_M10_d sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l_M10_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l_M10_s sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l_M10_b sig_type=std_logic lab=VSS}
T {sink unit} 780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1000 0 0 {name=M11
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 970 0 1 {name=l_M11_d sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l_M11_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l_M11_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l_M11_b sig_type=std_logic lab=VSS}
T {sink unit} 1200 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=M3
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l_M3_d sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l_M3_g sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l_M3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l_M3_b sig_type=std_logic lab=VDD}
T {long load, output resistance far above the pin's} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M4
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l_M4_d sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l_M4_g sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l_M4_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l_M4_b sig_type=std_logic lab=VDD}
T {matched to M3} 360 1240 0 0 0.2 0.2 {}
