* Three small subcircuits for the netlist reader tests
.SUBCKT lirano_core VDD VSS TANKP TANKN TAIL VBIAS VTUNE B2 B1 B0 SETTLE
XM1 TANKP gp TAIL VSS sg13_lv_nmos w=20u l=0.13u
+ ng=10 as=4p ad=4p ps=24u pd=24u   ; pair device
xm2 tankn gn tail vss sg13_lv_nmos w = 20u l=0.13u ng=10 as=4p ad=4p ps=24u pd=24u
xrgp vbias gp vss rppd w=0.5u l=20u
xrgn vbias gn vss rppd w=0.5u l=20u
xvar vgp vgn vtune vss varpair
.ENDS
.subckt varpair vgp vgn vtune vss
xvp vtune vgp vtune vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u
xvn vtune vgn vtune vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2p ad=2p ps=12u pd=12u
.ends
.subckt lirano_ind TANKP TANKN VDD
L1 TANKP a 1n
R1 a VDD 1.28
L2 TANKN b 1.0n
R2 b VDD 1.28
.ends
.subckt lirano_tail VDD VSS IBIAS WAKE SETTLE TAIL
xout x tg VSS VSS sg13_lv_nmos w=40u l=0.5u ng=20 as=8p ad=8p ps=44u pd=44u
xcas TAIL cg x VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=8p ad=8p ps=44u pd=44u
.ends
.subckt lirano_buf VDD VSS IN WAKE READY OUT
xload IN WAKE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.subckt lirano_det VDD VSS INP INN CLKD WAKE TRIP
xloadp INP WAKE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadn INN WAKE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
