Sequencer in ngspice: window timing and one offset search at 1 MHz

.include $ROOT/design/logic_if.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* carrier clock and controls, 50 Ohm and 2 ns edges
vclk clk_src vss pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50
vrst rst_src vss pwl(0 0 2.25u 0 2.252u {vdd})
rrst rst_src rst_n 50
vlf lf_src vss 0
rlf lf_src lf 50
vcal cal_src vss {vdd}
rcal cal_src cal 50

xlogic vdd vss clk rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done logic_if

* Comparator stand-in
* A kit flip-flop latches on strobe the sign that an integrator offset of
* 45.5 LSB would leave, so the search must end on code 45 (101101).
bsign sign_src vss v={vdd} * 0.5 * (1 + tanh(20 * (45.5 - (32 * v(code5) + 16 * v(code4)
+ + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd})))
rsign sign_src sign 50
csign sign vss 5f
xcmp strobe sign vss vss vdd vdd cmp sky130_fd_sc_hd__dfxtp_1

* loads of the drivers, DAC and integrator inputs
cint int_en vss 10f
cint2 int_en2 vss 10f
cdump dump vss 20f
cshort short vss 10f
ccode5 code5 vss 5f
ccode4 code4 vss 5f
ccode3 code3 vss 5f
ccode2 code2 vss 5f
ccode1 code1 vss 5f
ccode0 code0 vss 5f
ceoc eoc vss 5f
cdone done vss 5f

.control
save v(vdd) v(clk) v(int_en) v(int_en2) v(dump) v(strobe) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50n 215u

let half = v(vdd)[0] / 2
meas tran dump_s trig v(dump) val=$&half rise=3 targ v(dump) val=$&half fall=3
meas tran int_s trig v(int_en) val=$&half rise=3 targ v(int_en) val=$&half fall=3
meas tran strobe_s trig v(int_en2) val=$&half fall=1 td=30u targ v(strobe) val=$&half rise=1 td=30u
meas tran delay_s trig v(clk) val=$&half fall=1 td=36.5u targ v(dump) val=$&half rise=1 td=36.5u
meas tran window_s trig v(dump) val=$&half rise=3 targ v(dump) val=$&half rise=4
meas tran done_s when v(done)=$&half rise=1
meas tran c5 find v(code5) when v(done)=$&half rise=1
meas tran c4 find v(code4) when v(done)=$&half rise=1
meas tran c3 find v(code3) when v(done)=$&half rise=1
meas tran c2 find v(code2) when v(done)=$&half rise=1
meas tran c1 find v(code1) when v(done)=$&half rise=1
meas tran c0 find v(code0) when v(done)=$&half rise=1

let dump_ns = dump_s * 1e9
let int_periods = int_s / 1e-6
let strobe_after_window_ns = strobe_s * 1e9
let window_us = window_s * 1e6
let clk_to_dump_ns = delay_s * 1e9
let search_us = (done_s - 2.25e-6) * 1e6
let code_found = 32 * (c5 gt half) + 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "dump_ns = $&dump_ns"
echo "int_periods = $&int_periods"
echo "strobe_after_window_ns = $&strobe_after_window_ns"
echo "window_us = $&window_us"
echo "clk_to_dump_ns = $&clk_to_dump_ns"
echo "search_us = $&search_us"
echo "code_found = $&code_found"
.endc

.end
