* Lirano time-step convergence of the tank frequency, code 4, VTUNE 0.6 V; the core as drawn and extracted, the other blocks schematic

.include benches/bias.spice

vtunesrc vtsrc 0 0.6
rtunesrc vtsrc vtune 1k
vb2 b2src 0 {vdd}
rb2 b2src b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
vwake wakesrc 0 {vdd}
rwake wakesrc wake 100
rsettle 0 settle 100
vready readysrc 0 {vdd}
rready readysrc ready 100
rclkd 0 clkd 100
ikick tankp tankn pwl(0 0 1n 0 1.05n 2m 1.15n 2m 1.2n 0)

xcore vdd 0 tankp tankn tail vbias vtune b2 b1 b0 settle lirano_core
xind tankp tankn vdd lirano_ind
xtail vdd 0 ibias wake settle tail lirano_tail
xbufp vdd 0 tankp wake ready outp lirano_buf
xbufn vdd 0 tankn wake ready outn lirano_buf
xdet vdd 0 tankp tankn clkd wake trip lirano_det
coutp outp 0 50f
coutn outn 0 50f

.control
set num_threads=1
* If gmin and source stepping fail, ngspice finds the operating point by a transient whose default
* length, 10 us, is one time constant of the tail filter (2 Mohm, 5 pF): at slow, code 3 that left
* the mirror gate at 0.29 V instead of 0.51 V and the tail at 7 uA. 200 us left it 2 uV from the gate's settled value.
optran 1 1 1 100n 200u 0
foreach step 8p 4p 2p 1p
  reset
  save v(tankp) v(tankn)
  tran $step 45n 0 $step
  let vd = v(tankp) - v(tankn)
  meas tran ta when vd=0 rise=25
  meas tran tb when vd=0 rise=49
  meas tran tc when vd=0 rise=50
  meas tran td when vd=0 rise=100
  let f_early_mhz = 24/(tb - ta)/1e6
  let f_late_mhz = 50/(td - tc)/1e6
  meas tran tstart when vd=0 rise=2 from=20n
  let t_early = ta*1e9
  echo "run step $step f_early_mhz $&f_early_mhz f_late_mhz $&f_late_mhz early_from_ns $&t_early"
  destroy all
end
.endc
.end
