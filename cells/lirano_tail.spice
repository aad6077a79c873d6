* lirano_tail: cascoded 1:16 tail mirror with a switched low-pass at its gate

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

* Wake phases
* SETTLE splits into a boost phase and a bypass phase. The boost phase ends when SETTLE,
* delayed through RD and CD, crosses the inverter threshold (about 12 ns at tt, 16 ns at slow).
XRD SETTLE sd VSS rppd w=0.5u l=250u b=0        ; 130 kohm
XCD sd VSS cap_cmim w=8.2u l=8.2u                ; 0.1 pF
XILP lateb sd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XILN lateb sd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIMP late lateb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIMN late lateb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost = SETTLE and not late
XBS1 bs1 settleb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBS2 boost late bs1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBS3 boost settleb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBS4 boost late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBP boostb boost VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBN boostb boost VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDP boostd boostb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIDN boostd boostb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIEP boostdb boostd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIEN boostdb boostd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bypass = SETTLE and late
XBP1 bp1 settleb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 bypass lateb bp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP3 bypass settleb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP4 bypass lateb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPP bypassb bypass VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIPN bypassb bypass VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Boost: five times the reference current drives the mirror gate during the boost phase
* XHN copies the reference current twice, XHP and XHM multiply it by 2.5, and XHD, five
* times XMREF and cascoded like it, takes it at the same current density, so the gate
* stops near its settled level. The bypass phase then trims it to the reference.
* The source output is switched off just after the sink (boostdb after boostd), since
* the bypass phase takes back an overshoot faster than IBIAS alone can fill a dip.
XHN hn gm VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u       ; two copies, 200 uA
XHNC hc gc hn VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u             ; cascoded as XMREF is
XHNE hp boost hc VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XHP hp hp VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u          ; 0.5 um: settles in 2 ns and keeps the ratio within a few %
XHM gtail hp hsw VDD sg13_lv_pmos w=60u l=0.5u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u   ; 500 uA
XHOF hp boost VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; turns the source off within 100 ps
* The source's switch sits at the supply end. At the drain end it left the drain of XHM floating
* when the boost began, and the falling hp pulled it 0.4 V below ground (1.61 V across XHM at tt).
XHMS hsw boostdb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* Awake with the boost off, hsw is pulled to VSS. Left near VDD, XHMS and XHM leaked 10.7 nA into the
* mirror gate at fast, 85 C (18.5 mV across the filter, 1.88 mA in the tail instead of 1.6 mA). With hsw
* low, XHM's gate sits at least 0.9 V above both its ends. In sleep the pull-down is off: the mirror gate
* is clamped then anyway, and XHMS would draw its leakage from VDD through the pull-down.
XHK1 hsw boostdb hk VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHK2 hk WAKE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHDE gtail boostd hx VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     ; in the drain, where its drop costs no accuracy
XHDC hx gc hd VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u         ; five times XMRC
XHD hd gtail hs VSS sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u          ; five times XMREF
XHDS hs boostd VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u   ; wide, a few mV of degeneration

* Keepers
* A switch on the mirror gate left at zero gate bias leaks about 10 nA at fast, 85 C,
* which is 20 mV across the filter. Off, XHDE sees its far side pulled to VDD, so its gate is
* reverse biased, and XHDS cuts the path below it. On the source side XHK1 and XHK2 hold hsw at VSS.
XKX hx boostd VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Gate filter, bypassed in the bypass phase
* The corner sits near 16 kHz (2 Mohm, 5 pF), so the mirror's and the resistor's own noise are
* about 36 dB down at 1 MHz, where they would otherwise reach the tank through the pushing.
* The resistor is four pieces whose joints are held at the gate while SETTLE is high. Its own
* body capacitance, charged from the ends alone, takes about 100 ns at slow and pulls the
* gate for microseconds after READY.
XRF1 gm gf1 VSS rppd w=0.5u l=961.5u b=0         ; 500 kohm
XRF2 gf1 gf VSS rppd w=0.5u l=961.5u b=0
XRF3 gf gf3 VSS rppd w=0.5u l=961.5u b=0
XRF4 gf3 gtail VSS rppd w=0.5u l=961.5u b=0
XCF gtail VSS cap_cmim w=57.7u l=57.7u            ; 5 pF, since the resistor noise left at 1 MHz falls as 1/C^2
XBYN gm bypass gtail VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XBYP gm bypassb gtail VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XBDN gtail bypassb gtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u   ; half-size dummies take back the channel charge
XBDP gtail bypass gtail VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XT1N gtail SETTLE gf1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1P gtail settleb gf1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2N gtail SETTLE gf VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2P gtail settleb gf VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3N gtail SETTLE gf3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3P gtail settleb gf3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output, 16 times the reference (1.6 mA keeps the fast-corner drain within 1.6 V of bulk)
XMT z gtail VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
XMTC TAIL gc z VSS sg13_lv_nmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=355u pd=344u

* Sleep clamps
XCLC gc wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLM gm wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLT gtail wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* When EN falls, gm and gc falling pulled hc, between the off boost switch XHNE and
* its cascode, to -0.35 V, and cold it stayed there with XHN and XHNC off: 1.67 V
* across XHNE, whose drain XHOF holds at VDD (top bench at ss, 1.32 V, -40 C,
* crossings run on commit 8956199; 1.555 V with this clamp on commit a0793e7).
XCLH hc wakeb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire load estimates
CWG gtail VSS 5f
CWC gc VSS 5f
.ends lirano_tail
