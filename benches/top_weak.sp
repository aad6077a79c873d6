* Lirano top at the weakest code: code 7, VTUNE 0.1 V, EN at its worst phase; the core as drawn and extracted, the other blocks schematic

* EN 24 ns after the REFCLK edge at 50.5 ns. The comparator decides on falling CLKD edges,
* and at slow the detector crosses its trip level 38.7 ns after EN, just after the edge at
* 38.5 ns, so this phase leaves it waiting almost a whole period for the next decision.
.param code=7 vtune=0.1 ten=74.5n
.csparam tstop=460e-9
.include benches/top_body.spice
.end
