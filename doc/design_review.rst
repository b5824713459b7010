.. ===========================================================================
.. design_review.rst   review findings against the Bantra plan
.. ===========================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
A later review of the plan added cases R2-1 to R2-3. Where a test is marked
pending, its item stands in ``signoff/pending``.

1. Findings
-----------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 5-bit summer offset DAC of 1.5 mV covers 3.7 sigma of nothing: with
       25 mV sigma at the summer output about one lane in eight saturates.
     - Serious
     - Offset DAC of 3 mV LSB (two ``tap_dac`` cells in parallel, 93 mV),
       steered about a constant common-mode current. The summer code is set
       to the mean trip of the two data slicers, and a summer code at its end
       stop passes the remainder to the slicer DACs.
     - Logic case ``summer_offset_60mv`` of the logic bench, and the offset
       bench ``offset``, 30 seeds at every corner and at ``wload = 2``,
       printing each seed's summer and slicer codes. A summer code at its
       end stop passed its remainder to the trims there. Every seed
       calibrates at every corner with the segmented trim DAC and the
       slicer of about 25 mV rms (``doc/notes/trim_dac-monotonicity.md``,
       ``doc/notes/slicer-trim-pair-current.md``).
   * - 2
     - At ss the odd decision reaches the even mux select at 123 ps and
       re-selects bit n's candidates before the next even sample, so the h2 DAC
       and the demux see the wrong bit.
     - Serious
     - ``sel_mux`` holds its select in a latch transparent while its own
       clock is high, and its output passes a hold latch transparent while its
       own clock is low, so the decision is held until the next clock fall.
     - ``benches/blocks/mux_hold.sp`` at ss and ff (both phases' slicers, SR
       latches and muxes on transistors), then the lane at every corner, whose
       second eye window has the neighbour's current on.
   * - 3
     - A 320 UI lane run is shorter than the channel's flight time plus the
       latency, so fewer than 250 bits can be compared.
     - Serious
     - The lane run is sized from the channel bench's flight delay: flight,
       a word and 32 bits of settling, a quiet window of 128 bits, 126 bits
       for the neighbour's current to start, its window of 128 bits, and
       56 UI of demux and 1:2 stage behind the slicers.
     - ``benches/channel.sp`` prints ``flight_delay_ns``, and sizes its own
       transient window from the channel's group delay, so a longer channel
       no longer stops on a failed measure (``tests/test_channel_delay.py``
       with 40 ns lines). The lane bench prints ``channel_delay_ns``,
       ``first_compared_bit_ns`` and ``bits_compared``.
   * - 4
     - The slicer aperture is referred to the slicer clock pin while the lane's
       clock passes ``clk_buf`` first, 40 ps late at ss and 27 ps at ff.
     - Serious
     - ``clk_buf`` insertion delay measured at each corner with its real load,
       and the bench clock phase refers to CKP/CKN.
     - ``benches/clk_buf.sp`` at each corner. The lane bench prints
       ``clock_to_sample_ui``, the distance between the CK0 crossing at a
       slicer and the sampling instant. ``make phase-sweep`` at ss, run by
       hand: the transistors' eye peaks 0.006 UI before the chosen instant
       and the model's 0.021 UI after it (datasheet section 6.8).
   * - 5
     - Calibration on a live PRBS line converges to arbitrary codes with no
       error reported.
     - Serious
     - After each search, 64 decisions at code plus and minus 4 LSB must give
       at most 2 and at least 62 ones, or the cause is "line busy".
     - Logic cases ``prbs_busy`` (ends on the line-busy cause),
       ``idle_calibrates`` and ``saturating_offset`` (ends on the
       saturation cause).
   * - 6
     - With the far end AC coupled through 100 nF the pads settle in 0.4 ms,
       and a pattern starting on ones charges the caps off balance.
     - Serious
     - The bench driver is DC coupled at the lane's common mode and holds
       differential zero until the first bit.
     - The lane bench prints ``pad_cm_error_mv``, the pad common mode at the
       first compared bit against the idle line 4 UI before the first bit
       arrives (within 5 mV).
   * - 7
     - A sampled pulse response sums to 250 mV times H(0), so about 52 mV of
       other cursors remain at the summer output and the inner eye is about
       75 mVpp, not 150.
     - Moderate
     - Budgets are checked against the cursor sum. CTLE DC gain and peaking
       are chosen on the fitted model for the widest inner eye.
     - The model bench prints ``cursor_sum_mv`` against ``dc_gain_pulse_mv``
       and the inner eye with the taps at zero at every corner, and
       ``make ctle-choice`` scans Rs and Cs on the model at ss.
   * - 8
     - The CTLE zero moves from 1.98 GHz at ss to 3.27 GHz at ff, so a CTLE
       sized for 6 dB at ss gives 4.0 to 5.6 dB at ff.
     - Moderate
     - Peaking is sized at ff with 1 + gm Rs/2 of at least 3.4.
     - ``benches/ctle.sp`` at tt, ss and ff (row ``ctle_peaking``).
   * - 9
     - A self-synchronising PRBS-7 checker predicts 0 from an all-zero stream
       and locks with no errors on a dead lane.
     - Moderate
     - Lock only from a non-zero history, with a no-data flag after seven
       zeros in a row.
     - Logic case ``all_zero_words`` (no lock and the no-data flag on zero
       words, lock on PRBS-7). The lane's comparison refuses all-zero and
       all-one words (``tests/test_prbs.py``).

2. Second review
----------------

The second review read the plan and the specification again. Its cases are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The busy test after the summer search moves the summer code by 4 LSB
       (12 mV) about the mean of the two data slicers. When the two slicers
       trip more than 24 mV apart, one of them never flips, so an idle line is
       reported busy until the time-out. A summer code at its end stop fails
       the same way.
     - Serious
     - The busy test runs only after each slicer search, about that slicer's
       own trip point. The summer search is not followed by a busy test.
     - Logic case ``trips_40mv_apart``: data slicer trips 40 mV apart on one
       phase and a summer offset beyond the summer code's range on the
       other, both calibrated.
   * - R2-2
     - A 1010 pattern or a constant level on the line looks idle to the busy
       test, because each phase sees the same level every time. Calibration
       then stores the signal as offset, with opposite signs in the two
       phases.
     - Serious
     - Calibration starts only after the host sets a register bit that
       confirms differential zero on the line. The busy test cannot detect a
       constant or 1010 line, and the register description says so.
     - Logic case ``line_1010_no_idle_bit``: calibration never starts and
       bring-up ends on the calibration time-out.
   * - R2-3
     - DOUT and EOUT are launched by the demux on CK4 and captured by the 1:2
       logic on the same edge, so at some corner the two race and a word mixes
       old and new bits.
     - Serious
     - The transistor demux launches DOUT and EOUT on the rising edge of
       CK1G75, and ``rx_deser2`` captures them on the falling edge.
     - The lane run at each corner compares words through ``rx_deser2`` and
       prints the shortest and longest DOUT and EOUT edge after CK1G75
       rises. The flow's SDC takes DOUT and EOUT between 24.9 and 66.6 ps
       after CK1G75, the lane's figures at ff and at ss with ``wload = 2``
       in the sign-off run of commit c7a5f98, and the routed block holds
       them at the slow and fast corners with 42.03 ps of setup and
       30.91 ps of hold slack in the sign-off run of commit 86c070a
       (datasheet section 4.8).

3. Review of the first lane
---------------------------

The first transistor lane was read as a designer reads one: the netlists of
every leaf, the levels above, the benches and the measurement code, with
short runs at ss and ff. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The eye height was each sub-eye's opening wherever its threshold sat.
       The same samples with thresholds at ±11.7 mV and at ±90 mV both gave
       200 mV, although the margin about ±90 mV is 10 mV a side.
     - Serious
     - The inner eye is twice the smaller margin of the two sub-eyes about
       their own thresholds, for each phase about that phase's thresholds.
       The opening is printed beside it as ``eye_opening_mv``, and the eye
       loss uses the inner eye.
     - ``tests/test_eye.py`` (an off-centre threshold lowers the figure, in
       both orders) and ``tests/test_lane.py`` (each phase about its own
       thresholds, in both orders). Every lane row was rerun.
   * - L2
     - The transistors carried no source and drain junctions, on the untrue
       reason that the kit takes no junction areas. The ASAP7 cards take
       ``asej``, ``adej``, ``psej`` and ``pdej``, which default to zero.
     - Serious
     - Every transistor gets its junctions from its fin count by one rule,
       placed once in the device symbols (datasheet section 4.7).
     - Every row rerun on the new netlists.
   * - L3
     - Only CK0 was checked against the sampling instant, so a duty-cycle
       error of ``clk_buf`` would move CK180 unseen.
     - Minor
     - The lane prints the CK180 spacing after CK0 and the distance of CK180
       from its own sampling instant, and the inner eye of each phase.
     - ``ck180_spacing_ui``, ``ck180_to_sample_ui``, ``eye_even_mv`` and
       ``eye_odd_mv`` of the lane bench at every corner.
   * - L4
     - The path compresses. At ss the summer's gain falls from 1.57 to 1.09
       on a long run and the CTLE tails lose current, so codes from a small
       signal pulse response and a linear model miss the lane's eye.
     - Moderate
     - The model fits the large-signal transfer of CTLE and summer, and the
       datasheet shows from the model that the compression costs no eye
       (section 6.3).
     - ``model_agreement`` at every corner.
   * - L5
     - The DFE does little on this channel. At tt the summer's cursors were
       142 mV main, 11.7 mV h1 and 1.3 mV h2.
     - Moderate
     - The model gives the inner eye with the taps at zero beside the adapted
       one at every corner. The CTLE's Rs and Cs are scanned on the refitted
       model at ss. Three settings of the scan ran in the transistor lane
       and pass every lane row at ss. The widest is not adopted, because
       at ff it misses the h1 placement by 2.07 data steps, and the
       studies outside CI have not run on it
       (``ctle_setting`` pending, datasheet section 6.5).
     - ``eye_taps_zero_mv`` of the model bench (240.7, 209.1 and 191.3 mV
       at tt, ss and ff against 252.6, 241.1 and 209.8 mV adapted, in the
       sign-off run of commit 86c070a); ``make ctle-choice``;
       ``doc/notes/ctle-setting-attempts.md``.
   * - L6
     - The clock-buffer bench loaded each phase with one ``sel_mux``, while
       each phase of the lane has two, so the delay that places the bench
       clock was a little early.
     - Minor
     - Both muxes of each phase load ``benches/clk_buf.sp``.
     - ``clk_buf_delay_ps`` of the lane bench at every corner.

4. Review of the trained lane and the mismatch bench
----------------------------------------------------

The trained lane, the fitted model, the offset bench, the wire-load study
and the published arrangement were read again with ``mux_hold`` rerun at ss
and ``.ci/run`` rerun on a clean clone. Its findings are listed in the
following table. T4's loop closes inside
two UI at tt, ss and ff with the slicer's window (S1 and S2 below).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The slicer's offset under the specification's mismatch is 51.5 mV
       rms, so the data trim step at the slicer input is 2.85 / 3.43 /
       2.52 mV at tt / ss / ff against the specified 1.5 mV.
     - Serious
     - The input pair has 8 fins on a 4-fin tail and works at low
       overdrive, the trim pair is a replica of it on a tail of its own
       with a gain of about 1, and the latch n pair has 6 fins. The offset
       for 10 mV on every device is 23.5 mV rms at tt, above the 20 mV
       aimed at (datasheet section 4.4). The error slicer's own DAC, with
       2.5 times the data DAC's load, gives it about 4 mV a code and over
       240 mV of range.
     - The sign-off run of ``.ci/run`` on a clean clone of commit 47b2b78:
       the model's fit gives a data trim step of 1.487 / 1.777 / 1.281 mV
       at tt / ss / ff, which ``.ci/run`` holds to 1.5 mV within 10% at tt
       (``tools/block_values.py``), and the offset bench calibrates all 30
       seeds at every corner and with ``wload = 2``, with at most 2.94 mV
       left (3.51 mV with ``wload = 2``). The one-device table comes from
       ``tools/slicer_sensitivity.py`` at tt, ss and ff.
   * - T2
     - The README's and datasheet's lane, CTLE and termination figures came
       from a run before the present trim DAC, and the ss eye stood as
       240.6, 234.2 and 223.1 mV in three places.
     - Serious
     - Every figure of the README's table and of the datasheet's sections
       5, 5.1, 6.1, 6.4 and 6.6 and the first table of section 7.3 comes
       from one sign-off run; the other studies say that they come from
       earlier designs, with their runs.
     - The sign-off run of ``.ci/run`` on a clean clone of commit f1e7972,
       named in the README.
   * - T3
     - The model's decision feedback is instant and always right.
     - Serious
     - ``model/decision.py`` fits the decision path at every corner from
       three transistor runs of slicers, SR latches, ``sel_mux``,
       ``tap_dac`` and a ``summer``: the slicer's delay and the DAC input's
       delay against overdrive from 1 to 60 mV, the select and Y timing, the
       demux capture edge and the DAC's step at the summer output.
       ``model/stateye.py`` runs the model's own decisions through it: the
       second tap turns when each decision reaches H, earlier turns still
       settle, a slicer past its deadline keeps its last decision, and the
       eye and the bathtub count a decision within its late overdrive as
       wrong. The timing margin and the inner eye come from it, with the
       instant figures beside them (datasheet sections 6.4 and 6.7).
     - The sign-off run of ``.ci/run`` on a clean clone of commit
       0cfa713 (model bench at tt, ss and ff). ``make forced-tap``
       at ss, run by hand: the model within 4.2%, 5.6% and 4.2% of the
       transistors with h2 at +31, at −31 and with the first-tap thresholds
       twice as far apart. ``make phase-sweep`` at ss, run by hand: every
       step from −0.3 to +0.3 UI within 9.8%, both eyes peaking at the
       chosen instant, the parabola peaks at −0.006 and +0.021 UI (datasheet
       section 6.8, ``doc/phase_sweep.png``).
   * - T4
     - ``mux_hold`` no longer tests a decision near threshold, and its Y is
       loaded by 1 fF.
     - Moderate
     - ``benches/blocks/mux_hold.py`` searches each data slicer's code
       nearest ±32 mV at the corner, checks the overdrive reached within
       20%, adds 3 mV decisions right after the opposite decision, and
       loads the DAC drive of each phase with a ``tap_dac``. The DAC now
       takes H and HB, an unheld mux of its own in ``sel_mux`` whose select
       latch is transparent while the clock is low, and each input falls a
       stage before the other rises, so the DAC makes before it breaks.
     - ``benches/blocks/mux_hold.py`` (``make mux-hold``) run by hand on the
       cells of commit 47b2b78: every decision right, and the h2 loop with
       the slicer's window 131.4 ps at ss with ``wload = 2`` against
       142.9 ps (S1 below, ``doc/notes/decision-path-h2-loop.md``).
   * - T5
     - The lane's energy leaves out the 1:2 stage, the logic and the clock
       sources.
     - Minor for the row, serious for the stretch row
     - The lane bench at tt runs ``rx_deser2`` as its synthesised netlist
       on the kit's cell SPICE with the lane's own CK1G75, DOUT and EOUT,
       routes ``rx_ctrl`` through the stock OpenROAD flow in its own folder
       and takes its power from ``report_power`` with a VCD of the routed
       netlist in TRACK on the lane's bytes, and integrates each bench
       clock source's v·i. Each part is printed on its own line, and
       ``energy_pj`` is their sum (datasheet section 5.3).
     - The sign-off run of ``.ci/run`` on a clean clone of commit
       86c070a: 0.582 pJ/bit at tt, of which the board supply 0.321,
       ``rx_deser2`` 0.0163 (five pieces of two words side by side, 20
       words equal to the replay), ``rx_ctrl`` 0.245 and the clock sources
       0.00019. The energy row is met and the stretch row of 0.5 pJ/bit
       is missed.
   * - T6
     - ``.ci/run`` on a clean clone of commit ea2e376 took 8425 s against
       CI's limit of 120 minutes.
     - Serious
     - The model fit's slicer ramps run on the trim DACs' Thevenin form and
       only through windows about the expected trips; the offset bench
       measures each slicer only where the calibration needs it, one seed
       at a time; the lane deck holds no XSPICE device and no breakpoint
       source; KLU in every deck. ``.ci/run`` prints the time of each bench
       and its own (datasheet section 11).
     - The sign-off run of ``.ci/run`` on a clean clone of commit f1e7972:
       1531 s, 18 of 22 rows met as on ea2e376, 3 of 3 faults caught.

5. Review of the resized slicer and the decision-path bench
-----------------------------------------------------------

The resized slicer, its trim DAC, ``sel_mux``, ``mux_hold`` and the level
path of the logic were read again, with an operating point of the trim DACs
at tt and ``.ci/run`` rerun on a clean clone of commit ff3c230. Its findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - ``sel_mux`` moves Y on its own CK fall, and with a real ``tap_dac``
       on Y and YB the second-tap loop took 150.8 ps on Y and 164.8 ps on
       YB at ss with ``wload = 2`` against 142.9 ps.
     - Serious
     - The DAC takes H and HB, an unheld mux of its own in ``sel_mux``
       whose select latch is transparent while the clock is low; each
       input falls one SR-latch stage before the other rises, so the DAC
       makes before it breaks (``doc/notes/decision-path-h2-loop.md``,
       three attempts).
     - ``benches/blocks/mux_hold.py`` (``make mux-hold``) run by hand on
       the final cells: the loop is 128.0 / 131.4 ps at ss, 120.1 /
       122.9 ps at tt and 114.9 / 116.7 ps at ff with ``wload`` 1 / 2, every
       decision right (datasheet section 4.5). At ss with ``wload = 3`` it
       misses by 0.5 ps.
   * - S2
     - The loop was judged by three formulas: Y valid plus settling in
       ``mux_hold.py``, a fixed 15 ps more in ``crossed.py``, and 15 ps of
       aperture and skew in the plan.
     - Serious
     - One function, ``loop()`` in ``benches/blocks/mux_hold.py``, judges
       the loop in both benches: the later DAC input over every case and
       overdrive, plus the worst h2 settling of ``summer_dac.sp``, plus the
       lead of the slicer's window over its clock crossing, which
       ``model/aperture.py`` fits for the model and for both benches.
     - Unit tests in ``tests/test_mux_hold.py`` and
       ``tests/test_crossed.py`` change each term alone and take the worst
       in either order; ``tests/test_model_aperture.py`` reads known
       windows. The model bench prints the window at every corner.
   * - S3
     - The logic forms h1 from two error trim codes times GAIN_K, but the
       error trim bent upward past code 16 and GAIN_K was fixed while the
       fitted step ratio moved from 2.09 to 2.88 over the corners.
     - Serious
     - The slicer's trim pair is a replica of its input pair, so the trip
       follows the trim, and the error DAC is the data DAC with 2.5 times
       its load on a line of the same density, so the step ratio is a
       resistor ratio; GAIN_K resets to 175 (2.734), the ratio of the error
       trip's slope about the level to the data step. The model fits the
       error trim as a table of trips at codes −16 to 56
       (``doc/notes/slicer-error-trim-linearity.md``).
     - ``benches/blocks/slicer_trim.sp`` on the lane's bias against the
       model's table at tt, ss and ff: within 1.4% at codes 16, 32 and 40
       at the same input common mode, by hand on the cells of commit
       47b2b78 (datasheet section 6.1). The lane
       bench's h1 on its own waveforms against the half-spacing of its
       trained thresholds, in the sign-off run of commit 47b2b78: within
       1.77 data steps at tt, ss and ss with ``wload = 2`` and in the odd
       phase at ff; the even phase at ff misses by 2.19 steps and stands in
       ``signoff/pending`` as ``h1_placement``.
   * - S4
     - The error trim DAC drew 38.2 µW against 30 µW, and
       ``slicer_trim.sp`` biased it at another density than the lane.
     - Moderate
     - NB_ERR runs at NB_DAC's density and the error DAC's step comes from
       its loads, so it draws what a data DAC draws; ``rx_bias`` lost the
       mirror branch that made NB_ERR.
     - ``benches/blocks/slicer_trim.sp`` biased from ``rx_bias`` at tt, ss
       and ff prints both DACs' power (datasheet section 9.2).
   * - S5
     - ``crossed.py`` copied any ``mux_hold_sparse.log`` in its reused
       folder over the fresh log, and its CPU time mixed in the other
       worker's children.
     - Moderate
     - The driven run deletes the old log first and reads only a log that
       this run wrote; each ngspice child is timed by its own process.
     - ``tests/test_crossed.py``: a stale fallback log with other figures
       beside a good run is not read, and the CPU time is that of the
       driver's own runs while another thread spends CPU in a child.


6. Review of the decision path in time
--------------------------------------

The second-tap DAC on an unheld mux, the replica trim pair, the error trim
DAC, the lane's h1 measurement and the model's decision path were read
again, with ``mux_hold`` rerun at ss with ``wload = 1`` and ``.ci/run``
rerun on a clean clone of commit 09b4643. Its findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The lane's h1 of each phase was set by its test pattern. Over the
       quiet window of 128 bits each phase sees 64 of the 127 positions of
       the PRBS-7, and the mean after a 1 against after a 0 took in the
       later cursors with opposite signs in the two phases. With both
       phases alike and h1 = 7.44 mV it read 6.70 mV even and 7.89 mV odd,
       the even-low split that ``h1_placement`` reported.
     - Serious
     - Each phase's cursors are fitted by least squares on the sent bits,
       one precursor, the main cursor and twelve post-cursors, over every
       settled sample, 191 a phase (``fit_cursors`` in
       ``measure/eye.py``). The lane prints each phase's fitted h1, h2,
       main cursor, precursor and tail beside the same fit on the model's
       samples, and the h1 that the logic's data levels read
       (``doc/notes/h1-placement.md``).
     - ``tests/test_lane.py``: the case above on the lane's own window
       reads both phases within 0.1 mV of 7.44 mV, unequal phases in both
       orders, and a window too short for the fit fails;
       ``tests/test_eye.py`` reads back known cursors and fails on garbled
       input. The lane at tt, ss, ff and ss with ``wload = 2`` and
       ``lane16`` in the sign-off run of commit c7a5f98: the phases agree
       within 0.21 data steps, and the placement lies within 1.56 steps at
       14 Gb/s. At 16 Gb/s both phases
       miss by 2.2 steps, traced to the medians that sign-sign LMS of the
       data levels settles at and to the model's h1, and the miss stands in
       ``signoff/pending`` as ``h1_placement``.
   * - D2
     - The loop's verdict was not an upper bound. On the bench's own load
       of 214 Ω and 3.5 fF the DAC output settled later than the sum of H
       valid and ``summer_dac`` settling (129.6 against 120.1 ps at tt with
       ``wload = 1``), ``summer_dac.sp`` stepped the DAC through a static
       select, and its load stood for two slicers without the wire-load
       factor.
     - Moderate
     - Both benches place each phase's tap DAC on a summer node as the
       lane does, with the summer, both offset DACs and three slicers with
       their trim DACs, wire loads scaled. ``summer_dac.sp`` adds the
       select change, and ``loop()`` takes the later of the DAC output
       settled on the node and H or HB valid plus the worst settling, over
       every case, plus the window lead. The model fits a separate DAC
       step for turns through the select.
     - ``tests/test_mux_hold.py``: a case where the direct figure decides,
       either phase and either term in both orders, and each deck's
       measurement run in ngspice on waveforms with known answers.
       ``benches/blocks/mux_hold.py`` by hand at tt, ss and ff with
       ``wload`` 1 and 2 on the cells of commit b5bd219 (datasheet section
       4.5): the loop closes at tt and ff with 9.2 to 19.3 ps to spare and
       misses two UI at ss, 145.4 and 150.6 ps, because h2 settling on the
       heavier node grew to 42.9 and 45.2 ps. Three recorded attempts on
       the DAC's switch drive and ``sel_mux`` reached 137.3 and 144.0 ps at
       best (``doc/notes/h2-loop-summer-node-attempts.md``). The miss
       stands in ``signoff/pending`` as ``h2_loop``.
   * - D3
     - Sections 4.4 and 9.2 gave slicer trips and GAIN_K's 6% as the
       lane's, but took them at a 0.50 V input.
     - Minor
     - Both tables and the GAIN_K sentence name that common mode.
     - ``incm`` read in ``benches/blocks/slicer_trim.sp``.
