# radsyncdemod datasheet

radsyncdemod is a synchronous-detection bioimpedance read-out IP in SKY130 (sky130A) at 1.8 V. It measures the in-phase amplitude of an electrode voltage at a carrier that the system supplies, in a 1 MHz range and a 50 kHz range. A source-degenerated NMOS transconductor turns the pin voltage into a current, transmission-gate switches commutate that current with the carrier's own clock, and a fully differential integrate-and-dump sums it over 16 periods (1 MHz) or 4 periods (50 kHz). A 6-bit current DAC, a StrongARM comparator and SystemVerilog logic search the offset at start-up, and the gain and phase are trimmed from the pins.

```
 inp ──┬─[short]─┐                                                        ┌── vop
 inn ──┘         ├─[gm: NMOS pair, split tails, R1 (+R2 at 50 kHz)]─[commutator]─[OTA + 2 x C_int + dump]─┤
                 │        PMOS loads + CMFB             ▲  ▲          ▲   ▲    └── von
 clk ─[delay line, ph3..ph0]─[non-overlap drivers]──────┘  │  [offset DAC] [StrongARM]── cmp
                                   ▲ int_en               │       ▲ code   ▲ strobe
                      [sequencer + offset search (rtl/)] ◄─────────────────┘
 [constant-gm bias + start-up] ── every bias current
```

The trim procedure of both ranges is in `doc/trim.md`.

## Pins

| Pin | Direction | Function | Timing |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | |
| inp, inn | input | electrode voltage, full scale ±20 mV in-phase amplitude (peak) | common mode 1.30 V, set outside the IP, the same during the phase trim and in use |
| clk | input | carrier clock, 1 MHz with lf low and 50 kHz with lf high | rising edges lead the carrier's rising zero crossings at the pins by 18 ns |
| lf | input | range select | sampled on falling edges of clkd (below) |
| cal | input | starts the offset search of the present range | sampled on falling edges of clkd |
| rst_n | input | logic reset, active low, asynchronous | the first window starts on the first falling edge of clkd after release |
| ph3..ph0 | input | phase trim, about 2 ns a step over about 30 ns | held by the system, 1000 is the middle code |
| g2..g0 | input | gain trim, C_int about 12% of its code-4 value a step | held by the system, 100 is the middle code |
| vop, von | output | integrator outputs | sample vop - von during the hold |
| eoc | output | end of a whole window | high for one period from the end of integration |
| done | output | end of the offset search | rises at the end of the check window, low while a search runs |

The logic and the analog also share signals that stay inside the IP. They are listed here because the timing below refers to them.

| Signal | From | To | Function |
|---|---|---|---|
| clkd | delay line | logic, drivers | clk delayed by the phase-trim line |
| int_en, int_en2 | logic | drivers | enables of phase 1 (clkd high) and phase 2 (clkd low) |
| dump | logic | integrator, OTA | shorts C_int and refreshes the OTA's CMFB |
| strobe | logic | comparator | fires the comparator when an integration ends |
| cmp | comparator | logic | high when vop - von is positive |
| short | logic | transconductor | shorts inp to inn while a search runs |
| code[5:0] | logic | DAC | offset code of the range that lf selects, one higher in the second half of the check window's integration |

## Timing

### The window

The logic and the drivers run on clkd, so every window edge is a commutation edge. Windows run back to back from reset, each n + 1 periods long.

| Part | Starts on | 1 MHz range (n = 16) | 50 kHz range (n = 4) |
|---|---|---|---|
| Dump | falling edge of clkd | 0.5 us | 10 us |
| Integration | next rising edge of clkd | 16 us | 80 us |
| Hold | rising edge of clkd that ends the integration | 0.5 us | 10 us |
| Whole window | | 17 us | 100 us |

In the dump C_int is shorted, the commutator is parked and the OTA's switched-capacitor CMFB is refreshed. The integration commutates on every edge of clkd, phase 1 while it is high and phase 2 while it is low, which makes 32 commutation edges in a 1 MHz window and 8 in a 50 kHz one. In the hold the commutator is parked again and the DAC steers its current away from the virtual grounds, so the output stays put until the next dump.

### Strobe, eoc and done

| Signal | Rises | Falls |
|---|---|---|
| strobe | on the rising edge of clkd that ends a whole window's integration | on the rising edge that starts the next integration, after the dump |
| eoc | with the strobe | one period later |
| done | on the falling edge of clkd that ends the check window's hold | when the next search starts |
| short | when a search starts | with the rise of done |

The system samples vop - von in the half period after eoc rises, before the next dump. The benches take the sample 20 ns after the hold starts. The comparator decides during the hold, and the search reads cmp on the falling edge of clkd that ends it. A window that a range switch cuts short gives neither a strobe nor eoc. eoc also marks the windows of a search, which read the shorted input, so readings taken while done is low carry no information.

### The carrier clock's lead

The rising edges of clk must lead the carrier's rising zero crossings at the pins by 18 ns. The lead is the delay of the line at its middle code plus that of the drivers, less the lag of the signal path at 1 MHz, so the phase trim's null lies near its middle code at tt. The phase trim takes up what process, supply and temperature add. The lead is defined at the pins, so the system must allow for the phase that its own source turns through the electrodes. In the benches clk has 2 ns edges and a 50 Ohm source.

### lf and cal

The logic samples lf and cal on the falling edges of clkd, which follow those of clk by the delay of the phase-trim line. The system should change them away from these edges. Shortly after a rising edge of clk is a good place, about half a period from the next sampling edge. The logic bench changes them 1 ns after a rising edge of its (already delayed) clock, and the offset bench changes lf while the clock is low. The flow's constraints take them as changing within 4 ns after a rising edge, and the routed logic meets those with 1.17 ns of setup slack at the slow corner and 0.081 ns of hold slack at the fast one (CI of eb18bb2), so any time in the first 4 ns after a rising edge of clkd is safe.

lf acts on the analog at once. It switches R2 into the transconductor's degeneration, scales the DAC's full scale by a fifth and selects the other code register. The logic sees the change at the next falling edge of clkd. If that edge falls inside a window, the window is cut short and the first window of the new range starts one clock period later. The system must change the carrier clock's frequency together with lf.

A rise of cal is seen when cal is low at one falling edge of clkd and high at the next. cal high at the first falling edge after reset also counts, and that is how the start-up search is requested. The search starts with the next window, or in the window that this edge starts. A pulse one clock period long is enough, and cal held high starts no further search.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V, 1.8 V typical |
| Temperature | 0 to 70 C |
| Input common mode | 1.30 V, set outside the IP, the same during the phase trim and in use. The headroom holds from 1.25 to 1.35 V, but at those ends the quadrature row fails at the slow corners. |
| Input full scale | ±20 mV in-phase amplitude (peak) at the pins |
| Carrier | 1 MHz (16 periods a window) or 50 kHz (4 periods a window) |
| Output common mode | vxref, which the bias sets to 0.52 vdd |
| Output load | 2 pF inside the OTA on each of vop and von, and the comparator |

The sign-off runs every transistor bench at the four corners below. Rows with samples run fixed-seed mismatch at tt (20 samples for the offset and the comparator, 3 for the search from a dead supply).

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.7 V | 70 C | high |
| ss_cold | ss | 1.7 V | 0 C | high |
| ff_cold | ff | 1.9 V | 0 C | low |

Every whole-circuit bench drives the pins through a tetrapolar tissue-and-electrode model (`benches/fixtures/tissue.spice`). It has four electrodes of 200 Ohm in series with 20 kOhm in parallel with 20 nF, a 10 MOhm bias resistor from each sense pin to the input common mode, 2 pF on each pin, and a bench current source with 1 MOhm of output resistance and 10 pF of cable on each side. No bench loads vop and von outside the IP, so the sampling capacitance of an outside converter has not been simulated.

The blocks' shortest benches were also run once outside CI, on the design of commit 0d0429c and partly again after the core was drawn and after the changes of the fourth design review, at four crossings that the specification's ranges allow (`doc/crossings.rst`). No case is open there. At ff, 1.7 V and 70 C the transconductor's input pair had left saturation by 15 mV at an input common mode of 1.35 V, because its drains sat at vxref while its sources followed the input. The CMFB now holds the transconductor's outputs 50 to 70 mV above vxref, and the headroom bench, which judges all three input common modes, gives at least 31.8 mV at the crossings. The start-up bench's missing settling time at ss, 1.7 V, 0 C with typical passives was the simulator's trapezoidal ringing in the bench's sense source, not the bias (`doc/failures.rst`).

## Conversion and trims

| Quantity | Value |
|---|---|
| Design conversion gain | 40 V/V in both ranges (0.8 V differential at full scale) |
| Gain relation | G = (4/pi) Gm n / (fc C_int) |
| C_int | 16.1 pF per side at gain code 4 (cap_mim_m3_1) |
| Gm | 31.8 uS at tt in the 1 MHz range, about a fifth of that in the 50 kHz range |
| Gain trim | 8 codes on g2..g0, one code for both ranges |
| Phase trim | 16 codes on ph3..ph0, trimmed at 1 MHz, one code for both ranges |
| Offset trim | 6-bit DAC, one code register per range, both at 100000 after reset |

The gain and phase codes are found once, at test, at 1.8 V and 27 C, and held over 1.7 to 1.9 V and 0 to 70 C. Both trials are differences of windows, so they need no offset search and are read with the DAC at midscale. The logic then searches the offset at every reset with those codes set, and an offset code found at other gain or phase codes is not reused. The main bench runs this order at every corner (`doc/trim.md`).

The delay line's starving current comes about four fifths from vdd through a resistor and the rest from the constant-gm bias, so that the delay of a held phase code falls with the supply and holds over temperature, as the signal path's lag does. The table gives the quadrature response with the codes found at 1.8 V and 27 C and held, from `make held-quadrature` at commit 171c02a with its trials and readings at trtol 1 (`doc/records/held_quadrature.csv`).

| Silicon (passives) | Codes found (gain, phase) | At 1.8 V, 27 C | 1.7 V, 0 C | 1.7 V, 70 C | 1.9 V, 0 C | 1.9 V, 70 C |
|---|---|---|---|---|---|---|
| tt (typical) | 4, 7 | 0.22% | -0.87% | +0.04% | +0.01% | -0.65% |
| ss (high) | 2, 5 | 0.34% | -1.04% | -0.39% | -0.04% | -0.82% |
| ff (low) | 6, 10 | 0.02% | -0.51% | +0.63% | +0.38% | -0.40% |

The first column of figures is the trim's own residual, in magnitude. At the sign-off's trtol of 7 the same runs read differently, because the commutation edges come out about 2 ns early (`signoff/pending`).

The specification asks for about 14 pF of C_int. At 40 V/V that would need Gm of 27.5 uS, and the larger 1/Gm would raise the input-referred noise of the tails, loads and DAC by about 15%, so C_int stays at 16.1 pF.

## Results

Every figure in this table comes from the clean-clone CI run of commit eb18bb2 (2026-12-26), which ended SIGNOFF PASS. Against the CI of 100bb25 the figures that moved are those that the clock path reaches (gain, range ratio, quadrature, main bench) and the offset samples, whose mismatch draws changed with the bias's device list. In that run the core (gm, commutator and intcap) was simulated from its capacitance-only extraction, with parallel fingers merged, and the other blocks from their schematics with estimated wire loads. That is "extracted core" in the Source column. The comparator's bench holds the comparator alone, which is a schematic. Where a row holds at every corner, the Measured column gives the range over the four corners, and the Corner column names the worst corner. The model's tables and plots below come from `make sweeps` at commit 171c02a, which runs the same model bench on the same design and gives the same figures. The convergence table (`doc/convergence.rst`) was made on the design before the delay line's change. There, every transient figure of the gain, quadrature, main, offset and model benches moved by less than a tenth of its limit with reltol ten times tighter and half the largest step, but the quadrature figure at tt (0.80% to 0.25%, one phase code lower) and the offset of one mismatch sample at ss_hot (156 to 103 uV, one search code higher), which stay on the pending list (`signoff/pending`). After the change, the main bench at tt read 0.195% tightened against 0.247% here, and the held-code figures converge at trtol 1 but not at the sign-off's trtol of 7 (pending).

| Row | Limit | Measured | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| Conversion gain, 1 MHz, after trim (`gain_1mhz`) | 32 to 48 V/V | 39.51 to 41.85 V/V | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| Conversion gain, 1 MHz, at gain code 4 before trim (`gain.gain_untrimmed_1mhz`) | printed, no limit | 30.14 (ss_hot) to 51.80 V/V (ff_cold), 39.51 at tt; codes picked 2 to 6 | every corner | extracted core | CI of eb18bb2 | printed |
| Conversion gain, 50 kHz, same code (`gain_50khz`) | 32 to 48 V/V | 39.44 to 41.81 V/V | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| Range ratio (`range_ratio`) | 0.985 to 1.0149 | 0.9982 to 1.0046 | ss_hot worst, every corner | extracted core | CI of eb18bb2 | met |
| Range ratio, typical (`range_ratio_typical`) | 0.995 to 1.005 | 0.9982 | tt | extracted core | CI of eb18bb2 | met |
| Quadrature response at 1 MHz after phase trim, input common mode 1.30 V (`quadrature`) | at most 2% | 0.19 to 0.97% | tt worst, every corner | extracted core | CI of eb18bb2 | met, not converged (pending) |
| Offset after the search, worse range (`offset_trimmed`) | at most 500 uV | 8.1 to 113 uV | tt, 20 samples | extracted core | CI of eb18bb2 | met |
| Input-referred noise of one window's held output (16 periods at 1 MHz), estimated from .noise (`noise`) | at most 15 uV | 10.75 to 13.96 uV | ss_hot worst, every corner | extracted core | CI of eb18bb2 | met |
| Supply current, 1 MHz (`supply_current`) | at most 170 uA | 94.0 uA | tt | extracted core | CI of eb18bb2 | met |
| Comparator offset sigma (`comparator_offset_sigma`) | at most 3 mV | 1.11 mV | tt, 20 samples | schematic | CI of eb18bb2 | met |
| Offset DAC span, input-referred (`dac_span`) | at least 5 mV | 5.54 to 7.00 mV | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| Reading error of two tissue models, typical (`main_function_typical`) | at most 3% | 0.247% | tt | extracted core | CI of eb18bb2 | met |
| Reading error of two tissue models (`main_function`) | at most 10% | 0.247 to 0.546% | ss_hot worst, every corner | extracted core | CI of eb18bb2 | met |
| OTA differential phase margin (`ota_phase_margin`) | at least 60 deg | 85.3 deg | ss_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| OTA CMFB phase margin (`ota_cmfb_phase_margin`) | at least 45 deg | 88.6 deg | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| gm CMFB phase margin, worse state (`gm_cmfb_phase_margin`) | at least 45 deg | 86.0 deg | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| Bias start-up from a dead supply (`bias_startup`) | at most 20 us | 4.23 us | ff_cold worst, every corner | extracted core | CI of eb18bb2 | met |
| Nonlinearity from 1 to 20 mV (`nonlinearity`) | at most 0.5% of full scale | 0.0008 to 0.0034% | ss_hot worst, every corner | model | CI of eb18bb2 | met |
| Model against transistors, 1 MHz gain (`model_agreement`) | at most 2% | 0.02 to 0.36% | ss_cold worst, every corner | model and extracted core | CI of eb18bb2 | met |
| Published error at 4 MHz, 10 ns, n = 8 (`model_error_4mhz_10ns`) | 0.02975 to 0.04025 | 0.03534 | no corner | model | CI of eb18bb2 | met |
| Published error at 4 MHz, 20 ns, n = 8 (`model_error_4mhz_20ns`) | 0.119 to 0.161 | 0.1392 | no corner | model | CI of eb18bb2 | met |
| Error at 3 MHz over error at 4 MHz (`model_lower_at_3mhz`) | at most 0.99 | 0.568 | no corner | model | CI of eb18bb2 | met |
| Offset search, failed cases of either sign (`logic_bench`) | 0 | 0 of 43 | no corner | RTL in Icarus through cocotb, with the model of tt | CI of eb18bb2 | met |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | no corner | RTL in Icarus through cocotb | CI of eb18bb2 | met |
| Setup slack of the routed logic (`logic_setup_slack`) | at least 0 ns | 1.17 ns at a 20 ns clock | the flow's slow corner, 5% derate | routed logic | CI of eb18bb2 | met |
| Hold slack of the routed logic (`logic_hold_slack`) | at least 0 ns | 0.081 ns | the flow's fast corner, 5% derate | routed logic | CI of eb18bb2 | met |
| Routing violations (`logic_route`) | 0 | 0 | no corner | routed logic | CI of eb18bb2 | met |
| Windows to a settled output after a range switch, stretch (`range_switch`) | at most 2 | 1 | tt | extracted core | CI of eb18bb2 | met |
| Offset after the search, stretch (`offset_trimmed_stretch`) | at most 200 uV | 8.1 to 113 uV | tt, 20 samples | extracted core | CI of eb18bb2 | met |
| Offset before trim, mean and sigma (`offset_untrimmed_sigma`) | printed, no limit | mean 0.037 mV, sigma 0.138 mV | tt, 20 samples | extracted core | CI of eb18bb2 | printed |
| Offset after a search from a dead supply, project row (`search_from_discharged_cmfb`) | at most 500 uV | 34 to 110 uV | tt, 3 samples | extracted core | CI of eb18bb2 | met |
| Comparator current at one strobe a window, project row (`comparator_current`) | at most 1 uA | 0.048 to 0.114 uA | ff_cold worst, every corner | schematic | CI of eb18bb2 | met |
| Quadrature with the codes found at 1.8 V and 27 C and held, typical silicon at 1.7 and 1.9 V, 0 and 70 C, project rows (`quadrature_held_tt_*`) | at most 2% | 0.077 to 1.905% | tt, 1.7 V, 70 C worst | extracted core | CI of eb18bb2 | met, not converged (pending) |
| The same, slow silicon held at 1.9 V and 0 C, project row (`quadrature_held_ss_1v9_0c`) | at most 2% | 0.589% | ss with high passives | extracted core | CI of eb18bb2 | met, not converged (pending) |
| The same, fast silicon held at 1.7 V and 70 C, project row (`quadrature_held_ff_1v7_70c`) | at most 2% | 0.476% | ff with low passives | extracted core | CI of eb18bb2 | met, not converged (pending) |
| Headroom over input common modes of 1.25, 1.30 and 1.35 V (`headroom`, operating-point configuration) | at least 0 mV | 62.8 to 149.7 mV | ss_hot worst, every corner | schematic | CI of eb18bb2 | met |
| C_int step of each gain code against the design step, intcap configuration (`cint_code_steps`) | -5 to 5% | -1.81 to -2.21% | ff_cold worst, tt, ss_cold, ff_cold | extraction of intcap | CI of eb18bb2 | met |

The stretch rows gate nothing. The gain bench also prints the trimmed 1 MHz gain's distance from 40 V/V (gain_trim_error_pct, -1.23% at tt to 4.61% at ff_cold). The gain and quadrature benches also print the codes that they pick at each corner (gain_code, phase_code), and the quadrature bench at ss_hot and ff_cold those that it finds at 1.8 V and 27 C (held_gain_code, held_phase_code).

The flow also reports the routed sequencer's size and power, which carry no limit. The flow times the logic at a 20 ns clock, fifty times the 1 MHz carrier, so its own power report is repeated with the clock at the carrier's period. Both use the flow's default switching activity.

| Figure | Measured | Source |
|---|---|---|
| Standard cells | 555, of which 140 are tap cells, and 52 flip-flops after synthesis (fillers not counted) | routed logic, CI of eb18bb2 |
| Core area | 10888 um2 | routed logic, CI of eb18bb2 |
| Power at the 1 MHz carrier | 27.1 uW, higher of the slow and fast corners (about 15 uA at 1.8 V) | routed logic, CI of eb18bb2 |
| Power at the 20 ns constraint clock | 588 uW (fast corner) | routed logic, CI of eb18bb2 |

The flow's Liberty corners are the kit's nearest views outside the IP's ranges: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C. Its constraints take rst_n, lf, cal and cmp as changing within 4 ns after a rising edge of the clock. The flow stops at its finish step, because its `make lvs` fails as installed.

Each drawn cell also has a configuration of its own with rows on that cell alone, simulated on Magic's extraction as it is. These figures come from the same CI run of eb18bb2.

| Cell | Row | Limit | Measured |
|---|---|---|---|
| gm | DC ratio of Gm between the ranges (`gm_ratio`) | 4.95 to 5.10 | 5.008 to 5.067 |
| commutator | difference of the window charges into the two virtual grounds (`q_window_diff`) | ±2 fC | 0.08 to 0.09 fC |
| intcap | mismatch of the two sides' C_int (`cint_mismatch`) | ±0.5% | -0.0008% |
| intcap | largest deviation of a gain code's C_int step from the design step, either side (`cint_code_steps`) | ±5% | -1.81 to -2.21% |

### Noise contributions

ngspice has no periodic noise analysis, so the noise row is an estimate from two .noise runs, one with the commutator held in phase 1 and one in the dump state (`radsync/noise.py`). The noise bench at tt in `make sweeps` at commit 171c02a (`doc/records/noise_tt.csv`) printed these contributions. They add in power to the total.

| Contribution | Blocks | Input-referred |
|---|---|---|
| Chopped, summed over the carrier and its odd harmonics | gm, bias, commutator | 10.49 uV |
| Baseband, weighed by the window, DAC at its top code | DAC and its reference from the bias | 5.865 uV |
| Sampled once by the hold, divided by the reading's gain | OTA, dump switches and capacitors | 2.076 uV |
| Total | | 12.19 uV |
| Source impedance, printed apart | tissue-and-electrode model | 0.9116 uV |

The bias feeds both the transconductor's tails, where its noise is chopped, and the DAC's reference, where it is not. Its devices are counted in both groups, so the estimate errs high.

## Behavioural model

`radsync/model.py` is the IP in equations. Its parameters come from block decks that the model bench runs at each corner (`benches/model.py`), on the same netlists as the transistor rows.

| Term | Equation | Parameters from |
|---|---|---|
| Conversion gain | G = (4/pi) Gm n / (fc C_int), and the reading of a sine through the transconductor's DC transfer i(v) | DC sweep of the transconductor with its outputs held at vxref; C_int of each code from an .ac of intcap |
| Skew error of the in-phase reading | ((n + 1)/n) (1 - cos(2 pi fc delta)), equation 6(18) of *A modulator realised in NMOS technology for a BPSK demodulator* (master's thesis, 1988) | delay from clk to the commutation edges at each phase code, the 18 ns lead, and the transconductor's lag at 1 MHz |
| Quadrature leakage | sin(2 pi fc delta) | as above |
| Residual offset after the search | within half a DAC step plus the comparator's offset over G, since the check window picks the nearer of two codes | DAC span in both ranges; the comparator's offset bisection |
| Switch charge | 2 n edges a window, each leaving its differential charge on C_int | charge per edge from the commutator's block deck |
| kT/C | sqrt(2kT/C_int + 2kT/C_cmfb) at the output, over G | C_int; the CMFB capacitors of the OTA (0.3 pF a side) |

Note that the nonlinearity comes from the transconductor's DC transfer alone. The OTA's swing at full scale is not in the model, so the nonlinearity row does not cover it.

The model bench compares the model with one transistor reading of the 1 MHz gain at gain code 4 and 10 mV: two windows, excited in phase and then reversed, with the window timing from bench sources through kit buffers. These are its figures at each corner (`make sweeps` at 171c02a, `doc/records/terms.csv`).

| Corner | Gm (uS) | C_int, code 4 (pF) | Model (V/V) | Transistors (V/V) | Error | DAC step (uV) | Residual bound (uV) | Switch charge (uV) | kT/C (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.94 | 16.37 | 39.76 | 39.75 | +0.02% | 195.3 | 97.7 | 0.92 | 4.22 |
| ss_hot | 27.31 | 18.33 | 30.35 | 30.33 | +0.06% | 225.7 | 152.1 | 1.03 | 5.90 |
| ss_cold | 28.42 | 18.33 | 31.59 | 31.47 | +0.36% | 179.9 | 103.7 | 0.98 | 5.06 |
| ff_cold | 37.67 | 14.50 | 52.91 | 52.96 | -0.09% | 178.9 | 89.5 | 0.84 | 3.03 |

The model reads within 0.4% of the transistors at every corner. It leaves out the OTA's finite gain, the switches' resistance and the transconductor's output conductance in the commutated loop. The difference at ss_hot fell from 1.49% to 0.06% when the transconductor's CMFB moved its outputs 50 to 70 mV above vxref, which points at the input pair's drain voltage, but this has not been traced further. The residual bound is half a DAC step plus the comparator's offset over the gain, and it is largest at ss_hot, where the comparator's offset without mismatch is largest (1.19 mV). The kT/C column counts the CMFB capacitors' share as if all of it were differential, so it errs high.

## Plots

![Conversion gain at 1 MHz against gain code, from the model at each corner](plots/gain_codes.png)

Conversion gain at 1 MHz against the gain code, from the model with each corner's block parameters (`make sweeps` at 171c02a). The band is the gain row's 32 to 48 V/V. The trim picks the code whose gain lies nearest 40 V/V, so every corner has a code inside the band.

![Quadrature response against phase code, from the model at each corner](plots/phase_codes.png)

Quadrature response at 1 MHz against the phase code, sin(2 pi fc delta) with the delay of each code from the model bench (`make sweeps` at 171c02a). The band is the 2% row. The null moves from code 3 (ss_hot and ss_cold) to code 8 (ff_cold), with code 5 at tt. The clock path deck behind these delays runs at trtol 1 with a 0.1 fC charge floor. At ngspice's own tolerances it read every code 0.8 to 1.8 ns short, and the nulls sat one code higher (`doc/failures.rst`). The signed bisection finds the null from the transistors' own readings, and with its trials at trtol 1 it picks code 7 at tt (`make held-quadrature` at 171c02a), two codes above the model. That difference of about 4 ns in the model's skew has not been traced.

![Deviation of the reading from its best straight line, 1 to 20 mV, from the model at each corner](plots/linearity.png)

Linearity from 1 to 20 mV, from the model's reading of a sine through the transconductor's DC transfer at each corner (`make sweeps` at 171c02a, `doc/records/linearity.csv`). The deviation from the best straight line stays within 0.004% of full scale.

![Input-referred noise contributions at tt](plots/noise.png)

Noise contributions at tt, from the noise bench in the same `make sweeps` run (`doc/records/noise_tt.csv`).

![Integrator outputs, pins and timing of three windows of the main bench at tt](main_tt.png)

The main bench at tt in the clean-clone CI of commit 100bb25, with the 18 ns lead. It shows the reference resistor unexcited for one window and then excited, and the first tissue's unexcited window.

![The drawn core: gm, commutator and intcap](core_layout.png)

The layout of the core, drawn by `layout/core.py` and pictured by `make picture`.

