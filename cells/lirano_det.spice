* lirano_det: tank amplitude detector with a replica reference and a clocked comparator

.subckt lirano_det VDD VSS INP INN CLKD WAKE TRIP

* Control inverse
XIWP wakeb WAKE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIWN wakeb WAKE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bias divider, cut in sleep
* RTRIP sets the trip level: the replica gates sit IDIV * RTRIP above the detector gates.
XHDR vdiv wakeb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRTOP vdiv vref VSS rppd w=0.5u l=95u b=0            ; 50 kohm
XRTRIP vref vdet VSS rppd w=1u l=5.6u b=0             ; 1.5 kohm, 14 mV at 1.08 V and 17 mV at 1.32 V, see the detector note
XRBOT vdet VSS VSS rppd w=0.5u l=124u b=0            ; 65 kohm, detector gates near 0.65 V

* Detector followers, AC-coupled to the tank
XCAP INP gatep cap_cmim w=8u l=8u                    ; 96 fF against about 25 fF at the gate
XCAN INN gaten cap_cmim w=8u l=8u
XRBP vdet gatep VSS rppd w=0.5u l=95u b=0            ; 50 kohm, corner far below 2 GHz, settles in 6 ns
XRBN vdet gaten VSS rppd w=0.5u l=95u b=0
XFP VDD gatep hold VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4 um2 for about 2 mV sigma
XFN VDD gaten hold VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRH hold VSS VSS rppd w=0.5u l=380u b=0              ; 200 kohm bleed: about 1 uA keeps the followers in weak inversion, where they rectify most
XCH hold VSS cap_cmim w=8u l=8u                      ; 0.1 pF hold cap

* Replica, same devices and bleed, no swing
XRRP vref repp VSS rppd w=0.5u l=95u b=0
XRRN vref repn VSS rppd w=0.5u l=95u b=0
XFRP VDD repp ref VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFRN VDD repn ref VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Each replica gate hangs on both tank sides through half a coupling cap, so it
* sees the tank's common-mode steps at wake exactly as the detector does and
* none of the differential swing.
XCRPP INP repp cap_cmim w=5.6u l=5.6u
XCRPN INN repp cap_cmim w=5.6u l=5.6u
XCRNP INP repn cap_cmim w=5.6u l=5.6u
XCRNN INN repn cap_cmim w=5.6u l=5.6u
XRR ref VSS VSS rppd w=0.5u l=380u b=0
XCR ref VSS cap_cmim w=8u l=8u

* Sleep discharge
XDH hold wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDR ref wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The follower gates would otherwise hold their bias for about 40 ns through the divider after
* WAKE falls, with the followers still conducting from VDD into the clamped hold and ref nodes.
XDV vdet wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator arming
* The comparator may first decide on the falling CLKD edge after a high phase, never
* at WAKE itself, where the hold and replica nodes are still settling.
* armed = NOR(wakeb, armedb), armedb = NOR(CLKD, armed), evalb = NAND(armed, clkdb)
XA1P a1 wakeb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2P armed armedb a1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA1N armed wakeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA2N armed armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1P b1 CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2P armedb armed b1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1N armedb CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2N armedb armed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKP clkdb CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKN clkdb CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1P evalb armed VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2P evalb clkdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE1N evalb armed e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2N e1 clkdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Preamplifier ahead of the StrongARM, on while WAKE is high
* Without it the StrongARM alone had about 5 mV sigma of offset at slow, most of it from its
* minimum-size latch, against a trip margin of 7.5 mV. A PMOS pair (low input common mode)
* with resistor loads gives a gain near 2.9 at every corner, and isolates hold and ref from the kickback.
XPH vph wakeb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; header, about 20 mV drop at every corner
XPB pb pb vph VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; bias diode, about 14 uA at slow
XRB pb VSS VSS rppd w=0.5u l=45u b=0                                                         ; 24 kohm sets the bias current
XPT ptail pb vph VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; tail, mirrors the diode
XP1 ar hold ptail VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u       ; 8 um2 for 0.8 mV sigma a device
XP2 ah ref ptail VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRL1 ar VSS VSS rppd w=0.5u l=57u b=0                                                        ; 30 kohm: 0.2 V out at slow, 0.35 V at fast
XRL2 ah VSS VSS rppd w=0.5u l=57u b=0
* ah rises and ar falls when hold rises above ref.

* StrongARM, PMOS input for the low common mode, evaluates while evalb is low
* Input pair and latch larger than minimum: their offset (3.6 mV sigma at slow), divided by the
* preamplifier's gain, is about 1.2 mV.
XT1 tail evalb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1 x1 ah tail VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2 x2 ar tail VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM3 outn outp x1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 outp outn x2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 outn outp VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 outp outn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 x1 evalb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2 x2 evalb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 outn evalb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 outp evalb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch, NOR pair, held clear in sleep
* outp high means hold above ref, which sets TRIP; outn clears it.
XS1P s1 outn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2P s2 wakeb s1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3P q qb s2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1N q outn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N q wakeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3N q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ1P s4 outp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ2P qb q s4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ1N qb outp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2N qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output driver
XOBP tripb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOBN tripb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XODP TRIP tripb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XODN TRIP tripb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire load estimates
CWH hold VSS 2f
CWR ref VSS 2f
CWO outp VSS 1f
CWN outn VSS 1f
CWA ah VSS 1f
CWB ar VSS 1f
.ends lirano_det
