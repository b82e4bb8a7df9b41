* culdi_coil: the coupled coil, a lumped model outside the drawn core (bench side).
* Primary (in series with the watched supply): L1 = 0.26 nH, R1 = 0.14 ohm, from p1 to p2.
* Secondary (the spiral under the rail): L2 = 1.2 nH, R2 = 3.0 ohm (Q = 5 at 2 GHz), from s1 to s2.
* Mutual inductance M = 0.10 nH: K = 0.10 / sqrt(0.26 * 1.2) = 0.17902.
* Dot convention: current entering p1 and rising makes s1 positive against s2: V(s1,s2) = M di/dt.
* The spiral's estimated capacitance, 0.25 pF from each secondary end to vss, is stated here.
* Ports: p1 p2 s1 s2 vss (vss: the sensor ground under the spiral).
.subckt culdi_coil p1 p2 s1 s2 vss
l1 p1 n1 0.26n
r1 n1 p2 0.14
l2 s1 n2 1.2n
r2 n2 s2 3.0
k12 l1 l2 0.17902
cs1 s1 vss 0.25p
cs2 s2 vss 0.25p
.ends culdi_coil
