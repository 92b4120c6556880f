startup: bias start-up from a dead supply, 1 us and 100 us ramps

vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
* DAC and delay-line terminations
vmd ibdac ibdac_m 0
xdd ibdac_m ibdac_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdy ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the real gate loads: transconductor and OTA, integrating, 1 MHz range
rlo vss lo 50
rhi vdd hi 50
vin inp 0 1.3
rin inp inn 1k
xgm vdd vss inp inn lo outp outn lo lo hi vbnr vbpr vbn vxref gm
rcp outp vgp 300
rcn outn vgn 300
xota vdd vss vgp vgn vop von vbn vbp vbcn vbcp vxref lo hi ota
xcap vdd vss vgp vgn vop von lo hi hi lo lo intcap
cop vop vss 20f
con von vss 20f

.control
set num_threads=1
save vdd vmd#branch

* Gear's rule, because the trapezoidal rule leaves stiff nodes (the devices' internal body
* nodes among them) ringing from step to step after the fast ramp ends. At ss, 0 C the DAC
* current alternated by 14% of its value at 2 us and still by 5% at 39 us, while the
* devices' own currents had settled within 1 us.
option method=gear

* fast ramp
tran 10n 40u
let vfinal = v(vdd)[length(v(vdd))-1]
let vn = v(vdd)/vfinal
meas tran t90 when vn=0.9 rise=1
meas tran ifinal avg vmd#branch from=35u to=40u
let dev = abs(vmd#branch/ifinal - 1)
* The current has settled after the last time point at which it lies 1% or more off its
* final value. A current still off at the end of the run reads as the whole run.
let tset = vecmax(time*(dev ge 0.01))
let fast = (tset - t90)*1e6
echo "settle_fast_us = $&fast"

* slow ramp
set vsupply = $&vfinal
alter @vsup[pwl] = [ 0 0 100u $vsupply ]
tran 20n 160u
let vn = v(vdd)/$vsupply
meas tran t90 when vn=0.9 rise=1
meas tran ifinal avg vmd#branch from=150u to=160u
let dev = abs(vmd#branch/ifinal - 1)
let tset = vecmax(time*(dev ge 0.01))
let slow = (tset - t90)*1e6
echo "settle_slow_us = $&slow"
let ibdac_ua = ifinal*1e6
echo "ibdac_ua = $&ibdac_ua"
let worst = tran1.fast
if slow > worst
  let worst = slow
end
echo "settle_us = $&worst"
.endc
.end
