v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_core: split-tail balanced Pierce pair} 0 -780 0 0 0.5 0.5 {}
T {long load, output resistance
far above the pin's} 180 -470 0 0 0.2 0.2 {}
T {matched to M3} 1270 -450 0 0 0.2 0.2 {}
T {weak inversion at 180 nA
(IC about 0.05)} 200 40 0 0 0.2 0.2 {}
T {matched to M1} 1270 40 0 0 0.2 0.2 {}
T {20 Mohm gate bias at minimum width,
least capacitance per ohm} 500 -350 0 0 0.2 0.2 {}
T {20 Mohm, matched to R1} 930 -350 0 0 0.2 0.2 {}
T {Cc 2 pF in two 22.3 um
units (the generator stops
at 30 um), bottom plate
on the drain} 840 -160 0 0 0.2 0.2 {}
T {Cc 2 pF, two units} 640 -60 0 0 0.2 0.2 {}
T {Rs 4 Mohm, removes
the relaxation poles} 530 225 0 0 0.2 0.2 {}
T {Cs half, 4.7 pF} 730 225 0 0 0.2 0.2 {}
T {Cs half, 4.7 pF: at 6 pF the core relaxed
at ss_0C with IREF 30% high; the other
half has its bottom plate on s2} 880 225 0 0 0.2 0.2 {}
T {tail half, 8 units of M6} 180 290 0 0 0.2 0.2 {}
T {tail half, 8 units of M6} 1270 290 0 0 0.2 0.2 {}
T {Rf 20 Mohm, with Cf
about 0.4 ms with M6} 560 385 0 0 0.2 0.2 {}
T {Cf 14.4 pF, the amplitude
loop's filter pole} 975 460 0 0 0.2 0.2 {}
T {mirror unit,
20 nA at start-up} 610 560 0 0 0.2 0.2 {}
T {40 Mohm averaging} 1270 -180 0 0 0.2 0.2 {}
T {1 pF bypass} 1460 -180 0 0 0.2 0.2 {}
T {40 Mohm averaging} 1600 -180 0 0 0.2 0.2 {}
T {1 pF bypass, keeps the
common-mode loop damped} 1760 -180 0 0 0.2 0.2 {}
T {follower, 4/4 so that the pins
sit low enough for the loads
at 0.7 V} 1995 -320 0 0 0.2 0.2 {}
T {5 nA sink, four
units in series} 1800 -75 0 0 0.2 0.2 {}
T {sink unit} 1845 30 0 0 0.2 0.2 {}
T {sink unit} 1845 130 0 0 0.2 0.2 {}
T {sink unit} 1845 230 0 0 0.2 0.2 {}
T {R= beside a resistor is the symbol's estimate from the drawn 0.35 um width.
The kit model narrows the width, so the 2712 um runs are 20 Mohm.} 1240 520 0 0 0.2 0.2 {}
N 420 -470 420 -640 {}
N 1180 -470 1180 -640 {}
N 460 -440 800 -440 {}
N 800 -440 1140 -440 {}
N 800 -440 800 -500 {}
N 420 -410 420 -380 {}
N 420 -380 420 -280 {}
N 420 -280 420 -90 {}
N 420 -90 420 -10 {}
N 420 -10 420 30 {}
N 1180 -410 1180 -340 {}
N 1180 -340 1180 -280 {}
N 1180 -280 1180 -10 {}
N 1180 -10 1180 30 {}
N 320 -10 420 -10 {}
N 1180 -10 1280 -10 {}
N 420 -280 580 -280 {}
N 580 -280 580 -250 {}
N 1180 -280 1020 -280 {}
N 1020 -280 1020 -250 {}
N 580 -190 580 -70 {}
N 580 -70 580 20 {}
N 580 20 580 60 {}
N 580 60 460 60 {}
N 1020 -190 1020 -170 {}
N 1020 -170 1020 20 {}
N 1020 20 1020 60 {}
N 1020 60 1140 60 {}
N 740 -150 740 -170 {}
N 740 -170 1020 -170 {}
N 740 -90 420 -90 {}
N 860 -70 580 -70 {}
N 860 -10 1180 -10 {}
N 420 90 420 150 {}
N 420 150 420 270 {}
N 1180 90 1180 210 {}
N 1180 210 1180 270 {}
N 420 150 480 150 {}
N 480 150 580 150 {}
N 580 150 780 150 {}
N 780 150 1000 150 {}
N 580 210 780 210 {}
N 780 210 1000 210 {}
N 1000 210 1140 210 {}
N 1140 210 1180 210 {}
N 460 300 800 300 {}
N 800 300 1140 300 {}
N 420 330 420 640 {}
N 1180 330 1180 640 {}
N 800 300 800 340 {}
N 800 340 800 380 {}
N 800 340 900 340 {}
N 900 340 960 340 {}
N 960 340 960 380 {}
N 960 440 960 640 {}
N 800 440 800 470 {}
N 800 470 800 500 {}
N 760 530 740 530 {}
N 740 530 740 470 {}
N 740 470 800 470 {}
N 200 470 740 470 {}
N 800 560 800 640 {}
N 1180 -340 1300 -340 {}
N 1300 -340 1300 -300 {}
N 1300 -340 1500 -340 {}
N 1500 -340 1500 -300 {}
N 420 -380 1640 -380 {}
N 1640 -380 1640 -300 {}
N 1640 -380 1840 -380 {}
N 1840 -380 1840 -300 {}
N 1240 -200 1300 -200 {}
N 1300 -200 1500 -200 {}
N 1500 -200 1640 -200 {}
N 1640 -200 1840 -200 {}
N 1840 -200 1940 -200 {}
N 1300 -240 1300 -200 {}
N 1500 -240 1500 -200 {}
N 1640 -240 1640 -200 {}
N 1840 -240 1840 -200 {}
N 1980 -230 1980 -640 {}
N 1980 -170 1980 -130 {}
N 1980 -130 1980 -90 {}
N 1980 -130 2060 -130 {}
N 1980 -30 1980 -10 {}
N 1980 -10 1980 10 {}
N 1980 70 1980 90 {}
N 1980 90 1980 110 {}
N 1980 170 1980 190 {}
N 1980 190 1980 210 {}
N 1980 270 1980 640 {}
N 2020 -60 2020 40 {}
N 2020 40 2020 90 {}
N 2020 90 2020 140 {}
N 2020 140 2020 240 {}
N 2020 90 2140 90 {}
N 0 -640 420 -640 {}
N 420 -640 1180 -640 {}
N 1180 -640 1980 -640 {}
N 0 640 420 640 {}
N 420 640 800 640 {}
N 800 640 960 640 {}
N 960 640 1180 640 {}
N 1180 640 1980 640 {}
C {devices/iopin.sym} 0 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 640 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 320 -10 0 1 {name=p3 lab=XIN}
C {devices/iopin.sym} 1280 -10 0 0 {name=p4 lab=XOUT}
C {devices/iopin.sym} 200 470 0 1 {name=p5 lab=tail_ref}
C {devices/iopin.sym} 2140 90 0 0 {name=p6 lab=nb}
C {devices/iopin.sym} 1240 -200 0 1 {name=p7 lab=cm}
C {sky130_fd_pr/nfet3_01v8.sym} 440 60 0 1 {name=M1
W=10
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
C {sky130_fd_pr/nfet3_01v8.sym} 1160 60 0 0 {name=M2
W=10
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 -220 0 0 {name=R1
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 -220 0 1 {name=R2
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -120 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -40 0 0 {name=C2 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 300 0 1 {name=M5A
W=32
L=8
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1160 300 0 0 {name=M5B
W=32
L=8
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 780 530 0 0 {name=M6
W=4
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 410 2 0 {name=R3
L=2712
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 410 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 180 2 0 {name=C4 model=cap_mim_m3_1 W=24.35 L=24.35 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 180 0 0 {name=C5 model=cap_mim_m3_1 W=24.35 L=24.35 MF=4 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 180 0 0 {name=R4
L=542
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 -270 0 0 {name=R5
L=5424
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -270 0 0 {name=R6
L=5424
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -270 2 0 {name=C6 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -270 2 0 {name=C7 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -200 0 0 {name=M7
W=4
L=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -60 0 1 {name=M8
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
C {sky130_fd_pr/nfet3_01v8.sym} 2000 40 0 1 {name=M9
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
C {sky130_fd_pr/nfet3_01v8.sym} 2000 140 0 1 {name=M10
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
C {sky130_fd_pr/nfet3_01v8.sym} 2000 240 0 1 {name=M11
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
C {sky130_fd_pr/pfet3_01v8.sym} 440 -440 0 1 {name=M3
W=2
L=20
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
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -440 0 0 {name=M4
W=2
L=20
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
C {devices/lab_pin.sym} 800 -500 0 1 {name=l1 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 580 20 0 0 {name=l4 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} 1020 20 0 0 {name=l5 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 560 180 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 480 150 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 1140 210 0 0 {name=l8 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 820 410 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 340 0 0 {name=l10 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l13 sig_type=std_logic lab=load_gate}
C {devices/lab_wire.sym} 1980 -10 0 0 {name=l14 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} 1980 90 0 0 {name=l15 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 1980 190 0 0 {name=l16 sig_type=std_logic lab=f3}
