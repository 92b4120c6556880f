* Current-starved carrier-clock delay line with 4-bit phase trim

* One binary stage: two starved inverters, each followed by a weak restoring inverter, with
* one more inverter between the halves. Each clock edge then sees one NMOS-starved fall and
* one PMOS-starved rise, so rising and falling edges get the same delay whatever the N/P
* current ratio or the switching threshold. The stage inverts. The select pin adds the same
* capacitor on both starved nodes.
.subckt delay_stage vdd vss in out select vbn vbp
*.PININFO vdd:B vss:B in:I out:O select:I vbn:I vbp:I
.param unit_w=2 unit_l=2

* select complement
xselect select vss vss vdd vdd selectb sky130_fd_sc_hd__inv_1

* first starved inverter
* mult as m: the group's mismatch is that of its m units (the kit draws once for m)
mpsa psa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, four bias units
mpwa slowa in psa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
mnwa slowa in nsa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnsa nsa vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA, four bias units
mpra fasta slowa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, limits crowbar on slow ramps
mnra fasta slowa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The capacitor is switched at its top plate by a transmission gate. A bottom-plate switch
* would leave a deselected plate floating, and its junction then clamps on the first edges.
mnca capa select slowa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mpca capa selectb slowa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcapa capa vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}

* polarity swap
xswap fasta vss vss vdd vdd middle sky130_fd_sc_hd__inv_1

* second starved inverter
mpsb psb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
mpwb slowb middle psb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
mnwb slowb middle nsb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnsb nsb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
mprb out slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnrb out slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
mncb capb select slowb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mpcb capb selectb slowb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcapb capb vss sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}

.ends delay_stage

.subckt delay vdd vss clk ph3 ph2 ph1 ph0 ibdly clkd
*.PININFO vdd:B vss:B clk:I ph3:I ph2:I ph1:I ph0:I ibdly:I clkd:O

* starving bias
* About four fifths of the starving current come from vdd through xrref, (vdd - Vgs)/R,
* and the rest from the constant-gm bias (ibdly, 0.44 uA). A current copied from the bias
* alone rises 11% from 27 to 70 C, and a held phase code then lost 2 to 2.4 ns hot. With
* this mix the delay falls with the supply and holds over temperature, as the signal
* path's lag does.
xrref vdd ibdly vss sky130_fd_pr__res_high_po_0p35 l=729 $ about 700 kOhm, 1.6 uA at tt
mbias ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA per unit
mbnp vbp ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS diode
* One PMOS unit carries 1 uA, the stages use four.
mbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn ibdly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, keeps the bias quiet under switching
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input buffer
xin clk vss vss vdd vdd clkin sky130_fd_sc_hd__buf_1

* binary stages
* Four inverting stages, so clkd keeps the polarity of clk.
xstage0 vdd vss clkin tap1 ph0 ibdly vbp delay_stage unit_w=1.35 unit_l=1.35 $ 2 ns, sizes trimmed for binary steps
xstage1 vdd vss tap1 tap2 ph1 ibdly vbp delay_stage unit_w=2 unit_l=2.3
xstage2 vdd vss tap2 tap3 ph2 ibdly vbp delay_stage unit_w=2 unit_l=4.3
xstage3 vdd vss tap3 tap4 ph3 ibdly vbp delay_stage unit_w=4 unit_l=4.55

* output driver
xout tap4 vss vss vdd vdd clkd sky130_fd_sc_hd__buf_2

.ends delay
