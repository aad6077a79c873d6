* Lirano top: sleep, wake, run and sleep of the whole macro, code 4, VTUNE 0.6 V; the core as drawn and extracted, the other blocks schematic

* EN 1 ns after the REFCLK edge at 50.5 ns
.param code=4 vtune=0.6 ten=51.5n
* The run goes on 220 ns after EN falls for the sleep-entry figure.
.csparam tstop=600e-9
.include benches/top_body.spice
.end
