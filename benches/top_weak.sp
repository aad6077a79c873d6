* Lirano top at the weakest code: code 7, VTUNE 0.1 V, EN at its worst phase, schematic

* EN 21 ns after the REFCLK edge at 50.5 ns. The comparator decides on falling CLKD edges,
* and at slow the detector crosses its trip level 42 ns after EN, so this phase leaves it
* waiting almost a whole period for the next decision.
.param code=7 vtune=0.1 ten=71.5n
.csparam tstop=460e-9
.include benches/top_body.spice
.end
