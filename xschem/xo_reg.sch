v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_reg: amplitude regulator} -40 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -80 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -60 0 1 {name=p3 lab=XIN}
C {devices/iopin.sym} 0 -40 0 1 {name=p4 lab=XOUT}
C {devices/iopin.sym} 0 -20 0 1 {name=p5 lab=cm}
C {devices/iopin.sym} 0 0 0 1 {name=p6 lab=tail_ref}
C {devices/iopin.sym} 0 20 0 1 {name=p7 lab=nb}
C {devices/iopin.sym} 0 40 0 1 {name=p8 lab=pb}
C {devices/iopin.sym} 0 60 0 1 {name=p9 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M1_d sig_type=std_logic lab=det_vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M1_g sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M1_s sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M1_b sig_type=std_logic lab=VSS}
T {detector follower, low Vt for headroom at ss} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l_M2_d sig_type=std_logic lab=det_vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l_M2_g sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 740 30 0 1 {name=l_M2_s sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_M2_b sig_type=std_logic lab=VSS}
T {detector follower} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l_C1_top sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l_C1_bot sig_type=std_logic lab=VSS}
T {2 pF hold, ripple well inside the comparator range} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_M3_d sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_M3_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_M3_s sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_M3_b sig_type=std_logic lab=VSS}
T {5 nA discharge, four units in series} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l_M4_d sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_M4_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_M4_s sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l_M4_b sig_type=std_logic lab=VSS}
T {sink unit} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 740 170 0 1 {name=l_M5_d sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l_M5_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 230 0 1 {name=l_M5_s sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 740 200 0 1 {name=l_M5_b sig_type=std_logic lab=VSS}
T {sink unit} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 1160 170 0 1 {name=l_M6_d sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l_M6_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l_M6_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l_M6_b sig_type=std_logic lab=VSS}
T {sink unit} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=M7
W=0.42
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
C {devices/lab_pin.sym} 1580 170 0 1 {name=l_M7_d sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_M7_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l_M7_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l_M7_b sig_type=std_logic lab=VSS}
T {holds the hold node low when disabled, so a re-enable starts at full boost} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M8
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_M8_d sig_type=std_logic lab=det_vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_M8_g sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_M8_s sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_M8_b sig_type=std_logic lab=VSS}
T {zero-amplitude level, matched to M1} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M9
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 370 0 1 {name=l_M9_d sig_type=std_logic lab=det_vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l_M9_g sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 740 430 0 1 {name=l_M9_s sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 740 400 0 1 {name=l_M9_b sig_type=std_logic lab=VSS}
T {matched to M2} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=M10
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
C {devices/lab_pin.sym} 1160 370 0 1 {name=l_M10_d sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l_M10_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l_M10_s sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l_M10_b sig_type=std_logic lab=VSS}
T {5 nA, matched to the detector sink} 1200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=M11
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
C {devices/lab_pin.sym} 1580 370 0 1 {name=l_M11_d sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l_M11_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l_M11_s sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l_M11_b sig_type=std_logic lab=VSS}
T {sink unit} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M12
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l_M12_d sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l_M12_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_M12_s sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 320 600 0 1 {name=l_M12_b sig_type=std_logic lab=VSS}
T {sink unit} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M13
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
C {devices/lab_pin.sym} 740 570 0 1 {name=l_M13_d sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 700 600 0 0 {name=l_M13_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 630 0 1 {name=l_M13_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l_M13_b sig_type=std_logic lab=VSS}
T {sink unit} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l_M14_d sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l_M14_g sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l_M14_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l_M14_b sig_type=std_logic lab=VDD}
T {10 nA through the offset resistor} 1200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 600 0 0 {name=R1
L=1736
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l_R1_p sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l_R1_m sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l_R1_b sig_type=std_logic lab=VSS}
T {offset resistor, sets the amplitude target} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M15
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l_M15_d sig_type=std_logic lab=ref0}
C {devices/lab_pin.sym} 280 800 0 0 {name=l_M15_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 830 0 1 {name=l_M15_s sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 800 0 1 {name=l_M15_b sig_type=std_logic lab=VSS}
T {takes the offset current, two units in series} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M16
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
C {devices/lab_pin.sym} 740 770 0 1 {name=l_M16_d sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 700 800 0 0 {name=l_M16_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 830 0 1 {name=l_M16_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l_M16_b sig_type=std_logic lab=VSS}
T {sink unit} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 800 0 0 {name=M17
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l_M17_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l_M17_g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l_M17_s sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l_M17_b sig_type=std_logic lab=VSS}
T {comparator, low Vt for headroom at ss} 1200 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 800 0 0 {name=M18
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l_M18_d sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l_M18_g sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l_M18_s sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l_M18_b sig_type=std_logic lab=VSS}
T {comparator, carries the boost below the target} 1620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M19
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
C {devices/lab_pin.sym} 320 970 0 1 {name=l_M19_d sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l_M19_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l_M19_s sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l_M19_b sig_type=std_logic lab=VSS}
T {10 nA comparator tail, two units in series} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M20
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
C {devices/lab_pin.sym} 740 970 0 1 {name=l_M20_d sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l_M20_g sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l_M20_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l_M20_b sig_type=std_logic lab=VSS}
T {sink unit} 780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1000 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l_M21_d sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l_M21_g sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1160 970 0 1 {name=l_M21_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l_M21_b sig_type=std_logic lab=VDD}
T {boost mirror diode} 1200 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=M22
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l_M22_d sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l_M22_g sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l_M22_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l_M22_b sig_type=std_logic lab=VDD}
T {up to 10 nA more into the tail reference} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M23
W=1
L=0.5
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
C {devices/lab_pin.sym} 320 1230 0 1 {name=l_M23_d sig_type=std_logic lab=det_vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l_M23_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l_M23_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l_M23_b sig_type=std_logic lab=VDD}
T {opens the followers' drains when disabled; the floating pins drove them into the clamp} 360 1240 0 0 0.2 0.2 {}
