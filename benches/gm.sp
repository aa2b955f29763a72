Tanphi transconductor bench

* SUPPLY AND BIAS
* The other bias legs feed diodes as the second transconductor and the trim reference would.
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ibn ibn_q ibp ibp_q ibr tanphi_bias
xln_q ibn_q ibn_q VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=8 m=1
xlp_q ibp_q ibp_q VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=8 m=1
xlr ibr ibr VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=1
.nodeset v(xbias.ng)=0.55 v(xbias.pg)={vdd-0.7}

* INPUTS
vcm cm 0 0.9
vdiff d 0 0
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rip sp inp 2k
cip inp 0 1p
rin sn inn 2k
cin inn 0 1p

xdut VDD VSS inp inn gp gn ibn ibp tanphi_gm

* GATE-LINE MIRRORS
* Each line drives 65 array units here as in the converter. A unit carries 1/40 of its diode current.
xup dp gp VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 mult=65 m=65
xun dn gn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 mult=65 m=65
vnode node 0 {vdd-0.62}
vup node dp 0
vun node dn 0

.control
set num_threads=1

* QUIESCENT POINT
op
let idd_ua = -i(vdd)*1e6
let ig_ua = i(vup)*40/65*1e6
let vg_v = v(gp)
echo idd_ua = $&idd_ua
echo i_diode_ua = $&ig_ua
echo vg_v = $&vg_v

* TRANSFER
dc vdiff -0.4 0.4 0.01
let ip = i(vup)*40/65
let ihalf = (i(vup)-i(vun))/2*40/65
let r_eff_kohm = 0.02/(ip[41]-ip[39])/1000
let di_150_ua = (ip[55]-ip[40])*1e6
let di_400_ua = (ip[80]-ip[40])*1e6
let slope = (ihalf[41]-ihalf[39])/0.02
let err_pos = (ihalf[80]-ihalf[40])/(0.4*slope) - 1
let err_neg = (ihalf[0]-ihalf[40])/(-0.4*slope) - 1
let lin_err_pct = 100*max(abs(err_pos), abs(err_neg))
let line = v(gp) - v(gn)
let offset_mv = -1000*line[40]*0.02/(line[41]-line[39])
let offset_abs_mv = abs(offset_mv)
echo r_eff_kohm = $&r_eff_kohm
echo offset_mv = $&offset_mv
echo offset_abs_mv = $&offset_abs_mv
echo di_150_ua = $&di_150_ua
echo di_400_ua = $&di_400_ua
echo lin_err_pct = $&lin_err_pct

* HEADROOM AT 400 MV
alter vdiff dc=0.4
op
let tail1 = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2 = @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let in1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let in2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let fold1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let fold2 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc1 = abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc2 = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_tail_v = min(tail1, tail2)
let margin_in_v = min(in1, in2)
let margin_fold_v = min(fold1, fold2)
let margin_casc_v = min(casc1, casc2)
let vibp_v = v(ibp)
let vibn_v = v(ibn)
echo margin_tail_v = $&margin_tail_v
echo margin_in_v = $&margin_in_v
echo margin_fold_v = $&margin_fold_v
echo margin_casc_v = $&margin_casc_v
echo vibp_v = $&vibp_v
echo vibn_v = $&vibn_v
.endc
.end
