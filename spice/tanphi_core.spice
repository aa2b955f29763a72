* Tanphi converter core: the leaf blocks, the comparator clock tree and estimated wire loads

.subckt tanphi_core VDD VSS inip inin inqp inqn clk
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ d0 d1 d2 d3 d4 d5 d6 d7

* BIAS AND TRIM REFERENCE
xbias VDD VSS ibn_i ibn_q ibp_i ibp_q ibr tanphi_bias
xref VDD VSS ibr iref_i iref_q tanphi_ref

* TRANSCONDUCTORS AND TRIM DACS
xgm_i VDD VSS inip inin gip gin ibn_i ibp_i tanphi_gm
xgm_q VDD VSS inqp inqn gqp gqn ibn_q ibp_q tanphi_gm
xdac_i VDD VSS trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 gip gin iref_i tanphi_dac
xdac_q VDD VSS trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 gqp gqn iref_q tanphi_dac

* MIRROR ARRAY
xarray VDD VSS gip gin gqp gqn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n tanphi_array

* CLOCK TREE
* One buffer pair drives all eight comparators on a star net, so the skew is the wire's alone.
xclk_in clk VSS VSS VDD VDD clk_mid sky130_fd_sc_hd__clkbuf_2
xclk_out clk_mid VSS VSS VDD VDD clk_comp sky130_fd_sc_hd__clkbuf_8

* COMPARATORS
xcomp0 VDD VSS clk_comp p0p p0n d0 db0 tanphi_comp
xcomp1 VDD VSS clk_comp p1p p1n d1 db1 tanphi_comp
xcomp2 VDD VSS clk_comp p2p p2n d2 db2 tanphi_comp
xcomp3 VDD VSS clk_comp p3p p3n d3 db3 tanphi_comp
xcomp4 VDD VSS clk_comp p4p p4n d4 db4 tanphi_comp
xcomp5 VDD VSS clk_comp p5p p5n d5 db5 tanphi_comp
xcomp6 VDD VSS clk_comp p6p p6n d6 db6 tanphi_comp
xcomp7 VDD VSS clk_comp p7p p7n d7 db7 tanphi_comp

* WIRE LOADS
* Estimates for the routing between the blocks, at 0.1 fF/um to VSS. The wiring inside the drawn blocks comes
* with their extraction: the array's gate lines and node tracks (about 530 fF a gate line and 133 fF a node),
* and the comparators' and the trim reference's own nets. Every estimate below runs between two blocks.
* Inputs from the pins to the transconductors, 150 um each
cw_inip inip VSS 15f
cw_inin inin VSS 15f
cw_inqp inqp VSS 15f
cw_inqn inqn VSS 15f
* Projection nodes from the array's edge to the comparator row, 200 um each
cw_p0p p0p VSS 20f
cw_p0n p0n VSS 20f
cw_p1p p1p VSS 20f
cw_p1n p1n VSS 20f
cw_p2p p2p VSS 20f
cw_p2n p2n VSS 20f
cw_p3p p3p VSS 20f
cw_p3n p3n VSS 20f
cw_p4p p4p VSS 20f
cw_p4n p4n VSS 20f
cw_p5p p5p VSS 20f
cw_p5n p5n VSS 20f
cw_p6p p6p VSS 20f
cw_p6n p6n VSS 20f
cw_p7p p7p VSS 20f
cw_p7n p7n VSS 20f
* Bias lines, 200 um each
cw_ibn_i ibn_i VSS 20f
cw_ibn_q ibn_q VSS 20f
cw_ibp_i ibp_i VSS 20f
cw_ibp_q ibp_q VSS 20f
cw_ibr ibr VSS 20f
cw_iref_i iref_i VSS 20f
cw_iref_q iref_q VSS 20f
* Comparator clock star, 300 um, and the comparator outputs to the pins, 100 um each
cw_clk_comp clk_comp VSS 30f
cw_d0 d0 VSS 10f
cw_d1 d1 VSS 10f
cw_d2 d2 VSS 10f
cw_d3 d3 VSS 10f
cw_d4 d4 VSS 10f
cw_d5 d5 VSS 10f
cw_d6 d6 VSS 10f
cw_d7 d7 VSS 10f
.ends tanphi_core
