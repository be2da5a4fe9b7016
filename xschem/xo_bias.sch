v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_bias: reference mirror and enable} 0 -420 0 0 0.5 0.5 {}
T {static enable
inverter} 60 -140 0 0 0.2 0.2 {}
T {holds nb at VSS
when disabled} 330 150 0 0 0.2 0.2 {}
T {reference diode, unit of
every nb sink (20 nA)} 470 150 0 0 0.2 0.2 {}
T {1:1 copy of M3, feeds
20 nA into the pb diode} 730 150 0 0 0.2 0.2 {}
T {pb diode, two parallel units
so each carries the 10 nA
of every pb mirror} 640 -290 0 0 0.2 0.2 {}
T {holds pb at VDD
when disabled} 960 -270 0 0 0.2 0.2 {}
T {one unit against two:
10 nA base of the
tail reference} 1290 -290 0 0 0.2 0.2 {}
T {pulls the tail gate
to VSS when disabled} 1290 150 0 0 0.2 0.2 {}
N 180 -100 180 0 {}
N 180 0 180 100 {}
N 0 0 180 0 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 220 0 300 0 {}
N 220 -130 220 -300 {}
N 220 130 220 300 {}
N 320 -200 420 -200 {}
N 420 -200 520 -200 {}
N 520 -200 600 -200 {}
N 420 70 420 -200 {}
N 520 70 520 40 {}
N 520 40 520 -200 {}
N 480 100 480 40 {}
N 480 40 520 40 {}
N 420 130 420 300 {}
N 520 130 520 300 {}
N 600 -200 600 100 {}
N 600 100 680 100 {}
N 720 70 720 -100 {}
N 720 130 720 300 {}
N 680 -200 680 -140 {}
N 680 -140 720 -140 {}
N 720 -170 720 -140 {}
N 720 -140 720 -100 {}
N 840 -200 840 -140 {}
N 840 -140 880 -140 {}
N 880 -170 880 -140 {}
N 880 -140 880 -100 {}
N 720 -100 880 -100 {}
N 880 -100 1040 -100 {}
N 1040 -100 1140 -100 {}
N 1140 -100 1240 -100 {}
N 1240 -100 1420 -100 {}
N 1040 -170 1040 -100 {}
N 720 -230 720 -300 {}
N 880 -230 880 -300 {}
N 1040 -230 1040 -300 {}
N 1240 -200 1240 -100 {}
N 1280 -170 1280 0 {}
N 1280 0 1280 70 {}
N 1280 0 1420 0 {}
N 1280 -230 1280 -300 {}
N 1280 130 1280 300 {}
N 0 -300 220 -300 {}
N 220 -300 720 -300 {}
N 720 -300 880 -300 {}
N 880 -300 1040 -300 {}
N 1040 -300 1280 -300 {}
N 0 300 220 300 {}
N 220 300 420 300 {}
N 420 300 520 300 {}
N 520 300 720 300 {}
N 720 300 1280 300 {}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 320 -200 0 1 {name=p3 lab=IREF}
C {devices/iopin.sym} 0 0 0 1 {name=p4 lab=EN}
C {devices/iopin.sym} 300 0 0 0 {name=p5 lab=en_b}
C {devices/iopin.sym} 1420 -100 0 0 {name=p6 lab=pb}
C {devices/iopin.sym} 1420 0 0 0 {name=p7 lab=tail_ref}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -100 0 0 {name=M1
W=0.42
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 0 {name=M2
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 100 0 0 {name=M3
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 100 0 0 {name=M4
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 100 0 0 {name=M5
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -200 0 0 {name=M7a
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
C {sky130_fd_pr/pfet3_01v8.sym} 860 -200 0 0 {name=M7b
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
C {sky130_fd_pr/pfet3_01v8.sym} 1060 -200 0 1 {name=M8
W=0.42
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
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -200 0 0 {name=M9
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
C {sky130_fd_pr/nfet3_01v8.sym} 1260 100 0 0 {name=M10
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
C {devices/lab_pin.sym} 380 100 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l4 sig_type=std_logic lab=en_b}
