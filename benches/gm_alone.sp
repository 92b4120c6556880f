gm_alone: transconductance and range ratio of the gm cell with its bias lines made locally

.param vin_cm=1.30 vcm_out={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0

* bias lines, each a copy of the bias block's output device on 1 uA
ibn vdd vbn 1u
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibr vdd vbnr 1u
xdr vbnr vbnr nsr vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdr nsr vss vss sky130_fd_pr__res_high_po_0p35 l=438
ibp vbpr vss 1u
xdp vbpr vbpr psr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdp vdd psr vss sky130_fd_pr__res_high_po_0p35 l=474.5
vxref vxref 0 {0.52*vdd}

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

* outputs held at the virtual-ground level
xgm vdd vss inp inn short outp outn pk lf lf_b vbnr vbpr vbn vxref gm
rop outp vgp 300
ron outn vgn 300
vgp vgp 0 {vcm_out}
vgn vgn 0 {vcm_out}

.control
set num_threads=1
op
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
let di = (op1.vgp#branch - op1.vgn#branch)/2*1e9
let gm1 = -((op2.vgp#branch - op2.vgn#branch) - (op3.vgp#branch - op3.vgn#branch))/2/0.02
let gm5 = -((op4.vgp#branch - op4.vgn#branch) - (op5.vgp#branch - op5.vgn#branch))/2/0.02
let gm1u = gm1*1e6
let gm5u = gm5*1e6
let ratio = gm1/gm5
echo "di_na = $&di"
echo "gm_1mhz_us = $&gm1u"
echo "gm_50khz_us = $&gm5u"
echo "gm_ratio = $&ratio"
.endc
.end
