DCO top-code hold run

.param pvt=31 acq=31 trk=16
.param pvtto=31 acqto=31 trkto=16
.param tstep=0.25n
.param kick=7m

vdd vdd 0 {vdd}

* CORE
xdut outp outn pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 itail vdd 0 dco
xcoil outp outn vdd coil
xdiv outp outn ip in qp qn idiv vdd 0 div2
* iout2 to iout5 feed the c2c buffers and spares in the top level and are left open here.
xbias itail idiv iout2 iout3 iout4 iout5 0 vdd 0 bias

* C2C INPUT LOAD
* Five c2c inputs on each div2 output, 11.5 fF each at 3.75 GHz (AC of one c2c at tt).
cip ip 0 57f
cin in 0 57f
cqp qp 0 57f
cqn qn 0 57f

* BANK DRIVERS
* Held at the top code, pvtto, acqto and trkto equal to pvt, acq and trk.
vpvt0 pvtcode0 0 pwl(0 {vdd*(floor(pvt/1)-2*floor(pvt/2))} {tstep} {vdd*(floor(pvt/1)-2*floor(pvt/2))} {tstep+30p} {vdd*(floor(pvtto/1)-2*floor(pvtto/2))})
xpvt0 pvt0 pvtcode0 vdd 0 sg13g2_inv_1
vpvt1 pvtcode1 0 pwl(0 {vdd*(floor(pvt/2)-2*floor(pvt/4))} {tstep} {vdd*(floor(pvt/2)-2*floor(pvt/4))} {tstep+30p} {vdd*(floor(pvtto/2)-2*floor(pvtto/4))})
xpvt1 pvt1 pvtcode1 vdd 0 sg13g2_inv_1
vpvt2 pvtcode2 0 pwl(0 {vdd*(floor(pvt/4)-2*floor(pvt/8))} {tstep} {vdd*(floor(pvt/4)-2*floor(pvt/8))} {tstep+30p} {vdd*(floor(pvtto/4)-2*floor(pvtto/8))})
xpvt2 pvt2 pvtcode2 vdd 0 sg13g2_inv_1
vpvt3 pvtcode3 0 pwl(0 {vdd*(floor(pvt/8)-2*floor(pvt/16))} {tstep} {vdd*(floor(pvt/8)-2*floor(pvt/16))} {tstep+30p} {vdd*(floor(pvtto/8)-2*floor(pvtto/16))})
xpvt3 pvt3 pvtcode3 vdd 0 sg13g2_inv_1
vpvt4 pvtcode4 0 pwl(0 {vdd*(floor(pvt/16)-2*floor(pvt/32))} {tstep} {vdd*(floor(pvt/16)-2*floor(pvt/32))} {tstep+30p} {vdd*(floor(pvtto/16)-2*floor(pvtto/32))})
xpvt4 pvt4 pvtcode4 vdd 0 sg13g2_inv_1
vacq0 acqcode0 0 pwl(0 {vdd*(floor(acq/1)-2*floor(acq/2))} {tstep} {vdd*(floor(acq/1)-2*floor(acq/2))} {tstep+30p} {vdd*(floor(acqto/1)-2*floor(acqto/2))})
xacq0 acq0 acqcode0 vdd 0 sg13g2_inv_1
vacq1 acqcode1 0 pwl(0 {vdd*(floor(acq/2)-2*floor(acq/4))} {tstep} {vdd*(floor(acq/2)-2*floor(acq/4))} {tstep+30p} {vdd*(floor(acqto/2)-2*floor(acqto/4))})
xacq1 acq1 acqcode1 vdd 0 sg13g2_inv_1
vacq2 acqcode2 0 pwl(0 {vdd*(floor(acq/4)-2*floor(acq/8))} {tstep} {vdd*(floor(acq/4)-2*floor(acq/8))} {tstep+30p} {vdd*(floor(acqto/4)-2*floor(acqto/8))})
xacq2 acq2 acqcode2 vdd 0 sg13g2_inv_1
vacq3 acqcode3 0 pwl(0 {vdd*(floor(acq/8)-2*floor(acq/16))} {tstep} {vdd*(floor(acq/8)-2*floor(acq/16))} {tstep+30p} {vdd*(floor(acqto/8)-2*floor(acqto/16))})
xacq3 acq3 acqcode3 vdd 0 sg13g2_inv_1
vacq4 acqcode4 0 pwl(0 {vdd*(floor(acq/16)-2*floor(acq/32))} {tstep} {vdd*(floor(acq/16)-2*floor(acq/32))} {tstep+30p} {vdd*(floor(acqto/16)-2*floor(acqto/32))})
xacq4 acq4 acqcode4 vdd 0 sg13g2_inv_1
vtrk0 trkcode0 0 pwl(0 {trk > 0 ? vdd : 0} {tstep} {trk > 0 ? vdd : 0} {tstep+30p} {trkto > 0 ? vdd : 0})
xtrk0 trk0 trkcode0 vdd 0 sg13g2_buf_1
vtrk1 trkcode1 0 pwl(0 {trk > 1 ? vdd : 0} {tstep} {trk > 1 ? vdd : 0} {tstep+30p} {trkto > 1 ? vdd : 0})
xtrk1 trk1 trkcode1 vdd 0 sg13g2_buf_1
vtrk2 trkcode2 0 pwl(0 {trk > 2 ? vdd : 0} {tstep} {trk > 2 ? vdd : 0} {tstep+30p} {trkto > 2 ? vdd : 0})
xtrk2 trk2 trkcode2 vdd 0 sg13g2_buf_1
vtrk3 trkcode3 0 pwl(0 {trk > 3 ? vdd : 0} {tstep} {trk > 3 ? vdd : 0} {tstep+30p} {trkto > 3 ? vdd : 0})
xtrk3 trk3 trkcode3 vdd 0 sg13g2_buf_1
vtrk4 trkcode4 0 pwl(0 {trk > 4 ? vdd : 0} {tstep} {trk > 4 ? vdd : 0} {tstep+30p} {trkto > 4 ? vdd : 0})
xtrk4 trk4 trkcode4 vdd 0 sg13g2_buf_1
vtrk5 trkcode5 0 pwl(0 {trk > 5 ? vdd : 0} {tstep} {trk > 5 ? vdd : 0} {tstep+30p} {trkto > 5 ? vdd : 0})
xtrk5 trk5 trkcode5 vdd 0 sg13g2_buf_1
vtrk6 trkcode6 0 pwl(0 {trk > 6 ? vdd : 0} {tstep} {trk > 6 ? vdd : 0} {tstep+30p} {trkto > 6 ? vdd : 0})
xtrk6 trk6 trkcode6 vdd 0 sg13g2_buf_1
vtrk7 trkcode7 0 pwl(0 {trk > 7 ? vdd : 0} {tstep} {trk > 7 ? vdd : 0} {tstep+30p} {trkto > 7 ? vdd : 0})
xtrk7 trk7 trkcode7 vdd 0 sg13g2_buf_1
vtrk8 trkcode8 0 pwl(0 {trk > 8 ? vdd : 0} {tstep} {trk > 8 ? vdd : 0} {tstep+30p} {trkto > 8 ? vdd : 0})
xtrk8 trk8 trkcode8 vdd 0 sg13g2_buf_1
vtrk9 trkcode9 0 pwl(0 {trk > 9 ? vdd : 0} {tstep} {trk > 9 ? vdd : 0} {tstep+30p} {trkto > 9 ? vdd : 0})
xtrk9 trk9 trkcode9 vdd 0 sg13g2_buf_1
vtrk10 trkcode10 0 pwl(0 {trk > 10 ? vdd : 0} {tstep} {trk > 10 ? vdd : 0} {tstep+30p} {trkto > 10 ? vdd : 0})
xtrk10 trk10 trkcode10 vdd 0 sg13g2_buf_1
vtrk11 trkcode11 0 pwl(0 {trk > 11 ? vdd : 0} {tstep} {trk > 11 ? vdd : 0} {tstep+30p} {trkto > 11 ? vdd : 0})
xtrk11 trk11 trkcode11 vdd 0 sg13g2_buf_1
vtrk12 trkcode12 0 pwl(0 {trk > 12 ? vdd : 0} {tstep} {trk > 12 ? vdd : 0} {tstep+30p} {trkto > 12 ? vdd : 0})
xtrk12 trk12 trkcode12 vdd 0 sg13g2_buf_1
vtrk13 trkcode13 0 pwl(0 {trk > 13 ? vdd : 0} {tstep} {trk > 13 ? vdd : 0} {tstep+30p} {trkto > 13 ? vdd : 0})
xtrk13 trk13 trkcode13 vdd 0 sg13g2_buf_1
vtrk14 trkcode14 0 pwl(0 {trk > 14 ? vdd : 0} {tstep} {trk > 14 ? vdd : 0} {tstep+30p} {trkto > 14 ? vdd : 0})
xtrk14 trk14 trkcode14 vdd 0 sg13g2_buf_1
vtrk15 trkcode15 0 pwl(0 {trk > 15 ? vdd : 0} {tstep} {trk > 15 ? vdd : 0} {tstep+30p} {trkto > 15 ? vdd : 0})
xtrk15 trk15 trkcode15 vdd 0 sg13g2_buf_1

* KICK
* A 60 ps pulse of 7 mA starts the run near its final swing.
ikick outp outn pulse(0 {kick} 0 10p 10p 50p 1)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HOLD RUN
* The run dco_hold_31_31_16 of benches/dco.sp. The 0.1 ps step sets only ngspice's first time step,
* since a 2.5 ps first step stopped the tracking varactors' NQS model at ss, 1.26 V and 125 C. The
* 2.5 ps ceiling sets the later ones.
save v(outp) v(outn)
tran 0.1p 8.85n 0 2.5p
wrdata dco_hold_31_31_16.txt v(outp) v(outn)
.endc

.end
