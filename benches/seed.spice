* Tank seed: kT/C-sized kicks with fixed signs

* A symmetric circuit in ngspice starts only from round-off. Each kick puts
* about 40 uV on 4.25 pF, and the train stands in for the tank's thermal noise
* while the tail current is still building up.
.subckt bench_seed node t0=2e-9
ikick node 0 pwl(0 0
+ {t0+0.0000e+00} 0 {t0+5.0000e-11} 3.4u {t0+1.0000e-10} 0
+ {t0+4.0000e-09} 0 {t0+4.0500e-09} -3.4u {t0+4.1000e-09} 0
+ {t0+8.0000e-09} 0 {t0+8.0500e-09} -3.4u {t0+8.1000e-09} 0
+ {t0+1.2000e-08} 0 {t0+1.2050e-08} 3.4u {t0+1.2100e-08} 0
+ {t0+1.6000e-08} 0 {t0+1.6050e-08} -3.4u {t0+1.6100e-08} 0
+ {t0+2.0000e-08} 0 {t0+2.0050e-08} 3.4u {t0+2.0100e-08} 0
+ {t0+2.4000e-08} 0 {t0+2.4050e-08} 3.4u {t0+2.4100e-08} 0
+ {t0+2.8000e-08} 0 {t0+2.8050e-08} -3.4u {t0+2.8100e-08} 0
+ {t0+3.2000e-08} 0 {t0+3.2050e-08} 3.4u {t0+3.2100e-08} 0
+ {t0+3.6000e-08} 0 {t0+3.6050e-08} -3.4u {t0+3.6100e-08} 0
+ {t0+4.0000e-08} 0 {t0+4.0050e-08} -3.4u {t0+4.0100e-08} 0
+ {t0+4.4000e-08} 0 {t0+4.4050e-08} 3.4u {t0+4.4100e-08} 0)
.ends bench_seed
