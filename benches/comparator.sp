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

xdut vdd vss vop von strobe vdd cmp comparator

* next stage
xload cmp vss vss vdd vdd cmpload sky130_fd_sc_hd__buf_2

.save v(vdd) v(cmp) v(strobe) v(xdut.setp) v(xdut.setn) i(vdd)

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
meas tran charge integ i(vdd) from=100n to=300n
let idd_ua = -1e12*charge
echo "idd_ua = $&idd_ua"
let half = 0.5*mean(v(vdd))
let either = v(xdut.setp) + v(xdut.setn)
meas tran tdecide trig v(strobe) val=$&half rise=2 targ either val=$&half rise=2
let decision_ns = 1e9*tdecide
echo "decision_ns = $&decision_ns"
.endc

.end
