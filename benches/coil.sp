rubvco coil model at 2.44 GHz
.include ../spice/rubvco_coil.spice

* coil under test with its centre taps grounded
Xcoil p1 0 n1 p2 0 n2 0 rubvco_coil

* differential test current, one coil at a time
Ip1 n1 p1 dc 0 ac {drive1}
Ip2 n2 p2 dc 0 ac {drive2}
.param drive1=1 drive2=0

.control
set num_threads=1

* drive the primary, secondary open
ac lin 1 2.44e9 2.44e9
let z11 = v(p1) - v(n1)
let v21 = v(p2) - v(n2)
let l1_nh = imag(z11)/(2*pi*2.44e9)*1e9
let q_primary = imag(z11)/real(z11)
print l1_nh q_primary
set z11 = "$&l1_nh"
let v21_nh = imag(v21)/(2*pi*2.44e9)*1e9
set v21 = "$&v21_nh"

* drive the secondary, primary open
alterparam drive1=0
alterparam drive2=1
reset
ac lin 1 2.44e9 2.44e9
let z22 = v(p2) - v(n2)
let l2_nh = imag(z22)/(2*pi*2.44e9)*1e9
let q_secondary = imag(z22)/real(z22)
let k = $v21/sqrt($z11*l2_nh)
print l2_nh q_secondary k
.endc
.end
