bias testbench
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* POWER-DOWN CONTROL
vpd pdin 0 pulse({vdd} 0 100n 30p 30p 500n 2u)
xinv1 pdb pdin logic 0 sg13g2_inv_1
xinv2 pd pdb logic 0 sg13g2_inv_1

xdut o0 o1 o2 o3 o4 o5 pd vdd 0 bias

* BLOCK DIODES
* A diode like the DCO one on iout0 and iout1, five like the c2c one on iout2 and iout3.
v0 o0 d0 0
xd0 d0 d0 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
v1 o1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
v2 o2 d2 0
xd2 d2 d2 0 0 sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=5
v3 o3 d3 0
xd3 d3 d3 0 0 sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=5

.options method=trap
.tran 0.1n 1.2u 0 0.5n

.control
set num_threads=1
run

* MEASURES
let i0_on = -1
let i2_on = -1
let leak_before = -1
let leak_after = -1
let t_release = -1
let t_settled = -1
meas tran i0_on avg i(v0) from=550n to=590n >> measures.log
meas tran i2_on avg i(v2) from=550n to=590n >> measures.log
meas tran leak_before avg i(vdd) from=50n to=90n >> measures.log
meas tran leak_after avg i(vdd) from=1.1u to=1.19u >> measures.log
meas tran t_release when v(pd)={vdd/2} fall=1 >> measures.log
let level = 0.9 * i0_on
meas tran t_settled when i(v0)=$&level rise=last >> measures.log

* Every measure keeps its sentinel when it fails, so each is tested before use.
if i0_on <= 0 or i2_on <= 0 or t_release < 0 or t_settled < 0
  echo bias measure failed
  quit 1
end
if leak_before = -1 or leak_after = -1
  echo bias leakage measure failed
  quit 1
end

let i0_ua = i0_on * 1e6
let i2_ua = i2_on * 1e6
let startup_ns = (t_settled - t_release) * 1e9
let pd_leak_ua = abs(leak_before) * 1e6
if abs(leak_after) > abs(leak_before)
  let pd_leak_ua = abs(leak_after) * 1e6
end
echo i0_ua = $&i0_ua
echo i2_ua = $&i2_ua
echo startup_ns = $&startup_ns
echo pd_leak_ua = $&pd_leak_ua
quit 0
.endc
.end
