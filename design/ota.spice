* fully differential folded-cascode OTA with switched-capacitor CMFB

.subckt ota vdd vss vgp vgn vop von vbn vbp vbcn vbcp vxref cm1 cm1b
*.PININFO vdd:B vss:B vgp:I vgn:I vop:O von:O vbn:I vbp:I vbcn:I vbcp:I vxref:I cm1:I cm1b:I

* input pair, 11 uA a side at tt
XM1 fa vgp tl vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for the tail's headroom, gm 0.24 mS
XM2 fb vgn tl vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT tl vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20x the vbn diode

* folding sources, 17 uA each
XM3 fa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20x the vbp diode
XM4 fb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascodes
XM5 vop vbcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L=0.5 keeps fa fast
XM6 von vbcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM7 vop vbcn na vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, for swing down to 0.4 V
XM8 von vbcn nb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CMFB-controlled sinks, 6 uA each
XM9 na vcmg vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10x the vbn diode, vcm settles near vbn
XM10 nb vcmg vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CMFB sense capacitors
XCS1 vop vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, small beside C_int
XCS2 von vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference capacitors, charged while integrating, shared with the sense caps in dump
XCR1 r1t r1b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, a third of the error per dump
XCR2 r2t r2b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XQ1N r1t cm1b vxref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1P r1t cm1 vxref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2N r1b cm1b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2P r1b cm1 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ3N r1t cm1 vop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ3P r1t cm1b vop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ4N r1b cm1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ4P r1b cm1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ5N r2t cm1b vxref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ5P r2t cm1 vxref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ6N r2b cm1b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ6P r2b cm1 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ7N r2t cm1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ7P r2t cm1b von vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ8N r2b cm1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ8P r2b cm1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slow CM keeper, 20 nA pairs
* It gives the operating point an exact output common mode, which the switched
* caps alone leave undefined, and trims their charge-injection error. Its zero
* sits far below the CM loop's crossover, which keeps 90 degrees of margin.
XKA1 kx vop ka vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKA2 ky vxref ka vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKB1 kx von kb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKB2 ky vxref kb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKTA ka vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 nA
XKTB kb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKDX kx kx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKDY ky ky vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKPU vcm kx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKPY kz ky vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKNZ kz kz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKND vcm kz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output load
* The dump samples the OTA noise over its whole bandwidth, so the load holds the
* crossover near 12 MHz, still well above the 1 MHz commutation.
XCL1 vop vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF
XCL2 von vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* loop-break point of the CM stability test
* A kit resistor, so that it survives LVS and extraction; about 100 Ohm is nothing
* beside the detector's output. The stability bench reads its value.
XRBK vcm vcmg vss sky130_fd_pr__res_high_po_5p73 l=0.52

* wiring
CWOP vop vss 15f
CWON von vss 15f
.ends ota
