v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -620 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -580 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -700 -540 0 0 {name=p5 lab=gp}
C {devices/opin.sym} -700 -500 0 0 {name=p6 lab=gn}
C {devices/ipin.sym} -700 -460 0 0 {name=p7 lab=ibn}
C {devices/ipin.sym} -700 -420 0 0 {name=p8 lab=ibp}
C {sky130_fd_pr/res_high_po.sym} -300 -700 0 0 {name=RPB
W=1
L=156
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -730 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -670 0 1 {name=l10 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -560 0 0 {name=MPB
W=40
L=4
nf=8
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
C {devices/lab_pin.sym} -280 -530 0 1 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l14 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} -280 -560 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -300 -420 0 0 {name=RCB
W=1
L=156
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -450 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -300 -390 0 1 {name=l17 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MTB
W=80
L=8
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
C {devices/lab_pin.sym} -280 370 0 1 {name=l19 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -320 400 0 0 {name=l20 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 430 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {one 50k unit per 5 uA:
0.25 V of degeneration} -240 -740 0 0 0.2 0.2 {}
T {ibp reference diode, PMOS unit 40/4 lvt at 5 uA
(moderate inversion, vdsat near 0.14 V)} -240 -590 0 0 0.2 0.2 {}
T {drops the cascode gate 0.25 V
below vbp, which sets the fold node} -240 -450 0 0 0.2 0.2 {}
T {tail unit 80/8 at 5 uA
(weak inversion, vdsat near 0.1 V)} -240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RP1
W=1
L=156
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 200 -730 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l24 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -560 0 0 {name=MP1
W=40
L=4
nf=8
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l26 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l28 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MC1
W=160
L=0.5
nf=16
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
C {devices/lab_pin.sym} 220 -270 0 1 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l32 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 -700 0 0 {name=RP2
W=1
L=156
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l35 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -560 0 0 {name=MP2
W=40
L=4
nf=8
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
C {devices/lab_pin.sym} 720 -530 0 1 {name=l37 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l39 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MC2
W=160
L=0.5
nf=16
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
C {devices/lab_pin.sym} 720 -270 0 1 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l42 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l43 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {8 units of 40/4: 40 uA, degenerated for
matching. L = 4 halves their offset share
(about 0.5 mV each, input-referred), the
largest of the transconductor's own offset} 260 -650 0 0 0.2 0.2 {}
T {cascodes 160/0.5: wide and short to keep
ibp above 0.3 V at ss_cold} 260 -330 0 0 0.2 0.2 {}
T {gp is fed from the inn side of the fold,
which makes its current rise with inp - inn} 760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=160
L=2
nf=32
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l45 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l47 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2
W=160
L=2
nf=32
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l49 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l51 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 180 0 0 {name=RS
L=109.04
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 150 0 1 {name=l53 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 450 210 0 1 {name=l54 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 430 180 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MT1
W=80
L=8
nf=8
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l56 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l57 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 220 430 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MT2
W=80
L=8
nf=8
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 1 {name=l60 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 680 400 0 0 {name=l61 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 720 430 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {lvt 160/2: low Vgs leaves the tail 0.15 V
at a 0.7 V gate (ss, -20 C), and 320 um2 a device
keeps the pair's offset near 0.3 mV each} 260 -30 0 0 0.2 0.2 {}
T {R_s about 25k: with the body effect of the pair
the input sees 33k (1.15 R_s + 2/gm). One strip
1.41 um wide, the trim reference's width, so the
trim step tracks the gain (25.39k as at W = 1)} 510 160 0 0 0.2 0.2 {}
T {20 uA tails, 4 units each. L = 8: a tail
error d reaches the input as d R_s / 2, so
the tails need the area (0.4 mV each)} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDN
W=1.5
L=8
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l64 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDP
W=1.5
L=8
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l68 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l69 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {40 array units (1.5/8) at 0.5 uA each} 1260 -60 0 0 0.2 0.2 {}
