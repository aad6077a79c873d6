* Lirano small-signal loop gain of the pair at code 7, VTUNE 0.1 V, from the tank's AC admittance

.include benches/bias.spice

vtunesrc vtsrc 0 0.1
rtunesrc vtsrc vtune 1k
vbits bitsrc 0 {vdd}
rb2 bitsrc b2 1k
rb1 bitsrc b1 1k
rb0 bitsrc b0 1k
vwake wakesrc 0 {vdd}
rwake wakesrc wake 100
rsettle 0 settle 100
rready 0 ready 100
rclkd 0 clkd 100

* 1 A of differential AC current, so the tank voltage reads as its impedance
iprobe tankn tankp dc 0 ac 1

xcore vdd 0 tankp tankn tail vbias vtune b2 b1 b0 settle lirano_core
xind tankp tankn vdd lirano_ind
xtail vdd 0 ibias wake settle tail lirano_tail
xbufp vdd 0 tankp wake ready outp lirano_buf
xbufn vdd 0 tankn wake ready outn lirano_buf
xdet vdd 0 tankp tankn clkd wake trip lirano_det
coutp outp 0 50f
coutn outn 0 50f

* The loop gain is the pair's negative conductance over the tank's own loss, both read at the
* frequency where the differential admittance is real. The tank alone is read with the tail off.
.control
set num_threads=1
op
ac lin 801 1.8g 3.0g
let y = 1/(v(tankp) - v(tankn))
let b = imag(y)
let g = real(y)
meas ac f_awake when b=0 cross=1
meas ac g_awake find g at=f_awake
set g_awake = $&g_awake
set f_awake = $&f_awake
alter vwake dc=0
op
ac lin 801 1.8g 3.0g
let y = 1/(v(tankp) - v(tankn))
let b = imag(y)
let g = real(y)
meas ac f_asleep when b=0 cross=1
meas ac g_asleep find g at=f_asleep
let loop_gain = 1 - $g_awake/g_asleep
let f_ghz = $f_awake/1e9
let r_tank_ohm = 1/g_asleep
echo "loop_gain = $&loop_gain"
echo "f_ghz = $&f_ghz"
echo "r_tank_ohm = $&r_tank_ohm"
echo "source = schematic"
.endc
.end
