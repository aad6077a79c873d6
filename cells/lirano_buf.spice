* lirano_buf: tank-side output buffer
* Junction areas follow the PDK finger rule (z1 0.34u, z2 0.38u).

* Static flip-flop for the output enable: Q takes D on the falling edge of CK,
* and CLR high holds Q low at once.
.subckt lirano_buf_flop VDD VSS D CK CKB CLR Q
XICN clrb CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XICP clrb CLR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master, open while CK is high
* The keepers are long so that the gates win at once, while the late clock
* phase still holds a keeper on.
XT1N m1 CK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1P m1 CKB D VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1P m2 m1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2P m2 clrb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1N m2 m1 n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2N n1 clrb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK1P k1 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XK2P m1 m2 k1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XK2N m1 m2 k2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XK1N k2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave, open while CK is low
XT2N s1 CKB m2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2P s1 CK m2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1P Q s1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XR1N Q s1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2P s1 clrb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1P l1 CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2P s1 Q l1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2N s1 Q l2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL1N l2 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimate
CW1 m1 VSS 0.5f
CW2 s1 VSS 0.5f
.ends lirano_buf_flop

* The buffer with both self-bias loops open at the input end of their
* feedback resistors (FB, FB3). lirano_buf ties each FB to its gate, and the
* buffer_loop testbench breaks them there instead, so both see the same devices.
.subckt lirano_buf_open VDD VSS IN WAKE READY OUT GATE FB GATE3 FB3

* wake inverter on the real rail
XMWN wakeb WAKE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWP wakeb WAKE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delayed stop
* READY and WAKE fall together when EN falls. The buffer runs on for a few
* ns so that the enable can leave on a falling edge of the output; stop
* then cuts the headers, holds square low and clears the enable for good.
XRD wakeb dly VSS rppd w=0.5u l=95u b=0                   ; 50 kohm
XCD dly VSS cap_cmim w=8u l=8u                            ; 96 fF, stop rises about 5 ns after WAKE falls at tt
XMD1N dlyb dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1P dlyb dly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2N stop dlyb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2P stop dlyb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* headers
* The preamplifier and the self-biased inverter get their own rail. On a
* shared rail the logic stages' crowbar current closes a positive loop
* through the header back into the self-biased inverter.
XMHA vdda stop VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMHD vddd stop VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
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
* before the enable gate. Its 1:2 ratio matches XM3N/XM3P, so both trip alike.
XM4N square drain3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM4P square drain3 vddd VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* READY retimed to the output
* READY is asynchronous to the tank and its edge is slow. A flip-flop takes
* it on a falling edge of square, a latch open while square is high passes it
* on, and a second latch open while square is low drives en, so that en
* changes in a low phase. The first latch takes the flip-flop's output half a
* period after it samples, not a whole one: at slow, code 7, with EN 21 ns
* after a REFCLK edge, the flip-flop hung on READY's slow edge and a 0.76 V
* runt left (EN-phase sweep on commit 8956199; open, doc/design_failures.md).
* These stages stay on the real rail to keep their state in sleep, where
* square is held low.
XMSQ square stop VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The latches are clocked by square and by one inverse of it, and the
* flip-flop through two more inverters, so square keeps sharp edges.
XMLN squarel square VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP squarel square VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMCN clock squarel VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP clock squarel VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKN clockb clock VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP clockb clock VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF1 VDD VSS READY clock clockb wakeb sync lirano_buf_flop

* latch open while square is high, cleared by stop (dlyb is its inverse)
XHTN arm square sync VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHTP arm squarel sync VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XHN1P armb arm VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XHN2P armb dlyb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XHN1N armb arm ah VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XHN2N ah dlyb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XHK1P ak1 square VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHK2P arm armb ak1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHK2N arm armb ak2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHK1N ak2 squarel VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch open while square is low
* Its gate drives en directly, so nothing but the gate lies between a
* falling edge of square and en (233 ps of low phase at slow).
XMDN armd armb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP armd armb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLTN en squarel armd VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLTP en square armd VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMEN enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLK1P lk1 squarel VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLK2P en enb lk1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLK2N en enb lk2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLK1N lk2 square VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable gate, NAND2
* square on the device next to the output, en static at the bottom
* PMOS sized to balance the series NMOS pair at slow (duty within 2% of tt)
XM5NA drain4 square stack VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5NB stack en VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5PA drain4 square vddd VDD sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XM5PB drain4 en vddd VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; only holds drain4 high while en is low

* output inverter into 50 fF
XM6N OUT drain4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6P OUT drain4 vddd VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* sleep pull-down
* With vddd cut the NAND can no longer hold OUT, so enb on the real rail does.
XM7N OUT enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
CW1 drain1 VSS 1f
CW2 drain2 VSS 1f
CW3 square VSS 1f
CW4 drain4 VSS 2f
CW5 clockb VSS 1f
CW9 clock VSS 1f
CW10 squarel VSS 0.5f
CW6 en VSS 1f
CW7 arm VSS 0.5f
CW8 armd VSS 0.5f
.ends lirano_buf_open

.subckt lirano_buf VDD VSS IN WAKE READY OUT
X1 VDD VSS IN WAKE READY OUT GATE GATE GATE3 GATE3 lirano_buf_open
.ends lirano_buf
