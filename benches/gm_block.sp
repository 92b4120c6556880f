gm_block: transconductance, range ratio, tail resistance, supply current and settled outputs

.param vin_cm=1.30 vcm_out={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
* bias output terminations, as in the DAC and delay line
xdd ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdy ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic levels through 50 ohm
vlf lfs 0 0
rlf lfs lf 50
vlfb lfbs 0 {vdd}
rlfb lfbs lf_b 50
vpk pks 0 0
rpk pks pk 50
vsh shs 0 0
rsh shs short 50

* input through 1 kOhm
vip ips 0 {vin_cm}
vin ins 0 {vin_cm}
rip ips inp 1k
rin ins inn 1k

* outputs held at the virtual-ground level through a closed commutator switch
vdut vdd vdd_gm 0
xgm vdd_gm vss inp inn short outp outn pk lf lf_b vbnr vbpr vbn vxref gm
rop outp vgp 300
ron outn vgn 300
vgp vgp 0 {vcm_out}
vgn vgn 0 {vcm_out}

* second copy into the integrator, for the CMFB-settled output level
xgmc vdd vss inp inn short outpc outnc pk lf lf_b vbnr vbpr vbn vxref gm
rcp outpc vgpc 300
rcn outnc vgnc 300
vdm dms 0 0
rdm dms dump 50
vdb dbs 0 {vdd}
rdb dbs dump_b 50
vg2 g2s 0 {vdd}
rg2 g2s g2 50
vg1 g1s 0 0
rg1 g1s g1 50
vg0 g0s 0 0
rg0 g0s g0 50
xota vdd vss vgpc vgnc vopc vonc vbn vbp vbcn vbcp vxref dump dump_b ota
xcap vdd vss vgpc vgnc vopc vonc dump dump_b g2 g1 g0 intcap
cop vopc vss 20f
con vonc vss 20f

.control
set num_threads=1
op
let tail_gm = @m.xgm.xmt1.msky130_fd_pr__nfet_01v8[gm] + @m.xgm.xmt1.msky130_fd_pr__nfet_01v8[gmbs]
let tail_gds = @m.xgm.xmt1.msky130_fd_pr__nfet_01v8[gds]
let tail_r = v(xgm.t1)/@m.xgm.xmt1.msky130_fd_pr__nfet_01v8[id]
let rt = (tail_r + (1 + tail_gm*tail_r)/tail_gds)/1e6
echo "rt_mohm = $&rt"
echo "outp_settled_v = $&v(outpc)"
echo "outn_settled_v = $&v(outnc)"
alter vip dc = 1.305
alter vin dc = 1.295
op
alter vip dc = 1.295
alter vin dc = 1.305
op
alter vlf dc = {vdd}
alter vlfb dc = 0
alter vip dc = 1.305
alter vin dc = 1.295
op
alter vip dc = 1.295
alter vin dc = 1.305
op

* Gm per side: differential current per volt of differential input
let idd_gm = op1.vdut#branch*1e6
* DC imbalance between the halves at zero input, per side
let di = (op1.vgp#branch - op1.vgn#branch)/2*1e9
let gm1 = -((op2.vgp#branch - op2.vgn#branch) - (op3.vgp#branch - op3.vgn#branch))/2/0.02
let gm5 = -((op4.vgp#branch - op4.vgn#branch) - (op5.vgp#branch - op5.vgn#branch))/2/0.02
let gm1u = gm1*1e6
let gm5u = gm5*1e6
let ratio = gm1/gm5
echo "idd_gm_ua = $&idd_gm"
echo "di_na = $&di"
echo "gm_1mhz_us = $&gm1u"
echo "gm_50khz_us = $&gm5u"
echo "gm_ratio = $&ratio"
.endc
.end
