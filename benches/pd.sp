Power-down supply current of the whole IP
.include cells/omelock.spice
.include benches/lane_load.spice

vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
* pd is high from the start and no FREF edge arrives. The banks rest at mid code (PVT 16, ACQ 16, TRK 8),
* standing in for the stored lock codes, which come from a search this deck does not run. The dither
* rests at its idle code 4.
vpd pd 0 {vdd}
vfref fref 0 0
varm arm 0 0
vpvt0 pvt0 0 0
vpvt1 pvt1 0 0
vpvt2 pvt2 0 0
vpvt3 pvt3 0 0
vpvt4 pvt4 0 {vdd}
vacq0 acq0 0 0
vacq1 acq1 0 0
vacq2 acq2 0 0
vacq3 acq3 0 0
vacq4 acq4 0 {vdd}
vtrk0 trk0 0 {vdd}
vtrk1 trk1 0 {vdd}
vtrk2 trk2 0 {vdd}
vtrk3 trk3 0 {vdd}
vtrk4 trk4 0 {vdd}
vtrk5 trk5 0 {vdd}
vtrk6 trk6 0 {vdd}
vtrk7 trk7 0 {vdd}
vtrk8 trk8 0 0
vtrk9 trk9 0 0
vtrk10 trk10 0 0
vtrk11 trk11 0 0
vtrk12 trk12 0 0
vtrk13 trk13 0 0
vtrk14 trk14 0 0
vtrk15 trk15 0 0
vdth0 dth0 0 0
vdth1 dth1 0 0
vdth2 dth2 0 {vdd}

xdut fref pd arm pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9
+ trk10 trk11 trk12 trk13 trk14 trk15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ dth0 dth1 dth2 fdiv lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb lane2_i lane2_ib lane2_q lane2_qb
+ lane3_i lane3_ib lane3_q lane3_qb vdd vss omelock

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

.options method=trap klu rshunt=1e10
* The parked IP's operating point converges only with a shunt on every node. At 10 Gohm the
* 8900 nodes add at most 1.1 uA to the supply current.
* One state of div30's phase ring for the operating point, because its two bistable pairs leave source
* stepping without a start at ff.
.ic v(xdut.xdiv30.ta)=0 v(xdut.xdiv30.tc)={vdd}
.tran 10p 5n

.control
set num_threads=1
run

* MEASURES
let current = 1
meas tran current avg i(vdd) from=4n to=5n >> measures.log
let last = length(time) - 1
if time[last] < 4.99e-9
  echo pd run ended early
  quit 1
end
if current >= 0
  echo pd current measure failed
  quit 1
end
let pd_current_ua = -current * 1e6
echo pd_current_ua = $&pd_current_ua

* LANE REST LEVELS
* The worst lane output is the one furthest from its nearer rail.
let lane_levels = vector(16)
let lane_levels[0] = lane0_i[last]
let lane_levels[1] = lane0_ib[last]
let lane_levels[2] = lane0_q[last]
let lane_levels[3] = lane0_qb[last]
let lane_levels[4] = lane1_i[last]
let lane_levels[5] = lane1_ib[last]
let lane_levels[6] = lane1_q[last]
let lane_levels[7] = lane1_qb[last]
let lane_levels[8] = lane2_i[last]
let lane_levels[9] = lane2_ib[last]
let lane_levels[10] = lane2_q[last]
let lane_levels[11] = lane2_qb[last]
let lane_levels[12] = lane3_i[last]
let lane_levels[13] = lane3_ib[last]
let lane_levels[14] = lane3_q[last]
let lane_levels[15] = lane3_qb[last]
let supply = v(vdd)[last]
let high = lane_levels gt supply / 2
let gaps = abs(high * (supply - lane_levels) + (1 - high) * lane_levels)
let lane_rail_gap_v = vecmax(gaps)
let lane0_i_v = lane_levels[0]
let lane0_q_v = lane_levels[2]
echo lane0_i_v = $&lane0_i_v
echo lane0_q_v = $&lane0_q_v
echo lane_rail_gap_v = $&lane_rail_gap_v

* CODES ON THE PINS
let pvt_code = (v(pvt0)[last] gt supply / 2) + 2*(v(pvt1)[last] gt supply / 2) + 4*(v(pvt2)[last] gt supply / 2) + 8*(v(pvt3)[last] gt supply / 2) + 16*(v(pvt4)[last] gt supply / 2)
let acq_code = (v(acq0)[last] gt supply / 2) + 2*(v(acq1)[last] gt supply / 2) + 4*(v(acq2)[last] gt supply / 2) + 8*(v(acq3)[last] gt supply / 2) + 16*(v(acq4)[last] gt supply / 2)
let trk_units = (v(trk0)[last] gt supply / 2) + (v(trk1)[last] gt supply / 2) + (v(trk2)[last] gt supply / 2) + (v(trk3)[last] gt supply / 2) + (v(trk4)[last] gt supply / 2) + (v(trk5)[last] gt supply / 2) + (v(trk6)[last] gt supply / 2) + (v(trk7)[last] gt supply / 2)
let trk_units = trk_units + (v(trk8)[last] gt supply / 2) + (v(trk9)[last] gt supply / 2) + (v(trk10)[last] gt supply / 2) + (v(trk11)[last] gt supply / 2) + (v(trk12)[last] gt supply / 2) + (v(trk13)[last] gt supply / 2) + (v(trk14)[last] gt supply / 2) + (v(trk15)[last] gt supply / 2)
let dither_code = (v(dth0)[last] gt supply / 2) + 2*(v(dth1)[last] gt supply / 2) + 4*(v(dth2)[last] gt supply / 2)
echo pvt_code = $&pvt_code
echo acq_code = $&acq_code
echo trk_units = $&trk_units
echo dither_code = $&dither_code
quit 0
.endc
.end
