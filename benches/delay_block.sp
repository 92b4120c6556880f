delay line insertion delay, steps and duty cycle

.param code=0
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
vss vss 0 0

* the bias's quarter unit with its mirror's output resistance
ibias vdd ibdly 0.44u
rbias vdd ibdly 100meg

* carrier clock and trim code through kit buffers
vclk clksrc 0 pulse(0 {vdd} 100n 1.5n 1.5n 498.5n 1u)
rclk clksrc clkin 50
xbclk clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
v3 src3 0 {vdd*bit3}
v2 src2 0 {vdd*bit2}
v1 src1 0 {vdd*bit1}
v0 src0 0 {vdd*bit0}
xb3 src3 vss vss vdd vdd ph3 sky130_fd_sc_hd__buf_2
xb2 src2 vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_2
xb1 src1 vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2
xb0 src0 vss vss vdd vdd ph0 sky130_fd_sc_hd__buf_2

vdly vdly 0 {vdd}
xdut vdly vss clk ph3 ph2 ph1 ph0 ibdly clkd delay

* next stage: the drivers block
vint int_en 0 0
vint2 int_en2 0 0
xload vdd vss clkd int_en int_en2 p1 p1b p2 p2b pk pkb drivers

* Truncation control is tightened so that edges are read without a tiny fixed step.
.option trtol=1
.save v(vdd) v(clk) v(clkd) i(vdly)

.control
let rise = vector(16)
let fall = vector(16)
let duty = vector(16)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  tran 0.05n 0.7u 0 1n
  let half = 0.5*mean(v(vdd))
  meas tran trise trig v(clk) val=$&half rise=1 targ v(clkd) val=$&half rise=1
  meas tran tfall trig v(clk) val=$&half fall=1 targ v(clkd) val=$&half fall=1
  meas tran thigh trig v(clkd) val=$&half rise=1 targ v(clkd) val=$&half fall=1
  meas tran tin trig v(clk) val=$&half rise=1 targ v(clk) val=$&half fall=1
  set value_rise = $&trise
  set value_fall = $&tfall
  set value_high = $&thigh
  set value_in = $&tin
  setplot const
  destroy all
  let rise[index] = 1e9*$value_rise
  let fall[index] = 1e9*$value_fall
  let duty[index] = 50 + 100*($value_high - $value_in)/1u
  let index = index + 1
end

let t0_ns = rise[0]
let delay_code0_ns = rise[0]
let delay_code8_ns = rise[8]
let delay_code15_ns = rise[15]
let step_ns = (rise[15] - rise[0])/15
let bit0_ns = rise[1] - rise[0]
let bit1_ns = rise[2] - rise[0]
let bit2_ns = rise[4] - rise[0]
let bit3_ns = rise[8] - rise[0]
echo "bit0_ns = $&bit0_ns"
echo "bit1_ns = $&bit1_ns"
echo "bit2_ns = $&bit2_ns"
echo "bit3_ns = $&bit3_ns"
let steps = rise[1,15] - rise[0,14]
let step_min_ns = vecmin(steps)
let step_max_ns = vecmax(steps)
let edge_skew = abs(rise - fall)
let edge_skew_max_ns = vecmax(edge_skew)
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
echo "t0_ns = $&t0_ns"
echo "delay_code0_ns = $&delay_code0_ns"
echo "delay_code8_ns = $&delay_code8_ns"
echo "delay_code15_ns = $&delay_code15_ns"
echo "step_ns = $&step_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "edge_skew_max_ns = $&edge_skew_max_ns"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"

* own supply over one 1 MHz period, at the longest code
alterparam code = 15
reset
tran 0.05n 1.1u 0 1n
meas tran charge integ i(vdly) from=50n to=1050n
let idd_ua = -1e12*charge
echo "idd_ua = $&idd_ua"
.endc

.end
