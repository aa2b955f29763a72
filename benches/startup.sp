tanphi_bias and tanphi_ref start-up from 0 V with 1 us and 1 ms supply ramps, loaded by the blocks they feed

.param tramp=1u

* Gear integration, because trapezoidal steps ring by a few percent in the load currents and defeat the 2 % band.
.option method=gear

* The dc values serve the conducting operating point, while each transient starts from the ramp at 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbias vdd 0 ibn_i ibn_q ibp_i ibp_q ibr tanphi_bias
xref vdd 0 rbr iref_i iref_q tanphi_ref

* PROBES
* Bias legs into the I transconductor and the reference, and the reference into the I DAC master
vmn ibn_i tn_i 0
vmp tp_i ibp_i 0
vmr ibr rbr 0
vmd iref_i di 0

* LOADS
* The blocks of the core: both transconductors carry their tail and folding gates (about 24 pF and 11 pF),
* the DACs carry the reference outputs, and the array loads the gate lines. The input common mode comes up
* with the supply, as the channel filter's would.
vcm cm 0 dc 0.9 pwl(0 0 {tramp} 0.9)
rip cm inip 2k
rin cm inin 2k
riq cm inqp 2k
rqn cm inqn 2k
cip inip 0 1p
cin inin 0 1p
ciq inqp 0 1p
cqn inqn 0 1p
xgm_i vdd 0 inip inin gip gin tn_i tp_i tanphi_gm
xgm_q vdd 0 inqp inqn gqp gqn ibn_q ibp_q tanphi_gm
xdac_i vdd 0 0 0 0 0 0 gip gin di tanphi_dac
xdac_q vdd 0 0 0 0 0 0 gqp gqn iref_q tanphi_dac
xarray vdd 0 gip gin gqp gqn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n tanphi_array

* Both self-biased blocks also rest at zero current, so the operating point is steered to the conducting state.
.nodeset v(xbias.ng)=0.55 v(xbias.pg)={vdd-0.7} v(xref.a)=0.68 v(xref.b)=0.68 v(xref.vgp)={vdd-0.9}

.control
set num_threads=1

* CONDUCTING OPERATING POINT
op
let iref_ua = 1e6*i(vmp)
let ref_out_ua = 1e6*i(vmd)
print iref_ua ref_out_ua
set iop_n = "$&i(vmn)"
set iop_p = "$&i(vmp)"
set iop_d = "$&i(vmd)"

* RAMPS
* settle_us is the bias (both of its legs), ref_settle_us the reference output, each from the end of the ramp.
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  save i(vmn) i(vmp) i(vmd)
  let stop = $ramp + 40e-6
  set stop = "$&stop"
  * The slow ramp takes a longer first step: from 10 ns, at ff_hot, ngspice spent 5000 steps and 8 minutes in the
  * first 0.4 us, where the supply is under a millivolt and the transconductors' body nodes sit at microvolts.
  set step = 10n
  if $ramp > 1e-5
    set step = 100n
  end
  tran $step $stop 0 0.2u

  let fin_n = i(vmn)[length(time) - 1]
  let fin_p = i(vmp)[length(time) - 1]
  let fin_d = i(vmd)[length(time) - 1]
  let err_n = abs(i(vmn)/fin_n - 1)
  let err_p = abs(i(vmp)/fin_p - 1)
  let err_d = abs(i(vmd)/fin_d - 1)
  let late = vecmax(time*(err_n gt 0.02))
  if vecmax(time*(err_p gt 0.02)) > late
    let late = vecmax(time*(err_p gt 0.02))
  end
  let settle_us = 1e6*(late - $ramp)
  if settle_us < 0
    let settle_us = 0
  end
  let ref_settle_us = 1e6*(vecmax(time*(err_d gt 0.02)) - $ramp)
  if ref_settle_us < 0
    let ref_settle_us = 0
  end

  let final_err_pct = 100*abs(fin_p/$iop_p - 1)
  if 100*abs(fin_n/$iop_n - 1) > final_err_pct
    let final_err_pct = 100*abs(fin_n/$iop_n - 1)
  end
  let ref_final_err_pct = 100*abs(fin_d/$iop_d - 1)
  echo "ramp $ramp s"
  print settle_us final_err_pct ref_settle_us ref_final_err_pct
end
.endc

.end
