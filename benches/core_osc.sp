* Lirano core alone, extracted: tank swing 150 ns after WAKE at code 4, VTUNE 0.6 V

.include cells/lirano_ind.spice
.include cells/lirano_tail.spice
.include cells/lirano_buf.spice
.include cells/lirano_det.spice
.include benches/bias.spice
.include benches/seed.spice

* Mid bank and mid tune, with the buffers and the detector as the tank's load.
* SETTLE stays high as it does in the macro until READY.
vtunesrc vtsrc 0 0.6
rtunesrc vtsrc vtune 1k
vbits bitsrc 0 {vdd}
rb2 bitsrc b2 1k
rb1 b1 0 1k
rb0 b0 0 1k
vwake wakesrc 0 pwl(0 0 2n 0 2.1n {vdd})
rwake wakesrc wake 100
vsettle settlesrc 0 pwl(0 0 2n 0 2.1n {vdd})
rsettle settlesrc settle 100
vready readysrc 0 0
rready readysrc ready 100
vclkd clkdsrc 0 pulse(0 {vdd} 27.1n 100p 100p 12.4n 25n)
rclkd clkdsrc clkd 100

xcore vdd 0 tankp tankn tail vbias vtune b2 b1 b0 settle lirano_core
xind tankp tankn vdd lirano_ind
xtail vdd 0 ibias wake settle tail lirano_tail
xbufp vdd 0 tankp wake ready outp lirano_buf
xbufn vdd 0 tankn wake ready outn lirano_buf
xdet vdd 0 tankp tankn clkd wake trip lirano_det
coutp outp 0 50f
coutn outn 0 50f
ctrip trip 0 10f
xseed tankp bench_seed t0=4e-9

.control
set num_threads=1
save v(tankp) v(tankn) v(wake)
* Trapezoidal steps of at most 20 ps, as the startup bench (whose step check is beside its tran line)
tran 20p 155n 0 20p
let vd = v(tankp) - v(tankn)
meas tran twake when v(wake)=0.5 rise=1
let t1 = twake + 140e-9
let t2 = twake + 150e-9
meas tran vpp pp vd from=$&t1 to=$&t2
let vpp_diff_mv = vpp*1e3
echo "vpp_diff_mv = $&vpp_diff_mv"
.endc
.end
