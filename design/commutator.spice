* Transmission-gate current commutator with park short

.subckt commutator vdd vss ip in vgp vgn p1 p1b p2 p2b pk pkb
*.PININFO vdd:B vss:B ip:B in:B vgp:B vgn:B p1:I p1b:I p2:I p2b:I pk:I pkb:I

* Signal currents stay under 1 uA, but the on-resistance must stay small beside the
* transconductor's output: with standard-threshold 1.5/0.15 and 2/0.15 gates it reached
* 27 kOhm at ss, 0 C, 1.7 V (both devices near threshold at the 0.9 to 1.0 V virtual
* grounds), and the 1 MHz range read 5% low at ss_cold against ideal switches. The lvt
* devices keep about 0.3 V of overdrive there; the PMOS is at lvt's shortest length.

* phase 1, straight
mn1p vgp p1 ip vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mp1p vgp p1b ip vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
mn1n vgn p1 in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mp1n vgn p1b in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2, crossed
mn2p vgn p2 ip vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mp2p vgn p2b ip vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
mn2n vgp p2 in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mp2n vgp p2b in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park short
mnpk ip pk in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
mppk ip pkb in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends commutator
