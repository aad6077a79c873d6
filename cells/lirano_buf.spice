* lirano_buf: tank-side output buffer
* Junction areas follow the PDK finger rule (z1 0.34u, z2 0.38u).

* The buffer with both self-bias loops open at the input end of their
* feedback resistors (FB, FB3). lirano_buf ties each FB to its gate, and the
* buffer_loop testbench breaks them there instead, so both see the same devices.
.subckt lirano_buf_open VDD VSS IN WAKE READY OUT GATE FB GATE3 FB3

* wake and ready inverters on the real rail
* they hold the headers off and OUT low while the switched rails are down
XMWN wakeb WAKE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWP wakeb WAKE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN readyb READY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP readyb READY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* headers
* The preamplifier and the self-biased inverter get their own rail. On a
* shared rail the logic stages' crowbar current closes a positive loop
* through the header back into the self-biased inverter.
XMHA vdda wakeb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMHD vddd wakeb VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* rail decoupling, 150 fF and 380 fF
XCDA vdda VSS cap_cmim w=10u l=10u
XCDD vddd VSS cap_cmim w=16u l=16u

* input coupling, 96 fF against about 12 fF at the gate
XCC IN GATE cap_cmim w=8u l=8u

* preamplifier, two resistor-loaded NMOS stages
* A CMOS inverter biased at its own trip point sits in weak inversion at
* 1.08 V, ss, -40 C (under 2 uA/um) and has no gain left at 2.5 GHz, so the
* first two stages are NMOS with rppd loads instead.
* 2.9 kOhm load, 170 uA and a gain near 3 at 2.5 GHz
XM1N drain1 GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRL1 vdda drain1 VSS rppd w=1u l=11u b=0
* self-bias feedback, 47 kOhm
XRF drain1 FB VSS rppd w=0.5u l=92u b=0
* same density as the first stage, so its output sits at the same DC level
XM2N drain2 drain1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRL2 vdda drain2 VSS rppd w=1u l=11u b=0

* self-biased inverter, AC-coupled so that it switches about its own trip
* point and the stages after it see a centred square wave
XC3 drain2 GATE3 cap_cmim w=7u l=7u
* kept small because its gate loads the second stage through XC3
XM3N drain3 GATE3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM3P drain3 GATE3 vdda VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* self-bias feedback, 47 kOhm
* A longer resistor lowers the phase margin at slow (94 kOhm gave 64 deg
* against 71 deg here), because its own capacitance adds lag at drain3.
XRF3 drain3 FB3 VSS rppd w=0.5u l=92u b=0

* squaring inverter
* drain3 does not reach the rails at slow, so this stage restores full swing
* before the READY gate. Its 1:2 ratio matches XM3N/XM3P, so both trip alike.
XM4N square drain3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM4P square drain3 vddd VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* READY gate, NAND2
* square on the device next to the output, READY static at the bottom
* PMOS sized to balance the series NMOS pair at slow (duty within 2% of tt)
XM5NA drain4 square stack VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5NB stack READY VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5PA drain4 square vddd VDD sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XM5PB drain4 READY vddd VDD sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u

* output inverter into 50 fF
XM6N OUT drain4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6P OUT drain4 vddd VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* sleep pull-down
* With vddd cut the NAND can no longer hold OUT, so readyb on the real rail does.
XM7N OUT readyb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
CW1 drain1 VSS 1f
CW2 drain2 VSS 1f
CW3 square VSS 1f
CW4 drain4 VSS 2f
.ends lirano_buf_open

.subckt lirano_buf VDD VSS IN WAKE READY OUT
X1 VDD VSS IN WAKE READY OUT GATE GATE GATE3 GATE3 lirano_buf_open
.ends lirano_buf
