radsyncdemod noise: one 1 MHz reading, estimated from .noise with the commutator held

.include $ROOT/benches/fixtures/tissue.spice

* the read-out with its controls held at DC
* Rdc across each C_int gives the operating point a DC path; its pole sits
* near 11 kHz and its noise is left out of the sums.
.subckt held vdd vss inp inn vop von p1 p1b p2 p2b pk pkb dump dump_b code
Xbias vdd vss vbn vbnr vbpr vbp vbcn vbcp vxref ibdac ibdly bias
Xgm vdd vss inp inn vss outp outn pk vss vdd vbnr vbpr vbn vxref gm
Xcomm vdd vss outp outn vgp vgn p1 p1b p2 p2b pk pkb commutator
Xdac vdd vss ibdac vss pk pkb code code code code code code vgp vgn dac
Xota vdd vss vgp vgn vop von vbn vbp vbcn vbcp vxref dump dump_b ota
Xcap vdd vss vgp vgn vop von dump dump_b vdd vss vss intcap
Xcmp vdd vss vop von vss vss cmp comparator
Rdc_p vgp vop 1meg noisy=0
Rdc_n vgn von 1meg noisy=0
.ends held

Vdd vdd 0 {vdd}
Vcm vcm 0 1.3
Vhi hi 0 {vdd}

* integrating, phase 1, DAC at its top code
Xfixture drive_a drive_b sense_p inn vcm tetrapolar
Vnoise sense_p inp dc 0 ac 1
Xint vdd 0 inp inn vop von hi 0 0 hi 0 hi 0 hi hi held

* dump state, commutator parked: the OTA follows itself and the hold samples it
Xfixd dd_a dd_b dsense_p dinn vcm tetrapolar
Vnoise_d dsense_p dinp dc 0 ac 1
Xdmp vdd 0 dinp dinn dvop dvon 0 hi 0 hi hi 0 hi 0 hi held

* ngspice has no noise analysis with KLU, which the sign-off sets for every run
.option sparse

.control
noise v(vop,von) Vnoise dec 20 1 100meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata integrating.txt all
noise v(dvop,dvon) Vnoise_d dec 20 1 100meg 1
setplot noise3
wrdata dumping.txt all
.endc
.end
