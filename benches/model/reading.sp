model: one transistor reading of the 1 MHz conversion gain, window timing from bench sources

* Two windows of 16 periods at gain code 4, the first excited in phase and the
* second in the opposite phase, so that the offset drops out of the difference.
* The window enables come from bench sources through kit buffers with the
* logic's timing on the delayed clock: dump from a falling edge to the next
* rising one, int_en from that falling edge to the one before the last phase 2,
* int_en2 from the next rising edge to the end of the window.
.param amp=10m

Vdd vdd 0 {vdd}
Xbias vdd 0 vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
Xdy ibdly ibdly 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delayed carrier clock and window controls through kit buffers
Vclk clksrc 0 pulse(0 {vdd} 0.5u 1.5n 1.5n 498.5n 1u)
Rclk clksrc clkin 50
Xbclk clkin 0 0 vdd vdd clkd sky130_fd_sc_hd__buf_2
Ven ensrc 0 pwl(0 0 1.0015u 0 1.003u {vdd} 17.0015u {vdd} 17.003u 0 18.0015u 0 18.003u {vdd}
+ 34.0015u {vdd} 34.003u 0)
Xben ensrc 0 0 vdd vdd int_en sky130_fd_sc_hd__buf_2
Ven2 en2src 0 pwl(0 0 1.5015u 0 1.503u {vdd} 17.5015u {vdd} 17.503u 0 18.5015u 0 18.503u {vdd}
+ 34.5015u {vdd} 34.503u 0)
Xben2 en2src 0 0 vdd vdd int_en2 sky130_fd_sc_hd__buf_2
Vdump dumpsrc 0 pwl(0 0 1.0015u 0 1.003u {vdd} 1.5015u {vdd} 1.503u 0 18.0015u 0 18.003u {vdd}
+ 18.5015u {vdd} 18.503u 0)
Xbdump dumpsrc 0 0 vdd vdd dump sky130_fd_sc_hd__buf_2
Xidump dump 0 0 vdd vdd dump_b sky130_fd_sc_hd__inv_1
Vlow lowsrc 0 0
Vhigh highsrc 0 {vdd}
Xblow lowsrc 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xbhigh highsrc 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* input: a 1 MHz sine whose zero crossings fall on the clock's edges, reversed
* at the second dump; 50 ohm sources about 1.30 V
Vcm cm 0 1.3
Bsig sig 0 v = amp*sin(2*pi*1e6*(time - 0.50075u))*(time < 18.00075u ? 1 : -1)
Eip ip_src cm sig 0 0.5
Ein in_src cm sig 0 -0.5
Rip ip_src inp 50
Rin in_src inn 50

* the signal path as in the analog top, range 1 MHz, gain code 100, DAC at midscale
Xdrivers vdd 0 clkd int_en int_en2 p1 p1b p2 p2b pk pkb drivers
Xgm vdd 0 inp inn low outp outn pk low high vbnr vbpr vbn vxref gm
Xcomm vdd 0 outp outn vgp vgn p1 p1b p2 p2b pk pkb commutator
Xdac vdd 0 ibdac low pk pkb high low low low low low vgp vgn dac
Xota vdd 0 vgp vgn vop von vbn vbp vbcn vbcp vxref dump dump_b ota
Xcap vdd 0 vgp vgn vop von dump dump_b high low low intcap
Xcmp vdd 0 vop von low pk cmp comparator

* wire loads between the blocks
Cw_outp outp 0 15f
Cw_outn outn 0 15f
Cw_vgp vgp 0 20f
Cw_vgn vgn 0 20f
Cw_vop vop 0 20f
Cw_von von 0 20f
Cw_clkd clkd 0 10f

.save v(vop) v(von) v(clkd) v(p1) v(p2) v(inp) v(inn) v(vdd)

* solver: tighten=1 takes reltol tenfold down and halves the step, for the convergence check
.param tighten=0
.csparam tightened={tighten}

.control
set num_threads=1
let largest_step = 12.5n / 2^tightened
let relative_tolerance = 1e-3 / 10^tightened
option reltol=$&relative_tolerance
tran 12.5n 35u 0 $&largest_step
meas tran supply find v(vdd) at=1u
let half = supply/2
let vout = v(vop) - v(von)
let vpins = v(inp) - v(inn)
meas tran first find vout at=17.9u
meas tran second find vout at=34.9u
meas tran amp_pins find vpins at=2.75075u
let gain = (first - second)/(2*amp_pins)
echo "reading_amplitude = $&amp_pins"
echo "reading_gain = $&gain"
* commutation instant against the input's zero crossing at 2.50075 us
meas tran p2_off when v(p2)=$&half fall=1 td=2.4u
meas tran p1_on when v(p1)=$&half rise=1 td=2.4u
let skew = 1e9*((p2_off + p1_on)/2 - 2.50075u)
echo "reading_skew_ns = $&skew"
.endc
.end
