v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -480 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -460 0 0 {name=p3 lab=XIN}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=XOUT}
C {devices/ipin.sym} -300 -420 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=pb}
C {devices/ipin.sym} -300 -380 0 0 {name=p7 lab=en_b}
C {devices/opin.sym} -300 -360 0 0 {name=p8 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=XIN}
T {weak inversion, 2 um2: 3.4 mV sigma alone, about 8.3 mV with loads and latch; 2 to 4 fF on the pin} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2
W=2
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
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=XOUT}
T {matches M1} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=M3
W=2
L=1
nf=2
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
C {devices/lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l10 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l12 sig_type=std_logic lab=left}
T {diode load, two 1 um fingers, 2 um2 for offset} -60 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -220 0 0 {name=M4
W=2
L=1
nf=2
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
C {devices/lab_pin.sym} 440 -250 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l14 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l16 sig_type=std_logic lab=right}
T {matches M3} 360 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -220 0 0 {name=M5
W=3
L=1
nf=3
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
C {devices/lab_pin.sym} 860 -250 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l18 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 860 -220 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l20 sig_type=std_logic lab=right}
T {three fingers of M4: trips at n UT ln 1.5 (13 mV) each way} 780 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -220 0 0 {name=M6
W=3
L=1
nf=3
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
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l22 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1280 -220 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -220 0 0 {name=l24 sig_type=std_logic lab=left}
T {matches M5} 1200 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -220 0 0 {name=M7
W=1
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
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l26 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -220 0 0 {name=l28 sig_type=std_logic lab=left}
T {half of M3: 10 nA pulls compare up, light on the latch} 1620 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -220 0 0 {name=M8
W=1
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
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=l32 sig_type=std_logic lab=right}
T {half of M4 into M9, same as M7} 2040 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M9
W=1
L=2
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l33 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l36 sig_type=std_logic lab=mirror}
T {mirror diode} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M10
W=1
L=2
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
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l37 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l40 sig_type=std_logic lab=mirror}
T {copies M9: 10 nA pulls compare down, same as M7} 1620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l44 sig_type=std_logic lab=nb}
T {one bias unit: 20 nA tail} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M12
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1700 190 0 1 {name=l45 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l48 sig_type=std_logic lab=en_b}
T {holds compare low when off} 1620 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -440 0 0 {name=M13
W=1
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -470 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -410 0 1 {name=l50 sig_type=std_logic lab=starve_p}
C {devices/lab_pin.sym} 2540 -440 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -440 0 0 {name=l52 sig_type=std_logic lab=pb}
T {two bias units: 20 nA, same as M18} 2460 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -440 0 0 {name=M14
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2960 -470 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 -410 0 1 {name=l54 sig_type=std_logic lab=starve_p}
C {devices/lab_pin.sym} 2960 -440 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -440 0 0 {name=l56 sig_type=std_logic lab=kick_up}
T {bypasses M13 once sharp rises} 2880 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -220 0 0 {name=M15
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2540 -250 0 1 {name=l57 sig_type=std_logic lab=starve_p}
C {devices/lab_pin.sym} 2540 -190 0 1 {name=l58 sig_type=std_logic lab=sharp}
C {devices/lab_pin.sym} 2540 -220 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -220 0 0 {name=l60 sig_type=std_logic lab=compare}
T {minimum size, fast once bypassed} 2460 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M16
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l61 sig_type=std_logic lab=sharp}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l62 sig_type=std_logic lab=starve_n}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l64 sig_type=std_logic lab=compare}
T {minimum size, fast once bypassed} 2460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 220 0 0 {name=M17
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2960 190 0 1 {name=l65 sig_type=std_logic lab=starve_n}
C {devices/lab_pin.sym} 2960 250 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 220 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 220 0 0 {name=l68 sig_type=std_logic lab=kick_down}
T {bypasses M18 once sharp falls} 2880 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=M18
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
C {devices/lab_pin.sym} 2540 190 0 1 {name=l69 sig_type=std_logic lab=starve_n}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l72 sig_type=std_logic lab=nb}
T {one bias unit: 20 nA} 2460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=M19
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l73 sig_type=std_logic lab=kick_up}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l76 sig_type=std_logic lab=sharp}
T {trips at 0.37 (ff_70C) to 0.60 V (ss_0C) against M21} 3300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -220 0 0 {name=M20
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 3380 -250 0 1 {name=l77 sig_type=std_logic lab=kick_up_source}
C {devices/lab_pin.sym} 3380 -190 0 1 {name=l78 sig_type=std_logic lab=kick_up}
C {devices/lab_pin.sym} 3380 -220 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -220 0 0 {name=l80 sig_type=std_logic lab=sharp}
T {switch for M21} 3300 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -440 0 0 {name=M21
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
C {devices/lab_pin.sym} 3380 -470 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 -410 0 1 {name=l82 sig_type=std_logic lab=kick_up_source}
C {devices/lab_pin.sym} 3380 -440 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -440 0 0 {name=l84 sig_type=std_logic lab=pb}
T {one bias unit: 10 nA caps the crowbar} 3300 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 0 0 0 {name=M22
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l85 sig_type=std_logic lab=kick_up}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l88 sig_type=std_logic lab=en_b}
T {turns on M14 when off, so sharp stays high} 3720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -220 0 0 {name=M23
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 4220 -250 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 -190 0 1 {name=l90 sig_type=std_logic lab=kick_down}
C {devices/lab_pin.sym} 4220 -220 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -220 0 0 {name=l92 sig_type=std_logic lab=sharp}
T {trips at VDD - 0.24 (ff_70C) to VDD - 0.64 V (ss_0C) against M25} 4140 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M24
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l93 sig_type=std_logic lab=kick_down}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l94 sig_type=std_logic lab=kick_down_source}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l96 sig_type=std_logic lab=sharp}
T {switch for M25} 4140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=M25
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
C {devices/lab_pin.sym} 4220 190 0 1 {name=l97 sig_type=std_logic lab=kick_down_source}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 220 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 220 0 0 {name=l100 sig_type=std_logic lab=nb}
T {one bias unit: 20 nA caps the crowbar} 4140 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 0 0 0 {name=M26
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 4640 -30 0 1 {name=l101 sig_type=std_logic lab=kick_down}
C {devices/lab_pin.sym} 4640 30 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4640 0 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4600 0 0 0 {name=l104 sig_type=std_logic lab=en_b}
T {keeps M17 off when off} 4560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -220 0 0 {name=M27
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 5060 -250 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5060 -190 0 1 {name=l106 sig_type=std_logic lab=buffer_in}
C {devices/lab_pin.sym} 5060 -220 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5020 -220 0 0 {name=l108 sig_type=std_logic lab=sharp}
T {trips near 0.8 V, inside the two kicks} 4980 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 0 0 0 {name=M28
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 5060 -30 0 1 {name=l109 sig_type=std_logic lab=buffer_in}
C {devices/lab_pin.sym} 5060 30 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5060 0 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l112 sig_type=std_logic lab=sharp}
T {minimum size} 4980 45 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 5460 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5420 0 0 0 {name=l113 sig_type=std_logic lab=buffer_in}
C {devices/lab_pin.sym} 5500 0 0 1 {name=l114 sig_type=std_logic lab=CLK}
T {hd buffer drives the clock load} 5400 45 0 0 0.2 0.2 {}
T {Comparator with cross-coupled loads} -60 -530 0 0 0.3 0.3 {}
T {Starved inverter, bypassed once it switches} 2460 -662 0 0 0.3 0.3 {}
T {Kick inverters} 3300 -662 0 0 0.3 0.3 {}
T {Buffer drive} 4980 -530 0 0 0.3 0.3 {}
