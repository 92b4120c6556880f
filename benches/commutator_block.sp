commutator on-resistance and charge per edge

vdd vdd 0 {vdd}
vss vss 0 0

* delayed carrier clock and window enable, through the real drivers
vclk clksrc 0 pulse(0 {vdd} 0.5u 1.5n 1.5n 498.5n 1u)
rclk clksrc clkin 50
xbclk clkin vss vss vdd vdd clkd sky130_fd_sc_hd__buf_2
* The enables change about a nanosecond after their clkd edges, as the logic drives them:
* int_en after the falling edges at 1 and 4 us, int_en2 after the rising ones at 1.5 and 4.5 us.
ven ensrc 0 pwl(0 0 1.0015u 0 1.003u {vdd} 4.0015u {vdd} 4.003u 0)
ren ensrc enin 50
xben enin vss vss vdd vdd int_en sky130_fd_sc_hd__buf_2
ven2 en2src 0 pwl(0 0 1.5015u 0 1.503u {vdd} 4.5015u {vdd} 4.503u 0)
ren2 en2src en2in 50
xben2 en2in vss vss vdd vdd int_en2 sky130_fd_sc_hd__buf_2
xdrv vdd vss clkd int_en int_en2 p1 p1b p2 p2b pk pkb drivers
cpk pk 0 20f
cpkb pkb 0 20f

xdut vdd vss ip in vgp vgn p1 p1b p2 p2b pk pkb commutator

* transconductor outputs, no signal
rip ip ref 5meg
rin in ref 5meg
cip ip 0 100f
cin in 0 100f
vref ref 0 1.0

* virtual grounds through the integrator input impedance
rgp vgp gpref 2k
rgn vgn gnref 2k
vgp gpref 0 1.0
vgn gnref 0 1.0

* static copy for the on-resistance, phase 1 closed
xstatic vdd vss ips ins vgs vgs p1s p1bs p2s p2bs pks pkbs commutator
vp1s p1s 0 {vdd}
vp1bs p1bs 0 0
vp2s p2s 0 0
vp2bs p2bs 0 {vdd}
vpks pks 0 0
vpkbs pkbs 0 {vdd}
vgs vgs 0 1.0
ips 0 ips 1u
ins 0 ins 1u

* Truncation control is tightened so that edge charge is read without a tiny fixed step.
.option trtol=1
.save v(ips) v(clkd) i(vgp) i(vgn)

.control
op
let ron_kohm = (v(ips) - 1.0)/1u/1k
echo "ron_kohm = $&ron_kohm"

tran 0.05n 6u 0 1n
* charge into each virtual ground over the 100 ns after each edge of the window
meas tran t_open when v(clkd)=0.9 rise=2
meas tran t_fall1 when v(clkd)=0.9 fall=2
meas tran t_rise2 when v(clkd)=0.9 rise=3
meas tran t_close when v(clkd)=0.9 rise=5
let from_open = t_open - 5n
let to_open = t_open + 100n
let from_fall = t_fall1 - 5n
let to_fall = t_fall1 + 100n
let from_rise = t_rise2 - 5n
let to_rise = t_rise2 + 100n
let from_close = t_close - 5n
let to_close = t_close + 100n
meas tran qp_open integ i(vgp) from=$&from_open to=$&to_open
meas tran qn_open integ i(vgn) from=$&from_open to=$&to_open
meas tran qp_fall integ i(vgp) from=$&from_fall to=$&to_fall
meas tran qn_fall integ i(vgn) from=$&from_fall to=$&to_fall
meas tran qp_rise integ i(vgp) from=$&from_rise to=$&to_rise
meas tran qn_rise integ i(vgn) from=$&from_rise to=$&to_rise
meas tran qp_close integ i(vgp) from=$&from_close to=$&to_close
meas tran qn_close integ i(vgn) from=$&from_close to=$&to_close
meas tran qp_window integ i(vgp) from=$&from_open to=$&to_close
meas tran qn_window integ i(vgn) from=$&from_open to=$&to_close

* charge taken from the virtual ground counts positive, in fC
let q_fall_p_fc = 1e15*qp_fall
let q_fall_n_fc = 1e15*qn_fall
let q_rise_p_fc = 1e15*qp_rise
let q_rise_n_fc = 1e15*qn_rise
let q_open_p_fc = 1e15*qp_open
let q_open_n_fc = 1e15*qn_open
let q_close_p_fc = 1e15*qp_close
let q_close_n_fc = 1e15*qn_close
let q_mismatch_fall_fc = q_fall_p_fc - q_fall_n_fc
let q_mismatch_rise_fc = q_rise_p_fc - q_rise_n_fc
let q_window_diff_fc = 1e15*(qp_window - qn_window)
echo "q_fall_p_fc = $&q_fall_p_fc"
echo "q_fall_n_fc = $&q_fall_n_fc"
echo "q_rise_p_fc = $&q_rise_p_fc"
echo "q_rise_n_fc = $&q_rise_n_fc"
echo "q_open_p_fc = $&q_open_p_fc"
echo "q_open_n_fc = $&q_open_n_fc"
echo "q_close_p_fc = $&q_close_p_fc"
echo "q_close_n_fc = $&q_close_n_fc"
echo "q_mismatch_fall_fc = $&q_mismatch_fall_fc"
echo "q_mismatch_rise_fc = $&q_mismatch_rise_fc"
echo "q_window_diff_fc = $&q_window_diff_fc"
.endc

.end
