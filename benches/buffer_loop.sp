* buffer_loop: self-bias loop gain of lirano_buf (schematic)

* Each self-bias loop is broken at the input end of its feedback resistor,
* inside the cell's own netlist (lirano_buf_open), and measured by double
* injection, a voltage run then a current run (Middlebrook), so the DC point
* and the loading on both sides of the break stay exactly as built.
.include cells/lirano_buf.spice

VDD vdd 0 {vdd}
VHI hi 0 {vdd}

* first loop open, second closed
VTA tanka 0 {vdd}
RTA tanka ina 180
RWA hi wakea 200
RRA hi readya 200
XA vdd 0 ina wakea readya outa gatea fba gate3a gate3a lirano_buf_open
CLA outa 0 50f
VIA gatea fba dc 0 ac 1
IIA 0 gatea dc 0 ac 0

* second loop open, first closed
VTB tankb 0 {vdd}
RTB tankb inb 180
RWB hi wakeb 200
RRB hi readyb 200
XB vdd 0 inb wakeb readyb outb gateb gateb gate3b fb3b lirano_buf_open
CLB outb 0 50f
VIB gate3b fb3b dc 0 ac 1
IIB 0 gate3b dc 0 ac 0

.control
set num_threads=1
save gatea fba gate3b fb3b vdd vib#branch via#branch

* voltage injection
ac dec 40 1e5 1e11
let tva = -v(fba)/v(gatea)
let tvb = -v(fb3b)/v(gate3b)
set vplot = $curplot

* current injection
alter @VIA[acmag] = 0
alter @VIB[acmag] = 0
alter @IIA[acmag] = 1
alter @IIB[acmag] = 1
ac dec 40 1e5 1e11
let tia = i(VIA)/(1 - i(VIA))
let tib = i(VIB)/(1 - i(VIB))

* combined return ratio, positive at DC
let ta = ({$vplot}.tva*tia - 1)/({$vplot}.tva + tia + 2)
let tb = ({$vplot}.tvb*tib - 1)/({$vplot}.tvb + tib + 2)
let maga = mag(ta)
let magb = mag(tb)
let pha = 180 + 180/pi*cph(ta)
let phb = 180 + 180/pi*cph(tb)
meas ac ugfa when maga=1 fall=1
meas ac ugfb when magb=1 fall=1
meas ac pma find pha when maga=1 fall=1
meas ac pmb find phb when magb=1 fall=1
meas ac dcgaina find maga at=1e5

let pm_deg = pma
let ugf_mhz = ugfa/1e6
if pmb < pma
  let pm_deg = pmb
  let ugf_mhz = ugfb/1e6
end
let pm_input_deg = pma
let pm_inverter_deg = pmb
let ugf_input_mhz = ugfa/1e6
let ugf_inverter_mhz = ugfb/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_input_deg = $&pm_input_deg"
echo "pm_inverter_deg = $&pm_inverter_deg"
echo "ugf_input_mhz = $&ugf_input_mhz"
echo "ugf_inverter_mhz = $&ugf_inverter_mhz"
.endc
.end
