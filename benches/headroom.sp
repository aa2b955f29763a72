Headroom of the signal path at the largest input
* The converter with a static 400 mV input at 0 deg (inip at 1.1 V, inin at 0.7 V) and at 90 deg, and the
* margin of every device of the headroom table: vds less vdsat for the transconductor devices (ngspice gives
* both as magnitudes for a pfet), the lowest
* projection node less the 0.2 V an array unit needs, and the lowest node common mode less the 0.9 V that
* the comparator pair needs.

.include ../spice/tanphi_core.spice
.include converter.sp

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
  op

  * Transconductor devices, both paths and both sides
  let tail = min(min(@m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_i.xmt1.msky130_fd_pr__nfet_01v8[vdsat], @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_i.xmt2.msky130_fd_pr__nfet_01v8[vdsat]), min(@m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_q.xmt1.msky130_fd_pr__nfet_01v8[vdsat], @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm_q.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
  let input = min(min(@m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_i.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xgm_q.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let fold = min(min(@m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let cascode = min(min(@m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_i.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]), min(@m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcore.xgm_q.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))

  * Projection nodes
  let node = min(min(min(min(v(xcore.p0p), v(xcore.p0n)), min(v(xcore.p1p), v(xcore.p1n))), min(min(v(xcore.p2p), v(xcore.p2n)), min(v(xcore.p3p), v(xcore.p3n)))), min(min(min(v(xcore.p4p), v(xcore.p4n)), min(v(xcore.p5p), v(xcore.p5n))), min(min(v(xcore.p6p), v(xcore.p6n)), min(v(xcore.p7p), v(xcore.p7n)))))
  let common = min(min(min((v(xcore.p0p) + v(xcore.p0n)), (v(xcore.p1p) + v(xcore.p1n))), min((v(xcore.p2p) + v(xcore.p2n)), (v(xcore.p3p) + v(xcore.p3n)))), min(min((v(xcore.p4p) + v(xcore.p4n)), (v(xcore.p5p) + v(xcore.p5n))), min((v(xcore.p6p) + v(xcore.p6n)), (v(xcore.p7p) + v(xcore.p7n))))) / 2
  let unit = node - 0.2
  let pair = common - 0.9

  let tail_mv = tail * 1000
  let input_mv = input * 1000
  let fold_mv = fold * 1000
  let cascode_mv = cascode * 1000
  let unit_mv = unit * 1000
  let pair_mv = pair * 1000
  echo "margin_tail_mv = $&tail_mv"
  echo "margin_input_mv = $&input_mv"
  echo "margin_fold_mv = $&fold_mv"
  echo "margin_cascode_mv = $&cascode_mv"
  echo "margin_unit_mv = $&unit_mv"
  echo "margin_comparator_cm_mv = $&pair_mv"
  let margin_min = min(margin_min, min(min(min(tail, input), min(fold, cascode)), min(unit, pair)))
  destroy all
end
let margin_min_mv = margin_min * 1000
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
