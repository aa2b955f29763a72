v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=b4}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -500 -440 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -500 -400 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -500 -360 0 0 {name=p7 lab=b0}
C {devices/opin.sym} -500 -320 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -500 -280 0 0 {name=p9 lab=outn}
C {devices/iopin.sym} -500 -240 0 0 {name=p10 lab=iref}
T {REFERENCE DIODE} 0 -1000 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MREF
W=1
L=8
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -830 20 -850 {lab=VDD}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l11 lab=VDD}
N -20 -800 -40 -800 {lab=iref}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l12 lab=iref}
N 20 -770 20 -750 {lab=iref}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l13 lab=iref}
N 20 -800 60 -800 {lab=VDD}
C {devices/lab_pin.sym} 60 -800 0 1 {name=l14 lab=VDD}
T {MREF: 17 units. The unit current is ibd / 17,
about 59 nA at tt. This count is the only place
that sets the unit ratio.} -40 -700 0 0 0.25 0.25 {}
T {BINARY SOURCES AND SWITCHES} 400 -1000 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MU4
W=1
L=8
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -830 420 -850 {lab=VDD}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l15 lab=VDD}
N 380 -800 360 -800 {lab=iref}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l16 lab=iref}
N 420 -770 420 -750 {lab=s4}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l17 lab=s4}
N 420 -800 460 -800 {lab=VDD}
C {devices/lab_pin.sym} 460 -800 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -560 0 0 {name=MSP4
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 360 -590 360 -610 {lab=s4}
C {devices/lab_pin.sym} 360 -610 0 1 {name=l19 lab=s4}
N 320 -560 300 -560 {lab=b4_n}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l20 lab=b4_n}
N 360 -530 360 -510 {lab=outp}
C {devices/lab_pin.sym} 360 -510 0 1 {name=l21 lab=outp}
N 360 -560 400 -560 {lab=VDD}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -560 0 0 {name=MSN4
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -590 520 -610 {lab=s4}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l23 lab=s4}
N 480 -560 460 -560 {lab=b4}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l24 lab=b4}
N 520 -530 520 -510 {lab=outn}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l25 lab=outn}
N 520 -560 560 -560 {lab=VDD}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MIP4
W=0.84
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
N 420 -330 420 -350 {lab=VDD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l27 lab=VDD}
N 380 -300 360 -300 {lab=b4}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l28 lab=b4}
N 420 -270 420 -250 {lab=b4_n}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l29 lab=b4_n}
N 420 -300 460 -300 {lab=VDD}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MIN4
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
N 420 -190 420 -210 {lab=b4_n}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l31 lab=b4_n}
N 380 -160 360 -160 {lab=b4}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l32 lab=b4}
N 420 -130 420 -110 {lab=VSS}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l33 lab=VSS}
N 420 -160 460 -160 {lab=VSS}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -800 0 0 {name=MU3
W=1
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 780 -830 780 -850 {lab=VDD}
C {devices/lab_pin.sym} 780 -850 0 1 {name=l35 lab=VDD}
N 740 -800 720 -800 {lab=iref}
C {devices/lab_pin.sym} 720 -800 0 0 {name=l36 lab=iref}
N 780 -770 780 -750 {lab=s3}
C {devices/lab_pin.sym} 780 -750 0 1 {name=l37 lab=s3}
N 780 -800 820 -800 {lab=VDD}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -560 0 0 {name=MSP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 720 -590 720 -610 {lab=s3}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l39 lab=s3}
N 680 -560 660 -560 {lab=b3_n}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l40 lab=b3_n}
N 720 -530 720 -510 {lab=outp}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l41 lab=outp}
N 720 -560 760 -560 {lab=VDD}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -560 0 0 {name=MSN3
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 880 -590 880 -610 {lab=s3}
C {devices/lab_pin.sym} 880 -610 0 1 {name=l43 lab=s3}
N 840 -560 820 -560 {lab=b3}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l44 lab=b3}
N 880 -530 880 -510 {lab=outn}
C {devices/lab_pin.sym} 880 -510 0 1 {name=l45 lab=outn}
N 880 -560 920 -560 {lab=VDD}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=MIP3
W=0.84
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
N 780 -330 780 -350 {lab=VDD}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l47 lab=VDD}
N 740 -300 720 -300 {lab=b3}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l48 lab=b3}
N 780 -270 780 -250 {lab=b3_n}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l49 lab=b3_n}
N 780 -300 820 -300 {lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=MIN3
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
N 780 -190 780 -210 {lab=b3_n}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l51 lab=b3_n}
N 740 -160 720 -160 {lab=b3}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l52 lab=b3}
N 780 -130 780 -110 {lab=VSS}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l53 lab=VSS}
N 780 -160 820 -160 {lab=VSS}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -800 0 0 {name=MU2
W=1
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1140 -830 1140 -850 {lab=VDD}
C {devices/lab_pin.sym} 1140 -850 0 1 {name=l55 lab=VDD}
N 1100 -800 1080 -800 {lab=iref}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l56 lab=iref}
N 1140 -770 1140 -750 {lab=s2}
C {devices/lab_pin.sym} 1140 -750 0 1 {name=l57 lab=s2}
N 1140 -800 1180 -800 {lab=VDD}
C {devices/lab_pin.sym} 1180 -800 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -560 0 0 {name=MSP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 -590 1080 -610 {lab=s2}
C {devices/lab_pin.sym} 1080 -610 0 1 {name=l59 lab=s2}
N 1040 -560 1020 -560 {lab=b2_n}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l60 lab=b2_n}
N 1080 -530 1080 -510 {lab=outp}
C {devices/lab_pin.sym} 1080 -510 0 1 {name=l61 lab=outp}
N 1080 -560 1120 -560 {lab=VDD}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -560 0 0 {name=MSN2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1240 -590 1240 -610 {lab=s2}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l63 lab=s2}
N 1200 -560 1180 -560 {lab=b2}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l64 lab=b2}
N 1240 -530 1240 -510 {lab=outn}
C {devices/lab_pin.sym} 1240 -510 0 1 {name=l65 lab=outn}
N 1240 -560 1280 -560 {lab=VDD}
C {devices/lab_pin.sym} 1280 -560 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -300 0 0 {name=MIP2
W=0.84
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
N 1140 -330 1140 -350 {lab=VDD}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l67 lab=VDD}
N 1100 -300 1080 -300 {lab=b2}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l68 lab=b2}
N 1140 -270 1140 -250 {lab=b2_n}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l69 lab=b2_n}
N 1140 -300 1180 -300 {lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=MIN2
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
N 1140 -190 1140 -210 {lab=b2_n}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l71 lab=b2_n}
N 1100 -160 1080 -160 {lab=b2}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l72 lab=b2}
N 1140 -130 1140 -110 {lab=VSS}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l73 lab=VSS}
N 1140 -160 1180 -160 {lab=VSS}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -800 0 0 {name=MU1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1500 -830 1500 -850 {lab=VDD}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l75 lab=VDD}
N 1460 -800 1440 -800 {lab=iref}
C {devices/lab_pin.sym} 1440 -800 0 0 {name=l76 lab=iref}
N 1500 -770 1500 -750 {lab=s1}
C {devices/lab_pin.sym} 1500 -750 0 1 {name=l77 lab=s1}
N 1500 -800 1540 -800 {lab=VDD}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -560 0 0 {name=MSP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1440 -590 1440 -610 {lab=s1}
C {devices/lab_pin.sym} 1440 -610 0 1 {name=l79 lab=s1}
N 1400 -560 1380 -560 {lab=b1_n}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l80 lab=b1_n}
N 1440 -530 1440 -510 {lab=outp}
C {devices/lab_pin.sym} 1440 -510 0 1 {name=l81 lab=outp}
N 1440 -560 1480 -560 {lab=VDD}
C {devices/lab_pin.sym} 1480 -560 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -560 0 0 {name=MSN1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1600 -590 1600 -610 {lab=s1}
C {devices/lab_pin.sym} 1600 -610 0 1 {name=l83 lab=s1}
N 1560 -560 1540 -560 {lab=b1}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l84 lab=b1}
N 1600 -530 1600 -510 {lab=outn}
C {devices/lab_pin.sym} 1600 -510 0 1 {name=l85 lab=outn}
N 1600 -560 1640 -560 {lab=VDD}
C {devices/lab_pin.sym} 1640 -560 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=MIP1
W=0.84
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
N 1500 -330 1500 -350 {lab=VDD}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l87 lab=VDD}
N 1460 -300 1440 -300 {lab=b1}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l88 lab=b1}
N 1500 -270 1500 -250 {lab=b1_n}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l89 lab=b1_n}
N 1500 -300 1540 -300 {lab=VDD}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=MIN1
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
N 1500 -190 1500 -210 {lab=b1_n}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l91 lab=b1_n}
N 1460 -160 1440 -160 {lab=b1}
C {devices/lab_pin.sym} 1440 -160 0 0 {name=l92 lab=b1}
N 1500 -130 1500 -110 {lab=VSS}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l93 lab=VSS}
N 1500 -160 1540 -160 {lab=VSS}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -800 0 0 {name=MU0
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1860 -830 1860 -850 {lab=VDD}
C {devices/lab_pin.sym} 1860 -850 0 1 {name=l95 lab=VDD}
N 1820 -800 1800 -800 {lab=iref}
C {devices/lab_pin.sym} 1800 -800 0 0 {name=l96 lab=iref}
N 1860 -770 1860 -750 {lab=s0}
C {devices/lab_pin.sym} 1860 -750 0 1 {name=l97 lab=s0}
N 1860 -800 1900 -800 {lab=VDD}
C {devices/lab_pin.sym} 1900 -800 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -560 0 0 {name=MSP0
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1800 -590 1800 -610 {lab=s0}
C {devices/lab_pin.sym} 1800 -610 0 1 {name=l99 lab=s0}
N 1760 -560 1740 -560 {lab=b0_n}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l100 lab=b0_n}
N 1800 -530 1800 -510 {lab=outp}
C {devices/lab_pin.sym} 1800 -510 0 1 {name=l101 lab=outp}
N 1800 -560 1840 -560 {lab=VDD}
C {devices/lab_pin.sym} 1840 -560 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -560 0 0 {name=MSN0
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1960 -590 1960 -610 {lab=s0}
C {devices/lab_pin.sym} 1960 -610 0 1 {name=l103 lab=s0}
N 1920 -560 1900 -560 {lab=b0}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l104 lab=b0}
N 1960 -530 1960 -510 {lab=outn}
C {devices/lab_pin.sym} 1960 -510 0 1 {name=l105 lab=outn}
N 1960 -560 2000 -560 {lab=VDD}
C {devices/lab_pin.sym} 2000 -560 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -300 0 0 {name=MIP0
W=0.84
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
N 1860 -330 1860 -350 {lab=VDD}
C {devices/lab_pin.sym} 1860 -350 0 1 {name=l107 lab=VDD}
N 1820 -300 1800 -300 {lab=b0}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l108 lab=b0}
N 1860 -270 1860 -250 {lab=b0_n}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l109 lab=b0_n}
N 1860 -300 1900 -300 {lab=VDD}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -160 0 0 {name=MIN0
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
N 1860 -190 1860 -210 {lab=b0_n}
C {devices/lab_pin.sym} 1860 -210 0 1 {name=l111 lab=b0_n}
N 1820 -160 1800 -160 {lab=b0}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=l112 lab=b0}
N 1860 -130 1860 -110 {lab=VSS}
C {devices/lab_pin.sym} 1860 -110 0 1 {name=l113 lab=VSS}
N 1860 -160 1900 -160 {lab=VSS}
C {devices/lab_pin.sym} 1900 -160 0 1 {name=l114 lab=VSS}
T {MU: unit sources, 1/8 lvt, one instance per bit with
mult, so a bit's mismatch scales with its unit count. L = 8 gives about 1 GOhm
a unit, so a 50 mV move at the gm diode changes the step
by well under 1 %. lvt keeps iref within VDD - 0.4 to
VDD - 0.75 V.} 2200 -860 0 0 0.25 0.25 {}
T {MSP MSN: lvt 1/0.5 switch pair. The on switch has its
gate at VSS and the off one at VDD, above its source,
so it does not leak.} 2200 -600 0 0 0.25 0.25 {}
T {MIP MIN: local inverters for the complements,
minimum size, static bits.} 2200 -260 0 0 0.25 0.25 {}
