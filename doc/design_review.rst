Design review
=============

The plan was reviewed twice before circuits were designed, the first loop once it had landed,
and the revised plan once more, each time by reading the requirements and the plan (and for the
loop, its netlists and runs) and working concrete cases through them. The tables keep every
fault that held, with what covers it now. "Not built yet" means the part that carries the
fix does not exist in the project, and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - I and Q drove unequal c2c loads, and the retime clock hung on a lane buffer, so I
       lagged by 1.3 to 2.0 ps before any mismatch.
     - serious
     - Ten c2c, five on each phase; div30 takes an I buffer and the retime flop a Q buffer.
     - The div2 bench loads div2 with all ten c2c as the top level does (row iq_spacing,
       30 samples at every corner). The row is missed at every corner and listed with its best
       figure.
   * - DR-2
     - Loop latency was left out of the choice of alpha and rho, so bandwidth and peaking held
       only for a loop gain within 0.88 to 1.10 of nominal.
     - serious
     - Latency of exactly one reference cycle (TDC word taken on the falling edge of FREF, TRK
       changed on the next rising edge); alpha = 0.07, rho = 1.0e-3 chosen in the z-domain.
     - The logic and its bit-true copy carry the latency (tests/test_loopfilter.py, the logic
       bench's latency case). The model's z-domain response is tested against its closed form.
       Rows bandwidth_low, bandwidth_high and peaking from the model bench at every corner:
       peaking and bandwidth_low are met, bandwidth_high is missed (see R2-3).
   * - DR-3
     - A 5 mA DCO tail overdrove the tank far past the device ratings, and div2 was DC-coupled
       at VDD, in triode at ss.
     - serious
     - Tail sized from the tank; div2 AC-coupled with its own input bias.
     - The DCO bench prints amplitude, start-up time, the start-up margin and the largest VGS and
       VDS of every DCO device at every corner; the div2 bench prints its input swing. Own rows
       dco_vgs and startup_margin (see R3-5).
   * - DR-4
     - The tracking bank slewed too slowly for the wide gear, and the integrator wound up.
     - serious
     - Wide gear of 2 alpha and 4 rho, integrator held on a rail or a saturated TDC, bumpless
       gear shift.
     - RTL and bit-true copy with tests of the rail hold and the bumpless shift; logic bench cases
       of a ramp into a rail and a gear shift during a transient. Rows cold_start and relock from
       the model's cycle-by-cycle steps at every corner (met).
   * - DR-5
     - Realignment was timed by the logic's clock-to-output, which spreads by 0.45 ns over
       corners.
     - serious
     - The logic only arms div30; the retime flop samples FREF on Qb and div30 presets itself
       on the first I edge after FREF_R.
     - The div30 bench of the first FDIV edge after realignment at every corner (own rows
       realign_first_edge, at most TV/2, realign_count and realign_duty). Met at tt; the
       half-period realignment of R3-3 slips whole cycles at ss and ff, listed.
   * - DR-6
     - The logic's clock stopped with the DCO during a lane power-down.
     - serious
     - The logic runs on FREF.
     - The logic bench's case of power-down and relock with the model's DCO stopped (met). The
       transistor loop bench starts from stored codes with pd low throughout.
   * - DR-7
     - A realignment residual beyond the TDC range drove ACQ to a rail and stepped PVT falsely.
     - serious
     - Realign before acquisition; PVT steps only on frequency evidence; relock pulls in with a
       short acquisition run from the stored code.
     - The sequencer (RTL and bit-true copy, tests/test_sequencer.py) and the logic bench's case
       of a residual beyond the TDC's reach at ff; rows cold_start and relock from the model at
       every corner (met).
   * - DR-8
     - Gain normalisation had no gear that works.
     - serious
     - Park, ramp in the wide gear, settle and average, reverse, rescale I as G is loaded.
     - The sequencer with tests of each step and of G against the plant's true gain (the ff
       case against the mean TDC step is a listed miss at 10.5 % low; against the central step
       it lands within 3 %); the logic bench compares G with 1/s. The model's bandwidth and
       peaking come after the simulated normalisation.
   * - DR-9
     - The transistor loop did not fit CI, and the model comparison had no transistor run.
     - serious
     - Measured cost of a step; the two-run form for lock where the full run does not fit.
     - Rows lock_tt, lock_corners and model_agreement from the loop bench, in the two-run form
       because the whole top level costs about 60 to 70 ms of CPU a time step. The CPU time of
       each run is in the README. Both rows are met at tt, ss and ff (see R3-1).
   * - DR-10
     - The first band-search decision could be wrong.
     - minor
     - Windows sized against the realignment offset, one PVT step budgeted.
     - The band search decides on the change of the realigned word over a window of at most 3
       cycles, so the residual cancels (sequencer tests); the model's cold start from several
       starting phases (row cold_start, met at every corner).
   * - DR-11
     - Jitter and power budget entries were off.
     - minor
     - Budgets corrected.
     - Row power from the loop bench in lock at tt; row jitter from the model bench at every
       corner (met).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A cold start at -40 C leaves the tracking bank half an acquisition step off centre, and
       warming to 125 C in lock uses up the rest of its span, so TRK rails and lock is lost.
       Every run is at a fixed temperature, so every row passes.
     - serious
     - While tracking, ACQ steps by one when the integrator nears a rail, and the equivalent
       tracking units are taken off I in the same cycle. A model case ramps temperature and
       supply across their ranges.
     - The ACQ drift step is built in the sequencer and covered by its drift test and the logic
       bench's drift case, which keeps lock. When ACQ is on a rail, PVT steps and ACQ returns to
       mid-code. The model bench ramps temperature and supply across their ranges and back in
       lock at every corner, with the own row drift_in_lock.
   * - R2-2
     - At ss the normalisation ramp can reach the TRK rail, the integrator then holds, and G
       comes out several times too small.
     - serious
     - Ramp first toward the side with more tracking room, at no more than 0.18 step a cycle;
       discard a reading taken with TRK on a rail and repeat at a lower rate.
     - Sequencer tests and logic bench cases of a ramp on the rail, repeated at half the rate, and
       of cal_fail when the ramps keep clipping.
   * - R2-3
     - In lock the TDC works as a bang-bang detector for jitter well below a step, so its mean
       gain is 1.5 to 4.6 times the linear one and the real bandwidth is far above the
       modelled one.
     - serious
     - Dither the TDC reference delay over one step in sub-steps, and measure bandwidth and
       peaking with a 1 ps tone on the quantised model in lock.
     - The model measures bandwidth and peaking with a 1 ps tone on the quantised loop in lock at
       four positions between tracking codes. Without the dither it gave 5.9 to 6.5 MHz. The
       dither is built in the TDC (three switched gate-load bits on the FREF buffer), in the logic
       (eight codes in bit-reversed order in the narrow gear) and in the model, which takes the
       sub-steps from its own TDC run; rows bandwidth_low, bandwidth_high, peaking and the own
       row tdc_dither_span.
   * - R2-4
     - During the band search FDIV can drift several ns from FREF, far outside the TDC range,
       and a TDC or divider with the wrong sampling sense reads the wrong sign.
     - serious
     - FREF samples FDIV in the TDC, and div30 gives FDIV with 50 % duty. The search must keep
       its drift within FDIV's high and low times less the line delay.
     - Built in the TDC and div30. The tdc_far bench checks the saturated sign for FDIV up to
       3.5 ns either side of FREF at every corner (own row tdc_far_sign, 3 ns). The band search's
       windows are clamped to 3 cycles, so the largest trial error moves FDIV by at most about
       2.6 ns (sequencer note and tests).
   * - R2-5
     - I/Q spacing was judged at the divider, before the lane buffers whose mismatch adds to
       it directly.
     - serious
     - Measure iq_spacing_deg at one lane's sampler clock pins, with mismatch in div2 and in
       both c2c of that lane.
     - The div2 bench measures at lane 0's sampler clock pins over 30 samples. The row is
       missed and listed with its best figure.
   * - R2-6
     - The model comparison slews on the TRK rail for most of its window, so it cannot see a
       loop gain wrong by a factor of two.
     - serious
     - A phase step of about two TDC steps from TRK near mid-code; the comparison fails if TRK
       reaches a rail.
     - The transistor run steps the phase by three TDC steps from TRK near mid-code and fails when
       TRK touches a rail; the replay comparison fails there too, and a unit test shows that a
       model with half the loop gain gives more than 20 %. Row model_agreement at every corner.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The ten transistor cycles did not start in lock. The tracked FREF edges were placed at
       the intended step but never lined up with the realigned FDIV edge, so the first error was
       -176 ps at tt (+384 and -343 ps at ss and ff) and TRK ran to its rail.
     - serious
     - The logic's codes are held from the operating point, a co-simulated FREF source behind
       kit inverters times the tracked edges from the realigned FDIV edge it sees, and the phase
       steps by three TDC steps in the wide gear. The run fails when the first tracked error is
       not the step within one TDC step, when TRK touches a rail, or when a period holds other
       than 30 counts, and it must end inside the lock window.
     - Rows lock_tt, lock_corners, model_agreement and power from the loop bench, met at tt, ss
       and ff in the CI run of commit 9cc56ec, with the extracted DCO and the run started in lock
       at the fitted lock code: model_error_pct 11.57, 11.33 and 4.79 %, power 69.55 mW at tt.
   * - R3-2
     - The PVT and ACQ bank nodes took tens of ns to settle after a code change (53 MHz off
       after 30 to 45 ns at ss).
     - serious
     - Local drivers on the large PVT bits and bias devices scaled with each bit's node
       capacitance.
     - Own row dco_settle (DCO bench, six MSB steps both ways, error 8 ns after the step in
       tracking units, at most 1): 0.02 to 0.16 at tt, ss and ff. The model uses the measured
       settling.
   * - R3-3
     - A preset on a one-period grid leaves a residual of at least TV/2 at its worst, and six
       sampled phases hid it.
     - serious
     - Half-period grid: div30 runs on I or Ib as the retime flops choose; the residual is
       measured over a continuous phase with both jumps of the sawtooth bisected.
     - Own row realign_first_edge: 37.5 ps at tt. At ss and ff the release path slips whole
       cycles (edge 1.3 to 3.8 ns late at ss, 628.7 ps early at ff); listed with six recorded
       attempts.
   * - R3-4
     - div30 was not self-correcting and gave no 30-count period at ss; FDIV was high 57 % of
       the period at ff.
     - serious
     - A ÷3 and ÷5 TSPC counter on a half-rate clock with a set/reset output flop, high for 15
       cycles exactly.
     - A bit-level test starts the divider from all 2048 states (legal count within 20 cycles);
       own rows realign_count and realign_duty, met at tt and ff and listed at ss. No transistor
       run starts from a forced illegal state; listed.
   * - R3-5
     - DCO devices reached 1.86 to 1.91 V against the 1.65 V VGS rating of the 1.2 V devices
       (SG13G2 Process Specification, Process Control Parameters).
     - serious
     - The varactor gate holders are biased from the tail node; the tail mirror keeps the start-up
       margin above 3 at ss.
     - Own rows dco_vgs (at most 1.65 V: 1.51 to 1.56 V) and startup_margin (at least 3: 3.07 to
       3.55). At the crossings of the ranges two standalone runs miss; listed.
   * - R3-6
     - CI used 99 of its 120 minutes before the model, logic, layout and flow existed.
     - serious
     - Locked rows longest bench first; the TDC bench cut to one overlapped sweep, the transistor
       run's preset cut to the operating point, the DCO search and TDC transfer run side by side.
     - The CI wall time and every bench's CPU time in the README. The DCO and div30 benches stay
       above about 5 minutes a corner; listed.
   * - R3-7
     - With pd high the IP still draws 44.4 mA at ff, because the c2c's inverters idle at their
       trip points.
     - moderate
     - The c2c parks at a rail in power-down, with an own row on the current.
     - Built: the c2c senses its own ibias and parks every self-biased inverter at vss when the
       bias stops. The power-down bench of the whole IP and its own row power_down_current
       (at most 50 uA) cover it; the row is missed, 103 to 151 uA, because div30 draws about
       100 uA with its clock stopped, and is listed.
   * - R3-8
     - The review table misdescribed DR-6, ngspice bridged the loop deck's pd net by itself at
       about 3 V, G came from the 8 ps design step, and power was read with TRK on its rail.
     - minor
     - DR-6 row mended; the pd net has its own bridge at the supply; G from the measured TDC step
       (the sequencer's normalisation in the model); power read in lock; ``make test`` installs
       its requirements.
     - The loop bench's figures (gain from tdc_step_ps, power_mw in lock at tt); ``make test`` on a
       fresh clone with an empty HOME.
   * - R3-9
     - The settling runs held lock 13 to 34 ps from FREF at the TDC's pins.
     - serious
     - The loop benches save the TDC word and print the settled pin error, the TDC's offset as
       the top level drives it, and the error less that offset; TRK's rounding residue is carried.
     - Loop bench figures at every corner: the settled error less the offset is -0.05, -1.20 and
       -0.48 ps at tt, ss and ff, so the 13 to 34 ps was the TDC's offset as the loop drives it. A
       model test reproduces the tt settling run's settled error.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - After a single retime flop the half-period grid cannot be chosen, because FREF_R leaves
       at a fixed delay after a Qb edge.
     - serious
     - FREF sampled on Q and on Qb; sel says which caught it first and picks I or Ib.
     - Row realign_first_edge over a continuous phase (met at tt, listed at ss and ff); row
       relock from the model.
   * - R4-2
     - Rounding TRK is a second quantiser, so bandwidth and peaking in lock depend on where the
       DCO sits between two codes.
     - serious
     - TRK's rounding residue is carried to the next cycle, in the RTL and its bit-true copy.
     - tests/test_loopfilter.py and the logic bench compare TRK through the residue every cycle;
       the model's quantised loop at four positions between codes (bandwidth_high listed, see
       R2-3).
   * - R4-3
     - Normalisation ended up to 14 steps off, with no cycles to undo it.
     - serious
     - An unwind at no more than 0.18 step a cycle in the wide gear; the model prints the cycles
       of each step.
     - Row cold_start at every corner (3.50 to 3.56 us, model) with the cycles of each step;
       sequencer tests of the unwind.
   * - R4-4
     - Half a tracking unit of frequency error spoils the model comparison at ff.
     - moderate
     - The replay takes the DCO frequency at the preset codes and the TDC offset from the same
       run, and the step is three TDC steps.
     - Row model_agreement (3.1, 7.5 and 4.3 % at tt, ss and ff); unit test of the replay with a
       known frequency offset.
   * - R4-5
     - A first pass to find the realigned FDIV edge broke the loop bench's budget.
     - moderate
     - No first pass: the co-simulated FREF source times the tracked edges from the edge it sees.
     - The loop bench's CPU times in the README.

Drawn DCO and crossings
-----------------------

These cases were found by the runs of the drawn DCO core and of the crossings, not by a review;
each has a design note with its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - Magic writes every finger as its own device, and the kit's model gives separate fingers
       about 45 % more drain capacitance than one multi-finger device (104.5 against 72.3 fF for
       160 um at tt). That netlist tops out at 7.48 to 7.56 GHz, under dco_high, with a start-up
       margin of 2.98 at ss, and costs about 21 minutes of CPU a corner.
     - serious
     - layout/merge.py writes the fingers back as the kit's multi-finger devices, and both
       configurations sign off that netlist. Which form is nearer silicon is not settled.
     - Rows dco_high and dco_high_drawn on the merged netlist; tests/test_layout_merge.py; the
       finger form stays in the pending list.
   * - L-2
     - The tank nodes carry 71 fF of wiring each against the schematic's 10 fF estimate, most of
       it inside the pair.
     - serious
     - The fixed MIM is removed, the tracking units sit two a row and the tank spines start at
       the pair.
     - Rows dco_low and dco_high at tt, ss and ff on the extracted core.
   * - L-3
     - About 2.6 fF of wiring on each tracking unit's MIM node and the extracted devices'
       pre_layout=0 cut the tracking unit from about 1.0 to 0.44 MHz, so the sequencer's reset
       values set from the schematic's gain were off by a factor of two.
     - serious
     - G, the start gain, ACQ_UNITS and the drift step are set from the extracted gain, and the
       model bench prints each design value's margin against the corner's fit.
     - tests/test_model_margin.py; the model and loop benches at every corner.
   * - L-4
     - The start-up margin fell to 2.84 at ss, 1.14 V and -40 C, and the open bank switches saw
       1.698 V at ff, 1.26 V and 125 C, because the DCO's tail current followed the beta
       multiplier's steep temperature slope.
     - serious
     - Two thirds of the DCO tail now come from a VGS over R reference in the bias block.
     - Own row dco_vgs_hot (ff at 125 C); the DCO bench's stop at ss and -40 C is listed.
   * - L-5
     - At ss, 1.14 V and -40 C the c2c buffers give no lane clock.
     - serious
     - Not fixed; two attempts are recorded.
     - Listed in the pending list (crossings_c2c_ss_cold).
   * - L-6
     - The DCO bench probed the pair's gm by device name, which the extracted netlist renumbers.
     - moderate
     - The start-up margin is measured from node voltages of three small-signal runs.
     - tests/test_dco.py; row startup_margin on the extracted core.

Review of the drawn DCO's changes
---------------------------------

The bias block's VGS over R share and the sequencer's reset values set from the extracted gain
were reviewed by working cases through them with scratch runs of the bias cell, the DCO bench at
one crossing and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV5-1
     - The VGS over R loop had 15 degrees of phase margin at ff (unity gain at 144 MHz against
       poles at ref and fold near 150 to 200 MHz); a 2 uA step into ref overshot iout0 by 64 %.
     - moderate
     - An 8 um rppd zero resistor in series with xc2, now 25 um a side, gives 74.5, 82.4 and
       65.2 degrees at tt, ss and ff and 70 to 75 at the crossings, with a start-up from pd of
       39 to 63 ns (101 ns at ss cold). The relock waits 20 cycles for it.
     - The bias bench measures the loop gain with the loop closed; own row bias_phase_margin.
   * - RV5-2
     - At ss, 1.26 V and 125 C with the fast passives iout0 is 154.6 uA, 13 % above the ff point
       that dco_vgs_hot holds; from the crossing figures the open switches would see about
       1.71 V. The DCO bench stops there (timestep too small).
     - moderate
     - Not fixed. With a 0.1 ps first step the DCO bench now runs there on the extracted core and
       gives 1.687 V on a pair device in the top-code run, not on a bank switch; a 14 um tail
       device gave 1.598 V in scratch runs and is not in the cell.
     - Listed in the pending list (crossings_dco_ss_fast_1v26), with three attempts.
   * - RV5-3
     - ACQ_UNITS of 4.4 lay outside every corner's mean ACQ step on the merged extracted DCO
       (5.61, 6.00 and 5.16 units); a drift of +2 kHz a cycle at ss gave 33 ps of peak error
       against 28 ps with 5.6.
     - moderate
     - ACQ_UNITS resets to 5.58 (1428 in Q4.8) and ACQ_INTEG to match, in the RTL and its
       bit-true copy.
     - tests/test_model_margin.py on the model's fits of the merged extracted DCO; the logic
       bench.
   * - RV5-4
     - With the extracted gain the loop bench's phase step falls to two TDC steps at tt and one
       at ss, inside the bench's own lock window of two steps, so the ten transistor cycles
       start already locked and model_error_pct divides by a step that quantisation fills.
     - moderate
     - The phase step is three TDC steps, with a bench-only wide-gear alpha sized for four.
     - Rows lock_tt, lock_corners and model_agreement.
   * - RV5-5
     - The design checks ran on stand-ins recentred from the first drawing, not on the merged
       extracted DCO, so three misses at tt and ff did not show.
     - minor
     - The parameter files are regenerated by ``make model`` from the merged extracted DCO, and
       the stand-ins are removed. ACQ_UNITS is now 5.18, the middle of the model's mean ACQ
       steps at the lock codes, and UNWIND_RATE 0.14.
     - tests/test_model_margin.py on the regenerated files; the model bench prints the checks at
       every corner. margins_met is still 0 at every corner and is listed (model_margins).

Runs of the dither, flow and open-row changes
---------------------------------------------

These cases were found by the CI run of commit fb3b40d and by the runs made after it, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-7
     - The TDC bench printed no step at tt and ff: with the dither cell the pin phases of
       neighbouring events slipped by up to 0.74 ps, and the window was swept with gaps of 2.60
       and 2.74 ps against the bench's 2.5 ps bound.
     - serious
     - The TDC bench sweeps its window in 1.5 ps steps; the loop's and model's fits keep 2 ps.
     - tdc_step and tdc_dither_span, run at tt, ss and ff on the finer sweep.
   * - L-8
     - div30's TSPC release path (attempt 9) met the div30 bench at tt and ff, but in the loop
       bench there the realigned FDIV rose half a FREF period from FREF, so the reference source
       started no tracked edge and the loop rows failed.
     - serious
     - div30 is back at attempt 5. The div30 bench's illegal-state run forces attempt 9's nodes,
       so that bench stops with attempt 5.
     - lock_tt, lock_corners and model_agreement; the div30 rows are listed.
   * - L-9
     - With the c2c's power-down park the I/Q spread at ss grew from a sigma of about 6 deg to
       13.4 deg (29 samples).
     - moderate
     - Not traced; the park's transmission gates and current-copy detector are the suspects.
     - iq_spacing, listed.
   * - L-10
     - The loop_filter_sign fault no longer applied after the loop filter's restructuring.
     - serious
     - The patch is rewritten for the restructured filter.
     - The faults check; the logic bench on a patched copy.
   * - L-11
     - The flow bench reached its 45 minutes in global routing's metrics step under CI's load.
     - moderate
     - 60 minutes.
     - logic_setup_slack, listed.

Review of the dither, the sequencer's changes and the power-down park
----------------------------------------------------------------------

The TDC reference dither, the sequencer's centring trial and PVT step in lock, the loop filter's
restructuring, the bias block's zero resistor, the c2c's power-down park, div30's TSPC release
path, the power-down bench and the logic flow were reviewed by working cases through them with
the model on the committed parameter files and short schematic runs of single blocks. RV6-1,
RV6-2, RV6-5, RV6-6 and RV6-7 were mended afterwards, and RV6-3 and RV6-4 stand in the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV6-1
     - A PVT step in lock, taken when ACQ is on a rail, moves the DCO by 8.3 to 16.8 tracking
       units at ss and -1.7 to 4.1 at ff instead of the 5.18 that I is credited with. With a
       drift of -2 kHz a cycle at ss, the step from PVT 15 to 16 put TRK on its rail within 13
       cycles; the integrator froze there, no ACQ step followed, lol fired after 44 cycles, and
       the relock restored the same codes and fell back to a cold start (model).
     - serious
     - TRK held on a rail for four updates with the error pushing further asks for the ACQ
       step, as the drift test does, and the codes of any step in lock are stored once lock has
       held for 64 updates after it.
     - tests/test_model_drift.py starts the model at 15/31 at ss and 24/0 at ff, where the step
       loses lock without the rail request and holds with it. The logic bench's case
       fast_drift_steps_acq_from_the_rail runs the RTL against the copy at ss through 17 steps
       asked for by the rail.
   * - RV6-2
     - The model's spur reader scales every bin by two over the window's sum, which doubles a
       tone at FREF/2: a sequence alternating by 1 ps reads 2 ps. The ss spur of -45.04 dBc lies
       at 62.5 MHz, from the dither's bit-reversed order, and is about -51 dBc when read right.
     - moderate
     - The half-rate bin is no longer doubled.
     - tests/test_model_lock.py reads a half-rate tone and a second tone at their own
       amplitudes; ref_spur at every corner in CI.
   * - RV6-3
     - In power-down the parked c2c holds both ck and ckb low, a state div30 never sees in
       operation, so every TSPC stage floats and div30's current follows the simulator's node
       shunt: 102.5, 222 and 142 uA at 10 G, 100 G and 1 T ohm in operating points of div30 alone.
     - serious
     - Power-down devices that hold each TSPC stage's nodes at a rail, and complementary clock
       levels while parked.
     - The c2c parks outb high, so div30's phase ring and the phases it clocks rest at rails
       (power-down attempt 2); the TSPC stages' nodes are not parked, and a second shunt value
       was not run (review_div30_power_down in the pending list).
   * - RV6-4
     - At ss the centring trial starts in 15 of 16 cold starts and is rejected in each; the
       neighbour codes cannot bring TRK nearer mid-code, and the cold start lengthens from 3.5 to
       3.7 us to 4.0 to 4.2 us. Over 40 ss starts it does avoid one miss (5.68 us without it),
       through the extra park rather than the centring.
     - moderate
     - Redesign the trial, or remove it and widen the ramp headroom at ss (model_margins).
     - Listed in the pending list (review_centring_trial).
   * - RV6-5
     - The power-down bench ties every code and the dither bits to 0, not to the stored lock
       codes and the dither's idle code that a lane power-down leaves.
     - minor
     - The bench drives mid codes (PVT 16, ACQ 16, TRK 8), standing in for the stored codes,
       which need the DCO search, and dither code 4, and prints them back from the pins.
     - power_down_current, at every corner in CI.
   * - RV6-6
     - The TDC sample and the dither flops, the only falling-edge flops, carry an asynchronous
       reset that neither needs, which puts a half-period recovery path on rst_n.
     - minor
     - The TDC sample has no reset. The dither's reset is synchronous on the falling edge,
       since its unit test drives rst_n, so rst_n has no recovery check against the falling edge.
     - The logic bench's reset cases; the flow's timing of rst_n.
   * - RV6-7
     - The wide gear's reset alpha is still twice 0.07 after the narrow gear's rose to 0.075, so
       it is 1.87 times the narrow one against the 2 that its comment gives.
     - minor
     - The comment gives 0.14, 1.87 times the narrow gear's, and the value stays, since the
       loop's runs use it.
     - No test; the value is the one the model and loop runs use.

Runs after the CI run of ce98899
--------------------------------

These cases were found by the CI run of commit ce98899 and by the runs made after it, not by a
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-12
     - The tdc_delay_length fault was not caught. With the patched TDC the model's drift case
       raised an error when its own cold start did not lock, the model bench exited 1, and
       signoff voided its jitter figure at every corner.
     - serious
     - A cold start that misses lock fails the drift case at its start, and the bench goes on.
     - The faults check; a patched copy at tt printed jitter 5.54 ps against 1.5.
   * - L-13
     - The loop bench's transistor run at ff started from stored codes that left the DCO 2.3
       tracking units fast, with I at 0, so the wide gear saw a frequency step as well as the
       phase step and TRK reached rail 0.
     - serious
     - See lock_corners in the pending list and the lock_corners attempts record.
     - lock_tt, lock_corners and model_agreement.
   * - L-14
     - The flow bench ran out of time inside the flow's own report after global routing.
     - moderate
     - The stage reports are skipped, and the script times the block at each corner itself.
     - logic_setup_slack, listed.
   * - L-15
     - div30's illegal-state run forced a node that attempt 5 lacks, and held a static
       inverter's input and output at the same level, so the div30 bench stopped at every
       corner.
     - serious
     - The forced nodes are attempt 5's own, and a test checks that each exists and that
       no static inverter is forced to equal levels.
     - realign_first_edge, realign_count, realign_duty and div30_illegal_recovery.
   * - L-16
     - At ss and ff the first realigned FDIV edge lands outside the TDC's range.
     - serious
     - Half-rate phase release; later late sample named; done cleared with en; third synchroniser stage settles the code first.
     - Model bench on the div30 bench's sweep; loop bench.

Review of the calibrated loop, the drawn DCO and the flow
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-3
     - Bandwidth and peaking came from a 1 ps tone against a TDC step of 5.4 to 10 ps, and
       the reading followed the tone's size (1.82 to 2.40 MHz at tt, 0.18 to 1.92 dB at ss
       over 0.3 to 10 ps). Cold start, relock and drift ran the TDC at the dither's idle code.
     - serious
     - Broadband FREF phase noise of one TDC step rms and a cross-spectral estimate, 16
       readings over four lock positions and four fixed seeds, the worst judged and the
       spread printed. The dither copy drives the TDC in every sequence.
     - Rows bandwidth_low, bandwidth_high and peaking at tt, ss and ff (model bench);
       tests/test_model_reading.py (half and twice the stimulus within 0.1 MHz and 0.1 dB at
       tt, the linear loop's known answer, half the gain rejected, garbled records refused);
       tests/test_model_lock.py (every dither code reaches the TDC while tracking).

Review of the plan revised after the calibrated loop
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-2
     - In lock ACQ steps when J reaches 6 tracking units and credits one mean step of about
       5.2. One transition of the drawn bank was 11.1 units at ss (12.6 in the model's fit), so
       after a step J settles past the opposite threshold and ACQ steps back, for ever, leaving
       several units uncredited at each toggle.
     - serious
     - Bank half: bits 1 to 4 of the ACQ bank resized, MIM and switch together, so that the
       widest transition is at most 10 units (twice the threshold less two) at every corner.
       Logic half: a step back across the same transition waits until J nears the opposite
       rail, and the credit lands in the cycle in which the new code reaches the bank.
     - Bank half: own row acq_transition at tt, ss and ff (DCO bench on the extracted core;
       8.31 units at ss and 5.74 at ff in the runs of the ACQ transitions note). Logic half:
       not built yet, listed as review_acq_step_in_lock; drift_in_lock covers the present
       logic.
