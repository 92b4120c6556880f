radsyncdemod current: supply current at 1 MHz, averaged over one window

.include $ROOT/design/radsync_analog.spice
.include $ROOT/design/logic_if.spice
.include $ROOT/benches/fixtures/tissue.spice

.param fc=1e6 lead=18n

* supplies: the read-out apart from the logic's bridges and buffers
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vcm vcm 0 1.3
Xclock clk 0 carrier_clock freq={fc} level={vdd}

* controls: no search, 1 MHz range, middle codes
Vrst rst_raw 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.25u 0 2.252u {vdd})
Rrst rst_raw rst_n 1k
Vcal cal 0 0
Vlf lf 0 0
Vph3 ph3_raw 0 {vdd}
Rph3 ph3_raw ph3 1k
Vph2 ph2 0 0
Vph1 ph1 0 0
Vph0 ph0 0 0
Vg2 g2_raw 0 {vdd}
Rg2 g2_raw g2 1k
Vg1 g1 0 0
Vg0 g0 0 0

* tissue at full scale
Xtissue tis_a tis_b inp inn vcm tetrapolar
Xsource tis_a tis_b carrier_source amp=60u freq={fc} lead={lead} phase=0 ton={lead} toff=1

Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog
Xlogic vdd_logic 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

.control
save i(vdd) i(vdd_logic) v(dump) v(vdd)
set xtrtol=7
tran 50n 56u
let half = v(vdd)[0] / 2
meas tran window_start when v(dump)=$&half rise=3
meas tran window_end when v(dump)=$&half rise=4
meas tran idd_avg avg i(vdd) from=window_start to=window_end
meas tran idd_logic_avg avg i(vdd_logic) from=window_start to=window_end
let idd_ua = -idd_avg * 1e6
let idd_logic_if_ua = -idd_logic_avg * 1e6
print idd_ua idd_logic_if_ua
.endc
.end
