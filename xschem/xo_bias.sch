v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_bias: reference mirror and enable} -40 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -80 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -60 0 1 {name=p3 lab=IREF}
C {devices/iopin.sym} 0 -40 0 1 {name=p4 lab=EN}
C {devices/iopin.sym} 0 -20 0 1 {name=p5 lab=en_b}
C {devices/iopin.sym} 0 0 0 1 {name=p6 lab=pb}
C {devices/iopin.sym} 0 20 0 1 {name=p7 lab=tail_ref}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M1_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M1_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M1_b sig_type=std_logic lab=VDD}
T {static enable inverter} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l_M2_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l_M2_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l_M2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_M2_b sig_type=std_logic lab=VSS}
T {static enable inverter} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l_M3_d sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l_M3_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l_M3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l_M3_b sig_type=std_logic lab=VSS}
T {reference diode, unit of every nb sink (20 nA)} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_M4_d sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_M4_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_M4_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_M4_b sig_type=std_logic lab=VSS}
T {holds nb at VSS when disabled} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l_M5_d sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_M5_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_M5_s sig_type=std_logic lab=m5s}
C {devices/lab_pin.sym} 320 200 0 1 {name=l_M5_b sig_type=std_logic lab=VSS}
T {two units in series give 10 nA} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 740 170 0 1 {name=l_M6_d sig_type=std_logic lab=m5s}
C {devices/lab_pin.sym} 700 200 0 0 {name=l_M6_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 740 230 0 1 {name=l_M6_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l_M6_b sig_type=std_logic lab=VSS}
T {series unit} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 200 0 0 {name=M7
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
C {devices/lab_pin.sym} 1160 230 0 1 {name=l_M7_d sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l_M7_g sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l_M7_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l_M7_b sig_type=std_logic lab=VDD}
T {pmos unit diode, 10 nA} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l_M8_d sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_M8_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l_M8_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l_M8_b sig_type=std_logic lab=VDD}
T {holds pb at VDD when disabled} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 430 0 1 {name=l_M9_d sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_M9_g sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_M9_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_M9_b sig_type=std_logic lab=VDD}
T {10 nA base of the tail reference} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M10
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l_M10_d sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 700 400 0 0 {name=l_M10_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 430 0 1 {name=l_M10_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l_M10_b sig_type=std_logic lab=VSS}
T {pulls the tail gate to VSS when disabled} 780 440 0 0 0.2 0.2 {}
