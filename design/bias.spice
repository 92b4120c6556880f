* constant-gm bias, weak-inversion beta multiplier on res_high_po

.subckt bias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly
*.PININFO vdd:B vss:B vbn:O vbnr:O vbpr:O vbp:O vbcn:O vbcp:O vxref:O ibdac:O ibdly:O

* core, 1 uA a branch at tt
* long PMOS mirror for ro and matching
XMPA na nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L = 1, long for matching
XMPB nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 8, I = n UT ln(K)/Rb
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
* mult as m: the group's mismatch is that of its m units (the kit draws once for m)
XMNB nb na nrb vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 8
XRB nrb vss vss sky130_fd_pr__res_high_po_0p35 l=75 $ about 73 kOhm, sets 1 uA

* start-up
* weak pull-up holds st high until na rises, then MSK takes it low and MSI is off
XMSU1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and always on
XMSU2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU4 st vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSK st na vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the pull-up at na
XMSI nb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, off in operation

* sourced outputs
XMOD ibdac nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOY ibdly nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.44 uA, a long copy of the unit, the delay line's PTAT share

* vbn, plain NMOS sinks (unit 1 uA in w=4 l=2)
XMOB vbn nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbnr, degenerated NMOS tails (1/20 of a gm tail)
XMOR vbnr nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR vbnr vbnr nsr vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/20 of a gm tail, L as the tail
XRDR nsr vss vss sky130_fd_pr__res_high_po_0p35 l=438 $ 420 kOhm, 20x the tail resistor

* vbpr, degenerated PMOS loads (1/18 of a fixed gm load)
* The sink is a plain vbn unit, not a copy of the degenerated vbnr branch: a copy
* would stack the tail and load drops and leave it no headroom at ss, 1.7 V.
XMSR vbpr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit
XMPR vbpr vbpr psr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/18 of a fixed load
XRPR vdd psr vss sky130_fd_pr__res_high_po_0p35 l=474.5 $ 455 kOhm, 18x the load resistor

* vbp, plain PMOS sources
XMSP vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates, Vgs plus I*Rc
XMOC vbcn nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCN vbcn ncn vss sky130_fd_pr__res_high_po_0p35 l=260 $ 250 kOhm, 0.25 V above Vgs
XMDC ncn ncn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSC vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCP pcp vbcp vss sky130_fd_pr__res_high_po_0p35 l=260 $ 250 kOhm
XMDQ pcp pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vxref at 0.52 vdd, a little above mid-supply for the input pair's drain headroom
XRX1 vdd vxref vss sky130_fd_pr__res_high_po_0p35 l=1506 $ 1.44 MOhm
XRX2 vxref vss vss sky130_fd_pr__res_high_po_0p35 l=1632 $ 1.56 MOhm
XCX vxref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switched-cap kicks

* bias line wiring
CWN vbn vss 20f
CWR vbnr vss 20f
CWQ vbpr vss 20f
CWP vbp vss 20f
CWC vbcn vss 20f
CWD vbcp vss 20f
CWX vxref vss 30f
.ends bias
