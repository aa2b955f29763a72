v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=q}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MRSTMN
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -600 0 0 {name=MRSTON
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
C {devices/lab_pin.sym} 180 -570 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=MLOADN
W=1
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
C {devices/lab_pin.sym} 340 -570 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 -630 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -600 0 0 {name=MLOADP
W=1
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
C {devices/lab_pin.sym} 500 -570 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MRSTOP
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
C {devices/lab_pin.sym} 660 -570 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MRSTMP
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
C {devices/lab_pin.sym} 820 -570 0 1 {name=l21 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -420 0 0 {name=MLATN
W=2
L=0.5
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
C {devices/lab_pin.sym} 340 -450 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l26 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=MLATP
W=2
L=0.5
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
C {devices/lab_pin.sym} 500 -450 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 -390 0 1 {name=l30 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 0 {name=MINP
W=10
L=1
nf=4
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
C {devices/lab_pin.sym} 340 -290 0 1 {name=l33 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l35 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=MINN
W=10
L=1
nf=4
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
C {devices/lab_pin.sym} 500 -290 0 1 {name=l37 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MTAIL
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {Reset switches 0.42/0.15, minimum size. They precharge every node within a few ns,} 0 -740 0 0 0.3 0.3 {}
T {and their mismatch is negligible at the input.} 0 -710 0 0 0.3 0.3 {}
T {PMOS latch 1/0.15 restores the winning output to VDD. Its mismatch reaches the input divided by about 100.} 320 -680 0 0 0.3 0.3 {}
T {NMOS latch 2/0.5. Its threshold mismatch (4.3 mV sigma) reaches the input divided by about 13.} 600 -440 0 0 0.3 0.3 {}
T {Input pair 10/1, nf=4: 10 um2 each, 1.6 mV offset sigma for the pair from the kit's threshold mismatch.} 600 -300 0 0 0.3 0.3 {}
T {L=1 rather than 2 at the same area cut the kick on small inputs by a third and the kick left at the next decision by half.} 600 -270 0 0 0.3 0.3 {}
T {Tail 0.5/0.5 is weak on purpose. The pair integrates at a lower overdrive for longer, which halves} 460 -110 0 0 0.3 0.3 {}
T {the latch offset seen at the input and costs about 1 ns of delay.} 460 -80 0 0 0.3 0.3 {}
T {NAND SR latch, minimum size. Each StrongARM output drives the bottom NMOS of its NAND,} 1100 -160 0 0 0.3 0.3 {}
T {whose channel sits at VSS in either held state, so most of the load on outn and outp does not depend on q.} 1100 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MQPS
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
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l47 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -600 0 0 {name=MQPF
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
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 -630 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l51 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MQNF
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
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l54 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l55 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -260 0 0 {name=MQNS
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
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l57 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MQBPS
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
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l61 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -600 0 0 {name=MQBPF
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
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=MQBNF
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
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l70 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l71 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MQBNS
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
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l73 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l76 sig_type=std_logic lab=VSS}
