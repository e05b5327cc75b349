.. ============================================================================
.. design_review.rst  Faults found in the ERMO plan
.. ============================================================================

=========================
ERMO design review result
=========================

1. Scope
========

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked cases by hand and by small
calculations, without circuit simulation. A second reading of the plan added
one case on the spectrum measurement. A review of the first circuit, with
short runs of its benches on the schematic at tt, slow_cold and fast_hot,
added findings 11 to 16 in section 3. A review of the drawn core, with
mismatch runs at seeds the project does not use and tune and startup at
two further crossings, added findings 17 to 26 in section 4. A review of the
model and of the plan for the I/Q pair, with .noise of the noise bench down
to 1 Hz and reruns of the model on CI's parameters, added findings 27 to 36.
Findings 27 to 30, 34 and 36 concern the single channel and are in
section 5. Findings 31 to 33 and 35 shape the I/Q pair, which is later
work, and are recorded with it. No limit of the specification was eased by
any fix.

2. Findings
===========

Each row below gives the failing case, its severity, the fix and the test or
run that covers it. A part that is not built yet is named as such, and its row
stands in the pending list until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The planned feed fault (Rbot at half its segments) widens the count
       span from 3.6 to 4.5 counts and improves every model figure, so no
       check goes from pass to fail.
     - Breaks the fault check
     - The fault aimed at a model figure leaves the feed segments at the
       kit's default rppd width, which quadruples both resistors. Its shift
       is computed against the worst corner's margin before it is committed.
     - The patch tests/faults/feed_width.patch. Its shift of the dynamic
       range at OSR 512 was computed at 7.1 to 8.8 dB and measured at 6.2
       to 11.4 dB in the CI run of c45e871, inside the worst corner's
       margin of 14.0 dB (fast_hot),
       so dynamic_range_512 never fails and the pending list holds it as a
       listed miss. It takes the model's peak SNDR to 46.0 dB at fast_hot,
       and the faults check of signoff/ermo_vco.toml holds it there (design
       notes, section 7.4).
   * - 2
     - A signed 31-bit decimator word overflows above a count of 8, while the
       ring may run at a count of 9.7, so a full-scale tone at fast_hot
       folds. Random counts average 7.5 and never show it.
     - Breaks the model rows at fast_hot
     - Count, registers and output are unsigned with modular wrap, and the
       output is zero-extended.
     - The cic bench (row decimator_bit_exact), which feeds constant counts
       of 0, 11 and 15 at both ratios and expects n x 2^27 in every valid
       word, and the unit tests test_steady_count_gives_one_full_scale and
       test_count_of_eleven_reads_above_signed_range.
   * - 3
     - The first steps window opened 0.4 us after power-up, so a ring that
       starts at 1 us reads 11% of span low.
     - Breaks model agreement
     - Levels run 1.0, 0.8 and 0.6 V. The first window opens only after
       every phase has risen three times and ten more clocks have passed,
       and the bench fails if the ring has not started within 2 us (1 us
       since finding 17).
     - steps bench (ermo/steps.py) at every corner, and the unit tests
       test_steps_fails_on_late_start and test_steps_schedule_follows_start_rule.
   * - 4
     - Two 100-clock means differ by up to 0.02 counts through their start
       phase alone, 1% of a 2-count span.
     - Breaks model agreement at low-span corners
     - The model starts each window from the transistor run's ring phase at
       the window's first clock.
     - The unit test test_ring_half_percent_off (a synthetic ring 0.5% off
       at 20 start phases reads 0.32 to 0.64%) and test_equal_rings_agree,
       and test_model_half_percent_off_reads_half_percent on the model in
       Icarus.
   * - 5
     - At OSR 256 the Blackman-Harris window leaks the 4.4-count DC into
       bin 3, which swamps a -60 dBFS tone and reads 25 dB of dynamic range.
     - Breaks dynamic_range_256 at every corner
     - The record mean is subtracted before the window, and bins 0 to 3 and
       the tone's bins plus and minus 3 are excluded by count at both ratios.
     - The unit test test_small_tone_beside_large_dc, a -60 dBFS tone on
       4.4 counts of DC plus white noise of known power at both ratios,
       which reads its true SNDR within 0.2 dB.
   * - 6
     - The whole-modulator run at fast_hot makes 7.3 restored toggles a
       clock and outgrows the default 30-minute limit of a run.
     - Breaks the sign-off run at fast_hot
     - The steps bench is never a fault's target, and its CPU time is
       recorded at each corner. With the 0.1 ns step that the kit cells
       need, a whole run takes 63 to 73 CPU minutes a corner, so the
       bench's limit is 90 minutes (design notes, section 4.4), and 110
       minutes since finding 17.
     - steps bench in CI, CPU time in the README results.
   * - 7
     - A 7 MHz typical target puts fast_hot at 11 to 12 MHz, where a 45%
       restored duty cycle leaves a half-period under the 40 ns clock.
     - Breaks model agreement and ring_frequency
     - Typical is aimed at 6.3 MHz at 1.0 V, the model gets a rising and a
       falling offset per phase, and the shortest restored half-period is
       held as a row.
     - tune bench rows ring_frequency and restored_half_period at every
       corner, and the crossings run outside CI.
   * - 8
     - One fixed feed value cannot hold 0.35% nonlinearity at all three
       corners by a first-order estimate, and the thresholds quoted in the
       plan were those of a 10 x 10 um device.
     - Breaks tuning_nonlinearity (estimate)
     - Feed resistance, ring length and current are chosen from a tune sweep
       at all three corners, and the threshold is read from a .dc sweep at
       the chosen length.
     - tune bench at every corner and with mismatch, the sweep recorded in
       the design notes.
   * - 9
     - At slow_cold and 1.0 V input the restorer's PMOS pair and its tail
       share about 0.59 V, which leaves a short-channel pair's tail in deep
       triode.
     - Breaks function at slow_cold
     - The pair is drawn at L = 1 um or more, and the tail holds 1.5 uA or
       more with 0.1 V across it at slow_cold.
     - tune bench row restorer_delay at every corner, and the restorer
       bench at slow_cold with 0.495 V common mode.
   * - 10
     - The spectrum is not corrected for the CIC's own response. At OSR 256
       the CIC passes an 11 kHz tone at 0.88 of its power but white noise at
       0.55, so a noise-limited converter of 62.5 dB reads 64.5 dB. At
       OSR 512 the second harmonic at 22 kHz loses 9.4 dB, so distortion
       reads about 7 dB low. These figures were confirmed by computing the
       third-order CIC's magnitude response at both ratios (power gain 0.882
       at 11 kHz and 0.55 for white noise at OSR 256, losses of 2.21 dB and
       9.37 dB at 11 and 22 kHz at OSR 512).
     - Passes dynamic_range_256 and the SNDR stretch row falsely
     - Each FFT bin is divided by the CIC's magnitude response at its
       frequency before signal, noise and distortion are summed.
     - The unit test test_equal_tones_read_equal, two equal tones at 11 and
       22 kHz passed through a bit-true third-order CIC, which read equal
       within 0.1 dB at both ratios.

3. Review of the first circuit
==============================

The rows below use the columns of section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Startup at 0.6 V with 10 mismatch samples at tt runs sample 10 with
       three waves in the ring (mode ratio 0.34), and tune locks sample 1
       into a mode 1.6 times too fast at 0.675 V.
     - Breaks function and both mismatch rows
     - Both are the three-wave mode, which a stronger latch keeps rather
       than kills. Each cell gets a small skip inverter pair driven from two
       stages back, which leads the fundamental and lags the harmonic
       modes, and the latch drops to 0.13 of the main widths at L = 0.7 um.
       Startup with 50 samples started every sample in the fundamental mode
       at tt and at slow_cold (schematic).
     - Project row startup_mode_mismatch (10 samples at tt) and the tune
       mismatch rows in CI. The 50-sample runs outside CI and every sizing
       attempt are in the design notes, sections 2.5 and 2.6.
   * - 12
     - Tuning nonlinearity reads 0.635% at fast_hot against 0.5%.
     - Breaks tuning_nonlinearity
     - The new cell was swept at all three corners. The schematic reads
       0.145, 0.487 and 0.241% at tt, slow_cold and fast_hot, and the
       extracted core 0.136, 0.356 and 0.063%. Slow_cold misses the 0.35%
       aimed at on the schematic.
     - tune at every corner and with mismatch in both sign-off
       configurations, on the extracted core.
   * - 13
     - The steps bench stops with "timestep too small" at every corner.
     - No figure for function, power or model agreement
     - Gear, KLU, a 0.1 ns maximum step, the supply on from the start and a
       fixed schedule whose start is checked from the record. Whole runs go
       through at every corner in 59 to 73 CPU minutes (design notes,
       sections 4.3 and 4.4).
     - steps at every corner in CI, with its CPU times in the README.
   * - 14
     - The auxiliary-buffer fault moves startup_mode only to 1.026.
     - Breaks the faults check
     - A planted inverted restorer, patched in the schematic and the layout
       script alike, is caught by restorer_delay at every corner. The
       auxiliary-buffer patch is caught by no row with the new cell and
       stays a listed miss on the pending list.
     - Faults check of signoff/ermo.toml (inverted_restorer), and the unit
       test test_fault_patch_applies. Design notes, sections 3.2, 3.3 and
       5.5.
   * - 15
     - The kit's model gives fingered ring devices another current, so a
       layout drawn with fingers is not the circuit signed off.
     - Breaks every ring row after extraction
     - Every device of the core is drawn as one finger of the schematic's
       width and length.
     - lvs in signoff/ermo_vco.toml, which holds w, l and ng, and the
       extracted tune rows.
   * - 16
     - tune, startup with mismatch and three steps runs take 70 to 80
       minutes of CI on 8 cores.
     - CI time
     - The steps runs are held to the 0.1 ns step that they need, tune keeps
       its windows sized per level, and the drawn core's configuration runs
       beside the main one while the steps runs hold three cores. The whole
       .ci/run took 95 minutes on 8 cores, over the 90 minutes aimed at,
       since the steps runs alone take 65 to 75 CPU minutes each.
     - The CI time in the README.

4. Review of the drawn core
===========================

The rows below use the columns of section 2. Findings 18, 21, 24 and 25
concern the model and the datasheet, which are not built yet, and stand on
the pending list with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The whole .ci/run took 95 minutes on eight cores. steps was the last
       bench, so its three runs started about 13 minutes in, and the two
       configurations each claimed every core. One steps run alone on
       another host took 85.8 minutes against its 90-minute limit.
     - CI time, and a time-out on a slower host
     - Listing steps first does not move it, because signoff starts the
       runs in the order of the rows, and the locked tune rows come first.
       The main configuration therefore takes every core but one and the
       drawn core's configuration the last, so that the 26 tune and
       startup runs ahead of steps clear sooner and nothing shares a
       core. The first
       window opens after a 1 us start limit, and three clocks in place of
       ten separate the windows, so a run is 341 clocks in place of 380.
       The limit is 110 minutes of wall time, and each steps run prints
       its CPU and wall minutes, which .ci/run lists. The whole .ci/run
       then took 97.4 minutes, still over the 90 aimed at. The sampled
       startup runs then moved behind steps under a bench name of their
       own, the main configuration took every core and the drawn core's
       configuration the idle ones at the lowest priority, and the restorer
       rows and their fault moved to the drawn core's configuration, so the
       steps runs start 8 to 9 minutes in and no rerun follows them. The
       whole .ci/run of 8ef4dae took 82.9 minutes. With the model and
       decimator rows in, the whole .ci/run of 384cbb6 took 93.8 minutes.
       The steps transient now runs ten nice levels above the other runs
       where the system allows it, the main configuration then takes two
       slots a core so that steps starts behind the three startup runs,
       and sign-off model runs leave out the OSR 256 amplitude curve. The
       whole .ci/run of c45e871 took 80.3 minutes, its steps runs starting
       5.3 to 6.8 minutes in, and that of 02465c0 took 76.6 minutes. With
       the band noise, the model in Verilator and the latch-length fault,
       the whole .ci/run of 4cd0649 took 83.1 minutes and 472.9 CPU
       minutes, and that of d609b42 76.4 minutes and 444.8 CPU minutes.
     - The CI time table in the README, with the CPU and wall minutes of
       every run and the nice level of each steps run. The design notes,
       sections 4.6, 7.7, 7.8 and 7.14.
   * - 18
     - On two cores one slot runs two steps runs back to back, past the
       120-minute CI limit.
     - Risk to a landing on a smaller machine
     - The cost cuts of finding 17. The README gives the CPU-minute sum of
       the whole .ci/run, from which the time on fewer cores can be read.
     - That sum in the README.
   * - 19
     - The skip inverters are the least that kills a seeded three-wave
       state, and the seeded runs were made on the schematic at tt and
       slow_cold only.
     - Yield risk with no measure
     - A modes bench starts the extracted ring with three and with five
       waves, the loops in antiphase, and reads the surviving mode.
     - Project row seeded_mode at every corner, and the crossings table of
       the design notes, section 6.
   * - 20
     - The readout and the adder had run only inside steps at the three
       CI corners, never at the crossings.
     - Untested corners of the kit-cell blocks
     - A readout bench drives the readout and adder alone with a seeded
       phase pattern through 15 kOhm and checks the count of every clock.
     - Project rows readout_count_errors and readout_counts_checked at
       every corner, and the crossings table.
   * - 21
     - The model's stage-delay mismatch was to come from the nominal tune
       sweep, which holds no mismatch.
     - The model would ignore mismatch
     - The model bench measures the edge offsets in its own sweep, and a
       sampled model row draws the mismatch at every corner.
     - Project row dynamic_range_512_mismatch (two samples at each
       corner), the edge offsets taken by ermo/tune.py's edge_offsets in
       the model bench's own sweep, and the unit test
       test_edge_offsets_move_counts_by_hand.
   * - 22
     - Ten mismatch samples of the restorer testbench spread the delay from
       7.72 to 13.50 ns at slow_cold, against a 10 ns project row with no
       samples.
     - Low, a static phase offset
     - Tune with ten mismatch samples at slow_cold on the extracted core:
       restorer delay 6.94 to 9.76 ns, duty cycle 49.2 to 51.8%, every
       tuning row met.
     - The design notes, section 5.6, and the datasheet, section 8.
   * - 23
     - The delay cell has two skip inverters beside the two main and two
       auxiliary inverters that the specification names.
     - Departure from the specification
     - Stated as a departure with its reason and evidence.
     - The pending row delay_cell_skip_inverters, the design notes,
       section 2.5, and the datasheet, section 8.
   * - 24
     - The ring draws about 120 uA from the input at 1.0 V, so the 100 ohm
       source costs about 1.2% of gain, and the extraction holds no gate
       resistance.
     - A user sizing the driver lacks the figure
     - The datasheet's pin table gives the input current and resistance,
       and its layout section states that extraction is capacitance only.
     - The datasheet, section 2.1 (input current and resistance at both
       ends of the range at every corner, which the tune bench prints) and
       section 7.
   * - 25
     - ``make sim`` runs steps for over an hour, prints no converter figure
       and fails on the model row that has no value yet.
     - Misleading main job
     - Once the model exists, ``make sim`` runs the model bench and
       ``make steps`` keeps the transistor run.
     - The Makefile's sim target, which runs the model bench at one corner
       in about 13 CPU minutes, prints its figures and draws the SNDR and
       spectrum plots, and the README's set-up commands.
   * - 26
     - The README described the first delay cell, and the design notes
       called the 10 ns restorer row the specification's.
     - Documents out of step
     - The README's block table gives the present cell and its skip ports,
       and the notes name restorer_delay as a project row.
     - The README, section 2, and the design notes, sections 5.2 and 6.
   * - --
     - Gear at the tune bench's 0.5 ns step moves fast levels by about the
       residual.
     - Figures approximate
     - Documents call the tt and fast_hot nonlinearity approximate
       and the fast_hot peak SNDR optimistic.
     - Datasheet sections 4 and 6, design notes section 5.4.

5. Review of the model
======================

The rows below use the columns of section 2. The figures come from model
bench runs (``signoff sim signoff/ermo.toml model --corner CORNER --samples
0``) on the extracted core, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The noise estimate integrates .noise of one cell from 100 kHz up, so
       none of the band's flicker noise reaches the model. An input-referred
       .noise of the rail voltage from 1 Hz puts 13.2, 8.8 and 15.5 uV rms in
       the OSR 512 band at tt, slow_cold and fast_hot, and the datasheet's
       dynamic range of 88 to 91 dB is quantization and white noise only.
     - Headline figure overstated by 8 to 11 dB
     - The noise bench runs that .noise from 1 Hz, the model bench fits a
       white floor plus a 1/f term, and ermo_input_noise adds both to the
       model's input as seeded sources, labelled estimates. The dynamic
       range at OSR 512 now reads 79.3, 82.4 and 77.8 dB, and 89.4, 89.5
       and 86.9 dB without the flicker term. The smallest margin, 3.8 dB at
       fast_hot, is above 3 dB, so no device grew.
     - The model rows at every corner and dynamic_range_512_mismatch, the
       unit tests of tests/test_input_noise.py (the generator's spectrum
       within 1 dB of its target over 1 kHz to 1 MHz, and not within it at
       a factor of 2) and tests/test_noise.py (the fit), the latch-length
       fault, and the datasheet, section 4.1. Design notes, section 7.9.
   * - 28
     - The best SNDR at tt and slow_cold lay at -12 dBFS, the lowest point
       of the sweep, so the true peak lay outside it, and the SNDR curve had
       no point between -60 and -12 dBFS.
     - Peak figure unbracketed
     - Peak SNDR is the best point of a grid from -30 to -0.5 dBFS that has
       a point on each side, and a best point at either end stops the
       bench. ``make curves`` sweeps -100 to 0 dBFS at both ratios and
       gives the amplitude where SNDR rises through 0 dB.
     - tests/test_sweep.py (a best point at either end fails, both
       orders, ties), the sndr_peak rows, and the curves of the datasheet,
       section 6, with the 0 dB crossing beside the dynamic range.
   * - 29
     - The README gave CI's 76.6 minutes without the specification's
       30-minute aim, and ``make sim`` printed nothing for 11.8 minutes.
     - Misleading documents and main job
     - The README states the aim, the measured time and its cause, and the
       model bench prints a line as its noise run, its sweep and each ratio
       end, which ``make sim`` shows.
     - The README, section 1.1, and a run of ``make sim`` at tt, which
       printed its four lines and took 5.8 minutes.
   * - 30
     - ermo/model.py, ermo/noise.py and ermo/readout.py imported the
       transient bench for its ngspice helpers, and it imported the model
       back.
     - Import circle
     - The helpers that start, wait for and check an ngspice run and read
       signoff's environment are in ermo/ngspice.py, and the clock and
       deck parts that the readout and steps benches share are in
       ermo/clocked.py. No module of ermo/ imports ermo/steps.py.
     - Reading the imports of ermo/ (only ermo/steps.py and the tests name
       steps).
   * - 34
     - On the old grid the slow_cold best point was the grid's end, and the
       feed-width fault, caught only by sndr_peak at fast_hot at the
       -12 dBFS end, would escape a wider grid.
     - Breaks the fault check
     - The grid reaches -30 dBFS, and the feed fault was run again on the
       new figures at every corner. It fails dynamic_range_512 at fast_hot
       by 0.09 dB only, so it stays a listed miss. The latch drawn at the
       kit's minimum length with the same W/L takes dynamic_range_512 5.7
       and 8.3 dB under its limit at tt and fast_hot, and is the planted
       model fault. The design is unchanged.
     - The faults check of signoff/ermo.toml (latch_length), the pending
       row fault_feed_width, and the design notes, section 7.12.
   * - 36
     - At slow_cold the 0.8 V level sits at a count of 3.00, where the
       undithered loop's idle tone enters the band and the in-band floor at
       -45 dBFS falls to 70 dB.
     - Field risk, not seen by the locked rows
     - ``make idle`` maps the in-band floor at -60 and -45 dBFS over one
       whole count at each corner. The locked rows stay at 0.8 V, and the
       datasheet says so. A dither is a design change for a later mode.
     - The map, its worst floors and the widths of the zones under 74 dB
       in the datasheet, section 9.


6. Review of the I/Q pair plan
==============================

The rows below use the columns of section 2. The pair is judged on its
schematic. Its figures come from ``signoff sim signoff/ermo_iq.toml BENCH``
runs, unless a row names another run, and section 8 of the design notes
gives each run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A pull limit of 10% of the expected step at 0.5 mV passes a lock
       range of about 2.1 kHz, whose wobble at an in-band beat caps each
       channel's dynamic range near 66 dB, and no pair row sees it.
     - Dynamic range lost in the field
     - iq_pull holds half the lock range at -84 dBFS referred to the
       input, and the pair model couples the two ring phases by the
       measured pull, with a row for each channel's dynamic range with both
       channels at -60 dBFS. The pull reads -96.8, -103.1 and -106.8
       dBFS at tt, slow_cold and fast_hot, and each channel's dynamic range
       77.9 dB or more. The model on the single
       channel's parameters with a 0.5% gain error lost 1.2 dB of dynamic
       range at a 127 Hz pull and 13.4 dB at 1 kHz, as the finding
       expects, and a nominal pair started in phase locks and loses
       nothing.
     - iq_pull, iq_dynamic_range_i and iq_dynamic_range_q at every corner,
       image_rejection at every corner and on two mismatch samples (whose
       model couples the rings by the pull at the iq_pull bound), and
       tests/test_pair.py (the coupling term: every clock's step is f + K
       sin of the phase lead, and rings 100 kHz apart wobble by their own
       K within 2%).
   * - 32
     - A held step shorter than one beat reads the phase difference that
       the run starts with, not the coupling.
     - Pull unmeasured
     - The beat run holds Q 20 mV above I from the start for 21 us, three
       beats at 150 kHz or more, and fits each ring's turn-by-turn
       frequency with the beat and its second and third harmonics, whose
       largest deviation is the pull whatever the start phase. The bench's
       floor, the same pair with ideal supplies and no coupling
       capacitors, reads -104.5 dBFS at tt, and the coupled pair read
       -106.5 dBFS before its decoupling capacitors and -96.8 dBFS with
       them in CI. The start is a figure of its own row, so a late start
       leaves the sweep's and the pull's figures standing. A pull at 22
       times the beat lies under the 0.2 ns step's jitter and is not
       resolved, which the pending list records.
     - iq_pull and pair_start, tests/test_pull.py (a known wobble reads
       back within 3%, a seeded edge jitter is rejected, the larger ring is
       picked in both orders, a record with fewer than three beats gives no
       pull but keeps its start, a late phase sets the start),
       tests/test_pair.py (rings without a beat leave the sweep's rows),
       and the pending row iq_pull_supply_harmonic.
   * - 33
     - Counted at measured rates, the pair's runs would take CI to 113 to
       128 minutes, past its limit.
     - CI over its limit
     - Every pair run was timed before it was added, and the slots and
       priorities of the three configurations were chosen together from
       the rates measured with about ten simulations side by side, after
       two runs that gave 26 slots on eight cores ran out of time (design
       notes, sections 8.7 and 8.8). One pair run holds the sweep, the beat
       run, the noise run and the model, so one sweep serves the gain, the
       pull's slopes and the model. The sweep's windows are 1.8 periods of
       the tune bench's slowest ring. Two mismatch samples run at tt with
       no beat run, and ``make pair-mismatch`` records ten at tt and two at
       each extreme. The Q feed fault is aimed at the tt row of
       iq_gain_mismatch alone, and pair_power comes from the pair_counts
       run. The steps bench counts 50 clocks a level instead of 100. CI
       gives five slots to the main configuration, three to the pair's
       and one at nice 5 to the drawn core's, and as root the steps and
       pair_counts transients run ten nice levels up and the pair's sweep
       and beat run five.
     - The CI run of 6ef7659: 82.7 minutes and 574.7 CPU minutes, SIGNOFF
       PASS from all three configurations. The run of 3b6c94f on a slower
       machine took 114.3 minutes and 779.6 CPU minutes, over the
       100-minute bound, with every run's CPU and wall minutes in the
       README, section 1.1.
   * - 35
     - A 50-clock mean is uncertain by one edge, 0.63% of the slow_cold
       span, and a 10 us start window costs about 116 CPU minutes a corner.
     - Row decided by the window's start
     - Each channel's count in every clock is compared with the restored
       edges between the clock's crossings, with an edge within 0.5 ns of a
       crossing allowed on either side, and each channel's mean with the
       noiseless model started from the record's ring phase at the clock
       before the window. The run has the supply on from the start and the
       steps bench's 1 us start limit. At tt in CI it found no count error
       in 150 clocks, a model error of 0.00% of span and 440 uW. At
       slow_cold the I ring starts after the limit, a listed miss.
     - pair_count_errors, pair_counts_checked, pair_counts and pair_power
       at tt, ``make pair-counts`` at the extremes, and
       tests/test_pair_counts.py (an edge near a crossing on either side,
       one wrong count, swapped channels, a late start, a mid-rail bit).
