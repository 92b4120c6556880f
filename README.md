# radsyncdemod

radsyncdemod is a synchronous-detection bioimpedance read-out IP in SKY130 (sky130A) at 1.8 V. It measures the in-phase amplitude of an electrode voltage at a carrier supplied by the system, for a wearable body-composition and respiration chip. A source-degenerated NMOS transconductor turns the pin voltage into a current, transmission-gate switches commutate that current with the carrier's own clock (delayed by a 4-bit trimmable delay line), and a fully differential integrate-and-dump sums it over 16 periods (1 MHz range) or 4 periods (50 kHz range). A 6-bit current DAC trims the offset, a StrongARM comparator gives its sign, and SystemVerilog logic sequences the windows and searches the offset at start-up. Every block is transistors on the kit.

```
 inp ──┬─[short]─┐                                                        ┌── vop
 inn ──┘         ├─[gm: NMOS pair, split tails, R1 (+R2 at 50 kHz)]─[commutator]─[OTA + 2 x C_int + dump]─┤
                 │        PMOS loads + CMFB             ▲  ▲          ▲   ▲    └── von
 clk ─[delay line, ph3..ph0]─[non-overlap drivers]──────┘  │  [offset DAC] [StrongARM]── cmp
                                   ▲ int_en               │       ▲ code   ▲ strobe
                      [sequencer + offset search (rtl/)] ◄─────────────────┘
 [constant-gm bias + start-up] ── every bias current
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit eb18bb2 (2026-12-26) with the kit's corners and, where a row has samples, its fixed-seed mismatch at tt. In every row the core (gm, commutator, intcap) is simulated from its capacitance-only extraction and the other blocks from their schematics with estimated wire loads. `signoff/pending` lists everything not yet met or built, with its reason.

| Row | Limit | Measured (worst corner or sample) | Status |
|---|---|---|---|
| Conversion gain, 1 MHz, gain code trimmed | 32 to 48 V/V | 39.51 to 41.85 (ff_cold) | met |
| Conversion gain, 50 kHz, same code | 32 to 48 V/V | 39.44 to 41.81 (ff_cold) | met |
| Range ratio, every corner | 0.985 to 1.0149 | 0.9982 to 1.0046 (ss_hot) | met |
| Range ratio, tt | 0.995 to 1.005 | 0.9982 | met |
| Quadrature response at 1 MHz after phase trim, input common mode 1.30 V | at most 2% | 0.19 to 0.97% (tt) | met, not converged (`signoff/pending`) |
| Project rows: quadrature with the codes found at 1.8 V and 27 C, held at 1.7 and 1.9 V, 0 and 70 C (tt at all four, ss at 1.9 V and 0 C, ff at 1.7 V and 70 C) | at most 2% | 0.077 to 1.905% (tt, 1.7 V, 70 C); all twelve crossings 0.01 to 1.04% at trtol 1 (`make held-quadrature`) | met, not converged at the sign-off's trtol (`signoff/pending`) |
| Offset after the start-up search, 20 samples, both ranges | at most 0.5 mV | 0.008 to 0.113 mV; untrimmed mean 0.037 mV, sigma 0.138 mV | met (stretch 0.2 mV met) |
| Input-referred noise of one window's held output (16 periods at 1 MHz), estimated from .noise | at most 15 uV | 10.75 to 13.96 uV (ss_hot) | met |
| Supply current, tt | at most 170 uA | 94.0 uA | met |
| Comparator offset sigma, 20 samples | at most 3 mV | 1.11 mV | met |
| Offset-trim DAC span, input-referred | at least 5 mV | 5.54 (ff_cold) to 7.00 mV | met |
| Reading error of two tissue models (15.0 and 7.2 mV in phase), tt | at most 3% | 0.247% | met |
| Reading error of two tissue models, every corner | at most 10% | 0.247 to 0.546% (ss_hot) | met |
| OTA differential phase margin | at least 60 deg | 85.3 deg (ss_cold) | met |
| OTA CMFB phase margin | at least 45 deg | 88.6 deg (ff_cold) | met |
| gm CMFB phase margin | at least 45 deg | 86.0 deg (ff_cold) | met |
| Bias start-up from a dead supply | at most 20 us | 4.23 us (ff_cold) | met |
| Headroom of the transconductor and OTA, input common mode 1.25, 1.30 and 1.35 V | at least 0 mV | 62.8 mV (ss_hot) | met |
| Logic bench around the model: failed search cases, unknowns after reset | 0, 0 | 0 of 43, 0 | met |
| Range switch to a settled output (stretch) | at most 2 windows | 1 | met |
| Project row: offset after a search from a dead supply, 3 samples | at most 0.5 mV | 0.034 to 0.110 mV | met |
| Project row: comparator current at one strobe a window | at most 1 uA | 0.048 to 0.114 uA (ff_cold) | met |
| Drawn cells, own rows: gm's DC range ratio of Gm; commutator's window charge difference; intcap's C_int mismatch and step of each gain code | 4.95 to 5.10; ±2 fC; ±0.5%; ±5% | 5.008 to 5.067; 0.08 to 0.09 fC; -0.0008%; -1.81 to -2.21% | met, on Magic's extraction |
| Model against transistors, 1 MHz gain | at most 2% | 0.02 (tt) to 0.36% (ss_cold) | met (model and extracted core) |
| Nonlinearity from 1 to 20 mV | at most 0.5% of full scale | 0.0008 to 0.0034% (ss_hot) | met (model) |
| Published skew errors at 4 MHz, n = 8 | 0.035 and 0.14, within 15%; lower at 3 MHz | 0.0353 and 0.139; 3 MHz over 4 MHz 0.57 | met (model) |
| Routed logic: setup slack (slow), hold slack (fast), routing violations | at least 0, at least 0, 0 | 1.17 ns, 0.081 ns, 0 | met |

That run ended SIGNOFF PASS for every configuration: all 34 rows of `signoff/radsyncdemod.toml` and its three faults, and the three drawn cells and the operating-point configuration with the two faults of intcap. It took 64.1 minutes on 8 cores with 12 runs at a time (its first 11 minutes beside the end of another CI run), over the 40-minute ceiling and the 30-minute aim (`signoff/pending`, `cpu_budget`): 420.7 CPU-minutes, and 613.4 minutes of run time summed over the benches' runs (offset 312.9, main 91.8, quadrature 120.9). The same benches ran slower on this session's machine than in earlier sessions: one offset sample alone, four runs side by side, took 5.9 CPU-minutes on this design and 6.0 on the design before the delay line's change, where an earlier session's CI averaged 8.8 run-minutes a sample with twelve runs side by side and this one 15.6. Against the CI of 100bb25 the figures that moved are those that the clock path reaches (gain, range ratio, quadrature, main bench) and the offset samples, whose mismatch draws changed with the bias's device list. The routed logic has 555 cells on 10888 um2 of core and draws 27.1 uW at the 1 MHz carrier by the flow's power report.

The held-code rows judge the quadrature response with the gain and phase codes found at 1.8 V and 27 C and held at the ends of the supply and temperature ranges: at tt at all four crossings, on slow silicon at 1.9 V and 0 C and on fast silicon at 1.7 V and 70 C. `make held-quadrature` at 171c02a reads all twelve crossings with the trials and readings at trtol 1, where the figure converges, and every one lies within 2%, -1.04% at worst (`doc/records/held_quadrature.csv`). Before the delay line's starving current was changed, the same rows read +2.37% at tt and +2.25% at ff, both at 1.7 V and 70 C (`doc/failures.rst`).

`make convergence` reran the main, gain, quadrature, offset and model benches at tt and ss_hot with reltol ten times tighter and half the largest step (`doc/convergence.rst`), on the design before the delay line's change. Every figure that a row judges moved by less than a tenth of its limit but two, which stay on the pending list. The quadrature figure at tt moved from 0.80% at phase code 8 to 0.25% at code 7, because at ngspice's truncation-error factor of 7 the commutation edges come out about 2 ns early. With the phase trials at 1 it converges, but the clean-clone CI of 82d641f with that setting took 43.3 minutes. The offset of mismatch sample 1 at ss_hot moved from 156 to 103 uV, because the search's check window chose the other of two codes in both ranges. After the change, the main bench at tt was rerun tightened on 171c02a (0.247% in the CI against 0.195% tightened), and each silicon's held reading at its worst crossing, at trtol 1, moved by 0.15 to 0.19 points. The whole convergence table has not been run again.

![Integrator outputs, pins and timing of three windows of the main bench at tt](doc/main_tt.png)

The plot is of the main bench at tt in the clean-clone CI of 100bb25 (lead 18 ns): the reference resistor unexcited for one window and then excited, and the first tissue's unexcited window. Each window dumps for half a period, integrates for 16 periods and holds for half a period; the strobe rises when integration ends and stays up through the dump, and the search reads the comparator in between.

## Layout

![The drawn core: gm, commutator and intcap](doc/core_layout.png)

The core is drawn by one klayout.db script, `layout/core.py`, which `make layout` runs into `build/layout/` (the GDS is never committed); `make picture` redraws the picture above with `layout/render.py`. The other blocks are schematics with estimated wire loads.

| Cell | Size | Matching |
|---|---|---|
| gm | 193.5 x 294.8 um | input pair ABBA finger by finger with dummies; split tails in a two-row common centroid; R1 and R2 as 3 + 14 + 14 + 3 identical res_high_po units in one row, symmetric about the range switch, with dummy units; tail, load and CMFB resistors interleaved unit by unit |
| commutator | 6.2 x 13.7 um | both halves of the quad mirrored about the park switch on the axis |
| intcap | 337.8 x 289.8 um | both sides' C_int and trim units in one 4 x 6 common-centroid array, each n unit the p unit turned 180 degrees, in a ring of 24 dummies |

Each drawn cell passes the kit's KLayout DRC deck and Magic's full rules, matches its schematic in LVS and is extracted for capacitance only. Its own configuration (`signoff/gm.toml`, `commutator.toml`, `intcap.toml`) holds its rows on that cell alone: the DC ratio of Gm between the ranges (guards the R2 against R1 segmentation), the charge that the two virtual grounds take in a window with no signal, and the mismatch of the two sides' C_int with the step of each gain code against the step that the gain trim assumes. Every row of `signoff/radsyncdemod.toml` simulates these three cells from their extraction: Magic's netlist with each transistor's parallel fingers merged into one device and the dummies tied to a supply left out (`radsync/netlist.py`, run by `make extract`), as LVS merges them; the transconductor's 104 extracted transistors become its 28. Each cell's own configuration runs its row on Magic's netlist as it is. The design files hold the layout's segmentation exactly (every res_high_po unit carries its own contact resistance, and LVS merges series resistors without comparing their bodies).

## Using it

Two commands set up and run everything on a fresh machine of this project's kind (ngspice, Icarus Verilog, Magic, Netgen, KLayout and the sky130A kit installed). Each installs the Python packages it imports.

    make main     # reads the tissue models at the typical corner and plots the integrator outputs (build/main_tt.png)
    make test     # the project's own tests (pytest)

`make signoff` runs the whole sign-off, which CI also runs through `.ci/run`. `make sweeps` runs the model bench at every corner and the noise bench at tt, and writes the model's full linearity and phase sweeps to `doc/records/` and the datasheet's plots to `doc/plots/`. `make held-quadrature` trims each silicon at 1.8 V and 27 C and reads the held codes at all twelve crossings of the supply and temperature ranges (`doc/records/held_quadrature.csv`). `make flow` hardens the logic alone.

The datasheet is `doc/datasheet.md` and the trim procedure of both ranges `doc/trim.md`.

The project needs `signoff`, the sign-off tool of this workplace, which judges the benches against the locked limits in `signoff/radsyncdemod.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Interface

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | electrode voltage, common mode 1.30 V (the same during the phase trim and in use), full scale ±20 mV in-phase |
| clk | input | carrier clock; its rising edges lead the carrier's rising zero crossings at the pins by 18 ns |
| lf | input | range: 0 for 1 MHz (16 periods), 1 for 50 kHz (4 periods) |
| ph3..ph0 | input | phase trim, about 2 ns a step |
| g2..g0 | input | gain trim, C_int about 12% of its middle value a step |
| rst_n, cal | input | logic reset; cal starts the offset search of the present range |
| vop, von | output | integrator outputs; sample vop - von during the hold |
| eoc, done | output | end of each window; end of the offset search |

C_int is 16.1 pF per side at the middle gain code, where the specification says about 14 pF. The conversion gain of about 40 V/V is (4/pi) Gm n / (fc C_int), so 14 pF would need Gm of 27.5 uS instead of 31.8 uS. The tail, load and DAC noise reach the input through 1/Gm, which would grow by 15%, and the noise row (at most 15 uV), at 13.96 uV at ss_hot in the CI of eb18bb2, would come near 16 uV. The integrator therefore keeps 16.1 pF.

A reading is the output held at the end of one window of n + 1 carrier periods: half a period of dump, n periods of integration starting on a commutation edge, and half a period of hold, during which the comparator strobes and an outside converter samples the output. The gain and phase codes are found once, at test, at 1.8 V and 27 C, and held over 1.7 to 1.9 V and 0 to 70 C: one gain code from a 1 MHz reading of a reference resistor for both ranges, then the phase code by signed bisection on a quadrature input at 1 MHz. Both trials are differences of windows, so they are read with the DAC at midscale and need no offset search. The logic then searches the offset at every reset with those codes set. The main bench runs this order at each corner before it reads two tissue models (`benches/main.py`): the gain code from one reading at the middle code, the phase bisection at that gain code, then the whole circuit from reset with both codes set, where the logic searches before any reading. The main bench takes the difference of two readings, an excited window less an unexcited one, so the offset left after the search drops out whatever the input's amplitude (`doc/trim.md`). Such a difference carries about 1.4 times the noise of one reading, which the noise row gives.

## How the benches run

The benches are plain ngspice decks, except the gain and phase trims, which need one transient per step and so run as Python command benches (`benches/gain.py`, `benches/quadrature.py`, `benches/main.py`) that start ngspice once per run. The quadrature bench at tt, which is the test conditions, also reads its codes held at the four ends of the supply and temperature ranges. At ss_hot and ff_cold it also trims that silicon at 1.8 V and 27 C, by retargeting the corner's model header, and reads its held codes at one crossing each. The `quadrature_held` bench (the same script with `--held`) trims at 1.8 V and 27 C alone, for `make held-quadrature`. The stability bench (`benches/stability.py`) breaks each CM loop across a small kit resistor in the cell and reads that resistor's value from the netlist that runs, schematic or extracted. The two benches that read DC operating points by device name (`gm_block`, `headroom`) run on the schematics in `signoff/operating_point.toml`, since an extraction renumbers devices and a capacitance-only extraction leaves the DC as it is. The logic runs inside ngspice through d_cosim and Icarus, with kit buffers between every bridge and the analog.

The behavioural model (`radsync/model.py`) takes its parameters from block decks that the `model` bench runs at each corner (`benches/model.py`): the transconductor's DC transfer, C_int of each gain code, the commutator's charge per edge, the DAC step, the comparator's offset and the clock delay of each phase code. The same bench reads the 1 MHz gain once on transistors, with the window timing from bench sources through kit buffers, and prints the model's error against it. The logic bench (`benches/logic/`) runs the RTL in Icarus through cocotb, with the model answering each strobe, and counts the search cases that fail and the outputs left unknown after reset. The `flow` bench runs the stock OpenROAD flow for sky130hd on the logic (`flow/run.sh`, slow and fast corners, 5% derate, a 20 ns clock against the 1 MHz carrier) and prints its slack and routing violations. The flow's `make lvs` fails as installed, so the flow stops at its finish step. These settings in the transient benches are there for the simulator, not the circuit:

- A reset pulse (rst_n high, low from 100 ns to 2.25 us): a reset held low from time zero never triggers the co-simulated logic's asynchronous reset.
- `set xtrtol=7`, because ngspice otherwise lowers trtol to 1 for the whole circuit once any XSPICE device is present. At 7 the commutation edges come out about 2 ns early, so the quadrature bench reads 0.80% at tt where tighter runs read 0.25%, and its figure does not converge (`signoff/pending`). Its phase trials converge at 1 (`--at phase_trtol=1`), but they then take 2.5 times the CPU, and the CI took 43.3 minutes, over its 40-minute ceiling. The main bench's trials and deck share one setting, so the phase code that it picks nulls the clock path that its own deck simulates. The model's clock path deck runs at 1 with a 0.1 fC charge floor.
- The gain and phase trials read from the first window after the operating point, which reads within 0.04% of the next ones.
- The gain, phase, main and model-reading transients step at most 1/80 of a 1 MHz period (12.5 ns), and at most 50 ns in the 50 kHz range. With 50 ns steps (20 a period at 1 MHz) the trapezoidal rule integrated the commutated current 0.7% short, and the main deck read its reference resistor at 39.21 V/V where the bound gives 39.49. The offset deck bounds its steps over its gain window by breakpoints every 100 ns.

The figures of the whole-circuit and trim benches are checked for convergence by `make convergence`, which runs the main, gain, quadrature, offset and model benches at tt and ss_hot with their own settings and again with reltol ten times tighter and the largest step halved (`signoff sim --at tighten=1`, which each of their decks reads as its `tighten` parameter). A figure counts as converged where it moves by less than a tenth of its row's limit. `doc/convergence.rst` holds the table and the CPU time of each run. The start-up, current, range-switch, search_powerup and block benches are not part of that check.

No bench forces small steps at the clock edges any more. Each phase enable changes half a period away from the edges that it gates, so a long step cannot make an enable race its clock, and the comparator regenerates over about 4 ns, longer than the steps that ngspice takes there (`doc/failures.rst`).

Every ngspice run is one thread and solves its matrix with KLU (set for all runs in `signoff/radsyncdemod.toml`), except the noise deck, since ngspice has no noise analysis on KLU. How many runs go side by side is measured on the machine just before the sign-off (`radsync/jobs.py`, through `make jobs`): a 16 us cut of the main deck runs four copies at a time and then one on every core, and every core is used where that does at least 1.15 times the work of four, else four. A whole-circuit transient evaluates about 620 kit transistors at each Newton iteration and is bound by memory, and machines differ: on one, eight side by side each ran 5.7 times slower than four; on this session's machine eight ran 2 to 38% slower than four, so eight finished up to twice the work. CI starts half as many runs again as that count, because the sign-off starts the benches in the order of the locked rows and the main bench, the longest run a corner, would otherwise start last. Only the wall time depends on the count: each run has one thread and fixed seeds.

Every whole-circuit bench checks its run against the sequencer's schedule before it reads anything: each window must last n periods and hold n edges of each phase in turn, windows must follow each other every n + 1 periods, and no phase may switch outside a window. A run that fails this check gives no figure.

The sign-off also plants each `[[fault]]` of the configuration in a copy of the project and reruns the row that must catch it. There are five, and the figures are those of the CI of eb18bb2. `tests/faults/ota_cascode_length.patch` types the OTA's output cascodes with L = 5 um for 0.5 um, and the differential phase margin falls to 54.3 deg at ff_cold against its 60 deg limit (54.3 to 61.8 deg over the four corners, two below). `tests/faults/intcap_trim_track.patch` puts trim bit 0's top-plate stub on the main array's bus track in `layout/core.py`, which joins the bit's trim node to the virtual ground; the intcap configuration's LVS must fail. `tests/faults/intcap_trim_bits_exchanged.patch` exchanges gain-trim bits 1 and 0 in the schematic and the layout alike, which LVS passes, and the intcap row on each code's C_int step fails at -202%. `tests/faults/ota_load_return.patch` returns one OTA load capacitor to the virtual ground instead of vss, which the model does not carry, so the model bench's transistor reading falls below the model by 5.9 to 6.4% at the four corners. `tests/faults/logic_cmp_rising_edge.patch` retimes cmp on the rising clock edge, before the comparator has decided, and 34 of the logic bench's 43 cases fail.

Transients start from the operating point. Noise comes from two `.noise` runs (commutator held in phase 1, and the dump state) and is an estimate, since ngspice has no periodic noise analysis; `radsync/noise.py` gives the method.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block; `radsync_analog.spice` connects them; `logic_if.spice` runs the logic in ngspice |
| rtl/ | the sequencer and offset search in SystemVerilog |
| layout/ | `core.py`, the layout of gm, commutator and intcap; `render.py`, the README's picture |
| benches/ | ngspice decks, post scripts, the trim benches and the model bench (`model/` holds its block decks); `logic/` holds the cocotb logic bench and its model parameters of tt; `fixtures/` holds the tissue-and-electrode model |
| radsync/ | the behavioural model and its sweeps, the carrier extractor, the readout and noise post-processing, the trim decisions, the probe for the number of simulations at a time, the merge of parallel fingers in extracted netlists |
| flow/ | the OpenROAD flow's configuration, constraints and script for the logic |
| signoff/ | the sign-off configurations (the locked rows in `radsyncdemod.toml`, one per drawn cell, and `operating_point.toml`), the copy of the locked limits, and the pending list |
| tests/ | pytest tests of the project's own measurement code and model, and `faults/`: patches that plant a deliberate design slip in a copy of the project |
| doc/ | datasheet, trim procedure, design review, design failures, the crossings outside the locked corners (`crossings.rst`), the model's recorded sweeps (`records/`) and plots (`plots/`) |
