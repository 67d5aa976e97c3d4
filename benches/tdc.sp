Vernier TDC transfer over a swept FDIV phase
vdd vdd 0 {vdd}
vss vss 0 0

* SWEEP
* Two divider trains fire on alternate reference cycles, each stepping its own phase every time it fires.
* They are summed in series ahead of one gate input, so both see the same driver path as FREF.
* The transfer runs use a 2.2 ns cycle with short pulses, so the falling edges ride the lines
* together with the rising ones and the run stays short. A third run at the real 8 ns cycle
* checks the decision and the hold.
.param period=2.2n first=1n rise=30p ref_width=0.6n div_width=0.8n
.param a_start=-200p a_step=24p b_start=200p b_step=-24p
vref ref_src 0 pulse(0 {vdd} {first} {rise} {rise} {ref_width} {period})
vdiva diva_src 0 pulse(0 {vdd} {first+a_start} {rise} {rise} {div_width} {2*period+a_step})
vdivb div_src diva_src pulse(0 {vdd} {first+period+b_start} {rise} {rise} {div_width} {2*period+b_step})

* CLOCK DRIVERS
xorr ref_or ref_src vss vdd vss sg13g2_or2_1
xinvr1 ref_b ref_or vdd vss sg13g2_inv_1
xinvr2 ref ref_b vdd vss sg13g2_inv_2
xord div_or div_src vss vdd vss sg13g2_or2_1
xinvd1 div_b div_or vdd vss sg13g2_inv_1
xinvd2 div div_b vdd vss sg13g2_inv_2
cwref ref vss 20f   ; FREF wire as in the top level
cwdiv div vss 10f   ; FDIV wire as in the top level

* DEVICE UNDER TEST
xdut ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss tdc

* WORD LOADS
* Each output sees an adc_bridge input and a short wire, about 3 fF.
cq0 q0 vss 3f
cq1 q1 vss 3f
cq2 q2 vss 3f
cq3 q3 vss 3f
cq4 q4 vss 3f
cq5 q5 vss 3f
cq6 q6 vss 3f
cq7 q7 vss 3f
cq8 q8 vss 3f
cq9 q9 vss 3f
cq10 q10 vss 3f
cq11 q11 vss 3f
cq12 q12 vss 3f
cq13 q13 vss 3f
cq14 q14 vss 3f
cq15 q15 vss 3f
cq16 q16 vss 3f
cq17 q17 vss 3f
cq18 q18 vss 3f
cq19 q19 vss 3f
cq20 q20 vss 3f
cq21 q21 vss 3f
cq22 q22 vss 3f
cq23 q23 vss 3f
cq24 q24 vss 3f
cq25 q25 vss 3f
cq26 q26 vss 3f
cq27 q27 vss 3f
cq28 q28 vss 3f
cq29 q29 vss 3f
cq30 q30 vss 3f
cq31 q31 vss 3f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* COARSE RUN
* 12 cycles alternating from +-200 ps inward in 24 ps steps
* A 10 ps step limit keeps the line timing within 0.7 ps of a 1 ps run, the default limit is tens of ps off.
tran 10p 27.7n 0 10p
wrdata tdc_coarse.txt v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* FINE RUN
* 73 cycles, one ramp from -56 to +88 ps at the sources in 2 ps steps
* The FREF pin carries twice the wire of the FDIV pin and lags by about 14 ps at tt,
* so the ramp is offset to cover -64..+64 ps at the pins with room for the other corners.
alterparam a_start=-56p
alterparam a_step=4p
alterparam b_start=-54p
alterparam b_step=4p
reset
tran 10p 161.9n 0 10p
wrdata tdc_fine.txt v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* HOLD RUN
* 4 cycles of 8 ns at half duty, alternating -200 and +200 ps so that every bit moves
alterparam period=8n
alterparam ref_width=3.97n
alterparam div_width=3.97n
alterparam a_start=-200p
alterparam a_step=0
alterparam b_start=200p
alterparam b_step=0
reset
tran 50p 33.3n 0 50p
wrdata tdc_hold.txt v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.endc
.end
