radsyncdemod range_switch: windows after a switch from 1 MHz to 50 kHz until the reading settles

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param lead=18n tswitch=50.7u

* supplies
Vdd vdd 0 {vdd}
Vcm vcm 0 1.3

* carrier clock, switched while both clocks are low
Xclock_1m clk_1m 0 carrier_clock freq=1e6 level={vdd}
Xclock_50k clk_50k 0 carrier_clock freq=50e3 level={vdd}
Vsel_1m sel_1m 0 pwl(0 1 {tswitch} 1 {tswitch + 1n} 0)
Vsel_50k sel_50k 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} 1)
Ssel_1m clk_1m clk sel_1m 0 relay
Ssel_50k clk_50k clk sel_50k 0 relay
Rclk_hold clk 0 100k
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* controls: no search, range follows the clock, middle codes
Vrst rst_raw 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.25u 0 2.252u {vdd})
Rrst rst_raw rst_n 1k
Vcal cal 0 0
Vlf lf_raw 0 pwl(0 0 {tswitch} 0 {tswitch + 2n} {vdd})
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

* reference set-up at 15 mV, excited at the carrier of each range
Xref ref_a ref_b inp inn vcm tetrapolar_ref rref=250
Xsource_1m ref_a ref_b carrier_source amp=60u freq=1e6 lead={lead} phase=0 ton={lead} toff={50u + lead}
Xsource_50k ref_a ref_b carrier_source amp=60u freq=50e3 lead={lead} phase=0 ton={60u + lead} toff=1

Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

.control
save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2)
set xtrtol=7
tran 50n 572u
set wr_vecnames
set wr_singlescale
wrdata range_switch.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2)
.endc
.end
