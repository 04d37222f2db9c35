* rubvco transformer coil model
*
* Lumped stacked-transformer model after Integrated Inductors and Transformers
* (Scuderi, Ragonese, Biondi, Palmisano), section 4.3.1. Both coils are
* differential and centre-tapped: primary on metal 5 (p1, ct1, n1), secondary
* on metal 4 below it (p2, ct2, n2). The coils are not drawn; this model stands
* for them outside the drawn core.
*
*   L1 = L2 = 1.831 nH differential, k = 0.85 between matching branches
*   (stacked coils reach 0.7 to 0.92, section 4.2)
*   Q = 10 at 2.44 GHz for each coil with the other open (coil bench)
*   Rdc = 2.463 ohm for each whole coil, split like the inductance
*
* Each half coil is split into inner, middle and outer branches (0.3, 0.3,
* 0.4 of its inductance and resistance). The series resistance of a branch
* follows equation (4.2), Rs = Rdc (1 + 0.1 sqrt(f) + 0.002 f^2) with f in GHz,
* through two R||L cells fitted to it within 1.5% from 0.3 to 10 GHz:
* 0.11 Rdc with a 0.337 GHz corner and 0.70 Rdc with an 8.91 GHz corner.
* Oxide capacitance, equation (4.4), is lumped at the ports and centre taps
* to the substrate, and the winding-to-winding capacitance of the stacked
* pair sits between matching ports.

.subckt rubvco_coil p1 ct1 n1 p2 ct2 n2 sub
+ lcoil=1.831n rdc=2.463 kcoil=0.85
+ cport1=8f cport2=20f cwind=30f

* branch split
.param lin=0.3 lmid=0.3 lout=0.4

* primary p half
Lp1o p1 p1ox {0.5*lcoil*lout}
Xp1o p1ox p1a rubvco_coil_loss rb={0.5*rdc*lout}
Lp1m p1a p1mx {0.5*lcoil*lmid}
Xp1m p1mx p1b rubvco_coil_loss rb={0.5*rdc*lmid}
Lp1i p1b p1ix {0.5*lcoil*lin}
Xp1i p1ix ct1 rubvco_coil_loss rb={0.5*rdc*lin}

* primary n half
Ln1i ct1 n1ix {0.5*lcoil*lin}
Xn1i n1ix n1b rubvco_coil_loss rb={0.5*rdc*lin}
Ln1m n1b n1mx {0.5*lcoil*lmid}
Xn1m n1mx n1a rubvco_coil_loss rb={0.5*rdc*lmid}
Ln1o n1a n1ox {0.5*lcoil*lout}
Xn1o n1ox n1 rubvco_coil_loss rb={0.5*rdc*lout}

* secondary p half
Lp2o p2 p2ox {0.5*lcoil*lout}
Xp2o p2ox p2a rubvco_coil_loss rb={0.5*rdc*lout}
Lp2m p2a p2mx {0.5*lcoil*lmid}
Xp2m p2mx p2b rubvco_coil_loss rb={0.5*rdc*lmid}
Lp2i p2b p2ix {0.5*lcoil*lin}
Xp2i p2ix ct2 rubvco_coil_loss rb={0.5*rdc*lin}

* secondary n half
Ln2i ct2 n2ix {0.5*lcoil*lin}
Xn2i n2ix n2b rubvco_coil_loss rb={0.5*rdc*lin}
Ln2m n2b n2mx {0.5*lcoil*lmid}
Xn2m n2mx n2a rubvco_coil_loss rb={0.5*rdc*lmid}
Ln2o n2a n2ox {0.5*lcoil*lout}
Xn2o n2ox n2 rubvco_coil_loss rb={0.5*rdc*lout}

* magnetic coupling of matching branches
Kpo Lp1o Lp2o {kcoil}
Kpm Lp1m Lp2m {kcoil}
Kpi Lp1i Lp2i {kcoil}
Kni Ln1i Ln2i {kcoil}
Knm Ln1m Ln2m {kcoil}
Kno Ln1o Ln2o {kcoil}

* oxide capacitance to the substrate
Cox1p p1 sub {cport1}
Cox1c ct1 sub {cport1}
Cox1n n1 sub {cport1}
Cox2p p2 sub {cport2}
Cox2c ct2 sub {cport2}
Cox2n n2 sub {cport2}

* winding-to-winding capacitance
Cwp p1 p2 {cwind}
Cwc ct1 ct2 {cwind}
Cwn n1 n2 {cwind}
.ends rubvco_coil

* branch loss: dc resistance and the two skin and proximity cells
.subckt rubvco_coil_loss a b rb=0.4
R0 a m1 {rb}
R1 m1 m2 {0.11*rb}
L1 m1 m2 {0.11*rb/(6.2832*0.337e9)}
R2 m2 b {0.70*rb}
L2 m2 b {0.70*rb/(6.2832*8.91e9)}
.ends rubvco_coil_loss
