phase drivers non-overlap, window edges and supply current

vdd vdd 0 {vdd}
vss vss 0 0
vdrv vdrv 0 {vdd}

* delayed carrier clock and window enable through kit buffers
* Three whole periods are integrated, from the clkd rising edge at 1.5 us to the one at 4.5 us.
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

xdut vdrv vss clkd int_en int_en2 p1 p1b p2 p2b pk pkb drivers

* next stage: the commutator between the transconductor and the virtual grounds
xcom vdd vss ip in vgp vgn p1 p1b p2 p2b pk pkb commutator
rip ip ref 5meg
rin in ref 5meg
cip ip 0 100f
cin in 0 100f
vref ref 0 1.0
rgp vgp ref 2k
rgn vgn ref 2k
cpk pk 0 20f
cpkb pkb 0 20f

* Truncation control is tightened so that sub-nanosecond gaps are read without a tiny fixed step.
.option trtol=1
.save v(vdd) v(clkd) v(p1) v(p2) v(pk) i(vdrv)

.control
tran 0.05n 6u 0 1n
let half = 0.5*mean(v(vdd))

* gaps, both phases low, at every handover of the window
* Edges are counted from 1.2 us, after the first clkd edges.
meas tran startp1 when v(pk)=$&half fall=1 td=1.2u
meas tran startp1r when v(p1)=$&half rise=1 td=1.2u
let gap_start = startp1r - startp1
let gaps = vector(6)
meas tran f1 when v(p1)=$&half fall=1 td=1.2u
meas tran r2 when v(p2)=$&half rise=1 td=1.2u
meas tran f2 when v(p2)=$&half fall=1 td=1.2u
meas tran r1 when v(p1)=$&half rise=2 td=1.2u
meas tran f1b when v(p1)=$&half fall=2 td=1.2u
meas tran r2b when v(p2)=$&half rise=2 td=1.2u
meas tran f2b when v(p2)=$&half fall=2 td=1.2u
meas tran r1c when v(p1)=$&half rise=3 td=1.2u
meas tran f1c when v(p1)=$&half fall=3 td=1.2u
meas tran r2c when v(p2)=$&half rise=3 td=1.2u
meas tran f2c when v(p2)=$&half fall=3 td=1.2u
meas tran endpk when v(pk)=$&half rise=1 td=1.2u
let gaps[0] = gap_start
let gaps[1] = r2 - f1
let gaps[2] = r1 - f2
let gaps[3] = r2b - f1b
let gaps[4] = r1c - f2b
let gaps[5] = endpk - f2c
let nonoverlap_min_ns = 1e9*vecmin(gaps)
let nonoverlap_max_ns = 1e9*vecmax(gaps)
let gap_p1_to_p2_ns = 1e9*(r2 - f1)
let gap_p2_to_p1_ns = 1e9*(r1 - f2)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "gap_p1_to_p2_ns = $&gap_p1_to_p2_ns"
echo "gap_p2_to_p1_ns = $&gap_p2_to_p1_ns"
let gap_open_ns = 1e9*gaps[0]
let gap_close_ns = 1e9*gaps[5]
echo "gap_open_ns = $&gap_open_ns"
echo "gap_close_ns = $&gap_close_ns"

* window edges: the window must open and close on clkd rising edges
meas tran open_edge when v(clkd)=$&half rise=2
meas tran close_edge when v(clkd)=$&half rise=5
let first_p1_delay_ns = 1e9*(startp1r - open_edge)
let last_p2_delay_ns = 1e9*(f2c - close_edge)
let window_us = 1e6*(f2c - startp1r)
echo "first_p1_delay_ns = $&first_p1_delay_ns"
echo "last_p2_delay_ns = $&last_p2_delay_ns"
echo "window_us = $&window_us"

* commutation instant, middle of the gap, after the clkd edge
meas tran fall_edge when v(clkd)=$&half fall=2
meas tran rise_edge when v(clkd)=$&half rise=3
let delay_fall_ns = 1e9*((f1 + r2)/2 - fall_edge)
let delay_rise_ns = 1e9*((f2 + r1)/2 - rise_edge)
echo "drivers_delay_fall_ns = $&delay_fall_ns"
echo "drivers_delay_rise_ns = $&delay_rise_ns"

* own supply, integrating and parked
meas tran qrun integ i(vdrv) from=1.5u to=4.5u
meas tran qpark integ i(vdrv) from=4.8u to=5.8u
let idd_ua = -1e6*qrun/3u
let idd_parked_ua = -1e6*qpark/1u
echo "idd_ua = $&idd_ua"
echo "idd_parked_ua = $&idd_parked_ua"
.endc

.end
