* Converter testbench circuit, included by the conv and ripple sessions

* SUPPLY
* vripple stays at 0 V unless a ripple run rewrites its PWL.
vsupply vdd_dc 0 dc {vdd}
vripple vdd vdd_dc dc 0 pwl(0 0 1 0)

* I AND Q SOURCES
* Each side is half the differential signal around 0.9 V. The sessions rewrite the SIN vectors:
* a static phase is an offset with no amplitude, a tone is an amplitude with no offset.
vcm cm 0 dc 0.9
vi_p src_ip cm dc 0 sin(0 0 1e6 0 0 0)
vi_n cm src_in dc 0 sin(0 0 1e6 0 0 0)
vq_p src_qp cm dc 0 sin(0 0 1e6 0 0 0)
vq_n cm src_qn dc 0 sin(0 0 1e6 0 0 0)

* Channel filter output: 2 kOhm and 1 pF at each pin
rs_ip src_ip inip 2k
rs_in src_in inin 2k
rs_qp src_qp inqp 2k
rs_qn src_qn inqn 2k
cs_ip inip 0 1p
cs_in inin 0 1p
cs_qp inqp 0 1p
cs_qn inqn 0 1p

* CLOCK
* 8 MHz with 200 ps edges through 500 Ohm into the core's buffers. The first rising edge is at 10 ns.
vclock clk_src 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
rclock clk_src clk 500

* TRIM CODES
vti4 trim_i4 0 dc 0
vti3 trim_i3 0 dc 0
vti2 trim_i2 0 dc 0
vti1 trim_i1 0 dc 0
vti0 trim_i0 0 dc 0
vtq4 trim_q4 0 dc 0
vtq3 trim_q3 0 dc 0
vtq2 trim_q2 0 dc 0
vtq1 trim_q1 0 dc 0
vtq0 trim_q0 0 dc 0

* CONVERTER
xcore vdd 0 inip inin inqp inqn clk trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ d0 d1 d2 d3 d4 d5 d6 d7 tanphi_core

* LOGIC INPUTS
* Each output drives one gate input, about the D pin of the logic's flip-flop. The word itself is read
* from d[7:0] at the falling edge, where the logic samples it.
xload0 d0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
