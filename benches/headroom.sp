Headroom of the signal path at the largest input
* The converter with a static 400 mV input at 0 deg (inip at 1.1 V, inin at 0.7 V) and at 90 deg, and the
* margin of every device of the headroom table: vds less vdsat for the transconductor devices (ngspice gives
* both as magnitudes for a pfet), the lowest projection node less the 0.2 V an array unit needs, and the
* comparator pair's own margins at the lowest node common mode.
*
* The comparator pair has headroom when, halfway through integration (the mean of its drains fallen to VDD/2),
* each input device has vgs above vth and vds above vdsat, and the clocked tail has vgs above vth. The tail
* runs in triode as a switch, so its vds counts only through the pair's vgs. The overdrive falls with the
* common mode, so the lowest node sets it.
*
* The comparator may be extracted, whose devices are renumbered fingers with drain and source in either order,
* so tanphi.headroom fills in the probe's devices (@...@) from the netlist: vgs and vds from the node voltages
* and vth and vdsat from each finger.

.include ../spice/tanphi_core.spice
.include converter.sp

* COMPARATOR AT THE LOWEST NODE
* A ninth comparator outside the core, fed the lowest node common mode through the node's own 80 kOhm and
* about 100 fF, with a clock of its own that rises at 100 ps. The core's clock first rises at 10 ns, so the
* core holds its operating point through the 4 ns transient, and the probe's gates draw no current from it.
bprobe probe_cm 0 v = min(min(min(v(xcore.p0p) + v(xcore.p0n), v(xcore.p1p) + v(xcore.p1n)),
+ min(v(xcore.p2p) + v(xcore.p2n), v(xcore.p3p) + v(xcore.p3n))), min(min(v(xcore.p4p) + v(xcore.p4n),
+ v(xcore.p5p) + v(xcore.p5n)), min(v(xcore.p6p) + v(xcore.p6n), v(xcore.p7p) + v(xcore.p7n)))) / 2
rprobe_p probe_cm probe_p 80k
rprobe_n probe_cm probe_n 80k
cprobe_p probe_p 0 100f
cprobe_n probe_n 0 100f
vprobe_clk probe_clk_src 0 pulse(0 {vdd} 100p 200p 200p 10n 20n)
rprobe_clk probe_clk_src probe_clk_in 500
xprobe_clk_in probe_clk_in 0 0 vdd vdd probe_clk_mid sky130_fd_sc_hd__clkbuf_2
xprobe_clk_out probe_clk_mid 0 0 vdd vdd probe_clk sky130_fd_sc_hd__clkbuf_8
cprobe_clk probe_clk 0 30f
xprobe vdd 0 probe_clk probe_p probe_n probe_q probe_qb tanphi_comp
xprobe_load_q probe_q 0 0 vdd vdd probe_q_load sky130_fd_sc_hd__inv_1
xprobe_load_qb probe_qb 0 0 vdd vdd probe_qb_load sky130_fd_sc_hd__inv_1

.control
let margin_min = 10
foreach phase 0 90
  if $phase = 0
    alter vi_p dc = 0.2
    alter vi_n dc = 0.2
    alter vq_p dc = 0
    alter vq_n dc = 0
  else
    alter vi_p dc = 0
    alter vi_n dc = 0
    alter vq_p dc = 0.2
    alter vq_n dc = 0.2
  end

  * The 90 deg phase runs as a transient so that the probe comparator can integrate. Its first point is the
  * phase's operating point, which the core holds to the end, so the least value over time is the margin. A
  * transient takes the sources' SIN offsets and not their DC values, so the offsets are set too.
  if $phase = 0
    op
  else
    alter @vq_p[sin] = [ 0.2 0 1e6 0 0 0 ]
    alter @vq_n[sin] = [ 0.2 0 1e6 0 0 0 ]
    save v(vdd) v(probe_cm) v(xprobe.midn) v(xprobe.midp)
    save v(xcore.p0p) v(xcore.p0n) v(xcore.p1p) v(xcore.p1n) v(xcore.p2p) v(xcore.p2n) v(xcore.p3p) v(xcore.p3n) v(xcore.p4p) v(xcore.p4n) v(xcore.p5p) v(xcore.p5n) v(xcore.p6p) v(xcore.p6n) v(xcore.p7p) v(xcore.p7n)
    save v(probe_p) v(probe_n) v(probe_clk) v(xprobe.tail)
    @probe_saves@
    save @m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    save @m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    tran 50p 4n
  end

  * Transconductor devices, both paths and both sides
  let tail = vecmin(min(min(@m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vdsat], @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vdsat]), min(@m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vdsat], @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vdsat])))
  let input = vecmin(min(min(@m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  let fold = vecmin(min(min(@m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let cascode = vecmin(min(min(@m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))

  * Projection nodes
  let node = vecmin(min(min(min(min(v(xcore.p0p), v(xcore.p0n)), min(v(xcore.p1p), v(xcore.p1n))), min(min(v(xcore.p2p), v(xcore.p2n)), min(v(xcore.p3p), v(xcore.p3n)))), min(min(min(v(xcore.p4p), v(xcore.p4n)), min(v(xcore.p5p), v(xcore.p5n))), min(min(v(xcore.p6p), v(xcore.p6n)), min(v(xcore.p7p), v(xcore.p7n))))))
  let common = vecmin(min(min(min((v(xcore.p0p) + v(xcore.p0n)), (v(xcore.p1p) + v(xcore.p1n))), min((v(xcore.p2p) + v(xcore.p2n)), (v(xcore.p3p) + v(xcore.p3n)))), min(min((v(xcore.p4p) + v(xcore.p4n)), (v(xcore.p5p) + v(xcore.p5n))), min((v(xcore.p6p) + v(xcore.p6n)), (v(xcore.p7p) + v(xcore.p7n))))) / 2)
  let unit = node - 0.2

  let tail_mv = tail * 1000
  let input_mv = input * 1000
  let fold_mv = fold * 1000
  let cascode_mv = cascode * 1000
  let unit_mv = unit * 1000
  let common_mv = common * 1000
  echo "margin_tail_mv = $&tail_mv"
  echo "margin_input_mv = $&input_mv"
  echo "margin_fold_mv = $&fold_mv"
  echo "margin_cascode_mv = $&cascode_mv"
  echo "margin_unit_mv = $&unit_mv"
  echo "node_cm_min_mv = $&common_mv"
  let margin_min = min(margin_min, min(min(tail, input), min(min(fold, cascode), unit)))

  * Comparator pair halfway through integration
  if $phase = 90
    let overdrive = @pair_overdrive@
    let saturation = @pair_saturation@
    let switch = @tail_switch@
    * Where the drains have not fallen to VDD/2 by 3.9 ns, the margins are read there.
    let drains = (v(xprobe.midn) + v(xprobe.midp)) / 2 - (time ge 3.9e-9) * v(vdd)
    let half = v(vdd)[0] / 2
    meas tran integration_s when drains=$&half fall=1
    meas tran overdrive_at find overdrive when drains=$&half fall=1
    meas tran saturation_at find saturation when drains=$&half fall=1
    meas tran switch_at find switch when drains=$&half fall=1
    meas tran cm_at find v(probe_cm) when drains=$&half fall=1
    let overdrive_mv = overdrive_at * 1000
    let saturation_mv = saturation_at * 1000
    let switch_mv = switch_at * 1000
    let pair_cm_mv = cm_at * 1000
    let integration_ns = (integration_s - 100e-12) * 1e9
    echo "comparator_cm_mv = $&pair_cm_mv"
    echo "comparator_half_drain_ns = $&integration_ns"
    echo "margin_pair_overdrive_mv = $&overdrive_mv"
    echo "margin_pair_saturation_mv = $&saturation_mv"
    echo "margin_comparator_tail_mv = $&switch_mv"
    let margin_min = min(margin_min, min(overdrive_at, min(saturation_at, switch_at)))
  end
  destroy all
end
let margin_min_mv = margin_min * 1000
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
