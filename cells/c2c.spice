.subckt c2c inp inn out outb ibias vdd vss
* TAIL MIRROR
xm0 ibias ibias vss vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9e-12 ad=1.8e-12 ps=1.116e-05 pd=7.2e-07     ; unit
xm1 tail ibias vss vss sg13_lv_nmos w=50u l=0.3u ng=10 as=1.01e-11 ad=9e-12 ps=1.404e-05 pd=3.6e-06     ; 0.5 mA, 5 units

* INPUT PAIR
xm2 an inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45e-12 ad=9e-13 ps=6.16e-06 pd=7.2e-07         ; 10 um stopped the divider at ss
xm3 ap inn tail vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45e-12 ad=9e-13 ps=6.16e-06 pd=7.2e-07
xr1 vdd an vss rppd w=1u l=5.6u                 ; 1.5 kohm, 0.75 V steered for a faster first inverter edge
xr2 vdd ap vss rppd w=1u l=5.6u

* FIRST COUPLING
xc1 an an1 cap_cmim w=7u l=7u                   ; 75 fF, several times the inverter input
xc2 ap ap1 cap_cmim w=7u l=7u

* FIRST SELF-BIASED INVERTERS
* Feedback from output to input holds each inverter at its own threshold, so its offset does not shift the edges.
xm4 bn an1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.3e-12 ad=1.3e-12 ps=3.3e-06 pd=3.3e-06          ; large for threshold matching
xm5 bn an1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xr3 bnf an1 vss rppd w=0.5u l=20u               ; 10 kohm, corner near 0.2 GHz
xm30 bn run bnf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06       ; opens the feedback in power-down
xm40 bn park bnf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06     ; an NMOS alone rectified the swing and set 30 % duty
xm31 an1 park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; park, about 0.3 fF on the input
xm6 bp ap1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.3e-12 ad=1.3e-12 ps=3.3e-06 pd=3.3e-06
xm7 bp ap1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xr4 bpf ap1 vss rppd w=0.5u l=20u
xm32 bp run bpf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06
xm42 bp park bpf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
xm33 ap1 park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06

* SECOND COUPLING
* The first inverter swings only about half the supply, so the second one is AC-coupled and
* self-biased too. DC coupling let its threshold offset move the edges by several ps at ss.
xc3 bn bn1 cap_cmim w=7u l=7u                   ; 75 fF
xc4 bp bp1 cap_cmim w=7u l=7u

* SECOND SELF-BIASED INVERTERS
xm8 cn bn1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.3e-12 ad=1.3e-12 ps=3.3e-06 pd=3.3e-06          ; twice this size gave no gain in edge spread
xm9 cn bn1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xr5 cnf bn1 vss rppd w=0.5u l=20u               ; 10 kohm
xm34 cn run cnf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06
xm44 cn park cnf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
xm35 bn1 park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xm10 cp bp1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.3e-12 ad=1.3e-12 ps=3.3e-06 pd=3.3e-06
xm11 cp bp1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xr6 cpf bp1 vss rppd w=0.5u l=20u
xm36 cp run cpf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06
xm46 cp park cpf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
xm37 bp1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; park to vdd, so outb rests high and the two outputs at opposite rails

* INVERTER CHAIN
* Two stages between the self-biased inverters and the drivers keep full swing at ss, so out is taken from the an side.
xm12 dn cn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.88e-12 ad=1.44e-12 ps=5.88e-06 pd=1.44e-06
xm13 dn cn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm14 dp cp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.88e-12 ad=1.44e-12 ps=5.88e-06 pd=1.44e-06
xm15 dp cp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.32e-12 ad=2.88e-12 ps=7.32e-06 pd=2.88e-06
xm16 en dn vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xm17 en dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.76e-12 ad=4.32e-12 ps=8.76e-06 pd=4.32e-06
xm18 ep dp vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.6e-06 pd=2.16e-06
xm19 ep dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=4.76e-12 ad=4.32e-12 ps=8.76e-06 pd=4.32e-06

* DRIVERS
xm20 out en vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.04e-12 ad=3.6e-12 ps=8.04e-06 pd=3.6e-06       ; about 25 ps edges into one lane load
xm21 out en vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 as=7.64e-12 ad=7.2e-12 ps=1.164e-05 pd=7.2e-06
xm22 outb ep vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.04e-12 ad=3.6e-12 ps=8.04e-06 pd=3.6e-06
xm23 outb ep vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 as=7.64e-12 ad=7.2e-12 ps=1.164e-05 pd=7.2e-06

* POWER-DOWN PARK
* The bias block stops its mirrors in power-down and ibias falls, so park rises. Each self-biased inverter
* then has its feedback opened and its input held at a rail: vss on the out side and vdd on the outb
* side, so out rests low and outb high, and a divider clocked by both sees a clock parked low.
* The diode alone lets ibias sink only slowly below threshold, so park also pulls ibias down once it rises.
xm26 park vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07           ; 0.8 to 2.4 uA over the corners
xm27 park ibias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06      ; 7 uA copy of the diode, trips near a quarter of the bias
xm38 ibias park vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07     ; weak against the 100 uA share, takes ibias the rest of the way to vss
xm28 run park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xm29 run park vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
.ends c2c
