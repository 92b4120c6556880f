radsyncdemod main: in-phase reading of the tissue model at 1 MHz, logic acting

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param fc=1e6 lead=18n
.param tw=17u
.param tcal={189u + lead} tread={223u + lead} tend={257u + lead}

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

* reference resistor, then tissue, switched onto the pins by bench relays
Xref ref_a ref_b ref_p ref_n vcm tetrapolar_ref rref=250
Xref_source ref_a ref_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={tcal} toff={tread}
Xtissue tis_a tis_b tis_p tis_n vcm tetrapolar
Xtissue_source tis_a tis_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={tread} toff={tend}
Vrelay_ref relay_ref 0 pwl(0 1 {tread - 300n} 1 {tread - 299n} 0)
Vrelay_tis relay_tis 0 pwl(0 0 {tread - 300n} 0 {tread - 299n} 1)
Sref_p ref_p inp relay_ref 0 relay
Sref_n ref_n inn relay_ref 0 relay
Stis_p tis_p inp relay_tis 0 relay
Stis_n tis_n inn relay_tis 0 relay
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* the read-out and its logic
Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

.control
save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(strobe) v(xdut.p1) v(xdut.p2) v(done) v(code5) v(code0)
set xtrtol=7
tran 50n 258u
set wr_vecnames
set wr_singlescale
wrdata main.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(strobe) v(xdut.p1) v(xdut.p2) v(done)
.endc
.end
