Tanphi mirror array: projection angles and gate-line pole
* The whole core, so every block sees its real bias and its next stage. The comparators sit in reset with
* the clock low, and the trim codes are at mid-scale (16).

.include ../spice/tanphi_core.spice

* SUPPLY, CLOCK AND TRIM
vdd vdd 0 {vdd}
vclk clk 0 0
vti4 trim_i4 0 {vdd}
vtq4 trim_q4 0 {vdd}
vti3 trim_i3 0 0
vti2 trim_i2 0 0
vti1 trim_i1 0 0
vti0 trim_i0 0 0
vtq3 trim_q3 0 0
vtq2 trim_q2 0 0
vtq1 trim_q1 0 0
vtq0 trim_q0 0 0

* INPUTS
* Each side carries half of the differential step, around 0.9 V, through 2 kOhm and 1 pF.
vcm cm 0 0.9
vstepi di 0 0 ac 1
vstepq dq 0 0
eip sip cm di 0 0.5
ein sin cm di 0 -0.5
eqp sqp cm dq 0 0.5
eqn sqn cm dq 0 -0.5
rip sip inip 2k
rin sin inin 2k
rqp sqp inqp 2k
rqn sqn inqn 2k
cip inip 0 1p
cin inin 0 1p
cqp inqp 0 1p
cqn inqn 0 1p

xcore vdd 0 inip inin inqp inqn clk trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ d0 d1 d2 d3 d4 d5 d6 d7 tanphi_core
xload0 d0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* STEPS OF 4 MV IN I AND Q
dc vstepq -4m 4m 4m vstepi -4m 4m 4m
let cm_min_v = 10
let err_max = 0
let k = 0
foreach node p0 p1 p2 p3 p4 p5 p6 p7
  let p = v(xcore.{$node}p) - v(xcore.{$node}n)
  let cm = (v(xcore.{$node}p)[4] + v(xcore.{$node}n)[4]) / 2
  let aq = (p[5] - p[3]) / 8m
  let ai = (p[7] - p[1]) / 8m
  let angle = ph(aq - j(ai)) * 180 / pi
  let err = abs(angle - 22.5 * k)
  echo {$node}: angle $&angle deg, gains $&aq $&ai, common mode $&cm V
  if cm lt cm_min_v
    let cm_min_v = cm
  end
  if err gt err_max
    let err_max = err
  end
  let k = k + 1
end
echo "angle_err_deg = $&err_max"
echo "cm_min_v = $&cm_min_v"

* GATE-LINE POLE
* A unit differential I input, and the differential gate-line voltage against frequency.
ac dec 40 10k 200meg
let line = db(v(xcore.gip) - v(xcore.gin))
let level = line[0] - 3
meas ac pole_hz when line=$&level fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"
.endc
.end
