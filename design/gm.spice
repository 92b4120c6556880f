* degenerated NMOS transconductor with split tails and CMFB on the loads

.subckt gm vdd vss inp inn short outp outn pk lf lf_b vbnr vbpr vbn vxref
*.PININFO vdd:B vss:B inp:I inn:I short:I outp:O outn:O pk:I lf:I lf_b:I vbnr:I vbpr:I vbn:I vxref:I

* input short for the offset search
XISB short vss vss vdd vdd short_b sky130_fd_sc_hd__inv_1
XSN inp short inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, low R at 1.3 V
XSP inp short_b inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 20 uA a side in weak inversion
XM1 outp inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ wide lvt, weak inversion, gm 0.5 mS
XM2 outn inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=58 as=58 pd=400.58 ps=400.58 $ as XM1

* degeneration: R1 in two halves, R2 between them, all one unit
* Every unit carries its own contact resistance, so R1 and R2 are series of one
* unit as drawn, and their ratio is set by counts: 3 + 3 for R1, 14 + 14 for R2.
* The range switch shorts R2 in the 1 MHz range. It sits at the middle of the
* degeneration so its own resistance is the only part that is not res_high_po.
XR1A1 s1 r1a_1 vss sky130_fd_pr__res_high_po_1p41 l=16.0 $ 3.94 kOhm a unit: Gm 31.8 uS with C_int 16.1 pF
XR1A2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR1A3 r1a_2 ra vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A1 ra r2a_1 vss sky130_fd_pr__res_high_po_1p41 l=16.0 $ 28 units for R2 set the 5.000 ratio with the pair's 1/gm
XR2A2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A4 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A5 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A6 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A7 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A8 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A9 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A12 r2a_11 r2a_12 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A13 r2a_12 r2a_13 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2A14 r2a_13 rm vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B1 rm r2b_1 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B4 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B5 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B6 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B7 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B8 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B9 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B12 r2b_11 r2b_12 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B13 r2b_12 r2b_13 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR2B14 r2b_13 rb vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR1B1 rb r1b_1 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR1B2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XR1B3 r1b_2 s2 vss sky130_fd_pr__res_high_po_1p41 l=16.0
XWN ra lf_b rb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 60 Ohm at tt, 110 at ss_cold
XWP ra lf rb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ little help near 0.75 V

* split tails, long for r_t, 0.42 V on res_high_po
* The tail and load resistors share one wide unit, and the CMFB resistors one narrow unit.
XMT1 s1 vbnr t1 vss sky130_fd_pr__nfet_01v8 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ L=8 for r_t, area for matching
XMT2 s2 vbnr t2 vss sky130_fd_pr__nfet_01v8 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ as XMT1
XRT11 t1 rt1_1 vss sky130_fd_pr__res_high_po_5p73 l=72.86 $ 5 units, 20.9 kOhm, wide for 0.05% matching
XRT12 rt1_1 rt1_2 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT13 rt1_2 rt1_3 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT14 rt1_3 rt1_4 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT15 rt1_4 vss vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT21 t2 rt2_1 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT22 rt2_1 rt2_2 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT23 rt2_2 rt2_3 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT24 rt2_3 rt2_4 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRT25 rt2_4 vss vss sky130_fd_pr__res_high_po_5p73 l=72.86

* fixed loads, 18 uA each
XMLP outp vbpr l1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 nf=9 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 18x the vbpr diode
XMLN outn vbpr l2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 nf=9 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 18x the vbpr diode
XRL11 vdd rl1_1 vss sky130_fd_pr__res_high_po_5p73 l=72.86 $ 6 units, 25.1 kOhm, 0.45 V, wide for matching
XRL12 rl1_1 rl1_2 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL13 rl1_2 rl1_3 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL14 rl1_3 rl1_4 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL15 rl1_4 rl1_5 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL16 rl1_5 l1 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL21 vdd rl2_1 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL22 rl2_1 rl2_2 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL23 rl2_2 rl2_3 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL24 rl2_3 rl2_4 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL25 rl2_4 rl2_5 vss sky130_fd_pr__res_high_po_5p73 l=72.86
XRL26 rl2_5 l2 vss sky130_fd_pr__res_high_po_5p73 l=72.86

* CMFB-controlled loads, 2 uA each
* Only this small part follows the CMFB, so the gate node stays light and fast.
XMCP outp cg c1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ small gate, 0.25 V on its resistor
XMCN outn cg c2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC11 vdd rc1_1 vss sky130_fd_pr__res_high_po_1p41 l=66.73 $ 8 units, 125 kOhm
XRC12 rc1_1 rc1_2 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC13 rc1_2 rc1_3 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC14 rc1_3 rc1_4 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC15 rc1_4 rc1_5 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC16 rc1_5 rc1_6 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC17 rc1_6 rc1_7 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC18 rc1_7 c1 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC21 vdd rc2_1 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC22 rc2_1 rc2_2 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC23 rc2_2 rc2_3 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC24 rc2_3 rc2_4 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC25 rc2_4 rc2_5 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC26 rc2_5 rc2_6 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC27 rc2_6 rc2_7 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRC28 rc2_7 c2 vss sky130_fd_pr__res_high_po_1p41 l=66.73

* CMFB sense pairs against vxref
* The vxref side is three times as wide, so the loop settles outp and outn 50 to
* 70 mV above vxref. The input pair's sources follow the input common mode, up to
* 0.82 V at 1.35 V when hot, while vxref is 0.88 V at 1.7 V. The shift keeps the
* pair saturated there and leaves the fixed loads about as much margin.
XFA1 fx outp fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, lvt for headroom at 0.9 V
XFA2 fy vxref fa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x XFA1
XFB1 fx outn fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB2 fy vxref fb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFTA fa vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA from vbn
XFTB fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CMFB diodes, copies of the controlled loads
XMDX fx fx dx vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDY fy fy dy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirrors 1:1 into XMCP, XMCN
XRDX1 vdd rdx_1 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX2 rdx_1 rdx_2 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX3 rdx_2 rdx_3 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX4 rdx_3 rdx_4 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX5 rdx_4 rdx_5 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX6 rdx_5 rdx_6 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX7 rdx_6 rdx_7 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDX8 rdx_7 dx vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY1 vdd rdy_1 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY2 rdy_1 rdy_2 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY3 rdy_2 rdy_3 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY4 rdy_3 rdy_4 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY5 rdy_4 rdy_5 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY6 rdy_5 rdy_6 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY7 rdy_6 rdy_7 vss sky130_fd_pr__res_high_po_1p41 l=66.73
XRDY8 rdy_7 dy vss sky130_fd_pr__res_high_po_1p41 l=66.73

* hold while parked
XPKB pk vss vss vdd vdd pk_b sky130_fd_sc_hd__inv_1
XHN fyw pk_b cg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, for little charge
XHP fyw pk cg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH cg vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.47 pF, to vdd like the source
* antiparallel diodes across the hold switch
* They give the operating point cg close to fy even with pk high. While parked fy
* falls 80 to 160 mV below the held gate, which droops by up to 3 mV over the
* 20 us park of the 50 kHz range at ff, 70 C. That moves a 50 kHz reading by
* about 0.01% of full scale.
XHL1 fyw fyw cg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHL2 cg cg fyw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop-break point of the CMFB stability test
* A kit resistor, so that it survives LVS and extraction; about 100 Ohm is nothing
* beside the diode node and the hold switch. The stability bench reads its value.
XRBK fy fyw vss sky130_fd_pr__res_high_po_5p73 l=0.52
.ends gm
