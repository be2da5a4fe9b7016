v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_reg: amplitude regulator} 0 -560 0 0 0.5 0.5 {}
T {opens the followers' drains when disabled;
the floating pins drove them into the clamp} 400 -350 0 0 0.2 0.2 {}
T {detector follower, low Vt
for headroom at ss} 100 -80 0 0 0.2 0.2 {}
T {detector follower} 530 -65 0 0 0.2 0.2 {}
T {2 pF hold, ripple well inside
the comparator range} 695 80 0 0 0.2 0.2 {}
T {holds the hold node low when
disabled, so a re-enable
starts at full boost} 695 140 0 0 0.2 0.2 {}
T {5 nA discharge, four
units in series} 370 40 0 0 0.2 0.2 {}
T {sink unit} 420 150 0 0 0.2 0.2 {}
T {sink unit} 420 250 0 0 0.2 0.2 {}
T {sink unit} 420 350 0 0 0.2 0.2 {}
T {zero-amplitude level,
matched to M1} 880 -80 0 0 0.2 0.2 {}
T {matched to M2} 1270 -65 0 0 0.2 0.2 {}
T {5 nA, matched to
the detector sink} 1060 40 0 0 0.2 0.2 {}
T {sink unit} 1110 150 0 0 0.2 0.2 {}
T {sink unit} 1110 250 0 0 0.2 0.2 {}
T {sink unit} 1110 350 0 0 0.2 0.2 {}
T {10 nA through the offset resistor} 1470 -420 0 0 0.2 0.2 {}
T {offset resistor,
sets the amplitude
target} 1475 -95 0 0 0.2 0.2 {}
T {takes the offset
current, two units
in series} 1540 40 0 0 0.2 0.2 {}
T {sink unit} 1540 150 0 0 0.2 0.2 {}
T {comparator, carries the
boost below the target} 1560 -30 0 0 0.2 0.2 {}
T {comparator, low Vt
for headroom at ss} 1960 -60 0 0 0.2 0.2 {}
T {10 nA comparator tail,
two units in series} 1870 60 0 0 0.2 0.2 {}
T {sink unit} 1870 170 0 0 0.2 0.2 {}
T {boost mirror diode} 1600 -360 0 0 0.2 0.2 {}
T {up to 10 nA more into
the tail reference} 1930 -360 0 0 0.2 0.2 {}
T {second 10 nA tail for DRIVE,
matched to M19 and M20} 2270 20 0 0 0.2 0.2 {}
T {sink unit} 2270 150 0 0 0.2 0.2 {}
T {switch at the foot, short beside the
16 um stack; off, the stack floats
and carries no current} 2270 250 0 0 0.2 0.2 {}
T {second boost diode,
matched to M21} 2100 -390 0 0 0.2 0.2 {}
T {second boost output,
matched to M22} 2480 -390 0 0 0.2 0.2 {}
T {drain switches, so both legs keep the
Vgs of M21 and M22 whatever they drop} 2250 -100 0 0 0.2 0.2 {}
T {complement of DRIVE for the
pfet switches, static, so as M23} 2730 -270 0 0 0.2 0.2 {}
N 0 -320 280 -320 {}
N 320 -350 320 -440 {}
N 320 -290 320 -200 {}
N 320 -200 320 -130 {}
N 320 -200 520 -200 {}
N 520 -200 700 -200 {}
N 700 -200 1080 -200 {}
N 1080 -200 1260 -200 {}
N 520 -130 520 -200 {}
N 0 -100 280 -100 {}
N 0 -160 440 -160 {}
N 440 -160 440 -100 {}
N 440 -100 480 -100 {}
N 320 -70 320 -20 {}
N 320 -20 520 -20 {}
N 520 -20 680 -20 {}
N 680 -20 780 -20 {}
N 780 -20 880 -20 {}
N 520 -70 520 -20 {}
N 520 90 520 110 {}
N 520 110 520 130 {}
N 520 190 520 210 {}
N 520 210 520 230 {}
N 520 290 520 310 {}
N 520 310 520 330 {}
N 520 390 520 560 {}
N 480 60 480 160 {}
N 480 160 480 220 {}
N 480 220 480 260 {}
N 480 260 480 360 {}
N 520 -20 520 30 {}
N 0 220 480 220 {}
N 680 -20 680 10 {}
N 680 70 680 560 {}
N 880 -20 880 10 {}
N 880 70 880 560 {}
N 1080 -130 1080 -200 {}
N 1260 -130 1260 -200 {}
N 980 -100 1010 -100 {}
N 1010 -100 1040 -100 {}
N 1010 -100 1010 -160 {}
N 1010 -160 1180 -160 {}
N 1180 -160 1180 -100 {}
N 1180 -100 1220 -100 {}
N 1080 -70 1080 -30 {}
N 1080 -30 1260 -30 {}
N 1260 -30 1380 -30 {}
N 1380 -30 1460 -30 {}
N 1260 -70 1260 -30 {}
N 1260 90 1260 110 {}
N 1260 110 1260 130 {}
N 1260 190 1260 210 {}
N 1260 210 1260 230 {}
N 1260 290 1260 310 {}
N 1260 310 1260 330 {}
N 1260 390 1260 560 {}
N 1220 60 1220 160 {}
N 1220 160 1220 260 {}
N 1220 260 1220 360 {}
N 1220 60 1190 60 {}
N 1260 -30 1260 30 {}
N 1340 -320 1420 -320 {}
N 1460 -350 1460 -440 {}
N 1460 -290 1460 -190 {}
N 1460 -190 1460 -160 {}
N 1460 -100 1460 -30 {}
N 1460 90 1460 110 {}
N 1460 110 1460 130 {}
N 1460 190 1460 560 {}
N 1420 60 1420 160 {}
N 1420 60 1390 60 {}
N 1460 -30 1460 30 {}
N 1460 -190 1560 -190 {}
N 1560 -190 1640 -190 {}
N 1640 -190 1640 -80 {}
N 1640 -80 1660 -80 {}
N 1880 -110 1880 -140 {}
N 1700 -50 1700 0 {}
N 1700 0 1780 0 {}
N 1780 0 1830 0 {}
N 1830 0 1880 0 {}
N 1880 0 1880 -50 {}
N 1780 110 1780 130 {}
N 1780 130 1780 150 {}
N 1780 210 1780 560 {}
N 1740 80 1740 180 {}
N 1740 80 1720 80 {}
N 1780 0 1780 50 {}
N 1740 -280 1800 -280 {}
N 1800 -280 1880 -280 {}
N 1800 -280 1800 -200 {}
N 1800 -200 1700 -200 {}
N 1700 -250 1700 -200 {}
N 1700 -200 1700 -140 {}
N 1700 -140 1700 -110 {}
N 1700 -310 1700 -440 {}
N 1920 -310 1920 -440 {}
N 1920 -250 1920 -230 {}
N 1920 -230 2060 -230 {}
N 0 -440 320 -440 {}
N 320 -440 1460 -440 {}
N 1460 -440 1700 -440 {}
N 1700 -440 1920 -440 {}
N 0 560 320 560 {}
N 320 560 520 560 {}
N 520 560 680 560 {}
N 680 560 880 560 {}
N 880 560 1260 560 {}
N 1260 560 1460 560 {}
N 1460 560 1780 560 {}
N 1880 0 2180 0 {}
N 2180 0 2180 50 {}
N 2180 110 2180 130 {}
N 2180 130 2180 150 {}
N 2180 210 2180 230 {}
N 2180 230 2180 250 {}
N 2180 310 2180 560 {}
N 1780 560 2180 560 {}
N 2140 80 2140 180 {}
N 2140 80 2120 80 {}
N 2140 280 2120 280 {}
N 1920 -440 2240 -440 {}
N 2240 -440 2460 -440 {}
N 2460 -440 2640 -440 {}
N 2240 -310 2240 -440 {}
N 2460 -310 2460 -440 {}
N 2640 -310 2640 -440 {}
N 2280 -280 2350 -280 {}
N 2350 -280 2420 -280 {}
N 2240 -250 2240 -235 {}
N 2240 -235 2240 -220 {}
N 2460 -250 2460 -235 {}
N 2460 -235 2460 -220 {}
N 2240 -160 2240 -130 {}
N 2460 -160 2460 -130 {}
N 2640 -250 2640 -230 {}
N 2640 -230 2640 -210 {}
N 2600 -280 2600 -230 {}
N 2600 -230 2600 -180 {}
N 2560 -230 2600 -230 {}
C {devices/iopin.sym} 0 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 560 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -100 0 1 {name=p3 lab=XIN}
C {devices/iopin.sym} 0 -160 0 1 {name=p4 lab=XOUT}
C {devices/iopin.sym} 980 -100 0 1 {name=p5 lab=cm}
C {devices/iopin.sym} 2060 -230 0 0 {name=p6 lab=tail_ref}
C {devices/iopin.sym} 0 220 0 1 {name=p7 lab=nb}
C {devices/iopin.sym} 1340 -320 0 1 {name=p8 lab=pb}
C {devices/iopin.sym} 0 -320 0 1 {name=p9 lab=en_b}
C {devices/iopin.sym} 2560 -230 0 1 {name=p10 lab=DRIVE}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -100 0 0 {name=M1
W=1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -100 0 0 {name=M2
W=1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 40 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 60 0 0 {name=M3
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 160 0 0 {name=M4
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 260 0 0 {name=M5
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 360 0 0 {name=M6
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 40 0 1 {name=M7
W=0.42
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1060 -100 0 0 {name=M8
W=1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 -100 0 0 {name=M9
W=1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 60 0 0 {name=M10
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 160 0 0 {name=M11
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 260 0 0 {name=M12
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 360 0 0 {name=M13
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
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -320 0 0 {name=M14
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 -130 0 0 {name=R1
L=1736
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 60 0 0 {name=M15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1440 160 0 0 {name=M16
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 -80 0 1 {name=M17
W=2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 -80 0 0 {name=M18
W=2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 80 0 0 {name=M19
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
C {sky130_fd_pr/nfet3_01v8.sym} 1760 180 0 0 {name=M20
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
C {sky130_fd_pr/pfet3_01v8.sym} 1720 -280 0 1 {name=M21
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
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -280 0 0 {name=M22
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
C {sky130_fd_pr/pfet3_01v8.sym} 300 -320 0 0 {name=M23
W=1
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 2160 80 0 0 {name=M25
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
C {sky130_fd_pr/nfet3_01v8.sym} 2160 180 0 0 {name=M26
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
C {sky130_fd_pr/nfet3_01v8.sym} 2160 280 0 0 {name=M24
W=1
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 2260 -280 0 1 {name=M27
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
C {sky130_fd_pr/pfet3_01v8.sym} 2440 -280 0 0 {name=M28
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
C {sky130_fd_pr/pfet3_01v8.sym} 2220 -190 0 0 {name=M29
W=1
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 2440 -190 0 0 {name=M30
W=1
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -180 0 0 {name=M31
W=1
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 2620 -280 0 0 {name=M32
W=1
L=0.5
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
C {devices/lab_wire.sym} 700 -200 0 0 {name=l1 sig_type=std_logic lab=det_vdd}
C {devices/lab_wire.sym} 780 -20 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 520 110 0 0 {name=l3 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 520 210 0 0 {name=l4 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 520 310 0 0 {name=l5 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 40 0 1 {name=l6 sig_type=std_logic lab=en_b}
C {devices/lab_wire.sym} 1380 -30 0 0 {name=l7 sig_type=std_logic lab=ref0}
C {devices/lab_wire.sym} 1260 110 0 0 {name=l8 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 1260 210 0 0 {name=l9 sig_type=std_logic lab=r2}
C {devices/lab_wire.sym} 1260 310 0 0 {name=l10 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1190 60 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1440 -130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1560 -190 0 0 {name=l13 sig_type=std_logic lab=ref}
C {devices/lab_wire.sym} 1460 110 0 0 {name=l14 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1390 60 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l16 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1880 -140 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1830 0 0 0 {name=l18 sig_type=std_logic lab=ct}
C {devices/lab_wire.sym} 1780 130 0 0 {name=l19 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l20 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 1700 -140 0 0 {name=l21 sig_type=std_logic lab=boost}
C {devices/lab_wire.sym} 2180 130 0 0 {name=l22 sig_type=std_logic lab=c2}
C {devices/lab_wire.sym} 2180 230 0 0 {name=l23 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l25 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 2350 -280 0 0 {name=l26 sig_type=std_logic lab=boost}
C {devices/lab_wire.sym} 2240 -235 0 0 {name=l27 sig_type=std_logic lab=diode2}
C {devices/lab_wire.sym} 2460 -235 0 0 {name=l28 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 2240 -130 0 0 {name=l29 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2460 -130 0 1 {name=l30 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 2200 -190 0 0 {name=l31 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 2420 -190 0 0 {name=l32 sig_type=std_logic lab=drive_b}
C {devices/lab_wire.sym} 2640 -230 0 1 {name=l33 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 2640 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
