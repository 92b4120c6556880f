radsyncdemod search_powerup: the start-up offset search at 1 MHz from a dead supply

* The supply ramps from 0 V, so the transient starts with every capacitor
* discharged: the OTA's switched-capacitor CMFB, the gm CMFB hold capacitor and
* the bias. Reset is released 1.25 us after the supply is up, before the bias has
* settled, and the logic runs its warm-up windows and the search at once.
* Schedule: search (11 windows, done at about 190 us); one unexcited window read
* at the start and the end of its hold; the gain reading in both polarities.

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param lead=18n
.param tplus={206u + lead} tminus={223u + lead} texcoff={240u + lead}

* supplies: vdd from 0 V in 1 us; the input common mode is the system's, already up
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm vcm 0 1.3

* the system's fast settling of the input common mode
* While vdd is down the short switch's PMOS clamps the pins one junction above it
* (0.63 V), and through the fixture's 10 MOhm the pins then took about 220 us a time
* constant to return, so the search ran at 0.69 to 1.03 V. The system shorts its bias
* through 10 kOhm until it releases reset.
Vsettle settle 0 pwl(0 1 2.25u 1 2.251u 0)
Ssettle_p inp vcm settle 0 fastbias
Ssettle_n inn vcm settle 0 fastbias
.model fastbias sw vt=0.5 vh=0.1 ron=10k roff=1e12

Xclock clk 0 carrier_clock freq=1e6 level={vdd}

* controls: search at reset, 1 MHz range
Vrst rst_raw 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.25u 0 2.252u {vdd})
Rrst rst_raw rst_n 1k
Vcal cal_raw 0 {vdd}
Rcal cal_raw cal 1k
Vlf lf_raw 0 0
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

* reference set-up, excited only for the gain reading, in both polarities
Xref ref_a ref_b inp inn vcm tetrapolar_ref rref=250
Xplus ref_a ref_b carrier_source amp=60u freq=1e6 lead={lead} phase=0 ton={tplus} toff={tminus}
Xminus ref_a ref_b carrier_source amp=60u freq=1e6 lead={lead} phase=180 ton={tminus} toff={texcoff}

Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

.control
set num_threads=1
save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set xtrtol=7
tran 100n 242u
set wr_vecnames
set wr_singlescale
wrdata search_powerup.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
