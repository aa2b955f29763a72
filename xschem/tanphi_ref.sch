v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -1360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -1320 0 0 {name=p3 lab=ibr}
C {devices/opin.sym} -700 -1280 0 0 {name=p4 lab=iout_i}
C {devices/opin.sym} -700 -1240 0 0 {name=p5 lab=iout_q}
T {PMOS MIRROR} -40 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MP1A
W=2
L=16
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -840 0 0 {name=MP1B
W=2
L=16
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l6 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=MP2A
W=2
L=16
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l9 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=MP2B
W=2
L=16
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l14 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l15 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MPIA
W=2
L=16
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
C {devices/lab_pin.sym} 20 -390 0 1 {name=l17 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l19 sig_type=std_logic lab=iout_i}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPIB
W=2
L=16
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=MPQA
W=2
L=16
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l25 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l26 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l27 sig_type=std_logic lab=iout_q}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MPQB
W=2
L=16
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l30 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l31 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 20 120 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Unit: two 2/16 lvt in series, 0.2 uA. Strong
inversion (Vov near 0.45 V) keeps gm/I near 5, so a
20-unit device matches to about 0.17 %. A P2 error
reaches the output 1.5 times over, through the
PNP pair, and a PI error once. lvt keeps vgp above
0.65 V at ss, 1.62 V, -20 C, where the OTA output
must still work.
MP1, MP2: 20 units, 4 uA each.
MPI, MPQ: 8 units, 1.6 uA into each DAC master.} 120 -1060 0 0 0.25 0.25 {}
T {BANBA CORE} 860 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 900 -1000 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l33 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 -840 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l36 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 880 -840 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -810 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -680 0 0 {name=R0
L=131.61
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -710 0 1 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l40 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 880 -680 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -520 0 0 {name=R1A
L=1446.14
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 900 -490 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -360 0 0 {name=R1B
L=1417.87
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l45 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {Q1, Q2: the kit's vertical PNP, 1 and 8 units of
3.4/3.4 (is mismatch 0.13 of the small device's).
V_EB moves about 1 % over process and 1.9 mV/K.
R0 carries V_T ln 8 (PTAT), R1A and R1B carry V_EB
(CTAT). The sum over R1 is about 1.28 V, where the
two slopes cancel, and every resistor is res_high_po
1.41 um wide like R_s of the transconductor, so the
DAC step (unit current times R_s + 2/gm) follows
neither temperature nor the resistor corner.
R0 and R1 were set on the dac bench's step at -20,
27 and 85 C (flat to 0.1 %, 2.21 mV at every corner)
at W = 1, which the kit cannot draw. At 1.41 um each
keeps its resistance at tt and 27 C within 0.003 %:
R0 is one strip of 131.61 um, R1A eleven of 130.37
and R1B eleven of 127.8 in series, and each length
here adds the ten inner contact pairs (12.07 um).
R1A is 2 % longer than R1B. With both PNPs off the
resistors alone then put A above B, so the OTA drives
the current up: with equal R1 a state with 0.59 V on
A and B and no PNP current held at -20 C, because
the OTA saw only mismatch there.} 1000 -1060 0 0 0.25 0.25 {}
T {OTA} 1760 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -1000 0 0 {name=MA
W=40
L=16
nf=4
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l48 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l50 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -840 0 0 {name=MB
W=40
L=16
nf=4
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l52 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1780 -840 0 0 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l54 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1820 -840 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -680 0 0 {name=MLA
W=1
L=16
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
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -680 0 0 {name=l57 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l58 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -520 0 0 {name=MLB
W=1
L=16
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
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l61 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l62 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -360 0 0 {name=MTD
W=4
L=4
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
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l64 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l65 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MT
W=4
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l68 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l69 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {MA, MB: lvt 40/16, two each, in weak inversion.
Offset 0.22 mV sigma, against 54 mV of V_T ln 8.
lvt, because an nfet_01v8 pair leaves the tail
near 0.1 V when V_EB is 0.78 V (ss, -20 C).
B drives the diode side, so a rise of B (too much
current) lifts vgp: the net loop is negative.
MLA, MLB: eight 1/16 lvt each at 0.19 uA, the W/L and
density of the mirror unit, so da sits at vgp and the
OTA has no systematic offset at any corner or supply.
Half the mirror's L keeps the pole at da near 1 MHz:
with the mirror's own 2/16 pairs the reference took
7 us to settle instead of 4.
MT: 3 uA tail from the 1 uA bias leg (MTD).} 1900 -1060 0 0 0.25 0.25 {}
T {START-UP} 2660 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=MS1A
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
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l74 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -840 0 0 {name=MS1B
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
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l76 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2680 -840 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -810 0 1 {name=l78 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2720 -840 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -680 0 0 {name=MS1C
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
C {devices/lab_pin.sym} 2720 -710 0 1 {name=l80 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2680 -680 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l82 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -520 0 0 {name=MSEN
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
C {devices/lab_pin.sym} 2720 -550 0 1 {name=l84 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2680 -520 0 0 {name=l85 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -520 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -360 0 0 {name=MKICK
W=0.42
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
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l88 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2680 -360 0 0 {name=l89 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l90 sig_type=std_logic lab=kl}
C {devices/lab_pin.sym} 2720 -360 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=MKL
W=4
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l92 sig_type=std_logic lab=kl}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l93 sig_type=std_logic lab=ibr}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {With no current A sits at 0 V, MSEN is off and the
always-on pull-up (three 0.42/8) holds st high, so
MKICK pulls current out of vgp and the mirror
conducts. Once A reaches a threshold, MSEN (4/1) pulls
st to a few mV and MKICK is off. MKL (8 copies of the
tail's MTD) limits the kick to 8 uA: an unlimited kick
left vgp 0.35 V low and cost 5 us of slewing back,
and a 1 uA kick took 6 us to get going. In the dead
state the OTA inputs are below threshold, so nothing
else pulls vgp down.} 2800 -1060 0 0 0.25 0.25 {}
