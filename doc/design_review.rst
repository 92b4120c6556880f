Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the CPU time of the longest run) and recomputing its
budgets. Only faults that could be shown with a failing case were kept. A second
round read the fixed plan against the specification. This table keeps every
finding with its fix and the bench, test or run that covers it.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Noise budgeted at 27 C. At ss_hot res_high_po is 1.166 times higher and T
       1.143 times, so every thermal term grows by 1.15 and one reading came to
       15.7 uV against 15.
     - serious
     - Budget at ss_hot. Pair at 20 uA a side in weak inversion, tails and loads
       degenerated to at most 50 uS each.
     - ``noise`` bench at every corner (row ``noise``)
   * - DR2
     - Referring the OTA's noise through the integrator at each odd harmonic
       grows as k, so the harmonic sum diverges and the figure depends on where
       it stops.
     - serious
     - Only the noise of gm, commutator and bias is summed over the harmonics.
       The OTA and the dump switches are taken once, from a run in the dump
       state, as sampled output noise divided by G.
     - ``noise`` bench; ``tests/test_noise.py`` checks the post script against
       spectra with known answers
   * - DR3
     - CI time of about 220 CPU-minutes with faults, 123 minutes on 2 cores
       against a 120-minute limit.
     - serious
     - Budget of 180 CPU-minutes with faults. Signed bisection for the phase
       code, transients from the operating point, one ngspice thread a run.
     - ``.ci/run`` prints the time of each phase; the README records the whole
       run
   * - DR4
     - A strong-inversion constant-gm current goes as 1/(mu R^2) while Gm goes
       as 1/R, so a DAC sized for 5 mV at tt gives 3.8 mV at ss_cold.
     - serious
     - The bias is a weak-inversion beta multiplier (I = n UT ln K / R), so the
       DAC current tracks Gm and the input-referred span goes with UT only. The
       span is sized for 6.5 mV at tt.
     - ``dac`` bench at every corner (row ``dac_span``)
   * - DR5
     - Each split tail's output resistance shunts the degeneration by R/(2 r_t),
       five times more at 50 kHz, and moves the range ratio by 1.1%.
     - serious
     - Tails of L 4 um or more (r_t at least 7 MOhm at ss, 0 C), R2 sized with
       r_t included, input common mode 1.30 V.
     - ``gain`` bench (rows ``range_ratio``, ``range_ratio_typical``);
       ``gm_block`` prints r_t
   * - DR6
     - A gain code picked in each range can differ by one between ranges and
       put the ratio at 0.930.
     - serious
     - One gain code, from the 1 MHz reading, serves both ranges.
     - ``gain`` bench applies one code to both ranges
   * - DR7
     - A DC imbalance between the halves of gm peaks at dI (10 us)/C_int inside
       a 50 kHz window; 65 nA sigma clips a +20 mV input in 7% of parts.
     - serious
     - sigma(dI) at most 35 nA; the offset bench prints the peak excursion of
       its 50 kHz windows for every sample.
     - ``offset`` bench, 20 samples (``peak_excursion_mv``); its first whole
       run gave no figure, see the pending list
   * - DR8
     - The gm CMFB loop sees 14 pF while integrating but about 0.2 pF while
       parked, where its phase margin falls to 10 to 30 degrees.
     - serious
     - The CMFB output is held on a capacitor while parked; the bench prints
       the worse of both states.
     - ``stability`` bench (row ``gm_cmfb_phase_margin``)
   * - DR9
     - Gain and phase were trimmed before the offset, so a 0.4 mV offset left
       2% quadrature, and a DAC reset to code 0 pushed the null out of the
       span.
     - serious
     - DAC at midscale on reset; offset first, then gain, then phase.
     - logic reset test (row ``logic_reset``); ``quadrature`` bench reads each
       calibration input in both polarities, so no offset enters the null
   * - DR10
     - The range-ratio rows allowed a corner 2.01% from the typical ratio.
     - minor
     - Upper bound of 1.0149.
     - rows ``range_ratio`` and ``range_ratio_typical``

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The DAC kept driving the virtual grounds through hold and dump, so a
       5 mV trim in the 50 kHz range moved the output by 25 mV over the hold
       and the reading depended on when it was sampled.
     - serious
     - The DAC takes the retimed park (pk, pkb) and steers its current away
       from the virtual grounds outside integration.
     - ``offset`` bench reads each range at the start and at the end of the
       hold of its second window after a range switch and prints the worse
       (row ``offset_trimmed``); over its 20 samples of 2026-12-24 (``signoff
       sim``, commit e4f1503) the hold moved the reading by at most 1.7 uV at
       50 kHz and 3.5 uV at 1 MHz, input-referred
   * - R2-2
     - One code register served both searches, so the 50 kHz code overwrote
       the 1 MHz code and left 1.5 mV at 1 MHz.
     - serious
     - Two code registers selected by lf, both reset to 100000.
     - ``offset`` bench runs both searches first, then measures both ranges
       without searching again; the logic bench checks that each range keeps
       its code
   * - R2-3
     - The lead of the carrier clock over the carrier was not stated, and the
       delay line can only add lag.
     - serious
     - The carrier clock leads the carrier's zero crossings at the pins by
       10 ns, and every bench and the README use that value. It was set
       from the delay of the line at its middle code plus the drivers (about
       23 ns at tt), less the lag that the first, source-referred quadrature
       runs showed. With both calibration inputs referred to the pins, the
       trim picks codes 4 to 6 over the four corners, inside the 0 to 15
       range (sign-off run of 2026-12-24, ``--only spec``).
     - ``quadrature`` bench at every corner
   * - R2-4
     - The first decision of the start-up search could come before the
       common-mode loops settled.
     - serious
     - The logic runs four dump-and-integrate windows before the first
       decision of a search that starts within four windows of reset, and one
       before a later search (cal, or a range switch), when the loops have
       settled.
     - logic bench checks the warm-up windows; the ``search_powerup``
       bench runs the 1 MHz search from a dead supply, so every capacitor
       starts discharged, with reset released before the bias has settled, in
       three mismatch samples at tt (project row
       ``search_from_discharged_cmfb``, at most 0.5 mV)
   * - R2-5
     - The noise bench weighed the DAC at the carrier, where its 1/f noise has
       vanished, although DAC noise enters at baseband.
     - serious
     - The DAC's .noise contribution, reference included, is weighed by the
       window's sinc-squared and integrated from 10 Hz, at an end code.
     - ``noise`` bench (``noise_dac_uv``); ``tests/test_noise.py``

Third round
-----------

A review of the first cut as landed, before the corners are closed and the core
is drawn. The crossings outside the locked corners are in ``doc/crossings.rst``.
RV11 came with the behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The 1 MHz range read 1.4% (ff_cold) to 8.4% (ss_cold) below the 50 kHz
       range after one gain code (range_ratio 1.0165 to 1.0844, CI of
       0d0429c), while the transconductor alone gives 5.000.
     - serious
     - Traced block by block (2026-12-25, the gain bench's set-up at tt with
       zero-volt sources between the transconductor, the commutator and the
       integrator, and runs with an ideal transconductor and ideal switches;
       scripts in ``build/exp/``, not committed). Four causes:

       * The dump left 9.5% of a window's output for the next at ss_cold, and
         the commutator's standard-threshold gates were 27 kOhm on there. Both
         are lvt now (``doc/failures.rst``).
       * The bench itself: with 50 ns steps, 20 a period at 1 MHz, the
         trapezoidal rule integrates the commutated current about 0.7% short
         (about (pi/2N)^2/3 for N steps a half period). The 1 MHz gain read
         39.36 V/V with 50 ns steps, 39.64 with 10 ns and 39.65 with 5 ns,
         while the 50 kHz range, with 400 steps a period, did not move. The
         gain bench now steps 80 times a period.
       * In the commutated loop the transconductor gives 0.6% less in-phase
         current at 1 MHz than its DC Gm (31.46 against 31.65 uS), the same
         at 1.5 mV and 15 mV inputs, with 0.5 degree of lag; at 50 kHz the
         two agree within 0.03%. The charge into the virtual grounds is
         0.9999 of the charge that leaves the transconductor in both ranges,
         and the integrators' capacitance is the same in both, so the loss is
         inside the transconductor. Its mechanism is not found.
       * The DC ratio of Gm falls with temperature: 4.986 at ss_hot against
         5.000 at tt, as the pair's 1/gm grows.

       The degeneration is now 3 + 14 + 14 + 3 units of one res_high_po
       (RV10), which sets the DC ratio of Gm to 5.034 at tt and so takes up
       the transconductor's loss at 1 MHz. Gain bench after, on the
       extracted core (CI of 7cb93f6): 0.9989 at tt and 0.9988 to 1.0072
       (ss_hot) over the corners.
     - ``gain`` bench (rows ``range_ratio``, ``range_ratio_typical``) on the
       extracted core
   * - RV2
     - Offset sample 6 kept 1.51 mV because the comparator's set-reset latch
       took its other state in one time step; with the latch gone, half the
       samples still ended 0.5 to 1.6 mV off.
     - serious
     - No set-reset latch: the StrongARM holds its decision while strobed and
       the logic reads cmp in the middle of the strobe. The cause of both
       misses was the same: the StrongARM regenerated with a time constant
       near 0.1 ns, shorter than half the steps that ngspice took at the
       commutation edge, where the trapezoidal rule flips the sign of a
       growing mode each step. A long tail and 100 fF on each latch node set
       the time constant near 3 ns (decision in about 50 ns, read 450 ns
       later); bench sigma 2.09 mV.
     - ``offset`` bench, 20 samples in both ranges (row ``offset_trimmed``);
       cut runs of the 1 MHz search in samples 1 to 8 with every decision
       listed against the output's sign (``doc/failures.rst``)
   * - RV3
     - The main deck read the tissue 7.39% high at ss_cold against 0.24% at
       tt, within its row but untraced, and kept phase code 8 and gain code 4
       at every corner, where a user would trim first.
     - moderate
     - The cause was the dump's residual at ss_cold (RV1): the tissue window
       started from 9.5% of the calibration window's output. With the lvt
       dump the main bench reads 0.23% at ss_cold and 0.07% at tt (runs of
       2026-12-25). The main bench is now ``benches/main.py``: at each corner
       it runs the gain trim reading and the phase bisection as the gain and
       quadrature benches do (the phase at the gain code just picked), then
       ``benches/main.sp`` with both codes; the README says so.
     - ``main`` bench (rows ``main_function``, ``main_function_typical``);
       ``tests/test_main_bench.py``
   * - RV4
     - The drivers dropped pk for 1 to 2 ns in each dump, which a readout rule
       for short park pulses hid.
     - serious
     - The logic runs on clkd and changes each phase enable half a period
       away from the edges that it gates: int_en (phase 1) on falling edges,
       int_en2 (phase 2) on rising ones. The drivers delay the enables by an
       RC of about 2.5 ns and run the phases on clkd itself, so a phase edge
       is a clock edge and an enable never races one. The 200 ns rule is gone.
     - schedule check of every whole-circuit bench (RV8); ``drivers_block``
       gaps; the logic bench checks each enable against the dump and the
       window
   * - RV5
     - The strobe rose with the dump instead of inside the hold.
     - serious
     - The strobe rises on the clock edge that ends the window, fires the
       StrongARM once the commutator has parked, and stays up through the
       dump; the search reads cmp on the falling edge that ends the hold.
     - logic bench checks the strobe's edges against the window; ``main``
       bench plot
   * - RV6
     - ``.ci/run`` stopped when a simulator was missing.
     - minor
     - It installs ngspice, Icarus Verilog and make from Debian's packages
       when they are missing.
     - ``.ci/run``
   * - RV7
     - C_int is 16.1 pF per side at the middle gain code, where the
       specification says about 14 pF.
     - minor
     - Kept at 16.1 pF: 14 pF at 40 V/V needs Gm of 27.5 uS, whose 15% larger
       1/Gm refers the tail, load and DAC noise to the input and would put the
       noise row (14.60 uV at ss_hot in the first cut's CI, at most 15 uV)
       near 16 uV. The reason stands in the README's interface section.
     - ``noise`` bench at every corner
   * - RV8
     - A main run with skipped half-periods and three extra windows passed its
       row.
     - serious
     - ``readout.check_schedule`` refuses a run in which a window does not last
       n periods, holds other than n edges of each phase in turn, or does not
       follow the last by n + 1 periods, or in which a phase switches outside
       a window. Every whole-circuit bench runs it before reading.
     - ``tests/test_readout.py`` plants a skipped half-period, an extra window,
       a missing window and a stray phase, each of which must fail
   * - RV9
     - The stability bench broke both CM loops across plain 100 Ohm wire
       resistors, with 100 typed into its formulas. Drawing removes such
       resistors, which voids the three stability rows.
     - serious
     - Each break is a kit resistor, ``XRBK`` in gm and in the OTA
       (res_high_po, 5.73 by 0.52 um, about 100 Ohm, the shortest that Magic's rules take, labelled fy/fyw and
       vcm/vcmg in the cell). ``benches/stability.py`` finds the one resistor
       between those nets in the netlist that runs, schematic or extracted,
       simulates it alone at the corner (101.08 Ohm at tt) and sets it in
       ``benches/stability.sp``.
     - ``stability`` bench on the extracted gm; ``tests/test_stability_bench.py``
       (a missing, doubled or renamed break must fail)
   * - RV10
     - Every res_high_po device carries its contact resistance (255 Ohm at
       1.41 um), and LVS merges series resistors without comparing bodies, so
       a layout that splits R1 and R2 differently from the schematic moves
       the range ratio while LVS passes.
     - serious
     - design/gm.spice holds the layout's segmentation: R1 is 3 + 3 and R2
       14 + 14 units of one 1.41 by 16.0 um res_high_po, the tail and load
       resistors 5 and 6 units of one 5.73 by 72.86 um unit, the CMFB
       resistors 8 units of 1.41 by 66.73 um. The layout draws exactly these
       units. The counts set the ratio; the unit length sets Gm (31.8 uS at
       tt) and, with the pair's 1/gm, the DC ratio of 5.034 (RV1).
     - ``gm`` configuration (row ``gm_ratio`` on the drawn cell); ``gain``
       bench
   * - RV11
     - The suggested model fault, a degeneration segment of the wrong length,
       moves Gm in the model and in the transistors alike, since both read the
       patched block. The gain trim then hides it and only the range ratio,
       a long bench, catches it.
     - serious
     - The circuit fault sits where the model has no parameter. The review's
       example, an OTA cascode gate on the wrong bias line, was tried first
       (model bench's reading at tt, 2026-12-25): the NMOS cascodes on vbn
       read 39.36 V/V, the PMOS cascodes on vbp 39.43, one PMOS cascode on
       vbp 39.49, against 39.67 clean, so the model's error rose from 0.24%
       to at most 1.0%, inside the 2% row. The folding stage keeps enough
       loop gain for a 16 us window. The planted slip is one OTA load
       capacitor returned to vgp instead of vss, which puts 2 pF across one
       side's C_int: the reading falls to 37.41 V/V (-5.7%), and the model,
       which takes C_int from intcap alone, does not follow.
     - [[fault]] ``tests/faults/ota_load_return.patch`` on ``model_agreement``
       at every corner
   * - RV13
     - The planned layout fault exchanged two common-centroid units, which
       LVS (parallel devices merged) and every other check pass.
     - moderate
     - The layout fault is a connectivity slip: in the capacitor array's
       track table, trim bit 0's top-plate stub is put on the main array's
       bus track, which joins the bit's trim node to the virtual ground. LVS
       fails (a MIM group missing on vop/von, extra switch terminals on
       vgp/vgn); DRC passes.
     - [[fault]] ``tests/faults/intcap_trim_track.patch`` in the intcap
       configuration
   * - RV12
     - The sign-off took 79 minutes on 8 cores, against an aim of 30 and a
       ceiling of 40.
     - serious
     - First attempt (commit 98539df, 104 minutes): shorter schedules (one
       window a polarity in the gain trim, three phases a phase trial, one
       switch in the offset bench, one warm-up window for a search after the
       analog has settled). Second attempt (commit 0d0429c, 62 minutes, 242
       run-minutes): the step guard is gone, its causes mended (RV2, RV4); the
       offset bench steps up to 1 us at 50 kHz; CI runs four simulations at a
       time, since the transients are bound by memory and eight side by side
       each ran 5.7 times slower than one. Still over the ceiling: the offset
       bench is 156 of the 242 run-minutes (20 samples of about 8 minutes,
       five rounds of four). Next levers, measured but not yet made: two
       warm-up windows after reset instead of four if the dead-supply run
       allows it, the 1 MHz read-back of the offset bench without the switch
       back, and a phase trial without its unexcited first window.
       Third attempt (commit 8e5e36f, 30.6 minutes, 223 run-minutes): KLU for
       every run, the offset deck's 100 ns step marks only over its gain
       window, and the number of runs at a time measured on the machine
       (``radsync/jobs.py``). The main bench's own trims (RV3), the drawn cells
       and the gain bench's finer steps then took the CI of 2858ca6 to 49.5
       minutes (346.6 run-minutes: offset 184.8, main 70.3, quadrature 38.3,
       gain 22.8, search_powerup 20.1). Fourth attempt (this commit): the
       extracted cells are simulated with their parallel fingers merged and
       tied-off dummies left out (``radsync/netlist.py``; a 20 us cut of the
       main deck took about 15% less), the gain and phase trials read from the
       first window after the operating point (one window less a run, within
       0.04%), and CI starts half as many runs again as the probe's count, so
       that the main bench, which the sign-off starts last, overlaps the
       offset samples. Measured and not made: device bypass (20.1 to 10.9 s
       on the cut, but the 50 kHz gain 8.4% high), and two warm-up windows
       after reset instead of four (the same codes in three dead-supply
       samples of one draw, but 0.7 to 2.5 mV left in three samples of
       another, where four leave 53 to 184 uV). The CI of 7cb93f6 took 44.6
       minutes (302 CPU-minutes against 349): still over the ceiling, so the
       row stays open as a failure. The main bench started 26 minutes in and
       ran about 17 minutes a corner; next are the main bench's own cost (its
       phase trials and its start-up search) and the delay line, which is
       about half of each 1 MHz time point's device work (a 20 us cut with the
       delay line replaced by one kit buffer took 10.6 s against 20.1 s).
       The CI of 87ba69e, which adds the model bench at four corners, its
       fault's four reruns and the logic flow and changes no cost lever, took
       38.9 minutes (264.5 CPU-minutes): within the ceiling, over the aim.
       The same benches ran faster than in the CI of 7cb93f6, so the
       difference is the machine's speed or load, and the row stays open.
       The CI of 221b6c2, with the fourth round's changes (four more main
       windows, one more gain run in each quadrature search, four nominal
       comparator runs, and one gain run fewer where the trim keeps code 4),
       took 36.0 minutes (250.5 CPU-minutes, 336.3 run-minutes), and the CI of
       6b99aa9, with the same benches, 34.9 minutes (242.3 CPU-minutes). The
       row stays open. Fifth attempt, a delay line of one stage, in RV22: not kept.
       The CI of df176a8, with the four stages and the logic's change of RV23, took
       33.5 minutes (230.0 CPU-minutes, 306.8 run-minutes), and the CI of 0278701,
       with the same benches, 36.8 minutes (255.2 CPU-minutes); the row stays open.
     - CI prints each bench's run time; ``signoff/pending`` row
       ``cpu_budget``

Fourth round
------------

A review of the design as landed with the drawn core: the offset search, the input
common-mode range at its top, the crossings still open, what the main bench can see of the
residual offset, and the gain trim's wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV14
     - The offset bench (CI of f29e751, tt, 20 samples) left 35 to 266 uV after the search,
       five samples over the 200 uV stretch bound. In samples 6, 8, 10, 14 and 19 the
       offset at the middle code was -11 to 58 uV, yet the search ended one code below
       and left 193 to 266 uV.
     - moderate
     - Traced with the bench's own decks at those seeds (2026-12-25, comparator nodes
       saved). Every decision matched the sign of vop - von when the comparator fired,
       except those within -0.35 to +2.4 mV of zero at the output, which the comparator's
       own offset (2.09 mV sigma, about 53 uV at the input, mean -0.11 mV) decided at
       random. There was no systematic bias: the hold droops at most 0.4 mV at the output
       before the bench reads it, the input short moves the output at most 0.4 mV, and the
       middle code splits the DAC's units 32 against 32. On top of the comparator, a
       search on signs leaves up to a whole step (204 to 222 uV at the input) on one side.
       A half-step cell in the DAC was tried first and dropped, because mismatch widened
       the step at the 31 to 32 carry (+0.47 LSB in sample 2, which kept 215 uV). The
       comparator's input pair is now 2 x 32 um2 (sigma 1.11 mV), and the check window
       integrates half its periods at the code found and half at the next code up, and
       keeps the nearer code. No window is added. Over the same 20 samples (untrimmed
       mean -108.3 uV, sigma 183.9 uV, as in CI) the residual is 5.8 to 141.9 uV, and the
       five samples above leave 5.8 to 68.5 uV (``signoff sim`` on 7dddca2 with the
       change, before the CMFB change of RV15). The routed logic has 1.375 ns of setup
       slack.
     - rows ``offset_trimmed`` and ``offset_trimmed_stretch`` (20 samples); CI prints the
       untrimmed mean beside the sigma (``radsync/spread.py``); logic bench
   * - RV15
     - The input common mode is given as 1.25 to 1.35 V, but the headroom row judged only
       1.25 and 1.30 V. At ff, 1.7 V, 70 C the transconductor's input pair had
       vds - vdsat = -15.4 mV at 1.35 V, and at ss_hot 10.3 mV was left.
     - serious
     - The pair's drains sat at vxref (0.52 vdd) while its sources follow the input. A
       larger Vgs took its margin from the tails, and a higher vxref would also lift the
       OTA's output common mode. The CMFB's vxref-side sense devices are now three fingers
       against one (drawn again, DRC and LVS clean), so outp and outn settle 50 to 70 mV
       above vxref. The headroom bench takes the least margin over all three common modes:
       62.8 mV at ss_hot, 31.8 mV at the worst crossing. At tt the gain reads 39.674,
       39.642 and 39.565 V/V at 1.25, 1.30 and 1.35 V (``doc/crossings.rst``).
     - row ``headroom`` (``operating_point.toml``) at every corner; crossings in
       ``doc/crossings.rst``
   * - RV16
     - At ss, 1.7 V, 0 C with typical passives the DAC bias seemed to creep from 0.918 to
       0.939 uA after the 1 us ramp, so the start-up bench gave no settling time.
     - moderate
     - Traced: no node is slow. The devices' currents sit at the operating point
       (0.9528 uA) from 2 us, while the current through the bench's sense source alternated
       from step to step under the trapezoidal rule, with a decay of about 38 us. The
       bench's measure also took the last crossing of the band in either direction, which at
       ss_cold and ss_hot was the current leaving it (0.42 and 0.45 us printed). The bench
       integrates with Gear's rule and takes the last time point 1% or more off, and reads
       2.89 to 4.23 us over the locked corners and the four crossings. The bias is unchanged.
     - row ``bias_startup``; ``tests/test_startup_bench.py`` (a known settling time, and a
       current still moving at the end, which must fail)
   * - RV17
     - The transconductor's held CMFB gate was checked for a 10 us park, and a 50 kHz park
       lasts 20 us, with the hold diodes leaking most when fast and hot.
     - minor
     - Measured over one 20 us park at ff, 70 C: 1.88 mV of droop at 1.9 V (1.8 to 2.8 mV in
       three mismatch samples) and 0.82 mV at 1.7 V, with the output common mode starting
       the next window 36.6 and 17.9 mV low. A droop moves the next 50 kHz reading by at
       most 46 uV at the output per mV, about 0.01% of full scale against the 0.1% that
       would need a mend. The hold is unchanged and its comment gives these figures.
     - park decks outside CI (``doc/crossings.rst``)
   * - RV18
     - The quadrature bench searched the phase at gain code 4 whatever the corner, where
       the trim procedure and the main bench search at the gain code just picked.
     - minor
     - The quadrature bench reads the gain at the middle code first and searches at the
       code that it picks, through the same function as the main bench. At tt it picks
       code 4 and reads 0.569% (the same codes as before); one more run of about 50 CPU-s a
       corner at tt (325 CPU-s for the bench at tt). In the CI of 221b6c2 the bench
       read 0.11% to 0.63% (tt) at the codes that it picked.
     - row ``quadrature`` at every corner
   * - RV19
     - The comparator took 1.9 uA at ff when strobed every 1 us, over the plan's 1 uA
       budget, and the budget's basis was not settled.
     - minor
     - The plan gives the budget at one strobe a window, as the logic strobes. The
       comparator bench integrates the comparator's own supply over one window of each
       range with the strobe that the sequencer gives (1 us every 17 us at 1 MHz, 20 us every
       100 us at 50 kHz) and prints the worse: 0.037 to 0.094 uA over the locked corners,
       0.115 uA at the worst crossing. Most of the charge flows while the latch regenerates
       from near balance. The decision time is now read in the 1 MHz window run, because at
       ss_hot the latch at zero input takes 106.6 ns, longer than the short runs' strobe.
     - project row ``comparator_current`` at every corner
   * - RV20
     - The main bench calibrated on the reference and read a tissue of the same in-phase
       amplitude (15 mV), so the residual offset cancelled in the ratio. With 0.22 mV
       left, a 7.5 mV input reads about 1.5% off after that calibration.
     - serious
     - A reading is the difference between an excited and an unexcited window
       (``doc/trim.md``). The main bench reads the reference, tissue 1 and a second tissue
       of 7.3 mV in phase (300 Ohm beside 200 Ohm and 4 nF), each first unexcited for one
       window, and its rows judge the worse tissue. Four windows more (19 against 15, 326
       against 258 us); the main deck took 6.2 minutes at tt against 5.0 in the CI of
       0cc4e2f. At tt (2026-12-25, before the CMFB change) the unexcited windows held
       204 uV of input-referred offset, and the tissues read 0.010% and 0.127% off. In the CI of 221b6c2 the
       unexcited windows held 3 to 6 uV, and the worse tissue, always the second,
       read 0.215% (tt) to 0.488% (ss_hot) off.
     - rows ``main_function_typical`` and ``main_function``; ``tests/test_main_post.py``
       (an offset that must drop out, the worse tissue picked in both orders, a missing
       window that must fail)
   * - RV21
     - A trim bit wired to the wrong unit, or two bits exchanged, gives a code whose gain
       misses 40 V/V by up to a whole step, and every row passed that.
     - serious
     - The intcap bench measures C_int of both sides at all eight codes and prints the
       largest deviation of a code's step from the design step that the gain trim assumes.
       A project row holds it within 5% (a 5% step error moves the trim's prediction by at
       most 2.4% four codes away). The drawn cell reads -1.81 to -2.21% over its three
       corners, the schematic 0.16% at tt. A planted fault exchanges bits 1 and 0 in the
       schematic and the layout alike, which LVS passes, and the row catches it at -202%.
       The gain bench prints the trimmed gain's distance from 40 V/V (-1.07% at tt).
     - row ``cint_code_steps`` (``intcap.toml``); [[fault]]
       ``tests/faults/intcap_trim_bits_exchanged.patch``

Fifth round
-----------

A review of the sign-off's cost, as the architecture's cost section asks (where a 1 MHz
time point's work goes, and which block sets it), and of a range switch during an offset
search.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV22
     - The clean-clone CI of 6b99aa9 took 34.9 minutes on 8 cores, over the 30-minute aim
       (RV12). On a 40 us cut of the offset deck at tt (the start-up search at 1 MHz,
       ``rusage all``), the whole circuit took 34,795 Newton iterations and 36.2 s; with the
       delay line replaced by one kit buffer, 19,291 iterations and 17.6 s. The four
       binary stages put eight slow ramps and their restoring edges after every clock
       edge; the drivers' hold-off timers and late-fall cells were worth at most 14% (the
       same cut without them, which breaks the non-overlap).
     - serious
     - Tried and not kept (fifth attempt of RV12): a delay line of one current-starved
       stage, with the code's capacitors on both starved nodes as banks of 1, 2, 4 and 8
       repeated MIM units behind transmission gates scaled with them. As a block it was
       better (at tt 5.8 to 35.8 ns, steps 1.45 to 2.26 ns against 1.13 to 2.92), the cut
       took 19,721 iterations and 19.1 s, an offset sample at tt 214 CPU-s against 293,
       and the clean-clone CI of 531d421 took 23.9 minutes (166.7 CPU-minutes, SIGNOFF
       PASS). But that CI read quadrature 1.928% at ss_cold, against 0.43% for the four
       stages, with a jump of 1.69 V/V in G_Q between phase codes 4 and 5 where the clock
       path gives 2.8 ns. Run again with a 2.5 ns largest step, codes 4 and 5 read G_Q of
       +0.231 and -0.230 V/V (0.56%) against +0.786 and -0.902 at the benches' 50 ns: the
       whole-circuit runs stepped over the drivers' edges (p1 rose within one step of 1.8
       to 9 ns), so the saving came in part from edges that the simulator no longer
       resolved. The four stages read the same trials within 0.06 V/V at both steps
       (+0.546 and -0.174 at 50 ns, +0.488 and -0.192 at 2.5 ns, phase codes 5 and 6 at
       ss_cold), so the line stays as it was, and cpu_budget stays pending.
     - ``signoff/pending`` row ``cpu_budget``; the trial reruns above (2026-12-25, outside
       CI, on the decks of the CI of 531d421 and of ``signoff sim`` on 5f9dc21)
   * - RV23
     - A range switch during a search left the abandoned range's register at a
       half-decided code: 40 where its earlier search had left 53 in the 1 MHz range, and 8
       for 39 in the 50 kHz range (logic bench), and done does not say which range it was.
     - moderate
     - At the start of a search the logic keeps the range's code in one more register
       (kept_code, six flip-flops); a range switch during the search gives it back to the
       range left, and a cal that rises again in the same range keeps it. The logic bench
       checks the code of the range left after each of its two switched searches (43 cases,
       0 failed; the RTL before this change fails both new cases). The routed logic
       (``make flow``, 2026-12-25) has 1.17 ns of setup slack, 0.081 ns of hold slack, 555
       cells and 10,888 um2, against 1.375 ns, 0.092 ns, 473 cells and 9,328 um2 before,
       and the same in the CI of df176a8, where the logic bench ran 43 cases with 0 failed.
       ``doc/trim.md`` says that done still names no range.
     - row ``logic_bench``; rows ``logic_setup_slack``, ``logic_hold_slack``

Sixth round
-----------

Runs of the whole-circuit benches at b6a268b, outside CI, with the solver's settings
changed one at a time. They found that the transient figures moved with those settings
by about as much as the accuracy that the complex mode's rows (a few tenths of a percent,
a tenth of a degree) must show. The same round stated the trim order as the benches run
it: every gain and phase trial is a difference of windows, so the system stores both
codes, found once at test, and the logic searches the offset at every reset with them
set, which is what the main bench runs (``doc/trim.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV30
     - The main deck gave ``tran`` no largest step, so ngspice took the 50 ns print step:
       at tt its reference read 39.21 V/V where the gain bench (12.5 ns steps) reads
       39.53, and its tissue errors moved by 0.2% with the solver's settings. The model
       bench's offset-free 1 mV reading sat 0.65% below its 10 mV reading at reltol 1e-3
       and 0.15% above it at 1e-5. Runs for the fix then found a larger error: at
       ngspice's truncation-error factor of 7 the commutation edges of a whole-circuit
       run came out about 2 ns early. At tt and phase code 7 a phase trial read G_Q of
       +0.42 V/V with the benches' settings and -0.10 V/V at reltol 1e-4, so the
       quadrature bench read 0.80% at code 8 where tighter runs read 0.25% at code 7,
       and the model's clock path deck read every code 0.8 to 1.8 ns short.
     - serious
     - A figure counts once reltol ten times tighter and half the largest step move it
       by less than a tenth of its limit. Every whole-circuit transient bounds its step
       at an 80th of a 1 MHz period and sets reltol in the deck; ``--at tighten=1``
       runs the check (``make convergence``). The model's clock path deck runs at trtol
       1 with a 0.1 fC charge floor, at the CPU that it took before. Of the figures that
       rows judge, all but two converge at trtol 7. The quadrature bench's does not:
       its phase trials converge at trtol 1 (0.31% at tt and 0.72% at ss_hot, moving
       0.01 and 0.11 points), but a trial then takes 2.5 times the CPU, and the
       clean-clone CI of 82d641f took 43.3 minutes, over the 40-minute ceiling. Three
       cheaper settings were tried on the trial at code 8 and tt, whose converged G_Q
       is -0.61 V/V: trtol 2 read -0.43, a step of 25 ns at trtol 1 read -0.57, and a
       charge floor of 0.01 to 0.1 fC with trtol 2 or 3 read -0.51 to -0.61 at 1.6 to
       1.7 times the CPU of trtol 1. The bench keeps trtol 7, ``--at phase_trtol=1``
       gives the converged figure, and both stay on the pending list. The main bench
       keeps trtol 7 in its trials and its deck alike, so the code that it picks nulls
       the clock path that its deck simulates, and its reading converges. The offset
       figure of sample 1 at ss_hot does not converge either: the check window chose
       code 30 with the benches' settings and 31 with the tighter ones, in both ranges,
       while the untrimmed offset moved by 2.4 uV, so the figure moved from 155.6 to
       103.4 uV. A choice that close is decided by the solver's error, and both codes
       meet the row. Runs at reltol 1e-5 are not used: the operating point fails there.
     - ``doc/convergence.rst`` (``make convergence``); rows ``quadrature``,
       ``main_function``, ``main_function_typical``, ``gain_1mhz``, ``gain_50khz``,
       ``range_ratio``, ``range_ratio_typical``, ``offset_trimmed``,
       ``model_agreement``; the clock path deck of c5095aa at tt rerun at reltol 1e-4
       and half its step, every code within 0.01 ns (outside CI, 2026-12-26)

Seventh round
-------------

A run that held the codes found at test, outside the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV31
     - Codes trimmed at 1.8 V, 27 C and held read +2.37% quadrature at 1.7 V, 70 C; the
       starving current rose 11% hot.
     - serious
     - Four fifths of it from vdd through res_high_po.
     - rows ``quadrature_held_*``; ``make held-quadrature``
