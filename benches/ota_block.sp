ota_block: integrator OTA gain, unity-gain frequency, output swing and current

.param vin_cm=1.30 vstep=0.025
vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
xdd ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdy ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump for 2 us, then integrate; logic through 50 ohm with 1 ns edges
vdm dms 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rdm dms dump 50
vdb dbs 0 pwl(0 0 2u 0 2.001u {vdd})
rdb dbs dump_b 50
vg2 g2s 0 {vdd}
rg2 g2s g2 50
vg1 g1s 0 0
rg1 g1s g1 50
vg0 g0s 0 0
rg0 g0s g0 50
vlf lfs 0 0
rlf lfs lf 50
vlfb lfbs 0 {vdd}
rlfb lfbs lf_b 50
vsh shs 0 0
rsh shs short 50

* transconductor as the source, 25 mV differential after the dump
vip ips 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm+vstep/2})
vin ins 0 pwl(0 {vin_cm} 2u {vin_cm} 2.001u {vin_cm-vstep/2})
rip ips inp 1k
rin ins inn 1k
xgm vdd vss inp inn short outp outn dump lf lf_b vbnr vbpr vbn vxref gm
* closed commutator switch
rcp outp vgp 300
rcn outn vgn 300

vota vdd vdd_ota 0
xota vdd_ota vss vgp vgn vop_o von_o vbn vbp vbcn vbcp vxref dump dump_b ota
* loop break at the outputs for the gain runs
vbp_ vop vop_o dc 0 ac 0
vbn_ von von_o dc 0 ac 0
ibp 0 vop dc 0 ac 0
ibn 0 von dc 0 ac 0
xcap vdd vss vgp vgn vop von dump dump_b g2 g1 g0 intcap
* separate copy of the capacitor array for its value and trim reach
vcg2 cg2s 0 {vdd}
rcg2 cg2s cg2 50
vcg1 cg1s 0 0
rcg1 cg1s cg1 50
vcg0 cg0s 0 0
rcg0 cg0s cg0 50
vcx cxp 0 dc {vdd/2} ac 1
vcy cyp 0 dc {vdd/2}
vcxn cxn 0 dc {vdd/2}
vcyn cyn 0 dc {vdd/2}
xcapm vdd vss cxp cxn cyp cyn lo hi cg2 cg1 cg0 intcap
rlo vss lo 50
rhi vdd hi 50

* comparator input
cop vop vss 20f
con von vss 20f

.control
set num_threads=1

* C_int at codes 100, 000 and 111
op
let vs = v(vdd)
set vsupply = $&vs
ac lin 1 100k 100k
let c100 = imag(vcy#branch)/(2*pi*100e3)
alter vcg2 dc = 0
ac lin 1 100k 100k
let c000 = imag(vcy#branch)/(2*pi*100e3)
alter vcg2 dc = $vsupply
alter vcg1 dc = $vsupply
alter vcg0 dc = $vsupply
ac lin 1 100k 100k
let c111 = imag(vcy#branch)/(2*pi*100e3)
alter vcg1 dc = 0
alter vcg0 dc = 0
let cint_pf = abs(ac1.c100)*1e12
let trim_low_pct = (abs(ac2.c000)/abs(ac1.c100) - 1)*100
let trim_high_pct = (abs(c111)/abs(ac1.c100) - 1)*100
echo "cint_pf = $&cint_pf"
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"

* open-loop gain: loop gain in the dump state, where the feedback is the closed
* dump switch; the transconductor is parked then, so it is lifted off here too
alter rcp = 1e12
alter rcn = 1e12
alter vbp_ ac = 1
alter vbn_ ac = -1
ac dec 10 1 1g
alter vbp_ ac = 0
alter vbn_ ac = 0
alter ibp ac = 1
alter ibn ac = -1
ac dec 10 1 1g
alter ibp ac = 0
alter ibn ac = 0
let tv = -ac4.v(vop_o)/ac4.v(vop)
let iab = -ac5.vbp_#branch
let q = iab/(iab + 1)
let u = (1 + tv)/(1 - q)
let tdm = (tv - u)/(1 + u)
let tdm_db = db(tdm)
meas ac ota_dc_gain_db find tdm_db at=10

alter rcp = 300
alter rcn = 300

* integrating ramp from the transconductor, output limits where the
* virtual-ground error has moved 2 mV from its mid-swing value
save vop von vgp vgn vota#branch
tran 5n 28u
meas tran idd_ota avg vota#branch from=1u to=1.9u
let idd_ota_ua = idd_ota*1e6
echo "idd_ota_ua = $&idd_ota_ua"
meas tran vout_cm_dump_v avg v(vop) from=1.5u to=1.9u
let verr = v(vgp)-v(vgn)
meas tran verr_mid find verr at=3u
let dev = abs(verr - verr_mid)
meas tran t_lim when dev=2m rise=1 td=3u
meas tran swing_high_v find v(vop) at=t_lim
meas tran swing_low_v find v(von) at=t_lim
.endc
.end
