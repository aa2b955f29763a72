Tanphi comparator trip bench: the comparator alone at ten node levels, slow rising and falling input ramps

* The comparator runs at one node common mode after another, VDD less 0.40 to 0.85 V in 0.05 V steps, which
* covers the levels that the core gives its projection nodes at every corner. A coarse run at each level
* ramps the differential input over +-ramp and back by coarse a clock cycle. A fine run then ramps by fine a
* cycle across +-window around each coarse trip point, and its flips give the trip points.

.param tclk=125n
.param ramp=5m coarse=200u window=200u fine=10u
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam ramp={ramp}
.csparam coarse={coarse}
.csparam window={window}
.csparam fine={fine}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* The core's tree and star wire. The other seven comparators of the core hang on it too: 77 fF, since the
* extracted cell's clock pin takes 11 fF on either edge.
vclk clksrc 0 PULSE(0 {vdd} 20n 200p 200p {tclk/2-200p} {tclk})
rclk clksrc clkin 500
xclkin clkin 0 0 vdd vdd clkmid sky130_fd_sc_hd__clkbuf_2
xclkout clkmid 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8
cclk clk 0 30f
cclkload clk 0 77f

* INPUT
* halfp and halfn carry half of the difference each, on the level of vcmp and vcmn. The control section
* sets their ramps for each run.
vhalfp halfp 0 PWL(0 0 1u 0)
vhalfn 0 halfn PWL(0 0 1u 0)
vcmp srcp halfp {vdd - 0.4}
vcmn srcn halfn {vdd - 0.4}

* NODE SOURCE
* The 80 kOhm load, and 250 fF of drains, array track and core wire.
rsrcp srcp inp 80k
rsrcn srcn inn 80k
cinp inp 0 250f
cinn inn 0 250f

* DEVICE UNDER TEST
xdut vdd 0 clk inp inn q qb tanphi_comp

* LOADS
* A flip-flop samples q on the falling edge, as the logic does, and qb drives one gate input.
xclkinv clk 0 0 vdd vdd clkn sky130_fd_sc_hd__inv_1
xflop clkn q 0 0 vdd vdd sample sky130_fd_sc_hd__dfxtp_1
xqbinv qb 0 0 vdd vdd qbload sky130_fd_sc_hd__inv_1

* Default step control loses small decisions in the regeneration, so trtol and reltol are tightened. On the
* schematic at two levels, a 5 ns step cap moved the trip points by at most 0.4 uV from the 0.5 ns cap that
* the print step sets, with half the time points.
.option reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(inp) v(inn)

* Ramp corners sit halfway between clock edges, the first edge being near 20 ns. Each run holds its first
* value for three decisions, since the NAND latch leaves the operating point metastable.
let start = 20n + 2.5 * tclk
let coarse_cycles = 2 * ramp / coarse
let fine_cycles = 2 * window / fine
let coarse_turn = start + coarse_cycles * tclk
let coarse_stop = coarse_turn + coarse_cycles * tclk + tclk / 2
let fine_turn = start + fine_cycles * tclk
let fine_jump = fine_turn + 1n
let fine_fall = fine_turn + 2 * tclk
let fine_stop = fine_fall + fine_cycles * tclk + tclk / 2
let offset = 0

foreach drop 40 45 50 55 60 65 70 75 80 85
  let level = supply - $drop / 100
  alter vcmp dc = $&level
  alter vcmn dc = $&level

  * COARSE RUN
  let low = -ramp / 2
  let high = ramp / 2
  alter @vhalfp[pwl] = [ 0 $&low $&start $&low $&coarse_turn $&high $&coarse_stop $&low ]
  alter @vhalfn[pwl] = [ 0 $&low $&start $&low $&coarse_turn $&high $&coarse_stop $&low ]
  tran 0.5n $&coarse_stop 0 5n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let vin = v(inp) - v(inn)
  meas tran tfirst when v(clk)=$&half rise=1

  meas tran tflip when v(q)=$&half rise=1 from=$&start to=$&coarse_turn
  let tedge = tfirst + floor((tflip - tfirst) / tclk) * tclk
  let tbefore = tedge - tclk
  meas tran vflip find vin at=$&tedge
  meas tran vbefore find vin at=$&tbefore
  let centre_rise = (vflip + vbefore) / 2

  meas tran tflip when v(q)=$&half fall=1 from=$&coarse_turn to=$&coarse_stop
  let tedge = tfirst + floor((tflip - tfirst) / tclk) * tclk
  let tbefore = tedge - tclk
  meas tran vflip find vin at=$&tedge
  meas tran vbefore find vin at=$&tbefore
  let centre_fall = (vflip + vbefore) / 2

  * FINE RUN
  let rise_low = (centre_rise - window) / 2
  let rise_high = (centre_rise + window) / 2
  let fall_high = (centre_fall + window) / 2
  let fall_low = (centre_fall - window) / 2
  alter @vhalfp[pwl] = [ 0 $&rise_low $&start $&rise_low $&fine_turn $&rise_high $&fine_jump $&fall_high $&fine_fall $&fall_high $&fine_stop $&fall_low ]
  alter @vhalfn[pwl] = [ 0 $&rise_low $&start $&rise_low $&fine_turn $&rise_high $&fine_jump $&fall_high $&fine_fall $&fall_high $&fine_stop $&fall_low ]
  tran 0.5n $&fine_stop 0 5n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let vin = v(inp) - v(inn)
  meas tran tfirst when v(clk)=$&half rise=1

  meas tran tflip when v(q)=$&half rise=1 from=$&start to=$&fine_turn
  let tedge = tfirst + floor((tflip - tfirst) / tclk) * tclk
  let tbefore = tedge - tclk
  meas tran vflip find vin at=$&tedge
  meas tran vbefore find vin at=$&tbefore
  let rise_mv = (vflip + vbefore) / 2 * 1e3

  meas tran tflip when v(q)=$&half fall=1 from=$&fine_fall to=$&fine_stop
  let tedge = tfirst + floor((tflip - tfirst) / tclk) * tclk
  let tbefore = tedge - tclk
  meas tran vflip find vin at=$&tedge
  meas tran vbefore find vin at=$&tbefore
  let fall_mv = (vflip + vbefore) / 2 * 1e3

  echo "trip_rise_{$drop}_mv = $&rise_mv"
  echo "trip_fall_{$drop}_mv = $&fall_mv"
  let offset = max(offset, max(abs(rise_mv), abs(fall_mv)))
end

* FIGURE
let offset_mv = offset
echo "offset_mv = $&offset_mv"
.endc

.end
