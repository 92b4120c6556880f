* Current-starved carrier-clock delay line with 4-bit phase trim

* One bank of the trim: a transmission gate that puts 2^k unit capacitors on a starved node.
* The gate's width scales with its capacitors, so its conductance and its own junction do
* too and the banks' weights stay binary. One gate of the unit's width for every bank left
* the larger banks lagging the ramp, and the code was no longer monotonic.
* The capacitors are switched at their top plate: a bottom-plate switch would leave a
* deselected plate floating, and its junction then clamps on the first edges.
.subckt delay_bank1 vdd vss node select selectb
*.PININFO vdd:B vss:B node:B select:I selectb:I
mnc cap select node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ at 0.42 um the gate lagged the ramp and bit 0 lost a third of its weight
mpc cap selectb node vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ passes the ramp's upper half, as the NMOS its lower
xc0 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit: with its gate's junction about 4 fF, 1 ns of one ramp at 4 uA
.ends delay_bank1

.subckt delay_bank2 vdd vss node select selectb
*.PININFO vdd:B vss:B node:B select:I selectb:I
mnc cap select node vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the unit gate
mpc cap selectb node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the unit gate
xc0 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc1 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
.ends delay_bank2

.subckt delay_bank4 vdd vss node select selectb
*.PININFO vdd:B vss:B node:B select:I selectb:I
mnc cap select node vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=6.94 ps=6.94 $ four unit gates
mpc cap selectb node vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=6.94 ps=6.94 $ four unit gates
xc0 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc1 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc3 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
.ends delay_bank4

.subckt delay_bank8 vdd vss node select selectb
*.PININFO vdd:B vss:B node:B select:I selectb:I
mnc cap select node vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=13.3 ps=13.3 $ eight unit gates
mpc cap selectb node vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=13.3 ps=13.3 $ eight unit gates
xc0 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc1 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc3 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc4 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc5 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc6 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc7 cap vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
.ends delay_bank8

* One starved node with its four banks.
.subckt delay_node vdd vss node ph3 ph2 ph1 ph0 ph3b ph2b ph1b ph0b
*.PININFO vdd:B vss:B node:B ph3:I ph2:I ph1:I ph0:I ph3b:I ph2b:I ph1b:I ph0b:I
xbank0 vdd vss node ph0 ph0b delay_bank1
xbank1 vdd vss node ph1 ph1b delay_bank2
xbank2 vdd vss node ph2 ph2b delay_bank4
xbank3 vdd vss node ph3 ph3b delay_bank8
.ends delay_node

.subckt delay vdd vss clk ph3 ph2 ph1 ph0 ibdly clkd
*.PININFO vdd:B vss:B clk:I ph3:I ph2:I ph1:I ph0:I ibdly:I clkd:O

* starving bias
mbias ibdly ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA per unit
mbnp vbp ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS diode
* One PMOS unit carries 1 uA, each starved inverter uses four.
mbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn ibdly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, keeps the bias quiet under switching
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input buffer and the code's complements
xin clk vss vss vdd vdd clkin sky130_fd_sc_hd__buf_1
xsel3 ph3 vss vss vdd vdd ph3b sky130_fd_sc_hd__inv_1
xsel2 ph2 vss vss vdd vdd ph2b sky130_fd_sc_hd__inv_1
xsel1 ph1 vss vss vdd vdd ph1b sky130_fd_sc_hd__inv_1
xsel0 ph0 vss vss vdd vdd ph0b sky130_fd_sc_hd__inv_1

* One stage of two starved inverters, each followed by a weak restoring inverter, with one
* more inverter between the halves. Each clock edge then sees one NMOS-starved fall and one
* PMOS-starved rise, so rising and falling edges get the same delay whatever the N/P current
* ratio or the switching threshold. The code's capacitors hang on both starved nodes, so the
* delay is linear in the code. One stage instead of four binary ones: each edge crosses two
* slow ramps instead of eight.

* first starved inverter
* mult as m: the group's mismatch is that of its m units (the kit draws once for m)
mpsa psa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, four bias units
mpwa slowa clkin psa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a switch: the starving device sets the current, and a narrow one adds little junction
mnwa slowa clkin nsa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ likewise
mnsa nsa ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA, four bias units
mpra fasta slowa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, limits crowbar on slow ramps
mnra fasta slowa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnodea vdd vss slowa ph3 ph2 ph1 ph0 ph3b ph2b ph1b ph0b delay_node

* polarity swap
xswap fasta vss vss vdd vdd middle sky130_fd_sc_hd__inv_1

* second starved inverter
mpsb psb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
mpwb slowb middle psb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnwb slowb middle nsb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnsb nsb ibdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
mprb fastb slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
mnrb fastb slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnodeb vdd vss slowb ph3 ph2 ph1 ph0 ph3b ph2b ph1b ph0b delay_node

* output driver: one more inversion, so clkd keeps the polarity of clk. A buf_2 here, with
* an inverter at the input, gave about the same delays but took 23,900 to 28,200 Newton
* iterations on a 40 us cut of the offset deck against 18,800 to 20,500 (codes 7, 8, 12).
xout fastb vss vss vdd vdd clkd sky130_fd_sc_hd__inv_2

.ends delay
