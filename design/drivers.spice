* Commutator phase drivers with non-overlap

.subckt drivers vdd vss clkd int_en int_en2 p1 p1b p2 p2b pk pkb
*.PININFO vdd:B vss:B clkd:I int_en:I int_en2:I p1:O p1b:O p2:O p2b:O pk:O pkb:O

* phase clock and late enables
* The logic runs on clkd and changes each enable half a period away from the edges that it
* gates: int_en (phase 1, clock high) on falling edges, int_en2 (phase 2, clock low) on rising
* ones. The phases run on clkd itself, so their edges are the clock's; each enable reaches the
* gates through an RC like the hold-off timers' (about 2.5 ns), so when it turns on, the clock
* has already held its own phase off for that long and no request can glitch.
xclk clkd vss vss vdd vdd clkphase sky130_fd_sc_hd__buf_1
xphaseb clkphase vss vss vdd vdd clkphaseb sky130_fd_sc_hd__inv_1
xrce1 int_en en1slow vss sky130_fd_pr__res_high_po_0p35 l=103 $ about 95 kOhm
mcne1 vss en1slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the PMOS, about 35 fF
mcpe1 vdd en1slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1 en1slow vss vss vdd vdd en1 sky130_fd_sc_hd__buf_1
xrce2 int_en2 en2slow vss sky130_fd_pr__res_high_po_0p35 l=103
mcne2 vss en2slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mcpe2 vdd en2slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2 en2slow vss vss vdd vdd en2 sky130_fd_sc_hd__buf_1

* phase requests, active low
* The commutator parks whenever neither phase is requested: outside the window, and for the
* few tens of ps of a falling clock edge inside it, which the hold-off timers below swallow.
xreq1 clkphase en1 vss vss vdd vdd req1b sky130_fd_sc_hd__nand2_1
xreq2 clkphaseb en2 vss vss vdd vdd req2b sky130_fd_sc_hd__nand2_1
xreqk req1b req2b vss vss vdd vdd reqkb sky130_fd_sc_hd__nand2_1

* non-overlap core
xcore1 holdk hold2 req1b vss vss vdd vdd set1 sky130_fd_sc_hd__nor3_1
xcore2 req2b hold1 holdk vss vss vdd vdd set2 sky130_fd_sc_hd__nor3_1
xcorek reqkb hold1 hold2 vss vss vdd vdd setk sky130_fd_sc_hd__nor3_1

* hold-off timers
* A phase may start only after the RC copy of every other phase has fallen. The load is gate
* capacitance of an NMOS and a PMOS, not MIM, because it moves less over the corners and the
* RC product then spreads about 1.3 to 1 instead of 1.7 to 1.
xrc1 set1 slow1 vss sky130_fd_pr__res_high_po_0p35 l=103 $ about 95 kOhm
mcn1 vss slow1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the PMOS, about 35 fF
mcp1 vdd slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq1 slow1 vss vss vdd vdd hold1 sky130_fd_sc_hd__buf_1
xrc2 set2 slow2 vss sky130_fd_pr__res_high_po_0p35 l=103
mcn2 vss slow2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mcp2 vdd slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq2 slow2 vss vss vdd vdd hold2 sky130_fd_sc_hd__buf_1
xrck setk slowk vss sky130_fd_pr__res_high_po_0p35 l=103
mcnk vss slowk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mcpk vdd slowk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsqk slowk vss vss vdd vdd holdk sky130_fd_sc_hd__buf_1

* late fall
* Each phase output falls one delay cell after its set signal, while the hold-off timers start
* from the set signal itself. The cell cancels the gate delays inside the loop, so the gap is
* close to the RC time alone and tracks the passives rather than the gates.
xtail1 set1 vss vss vdd vdd tail1 sky130_fd_sc_hd__dlygate4sd1_1
xwide1 set1 tail1 vss vss vdd vdd phase1 sky130_fd_sc_hd__or2_1
xtail2 set2 vss vss vdd vdd tail2 sky130_fd_sc_hd__dlygate4sd1_1
xwide2 set2 tail2 vss vss vdd vdd phase2 sky130_fd_sc_hd__or2_1
xtailk setk vss vss vdd vdd tailk sky130_fd_sc_hd__dlygate4sd1_1
xwidek setk tailk vss vss vdd vdd phasek sky130_fd_sc_hd__or2_1

* output buffers
xout1b phase1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_2
xout1 p1b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_2
xout2b phase2 vss vss vdd vdd p2b sky130_fd_sc_hd__inv_2
xout2 p2b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_2
* pk and pkb also run to the DAC and the transconductor, so they are driven harder to keep
* their edges in step with p1 and p2.
xoutkb phasek vss vss vdd vdd pkb sky130_fd_sc_hd__inv_6
xoutk pkb vss vss vdd vdd pk sky130_fd_sc_hd__inv_8
cw1 p1 vss 5f $ wire to the commutator
cw1b p1b vss 5f
cw2 p2 vss 5f
cw2b p2b vss 5f
cwk pk vss 10f $ longer run to three blocks
cwkb pkb vss 10f

.ends drivers
