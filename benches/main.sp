radsyncdemod main: in-phase readings of two tissue models at 1 MHz, logic acting

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param fc=1e6 lead=18n
* Each set-up is read as an excited window minus an unexcited one. The windows start
* 1.02 us after each multiple of 17 us, so sources turn on 1 us ahead of a window and
* relays switch in the dump after a hold.
.param tref_on={206u + lead} trelay1=223.6u t1_on={240u + lead} trelay2=274.6u
+ t2_on={291u + lead} tend=325.6u

* supplies and clock
Vdd vdd 0 {vdd}
Vcm vcm 0 1.3
Xclock clk 0 carrier_clock freq={fc} level={vdd}

* controls: reset pulse, start-up search, 1 MHz range
Vrst rst_raw 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.25u 0 2.252u {vdd})
Rrst rst_raw rst_n 1k
Vcal cal_raw 0 {vdd}
Rcal cal_raw cal 1k
Vlf lf_raw 0 0
Rlf lf_raw lf 1k

* trim codes, one parameter a bit: benches/main.py sets the codes that the trim
* procedure picks at the corner; run alone, the deck reads at the middle codes
.param ph3=1 ph2=0 ph1=0 ph0=0 g2=1 g1=0 g0=0
Vph3 ph3_raw 0 {vdd * ph3}
Rph3 ph3_raw ph3 1k
Vph2 ph2_raw 0 {vdd * ph2}
Rph2 ph2_raw ph2 1k
Vph1 ph1_raw 0 {vdd * ph1}
Rph1 ph1_raw ph1 1k
Vph0 ph0_raw 0 {vdd * ph0}
Rph0 ph0_raw ph0 1k
Vg2 g2_raw 0 {vdd * g2}
Rg2 g2_raw g2 1k
Vg1 g1_raw 0 {vdd * g1}
Rg1 g1_raw g1 1k
Vg0 g0_raw 0 {vdd * g0}
Rg0 g0_raw g0 1k

* reference resistor, then two tissues, switched onto the pins by bench relays
* The second tissue's in-phase amplitude at the pins is about half the reference's.
Xref ref_a ref_b ref_p ref_n vcm tetrapolar_ref rref=250
Xref_source ref_a ref_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={tref_on} toff={trelay1}
Xtissue1 tis1_a tis1_b tis1_p tis1_n vcm tetrapolar
Xtissue1_source tis1_a tis1_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={t1_on} toff={trelay2}
Xtissue2 tis2_a tis2_b tis2_p tis2_n vcm tetrapolar rextra=300 rintra=200 cmembrane=4n
Xtissue2_source tis2_a tis2_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={t2_on} toff={tend}
Vrelay_ref relay_ref 0 pwl(0 1 {trelay1} 1 {trelay1 + 1n} 0)
Vrelay_tis1 relay_tis1 0 pwl(0 0 {trelay1} 0 {trelay1 + 1n} 1 {trelay2} 1 {trelay2 + 1n} 0)
Vrelay_tis2 relay_tis2 0 pwl(0 0 {trelay2} 0 {trelay2 + 1n} 1)
Sref_p ref_p inp relay_ref 0 relay
Sref_n ref_n inn relay_ref 0 relay
Stis1_p tis1_p inp relay_tis1 0 relay
Stis1_n tis1_n inn relay_tis1 0 relay
Stis2_p tis2_p inp relay_tis2 0 relay
Stis2_n tis2_n inn relay_tis2 0 relay
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* the read-out and its logic
Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

* solver
* The step is bounded at an 80th of a period. With the 50 ns print step as its bound the
* trapezoidal rule integrated the commutated current short, and the reference read
* 39.21 V/V at tt against 39.49. tighten=1 (signoff sim --at tighten=1) takes reltol
* tenfold down and halves the bound, for the convergence check of doc/convergence.rst.
.param tighten=0
.csparam tightened={tighten}

.control
save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(strobe) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code0)
set xtrtol=7
let largest_step = 12.5n / 2^tightened
let relative_tolerance = 1e-3 / 10^tightened
option reltol=$&relative_tolerance
tran 50n 326u 0 $&largest_step
set wr_vecnames
set wr_singlescale
wrdata main.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(strobe) v(xdut.p1) v(xdut.p2) v(done)
.endc
.end
