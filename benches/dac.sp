radsyncdemod dac: offset-trim span referred to the input through the real Gm

* The per-side DAC current (into vgp - into vgn)/2 equals an in-phase input of
* amplitude i pi / (2 Gm), since the commutated signal current averages (2/pi) Gm A.

.param code=0 range=0 vid=0

Vdd vdd 0 {vdd}
Xbias vdd 0 vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
Xdly ibdly ibdly 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls through kit buffers
Vlf lf_src 0 {vdd*range}
Vlfb lfb_src 0 {vdd*(1-range)}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Vcode code_src 0 {vdd*code}
Xblf lf_src 0 0 vdd vdd lf sky130_fd_sc_hd__buf_2
Xblfb lfb_src 0 0 vdd vdd lf_b sky130_fd_sc_hd__buf_2
Xblow low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbcode code_src 0 0 vdd vdd codes sky130_fd_sc_hd__buf_2

* transconductor, outputs held at the virtual-ground level through closed switches
Vip ip_src 0 {1.3 + vid/2}
Vin in_src 0 {1.3 - vid/2}
Rip ip_src inp 1k
Rin in_src inn 1k
Xgm vdd 0 inp inn low outp outn low lf lf_b vbnr vbpr vbn vxref gm
Rop outp gp 300
Ron outn gn 300
Egp gp 0 vxref 0 1
Egn gn 0 vxref 0 1
Vmp gp_m gp 0
Vmn gn_m gn 0

* DAC into the virtual grounds, all bits equal: code 000000 or 111111
Xdac vdd 0 ibdac lf low high codes codes codes codes codes codes dp dn dac
Rdp dp dpr 5k
Rdn dn dnr 5k
Edp dpr 0 vxref 0 1
Edn dnr 0 vxref 0 1

.control
* results are carried between operating points as variables, since each op is a new plot
foreach lf 0 1
  alterparam range = $lf
  alterparam code = 0
  alterparam vid = 10m
  reset
  op
  let value = (i(egp) - i(egn)) / 2
  set gm_plus = $&value
  let value = (i(edp) - i(edn)) / 2
  set dac_low = $&value
  alterparam vid = -10m
  alterparam code = 1
  reset
  op
  let value = (i(egp) - i(egn)) / 2
  set gm_minus = $&value
  let value = (i(edp) - i(edn)) / 2
  set dac_high = $&value
  setplot const
  let gm_side = abs($gm_plus - $gm_minus) / 20e-3
  let low_mv = 1e3 * abs($dac_low) * pi / (2 * gm_side)
  let high_mv = 1e3 * abs($dac_high) * pi / (2 * gm_side)
  let gm_us = gm_side * 1e6
  if $lf = 0
    set gm_1m = $&gm_us
    set low_1m = $&low_mv
    set high_1m = $&high_mv
  else
    set gm_50k = $&gm_us
    set low_50k = $&low_mv
    set high_50k = $&high_mv
  end
end
setplot const
let spans = vector(4)
let spans[0] = $low_1m
let spans[1] = $high_1m
let spans[2] = $low_50k
let spans[3] = $high_50k
let span_mv = vecmin(spans)
echo "gm_1mhz_us = $gm_1m"
echo "gm_50khz_us = $gm_50k"
echo "span_low_1mhz_mv = $low_1m"
echo "span_high_1mhz_mv = $high_1m"
echo "span_low_50khz_mv = $low_50k"
echo "span_high_50khz_mv = $high_50k"
echo "span_mv = $&span_mv"
.endc
.end
