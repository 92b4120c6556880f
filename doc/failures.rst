Design failures
===============

Each failure met while designing, with its cause and its fix. The newest is last.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - A second ``tran`` in one ngspice run left the Icarus co-simulation with no ports
       (``mismatched XSPICE/co-simulator input counts: 2/0``) and the logic silent.
     - The Icarus library behind ``d_cosim`` cannot be started twice in one process.
     - Every deck that runs the logic holds exactly one transient. Trim searches that need
       several runs (gain, phase) are command benches that start one ngspice per run.
   * - The logic stayed silent in the whole-circuit transient: dump, int_en and strobe never
       rose, and the integrator railed. Later the same happened in a 50 kHz run.
     - rst_n was low from time zero and released before the first clock edge. Icarus saw no
       falling edge on rst_n, so the asynchronous reset never ran and every register stayed
       unknown. A clock edge during reset hid this at 1 MHz.
     - Every bench drives a reset pulse: rst_n starts high, falls at 100 ns and rises at
       2.25 us.
   * - A whole-circuit transient ran at about 3.5 s per simulated microsecond, so a 258 us
       reading took 15 minutes.
     - ngspice lowers trtol from 7 to 1 for the whole circuit as soon as any XSPICE device is
       present, which multiplies the time points in smooth stretches.
     - ``set xtrtol=7`` before every transient that holds the logic.
   * - The first gain reading came out at 29 V/V instead of about 40. Some periods integrated
       only one half, because p1 or p2 was skipped and pk pulsed during integration.
     - The retiming flip-flops of the drivers (kit cells) changed state in one time step
       while their clock was steady. The cell alone is clean, and so is the whole circuit
       with a 1 or 2 ns step; with the default step control the latches flipped, and a
       breakpoint every 2 ns after each clock edge (benches/fixtures/step_guard.spice) cured
       most but not all of it. An own flip-flop with only junction capacitance flipped the
       same way.
     - The drivers use an own static flip-flop with 30 fF on each storage node, which holds
       its state through the whole-circuit transient; the step guard stays in the benches.
   * - The extractor read a pure carrier 0.8% low from a transient with a 50 ns step.
     - It interpolated linearly onto a uniform grid, and 20 points a period lose that much.
     - A weighted least-squares fit on the simulator's own points, exact for a pure carrier.
   * - The noise post script found no DAC noise.
     - ngspice names MOSFET contributions ``onoise.m.x...`` with dotted parts, and resistor
       contributions ``onoise_r.x...`` with underscored parts. Only the second form was read.
     - Both forms are read, and a test holds one of each.
   * - The comparator showed a systematic offset of -2.6 mV without mismatch.
     - The set-reset latch loaded the two StrongARM nodes differently, depending on the
       previous decision.
     - Inverters between the StrongARM nodes and the latch give both sides the same load.
   * - The delay line's rising and falling edges differed by about 40 ns at some codes.
     - The trim capacitors were switched at the bottom plate, so deselected plates floated,
       and one select polarity was inverted.
     - Top-plate transmission-gate switches with the right polarity; the duty cycle now
       stays at 50 +- 0.1%.
   * - The integrator's switched-capacitor CMFB had no defined DC output level in an
       operating point, and the gm CMFB's held gate drifted while parked.
     - A switched-capacitor loop alone sets no DC level, and the hold node has only
       leakage to hold it.
     - A slow 20 nA common-mode keeper in the OTA, and antiparallel diodes across the gm hold
       switch that keep the held gate within about 2 mV.
   * - With the clock leading the carrier by 23 ns, the phase trim found its null at code 14
       at tt and would have needed code 17 or more at ff_cold, past the end of the 4-bit
       range. A first correction to 36 ns moved the null the wrong way (code 8 read twice
       the quadrature).
     - The lead was set from the delay line and drivers alone, and the signal path lags by
       about 13 ns at 1 MHz, so the commutation must come that much later. The first
       correction took the lag for a lead.
     - The lead is 10 ns, the middle-code delay less the lag of the signal path. Read
       against the pins, the trim now picks codes 4 to 6 over the corners.
   * - The quadrature row read about 4% at every corner although the trim had nulled the
       bench's quadrature reading.
     - The reference set-up turns the source's phase by about 5 degrees before the pins, so
       the quadrature input carries an in-phase part, and nulling its reading left a
       quadrature response of 4 to 5% of the in-phase one, referred to the pins.
     - The bench measures each calibration window's in-phase and quadrature input at the
       pins and solves the hold values for both gains (``readout.pin_gains``); the trim
       bisects on the pin-referred quadrature gain.
   * - The first run of the pin-referred quadrature bench climbed to code 15 at every corner.
     - The response to a quadrature input falls with the code (a later commutation answers
       a leading input with a negative output), and the bench handed the bisection that
       response with its sign, so every trial looked too early.
     - The bisection reads -G_Q / G_I, the commutation's lag, which rises with the code;
       ``tests/test_quadrature_bench.py`` runs the search on a model with a known null.
   * - The offset bench gave no figure in the first whole run.
     - Its deck stopped at 1632 us, before its 50 kHz read-back window ended.
     - The deck runs to 1772 us, through two 50 kHz windows after the switch back.
   * - The offset read back at 1 MHz after the 50 kHz search came to 0.65 to 0.87 mV in the
       first four samples, while the window before it read 0.06 to 0.26 mV.
     - The bench's schedule put the gain reading's excitation 1 us early: after the switch
       back the logic's windows dump at 1452.5 us + k 17 us, not at 1451.5 us, so each
       excitation spilled into the last microsecond of the window before it, the read-back
       window among them. The first whole run's "first window after the switch" reading of
       0.78 mV was the same spill.
     - Each excitation starts at the rising clock edge half a period before its window's
       dump. The post script refuses a read-back window that carries any excitation and a
       gain reading whose two polarities differ by more than 1%, and its tests plant a
       spill both ways. Each range is read in its second window after the switch, as the
       specification gives a range switch two windows; the first is printed too.
   * - In offset sample 6 the 1 MHz search ended at code 23 where 29 to 31 was due, leaving
       1.51 mV.
     - At the window of code 24 the comparator decided correctly (output +48.5 mV), and its
       output latch of two kit NOR2 cells then changed state within one 1 ns time step at
       the clock edge that ends the dump, with strobe and inputs steady, just before the
       logic read it. A latch cannot do that; it is a bistable taking its other state in a
       large time step, as the drivers' kit flip-flops did. The strobe also rises with the
       dump rather than inside the hold.
     - The set-reset latch is gone. The strobe rises on the clock edge that ends the window,
       is gated in the comparator by the commutator's park, and falls on the edge that ends
       the hold; the logic reads cmp on that edge, while the StrongARM still holds its
       decision. No static latch is left in the analog.
   * - The first offset and quadrature runs of the whole sign-off failed as time-outs.
     - Every bench had the tool's default limit of 30 minutes, and an offset sample
       (1772 us with the logic) or a trim bench of five runs takes longer when every core
       is busy.
     - The long transients state their own limit (60 or 120 minutes) in the configuration.
   * - The drivers dropped pk for 1 to 2 ns at the clkd falling edge after each window's
       last phase, which made a 2 ns window in the dump.
     - The phases ran on a copy of clkd delayed 0.47 ns (a dlygate4sd1 and a buffer),
       while the enable of phase 2 changed about 0.9 ns after the same edge (measured in a
       22 us cut of the main deck at tt). Phase 2 was requested for a moment, and the
       non-overlap core released park before the request went away. The retiming
       flip-flops had the same race.
     - The logic now drives both enables from clkd (int_en on rising edges, int_en2 on
       falling edges), and the phases run on a copy of clkd delayed about 2.5 ns by an RC
       like the hold-off timers'. The benches refuse any window that is not on the
       sequencer's schedule, so a glitch window now fails the run instead of being skipped.
   * - Without the step guard the drivers' flip-flops and the comparator's latch took their
       other state, and an attempt to drop the guard once the analog latches were gone
       still gave wrong timing.
     - ngspice's step control (trtol 7) lets one time step of 2 to 8 ns cover a whole
       clock-edge cascade. In a 22 us cut of the main deck at tt with no guard, clkd and its
       delayed copy crossed in the same step, and the time from clkd to the rise of p1
       varied from 1.0 to 6.3 ns between periods; a bistable solved over such a step can
       land in either state. A guard on clkd alone (five breakpoints 2 ns apart) left the
       delay line's output scattered over 3.4 ns. A looser charge tolerance
       (chgtol 1e-13) made 8 ns steps across the edges. trtol 3 still missed the edges,
       trtol 1 took twice the guard's time (61,000 iterations against 32,000), and device
       bypass took 350,000.
     - The analog holds no static latch any more (see the two rows above), so its state no
       longer depends on the step control. The guard stays: with it, clk to clkd repeats
       within 0.14 ns and clkd to p1 within 0.4 ns, and without it the offset search of
       samples 1 and 2 at tt ended 0.52 and 2.03 mV off where the guarded runs left 94 and
       95 uV (``signoff sim`` of the offset bench with and without the guard, 2026-12-24).
   * - With the strobe inside the hold, the start-up search of the main bench at tt ended
       0.79 mV off, while the same run without the step guard ended within 0.02 mV.
     - The search read cmp on the falling edge that also lowered the strobe, so the
       decision and the StrongARM's reset were about 1.5 ns apart. The co-simulated logic
       runs in 1 ns ticks and cannot step back when ngspice rejects a time step, so that
       margin is not safe in simulation.
     - The strobe stays up through the dump and falls on the next rising edge, half a
       period after the search reads cmp. The main bench's search then ends within
       0.03 mV at tt, and its calibration gain (39.00 V/V) agrees with the gain bench.
   * - With the strobe inside the hold, offset samples 3 and 4 at tt end their 1 MHz search
       three and four codes from the null (0.64 and 0.89 mV); in the clean-clone CI of
       commit 98539df 8 of 20 samples ended within 0.5 mV.
     - The StrongARM did not resolve. Runs of the 1 MHz search cut at 190 us (samples 1 to
       8 at tt, with and without the step guard, 2026-12-24) show cmp low after windows whose
       output was positive by up to 44 mV (sample 1), while every negative output read
       correctly, and in the failing windows rp stayed at the supply. The latch regenerated
       with a time constant near 0.1 ns, at the same instant as the park edge, where
       ngspice's steps were 0.2 to 0.5 ns and the park, fire and rp nodes rang from point to
       point. The trapezoidal rule turns a growing mode whose step is more than twice its time
       constant into one that changes sign each step, so the latch's state came from the
       steps and not from its inputs.
     - The comparator's tail is a long device (a few uA once strobed) and each latch node
       carries 100 fF of MIM, which sets the regeneration time constant near 3 ns and the
       decision about 50 ns after the strobe, still 450 ns before the logic reads it at 1 MHz.
       Its bench sigma fell from 2.33 to 2.09 mV. In the same eight cut runs every decision
       then agreed with the sign of the output, within the comparator's own offset.
   * - Every whole-circuit transient ran with a breakpoint every 2 ns for 50 ns after each
       clock edge, which doubled its cost.
     - The phase enables changed about 1 ns after the very clock edges that they gated, and
       the phases ran on a copy of clkd delayed 2.5 ns to stay clear of them. A late event
       from a long time step made the enable win that race, and the time from clkd to p1
       scattered by several ns from period to period.
     - Each enable now changes half a period away from the edges that it gates (int_en,
       which gates phase 1, on falling edges; int_en2, phase 2, on rising edges), and the
       drivers delay the enables, not the clock, so a late enable only lands further inside
       the half period in which its phase is off. The phases run on clkd itself, about 1.8 ns
       after it instead of 4 ns. The step guard is gone. The main bench at tt (2026-12-24) finds
       its 15 windows with and without it and reads the tissue within 0.07% and 0.02%; its
       calibration windows agree within 0.05% once each run's residual offset after the
       search is taken off (7.8 mV and 0.03 mV at the output, one DAC step apart), and the
       gain bench without the guard gives the main bench's guarded calibration gain,
       38.937 V/V. The offset search decides as in the row above.
   * - With a 1 us maximum step in the offset bench, sample 17 at tt failed the schedule
       check: two 50 kHz windows started 99.9795 us apart where 100 us was due.
     - After a breakpoint ngspice restarts at a tenth of its last step. At a 50 kHz clock edge
       the last step was about 1 us, so the first step after the edge (14 ns) crossed the
       delay line and drivers in one solve and moved the window's edge by 20 ns. Breakpoints
       meant to shorten the step before each edge did nothing at first: a pulse source whose
       width is 0 takes the default width and never repeats.
     - A breakpoint 50 ns before each 50 kHz edge (a pulse of 1 ns width), so each cascade
       starts with steps of a few ns: window edges then repeat within 4.4 ns in samples 2, 9,
       17 and 20, and breakpoints every 100 ns bound the steps of the 1 MHz gain window
       after the switch back (its gain reads 38.9 to 39.6 V/V, against 37.6 to 37.9 with 1 us
       steps).
   * - At the crossings outside the locked corners (doc/crossings.rst, 2026-12-25): the bias
       start-up gave no 1% settling time after the fast supply ramp at ss, 1.7 V, 0 C with
       typical passives; a transconductor or OTA device left saturation by 17 mV at 1.35 V
       input common mode at ff, 1.7 V, 70 C; the comparator took 1.9 uA at ff when strobed
       every 1 us, over its 1 uA budget.
     - Not traced yet. The DAC bias reaches 0.918 uA in 2 us and creeps to 0.939 uA by
       37.5 us, so some slow node of the bias settles over tens of us at that crossing. Of the
       comparator's 1.9 pC a decision at ff, recharging its two 100 fF latch capacitors
       takes about 0.36 pC; where the rest flows is not traced.
     - Open, on the pending list.
   * - With the offset deck's 100 ns step marks dropped after the switch back to 1 MHz,
       its gain window read 3.3% low (37.31 against 38.58 V/V, sample 1 at tt, 2026-12-25).
     - Without the marks the steps between clock edges grow to several hundred ns while
       the integrators read the 1 MHz carrier, and the trapezoidal rule's error control
       does not bound the error of the integrated charge.
     - The marks stay over the gain window alone, from 1 us before the excitation to its
       end (4 samples at tt: 38.61 to 39.05 V/V, against 38.58 to 39.07 with marks over the
       whole read-back); the read-back windows before it carry no carrier.
   * - With KLU set for every ngspice run, the noise bench gave no figure: ngspice stops
       with "Noise simulation is not (yet) supported with 'option KLU'".
     - ngspice 45 has no noise analysis on KLU.
     - The noise deck asks for Sparse itself (``.option sparse``); every other deck keeps KLU.
   * - The integrator's dump left 9.5% of the last window's output at ss, 0 C, 1.7 V: after
       a window that ended at -525 mV the next one started from -50 mV. A 1 MHz gain reading
       in two polarities then came out 5% low, and with a transconductor replaced by an ideal
       one the range ratio was still 1.056 at ss_cold (1.007 at tt).
     - The dump switches were standard-threshold transmission gates of 4/0.15 at the output
       common mode, 0.87 V. At 1.7 V and 0 C the NMOS, with its source 0.8 V above the
       substrate, and the PMOS, 0.8 V below its well, both sat near threshold: C_int
       discharged with a time constant of about 200 ns against a 0.48 us dump. At 50 kHz
       the dump lasts 10 us and empties it.
     - Dump and trim switches are lvt (NMOS 0.15 um, PMOS 0.35 um long; dump switches 8 um
       wide). With the ideal transconductor the ratio is 1.006 at ss_cold; with the real one
       the ss_cold range ratio went from 1.084 to 1.067 (gain bench, 2026-12-25). The rest
       is open (range_ratio on the pending list).
   * - With the dump mended, the range ratio was still 1.067 at ss_cold and 1.020 at tt; the
       same read-out with ideal 100 Ohm switches in the commutator gave 1.015 and 1.012
       (gain bench, 2026-12-25).
     - The commutator's standard-threshold transmission gates (1.5/0.15 and 2/0.15) sat near
       threshold at the 0.9 to 1.0 V virtual grounds, as the dump switches did: 27 kOhm on at
       ss, 1.7 V, 0 C (doc/crossings.rst). Against the transconductor's output the large
       on-resistance cost the 1 MHz range, with five times the current, more than the 50 kHz
       range.
     - lvt gates, NMOS 3/0.15 and PMOS 4/0.35: on-resistance 1.42 kOhm at tt, 3.42 at ss_cold,
       2.95 at ss_hot, 0.60 at ff_cold (commutator_block). Range ratio 1.0125 at tt, 1.0175 at
       ss_cold, 1.0203 at ss_hot, 1.0129 at ff_cold (gain bench); still outside its limits, so
       the row stays open.
   * - With the commutator and dump mended, the 1 MHz range still read 1.25% below the
       50 kHz range at tt (gain bench, 39.36 against 39.85 V/V).
     - About 0.7% of it was the bench: with 50 ns steps, 20 a period at 1 MHz, the
       trapezoidal rule integrates the commutated current short, as a sum of ten points a
       half period falls short of the integral of a rectified sine. The 50 kHz range takes
       400 steps a period. The rest (0.6%) is the transconductor's own in the commutated
       loop (design review, RV1).
     - The gain bench steps 80 times a period (39.64 V/V with 10 ns steps, 39.65 with 5 ns).
       R1 and R2 became 6 and 28 units of one resistor, whose DC ratio of 5.034 takes up the
       transconductor's loss: range ratio 0.9987 at tt, 1.0067 at ss_hot.
   * - In the first drawn intcap, Magic's extraction gave each MIM unit about 80 fF more
       between its plates than the kit's model (C_int 5.3% high).
     - A met4 pad over the whole unit reached the top plate. Magic counts met4 over capm as
       met4 over the met3 bottom plate, which capm in fact shields.
     - The top plate is reached through a 1 um met4 strip, as the kit's own generator does:
       C_int 16.37 pF extracted against 16.15 pF in the schematic at tt.
   * - A dummy ring left floating by a misplaced via stack passed LVS.
     - LVS drops shorted dummy devices whatever their net.
     - The extracted netlist was read for unnamed nets; there are none, and the dummies have
       both plates on vss.
   * - The commutator's configuration refused its row: "drivers has no layout yet; met on the
       schematic".
     - Its bench, commutator_block, drives the switches through the drivers, which are not
       drawn, and a drawn cell's configuration judges only drawn cells.
     - The configuration runs commutator_alone, which drives the six gates from sources with
       1 ns edges and 2 ns of non-overlap. Window charge difference 0.08 to 0.09 fC on the
       extracted cell.
   * - The drawn gm failed Magic's DRC once: "xhrpoly resistor width < 0.35um (P+ poly.1a)" at
       the loop-break resistor, 5.73 by 0.5 um.
     - Magic measures a res_high_po's body 0.08 um short of the contact heads at each end,
       which leaves 0.34 um of a 0.5 um resistor; the kit's own generator fails the same
       way. A layout at 0.51 um would differ from the schematic by more than LVS's 1%.
     - Both break resistors (gm and OTA) are 0.52 um long in the schematic and the layout
       (about 102 Ohm at tt, read by the stability bench).
   * - Offset sample 13 kept 562 uV after the 50 kHz search (clean-clone CI of 2858ca6): the
       output at midscale was 3.2 mV, the comparator's offset turned the first decision down,
       and the step from code 32 to 31 was 18.8 mV where the others were 7.5 mV a code.
     - The DAC's binary cells are kit transistors with m = 32, 16 and so on, and the kit draws
       one mismatch for a device whatever its m, scaled by 1/sqrt(w l mult) with mult = 1. Each
       group of m units got the spread of one unit, so the MSB carried the mismatch of one
       2/10 device instead of 32 of them, and the major carry a DNL of 1.5 LSB.
     - Every kit device with m = N also takes mult = N (DAC, delay line, bias), so that a group
       has the spread of its N units. Sample 13 then kept 42 uV, and samples 1 to 16 at most
       281 uV (run of 2026-12-25 outside CI).
   * - The clean-clone CI of 2858ca6 took 49.5 minutes, over the 40-minute ceiling: 346.6
       run-minutes, of which offset 184.8, main 70.3 and quadrature 38.3.
     - Three additions since the last measured CI: the main bench's own trim runs at each corner
       (RV3), the drawn cells, whose extraction gives every finger and dummy of the
       transconductor as a transistor (100 where the schematic has 28), and the gain bench's
       finer steps. The sign-off starts the rows' benches in the locked order, so the main
       bench, the longest run a corner, starts last.
     - Design review RV12, fourth attempt.
   * - The planned model fault, an OTA cascode gate on the wrong bias line, moved the model
       bench's transistor reading by only 0.5 to 0.8% (39.36 to 39.49 V/V against 39.67 at
       tt), so model_agreement (at most 2%) would not have caught it.
     - The integrator's error from the OTA's finite gain is small over a 16 us window: with
       the cascodes wrecked the folding stage still gives enough loop gain.
     - The fault returns one OTA load capacitor to the virtual ground instead of vss (reading
       -5.7%), a node slip that the model, which takes C_int from intcap alone, does not carry
       (design review RV11).
   * - The model bench's clock-path deck read the delay of some phase codes 2 ns off when its
       largest time step was 1 ns, and took 209 s at 0.5 ns over three periods a code.
     - The current-starved stages' edges are slow ramps, and a 1 ns step misplaces their
       crossing; the first edges after the operating point read within 0.4 ns of the third.
     - One rising and one falling edge a code at a 0.5 ns largest step (55 s a corner).
   * - With the model's parameters of tt, the logic bench failed four of its own cases: the
       searches for -6.9 and +6.7 mV ended at codes 0 and 63 with 0.57 to 0.65 mV left.
     - The cases were written for a 0.219 mV DAC step; at tt the step is 0.195 mV, so the DAC
       reaches only -6.25 to +6.05 mV and those offsets lie beyond its span. The logic did
       what it must.
     - The bench judges an offset that the corner's DAC cannot reach by the end code it must
       give, and every other offset by the model's own search and residual bound.
   * - The model bench failed at ss_hot: ngspice reported "measure tdecide: out of interval"
       in the comparator deck that it runs for the comparator's offset.
     - Without mismatch the comparator at vd = 0 does not decide within the deck's window at
       ss_hot, so the decision-time measure after the offset search finds no edge. The sign-off
       runs that deck only at tt with mismatch samples, where it always decides.
     - The model bench runs the comparator deck only up to the end of its offset search.
   * - At ss, 1.7 V, 0 C with typical passives the start-up bench gave no 1% settling time
       after its 1 us ramp: the DAC bias seemed to creep from 0.918 to 0.939 uA between 2 and
       37.5 us. At ss_cold and ss_hot the same bench printed 0.42 and 0.45 us for the fast ramp.
     - No node of the bias was slow. The devices' currents matched the operating point
       (0.9528 uA) from 2 us on, but the current through the bench's sense source alternated
       from one 10 ns step to the next, by 14% at 2 us and 5% at 39 us: trapezoidal ringing
       on stiff nodes (the devices' body nodes, the CMFB nodes) set off where the ramp ends.
       The measure took the last crossing of the 1% band in either direction, which at
       ss_cold and ss_hot was the current leaving the band.
     - The bench integrates with Gear's rule and takes the last time point that lies 1% or
       more off the final current, so a current still off at the end reads as the whole run.
       The eight corners and crossings settle in 2.89 to 4.23 us; the bias is unchanged.
   * - The comparator's charge over one window read 1.57 pC at ff_cold with 100 ns steps,
       where 0.2 ns steps give 0.70 pC.
     - The same trapezoidal ringing (13 uA from step to step) and steps longer than the
       latch's regeneration.
     - Gear's rule and breakpoints every 0.5 ns for 400 ns from each strobe; the figure
       reads within 2% of a 0.2 ns-step run.
   * - At ff, 1.7 V, 70 C and a 1.35 V input common mode the transconductor's input pair left
       saturation by 15.4 mV, and the headroom row judged only 1.25 and 1.30 V.
     - The pair's drains were held at vxref (0.88 V at 1.7 V) while its sources followed the
       input up to 0.82 V, with a Vgs of only 0.53 V when fast and hot.
     - The CMFB's vxref-side sense devices are three fingers against one, so the outputs
       settle 50 to 70 mV above vxref, and the headroom bench takes the least margin over
       all three common modes (design review RV15).
   * - The offset search left up to 266 uV at tt, at a code one below the nearer one.
     - A search on signs leaves up to a whole DAC step (204 to 222 uV at the input) on one
       side of zero, and the comparator's 2 mV offset at the output decides cases near
       zero at random.
     - A comparator input pair of four times the area, and a check window that integrates
       the two nearest codes half a window each and keeps the nearer (design review RV14).
   * - A half-step cell in the DAC, switched in during the search, still left 215 uV in one
       sample.
     - Unit mismatch made the step at the 31 to 32 carry 11.0 mV at the output against
       about 7.3 mV at the other codes, so a fixed half step missed the midpoint there.
     - Dropped in favour of the check window, which compares the two real codes.
   * - The first RTL of the check window missed setup by 0.39 ns in the flow.
     - The code's increment lay in the half-period path from search_lf to the code pins.
     - The next code is registered on rising edges, and the setup slack is 1.375 ns.
   * - In the clean-clone CI of 7c6accb the search from a dead supply left 1.06 mV in its third
       sample (at most 0.5 mV), at code 24 where the other two ended at 31.
     - The bench's input common mode was not up. While vdd was down the short switch's PMOS
       clamped the pins to 0.63 V, and through the fixture's 10 MOhm they came back with a
       time constant of about 220 us, so the search ran at 0.69 to 1.03 V. The output at a
       fixed code drifted by up to 18 mV a window, and one decision near zero went the wrong
       way. The search of the same die with the transconductor's earlier CMFB had ended at
       code 30 by the luck of that decision.
     - The bench shorts the pins' bias to the input common mode through 10 kOhm until reset
       is released, as a system must (``doc/trim.md``).
   * - The one-stage delay line's first banks, with a 0.42 um transmission gate for the unit
       and gates scaled from it, gave bit 0 only 0.92 ns and 0.92 to 2.13 ns steps at tt.
     - Mid-ramp, where the restoring inverter trips, both devices of a narrow gate are barely
       on, so the bank's capacitor lags the ramp and counts for less than its size.
     - A 0.84 um unit gate, scaled with its bank (design review RV22).
   * - With one 0.84 um gate for every bank the code was not monotonic: a step of -0.95 ns at
       tt, the 8-unit bank worth 9.2 ns against 15.
     - The larger banks' capacitors lag the ramp behind a gate that does not grow with them.
     - Each bank's gate was made as wide as its units' gates together.
   * - Once the one-stage line stopped using the kit's buf_2, the gain, phase and main trims
       failed at once: ``unknown subckt ... sky130_fd_sc_hd__buf_2`` in their first run.
     - A command bench's netlist carries the kit cells that its listed blocks use. The logic
       interface that its decks include drives its outputs through buf_2, which the
       four-stage line brings in.
     - The command benches listed buf_2 as a cell while the one-stage line was tried.
   * - With the one-stage delay line the CI of 531d421 read quadrature 1.928% at ss_cold (at
       most 2%), and G_Q jumped 1.69 V/V between two adjacent phase codes.
     - The whole-circuit runs stepped over the drivers' edges with steps of 1.8 to 9 ns, so
       the commutation instants fell where the steps did. At a 2.5 ns largest step the two
       codes read 0.56%. With the four stages the same trials moved 0.06 V/V at most
       between the two steps.
     - The four-stage line is kept (design review RV22).
   * - The main deck read its reference resistor at 39.21 V/V at tt where the gain bench
       reads 39.53, and its tissue errors moved by up to 0.2% with the solver's settings.
     - Its ``tran`` gave no largest step, so ngspice took the print step of 50 ns, 20 a
       period, and the trapezoidal rule integrated the commutated current short.
     - Every whole-circuit transient bounds its step at an 80th of a 1 MHz period
       (12.5 ns), as the gain bench did. The reference reads 39.49 V/V at tt.
   * - At tt the phase trial at code 7 read G_Q of +0.42 V/V at the benches' settings and
       -0.10 V/V at reltol 1e-4, so the quadrature bench read 0.80% where the tighter
       runs read 0.25%, with a different phase code.
     - At ngspice's own truncation-error factor (trtol 7) the commutation edges came out
       about 2 ns early. The clock path alone read 17.9 ns at code 7 with a 12.5 ns
       largest step, against 21.1 ns at reltol 1e-5 and a 0.25 ns step. The error was
       0.04 ns at the second stage's output, 0.46 ns at the third's, 1.8 ns at clkd and
       2.2 ns at p1, so most of it built up in the fast edges of the last stage, the
       output buffer and the drivers. A smaller step alone did not help. Truncation
       control did: trtol 1 brought the code within 0.1 ns, and with a charge floor
       (chgtol) of 0.1 fC instead of 10 fC, within 0.01 ns.
     - The model's clock path deck runs at trtol 1 with a charge floor of 0.1 fC. The
       quadrature bench's phase trials converge at trtol 1, but see the next note.
   * - With the quadrature bench's phase trials at trtol 1 the clean-clone CI of 82d641f
       took 43.3 minutes, over the 40-minute ceiling. The quadrature bench took 94.1
       run-minutes against 33.9, and the main bench started 24 minutes in.
     - A trial at trtol 1 takes 2.5 times the CPU. The four quadrature runs held four of
       the twelve slots for 23.5 minutes, so the offset samples and then the main bench,
       the last and longest run, started about six minutes later.
     - The trials run at trtol 7 again. ``--at phase_trtol=1`` gives the converged
       figure, which stays on the pending list with the settings tried (design review
       RV30).
   * - A phase trial run at reltol 1e-5 read G_I of 44.5 V/V and G_Q of -7.1 V/V.
     - The operating point failed (gmin and source stepping both failed), so the
       transient started from a state that was not the circuit's.
     - The convergence check tightens reltol to 1e-4 only, from the benches' 1e-3.
   * - With the gain and phase codes found at 1.8 V and 27 C and held, the quadrature
       response at 1.7 V and 70 C read +2.37% on typical and +2.25% on fast silicon, over
       the 2% row (quadrature bench at the sign-off's settings, commit cf43811). At trtol 1
       one held code on fast silicon read +1.05% at 1.8 V, 27 C and +2.87% at 1.7 V, 70 C.
       The quadrature bench had not shown it, since it trims at each corner's own supply
       and temperature, which a chip in use cannot do.
     - The delay line's starving current was two units copied from the constant-gm bias,
       which rise 11% from 27 to 70 C (2.00 to 2.22 uA at tt). A held code's clock path
       lost 2.1 to 2.3 ns at 1.7 V and 70 C and gained 1.4 to 2.7 ns at 0 C. The signal
       path's lag at 1 MHz (the trials' skew less the clock path's delay) moved by -1.9 to
       +1.4 ns, most of it with the supply when hot, so the commutation drifted against
       the carrier by up to 2.9 ns.
     - About four fifths of the starving current now come from vdd through a 700 kOhm
       res_high_po, (vdd - Vgs)/R, and 0.44 uA from the bias. The delay falls with the
       supply and holds over temperature. A clock path deck against that lag put the
       drift left within 0.8 ns at the ten crossings where the lag was known. Rows
       ``quadrature_held_*`` hold the codes found at test, and ``make held-quadrature``
       reads all twelve crossings.
