model: transconductor DC transfer, Gm of both ranges and its lag at 1 MHz

* outputs held at the virtual-ground level (vxref) through 300 ohm, as the
* closed commutator and the integrator's virtual grounds hold them
.param lfset=0

Vdd vdd 0 {vdd}
Xbias vdd 0 vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
Xdd ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdy ibdly ibdly 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls through kit buffers
Vlf lf_src 0 {vdd*lfset}
Vlfb lfb_src 0 {vdd*(1-lfset)}
Vlow low_src 0 0
Xblf lf_src 0 0 vdd vdd lf sky130_fd_sc_hd__buf_2
Xblfb lfb_src 0 0 vdd vdd lf_b sky130_fd_sc_hd__buf_2
Xblow low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* differential input about 1.30 V through 1 kOhm
Vcm cm 0 1.3
Vid vid 0 dc 0 ac 1
Eip ip_src cm vid 0 0.5
Ein in_src cm vid 0 -0.5
Rip ip_src inp 1k
Rin in_src inn 1k

Xgm vdd 0 inp inn low outp outn low lf lf_b vbnr vbpr vbn vxref gm
Rop outp gp 300
Ron outn gn 300
Egp gp 0 vxref 0 1
Egn gn 0 vxref 0 1

.control
set num_threads=1
* current into each side, (i_p - i_n) / 2, positive for a positive input
dc vid -30m 30m 1m
let iside = -(i(egp) - i(egn))/2
wrdata transfer.txt iside

ac lin 1 1meg 1meg
let iac = -(i(egp) - i(egn))/2
let lag = -ph(iac)/(2*pi*1e6)
print lag

alterparam lfset=1
reset
dc vid -2m 2m 4m
let iside = -(i(egp) - i(egn))/2
let gm50 = (iside[1] - iside[0])/4m
print gm50
.endc
.end
