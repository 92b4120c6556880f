integrating capacitors: C_int of each side at every trim code

vdd vdd 0 {vdd}
vss vss 0 0

* dump open, output plates at mid-rail
vdump dump 0 0
vdumpb dump_b 0 {vdd}
vop vop 0 0.9
von von 0 0.9

* one copy at each trim code, a 1 V ac source across each side in turn
vpac0 vgp0 vop dc 0 ac 1
vnac0 vgn0 von dc 0 ac 0
xcode0 vdd vss vgp0 vgn0 vop von dump dump_b vss vss vss intcap
vpac1 vgp1 vop dc 0 ac 1
vnac1 vgn1 von dc 0 ac 0
xcode1 vdd vss vgp1 vgn1 vop von dump dump_b vss vss vdd intcap
vpac2 vgp2 vop dc 0 ac 1
vnac2 vgn2 von dc 0 ac 0
xcode2 vdd vss vgp2 vgn2 vop von dump dump_b vss vdd vss intcap
vpac3 vgp3 vop dc 0 ac 1
vnac3 vgn3 von dc 0 ac 0
xcode3 vdd vss vgp3 vgn3 vop von dump dump_b vss vdd vdd intcap
vpac4 vgp4 vop dc 0 ac 1
vnac4 vgn4 von dc 0 ac 0
xcode4 vdd vss vgp4 vgn4 vop von dump dump_b vdd vss vss intcap
vpac5 vgp5 vop dc 0 ac 1
vnac5 vgn5 von dc 0 ac 0
xcode5 vdd vss vgp5 vgn5 vop von dump dump_b vdd vss vdd intcap
vpac6 vgp6 vop dc 0 ac 1
vnac6 vgn6 von dc 0 ac 0
xcode6 vdd vss vgp6 vgn6 vop von dump dump_b vdd vdd vss intcap
vpac7 vgp7 vop dc 0 ac 1
vnac7 vgn7 von dc 0 ac 0
xcode7 vdd vss vgp7 vgn7 vop von dump dump_b vdd vdd vdd intcap

.control
ac lin 1 100k 100k
let cp = vector(8)
let cp[0] = 1e12*imag(-i(vpac0))/(2*pi*100e3)
let cp[1] = 1e12*imag(-i(vpac1))/(2*pi*100e3)
let cp[2] = 1e12*imag(-i(vpac2))/(2*pi*100e3)
let cp[3] = 1e12*imag(-i(vpac3))/(2*pi*100e3)
let cp[4] = 1e12*imag(-i(vpac4))/(2*pi*100e3)
let cp[5] = 1e12*imag(-i(vpac5))/(2*pi*100e3)
let cp[6] = 1e12*imag(-i(vpac6))/(2*pi*100e3)
let cp[7] = 1e12*imag(-i(vpac7))/(2*pi*100e3)
alter @vpac0[acmag] = 0
alter @vnac0[acmag] = 1
alter @vpac1[acmag] = 0
alter @vnac1[acmag] = 1
alter @vpac2[acmag] = 0
alter @vnac2[acmag] = 1
alter @vpac3[acmag] = 0
alter @vnac3[acmag] = 1
alter @vpac4[acmag] = 0
alter @vnac4[acmag] = 1
alter @vpac5[acmag] = 0
alter @vnac5[acmag] = 1
alter @vpac6[acmag] = 0
alter @vnac6[acmag] = 1
alter @vpac7[acmag] = 0
alter @vnac7[acmag] = 1
ac lin 1 100k 100k
let cn = vector(8)
let cn[0] = 1e12*imag(-i(vnac0))/(2*pi*100e3)
let cn[1] = 1e12*imag(-i(vnac1))/(2*pi*100e3)
let cn[2] = 1e12*imag(-i(vnac2))/(2*pi*100e3)
let cn[3] = 1e12*imag(-i(vnac3))/(2*pi*100e3)
let cn[4] = 1e12*imag(-i(vnac4))/(2*pi*100e3)
let cn[5] = 1e12*imag(-i(vnac5))/(2*pi*100e3)
let cn[6] = 1e12*imag(-i(vnac6))/(2*pi*100e3)
let cn[7] = 1e12*imag(-i(vnac7))/(2*pi*100e3)
let cp = ac1.cp

* middle code
let cint_p_pf = cp[4]
let cint_n_pf = cn[4]
let cint_mismatch_pct = 100*(cint_p_pf - cint_n_pf)/((cint_p_pf + cint_n_pf)/2)
echo "cint_p_pf = $&cint_p_pf"
echo "cint_n_pf = $&cint_n_pf"
echo "cint_mismatch_pct = $&cint_mismatch_pct"

* Each code's step against the design step, which the gain trim takes as 1/8.331 of
* the middle code's C_int (four main squares of 30.92 um, one of 17.8 um, four units).
let design_step = 1/(8 + (17.8/30.92)^2)
let worst = 0
let code = 1
while code < 8
  let step_p = 100*((cp[code] - cp[code - 1])/cp[4]/design_step - 1)
  let step_n = 100*((cn[code] - cn[code - 1])/cn[4]/design_step - 1)
  let code_p = cp[code]
  let code_n = cn[code]
  echo "code $&code: C_int $&code_p and $&code_n pF, step error $&step_p and $&step_n %"
  if abs(step_p) > abs(worst)
    let worst = step_p
  end
  if abs(step_n) > abs(worst)
    let worst = step_n
  end
  let code = code + 1
end
let cint_step_error_pct = worst
echo "cint_step_error_pct = $&cint_step_error_pct"
.endc

.end
