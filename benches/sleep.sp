* Lirano sleep: whole macro with EN low and REFCLK running, logic on transistors; the core as drawn and extracted, the other blocks schematic

.include benches/bias.spice
.include build/seq/lirano_seq_cells.spice
.include cells/lirano.spice

vrefclk refclksrc 0 pulse(0 {vdd} 0.45n 100p 100p 12.4n 25n)
rrefclk refclksrc refclk 100
ren 0 en 100
vtunesrc vtsrc 0 0.6
rtunesrc vtsrc vtune 1k
vb2 b2src 0 {vdd}
rb2 b2src b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
vvbias vbias vbiaspin 0

xdut vdd 0 en refclk b2 b1 b0 vtune vbiaspin ibias outp outn ready lirano
coutp outp 0 50f
coutn outn 0 50f
cready ready 0 50f

* Latches settle in the first cycles; the mean is taken over the last two REFCLK periods.
.control
set num_threads=1
save i(vdd) i(vibias) i(vvbias) v(ready) v(outp) v(outn)
* Steps of up to 100 ps: the fast figure, the largest, read 1.48499 against 1.48511 uA at 20 ps, in a
* fifth of the time. The nA figures of tt and slow rose by 5% and 110% (dev runs, 2026-12-25), three
* decades under the limit.
tran 10p 200n 0 100p
meas tran idd avg i(vdd) from=150n to=200n
meas tran iib avg i(vibias) from=150n to=200n
meas tran ivb avg i(vvbias) from=150n to=200n
let i_ua = (abs(idd) + abs(iib) + abs(ivb))*1e6
let i_vdd_ua = -idd*1e6
let i_ibias_ua = iib*1e6
let i_vbias_ua = ivb*1e6
meas tran outmax max v(outp) from=150n to=200n
meas tran readymax max v(ready) from=150n to=200n
echo "i_ua = $&i_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_ibias_ua = $&i_ibias_ua"
echo "i_vbias_ua = $&i_vbias_ua"
echo "ready_max_v = $&readymax"
echo "outp_max_v = $&outmax"
.endc
.end
