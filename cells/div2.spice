.subckt div2 ckp ckn ip in qp qn ibias vdd vss
* INPUT COUPLING
xcp ckp ga1 cap_cmim w=4.3u l=4.3u              ; 28 fF, under the 30 fF the tank can take
xcn ckn ga2 cap_cmim w=4.3u l=4.3u

* CLOCK AMPLIFIER, FIRST STAGE
* Each stage biases its gates from a tap on its own load through a large resistor and is
* AC-coupled to the next, so no stage offset reaches the clock switches.
xrfa1 han ga1 vss rppd w=0.5u l=20u             ; 10 kohm, corner near 0.4 GHz
xrfa2 hap ga2 vss rppd w=0.5u l=20u
xma1 kan ga1 ta vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06        ; moderate inversion for gain, about 12 fF
xma2 kap ga2 ta vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xma3 ta ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.04e-12 ad=3.6e-12 ps=8.04e-06 pd=3.6e-06     ; 1 mA, 10 units
xra1 vdd hap vss rppd w=2u l=4.35u              ; 600 ohm to the tap, gates near 0.95 V
xra2 vdd han vss rppd w=2u l=4.35u
xra3 hap kap vss rppd w=2u l=3.1u               ; 400 ohm more for a gain near 4
xra4 han kan vss rppd w=2u l=3.1u

* CLOCK AMPLIFIER, SECOND STAGE
xcb1 kap gb1 cap_cmim w=10u l=10u               ; 150 fF, ten times the stage input
xcb2 kan gb2 cap_cmim w=10u l=10u
xrfb1 hbn gb1 vss rppd w=0.5u l=10u             ; 5 kohm, settles in under 1 ns
xrfb2 hbp gb2 vss rppd w=0.5u l=10u
xmb1 kbn gb1 tb vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.2e-12 ad=5.76e-12 ps=1.02e-05 pd=5.76e-06
xmb2 kbp gb2 tb vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.2e-12 ad=5.76e-12 ps=1.02e-05 pd=5.76e-06
xmb3 tb ibias vss vss sg13_lv_nmos w=40u l=0.13u ng=20 as=7.64e-12 ad=7.2e-12 ps=1.164e-05 pd=7.2e-06     ; 2 mA, 20 units
xrb1 vdd hbp vss rppd w=2u l=1.65u              ; 250 ohm to the tap
xrb2 vdd hbn vss rppd w=2u l=1.65u
xrb3 hbp kbp vss rppd w=2u l=1.77u              ; 230 ohm more
xrb4 hbn kbn vss rppd w=2u l=1.77u

* CLOCK COUPLING
* The switches take their DC level from the mirror diode, so the latch current follows ibias at every corner.
xck1 kbp cl1 cap_cmim w=14u l=14u               ; 300 fF, ten times the switch gates
xck2 kbn cl2 cap_cmim w=14u l=14u
xrk1 cl1 ibias vss rppd w=0.5u l=6u             ; 3 kohm, settles in about 1 ns
xrk2 cl2 ibias vss rppd w=0.5u l=6u

* BIAS DIODE
xm0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06     ; unit for the amplifier tails

* MASTER LATCH
xm1 in qn sdm vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06          ; data pair
xm2 ip qp sdm vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm3 in ip sxm vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06          ; hold gain above one
xm4 ip in sxm vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xm5 sdm cl1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06        ; tail-less switch, 0.8 mA at rest
xm6 sxm cl2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xr1 vdd ip vss rppd w=3u l=5.3u                 ; 480 ohm
xr2 vdd in vss rppd w=3u l=5.3u

* SLAVE LATCH
xm11 qn ip sds vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm12 qp in sds vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm13 qn qp sxs vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xm14 qp qn sxs vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xm15 sds cl2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm16 sxs cl1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xr11 vdd qp vss rppd w=3u l=5.3u
xr12 vdd qn vss rppd w=3u l=5.3u

* OUTPUT WIRES
cwip ip vss 20f                                 ; route to five c2c inputs
cwin in vss 20f
cwqp qp vss 20f
cwqn qn vss 20f
.ends div2
