* Lirano tune: bank codes 0 to 7 at VTUNE 0.1, 0.6 and 1.1 V, and the slope at mid tune for codes 0 and 7; the core as drawn and extracted, the other blocks schematic

.include benches/bias.spice
.param code=0 vtune=0.6

* Pins
* The macro is awake from the start, as it is long after READY: the operating
* point then holds the settled tail-filter charge, which a short SETTLE pulse
* would not reach through the 10 us filter. A 0.2 pC kick starts the
* tank near its final swing, so the frequency is read over 12 periods from 9 ns on: every frequency
* of the 28 runs read within 0.005% of a 24-period reading (dev runs at tt, 2026-12-25).
vtunesrc vtsrc 0 {vtune}
rtunesrc vtsrc vtune 1k
vb2 b2src 0 {vdd*floor(code/4)}
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
rb2 b2src b2 1k
rb1 b1src b1 1k
rb0 b0src b0 1k
vwake wakesrc 0 {vdd}
rwake wakesrc wake 100
vsettle settlesrc 0 0
rsettle settlesrc settle 100
vready readysrc 0 {vdd}
rready readysrc ready 100
vclkd clkdsrc 0 0
rclkd clkdsrc clkd 100

* Start kick: 2 mA for 0.1 ns, about 0.2 V across the tank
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
let freq = vector(24)*0
let slope_freq = vector(4)*0
let stress = 0
let vpp_min = 10
let idx = 0
let slope_idx = 0
foreach c 0 1 2 3 4 5 6 7
  foreach vt 0.1 0.55 0.6 0.65 1.1
    let slope_point = ($vt = 0.55) or ($vt = 0.65)
    let slope_code = ($c = 0) or ($c = 7)
    let wanted = slope_code or not slope_point
    if wanted
      alterparam code = $c
      alterparam vtune = $vt
      reset
      save v(tankp) v(tankn)
.include benches/stress/tune_save.inc
      * Trapezoidal at 4 ps reads the frequency within 0.03% of a 1 ps run (step study in doc/). At
      * reltol 1e-3 the run takes 0.9 times as long as at 1e-4, and every frequency of the 28 runs
      * moved by at most 0.002% (dev runs at tt, 2026-12-25).
      option reltol=1e-3
      tran 4p 16.5n 9n 4p
      let vd = v(tankp) - v(tankn)
      meas tran tfirst when vd=0 rise=2
      meas tran tlast when vd=0 rise=14
      let fnow = 12/(tlast - tfirst)
      * A tank that did not start rings down from the kick at its own frequency: the swing tells.
      meas tran vppnow pp vd from=$&tfirst to=$&tlast
      let vpp_min = vpp_min + (vppnow - vpp_min) * (vppnow lt vpp_min)
      if slope_point
        let slope_freq[slope_idx] = fnow
        let slope_idx = slope_idx + 1
      else
        let freq[idx] = fnow
        let idx = idx + 1
      end
.include benches/stress/tune_measure.inc
      let stress = stress + (stress_run - stress) * (stress_run gt stress)
      let fnow = fnow/1e9
      echo "run code $c vtune $vt f_ghz $&fnow"
      destroy all
    end
  end
end

* Figures
let fmin = vecmin(freq)/1e9
let fmax = vecmax(freq)/1e9
let overlap = 100
let step = 0
let span = 100
foreach c 0 1 2 3 4 5 6
  let lo = freq[3*$c]
  let hi = freq[3*$c + 5]
  let ov = 100*(hi - lo)/lo
  let overlap = overlap + (ov - overlap) * (ov lt overlap)
  let st = 100*(freq[3*$c + 1] - freq[3*$c + 4])/freq[3*$c + 4]
  let step = step + (st - step) * (st gt step)
end
foreach c 0 1 2 3 4 5 6 7
  let rg = 100*abs(freq[3*$c + 2] - freq[3*$c])/freq[3*$c + 1]
  let span = span + (rg - span) * (rg lt span)
end
echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "step_max_pct = $&step"
echo "range_min_pct = $&span"
let k_code0 = (slope_freq[1] - slope_freq[0])/0.1/1e6
let k_code7 = (slope_freq[3] - slope_freq[2])/0.1/1e6
echo "v_stress_max_v = $&stress"
let vpp_min_mv = vpp_min*1e3
echo "vpp_min_mv = $&vpp_min_mv"
echo "k_mid_code0_mhz_per_v = $&k_code0"
echo "k_mid_code7_mhz_per_v = $&k_code7"
.endc
.end
