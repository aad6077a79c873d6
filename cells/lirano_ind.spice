* lirano_ind: lumped centre-tapped tank inductor, model only

.subckt lirano_ind TANKP TANKN VDD
* 1.28 ohm in series gives Q = 12 at 2.442 GHz (2 pi f L / R)
L1 TANKP nlossp 1n
R1 nlossp VDD 1.28
L2 TANKN nlossn 1n
R2 nlossn VDD 1.28
.ends lirano_ind
