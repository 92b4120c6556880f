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

* R1 in two halves, R2 between them
* The range switch shorts R2 in the 1 MHz range. It sits at the middle of the
* degeneration so its own resistance is the only part that is not res_high_po.
XR1A s1 ra vss sky130_fd_pr__res_high_po_1p41 l=50.76 $ 11.9 kOhm, Gm 31.6 uS with C_int 16.1 pF
XR2A ra rm vss sky130_fd_pr__res_high_po_1p41 l=239.05 $ 55.3 kOhm, sets the 5.000 ratio
XR2B rm rb vss sky130_fd_pr__res_high_po_1p41 l=239.05 $ 55.3 kOhm
XR1B rb s2 vss sky130_fd_pr__res_high_po_1p41 l=50.76 $ 11.9 kOhm
XWN ra lf_b rb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 60 Ohm at tt, 110 at ss_cold
XWP ra lf rb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ little help near 0.75 V

* split tails, long for r_t, 0.42 V on res_high_po
XMT1 s1 vbnr t1 vss sky130_fd_pr__nfet_01v8 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ L=8 for r_t, area for matching
XMT2 s2 vbnr t2 vss sky130_fd_pr__nfet_01v8 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ as XMT1
XRT1 t1 vss vss sky130_fd_pr__res_high_po_5p73 l=369.2 $ 21.0 kOhm, wide for 0.05% matching
XRT2 t2 vss vss sky130_fd_pr__res_high_po_5p73 l=369.2 $ 21.0 kOhm

* fixed loads, 18 uA each
XMLP outp vbpr l1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 nf=9 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 18x the vbpr diode
XMLN outn vbpr l2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 nf=9 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 18x the vbpr diode
XRL1 vdd l1 vss sky130_fd_pr__res_high_po_5p73 l=444.5 $ 25.2 kOhm, 0.45 V, wide for matching
XRL2 vdd l2 vss sky130_fd_pr__res_high_po_5p73 l=444.5 $ 25.2 kOhm

* CMFB-controlled loads, 2 uA each
* Only this small part follows the CMFB, so the gate node stays light and fast.
XMCP outp cg c1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ small gate, 0.25 V on its resistor
XMCN outn cg c2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC1 vdd c1 vss sky130_fd_pr__res_high_po_1p41 l=541.6 $ 125 kOhm
XRC2 vdd c2 vss sky130_fd_pr__res_high_po_1p41 l=541.6 $ 125 kOhm

* CMFB sense pairs against vxref
XFA1 fx outp fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, lvt for headroom at 0.9 V
XFA2 fy vxref fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB1 fx outn fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB2 fy vxref fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFTA fa vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA from vbn
XFTB fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CMFB diodes, copies of the controlled loads
XMDX fx fx dx vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDY fy fy dy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirrors 1:1 into XMCP, XMCN
XRDX vdd dx vss sky130_fd_pr__res_high_po_1p41 l=541.6
XRDY vdd dy vss sky130_fd_pr__res_high_po_1p41 l=541.6

* hold while parked
XPKB pk vss vss vdd vdd pk_b sky130_fd_sc_hd__inv_1
XHN fyw pk_b cg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, for little charge
XHP fyw pk cg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH cg vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.47 pF, to vdd like the source
* antiparallel diodes across the hold switch
* They give the operating point cg close to fy even with pk high, and leak
* well under 1 mV from the held gate in a 10 us park.
XHL1 fyw fyw cg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHL2 cg cg fyw vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
RWFY fy fyw 100
CWOP outp vss 20f
CWON outn vss 20f
CWS1 s1 vss 5f
CWS2 s2 vss 5f
CWCG cg vss 5f
.ends gm
