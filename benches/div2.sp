Quadrature divider with its top-level loads
.include benches/lane_load.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* BIAS
xbias itail ibias_div2 ibias_i ibias_q spare4 spare5 pd vdd vss bias
vss vss 0 0

* TANK DRIVE
* Each side swings 0.5 V about vdd, the amplitude the DCO bench settles to, behind half the tank resistance.
vckp tankp 0 sin({vdd} 0.5 7.5g 0 0 0)
vckn tankn 0 sin({vdd} 0.5 7.5g 0 0 180)
rtankp tankp ckp 165
rtankn tankn ckn 165

* DIVIDER
vmdiv2 vdd vdd_div2 0
xdiv2 ckp ckn ip in qp qn ibias_div2 vdd_div2 vss div2

* LANE BUFFERS
vmc2c vdd vdd_c2c 0
xci0 ip in lane0_i lane0_ib ibias_i vdd_c2c vss c2c
xcq0 qp qn lane0_q lane0_qb ibias_q vdd_c2c vss c2c
xci1 ip in lane1_i lane1_ib ibias_i vdd_c2c vss c2c
xcq1 qp qn lane1_q lane1_qb ibias_q vdd_c2c vss c2c
xci2 ip in lane2_i lane2_ib ibias_i vdd_c2c vss c2c
xcq2 qp qn lane2_q lane2_qb ibias_q vdd_c2c vss c2c
xci3 ip in lane3_i lane3_ib ibias_i vdd_c2c vss c2c
xcq3 qp qn lane3_q lane3_qb ibias_q vdd_c2c vss c2c

* SAMPLER LOADS
xli0 lane0_i vdd vss lane_load
xlib0 lane0_ib vdd vss lane_load
xlq0 lane0_q vdd vss lane_load
xlqb0 lane0_qb vdd vss lane_load
xli1 lane1_i vdd vss lane_load
xlib1 lane1_ib vdd vss lane_load
xlq1 lane1_q vdd vss lane_load
xlqb1 lane1_qb vdd vss lane_load
xli2 lane2_i vdd vss lane_load
xlib2 lane2_ib vdd vss lane_load
xlq2 lane2_q vdd vss lane_load
xlqb2 lane2_qb vdd vss lane_load
xli3 lane3_i vdd vss lane_load
xlib3 lane3_ib vdd vss lane_load
xlq3 lane3_q vdd vss lane_load
xlqb3 lane3_qb vdd vss lane_load

* DIVIDER AND RETIME CLOCKS
xci4 ip in ck_i ck_ib ibias_i vdd_c2c vss c2c
xcq4 qp qn ck_q ck_qb ibias_q vdd_c2c vss c2c
cwcki ck_i vss 10f
cwckqb ck_qb vss 10f
cwckib ck_ib vss 10f
cwckq ck_q vss 10f
* div30's clocked inverters put 6 um of gate on each of I and Ib (an inv_4 has 7.4 um); Q drives no block.
xdiv30ck div30_in ck_i vdd vss sg13g2_inv_4       ; div30 clock input
xdiv30ckb div30_inb ck_ib vdd vss sg13g2_inv_4    ; div30 clock input

* START STATE
* The nominal run is exactly symmetric and could rest at the metastable point, so I starts high.
* Q follows I by a quarter period from either start.
.ic v(ip)=1.2 v(in)=0.75

.options method=trap
* The edges take their accuracy from the step ceiling, not from the truncation error control.
* A 4 ps ceiling moved the spacing by at most 0.16 deg and the duty by 0.2 % against a 2 ps run,
* far inside the mismatch spread that the spacing row judges, at half the CPU.
.tran 4p 8n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata div2_waves.txt v(lane0_i) v(lane0_q) v(ckp) v(ckn) i(vmdiv2) i(vmc2c)
.endc
.end
