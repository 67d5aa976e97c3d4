div30 and retime realignment over the clock phase
vdd vdd 0 {vdd}
vpd pd 0 0

* BIAS
xbias itail ibias_div2 ibias_i ibias_q spare4 spare5 pd vdd 0 bias
xdtail itail itail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TANK DRIVE
* Each side swings 0.225 V about vdd behind half the tank resistance, like the DCO tank.
vckp tankp 0 sin({vdd} 0.225 7.5g 0 0 0)
vckn tankn 0 sin({vdd} 0.225 7.5g 0 0 180)
rtankp tankp ckp 175
rtankn tankn ckn 175

* QUADRATURE DIVIDER
xdiv2 ckp ckn ip in qp qn ibias_div2 vdd 0 div2

* CLOCK BUFFERS
xci4 ip in ck_i ck_ib ibias_i vdd 0 c2c
xcq4 qp qn ck_q ck_qb ibias_q vdd 0 c2c
cwcki ck_i 0 10f
cwckib ck_ib 0 10f
cwckq ck_q 0 10f
cwckqb ck_qb 0 10f
* The other four c2c on each bias line are replaced by their diodes.
xdi ibias_i ibias_i 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xdq ibias_q ibias_q 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4

* REFERENCE AND ARM
.include realign_schedule.spice
xf1 frefb frefsrc vdd 0 sg13g2_inv_2
xf2 fref frefb vdd 0 sg13g2_inv_2
cwfref fref 0 20f
xtdcref tdcref fref vdd 0 sg13g2_inv_2
xa1 armb armsrc vdd 0 sg13g2_inv_1
xa2 arm armb vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
vmret vdd vdd_ret 0
xret fref ph0 ph1 ph2 ph3 fs0 fs1 fs2 fs3 sel0 sel1 vdd_ret 0 retime
vmdiv vdd vdd_div 0
xdiv30 ck_i ck_ib arm fs0 fs1 fs2 fs3 sel0 sel1 ph0 ph1 ph2 ph3 fdiv vdd_div 0 div30
cwfs0 fs0 0 3f
cwfs1 fs1 0 3f
cwfs2 fs2 0 3f
cwfs3 fs3 0 3f
cwsel0 sel0 0 3f
cwsel1 sel1 0 3f
cwfdiv fdiv 0 10f
xtdcdiv tdcdiv fdiv vdd 0 sg13g2_inv_2

.options method=trap rshunt=1e12
* At ss and -40 C the operating point of the whole deck does not converge without a shunt on every
* node. 1 Tohm leaks 1 pA at 1 V, which moves a dynamic TSPC node by well under a millivolt in a
* clock period.
* The c2c outputs rest at mid-rail at DC, where the operating point of the divider does not
* converge. They are held at opposite rails for the operating point alone.
.ic v(ck_i)=0 v(ck_ib)={vdd} v(ck_q)=0 v(ck_qb)={vdd} v(xdiv30.ta)=0 v(xdiv30.tc)={vdd}
.include realign_control.spice
.end
