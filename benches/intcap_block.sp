integrating capacitors: C_int of each side at the middle trim code

vdd vdd 0 {vdd}
vss vss 0 0

* trim code 100, dump open
vg2 g2 0 {vdd}
vg1 g1 0 0
vg0 g0 0 0
vdump dump 0 0
vdumpb dump_b 0 {vdd}

* output plates at mid-rail; a 1 V ac source across each side in turn
vop vop 0 0.9
von von 0 0.9
vpac vgp vop dc 0 ac 1
vnac vgn von dc 0 ac 0

xdut vdd vss vgp vgn vop von dump dump_b g2 g1 g0 intcap

.save i(vpac) i(vnac)

.control
ac lin 1 100k 100k
let cint_p_pf = 1e12*imag(-i(vpac))/(2*pi*100e3)
alter @vpac[acmag] = 0
alter @vnac[acmag] = 1
ac lin 1 100k 100k
let cint_n_pf = 1e12*imag(-i(vnac))/(2*pi*100e3)
let cint_p_pf = ac1.cint_p_pf
let cint_mismatch_pct = 100*(cint_p_pf - cint_n_pf)/((cint_p_pf + cint_n_pf)/2)
echo "cint_p_pf = $&cint_p_pf"
echo "cint_n_pf = $&cint_n_pf"
echo "cint_mismatch_pct = $&cint_mismatch_pct"
.endc

.end
