.subckt omelock fref pd arm pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 dth0 dth1 dth2 fdiv lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb vdd vss
* BIAS
xbias itail ibias_div2 ibias_i ibias_q spare4 spare5 pd vdd vss bias

* BANK DRIVERS
xdpvt0 pvt_n0 pvt0 vdd vss sg13g2_inv_1
xdpvt1 pvt_n1 pvt1 vdd vss sg13g2_inv_1
xdpvt2 pvt_n2 pvt2 vdd vss sg13g2_inv_1
xdpvt3 pvt_n3 pvt3 vdd vss sg13g2_inv_1
xdpvt4 pvt_n4 pvt4 vdd vss sg13g2_inv_1
xdacq0 acq_n0 acq0 vdd vss sg13g2_inv_1
xdacq1 acq_n1 acq1 vdd vss sg13g2_inv_1
xdacq2 acq_n2 acq2 vdd vss sg13g2_inv_1
xdacq3 acq_n3 acq3 vdd vss sg13g2_inv_1
xdacq4 acq_n4 acq4 vdd vss sg13g2_inv_1
xdtrk0 trk_d0 trk0 vdd vss sg13g2_buf_1
xdtrk1 trk_d1 trk1 vdd vss sg13g2_buf_1
xdtrk2 trk_d2 trk2 vdd vss sg13g2_buf_1
xdtrk3 trk_d3 trk3 vdd vss sg13g2_buf_1
xdtrk4 trk_d4 trk4 vdd vss sg13g2_buf_1
xdtrk5 trk_d5 trk5 vdd vss sg13g2_buf_1
xdtrk6 trk_d6 trk6 vdd vss sg13g2_buf_1
xdtrk7 trk_d7 trk7 vdd vss sg13g2_buf_1
xdtrk8 trk_d8 trk8 vdd vss sg13g2_buf_1
xdtrk9 trk_d9 trk9 vdd vss sg13g2_buf_1
xdtrk10 trk_d10 trk10 vdd vss sg13g2_buf_1
xdtrk11 trk_d11 trk11 vdd vss sg13g2_buf_1
xdtrk12 trk_d12 trk12 vdd vss sg13g2_buf_1
xdtrk13 trk_d13 trk13 vdd vss sg13g2_buf_1
xdtrk14 trk_d14 trk14 vdd vss sg13g2_buf_1
xdtrk15 trk_d15 trk15 vdd vss sg13g2_buf_1

* OSCILLATOR
xcoil outp outn vdd coil
xdco outp outn pvt_n0 pvt_n1 pvt_n2 pvt_n3 pvt_n4 acq_n0 acq_n1 acq_n2 acq_n3 acq_n4 trk_d0 trk_d1 trk_d2 trk_d3 trk_d4 trk_d5 trk_d6 trk_d7 trk_d8 trk_d9 trk_d10 trk_d11 trk_d12 trk_d13 trk_d14 trk_d15 itail vdd vss dco

* QUADRATURE DIVIDER
xdiv2 outp outn ip in qp qn ibias_div2 vdd vss div2

* LANE BUFFERS
xci0 ip in lane0_i lane0_ib ibias_i vdd vss c2c
xcq0 qp qn lane0_q lane0_qb ibias_q vdd vss c2c
xci1 ip in lane1_i lane1_ib ibias_i vdd vss c2c
xcq1 qp qn lane1_q lane1_qb ibias_q vdd vss c2c
xci2 ip in lane2_i lane2_ib ibias_i vdd vss c2c
xcq2 qp qn lane2_q lane2_qb ibias_q vdd vss c2c
xci3 ip in lane3_i lane3_ib ibias_i vdd vss c2c
xcq3 qp qn lane3_q lane3_qb ibias_q vdd vss c2c

* DIVIDER AND RETIME CLOCKS
xci4 ip in ck_i ck_ib ibias_i vdd vss c2c
xcq4 qp qn ck_q ck_qb ibias_q vdd vss c2c
cwcki ck_i vss 10f  ; c2c to div30
cwckqb ck_qb vss 10f  ; Q clock wire, no longer loaded
cwckib ck_ib vss 10f  ; c2c to div30
cwckq ck_q vss 10f  ; Q clock wire, no longer loaded

* REFERENCE PATH
cwfref fref vss 20f  ; FREF to TDC, retime and logic
xret fref ph0 ph1 ph2 ph3 fs0 fs1 fs2 fs3 sel0 sel1 vdd vss retime
xdiv30 ck_i ck_ib arm fs0 fs1 fs2 fs3 sel0 sel1 ph0 ph1 ph2 ph3 fdiv vdd vss div30
cwfs0 fs0 vss 3f  ; retime to div30
cwfs1 fs1 vss 3f
cwfs2 fs2 vss 3f
cwfs3 fs3 vss 3f
cwsel0 sel0 vss 3f
cwsel1 sel1 vss 3f
cwfdiv fdiv vss 10f  ; div30 to TDC
xtdc fref fdiv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 dth0 dth1 dth2 vdd vss tdc
cwq0 q0 vss 3f  ; TDC word to the logic
cwq1 q1 vss 3f
cwq2 q2 vss 3f
cwq3 q3 vss 3f
cwq4 q4 vss 3f
cwq5 q5 vss 3f
cwq6 q6 vss 3f
cwq7 q7 vss 3f
cwq8 q8 vss 3f
cwq9 q9 vss 3f
cwq10 q10 vss 3f
cwq11 q11 vss 3f
cwq12 q12 vss 3f
cwq13 q13 vss 3f
cwq14 q14 vss 3f
cwq15 q15 vss 3f
cwq16 q16 vss 3f
cwq17 q17 vss 3f
cwq18 q18 vss 3f
cwq19 q19 vss 3f
cwq20 q20 vss 3f
cwq21 q21 vss 3f
cwq22 q22 vss 3f
cwq23 q23 vss 3f
cwq24 q24 vss 3f
cwq25 q25 vss 3f
cwq26 q26 vss 3f
cwq27 q27 vss 3f
cwq28 q28 vss 3f
cwq29 q29 vss 3f
cwq30 q30 vss 3f
cwq31 q31 vss 3f
.ends omelock
