model: carrier clock to the commutation edges at every phase code

Vdd vdd 0 {vdd}
Xbias vdd 0 vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
Xdd ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* carrier clock with 2 ns edges through 50 ohm
Vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clksrc clk 50

* phase code bits set as 0 or 1, through kit buffers
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Eb3 ph3_src 0 b3 0 {vdd}
Eb2 ph2_src 0 b2 0 {vdd}
Eb1 ph1_src 0 b1 0 {vdd}
Eb0 ph0_src 0 b0 0 {vdd}
Xbph3 ph3_src 0 0 vdd vdd ph3 sky130_fd_sc_hd__buf_2
Xbph2 ph2_src 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_2
Xbph1 ph1_src 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
Xbph0 ph0_src 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_2

* enables held high, so every period commutates
Ven en_src 0 {vdd}
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

Xdelay vdd 0 clk ph3 ph2 ph1 ph0 ibdly clkd delay
Xdrv vdd 0 clkd en en p1 p1b p2 p2b pk pkb drivers
Cw_clkd clkd 0 10f

* next stage: the commutator with the transconductor and virtual grounds at rest
Xcom vdd 0 ip in vgp vgn p1 p1b p2 p2b pk pkb commutator
Rip ip ref 5meg
Rin in ref 5meg
Cip ip 0 100f
Cin in 0 100f
Vref ref 0 1.0
Rgp vgp ref 2k
Rgn vgn ref 2k

.save v(clk) v(p1) v(p2) v(vdd)

.control
set num_threads=1
* The kit cells' small nodes hold less charge than the solver's charge floor, so at
* ngspice's own tolerances the steps crossed their edges and every code read 0.8 to
* 1.8 ns short at tt (with a 0.5 ns largest step). With trtol 1 and a floor of 0.1 fC
* no code moves by more than 0.01 ns at reltol 1e-4 and half the step, and the deck
* takes the time that it took before.
option trtol=1 chgtol=1e-16
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c3 = floor($code/8)
  let c2 = floor($code/4) - 2*c3
  let c1 = floor($code/2) - 2*floor($code/4)
  let c0 = $code - 2*floor($code/2)
  alter vb3 dc = $&c3
  alter vb2 dc = $&c2
  alter vb1 dc = $&c1
  alter vb0 dc = $&c0
  * one edge of each kind after the operating point
  tran 0.1n 1.1u 0 12.5n
  meas tran supply find v(vdd) at=1u
  let half = supply/2
  * phase 1 begins at the rising clock edge, phase 2 at the falling one; the
  * commutation instant is midway between one phase's end and the other's start
  meas tran t_rise when v(clk)=$&half rise=1
  meas tran t_fall when v(clk)=$&half fall=1
  meas tran p2_off when v(p2)=$&half fall=1 td=$&t_rise
  meas tran p1_on when v(p1)=$&half rise=1 td=$&t_rise
  meas tran p1_off when v(p1)=$&half fall=1 td=$&t_fall
  meas tran p2_on when v(p2)=$&half rise=1 td=$&t_fall
  let delay = 1e9*((p2_off + p1_on)/2 - t_rise + (p1_off + p2_on)/2 - t_fall)/2
  echo "clock_delay_ns_code$code = $&delay"
end
.endc
.end
