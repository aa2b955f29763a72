v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -500 -520 0 0 {name=p3 lab=ibn_i}
C {devices/opin.sym} -500 -480 0 0 {name=p4 lab=ibn_q}
C {devices/opin.sym} -500 -440 0 0 {name=p5 lab=ibp_i}
C {devices/opin.sym} -500 -400 0 0 {name=p6 lab=ibp_q}
C {devices/opin.sym} -500 -360 0 0 {name=p7 lab=ibd_i}
C {devices/opin.sym} -500 -320 0 0 {name=p8 lab=ibd_q}
T {BETA MULTIPLIER CORE} 0 -1000 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M3
W=4
L=2
nf=1
mult=5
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
C {devices/lab_pin.sym} 20 -850 0 1 {name=l9 lab=VDD}
N -20 -800 -40 -800 {lab=pg}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l10 lab=pg}
N 20 -770 20 -750 {lab=p3}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l11 lab=p3}
N 20 -800 60 -800 {lab=VDD}
C {devices/lab_pin.sym} 60 -800 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=M4
W=4
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -830 220 -850 {lab=VDD}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l13 lab=VDD}
N 180 -800 160 -800 {lab=pg}
C {devices/lab_pin.sym} 160 -800 0 0 {name=l14 lab=pg}
N 220 -770 220 -750 {lab=p4}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l15 lab=p4}
N 220 -800 260 -800 {lab=VDD}
C {devices/lab_pin.sym} 260 -800 0 1 {name=l16 lab=VDD}
T {M3 M4: 5 units of 4/2 lvt (mult). L = 2 keeps the
mirror error small at 0.2 V across it, which
sets the line sensitivity. lvt for headroom
at ss, 1.62 V, -20 C.} 420 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -620 0 0 {name=M3C
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -650 20 -670 {lab=p3}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l17 lab=p3}
N -20 -620 -40 -620 {lab=vcp}
C {devices/lab_pin.sym} -40 -620 0 0 {name=l18 lab=vcp}
N 20 -590 20 -570 {lab=pg}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l19 lab=pg}
N 20 -620 60 -620 {lab=VDD}
C {devices/lab_pin.sym} 60 -620 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -620 0 0 {name=M4C
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -650 220 -670 {lab=p4}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l21 lab=p4}
N 180 -620 160 -620 {lab=vcp}
C {devices/lab_pin.sym} 160 -620 0 0 {name=l22 lab=vcp}
N 220 -590 220 -570 {lab=ng}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l23 lab=ng}
N 220 -620 260 -620 {lab=VDD}
C {devices/lab_pin.sym} 260 -620 0 1 {name=l24 lab=VDD}
T {M3C M4C: wide-swing cascodes, L = 1
for a cascode gain that holds the
mirror drains within a few mV over supply.} 420 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=M2C
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -470 20 -490 {lab=pg}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l25 lab=pg}
N -20 -440 -40 -440 {lab=vcn}
C {devices/lab_pin.sym} -40 -440 0 0 {name=l26 lab=vcn}
N 20 -410 20 -390 {lab=n2}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l27 lab=n2}
N 20 -440 60 -440 {lab=VSS}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l28 lab=VSS}
T {M1C M2C: NMOS cascodes, so the
core drains sit still while the
supply moves.} 420 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=M1C
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -470 220 -490 {lab=ng}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l29 lab=ng}
N 180 -440 160 -440 {lab=vcn}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l30 lab=vcn}
N 220 -410 220 -390 {lab=n1}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l31 lab=n1}
N 220 -440 260 -440 {lab=VSS}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2
W=8
L=2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -290 20 -310 {lab=n2}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l33 lab=n2}
N -20 -260 -40 -260 {lab=ng}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l34 lab=ng}
N 20 -230 20 -210 {lab=ns}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l35 lab=ns}
N 20 -260 60 -260 {lab=VSS}
C {devices/lab_pin.sym} 60 -260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M1
W=8
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -290 220 -310 {lab=n1}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l37 lab=n1}
N 180 -260 160 -260 {lab=ng}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l38 lab=ng}
N 220 -230 220 -210 {lab=VSS}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l39 lab=VSS}
N 220 -260 260 -260 {lab=VSS}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l40 lab=VSS}
T {M1: 5 units, M2: 20 units of 8/2, K = 4, as mult,
which scales the mismatch draw by the unit count.
Weak to moderate inversion at 5 uA (W/L 20),
loop gain 1/(1 + ln K), about -7 dB.} 420 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 0 -150 0 -170 {lab=ns}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l41 lab=ns}
N 0 -90 0 -70 {lab=VSS}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l42 lab=VSS}
N -20 -120 -40 -120 {lab=VSS}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l43 lab=VSS}
T {R1: res_high_po 1/29, 9.8 kOhm.
Sets 5 uA at tt from I R = n V_T ln K.
Same kind as the gm degeneration.} 60 -140 0 0 0.25 0.25 {}
T {CASCODE BIAS} 900 -1000 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=MBP
W=4
L=2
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
N 920 -830 920 -850 {lab=VDD}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l44 lab=VDD}
N 880 -800 860 -800 {lab=pg}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l45 lab=pg}
N 920 -770 920 -750 {lab=vcn}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l46 lab=vcn}
N 920 -800 960 -800 {lab=VDD}
C {devices/lab_pin.sym} 960 -800 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -620 0 0 {name=MBN
W=0.5
L=5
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
N 920 -650 920 -670 {lab=vcn}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l48 lab=vcn}
N 880 -620 860 -620 {lab=vcn}
C {devices/lab_pin.sym} 860 -620 0 0 {name=l49 lab=vcn}
N 920 -590 920 -570 {lab=VSS}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l50 lab=VSS}
N 920 -620 960 -620 {lab=VSS}
C {devices/lab_pin.sym} 960 -620 0 1 {name=l51 lab=VSS}
T {MBP 1 uA into MBN 0.5/5: vcn is one cascode
VGS plus about 0.2 V for M1 and M2.
No cascode on this leg, so there is no
second zero-current state through vcp.} 1100 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -440 0 0 {name=MCP
W=1
L=2.5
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
N 920 -470 920 -490 {lab=VDD}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l52 lab=VDD}
N 880 -440 860 -440 {lab=vcp}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l53 lab=vcp}
N 920 -410 920 -390 {lab=vcp}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l54 lab=vcp}
N 920 -440 960 -440 {lab=VDD}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MCN
W=8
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
N 920 -290 920 -310 {lab=vcp}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l56 lab=vcp}
N 880 -260 860 -260 {lab=ng}
C {devices/lab_pin.sym} 860 -260 0 0 {name=l57 lab=ng}
N 920 -230 920 -210 {lab=VSS}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l58 lab=VSS}
N 920 -260 960 -260 {lab=VSS}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l59 lab=VSS}
T {MCN 1 uA from MCP 1/2.5: vcp leaves
0.17 to 0.28 V across M3 and M4 and
keeps M3C saturated at ff, 1.98 V, 85 C.} 1100 -340 0 0 0.25 0.25 {}
T {START-UP} 1600 -1240 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1160 0 0 {name=MS1A
W=0.42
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
N 1620 -1190 1620 -1210 {lab=VDD}
C {devices/lab_pin.sym} 1620 -1210 0 1 {name=l60 lab=VDD}
N 1580 -1160 1560 -1160 {lab=VSS}
C {devices/lab_pin.sym} 1560 -1160 0 0 {name=l61 lab=VSS}
N 1620 -1130 1620 -1110 {lab=sa}
C {devices/lab_pin.sym} 1620 -1110 0 1 {name=l62 lab=sa}
N 1620 -1160 1660 -1160 {lab=VDD}
C {devices/lab_pin.sym} 1660 -1160 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -980 0 0 {name=MS1B
W=0.42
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
N 1620 -1010 1620 -1030 {lab=sa}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l64 lab=sa}
N 1580 -980 1560 -980 {lab=VSS}
C {devices/lab_pin.sym} 1560 -980 0 0 {name=l65 lab=VSS}
N 1620 -950 1620 -930 {lab=sb}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l66 lab=sb}
N 1620 -980 1660 -980 {lab=VDD}
C {devices/lab_pin.sym} 1660 -980 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MS1C
W=0.42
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
N 1620 -830 1620 -850 {lab=sb}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l68 lab=sb}
N 1580 -800 1560 -800 {lab=VSS}
C {devices/lab_pin.sym} 1560 -800 0 0 {name=l69 lab=VSS}
N 1620 -770 1620 -750 {lab=st}
C {devices/lab_pin.sym} 1620 -750 0 1 {name=l70 lab=st}
N 1620 -800 1660 -800 {lab=VDD}
C {devices/lab_pin.sym} 1660 -800 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -620 0 0 {name=MS2
W=8
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 -650 1620 -670 {lab=st}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l72 lab=st}
N 1580 -620 1560 -620 {lab=ng}
C {devices/lab_pin.sym} 1560 -620 0 0 {name=l73 lab=ng}
N 1620 -590 1620 -570 {lab=sx}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l74 lab=sx}
N 1620 -620 1660 -620 {lab=VSS}
C {devices/lab_pin.sym} 1660 -620 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -620 0 0 {name=MS2B
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -650 1420 -670 {lab=sx}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l76 lab=sx}
N 1380 -620 1360 -620 {lab=vcn}
C {devices/lab_pin.sym} 1360 -620 0 0 {name=l77 lab=vcn}
N 1420 -590 1420 -570 {lab=VSS}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l78 lab=VSS}
N 1420 -620 1460 -620 {lab=VSS}
C {devices/lab_pin.sym} 1460 -620 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -440 0 0 {name=MS3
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
model=nfet_01v8
spiceprefix=X
}
N 1620 -470 1620 -490 {lab=pg}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l80 lab=pg}
N 1580 -440 1560 -440 {lab=st}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l81 lab=st}
N 1620 -410 1620 -390 {lab=VSS}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l82 lab=VSS}
N 1620 -440 1660 -440 {lab=VSS}
C {devices/lab_pin.sym} 1660 -440 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=MS4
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
model=nfet_01v8
spiceprefix=X
}
N 1620 -290 1620 -310 {lab=vcp}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l84 lab=vcp}
N 1580 -260 1560 -260 {lab=st}
C {devices/lab_pin.sym} 1560 -260 0 0 {name=l85 lab=st}
N 1620 -230 1620 -210 {lab=VSS}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l86 lab=VSS}
N 1620 -260 1660 -260 {lab=VSS}
C {devices/lab_pin.sym} 1660 -260 0 1 {name=l87 lab=VSS}
T {MS1A-C: three 0.42/8 in series, an always-on
pull-up of 0.25 to 0.7 uA. MS2 and MS2B pull st
low only when ng and vcn are both up, because ng
alone can float high while M1C is off and the loop
is dead. While st is high, MS3 pulls pg to VSS and
MS4 pulls vcp down, so mirrors and cascodes conduct.} 1800 -740 0 0 0.25 0.25 {}
T {OUTPUT LEGS} 2400 -1000 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=MON_I
W=4
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 -830 2420 -850 {lab=VDD}
C {devices/lab_pin.sym} 2420 -850 0 1 {name=l88 lab=VDD}
N 2380 -800 2360 -800 {lab=pg}
C {devices/lab_pin.sym} 2360 -800 0 0 {name=l89 lab=pg}
N 2420 -770 2420 -750 {lab=an_i}
C {devices/lab_pin.sym} 2420 -750 0 1 {name=l90 lab=an_i}
N 2420 -800 2460 -800 {lab=VDD}
C {devices/lab_pin.sym} 2460 -800 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -620 0 0 {name=MONC_I
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2420 -650 2420 -670 {lab=an_i}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l92 lab=an_i}
N 2380 -620 2360 -620 {lab=vcp}
C {devices/lab_pin.sym} 2360 -620 0 0 {name=l93 lab=vcp}
N 2420 -590 2420 -570 {lab=ibn_i}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l94 lab=ibn_i}
N 2420 -620 2460 -620 {lab=VDD}
C {devices/lab_pin.sym} 2460 -620 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -800 0 0 {name=MON_Q
W=4
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2620 -830 2620 -850 {lab=VDD}
C {devices/lab_pin.sym} 2620 -850 0 1 {name=l96 lab=VDD}
N 2580 -800 2560 -800 {lab=pg}
C {devices/lab_pin.sym} 2560 -800 0 0 {name=l97 lab=pg}
N 2620 -770 2620 -750 {lab=an_q}
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l98 lab=an_q}
N 2620 -800 2660 -800 {lab=VDD}
C {devices/lab_pin.sym} 2660 -800 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -620 0 0 {name=MONC_Q
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2620 -650 2620 -670 {lab=an_q}
C {devices/lab_pin.sym} 2620 -670 0 1 {name=l100 lab=an_q}
N 2580 -620 2560 -620 {lab=vcp}
C {devices/lab_pin.sym} 2560 -620 0 0 {name=l101 lab=vcp}
N 2620 -590 2620 -570 {lab=ibn_q}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l102 lab=ibn_q}
N 2620 -620 2660 -620 {lab=VDD}
C {devices/lab_pin.sym} 2660 -620 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -440 0 0 {name=MOPC_I
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2820 -470 2820 -490 {lab=ibp_i}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=l104 lab=ibp_i}
N 2780 -440 2760 -440 {lab=vcn}
C {devices/lab_pin.sym} 2760 -440 0 0 {name=l105 lab=vcn}
N 2820 -410 2820 -390 {lab=ap_i}
C {devices/lab_pin.sym} 2820 -390 0 1 {name=l106 lab=ap_i}
N 2820 -440 2860 -440 {lab=VSS}
C {devices/lab_pin.sym} 2860 -440 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -260 0 0 {name=MOP_I
W=8
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2820 -290 2820 -310 {lab=ap_i}
C {devices/lab_pin.sym} 2820 -310 0 1 {name=l108 lab=ap_i}
N 2780 -260 2760 -260 {lab=ng}
C {devices/lab_pin.sym} 2760 -260 0 0 {name=l109 lab=ng}
N 2820 -230 2820 -210 {lab=VSS}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l110 lab=VSS}
N 2820 -260 2860 -260 {lab=VSS}
C {devices/lab_pin.sym} 2860 -260 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -440 0 0 {name=MOPC_Q
W=4
L=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3020 -470 3020 -490 {lab=ibp_q}
C {devices/lab_pin.sym} 3020 -490 0 1 {name=l112 lab=ibp_q}
N 2980 -440 2960 -440 {lab=vcn}
C {devices/lab_pin.sym} 2960 -440 0 0 {name=l113 lab=vcn}
N 3020 -410 3020 -390 {lab=ap_q}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l114 lab=ap_q}
N 3020 -440 3060 -440 {lab=VSS}
C {devices/lab_pin.sym} 3060 -440 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -260 0 0 {name=MOP_Q
W=8
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3020 -290 3020 -310 {lab=ap_q}
C {devices/lab_pin.sym} 3020 -310 0 1 {name=l116 lab=ap_q}
N 2980 -260 2960 -260 {lab=ng}
C {devices/lab_pin.sym} 2960 -260 0 0 {name=l117 lab=ng}
N 3020 -230 3020 -210 {lab=VSS}
C {devices/lab_pin.sym} 3020 -210 0 1 {name=l118 lab=VSS}
N 3020 -260 3060 -260 {lab=VSS}
C {devices/lab_pin.sym} 3060 -260 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -440 0 0 {name=MODC_I
W=4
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
N 3220 -470 3220 -490 {lab=ibd_i}
C {devices/lab_pin.sym} 3220 -490 0 1 {name=l120 lab=ibd_i}
N 3180 -440 3160 -440 {lab=vcn}
C {devices/lab_pin.sym} 3160 -440 0 0 {name=l121 lab=vcn}
N 3220 -410 3220 -390 {lab=ad_i}
C {devices/lab_pin.sym} 3220 -390 0 1 {name=l122 lab=ad_i}
N 3220 -440 3260 -440 {lab=VSS}
C {devices/lab_pin.sym} 3260 -440 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -260 0 0 {name=MOD_I
W=8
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
N 3220 -290 3220 -310 {lab=ad_i}
C {devices/lab_pin.sym} 3220 -310 0 1 {name=l124 lab=ad_i}
N 3180 -260 3160 -260 {lab=ng}
C {devices/lab_pin.sym} 3160 -260 0 0 {name=l125 lab=ng}
N 3220 -230 3220 -210 {lab=VSS}
C {devices/lab_pin.sym} 3220 -210 0 1 {name=l126 lab=VSS}
N 3220 -260 3260 -260 {lab=VSS}
C {devices/lab_pin.sym} 3260 -260 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -440 0 0 {name=MODC_Q
W=4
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
N 3420 -470 3420 -490 {lab=ibd_q}
C {devices/lab_pin.sym} 3420 -490 0 1 {name=l128 lab=ibd_q}
N 3380 -440 3360 -440 {lab=vcn}
C {devices/lab_pin.sym} 3360 -440 0 0 {name=l129 lab=vcn}
N 3420 -410 3420 -390 {lab=ad_q}
C {devices/lab_pin.sym} 3420 -390 0 1 {name=l130 lab=ad_q}
N 3420 -440 3460 -440 {lab=VSS}
C {devices/lab_pin.sym} 3460 -440 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -260 0 0 {name=MOD_Q
W=8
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
N 3420 -290 3420 -310 {lab=ad_q}
C {devices/lab_pin.sym} 3420 -310 0 1 {name=l132 lab=ad_q}
N 3380 -260 3360 -260 {lab=ng}
C {devices/lab_pin.sym} 3360 -260 0 0 {name=l133 lab=ng}
N 3420 -230 3420 -210 {lab=VSS}
C {devices/lab_pin.sym} 3420 -210 0 1 {name=l134 lab=VSS}
N 3420 -260 3460 -260 {lab=VSS}
C {devices/lab_pin.sym} 3460 -260 0 1 {name=l135 lab=VSS}
T {ibn: copies of M3 with M3C, 5 uA sourced.
ibp: copies of M1 with M1C, 5 uA sunk.
ibd: one unit of M1 with its cascode, 1 uA sunk.} 2400 -140 0 0 0.25 0.25 {}
