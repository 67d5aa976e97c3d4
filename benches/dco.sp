DCO tuning, amplitude and start-up

.param pvt=16 acq=16 trk=8
.param kick=7m

vdd vdd 0 {vdd}

* CORE
xdut outp outn pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 itail vdd 0 dco
xcoil outp outn vdd coil
xdiv outp outn ip in qp qn idiv vdd 0 div2
* iout2 to iout5 feed the c2c buffers and spares in the top level and are left open here.
xbias itail idiv iout2 iout3 iout4 iout5 0 vdd 0 bias

* C2C INPUT LOAD
cip ip 0 5f
cin in 0 5f
cqp qp 0 5f
cqn qn 0 5f

* BANK DRIVERS
vpvt0 pvtcode0 0 {vdd*(floor(pvt/1)-2*floor(pvt/2))}
xpvt0 pvt0 pvtcode0 vdd 0 sg13g2_inv_1
vpvt1 pvtcode1 0 {vdd*(floor(pvt/2)-2*floor(pvt/4))}
xpvt1 pvt1 pvtcode1 vdd 0 sg13g2_inv_1
vpvt2 pvtcode2 0 {vdd*(floor(pvt/4)-2*floor(pvt/8))}
xpvt2 pvt2 pvtcode2 vdd 0 sg13g2_inv_1
vpvt3 pvtcode3 0 {vdd*(floor(pvt/8)-2*floor(pvt/16))}
xpvt3 pvt3 pvtcode3 vdd 0 sg13g2_inv_1
vpvt4 pvtcode4 0 {vdd*(floor(pvt/16)-2*floor(pvt/32))}
xpvt4 pvt4 pvtcode4 vdd 0 sg13g2_inv_1
vacq0 acqcode0 0 {vdd*(floor(acq/1)-2*floor(acq/2))}
xacq0 acq0 acqcode0 vdd 0 sg13g2_inv_1
vacq1 acqcode1 0 {vdd*(floor(acq/2)-2*floor(acq/4))}
xacq1 acq1 acqcode1 vdd 0 sg13g2_inv_1
vacq2 acqcode2 0 {vdd*(floor(acq/4)-2*floor(acq/8))}
xacq2 acq2 acqcode2 vdd 0 sg13g2_inv_1
vacq3 acqcode3 0 {vdd*(floor(acq/8)-2*floor(acq/16))}
xacq3 acq3 acqcode3 vdd 0 sg13g2_inv_1
vacq4 acqcode4 0 {vdd*(floor(acq/16)-2*floor(acq/32))}
xacq4 acq4 acqcode4 vdd 0 sg13g2_inv_1
vtrk0 trkcode0 0 {trk > 0 ? vdd : 0}
xtrk0 trk0 trkcode0 vdd 0 sg13g2_buf_1
vtrk1 trkcode1 0 {trk > 1 ? vdd : 0}
xtrk1 trk1 trkcode1 vdd 0 sg13g2_buf_1
vtrk2 trkcode2 0 {trk > 2 ? vdd : 0}
xtrk2 trk2 trkcode2 vdd 0 sg13g2_buf_1
vtrk3 trkcode3 0 {trk > 3 ? vdd : 0}
xtrk3 trk3 trkcode3 vdd 0 sg13g2_buf_1
vtrk4 trkcode4 0 {trk > 4 ? vdd : 0}
xtrk4 trk4 trkcode4 vdd 0 sg13g2_buf_1
vtrk5 trkcode5 0 {trk > 5 ? vdd : 0}
xtrk5 trk5 trkcode5 vdd 0 sg13g2_buf_1
vtrk6 trkcode6 0 {trk > 6 ? vdd : 0}
xtrk6 trk6 trkcode6 vdd 0 sg13g2_buf_1
vtrk7 trkcode7 0 {trk > 7 ? vdd : 0}
xtrk7 trk7 trkcode7 vdd 0 sg13g2_buf_1
vtrk8 trkcode8 0 {trk > 8 ? vdd : 0}
xtrk8 trk8 trkcode8 vdd 0 sg13g2_buf_1
vtrk9 trkcode9 0 {trk > 9 ? vdd : 0}
xtrk9 trk9 trkcode9 vdd 0 sg13g2_buf_1
vtrk10 trkcode10 0 {trk > 10 ? vdd : 0}
xtrk10 trk10 trkcode10 vdd 0 sg13g2_buf_1
vtrk11 trkcode11 0 {trk > 11 ? vdd : 0}
xtrk11 trk11 trkcode11 vdd 0 sg13g2_buf_1
vtrk12 trkcode12 0 {trk > 12 ? vdd : 0}
xtrk12 trk12 trkcode12 vdd 0 sg13g2_buf_1
vtrk13 trkcode13 0 {trk > 13 ? vdd : 0}
xtrk13 trk13 trkcode13 vdd 0 sg13g2_buf_1
vtrk14 trkcode14 0 {trk > 14 ? vdd : 0}
xtrk14 trk14 trkcode14 vdd 0 sg13g2_buf_1
vtrk15 trkcode15 0 {trk > 15 ? vdd : 0}
xtrk15 trk15 trkcode15 vdd 0 sg13g2_buf_1

* KICK
* Each sweep code starts from a 60 ps pulse of 7 mA, which puts the tank near its final swing, so the
* post script can measure from 0.7 ns. The start-up run uses 20 uA to start from a small signal.
ikick outp outn pulse(0 {kick} 0 10p 10p 50p 1)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START-UP AT MID CODE
alterparam kick=20u
reset
tran 2.5p 8n 0 2.5p
wrdata dco_startup.txt v(outp) v(outn)
alterparam kick=7m

* SWEEPS
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam acq = 16
  alterparam trk = 8
  alterparam pvt = $code
  reset
  tran 2.5p 1.5n 0 2.5p
  set file = "dco_{$code}_16_8.txt"
  wrdata $file v(outp) v(outn) v(vdd) v(itail) v(xdut.tail) v(pvt4) v(xdut.pvta4) v(xdut.pvtb4) v(acq4) v(xdut.acqa4) v(xdut.acqb4) v(trk0) v(xdut.trka0) v(xdut.trkb0)
end

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam pvt = 16
  alterparam trk = 8
  alterparam acq = $code
  reset
  tran 2.5p 1.5n 0 2.5p
  set file = "dco_16_{$code}_8.txt"
  wrdata $file v(outp) v(outn) v(vdd) v(itail) v(xdut.tail) v(pvt4) v(xdut.pvta4) v(xdut.pvtb4) v(acq4) v(xdut.acqa4) v(xdut.acqb4) v(trk0) v(xdut.trka0) v(xdut.trkb0)
end

foreach code 0 4 8 12 16
  alterparam pvt = 16
  alterparam acq = 16
  alterparam trk = $code
  reset
  tran 2.5p 1.5n 0 2.5p
  set file = "dco_16_16_{$code}.txt"
  wrdata $file v(outp) v(outn) v(vdd) v(itail) v(xdut.tail) v(pvt4) v(xdut.pvta4) v(xdut.pvtb4) v(acq4) v(xdut.acqa4) v(xdut.acqb4) v(trk0) v(xdut.trka0) v(xdut.trkb0)
end

* ENDS OF THE RANGE
alterparam pvt = 0
alterparam acq = 0
alterparam trk = 0
reset
tran 2.5p 1.5n 0 2.5p
wrdata dco_0_0_0.txt v(outp) v(outn) v(vdd) v(itail) v(xdut.tail) v(pvt4) v(xdut.pvta4) v(xdut.pvtb4) v(acq4) v(xdut.acqa4) v(xdut.acqb4) v(trk0) v(xdut.trka0) v(xdut.trkb0)
alterparam pvt = 31
alterparam acq = 31
alterparam trk = 16
reset
tran 2.5p 1.5n 0 2.5p
wrdata dco_31_31_16.txt v(outp) v(outn) v(vdd) v(itail) v(xdut.tail) v(pvt4) v(xdut.pvta4) v(xdut.pvtb4) v(acq4) v(xdut.acqa4) v(xdut.acqb4) v(trk0) v(xdut.trka0) v(xdut.trkb0)
.endc

.end
