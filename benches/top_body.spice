* Lirano top: shared body of the top decks, whole macro with the core as drawn and extracted, the other blocks schematic

.include benches/bias.spice
.include benches/seed.spice
.include benches/seq_cosim.spice
.include cells/lirano.spice

* REFCLK rising edges at 0.5 ns and every 25 ns after; EN rises at ten and falls at 380 ns
vrefclk refclksrc 0 pulse(0 {vdd} 0.45n 100p 100p 12.4n 25n)
rrefclk refclksrc refclk 100
ven ensrc 0 pwl(0 0 {ten-0.05n} 0 {ten+0.05n} {vdd} 379.95n {vdd} 380.05n 0)
ren ensrc en 100
vtunesrc vtsrc 0 {vtune}
rtunesrc vtsrc vtune 1k
vb2 b2src 0 {vdd*floor(code/4)}
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
rb2 b2src b2 1k
rb1 b1src b1 1k
rb0 b0src b0 1k

xdut vdd 0 en refclk b2 b1 b0 vtune vbias ibias outp outn ready lirano
coutp outp 0 50f
coutn outn 0 50f
cready ready 0 50f
xseed xdut.tankp bench_seed t0={ten+2n}

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(outp) v(outn) v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.trip) i(vdd)
.include benches/stress/top_save.inc
save @n.xdut.xtail.xmtc.nsg13_lv_nmos[ids]
save v(xdut.xdet.hold) v(xdut.xdet.ref)
save i(vibias) i(vbiassrc)
save @n.xdut.xbufp.x1.xmha.nsg13_lv_pmos[ids] @n.xdut.xbufp.x1.xmhd.nsg13_lv_pmos[ids]
save @n.xdut.xbufn.x1.xmha.nsg13_lv_pmos[ids] @n.xdut.xbufn.x1.xmhd.nsg13_lv_pmos[ids]
* The outputs' edges hold the step near 2 ps while they switch, so the step follows the truncation error:
* at reltol 1e-3 the run takes 0.63 times as long as at 1e-4 and its figures moved by at most 0.4% (the
* lowest output peak; dev runs at tt, 2026-12-25). The 10 ps limit counts in sleep and wake.
option reltol=1e-3
tran 10p $&tstop 0 10p

let vd = v(xdut.tankp) - v(xdut.tankn)
let half = 0.5*v(vdd)[0]
meas tran ten when v(en)=$&half rise=1
meas tran tenoff when v(en)=$&half fall=1
meas tran tready when v(ready)=$&half rise=1

* Wake time and amplitude at READY
let t_ready_ns = (tready - ten)*1e9
let tb = tready - 2e-9
meas tran ampready max vd from=$&tb to=$&tready
meas tran ampfinal max vd from=350n to=370n
let amp_ready_pct = 100*ampready/ampfinal

* Tail current 30 ns after EN
let t30 = ten + 30e-9
meas tran itail30 find @n.xdut.xtail.xmtc.nsg13_lv_nmos[ids] at=$&t30
let i_tail_30ns_ma = itail30*1e3

* Power after READY
let trun = tready + 30e-9
meas tran idd avg i(vdd) from=$&trun to=370n
let p_mw = -idd*v(vdd)[0]*1e3

* Power by block after READY
* The tail current is all that the pair draws from VDD through the inductor, and the two
* headers of each buffer carry its preamplifier, inverters and output stage. The rest is
* the detector, the sequencer, the tail's switches and the buffers' retiming.
meas tran itailrun avg @n.xdut.xtail.xmtc.nsg13_lv_nmos[ids] from=$&trun to=370n
meas tran ibufpa avg @n.xdut.xbufp.x1.xmha.nsg13_lv_pmos[ids] from=$&trun to=370n
meas tran ibufpd avg @n.xdut.xbufp.x1.xmhd.nsg13_lv_pmos[ids] from=$&trun to=370n
meas tran ibufna avg @n.xdut.xbufn.x1.xmha.nsg13_lv_pmos[ids] from=$&trun to=370n
meas tran ibufnd avg @n.xdut.xbufn.x1.xmhd.nsg13_lv_pmos[ids] from=$&trun to=370n
let p_tail_mw = abs(itailrun)*v(vdd)[0]*1e3
let p_buffers_mw = (abs(ibufpa) + abs(ibufpd) + abs(ibufna) + abs(ibufnd))*v(vdd)[0]*1e3
let p_other_mw = p_mw - p_tail_mw - p_buffers_mw

* Outputs while running
let tout = tready + 20e-9
meas tran tp1 when v(outp)=$&half rise=1 from=$&tout
meas tran tp11 when v(outp)=$&half rise=11 from=$&tout
meas tran tpf when v(outp)=$&half fall=1 from=$&tp1
meas tran tn1 when v(outn)=$&half rise=1 from=$&tp1
meas tran ttank1 when vd=0 rise=1 from=$&tout
meas tran ttank11 when vd=0 rise=11 from=$&tout
let period = (tp11 - tp1)/10
let f_out_ghz = 1e-9/period
let f_err_pct = 100*abs(period/((ttank11 - ttank1)/10) - 1)
let duty_pct = 100*(tpf - tp1)/period
let skew_pct = 100*abs((tn1 - tp1)/period - 0.5)

* Sleep before EN and after EN falls
meas tran readypre max v(ready) from=0 to=$&ten
meas tran outppre max v(outp) from=0 to=$&ten
meas tran outnpre max v(outn) from=0 to=$&ten
let tearly = ten + 20e-9
meas tran trippre max v(xdut.trip) from=0 to=$&tearly
let tin = tready + 2e-9
meas tran readymin min v(ready) from=$&tin to=$&tenoff
let toff = tenoff + 5e-9
meas tran readypost max v(ready) from=$&toff to=460n
meas tran outppost max v(outp) from=$&toff to=460n
meas tran outnpost max v(outn) from=$&toff to=460n
meas tran amppost max vd from=440n to=460n
meas tran iddpost avg i(vdd) from=440n to=460n

* Output pulses
* Every pulse of both outputs from the first edge to the last, those at READY
* and at sleep too. An output that never pulses reads as zero.
let out_pulse_min_pct = 100
let out_peak_min_v = 2*v(vdd)[0]
foreach node outp outn
  let above = v($node) gt $&half
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let step = above[1,$&last] - above[0,$&before]
  let rises = mean(step gt 0)*length(step) - 0.5
  let falls = mean(step lt 0)*length(step) - 0.5
  let pulses = rises + (falls - rises)*(falls lt rises)
  let k = 1
  while k lt pulses + 1
    meas tran tpr when v($node)=$&half rise=$&k
    meas tran tpf when v($node)=$&half fall=$&k
    meas tran vpk max v($node) from=$&tpr to=$&tpf
    let width = 100*(tpf - tpr)/period
    let out_pulse_min_pct = out_pulse_min_pct + (width - out_pulse_min_pct)*(width lt out_pulse_min_pct)
    let out_peak_min_v = out_peak_min_v + (vpk - out_peak_min_v)*(vpk lt out_peak_min_v)
    let k = k + 1
  end
  if pulses lt 1
    let out_pulse_min_pct = 0
    let out_peak_min_v = 0
  end
end

* Checks, one count each
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let c_ready_pre = readypre gt low
let c_out_pre = (outppre gt low) + (outnpre gt low)
let c_trip_pre = trippre gt low
let c_ready_held = readymin lt high
let c_ready_post = readypost gt low
let c_out_post = (outppost gt low) + (outnpost gt low)
let c_out_freq = f_err_pct gt 1
let c_out_duty = (duty_pct lt 40) + (duty_pct gt 60)
let c_out_phase = skew_pct gt 10
let c_tank_post = amppost gt 0.1*ampfinal
let c_idd_post = abs(iddpost) gt 10e-6
let errors = 0
foreach c c_ready_pre c_out_pre c_trip_pre c_ready_held c_ready_post c_out_post c_out_freq c_out_duty c_out_phase c_tank_post c_idd_post
  let count = $c
  let errors = errors + count
  echo "$c = $&count"
end

* Device stress over the whole run
.include benches/stress/top_measure.inc
let stress = stress_run

* Sleep entry
* Supply current into VDD, IBIAS and VBIAS in windows of one REFCLK period every 10 ns after EN falls.
* t_sleep_ns is the end of the last window at or above the sleep limit of 2 uA;
* sleep_reached is 0 when that is the last window of the run.
* Windows of 20 ns held one or two clock edges of the sequencer's input gate, which at fast moved the
* mean by up to 0.4 uA from one window to the next (CI run on commit f572a76).
let nwin = floor((tstop - tenoff - 25e-9)/10e-9) + 1
let k = 0
let lasthigh = tenoff
let sleep_reached = 1
dowhile k lt nwin
  let ta = tenoff + k*10e-9
  let tb = ta + 25e-9
  meas tran wv avg i(vdd) from=$&ta to=$&tb
  meas tran wi avg i(vibias) from=$&ta to=$&tb
  meas tran wb avg i(vbiassrc) from=$&ta to=$&tb
  let wsum = abs(wv) + abs(wi) + abs(wb)
  if wsum ge 2e-6
    let lasthigh = tb
    let sleep_reached = k lt nwin - 1
  end
  let k = k + 1
end
let t_sleep_ns = (lasthigh - tenoff)*1e9
echo "t_sleep_ns = $&t_sleep_ns"
echo "sleep_reached = $&sleep_reached"

* Detector crossing and TRIP after EN, for the EN-phase sweep
let tc0 = ten + 20e-9
meas tran tcross when v(xdut.xdet.hold)=v(xdut.xdet.ref) rise=1 from=$&tc0
meas tran ttrip when v(xdut.trip)=$&half rise=1
let t_cross_ns = (tcross - ten)*1e9
let t_trip_ns = (ttrip - ten)*1e9
echo "t_cross_ns = $&t_cross_ns"
echo "t_trip_ns = $&t_trip_ns"

echo "t_ready_ns = $&t_ready_ns"
echo "amp_ready_pct = $&amp_ready_pct"
echo "i_tail_30ns_ma = $&i_tail_30ns_ma"
echo "p_mw = $&p_mw"
echo "p_tail_mw = $&p_tail_mw"
echo "p_buffers_mw = $&p_buffers_mw"
echo "p_other_mw = $&p_other_mw"
echo "f_out_ghz = $&f_out_ghz"
echo "duty_pct = $&duty_pct"
echo "out_pulse_min_pct = $&out_pulse_min_pct"
echo "out_peak_min_v = $&out_peak_min_v"
echo "v_stress_max_v = $&stress"
echo "errors = $&errors"

* Wake waveform for the datasheet plot
* Decimated to one point every 2 ns, so the file stays small. The envelope is the peak of the
* differential tank voltage in the 2 ns before each point, and the other nets are read at the point.
let points = floor(tstop/2e-9 + 0.5)
let wave_time = vector(points)*0
let wave_en = vector(points)*0
let wave_envelope = vector(points)*0
let wave_trip = vector(points)*0
let wave_ready = vector(points)*0
let wave_tail = vector(points)*0
let k = 0
dowhile k lt points
  let ta = k*2e-9
  let tb = ta + 2e-9
  meas tran wenv max vd from=$&ta to=$&tb
  meas tran wen find v(en) at=$&tb
  meas tran wtrip find v(xdut.trip) at=$&tb
  meas tran wready find v(ready) at=$&tb
  meas tran wtail find @n.xdut.xtail.xmtc.nsg13_lv_nmos[ids] at=$&tb
  let wave_time[k] = tb
  let wave_en[k] = wen
  let wave_envelope[k] = wenv
  let wave_trip[k] = wtrip
  let wave_ready[k] = wready
  let wave_tail[k] = abs(wtail)
  let k = k + 1
end
set tranplot = $curplot
setplot new
let time_s = {$tranplot}.wave_time
let en_v = {$tranplot}.wave_en
let envelope_v = {$tranplot}.wave_envelope
let trip_v = {$tranplot}.wave_trip
let ready_v = {$tranplot}.wave_ready
let tail_a = {$tranplot}.wave_tail
setscale time_s
set wr_singlescale
set wr_vecnames
wrdata wake_waveform.txt en_v envelope_v trip_v ready_v tail_a
setplot $tranplot
.endc
