# Trim procedure

radsyncdemod has three trims. The offset is set by a 6-bit current DAC that feeds the integrator's virtual grounds, with a code of its own for each range, and the on-chip logic finds both codes by successive approximation on the comparator's decisions. The gain is set by the 3-bit trim of C_int on pins g2..g0, and the phase by the 4-bit delay line on pins ph3..ph0. The system picks these two codes from readings of a reference resistor and holds them on the pins. One gain code and one phase code serve both ranges.

The gain and phase codes are found once, at test, at 1.8 V and 27 C, and held over 1.7 to 1.9 V and 0 to 70 C. Every gain and phase trial is a difference of windows (an excited window against a reversed one, or three input phases solved for the offset), so neither depends on the offset code, and both are read with the DAC at midscale as it is after a reset with cal low. The gain is picked before the phase because the phase search runs at the gain code that the system will use. The offset is then searched at every reset, with the stored codes already on the pins. An offset code found at other gain or phase codes is never reused, because the gain code changes C_int and the phase code moves the commutation edges, and both change the offset that the DAC must cancel. The rules that pick the gain and phase codes are in `radsync/trim.py`, and the benches (`benches/gain.py`, `benches/quadrature.py`, `benches/main.py`) use the same rules.

| Step | When | Range | The system supplies | Windows | Time |
|---|---|---|---|---|---|
| Gain | once, at test | 1 MHz | reference resistor excited in phase, then reversed, at gain code 4 and phase code 8 | 2 | 34 us |
| Phase | once, at test | 1 MHz | reference resistor excited at 90, 270 and 0 degrees for each trial code | 12, at most 15 | 204 us, at most 255 us |
| Offset, 1 MHz | every reset | 1 MHz | stored gain and phase codes, 1 MHz clock, lf low, cal high at reset, no excitation | 11 | 187 us |
| Offset, 50 kHz | every reset | 50 kHz | stored gain and phase codes, 50 kHz clock, lf high, a rise of cal, no excitation | 8 | 800 us |

The times count whole windows only. A request waits for the next window to start, and a range switch adds one or two periods of the new clock.

## Taking a reading

A window lasts n + 1 periods of the carrier clock. It starts with half a period of dump, integrates for n periods (n = 16 at 1 MHz, 4 at 50 kHz) and ends with half a period of hold. eoc rises when the integration ends and stays high through the hold and the next dump, so the system samples vop - von in the half period after eoc rises. The benches take the sample 20 ns after the hold starts. The datasheet (`doc/datasheet.md`) gives every edge of the window.

The carrier clock sets the in-phase axis. Its rising edges must lead the carrier's rising zero crossings at the pins by 18 ns, and the read-out measures the part of the input that is in phase with that carrier. Note that the lead is defined at the pins, not at the source. In the benches the source's phase turns by a few degrees through the electrodes, so every bench measures the in-phase and quadrature amplitudes of its input at the pins over the window's own periods (`radsync/readout.py`). The 18 ns lead puts the phase trim's null near the middle of its 16 codes at tt.

A reading is the output held at the end of one window. The system takes the difference between two readings, one excited and one not. Such a difference carries about 1.4 times the noise of one window, which the noise row gives. The system either turns its excitation off for one window or reverses it, and in the second case the difference is twice the response. The offset left after trim (within 0.5 mV at the input, so within 20 mV at the output at 40 V/V) is the same in both windows and drops out of the difference. The gain bench takes each reading in both polarities of the excitation. The phase trial uses three windows and solves for the offset along with the two gains.

The difference matters whenever the input's amplitude differs from the calibration's. A reading taken against zero keeps the offset, and the calibration on the reference takes it in as part of the gain. With 0.22 mV left after trim, a calibration at 15 mV and a tissue at 7.5 mV, the tissue would read about 1.5% off, and a 2 mV input about 10% off.

The excitation switches at a carrier zero crossing between two windows. The benches switch it 1 us before a window's integration starts, so that it is steady through the window's dump and its whole integration. A reference resistor needs no settling, and its first window after a switch is already good. A tissue load needs one window for its membrane capacitance, so its excited reading is the second window after the switch.

The main bench reads three set-ups in turn, each switched onto the pins by a relay in the dump after a hold. Each one is first read unexcited for one window.

| Set-up | In phase at the pins | Windows (unexcited, settling, excited) |
|---|---|---|
| 250 Ohm reference | 15.0 mV | 1, 0, 1 |
| tissue 1 (500 Ohm beside 500 Ohm and 3 nF) | 15.0 mV | 1, 1, 1 |
| tissue 2 (300 Ohm beside 200 Ohm and 4 nF) | 7.3 mV | 1, 1, 1 |

The calibration gain is the reference's difference of held outputs over its difference of in-phase amplitudes at the pins. Each tissue's reading is its own difference over that gain, and the main bench's reading error is the worse of the two tissues.

For example, with 15 mV in phase at the pins and a gain of 40 V/V, the held output is 0.6 V above the offset, and 0.6 V below it when the excitation is reversed. The difference of 1.2 V over the 30 mV between the two inputs gives 40 V/V.

## Offset

The search is run by the logic (`rtl/radsync_logic.sv`) on the delayed carrier clock, so its window edges are the commutation edges. These are the signals that take part.

| Signal | Width | Reset value | Function |
|---|---|---|---|
| code_1mhz | 6 | 100000 | offset code of the 1 MHz range, written only by a search in that range |
| code_50khz | 6 | 100000 | offset code of the 50 kHz range, written only by a search in that range |
| code[5:0] | 6 | 100000 | DAC code, the register of the range that lf selects |
| short | 1 | 0 | shorts inp to inn inside the transconductor while a search runs |
| strobe | 1 | 0 | fires the comparator when an integration ends |
| cmp | 1 | | comparator decision, high when vop - von is positive |
| done | 1 | 0 | high once a search has ended, low while one runs |
| eoc | 1 | 0 | high for one period at the end of every whole window |

A search runs in the range that lf selects when it starts. In its first window the logic asserts short, lowers done and sets that range's register to midscale. It then runs warm-up windows with no decision, so that the loops can settle. There are four when the search starts within four windows of reset, since the analog may still be coming up from power-up, and one for any later search. Six decision windows follow, one bit each from the MSB down. The comparator is strobed when each integration ends, and the logic reads cmp at the falling clock edge that ends the hold. A high cmp means the output is still positive and needs more code, so the trial bit stays. The next lower bit is then set for the next window's trial. The last window, the check window, still has the input shorted. It integrates the first half of its periods at the code found and the second half at the next code up, so its output is the mean of the outputs at the two codes. A high cmp at the end of its hold means that the offset lies above their midpoint, and the logic takes the next code up. Above code 62 the check window runs at code 63 alone. At the end of its hold short falls and done rises, and the window that starts there is an ordinary one with the input connected.

A search from reset therefore takes 11 windows, and a later one takes 8.

The system runs both searches like this:

1. Bring up the supply and the input common mode (1.30 V), with the stored gain and phase codes on g2..g0 and ph3..ph0, the carrier clock at 1 MHz, lf low, cal high and the excitation off. rst_n need not wait for the bias. The search_powerup bench releases it 1.25 us after the supply ramp, before the bias has settled, and the warm-up windows cover the rest. It must wait for the input common mode, though. While vdd is down the short switch's PMOS clamps the pins one junction above it (about 0.6 V), and a bias of 10 MOhm, as in the benches' fixture, then brings them back with a time constant of about 220 us. A search that starts on the way runs at a moving input common mode below its range and can end several codes off (1.06 mV in one sample). The system must therefore either settle the pins through a low resistance until it releases reset (the search_powerup bench shorts the bias through 10 kOhm) or wait about 1 ms.
2. The first window starts on the first falling edge of the delayed clock after rst_n rises. The logic sees cal high there and starts the 1 MHz search in that window. done rises 11 windows (187 us) later.
3. Lower cal. It must be seen low at one falling clock edge before a new rise counts.
4. Switch the carrier clock to 50 kHz and raise lf together. The offset bench does both while the clock is low. The window in progress is cut short and gives no eoc, and the first 50 kHz window starts one clock period later.
5. Raise cal. The 50 kHz search starts with the next window, runs one warm-up window, and raises done 8 windows (800 us) later. In the offset bench's schedule done rises about 0.84 ms after the switch to 50 kHz.
6. Return to 1 MHz (1 MHz clock, lf low) for the readings. The 1 MHz register has kept its code.

done says that the last search has ended and that its range's code is in place, but not which range it was. eoc marks the end of every whole window, the search windows included. Those windows read the shorted input at a trial code, so the system ignores every reading while done is low.

A successive approximation on signs alone leaves the offset within one DAC step (about 0.2 mV at the input) on one side of zero, and more where the DAC's mismatch widens the step at a carry. The check window's choice between the two nearest codes leaves at most half of the actual step on either side, plus the comparator's offset over the integrator's gain. In the clean-clone CI of commit 87ba69e, before the check window chose, the offset bench found 0.035 to 0.266 mV after trim, in the worse of the two ranges, over 20 mismatch samples at tt, over the 0.2 mV stretch bound in five samples. In the clean-clone CI of commit eb18bb2 it found 0.008 to 0.113 mV (mean 0.070 mV), with an untrimmed mean of 0.037 mV and sigma of 0.138 mV.

The logic handles the special cases as follows. The logic bench (`benches/logic/`) has cases for the first two and the fourth, and for a range switch during a search, in which it checks the new range's code and then the code of the range left. The rest is read from the RTL.

- cal held high starts no second search, and a pulse one clock period long starts one.
- A change of lf during a search cuts the present window, and the search restarts in the new range at the next window, with one warm-up window.
- The range that was being searched when lf changed gets back the code that it had before that search: its last whole search's code, or midscale if it has had none since reset. It is not trimmed by the search that was cut, so the system searches it again if it needs it trimmed now. done rises only at the end of the new search and does not say which range it was, so the system keeps track of which ranges it has trimmed.
- A new rise of cal during a search restarts it from midscale in the same range.
- A reset with cal low starts no search. Both registers stay at midscale and done stays low.

## Gain

The gain code is picked once, from one reading in the 1 MHz range, and serves both ranges. Both ranges integrate on the same capacitors, so one code leaves the ratio of the range gains as it is. Trimming each range on its own could pick codes one apart and move that ratio by several percent.

1. Set lf low and the 1 MHz clock. Set the gain code to 4 (g2..g0 = 100) and the phase code to 8 (ph3..ph0 = 1000), the middle codes. The offset code does not matter, and the DAC can stay at midscale.
2. Connect the reference resistor and excite it in phase with the carrier for one window, then reversed for the next. The benches drive 60 uA peak through a 250 Ohm resistor in a tetrapolar set-up, which gives 15 mV at the pins.
3. The untrimmed gain is the difference of the two held outputs over the difference of the two in-phase amplitudes at the pins.
4. Pick the code by the rule of `radsync/trim.py` and set it on g2..g0.

The rule predicts the gain at every code from the one reading. The gain goes as 1/C_int, and C_int at code k is the main array (4.331 trim units) plus k units, so a reading G4 at code 4 predicts G4 x 8.331 / (4.331 + k) at code k. The code whose prediction lies nearest 40 V/V is picked, and a tie goes to the lower code. One step changes C_int by about 12% of its value at code 4. The rule comes down to these bands of the reading at code 4:

| Reading at code 4 (V/V) | Code |
|---|---|
| below 22.95 | 0 |
| 22.95 to 27.79 | 1 |
| 27.79 to 32.62 | 2 |
| 32.62 to 37.45 | 3 |
| 37.45 to 42.26 | 4 |
| 42.26 to 47.08 | 5 |
| 47.08 to 51.89 | 6 |
| above 51.89 | 7 |

For example, a reading of 46.0 V/V at code 4 predicts 41.07 V/V at code 5 and 37.10 V/V at code 6, so code 5 is picked.

The phase is not trimmed yet when the gain is read, but the in-phase error from a skew delta between the commutation and the carrier is only ((n+1)/n)(1 - cos 2 pi fc delta). Ten nanoseconds of skew at 1 MHz cost 0.2%.

## Phase

The phase code is picked at 1 MHz only, by a signed bisection over its 16 codes (`phase_bisection` in `radsync/trim.py`), at the gain code just picked. The delay line adds the same time in both ranges, and at 50 kHz that time is a twentieth of the phase, so the code found at 1 MHz serves both.

Each trial sets one phase code and takes three windows, with the reference resistor excited 90, 270 and 0 degrees from the carrier. For each window the system knows the in-phase and quadrature amplitudes at the pins (I and Q) and holds the output. Three windows solve out = G_I I + G_Q Q + offset for the in-phase gain G_I, the quadrature gain G_Q and the offset. A commutation that lags the carrier answers an input that leads it (a positive Q) with a negative output. The trial's signed reading is therefore -G_Q / G_I, which is the lag of the commutation in radians and rises with the code.

1. Keep lf low and the 1 MHz clock, set the gain code just picked, and hold the pins at the input common mode of use.
2. Start from code 0. For each bit 8, 4, 2 and 1, run a trial at the code with that bit added, and keep the bit if the reading is negative.
3. After the four trials, compare the final code with its upper neighbour where that one was read, and keep whichever reading lies nearer zero. The final code has already been read unless every trial was positive, and then code 0 takes a fifth trial.
4. Set the code on ph3..ph0.

For example, suppose that trial 8 reads +0.010, trial 4 reads -0.012 (kept), trial 6 reads +0.003 and trial 5 reads -0.004 (kept). The final code is 5. Its upper neighbour, 6, was read at +0.003, which is nearer zero, so the system sets code 6.

The figure of merit is the quadrature response |G_Q / G_I| at the chosen code, which must stay within 2% at every corner. One step of about 2 ns is 1.3% at 1 MHz, so the check against the upper neighbour matters. In the clean-clone CI of commit eb18bb2 the quadrature bench, searching at the gain code that it had just picked at each corner's own supply and temperature, found 0.19% (ss_cold) to 0.97% (tt). Those trials run at the sign-off's solver settings, at which the commutation edges come out about 2 ns early. With the trials at trtol 1 the bench picks the same code 7 at tt and reads 0.22% (`make held-quadrature` at 171c02a). On silicon the bisection runs on the chip's own edges, so it finds the null wherever the delay puts it.

The code found at test is then held over the supply and temperature ranges, so the clock path must drift with the signal path's lag. The delay line takes about four fifths of its starving current from vdd through a resistor and the rest from the constant-gm bias. Its delay then falls with the supply and holds over temperature, as the signal path's lag does, where a current copied from the bias alone let the delay fall by about 2 ns from 27 to 70 C. With the codes found at 1.8 V and 27 C on typical, slow and fast silicon and held, `make held-quadrature` at commit 171c02a read the quadrature response at 1.7 and 1.9 V, 0 and 70 C within 2% at all twelve crossings, -1.04% at worst (slow silicon, 1.7 V, 0 C), with its trials and readings at trtol 1 (`doc/records/held_quadrature.csv`).

## What the benches cover

The benches run the procedure in the order above. The gain and phase trials are runs of their own, each from the operating point with the DAC at midscale and no search, as at test. The gain and quadrature benches trim at each corner's own supply and temperature, which a chip in use cannot do. The quadrature bench at tt, whose conditions are those of the test, and its runs at ss_hot and ff_cold, which trim their silicon again at 1.8 V and 27 C, read the codes found there held at the ends of the ranges, as a chip is used. The main bench takes the codes that those trials pick at its corner and then runs the whole circuit from a reset with both codes on the pins, so the logic searches the 1 MHz offset at the final codes before any reading. The offset bench searches both ranges at the middle gain and phase codes, and its figure is the search's accuracy there. The search runs the same way at any codes, since it nulls whatever offset the output shows, and the gain code scales that offset and the DAC's step at the output alike.

The benches set g2..g0 and ph3..ph0 before a run and keep them through it, so a change while windows run has not been simulated either. A phase code change moves the clock edges that the logic runs on. A system should change either code after a hold has been sampled and discard the window that follows.
