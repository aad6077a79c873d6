* lirano_core: ESCO pair, gate dividers, switched bank and varactors

.subckt lirano_core VDD VSS TANKP TANKN TAIL VBIAS VTUNE B2 B1 B0 SETTLE

* Cross-coupled pair
XM1 TANKP gp TAIL VSS sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=353u pd=332u   ; 0.8 mA each at 2.5 uA/um, gm/ID near 20 (tt)
XM2 TANKN gn TAIL VSS sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=353u pd=332u

* Gate dividers, n = C1 / (C1 + C2 + Cgs) near 0.74
XC1P TANKN gp cap_cmim w=32.6u l=32.6u         ; C1 1.6 pF
XC2P gp VSS cap_cmim w=8.9u l=8.9u             ; C2 0.12 pF, plus about 0.45 pF of Cgs
XC1N TANKP gn cap_cmim w=32.6u l=32.6u
XC2N gn VSS cap_cmim w=8.9u l=8.9u
XRGP VBIAS gp VSS rppd w=1u l=18.05u b=3       ; 20 kohm (76 um in four stripes), 24 kohm seen at the tank
XRGN VBIAS gn VSS rppd w=1u l=18.05u b=3

* Varactors, inversion mode, source and drain on VTUNE
XCCP TANKP vgp cap_cmim w=57.7u l=57.7u        ; 5 pF coupling, five times the largest varactor C
XCCN TANKN vgn cap_cmim w=57.7u l=57.7u
XVP VTUNE vgp VTUNE VSS sg13_lv_nmos w=84u l=1u ng=42 as=16.6p ad=16p ps=105u pd=100u   ; 1.0 to 0.17 pF
XVN VTUNE vgn VTUNE VSS sg13_lv_nmos w=84u l=1u ng=42 as=16.6p ad=16p ps=105u pd=100u
* 1.2 Mohm with 6 pF at the gate puts VBIAS and its own noise well below 1 MHz.
* Drawn as 44 stripes of 51.79 um, the same 2310 um once the bends are counted.
XRVP VBIAS vgp VSS rppd w=0.5u l=51.79u b=43
XRVN VBIAS vgn VSS rppd w=0.5u l=51.79u b=43

* Varactor gate bypass, on while SETTLE is high
* The growing swing pulls the varactor gates off VBIAS, and through 1.2 Mohm they would take
* microseconds to return, so we hold them at VBIAS until READY.
* The switches sit on an RF node and load the tank through the varactor coupling caps. At
* 2u/0.13u the swing during SETTLE was 12% below its settled value (dev deck at tt with SETTLE
* held high, not kept), at 1u/1u it is 0.9% below.
XSIP settleb SETTLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSIN settleb SETTLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBVP VBIAS settleb vgp VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; weak, to spare the tank Q
XBVN VBIAS settleb vgn VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bank bias drivers, supplied from VBIAS so the off level needs no extra rail
XBI0P bias0 B0 VBIAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBI0N bias0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBI1P bias1 B1 VBIAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBI1N bias1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBI2P bias2 B2 VBIAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBI2N bias2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Binary bank, one differential unit of about 0.12 pF a side each
* The switch nodes idle at VBIAS when off (junctions reverse biased, small swing across the off
* device) and at ground when on (full gate drive). The units are written out flat, so their inner
* nets carry the same names in the schematic and in the extracted layout.
XU0CP TANKP xu0_na cap_cmim w=9u l=9u                 ; 0.123 pF, one code step
XU0CN TANKN xu0_nb cap_cmim w=9u l=9u
XU0SW xu0_na B0 xu0_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u   ; 26 ohm at 1.08 V, unit Q near 40
XU0RA xu0_na bias0 VSS rppd w=0.5u l=8.955u b=3         ; 20 kohm (38 um in four stripes), well above the 4 kohm of the off node
XU0RB xu0_nb bias0 VSS rppd w=0.5u l=8.955u b=3
XU1ACP TANKP xu1a_na cap_cmim w=9u l=9u
XU1ACN TANKN xu1a_nb cap_cmim w=9u l=9u
XU1ASW xu1a_na B1 xu1a_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU1ARA xu1a_na bias1 VSS rppd w=0.5u l=8.955u b=3
XU1ARB xu1a_nb bias1 VSS rppd w=0.5u l=8.955u b=3
XU1BCP TANKP xu1b_na cap_cmim w=9u l=9u
XU1BCN TANKN xu1b_nb cap_cmim w=9u l=9u
XU1BSW xu1b_na B1 xu1b_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU1BRA xu1b_na bias1 VSS rppd w=0.5u l=8.955u b=3
XU1BRB xu1b_nb bias1 VSS rppd w=0.5u l=8.955u b=3
XU2ACP TANKP xu2a_na cap_cmim w=9u l=9u
XU2ACN TANKN xu2a_nb cap_cmim w=9u l=9u
XU2ASW xu2a_na B2 xu2a_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU2ARA xu2a_na bias2 VSS rppd w=0.5u l=8.955u b=3
XU2ARB xu2a_nb bias2 VSS rppd w=0.5u l=8.955u b=3
XU2BCP TANKP xu2b_na cap_cmim w=9u l=9u
XU2BCN TANKN xu2b_nb cap_cmim w=9u l=9u
XU2BSW xu2b_na B2 xu2b_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU2BRA xu2b_na bias2 VSS rppd w=0.5u l=8.955u b=3
XU2BRB xu2b_nb bias2 VSS rppd w=0.5u l=8.955u b=3
XU2CCP TANKP xu2c_na cap_cmim w=9u l=9u
XU2CCN TANKN xu2c_nb cap_cmim w=9u l=9u
XU2CSW xu2c_na B2 xu2c_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU2CRA xu2c_na bias2 VSS rppd w=0.5u l=8.955u b=3
XU2CRB xu2c_nb bias2 VSS rppd w=0.5u l=8.955u b=3
XU2DCP TANKP xu2d_na cap_cmim w=9u l=9u
XU2DCN TANKN xu2d_nb cap_cmim w=9u l=9u
XU2DSW xu2d_na B2 xu2d_nb VSS sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
XU2DRA xu2d_na bias2 VSS rppd w=0.5u l=8.955u b=3
XU2DRB xu2d_nb bias2 VSS rppd w=0.5u l=8.955u b=3

* Centring cap
* 2.35 pF (39.5 um square). Extracted with the pair's fingers merged into the kit's multi-finger form,
* the drawn core adds wiring, varactor-gate, divider-node and off-unit capacitance to the tank, so the
* cap is a little under the 2.38 pF of the schematic; 39.5 um put the tank's small-signal resonance
* within 0.25% of that of the last centred extraction at codes 0, 4 and 7 (dev deck, tt, 2026-12-25).
XCFP TANKP VSS cap_cmim w=39.5u l=39.5u
XCFN TANKN VSS cap_cmim w=39.5u l=39.5u

.ends lirano_core
