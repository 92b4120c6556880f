commutator alone: charge that each virtual ground takes over a window with no signal

vdd vdd 0 {vdd}
vss vss 0 0

* phase drives as the drivers give them: 1 ns edges, 2 ns apart, three periods
* between the park intervals
vpk pk 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0 4.0u 0 4.001u {vdd})
vpkb pkb 0 pwl(0 0 1.0u 0 1.001u {vdd} 4.0u {vdd} 4.001u 0)
vp1 p1 0 pulse(0 {vdd} 1.002u 1n 1n 0.496u 1u 3)
vp1b p1b 0 pulse({vdd} 0 1.002u 1n 1n 0.496u 1u 3)
vp2 p2 0 pulse(0 {vdd} 1.502u 1n 1n 0.496u 1u 3)
vp2b p2b 0 pulse({vdd} 0 1.502u 1n 1n 0.496u 1u 3)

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

.option trtol=1
.save i(vgp) i(vgn)

.control
set num_threads=1
tran 0.05n 5u 0 1n
meas tran qp_window integ i(vgp) from=0.95u to=4.2u
meas tran qn_window integ i(vgn) from=0.95u to=4.2u
let q_window_p_fc = 1e15*qp_window
let q_window_n_fc = 1e15*qn_window
let q_window_diff_fc = q_window_p_fc - q_window_n_fc
echo "q_window_p_fc = $&q_window_p_fc"
echo "q_window_n_fc = $&q_window_n_fc"
echo "q_window_diff_fc = $&q_window_diff_fc"
.endc

.end
