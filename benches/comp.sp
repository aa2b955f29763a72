Tanphi comparator bench: decisions of both signs, hold through reset, delay, kickback and supply current

.param cm=1.1
.param tclk=125n
.param cclk_other=40f

* SUPPLIES
Vdd vdd 0 {vdd}
Vcomp vdd vddc 0

* CLOCK
Vclk clksrc 0 PULSE(0 {vdd} 20n 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clkin 100
xclkbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* The buffer drives eight comparators in the core. The other seven clock pins (5.7 fF each) are lumped here.
Cclk clk 0 {cclk_other}

* INPUTS
* The differential step lands 10 ns after each rising edge, so every decision sees an input settled for 115 ns.
* Cycle values: +500m +500m -500m -500m +1m +1m -1m +1m +500m +1m -500m -1m -1m +500m -1m -500m +500m
* The first decision is a large one because the NAND latch comes out of the operating point metastable.
Vcm cmsrc 0 {cm}
Vhalfp inpsrc cmsrc PWL(0 250m 155n 250m 156n -250m 405n -250m 406n 0.5m 655n 0.5m 656n -0.5m 780n -0.5m 781n 0.5m
+ 905n 0.5m 906n 250m 1030n 250m 1031n 0.5m 1155n 0.5m 1156n -250m 1280n -250m 1281n -0.5m 1530n -0.5m
+ 1531n 250m 1655n 250m 1656n -0.5m 1780n -0.5m 1781n -250m 1905n -250m 1906n 250m)
Vhalfn cmsrc innsrc PWL(0 250m 155n 250m 156n -250m 405n -250m 406n 0.5m 655n 0.5m 656n -0.5m 780n -0.5m 781n 0.5m
+ 905n 0.5m 906n 250m 1030n 250m 1031n 0.5m 1155n 0.5m 1156n -250m 1280n -250m 1281n -0.5m 1530n -0.5m
+ 1531n 250m 1655n 250m 1656n -0.5m 1780n -0.5m 1781n -250m 1905n -250m 1906n 250m)
Rinp inpsrc inp 80k
Rinn innsrc inn 80k
Cinp inp 0 100f
Cinn inn 0 100f

* DEVICE UNDER TEST
xdut vddc 0 clk inp inn q qb tanphi_comp

* LOADS
* The flip-flop samples q on the falling edge, as the logic does.
xclkinv clk 0 0 vdd vdd clkn sky130_fd_sc_hd__inv_1
xflop clkn q 0 0 vdd vdd sample sky130_fd_sc_hd__dfxtp_1
xqbinv qb 0 0 vdd vdd qbload sky130_fd_sc_hd__inv_1

* Default step control loses 1 mV decisions in the regeneration, so trtol is tightened.
.option reltol=1e-4 trtol=1

.control
save v(vdd) v(clk) v(q) v(qb) v(sample) v(inp) v(inn) v(inpsrc) v(innsrc) i(vcomp)
tran 0.5n 2150n

* EXPECTED DECISIONS
compose expect values 1 1 0 0 1 1 0 1 1 1 0 0 0 1 0 0 1
compose small values 0 0 0 0 1 1 1 1 0 1 0 1 1 0 1 0 0
let ncycles = length(expect)
let half = v(vdd)[length(v(vdd)) - 1] / 2
let period = 125e-9
meas tran tfirst when v(clk)=$&half rise=1
let kickdiff = (v(inp) - v(inn)) - (v(inpsrc) - v(innsrc))
let kickcm = (v(inp) + v(inn) - v(inpsrc) - v(innsrc)) / 2

* PER CYCLE CHECKS
let hold_errors = 0
let sample_errors = 0
let delay_worst = 0
let delay_missing = 0
let kick_worst = 0
let kickcm_worst = 0
let kick_small_worst = 0
let residual_worst = 0
let k = 0
while k lt ncycles
  let trise = tfirst + k * period
  let tfall = trise + period / 2
  let tstart = trise + 5e-9
  let tend = trise + period - 0.1e-9
  meas tran qmin min v(q) from=$&tstart to=$&tend
  meas tran qmax max v(q) from=$&tstart to=$&tend
  meas tran qbmin min v(qb) from=$&tstart to=$&tend
  meas tran qbmax max v(qb) from=$&tstart to=$&tend
  if expect[k] = 1
    if (qmin lt half) | (qbmax gt half)
      let hold_errors = hold_errors + 1
    end
  else
    if (qmax gt half) | (qbmin lt half)
      let hold_errors = hold_errors + 1
    end
  end

  * flop output just before the next rising edge
  let tsample = tend
  meas tran flopout find v(sample) at=$&tsample
  if ((flopout gt half) & (expect[k] = 0)) | ((flopout lt half) & (expect[k] = 1))
    let sample_errors = sample_errors + 1
  end

  * delay on 1 mV decisions that move q
  if k gt 0
    if (small[k] = 1) & (expect[k] ne expect[k - 1])
      let twindow = trise - 1e-9
      let dly = -1
      meas tran dly trig v(clk) val=$&half rise=1 td=$&twindow targ v(q) val=$&half cross=1 td=$&twindow
      if (dly lt 0) | (dly gt period / 2)
        let delay_missing = delay_missing + 1
        let dly = 0
      end
      if dly gt delay_worst
        let delay_worst = dly
      end
    end
  end

  * decision kick, with the source settled
  let kstart = trise - 1e-9
  let kstop = trise + 9e-9
  meas tran kmax max kickdiff from=$&kstart to=$&kstop
  meas tran kmin min kickdiff from=$&kstart to=$&kstop
  meas tran cmax max kickcm from=$&kstart to=$&kstop
  meas tran cmin min kickcm from=$&kstart to=$&kstop
  let kick = max(abs(kmax), abs(kmin))
  let kick_worst = max(kick_worst, kick)
  if small[k] = 1
    let kick_small_worst = max(kick_small_worst, kick)
  end
  let kickcm_worst = max(kickcm_worst, max(abs(cmax), abs(cmin)))

  * reset kick, only where the source holds its value through the falling edge
  if k lt ncycles - 1
    if (expect[k] = expect[k + 1]) & (small[k] = small[k + 1])
      let kstart = tfall - 1e-9
      let kstop = tfall + 9e-9
      meas tran kmax max kickdiff from=$&kstart to=$&kstop
      meas tran kmin min kickdiff from=$&kstart to=$&kstop
      meas tran cmax max kickcm from=$&kstart to=$&kstop
      meas tran cmin min kickcm from=$&kstart to=$&kstop
      let kick = max(abs(kmax), abs(kmin))
      let kick_worst = max(kick_worst, kick)
      if small[k] = 1
        let kick_small_worst = max(kick_small_worst, kick)
      end
      let kickcm_worst = max(kickcm_worst, max(abs(cmax), abs(cmin)))
    end
  end

  * kick left at the decision instant, where the source last moved two cycles earlier
  if k gt 0
    if (expect[k] = expect[k - 1]) & (small[k] = small[k - 1])
      let tbefore = trise - 0.1e-9
      meas tran kleft find kickdiff at=$&tbefore
      let residual_worst = max(residual_worst, abs(kleft))
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT OVER 16 WHOLE CYCLES
let istart = tfirst - 10e-9
let istop = istart + 16 * period
meas tran iavg avg i(vcomp) from=$&istart to=$&istop

* FIGURES
let delay_ns = delay_worst * 1e9
let kickback_mv = kick_worst * 1e3
let kickback_small_mv = kick_small_worst * 1e3
let kickback_cm_mv = kickcm_worst * 1e3
let kick_residual_mv = residual_worst * 1e3
let current_ua = iavg * 1e6
echo "hold_errors = $&hold_errors"
echo "sample_errors = $&sample_errors"
echo "delay_ns = $&delay_ns"
echo "delay_missing = $&delay_missing"
echo "kickback_mv = $&kickback_mv"
echo "kickback_small_mv = $&kickback_small_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kick_residual_mv = $&kick_residual_mv"
echo "current_ua = $&current_ua"
.endc

.end
