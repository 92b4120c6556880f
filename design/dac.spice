* Offset-trim current DAC, steered into the integrator virtual grounds

.subckt dac vdd vss ibdac lf pk pkb code5 code4 code3 code2 code1 code0 vgp vgn
*.PININFO vdd:B vss:B ibdac:I lf:I pk:I pkb:I code5:I code4:I code3:I code2:I code1:I code0:I vgp:O vgn:O

* The kit's mismatch scales with 1/sqrt(w l mult), and m alone draws once for the whole
* group: mult equal to m gives a group of m units the spread of m units, not of one.

* reference termination
* Twenty sub-units of 2/16 take the 1 uA, so each output sub-unit below mirrors 50 nA.
mref ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ibdac vss 5f $ wire from the bias block

* range divider
* Five separate sub-units feed the master, four of them only in the 1 MHz range, so the
* 50 kHz full scale is exactly one fifth by construction.
xlfinv lf vss vss vdd vdd lfb sky130_fd_sc_hd__inv_1
mdiv0 div0 ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
mdiv1 div1 ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
mdiv2 div2 ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
mdiv3 div3 ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
mdiv4 div4 ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
msel0 master vdd div0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the others
msel1 master lfb div1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
msel2 master lfb div2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
msel3 master lfb div3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
msel4 master lfb div4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master and binary array
* Every cell is built of 2/10 units, because narrow devices carry more current per width in weak
* inversion. Units run at about 4 nA, and the long channel keeps their 1/f noise down, which is not chopped.
mmaster master master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 64 units
cmaster master vss 20f $ gate line along the array
mcell5 cell5 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 units
mcell4 cell4 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units
mcell3 cell3 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units
mcell2 cell2 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units
mcell1 cell1 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
mcell0 cell0 master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit
* One unit always goes to the negative side, so code 100000 splits 32 against 32.
mcellx cellx master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code complements
xinv5 code5 vss vss vdd vdd codeb5 sky130_fd_sc_hd__inv_1
xinv4 code4 vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_1
xinv0 code0 vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_1

* steering switches
* A set bit sends its current to sump and on to vgp.
msp5 sump codeb5 cell5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, carries at most 125 nA
msn5 sumn code5 cell5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msp4 sump codeb4 cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msn4 sumn code4 cell4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msp3 sump codeb3 cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msn3 sumn code3 cell3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msp2 sump codeb2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msn2 sumn code2 cell2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msp1 sump codeb1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msn1 sumn code1 cell1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msp0 sump codeb0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
msn0 sumn code0 cell0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
mspx sump vdd cellx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, keeps sump loads equal
msnx sumn vss cellx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
csump sump vss 10f $ wire across the array
csumn sumn vss 10f

* park steering
* While parked the sums go to vss and the master keeps its current, so the reference never moves.
mopp vgp pk sump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ deep off when parked, leaks fA
mopn vgn pk sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
mpkp vss pkb sump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sump near 0.5 V, not at vss
mpkn vss pkb sumn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvgp vgp vss 10f $ wire to the integrator
cvgn vgn vss 10f

.ends dac
