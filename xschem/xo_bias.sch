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
T {two units in series
give 10 nA} 730 40 0 0 0.2 0.2 {}
T {series unit} 730 140 0 0 0.2 0.2 {}
T {pmos unit diode, 10 nA} 640 -270 0 0 0.2 0.2 {}
T {holds pb at VDD
when disabled} 800 -270 0 0 0.2 0.2 {}
T {10 nA base of the
tail reference} 1130 -270 0 0 0.2 0.2 {}
T {pulls the tail gate
to VSS when disabled} 1130 150 0 0 0.2 0.2 {}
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
N 600 -200 600 50 {}
N 600 50 680 50 {}
N 680 0 680 50 {}
N 680 50 680 100 {}
N 720 30 720 50 {}
N 720 50 720 70 {}
N 720 130 720 300 {}
N 680 -200 680 -140 {}
N 680 -140 720 -140 {}
N 720 -170 720 -140 {}
N 720 -140 720 -100 {}
N 720 -100 720 -30 {}
N 720 -100 880 -100 {}
N 880 -100 980 -100 {}
N 980 -100 1080 -100 {}
N 1080 -100 1260 -100 {}
N 880 -170 880 -100 {}
N 720 -230 720 -300 {}
N 880 -230 880 -300 {}
N 1080 -200 1080 -100 {}
N 1120 -170 1120 0 {}
N 1120 0 1120 70 {}
N 1120 0 1260 0 {}
N 1120 -230 1120 -300 {}
N 1120 130 1120 300 {}
N 0 -300 220 -300 {}
N 220 -300 720 -300 {}
N 720 -300 880 -300 {}
N 880 -300 1120 -300 {}
N 0 300 220 300 {}
N 220 300 420 300 {}
N 420 300 520 300 {}
N 520 300 720 300 {}
N 720 300 1120 300 {}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 320 -200 0 1 {name=p3 lab=IREF}
C {devices/iopin.sym} 0 0 0 1 {name=p4 lab=EN}
C {devices/iopin.sym} 300 0 0 0 {name=p5 lab=en_b}
C {devices/iopin.sym} 1260 -100 0 0 {name=p6 lab=pb}
C {devices/iopin.sym} 1260 0 0 0 {name=p7 lab=tail_ref}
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 0 0 0 {name=M5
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 100 0 0 {name=M6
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -200 0 0 {name=M7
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
C {sky130_fd_pr/pfet3_01v8.sym} 900 -200 0 1 {name=M8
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
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -200 0 0 {name=M9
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
C {sky130_fd_pr/nfet3_01v8.sym} 1100 100 0 0 {name=M10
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
C {devices/lab_wire.sym} 720 50 0 0 {name=l2 sig_type=std_logic lab=m5s}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l4 sig_type=std_logic lab=en_b}
