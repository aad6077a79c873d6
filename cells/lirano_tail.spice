* lirano_tail: cascoded 1:20 tail mirror with a switched low-pass at its gate

.subckt lirano_tail VDD VSS IBIAS WAKE SETTLE TAIL

* Control inverses
XIWP wakeb WAKE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIWN wakeb WAKE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XISP settleb SETTLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XISN settleb SETTLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reference input, blocked in sleep
XSIN IBIAS wakeb gc VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 0.75 V pass, well on

* Reference branch, cascode gate set by IBIAS across RC
XRC gc gm VSS rppd w=1u l=11.4u b=0               ; 3 kohm, 0.3 V above the mirror gate
XMRC gm gc y VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u      ; low density, VGS near threshold
XMREF y gm VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u          ; 100 uA at about 0.18 V overdrive

* Gate filter, bypassed while SETTLE is high
* The corner sits near 16 kHz (2 Mohm, 5 pF), so the mirror's and the resistor's own noise are
* about 36 dB down at 1 MHz, where they would otherwise reach the tank through the pushing.
XRF1 gm gf VSS rppd w=0.5u l=1923u b=0           ; 1 Mohm
XRF2 gf gtail VSS rppd w=0.5u l=1923u b=0        ; 1 Mohm
XCF gtail VSS cap_cmim w=57.7u l=57.7u            ; 5 pF, since the resistor noise left at 1 MHz falls as 1/C^2
XBYN gm SETTLE gtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u   ; a few kohm at slow, cold
XBYP gm settleb gtail VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* Output, 16 times the reference (1.6 mA keeps the fast-corner drain within 1.6 V of bulk)
XMT z gtail VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
XMTC TAIL gc z VSS sg13_lv_nmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=355u pd=344u

* Sleep clamps
XCLC gc wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLM gm wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLT gtail wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire load estimates
CWG gtail VSS 5f
CWC gc VSS 5f
.ends lirano_tail
