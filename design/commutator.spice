* Transmission-gate current commutator with park short

.subckt commutator vdd vss ip in vgp vgn p1 p1b p2 p2b pk pkb
*.PININFO vdd:B vss:B ip:B in:B vgp:B vgn:B p1:I p1b:I p2:I p2b:I pk:I pkb:I

* Signal currents stay under 1 uA, so a few kOhm on is plenty and we keep the gates small.
* At 1 V the NMOS has little overdrive, so it is made wider than the PMOS to carry the same
* channel charge, which cancels most of the injection at every edge.

* phase 1, straight
mn1p vgp p1 ip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
mp1p vgp p1b ip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mn1n vgn p1 in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
mp1n vgn p1b in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2, crossed
mn2p vgn p2 ip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
mp2p vgn p2b ip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mn2n vgp p2 in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
mp2n vgp p2b in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park short
mnpk ip pk in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
mppk ip pkb in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quad wiring
cwip ip vss 4f
cwin in vss 4f
cwgp vgp vss 4f
cwgn vgn vss 4f

.ends commutator
