rubvco model characterisation, coil
* Open-circuit impedances of the coil model with grounded centre taps, over
* the band. The model takes L1, L2 and k from the reactances and the series
* loss from the real parts.
.include header.spice
.include levels.spice

Xcoil p1 0 n1 p2 0 n2 0 rubvco_coil
Ip1 n1 p1 dc 0 ac {drive1}
Ip2 n2 p2 dc 0 ac {drive2}
.param drive1=1 drive2=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* drive the primary, secondary open
ac lin 9 2.0e9 3.0e9
let z11re = real(v(p1) - v(n1))
let z11im = imag(v(p1) - v(n1))
let z21re = real(v(p2) - v(n2))
let z21im = imag(v(p2) - v(n2))
wrdata model_coil_primary.txt z11re z11im z21re z21im
destroy all

* drive the secondary, primary open
alterparam drive1=0
alterparam drive2=1
reset
ac lin 9 2.0e9 3.0e9
let z22re = real(v(p2) - v(n2))
let z22im = imag(v(p2) - v(n2))
let z12re = real(v(p1) - v(n1))
let z12im = imag(v(p1) - v(n1))
wrdata model_coil_secondary.txt z22re z22im z12re z12im
echo "model coil characterisation done"
quit
.endc
.end
