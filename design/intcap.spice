* integrating capacitors with 3-bit trim and dump switches

.subckt intcap vdd vss vgp vgn vop von dump dump_b g2 g1 g0
*.PININFO vdd:B vss:B vgp:B vgn:B vop:B von:B dump:I dump_b:I g2:I g1:I g0:I

* 12% of the middle value a step: the middle code (100) must reach -28% and +36%
* with a linear binary trim, which takes 4 steps down and 3 up.
* A trim cap that is switched out is shorted to its own output plate so it holds no charge.
XGB2 g2 vss vss vdd vdd g2_b sky130_fd_sc_hd__inv_1
XGB1 g1 vss vss vdd vdd g1_b sky130_fd_sc_hd__inv_1
XGB0 g0 vss vss vdd vdd g0_b sky130_fd_sc_hd__inv_1

* main array, side p
XCMp0 vgp vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMp1 vgp vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMp2 vgp vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMp3 vgp vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMp4 vgp vop sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8

* trim bit 2, 4 units
* The trim switches are lvt for the same reason: the dump empties their units through them.
XCTp20 tp2 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTp21 tp2 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTp22 tp2 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTp23 tp2 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTp2N vgp g2 tp2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTp2P vgp g2_b tp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRp2N vop g2_b tp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRp2P vop g2 tp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 1, 2 units
XCTp10 tp1 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTp11 tp1 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTp1N vgp g1 tp1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTp1P vgp g1_b tp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRp1N vop g1_b tp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRp1P vop g1 tp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 0, 1 unit
XCTp00 tp0 vop sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTp0N vgp g0 tp0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTp0P vgp g0_b tp0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRp0N vop g0_b tp0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRp0P vop g0 tp0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump switch, side p
* It must empty C_int (18 pF at ss_cold) within the 0.48 us dump of the 1 MHz range. At
* ss, 0 C and 1.7 V a standard 4/0.15 pair at the 0.87 V output common mode left 9.5%
* of the last window's output after the dump: both devices sat near threshold.
XSDpN vgp dump vop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: at mid-rail and 1.7 V the standard pair barely conducts
XSDpP vgp dump_b vop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt's shortest length

* main array, side n
XCMn0 vgn von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMn1 vgn von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMn2 vgn von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMn3 vgn von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCMn4 vgn von sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8

* trim bit 2, 4 units
XCTn20 tn2 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTn21 tn2 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTn22 tn2 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTn23 tn2 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTn2N vgn g2 tn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTn2P vgn g2_b tn2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRn2N von g2_b tn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRn2P von g2 tn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 1, 2 units
XCTn10 tn1 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XCTn11 tn1 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTn1N vgn g1 tn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTn1P vgn g1_b tn1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRn1N von g1_b tn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRn1P von g1 tn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 0, 1 unit
XCTn00 tn0 von sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92
XSTn0N vgn g0 tn0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTn0P vgn g0_b tn0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRn0N von g0_b tn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRn0P von g0 tn0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump switch, side n
XSDnN vgn dump von vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDnP vgn dump_b von vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends intcap
