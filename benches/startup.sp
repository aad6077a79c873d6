* Lirano startup: core, tail, inductor and loads at code 7, VTUNE 0.1 V, 150 ns after WAKE; the core as drawn and extracted, the other blocks schematic

.include benches/bias.spice
.include benches/seed.spice

* Weakest start: largest bank, lowest tune, so the smallest settled amplitude.
* SETTLE stays high as it does in the macro until READY.
vtunesrc vtsrc 0 0.1
rtunesrc vtsrc vtune 1k
vbits bitsrc 0 {vdd}
rb2 bitsrc b2 1k
rb1 bitsrc b1 1k
rb0 bitsrc b0 1k
vwake wakesrc 0 pwl(0 0 2n 0 2.1n {vdd})
rwake wakesrc wake 100
vsettle settlesrc 0 pwl(0 0 2n 0 2.1n {vdd})
rsettle settlesrc settle 100
vready readysrc 0 0
rready readysrc ready 100
* Comparator clock at its earliest phase in the macro. When EN rises just before REFCLK falls, the
* runt on the gated clock is the synchroniser's first edge and the next REFCLK rise its second, so
* CLKD first rises 12.5 ns and first falls 25 ns after WAKE.
vclkd clkdsrc 0 pulse(0 {vdd} 14.5n 100p 100p 12.4n 25n)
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
save v(tankp) v(tankn) v(trip) v(wake) v(xdet.hold) v(xdet.ref)
* Trapezoidal steps of at most 20 ps, about 20 a period: the swing read 0.07% above a 10 ps run, and
* TRIP the same (dev runs, sample 1, 2026-12-25: 501.03 against 500.69 mV at slow, 604.93 against
* 604.59 mV at fast). At fast the truncation error holds the step below 10 ps anyway. At reltol 1e-3
* the run takes 0.85 times as long as at 1e-4, the swing moved by 0.03% and the trip margins by under
* 0.03 mV (dev runs at slow, sample 1, 2026-12-25: 500.82 against 500.69 mV, 36.16 against 36.13 mV).
option reltol=1e-3
tran 20p 155n 0 20p
let vd = v(tankp) - v(tankn)
meas tran twake when v(wake)=0.5 rise=1
let t1 = twake + 140e-9
let t2 = twake + 150e-9
meas tran vpp pp vd from=$&t1 to=$&t2
let vpp_diff_mv = vpp*1e3

* The detector must trip on this, the smallest amplitude, and never before the swing has reached 40% of
* its settled peak, the lower bound of the trip level.
meas tran ampfinal max vd from=$&t1 to=$&t2
let a40 = 0.4*ampfinal
meas tran t40 when vd=$&a40 rise=1
meas tran tripearly max v(trip) from=0 to=$&t40
meas tran triplate min v(trip) from=$&t1 to=$&t2
let half = 0.5*v(wake)[length(v(wake)) - 1]
let trip_early = tripearly gt half
let trip_late = triplate gt half

* Hold above reference at the settled swing, without the comparator's offset
let hr = v(xdet.hold) - v(xdet.ref)
meas tran holdref avg hr from=$&t1 to=$&t2
let trip_margin_mv = holdref*1e3
let te = t40 - 2e-9
meas tran holdref40 avg hr from=$&te to=$&t40
let early_margin_mv = -holdref40*1e3
echo "vpp_diff_mv = $&vpp_diff_mv"
echo "trip_early = $&trip_early"
echo "trip_late = $&trip_late"
echo "trip_margin_mv = $&trip_margin_mv"
echo "early_margin_mv = $&early_margin_mv"
.endc
.end
