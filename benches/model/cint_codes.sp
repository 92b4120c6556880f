model: C_int of each side at every gain code

Vdd vdd 0 {vdd}
* trim bits set as 0 or 1, scaled to the supply
Vg2 g2s 0 0
Vg1 g1s 0 0
Vg0 g0s 0 0
Eg2 g2 0 g2s 0 {vdd}
Eg1 g1 0 g1s 0 {vdd}
Eg0 g0 0 g0s 0 {vdd}
Vdump dump 0 0
Vdumpb dump_b 0 {vdd}

* output plates at mid-rail; a 1 V ac source across each side
Vop vop 0 0.9
Von von 0 0.9
Vpac vgp vop dc 0 ac 1
Vnac vgn von dc 0 ac 1

Xdut vdd 0 vgp vgn vop von dump dump_b g2 g1 g0 intcap

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  alter vg2 dc = $&b2
  alter vg1 dc = $&b1
  alter vg0 dc = $&b0
  ac lin 1 100k 100k
  let cint = 1e12*(imag(-i(vpac)) + imag(-i(vnac)))/2/(2*pi*100e3)
  echo "cint_code$code = $&cint"
end
.endc
.end
