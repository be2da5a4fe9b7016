v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_squarer: pin comparator and clock driver} 0 -680 0 0 0.5 0.5 {}
T {Comparator with cross-coupled loads} 180 -570 0 0 0.3 0.3 {}
T {weak inversion, 2 um2: 3.4 mV sigma alone,
about 8.3 mV with loads and latch;
2 to 4 fF on the pin} 60 130 0 0 0.2 0.2 {}
T {matches M1} 890 160 0 0 0.2 0.2 {}
T {diode load, two 1 um fingers,
2 um2 for offset} 100 -270 0 0 0.2 0.2 {}
T {three fingers of
M4: trips at n UT
ln 1.5 (13 mV)
each way} 370 -340 0 0 0.2 0.2 {}
T {matches M5} 690 -280 0 0 0.2 0.2 {}
T {matches M3} 850 -280 0 0 0.2 0.2 {}
T {one bias unit: 20 nA tail} 590 370 0 0 0.2 0.2 {}
T {half of M4 into M9,
same as M7} 1050 -280 0 0 0.2 0.2 {}
T {half of M3: 10 nA pulls
compare up, light on
the latch} 1210 -150 0 0 0.2 0.2 {}
T {mirror diode} 1050 250 0 0 0.2 0.2 {}
T {copies M9: 10 nA pulls
compare down, same as M7} 1150 250 0 0 0.2 0.2 {}
T {holds compare
low when off} 1450 250 0 0 0.2 0.2 {}
T {Starved inverter, bypassed once it switches} 1560 -570 0 0 0.3 0.3 {}
T {two bias units: 20 nA,
same as M18} 1560 -390 0 0 0.2 0.2 {}
T {bypasses M13
once sharp rises} 1950 -360 0 0 0.2 0.2 {}
T {minimum size, fast
once bypassed} 1800 -25 0 0 0.2 0.2 {}
T {minimum size, fast
once bypassed} 1800 90 0 0 0.2 0.2 {}
T {one bias unit: 20 nA} 1560 345 0 0 0.2 0.2 {}
T {bypasses M18
once sharp falls} 1950 330 0 0 0.2 0.2 {}
T {Kick inverters} 2140 -570 0 0 0.3 0.3 {}
T {one bias unit: 10 nA
caps the crowbar} 2280 -430 0 0 0.2 0.2 {}
T {switch for M21} 2280 -280 0 0 0.2 0.2 {}
T {trips at 0.37 (ff_70C) to
0.60 V (ss_0C) against M21} 2205 -40 0 0 0.2 0.2 {}
T {turns on M14 when off,
so sharp stays high} 2488 -110 0 0 0.2 0.2 {}
T {trips at VDD - 0.24 (ff_70C) to
VDD - 0.64 V (ss_0C) against M25} 2670 -150 0 0 0.2 0.2 {}
T {switch for M25} 2670 135 0 0 0.2 0.2 {}
T {one bias unit: 20 nA
caps the crowbar} 2670 280 0 0 0.2 0.2 {}
T {keeps M17 off
when off} 2835 100 0 0 0.2 0.2 {}
T {Buffer drive} 2960 -570 0 0 0.3 0.3 {}
T {trips near 0.8 V,
inside the two kicks} 3030 -140 0 0 0.2 0.2 {}
T {minimum size} 3030 100 0 0 0.2 0.2 {}
T {hd buffer drives
the clock load} 3090 30 0 0 0.2 0.2 {}
N 320 -230 320 -500 {}
N 480 -230 480 -500 {}
N 680 -230 680 -500 {}
N 840 -230 840 -500 {}
N 360 -200 360 -140 {}
N 360 -140 320 -140 {}
N 320 -140 360 -140 {}
N 360 -140 480 -140 {}
N 480 -140 600 -140 {}
N 480 -170 480 -140 {}
N 640 -200 600 -200 {}
N 600 -200 600 -140 {}
N 520 -200 560 -200 {}
N 560 -200 560 -120 {}
N 560 -120 680 -120 {}
N 680 -120 800 -120 {}
N 800 -120 840 -120 {}
N 680 -170 680 -120 {}
N 800 -200 800 -120 {}
N 320 -170 320 -140 {}
N 320 -140 320 60 {}
N 320 60 320 170 {}
N 840 -170 840 -120 {}
N 840 -120 840 60 {}
N 840 60 840 100 {}
N 840 100 840 170 {}
N 0 200 280 200 {}
N 0 400 920 400 {}
N 920 400 920 200 {}
N 920 200 880 200 {}
N 320 230 320 260 {}
N 320 260 580 260 {}
N 580 260 700 260 {}
N 700 260 840 260 {}
N 840 260 840 230 {}
N 580 260 580 300 {}
N 0 330 540 330 {}
N 580 360 580 460 {}
N 1040 -230 1040 -500 {}
N 1200 -230 1200 -500 {}
N 1040 230 1040 460 {}
N 1200 230 1200 460 {}
N 1440 230 1440 460 {}
N 840 100 960 100 {}
N 960 100 960 -200 {}
N 960 -200 1000 -200 {}
N 1040 -170 1040 60 {}
N 1040 60 1040 140 {}
N 1040 140 1040 170 {}
N 1000 200 1000 140 {}
N 1000 140 1040 140 {}
N 1040 140 1120 140 {}
N 1120 140 1120 200 {}
N 1120 200 1160 200 {}
N 1200 -170 1200 60 {}
N 1200 60 1200 170 {}
N 1200 60 1300 60 {}
N 1300 60 1420 60 {}
N 1420 60 1440 60 {}
N 1440 60 1440 170 {}
N 1320 200 1400 200 {}
N 1720 -330 1720 -500 {}
N 1900 -330 1900 -500 {}
N 1720 330 1720 460 {}
N 1900 330 1900 460 {}
N 1600 -300 1680 -300 {}
N 1720 -270 1720 -200 {}
N 1720 -200 1720 -100 {}
N 1720 -100 1720 -30 {}
N 1900 -270 1900 -200 {}
N 1900 -200 1720 -200 {}
N 1680 0 1680 60 {}
N 1680 60 1680 100 {}
N 1420 60 1440 60 {}
N 1440 60 1680 60 {}
N 1720 30 1720 50 {}
N 1720 50 1720 70 {}
N 1720 130 1720 190 {}
N 1720 190 1720 240 {}
N 1720 240 1720 270 {}
N 1900 270 1900 240 {}
N 1900 240 1720 240 {}
N 2200 -430 2200 -500 {}
N 2200 -50 2200 460 {}
N 2420 -50 2420 460 {}
N 2200 -370 2200 -330 {}
N 2200 -330 2200 -290 {}
N 2160 -260 2160 -170 {}
N 2160 -170 2160 -80 {}
N 2200 -230 2200 -170 {}
N 2200 -170 2200 -110 {}
N 2200 -170 2320 -170 {}
N 2320 -170 2420 -170 {}
N 2420 -170 2420 -110 {}
N 1720 50 1980 50 {}
N 1980 50 2100 50 {}
N 2100 50 2100 -170 {}
N 2100 -170 2160 -170 {}
N 2100 50 2620 50 {}
N 2660 -90 2660 -500 {}
N 2660 270 2660 460 {}
N 2820 90 2820 460 {}
N 2620 -60 2620 50 {}
N 2620 50 2620 100 {}
N 2660 -30 2660 20 {}
N 2660 20 2660 70 {}
N 2660 20 2760 20 {}
N 2760 20 2820 20 {}
N 2820 20 2820 30 {}
N 2660 130 2660 170 {}
N 2660 170 2660 210 {}
N 3020 -90 3020 -500 {}
N 3020 90 3020 460 {}
N 2980 -60 2980 0 {}
N 2980 0 2980 60 {}
N 2980 0 2950 0 {}
N 3020 -30 3020 0 {}
N 3020 0 3020 30 {}
N 3020 0 3055 0 {}
N 3055 0 3080 0 {}
N 3160 0 3240 0 {}
N 0 -500 320 -500 {}
N 320 -500 480 -500 {}
N 480 -500 680 -500 {}
N 680 -500 840 -500 {}
N 840 -500 1040 -500 {}
N 1040 -500 1200 -500 {}
N 1200 -500 1720 -500 {}
N 1720 -500 1900 -500 {}
N 1900 -500 2200 -500 {}
N 2200 -500 2660 -500 {}
N 2660 -500 3020 -500 {}
N 0 460 580 460 {}
N 580 460 1040 460 {}
N 1040 460 1200 460 {}
N 1200 460 1440 460 {}
N 1440 460 1720 460 {}
N 1720 460 1900 460 {}
N 1900 460 2200 460 {}
N 2200 460 2420 460 {}
N 2420 460 2660 460 {}
N 2660 460 2820 460 {}
N 2820 460 3020 460 {}
C {devices/iopin.sym} 0 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 460 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 200 0 0 {name=p3 lab=XIN}
C {devices/ipin.sym} 0 400 0 0 {name=p4 lab=XOUT}
C {devices/ipin.sym} 0 330 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} 1600 -300 0 0 {name=p6 lab=pb}
C {devices/ipin.sym} 1320 200 0 0 {name=p7 lab=en_b}
C {devices/opin.sym} 3240 0 0 0 {name=p8 lab=CLK}
C {sky130_fd_pr/nfet3_01v8.sym} 300 200 0 0 {name=M1
W=2
L=1
body=VSS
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
C {devices/lab_wire.sym} 320 60 0 0 {name=l1 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 840 60 0 0 {name=l2 sig_type=std_logic lab=right}
C {devices/lab_wire.sym} 700 260 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1040 60 0 0 {name=l4 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/nfet3_01v8.sym} 860 200 0 1 {name=M2
W=2
L=1
body=VSS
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
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l5 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 1300 60 0 0 {name=l6 sig_type=std_logic lab=compare}
C {devices/lab_wire.sym} 1720 -100 0 0 {name=l7 sig_type=std_logic lab=starve_p}
C {devices/lab_pin.sym} 1940 -300 0 1 {name=l8 sig_type=std_logic lab=kick_up}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -200 0 1 {name=M3
W=2
L=1
body=VDD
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
C {devices/lab_wire.sym} 1720 190 0 0 {name=l9 sig_type=std_logic lab=starve_n}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l11 sig_type=std_logic lab=kick_down}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l12 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet3_01v8.sym} 820 -200 0 0 {name=M4
W=2
L=1
body=VDD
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
C {devices/lab_wire.sym} 2200 -330 0 0 {name=l13 sig_type=std_logic lab=kick_up_source}
C {devices/lab_wire.sym} 2320 -170 0 0 {name=l14 sig_type=std_logic lab=kick_up}
C {devices/lab_pin.sym} 2460 -80 0 1 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_wire.sym} 1980 50 0 0 {name=l16 sig_type=std_logic lab=sharp}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -200 0 1 {name=M5
W=3
L=1
body=VDD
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
C {devices/lab_wire.sym} 2760 20 0 0 {name=l17 sig_type=std_logic lab=kick_down}
C {devices/lab_wire.sym} 2660 170 0 0 {name=l18 sig_type=std_logic lab=kick_down_source}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -200 0 0 {name=M6
W=3
L=1
body=VDD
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
C {devices/lab_pin.sym} 2950 0 0 0 {name=l21 sig_type=std_logic lab=sharp}
C {devices/lab_wire.sym} 3055 0 0 0 {name=l22 sig_type=std_logic lab=buffer_in}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -200 0 0 {name=M7
W=1
L=1
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -200 0 0 {name=M8
W=1
L=1
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 1020 200 0 0 {name=M9
W=1
L=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1180 200 0 0 {name=M10
W=1
L=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 560 330 0 0 {name=M11
W=1
L=8
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1420 200 0 0 {name=M12
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -300 0 0 {name=M13
W=1
L=8
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -300 0 1 {name=M14
W=0.42
L=0.15
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 1700 0 0 0 {name=M15
W=0.42
L=0.15
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 100 0 0 {name=M16
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1920 300 0 1 {name=M17
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 300 0 0 {name=M18
W=1
L=8
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2180 -80 0 0 {name=M19
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -260 0 0 {name=M20
W=0.42
L=0.15
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -400 0 0 {name=M21
W=1
L=8
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 2440 -80 0 1 {name=M22
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2640 -60 0 0 {name=M23
W=0.42
L=0.15
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 2640 100 0 0 {name=M24
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2640 240 0 0 {name=M25
W=1
L=8
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2800 60 0 0 {name=M26
W=0.42
L=0.15
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 3000 -60 0 0 {name=M27
W=0.42
L=0.15
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 3000 60 0 0 {name=M28
W=0.42
L=0.15
body=VSS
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
C {sky130_stdcells/buf_2.sym} 3120 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
