tanphi_dac code sweep with tanphi_bias and transconductor diode loads

vdd vdd 0 {vdd}
vcode code 0 0

* BIAS
xbias vdd 0 ibn_i ibn_q ibp_i ibp_q iref ibd_q tanphi_bias
xln_i ibn_i ibn_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=2
xln_q ibn_q ibn_q 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=2
xlp_i ibp_i ibp_i vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 m=2
xlp_q ibp_q ibp_q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 m=2
xld_q ibd_q ibd_q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 m=17
.nodeset v(xbias.ng)=0.55 v(xbias.pg)={vdd-0.7}

* CODE TO BITS
* The bits come from kit buffers, as they will from the trim registers.
bc4 c4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc3 c3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc2 c2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc1 c1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc0 c0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_1
xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1

xdut vdd 0 b4 b3 b2 b1 b0 outp outn iref tanphi_dac

* GATE-LINE DIODE LOADS
vmp outp gp 0
vmn outn gn 0
ifp vdd gp 20u
ifn vdd gn 20u
xgp gp gp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 m=40
xgn gn gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 m=40

* RESISTOR PROBE
vprobe probe 0 1
xprobe probe 0 0 sky130_fd_pr__res_high_po W=1 L=29.5 m=1

.control
set num_threads=1

* Probe resistance at tt, 27 C, and the transconductor's R_s + 2/gm
let r_probe_tt = 9962.1
let r_eff = 33e3

* CODE SWEEP
* One LSB is the step of the difference per code, which is two units.
dc vcode 0 31 1
let diff = i(vmp) - i(vmn)
let step = (diff[31] - diff[0])/31
let step_na = 1e9*step
let dnl = abs((diff[1,31] - diff[0,30])/step - 1)
let dnl_lsb = vecmax(dnl)
let zero_low = abs(diff[15]/step + 0.5)
let zero_high = abs(diff[16]/step - 0.5)
let zero_error_lsb = zero_low
if zero_high > zero_low
  let zero_error_lsb = zero_high
end
let out_low = vecmin(v(gp))
let out_high = vecmax(v(gp))
print step_na dnl_lsb zero_error_lsb out_low out_high
set step_ref = "$&step"

* OUTPUT RESISTANCE
* The series sources move each DAC output 50 mV off its diode node.
set shift_max = 0
foreach offset 0.05 -0.05
  alter vmp dc = $offset
  alter vmn dc = $offset
  dc vcode 0 31 31
  let moved = (i(vmp)[1] - i(vmn)[1] - i(vmp)[0] + i(vmn)[0])/31
  let change = 100*abs(moved/$step_ref - 1)
  if change > $shift_max
    set shift_max = "$&change"
  end
end
alter vmp dc = 0
alter vmn dc = 0
let step_shift_pct = $shift_max
print step_shift_pct

* TEMPERATURE
* The unit is half the step. Input-referred, it is the unit times r_eff scaled by the res_high_po value.
foreach celsius -20 27 85
  option temp=$celsius
  dc vcode 0 31 31
  let unit_na = 1e9*(i(vmp)[1] - i(vmn)[1] - i(vmp)[0] + i(vmn)[0])/62
  let step_in_mv = 1e-6*unit_na*r_eff*(-1/i(vprobe)[0])/r_probe_tt
  echo "temperature $celsius C"
  print unit_na step_in_mv
end
.endc

.end
