* Lirano tune: bank codes 0 to 7 at VTUNE 0.1, 0.6 and 1.1 V, schematic

.include benches/bias.spice
.param code=0 vtune=0.6

* Pins
* The macro is awake from the start, as it is long after READY: the operating
* point then holds the settled tail-filter charge, which a short SETTLE pulse
* would not reach through the 10 us filter. A 0.2 pC kick starts the
* tank near its final swing, so the frequency is read 20 to 45 ns in.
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
let freq = vector(24)*0
let stress = 0
let idx = 0
foreach c 0 1 2 3 4 5 6 7
  foreach vt 0.1 0.6 1.1
    alterparam code = $c
    alterparam vtune = $vt
    reset
    save v(tankp) v(tankn) v(tail) v(vtune) v(xcore.gp) v(xcore.gn) v(xcore.vgp) v(xcore.vgn) v(xcore.xu0.na) v(xcore.xu0.nb) v(xcore.xu2a.na) v(xcore.xu2a.nb) v(b0) v(b2)
    tran 5p 45n 20n 5p
    let vd = v(tankp) - v(tankn)
    meas tran tfirst when vd=0 rise=2
    meas tran tlast when vd=0 rise=52
    let freq[idx] = 50/(tlast - tfirst)
    let s1 = vecmax(v(tankp))
    let s2 = vecmax(v(tankn))
    let s3 = vecmax(abs(v(tankp) - v(xcore.gp)))
    let s4 = vecmax(abs(v(tankp) - v(tail)))
    let s5 = vecmax(abs(v(xcore.vgp) - v(vtune)))
    let s6 = vecmax(abs(v(xcore.xu0.na) - v(b0)))
    let s7 = vecmax(abs(v(xcore.xu0.na) - v(xcore.xu0.nb)))
    let s8 = vecmax(abs(v(xcore.xu2a.na) - v(b2)))
    let s9 = vecmax(v(xcore.vgp))
    let s10 = vecmax(abs(v(tankn) - v(xcore.gn)))
    let s11 = vecmax(abs(v(xcore.vgn) - v(vtune)))
    let s12 = vecmax(abs(v(xcore.xu2a.nb) - v(b2)))
    foreach s s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
      let stress = stress + ($s - stress) * ($s gt stress)
    end
    let fnow = freq[idx]/1e9
    echo "run code $c vtune $vt f_ghz $&fnow"
    let idx = idx + 1
    destroy all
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
echo "v_stress_max_v = $&stress"
echo "source = schematic"
.endc
.end
