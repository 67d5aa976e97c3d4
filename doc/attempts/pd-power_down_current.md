# Power-down current attempts

The own row power_down_current holds the whole IP's supply current in power-down, with the bias stopped, the c2c parked and the logic holding its codes, to at most 50 uA at tt, ss and ff (power-down bench, schematic). With the c2c's first park, which holds out and outb of every c2c at vss, the bench gives 103.2, 112.9 and 151.0 uA, nearly all of it in div30 (the note on div30's power-down current).

## Attempt 1

The c2c parks outb high instead of low, so div30's two clocks rest at complementary levels, and div30 gets a pd input and twelve small devices that hold its floating nodes (tfx, tfy, tq, the five counter outputs and the select latch) and an inverter for pd. The patch below holds the change to the cells, the top level and the div30 bench.

- Power-down bench (`signoff sim signoff/omelock.toml pd --corner CORNER`, a scratch copy with the patch): 0.527, 4.26 and 0.477 uA at tt, ss and ff, every lane output within 1 uV of a rail. The row is met at every corner.
- Operating points of div30 alone: 0.049 and 0.009 uA at tt with a 10 Gohm and a 1 Tohm shunt, against 0.057 and 93.1 uA for the cell without the park, so the figure no longer follows the shunt.
- div30 bench: at tt and ff the realignment figures moved by 2.4 ps or less and the current by about 5 uA. At ss, where the counter's high outputs settle near 0.9 V, the divide-by-five lost a step in the illegal-state run with the park (na0 reached 0.39 V where it reached 0.89 V without it), and that run found no legal period before its end.
- Loop bench at tt with the patch: locked, model_error_pct 12.39 %, 69.56 mW.
- Not run with the patch: the loop bench at ss and ff, the div2 bench (the c2c's parked outb) and the model bench. If pd rises during a flush, the flush flop stops high, the select latch stays open and its park fights sel; a park gated by flushn would remove that, and it has not been run.

The patch was not taken into the product. The loss of a count step at ss points at the same marginal TSPC stages that the closed loop relies on at ss, where the loop locks without the park, and the runs that would show the loop unharmed at ss and ff were not made.

```diff
diff --git a/benches/div30.sp b/benches/div30.sp
index 514956f..eecd045 100644
--- a/benches/div30.sp
+++ b/benches/div30.sp
@@ -40,7 +40,7 @@ xa2 arm armb vdd 0 sg13g2_inv_1
 vmret vdd vdd_ret 0
 xret fref ck_q ck_qb fref_r sel vdd_ret 0 retime
 vmdiv vdd vdd_div 0
-xdiv30 ck_i ck_ib arm fref_r sel fdiv vdd_div 0 div30
+xdiv30 ck_i ck_ib arm fref_r sel fdiv pd vdd_div 0 div30
 cwfdiv fdiv 0 10f
 xtdcdiv tdcdiv fdiv vdd 0 sg13g2_inv_2
 
diff --git a/cells/c2c.spice b/cells/c2c.spice
index 777d6c6..fec24cd 100644
--- a/cells/c2c.spice
+++ b/cells/c2c.spice
@@ -46,7 +46,7 @@ xm11 cp bp1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.6e-12 ad=2.16e-12 ps=6.
 xr6 cpf bp1 vss rppd w=0.5u l=20u
 xm36 cp run cpf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=2.58e-06 pd=2.58e-06
 xm46 cp park cpf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16e-12 ad=1.16e-12 ps=8.58e-06 pd=8.58e-06
-xm37 bp1 park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
+xm37 bp1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06   ; to vdd, so outb parks high
 
 * INVERTER CHAIN
 * Two stages between the self-biased inverters and the drivers keep full swing at ss, so out is taken from the an side.
@@ -67,7 +67,8 @@ xm23 outb ep vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 as=7.64e-12 ad=7.2e-12 ps=
 
 * POWER-DOWN PARK
 * The bias block stops its mirrors in power-down and ibias falls, so park rises. Each self-biased inverter
-* then has its feedback opened and its input held at vss, which leaves out and outb low.
+* then has its feedback opened and its input held at a rail, which leaves out low and outb high. With both
+* low, div30's synchroniser flops saw both clock phases high, and a pass gate fought a keeper for 0.1 mA.
 * The diode alone lets ibias sink only slowly below threshold, so park also pulls ibias down once it rises.
 xm26 park vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07           ; 0.8 to 2.4 uA over the corners
 xm27 park ibias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06      ; 7 uA copy of the diode, trips near a quarter of the bias
diff --git a/cells/div30.spice b/cells/div30.spice
index 6f8d9a4..ebd00df 100644
--- a/cells/div30.spice
+++ b/cells/div30.spice
@@ -1,4 +1,4 @@
-.subckt div30 ck ckb arm fref_r sel fdiv vdd vss
+.subckt div30 ck ckb arm fref_r sel fdiv pd vdd vss
 * COUNTER CLOCK
 * The counter runs on Ib or I, as the select latch holds. Each mux input sees one gate on and one off,
 * and the synchroniser clocks pass through the same gates held on, so every clock has the same delay.
@@ -446,4 +446,22 @@ xf3n fdn fj xf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=
 xf4n xf fi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
 xf5p fdiv fdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=5.74u pd=5.74u                ; drives the wire and the TDC input
 xf5n fdiv fdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; drives the wire and the TDC input
+* POWER-DOWN PARK
+* The parked c2c stops ckc, and a stopped TSPC stage always leaves a node floating. In power-down t is
+* held low, so tclk stops low and every counter stage rests in its precharge with only its output
+* floating. Each device below pulls a node that nothing else drives in that state, so none of them fights.
+xpk1p pdn pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk1n pdn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk2n tfx pd pk2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u               ; only while ckc is high, where tfx floats
+xpk3n pk2 ckc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk4p tfy pdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk5n tq pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk6n na0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u               ; counter outputs
+xpk7n a1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk8n na2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk9n nc0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+xpk10n c1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
+* The select latch is held too. At the operating point of the power-down bench at ss it sat at its trip
+* point, and the clock mux then joined ck to ckb for 0.1 mA.
+xpk11n lt pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
 .ends div30
diff --git a/cells/omelock.spice b/cells/omelock.spice
index d3e9cb8..8902e38 100644
--- a/cells/omelock.spice
+++ b/cells/omelock.spice
@@ -58,7 +58,7 @@ cwckq ck_q vss 10f  ; c2c to retime
 * REFERENCE PATH
 cwfref fref vss 20f  ; FREF to TDC, retime and logic
 xret fref ck_q ck_qb fref_r sel vdd vss retime
-xdiv30 ck_i ck_ib arm fref_r sel fdiv vdd vss div30
+xdiv30 ck_i ck_ib arm fref_r sel fdiv pd vdd vss div30
 cwfdiv fdiv vss 10f  ; div30 to TDC
 xtdc fref fdiv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 dth0 dth1 dth2 vdd vss tdc
 cwq0 q0 vss 3f  ; TDC word to the logic
```

## Attempt 2

The c2c's outb park of attempt 1 (a 0.3 um PMOS gated by run on the second input of the outb side, in place of the 0.3 um NMOS gated by park), with div30's realignment attempt 15 (and attempt 16, the same cell with done cleared with en), whose phase ring is a static loop of clocked inverters with keepers. With I low and Ib high the ring's ta and tc stages are shut and td and tb pass their complements, so the keepers hold a state in which no stage conducts and the phases rest at rails. div30 gets no pd input and no park devices of its own.

- Power-down bench (`signoff sim signoff/omelock.toml pd --corner CORNER`, this tree, schematic with the extracted DCO): 0.546, 8.29 and 0.498 uA at tt, ss and ff, every lane output within 1 uV of a rail. The row is met at every corner.
- div30 alone with both clocks parked, in a scratch operating point at tt with a 10 Gohm shunt, with the ring's local-complement variant in the same parked state: 0.093 uA. Not run at a second shunt value.
- The c2c change moves no device used while running: the park device is off and of the same size. The div2 bench (lane I/Q spacing) is run in CI, not separately.

This is the product. The row's CI figures are in README.

In the clean-clone CI run of 423de41 (CI8, attempt 16) the power-down bench gave 0.545, 8.29 and 0.497 uA at tt, ss and ff.
