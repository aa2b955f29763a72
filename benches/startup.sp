tanphi_bias start-up from 0 V with 1 us and 1 ms supply ramps

.param tramp=1u

* Gear integration, because trapezoidal steps ring by a few percent in the load currents and defeat the 2 % band.
.option method=gear

* The dc value serves the conducting operating point, while each transient starts from the ramp at 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd 0 ibn_i ibn_q ibp_i ibp_q ibd_i ibd_q tanphi_bias

* LOADS
* ibn feeds an NMOS diode in the transconductor, ibp and ibd are drawn from PMOS diodes
vmn ibn_i dn_i 0
xdn_i dn_i dn_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=2
xdn_q ibn_q ibn_q 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=2
vmp dp_i ibp_i 0
xdp_i dp_i dp_i vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 m=2
xdp_q ibp_q ibp_q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 m=2
xdd_i ibd_i ibd_i vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 m=17
xdd_q ibd_q ibd_q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 m=17
cln ibn_i 0 1p
clp ibp_i 0 1p

* The beta multiplier also rests at zero current, so the operating point is steered to the conducting state.
.nodeset v(xdut.ng)=0.55 v(xdut.pg)={vdd-0.7}

.control
set num_threads=1

* CONDUCTING OPERATING POINT
op
let iref_ua = 1e6*i(vmp)
print iref_ua
set iop_n = "$&i(vmn)"
set iop_p = "$&i(vmp)"

* RAMPS
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  save i(vmn) i(vmp)
  let stop = $ramp + 40e-6
  set stop = "$&stop"
  tran 10n $stop 0 0.2u

  let fin_n = i(vmn)[length(time) - 1]
  let fin_p = i(vmp)[length(time) - 1]
  let err_n = abs(i(vmn)/fin_n - 1)
  let err_p = abs(i(vmp)/fin_p - 1)
  let late = vecmax(time*(err_n gt 0.02))
  if vecmax(time*(err_p gt 0.02)) > late
    let late = vecmax(time*(err_p gt 0.02))
  end
  let settle_us = 1e6*(late - $ramp)
  if settle_us < 0
    let settle_us = 0
  end

  let final_err_pct = 100*abs(fin_p/$iop_p - 1)
  if 100*abs(fin_n/$iop_n - 1) > final_err_pct
    let final_err_pct = 100*abs(fin_n/$iop_n - 1)
  end
  echo "ramp $ramp s"
  print settle_us final_err_pct
end
.endc

.end
