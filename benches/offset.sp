radsyncdemod offset: start-up search in both ranges, then both ranges read back

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param lead=18n
* schedule: the start-up search at 1 MHz; a switch to 50 kHz and a search there, whose
* next window is read; a switch back to 1 MHz, where the second window is read and the
* third carries the gain excitation. The 50 kHz windows dump at 230 us + k 100 us and,
* after the switch back, the 1 MHz windows at 1132.5 us + k 17 us (plus the clock's
* delay); the excitation runs from the rising clock edge half a period before its dump.
.param t50k=190.7u tcal50k=220.7u t1m=1130.7u
.param tgain={1166u + lead} texcoff={1183u + lead}

* supplies
Vdd vdd 0 {vdd}
Vcm vcm 0 1.3

* carrier clock, switched between ranges by bench relays while both clocks are low
* The 1 MHz clock runs as two bursts, up to the switch to 50 kHz and from the switch back,
* with its edges where carrier_clock puts them, so that its breakpoints leave the 50 kHz
* steps free.
Vclk_1m_a clk_1m_raw clk_1m_mid pulse(0 {vdd} {1u - 1n} 2n 2n {0.5u - 2n} 1u 190)
Vclk_1m_b clk_1m_mid 0 pulse(0 {vdd} {1131u - 1n} 2n 2n {0.5u - 2n} 1u 54)
Rclk_1m clk_1m_raw clk_1m 50
Xclock_50k clk_50k 0 carrier_clock freq=50e3 level={vdd}
Vsel_1m sel_1m 0 pwl(0 1 {t50k} 1 {t50k + 1n} 0 {t1m} 0 {t1m + 1n} 1)
Vsel_50k sel_50k 0 pwl(0 0 {t50k} 0 {t50k + 1n} 1 {t1m} 1 {t1m + 1n} 0)
Ssel_1m clk_1m clk sel_1m 0 relay
Ssel_50k clk_50k clk sel_50k 0 relay
Rclk_hold clk 0 100k
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* controls: range follows the clock; search at reset and again on cal rising at 50 kHz
Vrst rst_raw 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.25u 0 2.252u {vdd})
Rrst rst_raw rst_n 1k
Vcal cal_raw 0 pwl(0 {vdd} {t50k} {vdd} {t50k + 2n} 0 {tcal50k} 0 {tcal50k + 2n} {vdd})
Rcal cal_raw cal 1k
Vlf lf_raw 0 pwl(0 0 {t50k} 0 {t50k + 2n} {vdd} {t1m} {vdd} {t1m + 2n} 0)
Rlf lf_raw lf 1k
Vph3 ph3_raw 0 {vdd}
Rph3 ph3_raw ph3 1k
Vph2 ph2 0 0
Vph1 ph1 0 0
Vph0 ph0 0 0
Vg2 g2_raw 0 {vdd}
Rg2 g2_raw g2 1k
Vg1 g1 0 0
Vg0 g0 0 0

* reference set-up, excited only for the 1 MHz gain reading
Xref ref_a ref_b inp inn vcm tetrapolar_ref rref=250
Xsource ref_a ref_b carrier_source amp=60u freq=1e6 lead={lead} phase=0 ton={tgain} toff={texcoff}

* step marks
* The maximum step is 1 us. After a breakpoint ngspice restarts at a tenth of its last step,
* so a breakpoint 50 ns before each 50 kHz clock edge starts that edge's cascade with steps
* of a few ns. Without it a step of over 10 ns crossed a whole cascade and moved a window
* edge by 20 ns. Over the gain window, where the integrators read the carrier, breakpoints
* about every 100 ns bound the steps as a 100 ns maximum step would: without them the
* reading came out 3.3% low (4 samples at tt, against the same runs with the marks). The
* read-back windows before it carry no carrier and need none. (A pulse whose width is 0
* takes the default width and repeats no more, hence the 1 ns widths.) tighten=1 takes
* reltol tenfold down and halves the largest step and the marks' spacing, for the
* convergence check.
.param tighten=0
.csparam tightened={tighten}
.param mark={100n / 2**tighten}
Vmark_50k mark_50k mark_gain pulse(0 1 {20u - 51n} 50n 1n 1n 10u)
Vmark_gain mark_gain 0 pulse(0 1 {tgain - 1u} {mark - 1n} {mark - 1n} 1n {2 * mark} {19u / (2 * mark)})
Rmark mark_50k 0 1meg
Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

.control
save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set xtrtol=7
let largest_step = 1u / 2^tightened
let relative_tolerance = 1e-3 / 10^tightened
option reltol=$&relative_tolerance
tran 100n 1184.5u 0 $&largest_step
set wr_vecnames
set wr_singlescale
wrdata offset.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
