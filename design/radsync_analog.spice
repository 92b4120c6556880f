* radsyncdemod analog top: every block of the read-out, connected

.subckt radsync_analog vdd vss inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe
+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd
*.PININFO vdd:B vss:B inp:I inn:I clk:I ph3:I ph2:I ph1:I ph0:I g2:I g1:I g0:I lf:I int_en:I
*.PININFO int_en2:I dump:I strobe:I short:I code5:I code4:I code3:I code2:I code1:I code0:I
*.PININFO vop:O von:O cmp:O clkd:O

* bias
Xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias

* range and phase controls
Xlfinv lf vss vss vdd vdd lf_b sky130_fd_sc_hd__inv_1
Xdumpinv dump vss vss vdd vdd dump_b sky130_fd_sc_hd__inv_1

* clock path
Xdelay vdd vss clk ph3 ph2 ph1 ph0 ibdly clkd delay
Xdrivers vdd vss clkd int_en int_en2 p1 p1b p2 p2b pk pkb drivers

* signal path
Xgm vdd vss inp inn short outp outn pk lf lf_b vbnr vbpr vbn vxref gm
Xcomm vdd vss outp outn vgp vgn p1 p1b p2 p2b pk pkb commutator
Xdac vdd vss ibdac lf pk pkb code5 code4 code3 code2 code1 code0 vgp vgn dac
Xota vdd vss vgp vgn vop von vbn vbp vbcn vbcp vxref dump dump_b ota
Xcap vdd vss vgp vgn vop von dump dump_b g2 g1 g0 intcap
Xcmp vdd vss vop von strobe pk cmp comparator

* wire loads: gm to commutator to integrator, about 150 um each
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_vgp vgp vss 20f
Cw_vgn vgn vss 20f
Cw_vop vop vss 20f
Cw_von von vss 20f
Cw_clkd clkd vss 10f
.ends radsync_analog
