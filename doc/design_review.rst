Design review
=============

The plan was reviewed twice before circuits were designed, each time by reading the
requirements and the plan and working concrete cases through them. The table keeps every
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
     - The logic and its bit-true copy carry the latency (tests/test_loopfilter.py). The rows
       bandwidth and peaking need the model, which is not built yet.
   * - DR-3
     - A 5 mA DCO tail overdrove the tank far past the device ratings, and div2 was DC-coupled
       at VDD, in triode at ss.
     - serious
     - Tail sized from the tank; div2 AC-coupled with its own input bias.
     - The DCO bench prints amplitude, start-up time and the largest device voltage at every
       corner; the div2 bench prints its input swing. The largest DCO device voltage is still
       1.86 to 1.91 V and is listed in ``signoff/pending``.
   * - DR-4
     - The tracking bank slewed too slowly for the wide gear, and the integrator wound up.
     - serious
     - Wide gear of 2 alpha and 4 rho, integrator held on a rail or a saturated TDC, bumpless
       gear shift.
     - RTL and bit-true copy with tests of the rail hold and the bumpless shift. The relock and
       cold-start rows need the model, not built yet.
   * - DR-5
     - Realignment was timed by the logic's clock-to-output, which spreads by 0.45 ns over
       corners.
     - serious
     - The logic only arms div30; the retime flop samples FREF on Qb and div30 presets itself
       on the first I edge after FREF_R.
     - The div30 bench of the first FDIV edge after realignment at every corner (own rows
       realign_first_edge, at most TV/2, and realign_count).
   * - DR-6
     - The logic's clock stopped with the DCO during a lane power-down.
     - serious
     - The logic runs on FREF.
     - The loop bench presets the logic's registers while the DCO is powered down. The logic
       bench case of power-down and relock is not built yet.
   * - DR-7
     - A realignment residual beyond the TDC range drove ACQ to a rail and stepped PVT falsely.
     - serious
     - Realign before acquisition; PVT steps only on frequency evidence; relock pulls in with a
       short acquisition run from the stored code.
     - Not built yet (sequencer).
   * - DR-8
     - Gain normalisation had no gear that works.
     - serious
     - Park, ramp in the wide gear, settle and average, reverse, rescale I as G is loaded.
     - Not built yet (sequencer).
   * - DR-9
     - The transistor loop did not fit CI, and the model comparison had no transistor run.
     - serious
     - Measured cost of a step; the two-run form for lock where the full run does not fit.
     - Rows lock_tt and lock_corners from the loop bench, in the two-run form because the
       whole top level costs about 70 ms of CPU a time step (3,037 s of CPU for the ten transistor
       cycles at tt, 42,273 steps). The CPU time of each run is in the README. The model
       comparison is not built yet.
   * - DR-10
     - The first band-search decision could be wrong.
     - minor
     - Windows sized against the realignment offset, one PVT step budgeted.
     - Not built yet (sequencer and model).
   * - DR-11
     - Jitter and power budget entries were off.
     - minor
     - Budgets corrected.
     - Row power from the loop bench. Row jitter needs the model, not built yet.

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
     - Not built yet (sequencer and model), listed in ``signoff/pending``.
   * - R2-2
     - At ss the normalisation ramp can reach the TRK rail, the integrator then holds, and G
       comes out several times too small.
     - serious
     - Ramp first toward the side with more tracking room, at no more than 0.18 step a cycle;
       discard a reading taken with TRK on a rail and repeat at a lower rate.
     - Not built yet (sequencer), listed in ``signoff/pending``.
   * - R2-3
     - In lock the TDC works as a bang-bang detector for jitter well below a step, so its mean
       gain is 1.5 to 4.6 times the linear one and the real bandwidth is far above the
       modelled one.
     - serious
     - Dither the TDC reference delay over one step in sub-steps, and measure bandwidth and
       peaking with a 1 ps tone on the quantised model in lock.
     - Not built yet (TDC dither and model), listed in ``signoff/pending``.
   * - R2-4
     - During the band search FDIV can drift several ns from FREF, far outside the TDC range,
       and a TDC or divider with the wrong sampling sense reads the wrong sign.
     - serious
     - FREF samples FDIV in the TDC, and div30 gives FDIV with 50 % duty. The search must keep
       its drift within FDIV's high and low times less the line delay.
     - Built in the TDC and div30. The tdc_far bench checks the saturated sign for FDIV up to
       3.5 ns either side of FREF at every corner (own row tdc_far_sign, 3 ns). The search
       windows are not built yet.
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
     - Not built yet (model comparison), listed in ``signoff/pending``.
