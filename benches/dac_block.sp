offset DAC output currents, linearity and parked leakage

.param code=32
.param range=0
.param park=0
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
vss vss 0 0

* reference current from the bias block, with its mirror's output resistance
ibias vdd ibdac 1u
rbias vdd ibdac 100meg

* controls through kit buffers
vlf lfsrc 0 {vdd*range}
vpk pksrc 0 {vdd*park}
vpb pkbsrc 0 {vdd*(1-park)}
v5 src5 0 {vdd*bit5}
v4 src4 0 {vdd*bit4}
v3 src3 0 {vdd*bit3}
v2 src2 0 {vdd*bit2}
v1 src1 0 {vdd*bit1}
v0 src0 0 {vdd*bit0}
xblf lfsrc vss vss vdd vdd lf sky130_fd_sc_hd__buf_2
xbpk pksrc vss vss vdd vdd pk sky130_fd_sc_hd__buf_2
xbpb pkbsrc vss vss vdd vdd pkb sky130_fd_sc_hd__buf_2
xb5 src5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xb4 src4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb3 src3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb2 src2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb1 src1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb0 src0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

xdut vdd vss ibdac lf pk pkb code5 code4 code3 code2 code1 code0 vgp vgn dac

* virtual grounds
* 5 kOhm is about the closed-loop input resistance of the integrator at low frequency.
vgp vgpref 0 1.0
vgn vgnref 0 1.0
rgp vgp vgpref 5k
rgn vgn vgnref 5k

.save i(vgp) i(vgn)

.control
* current into each virtual ground, differential as (into vgp - into vgn)/2
let diff1m = vector(64)
let diff50k = vector(64)
let common = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  alterparam range = 0
  reset
  op
  let current = i(vgp)
  set into_p = $&current
  let current = i(vgn)
  set into_n = $&current
  alterparam range = 1
  reset
  op
  let current = i(vgp)
  set into_p50 = $&current
  let current = i(vgn)
  set into_n50 = $&current
  setplot const
  destroy all
  let diff1m[index] = 1e9*($into_p - $into_n)/2
  let common[index] = 1e9*($into_p + $into_n)/2
  let diff50k[index] = 1e9*($into_p50 - $into_n50)/2
  let index = index + 1
end

let dac_i_lo_na = diff1m[0]
let dac_i_mid_na = diff1m[32]
let dac_i_hi_na = diff1m[63]
let dac_i_lo_50k_na = diff50k[0]
let dac_i_mid_50k_na = diff50k[32]
let dac_i_hi_50k_na = diff50k[63]
let range_division = (diff1m[63] - diff1m[0])/(diff50k[63] - diff50k[0])
let common_na = common[32]
let common_spread_na = vecmax(common) - vecmin(common)

* linearity of the 1 MHz range, in its own mean step
let lsb = (diff1m[63] - diff1m[0])/63
let steps = diff1m[1,63] - diff1m[0,62]
let dnl = steps/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let lsb50 = (diff50k[63] - diff50k[0])/63
let steps50 = diff50k[1,63] - diff50k[0,62]
let dnl50 = steps50/lsb50 - 1
let dnl_max_50k_lsb = vecmax(abs(dnl50))
let lsb_na = lsb

echo "dac_i_lo_na = $&dac_i_lo_na"
echo "dac_i_mid_na = $&dac_i_mid_na"
echo "dac_i_hi_na = $&dac_i_hi_na"
echo "dac_i_lo_50k_na = $&dac_i_lo_50k_na"
echo "dac_i_mid_50k_na = $&dac_i_mid_50k_na"
echo "dac_i_hi_50k_na = $&dac_i_hi_50k_na"
echo "range_division = $&range_division"
echo "common_na = $&common_na"
echo "common_spread_na = $&common_spread_na"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_max_50k_lsb = $&dnl_max_50k_lsb"

* parked, worst of the two ends of the code range
alterparam park = 1
alterparam range = 0
alterparam code = 63
reset
op
let current = i(vgp)
  set leak_p63 = $&current
let current = i(vgn)
  set leak_n63 = $&current
alterparam code = 0
reset
op
let current = i(vgp)
  set leak_p0 = $&current
let current = i(vgn)
  set leak_n0 = $&current
setplot const
let leaks = 1e9*abs(vector(4))
let leaks[0] = 1e9*abs($leak_p63)
let leaks[1] = 1e9*abs($leak_n63)
let leaks[2] = 1e9*abs($leak_p0)
let leaks[3] = 1e9*abs($leak_n0)
let park_leak_na = vecmax(leaks)
echo "park_leak_na = $&park_leak_na"
.endc

.end
