* StrongARM sign comparator

.subckt comparator vdd vss vop von strobe pk cmp
*.PININFO vdd:B vss:B vop:I von:I strobe:I pk:I cmp:O

* strobe gate
* The logic raises the strobe on the clock edge that ends the window; the gate fires the latch
* only once pk shows that the commutator has parked.
xgate strobe pk vss vss vdd vdd fire sky130_fd_sc_hd__and2_1

* tail
* The decision is read half a period after the strobe, so the latch need not be fast. A long
* tail and 100 fF on each latch node set a regeneration time constant of about 3 ns (the
* decision takes 47 ns at 10 mV and 7.5 ns more for each tenth of that, at tt). The
* trapezoidal rule flips the sign of a growing mode whose step exceeds twice its time
* constant, so a latch that regenerated within 0.1 ns took its state from the step that
* ngspice happened to take at the commutation edges; at 3 ns the steps there resolve it.
* The slow edges of xp and xn also kick the integrator's outputs less.
mtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: slow regeneration

* input pair
* 2 x 8 um2 keeps the pair's share of the offset near 2 mV at A_VT of 5 mV um.
minp xp vop tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
minn xn von tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
mlnp rp rn xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
mlnn rn rp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
mlpp rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
mlpn rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrp rp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF: sets the regeneration time constant
xcrn rn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* precharge
mrrp rp fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only a reset
mrrn rn fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
mrxp xp fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
mrxn xn fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
* The latch holds its sign while fire is high and the logic reads cmp before the strobe
* falls, so no set-reset latch follows. The second inverter loads rn as the first loads rp.
xbufp rp vss vss vdd vdd setp sky130_fd_sc_hd__inv_1
xbufn rn vss vss vdd vdd setn sky130_fd_sc_hd__inv_1
xout setp vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

.ends comparator
