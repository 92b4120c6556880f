stability: OTA differential and common-mode loops, transconductor CMFB loop, integrating and parked

.param vin_cm=1.30
vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
xdd ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdy ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating state, gain code 100
vdm dms 0 0
rdm dms dump 50
vdb dbs 0 {vdd}
rdb dbs dump_b 50
vpk pks 0 0
rpk pks pk 50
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

vip ips 0 {vin_cm}
vin ins 0 {vin_cm}
rip ips inp 1k
rin ins inn 1k
xgm vdd vss inp inn short outp outn pk lf lf_b vbnr vbpr vbn vxref gm
* A 300 ohm resistor stands in for the closed commutator switch in this bench only.
rcp outp vgp 300
rcn outn vgn 300

xota vdd vss vgp vgn vop_o von_o vbn vbp vbcn vbcp vxref dump dump_b ota
* differential loop broken at the OTA outputs
vbp_ vop vop_o dc 0 ac 0
vbn_ von von_o dc 0 ac 0
ibp 0 vop dc 0 ac 0
ibn 0 von dc 0 ac 0
xcap vdd vss vgp vgn vop von dump dump_b g2 g1 g0 intcap
* wire and the comparator's input while integrating (53 fF at tt)
cop vop vss 75f
con von vss 75f

* The CM loops are broken across their own kit resistors, XRBK in each block:
* a current across the resistor stands for a series voltage, a current into
* the driving node for the current test.
icv xota.vcm xota.vcmg dc 0 ac 0
ici 0 xota.vcm dc 0 ac 0
igv xgm.fy xgm.fyw dc 0 ac 0
igi 0 xgm.fy dc 0 ac 0

* parked copy of the transconductor: held CMFB, outputs tied by the park switch
vpkp pkps 0 {vdd}
rpkp pkps pkp 50
xgmp vdd vss inp inn short outpp outnp pkp lf lf_b vbnr vbpr vbn vxref gm
rpark outpp outnp 300
cpp outpp vss 0.2p
cpn outnp vss 0.2p
ipv xgmp.fy xgmp.fyw dc 0 ac 0
ipi 0 xgmp.fy dc 0 ac 0

.control
set num_threads=1
* break resistors in ohm, set by benches/stability.py from the netlist that runs
set rbreak_ota = 100
set rbreak_gm = 100

* differential: voltage then current injection
alter vbp_ ac = 1
alter vbn_ ac = -1
ac dec 20 100 1g
alter vbp_ ac = 0
alter vbn_ ac = 0
alter ibp ac = 1
alter ibn ac = -1
ac dec 20 100 1g
alter ibp ac = 0
alter ibn ac = 0

* OTA common mode
alter icv ac = 1
ac dec 20 100 1g
alter icv ac = 0
alter ici ac = 1
ac dec 20 100 1g
alter ici ac = 0

* transconductor CMFB, integrating
alter igv ac = 1
ac dec 20 100 1g
alter igv ac = 0
alter igi ac = 1
ac dec 20 100 1g
alter igi ac = 0

* transconductor CMFB, parked
alter ipv ac = 1
ac dec 20 1 1g
alter ipv ac = 0
alter ipi ac = 1
ac dec 20 1 1g

* loop gain from the two tests: T = (Tv - u)/(1 + u), u = (1 + Tv)/(1 - q)
setplot ac2
let tv = -ac1.v(vop_o)/ac1.v(vop)
let iab = -ac2.vbp_#branch
let q = iab/(iab + 1)
let u = (1 + tv)/(1 - q)
let tdm = (tv - u)/(1 + u)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ota_dm_ugf_hz when tdm_db=0 fall=1
meas ac ota_dm_ph find tdm_ph at=ota_dm_ugf_hz
let pm = 180 + ota_dm_ph
echo "ota_dm_pm_deg = $&pm"

setplot ac4
let tv = -ac3.v(xota.vcm)/(ac3.v(xota.vcm) + $rbreak_ota)
let ir = (ac4.v(xota.vcm) - ac4.v(xota.vcmg))/$rbreak_ota
let q = (ir - 1)/ir
let u = (1 + tv)/(1 - q)
let tcm = (tv - u)/(1 + u)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ota_cm_ugf_hz when tcm_db=0 fall=1
meas ac ota_cm_ph find tcm_ph at=ota_cm_ugf_hz
let pm = 180 + ota_cm_ph
echo "ota_cm_pm_deg = $&pm"

setplot ac6
let tv = -ac5.v(xgm.fy)/(ac5.v(xgm.fy) + $rbreak_gm)
let ir = (ac6.v(xgm.fy) - ac6.v(xgm.fyw))/$rbreak_gm
let q = (ir - 1)/ir
let u = (1 + tv)/(1 - q)
let tg = (tv - u)/(1 + u)
let tg_db = db(tg)
let tg_ph = 180/pi*cph(tg)
meas ac gm_cmfb_ugf_hz when tg_db=0 fall=1
meas ac gm_cmfb_ph find tg_ph at=gm_cmfb_ugf_hz
let pm = 180 + gm_cmfb_ph
echo "gm_cmfb_integrating_pm_deg = $&pm"

setplot ac8
let tv = -ac7.v(xgmp.fy)/(ac7.v(xgmp.fy) + $rbreak_gm)
let ir = (ac8.v(xgmp.fy) - ac8.v(xgmp.fyw))/$rbreak_gm
let q = (ir - 1)/ir
let u = (1 + tv)/(1 - q)
let tp = (tv - u)/(1 + u)
let tp_db = db(tp)
* Held, the loop closes only through the leak across the hold switch, so its
* crossover sits at a few hundred hertz.
let tp_ph = 180/pi*cph(tp)
meas ac gm_cmfb_parked_peak_db max tp_db
meas ac gm_cmfb_parked_ugf_hz when tp_db=0 fall=last
meas ac gm_cmfb_parked_ph find tp_ph at=gm_cmfb_parked_ugf_hz
let pm_parked = 180 + gm_cmfb_parked_ph
echo "gm_cmfb_parked_pm_deg = $&pm_parked"
let worst = pm_parked
if ac6.pm < worst
  let worst = ac6.pm
end
echo "gm_cmfb_pm_deg = $&worst"

.endc
.end
