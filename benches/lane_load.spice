.subckt lane_load ck vdd vss
* STRONGARM CLOCK DEVICES
xm1 tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=7.2e-13 ps=5.16e-06 pd=7.2e-07         ; sampler tail
xm2 outp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=1.58e-06 pd=1.58e-06         ; precharge
xm3 outn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=1.58e-06 pd=1.58e-06

* EVALUATION PATH
xm4 outp outp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06      ; input pair and latch folded into diodes so each phase moves charge
xm5 outn outn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06

* WIRE
cwire ck vss 100f
.ends lane_load
