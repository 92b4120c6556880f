* StrongARM sign comparator

.subckt comparator vdd vss vop von strobe pk cmp
*.PININFO vdd:B vss:B vop:I von:I strobe:I pk:I cmp:O

* strobe gate
* The logic raises the strobe on the clock edge that ends the window; the gate fires the latch
* only once pk shows that the commutator has parked.
xgate strobe pk vss vss vdd vdd fire sky130_fd_sc_hd__and2_1

* tail
* The decision is read half a period after the strobe, so the latch need not be fast. A long
* tail and 100 fF on each latch node set a regeneration time constant of about 4 ns (the
* decision takes 44 ns at 10 mV and 10 ns more for each tenth of that, at tt). The
* trapezoidal rule flips the sign of a growing mode whose step exceeds twice its time
* constant, so a latch that regenerated within 0.1 ns took its state from the step that
* ngspice happened to take at the commutation edges; at 4 ns the steps there resolve it.
* The slow edges of xp and xn also kick the integrator's outputs less.
mtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: slow regeneration

* input pair
* The search reads the integrator's output through this pair, so its offset over the
* integrator's gain (about 39 V/V) adds to the trimmed offset. 2 x 32 um2 keeps the pair's
* share near 0.9 mV at A_VT of 5 mV um, about 23 uV at the input or a ninth of a DAC step.
minp xp vop tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
minn xn von tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
