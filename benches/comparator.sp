comparator input offset by bisection

.param vd=0
.param vcm=0.85

vdd vdd 0 {vdd}
vss vss 0 0

* integrator outputs
* 1 kOhm and 2 pF stand in for the OTA output and C_int, so kickback settles as it will in the chip.
vinp srcp 0 {vcm+vd/2}
vinn srcn 0 {vcm-vd/2}
rsp srcp vop 1k
rsn srcn von 1k
cop vop 0 2p
con von 0 2p

* strobe through a kit buffer
vstb stbsrc 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rstb stbsrc stbin 50
xstb stbin vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* own supply, apart from the strobe buffer and the next stage
vcmp vddc 0 {vdd}
xdut vddc vss vop von strobe vdd cmp comparator

* step marks for the window runs
* Breakpoints every 0.5 ns for 400 ns from the strobe's rise keep the steps short while the
* latch regenerates, so that the window runs can take 100 ns steps elsewhere. They start
* after the end of the short runs, which see none, and the window runs move them.
vmark mark 0 pulse(0 1 1 0.5n 0.5n 0.5n 2n 200)
rmark mark 0 1meg

* next stage
xload cmp vss vss vdd vdd cmpload sky130_fd_sc_hd__buf_2

.save v(vdd) v(cmp) v(strobe) v(xdut.setp) v(xdut.setn) i(vdd) i(vcmp)

.control
* cmp = 1 means vop - von is above the offset
let low = -0.03
let high = 0.03
let step = 0
while step < 13
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 0.2n 400n
  meas tran decision find v(cmp) at=390n
  set verdict = $&decision
  setplot const
  destroy all
  if $verdict > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(low + high)/2
echo "offset_mv = $&offset_mv"

* supply current per decision, scaled to a 1 MHz strobe
alterparam vd = 0
reset
tran 0.2n 400n
let isupply = i(vdd) + i(vcmp)
meas tran charge integ isupply from=100n to=300n
let idd_ua = -1e12*charge
echo "idd_ua = $&idd_ua"
meas tran charge_own integ i(vcmp) from=100n to=300n
let idd_own_ua = -1e12*charge_own
echo "idd_own_ua = $&idd_own_ua"

* average current at one strobe a window
* The sequencer strobes once in each window of n + 1 carrier periods and holds the strobe
* for one period: every 17 us for 1 us at 1 MHz (n = 16), every 100 us for 20 us at
* 50 kHz (n = 4). Each run integrates the comparator's own supply over one window from the
* strobe's rise, at the same input as above.
* Gear's rule, because with the trapezoidal rule and 100 ns steps the supply current
* alternated by 13 uA from step to step, and the window's charge read 1.57 pC at ff_cold
* where 0.2 ns steps give 0.70 pC (1 mV input).
let supply_v = mean(v(vdd))
set supply = $&supply_v
alter @vstb[pulse] = [ 0 $supply 100n 1n 1n 0.999u 17u ]
alter @vmark[pulse] = [ 0 1 100n 0.5n 0.5n 0.5n 2n 200 ]
option method=gear
tran 0.2n 17.1u 0 100n
meas tran charge_1mhz integ i(vcmp) from=100n to=17.1u
let window_1mhz_ua = -1e6*charge_1mhz/17u
echo "current_1mhz_window_ua = $&window_1mhz_ua"
set window_1mhz = $&window_1mhz_ua
* Decision time at zero input, read here because at ss_hot the latch takes longer than the
* 99 ns strobe of the runs above. It must fall within the step marks.
let half = 0.5*mean(v(vdd))
let either = v(xdut.setp) + v(xdut.setn)
meas tran tdecide trig v(strobe) val=$&half rise=1 targ either val=$&half rise=1
let decision_ns = 1e9*tdecide
echo "decision_ns = $&decision_ns"

alter @vstb[pulse] = [ 0 $supply 100n 1n 1n 19.999u 100u ]
tran 0.2n 100.1u 0 100n
meas tran charge_50khz integ i(vcmp) from=100n to=100.1u
let window_50khz_ua = -1e6*charge_50khz/100u
echo "current_50khz_window_ua = $&window_50khz_ua"

let worse = $window_1mhz
if window_50khz_ua > worse
  let worse = window_50khz_ua
end
echo "current_per_window_ua = $&worse"
.endc

.end
