* lirano: top level of the oscillator macro

.subckt lirano VDD VSS EN REFCLK B2 B1 B0 VTUNE VBIAS IBIAS OUTP OUTN READY
xseq VDD VSS EN REFCLK trip wake settle READY clkd lirano_seq
xcore VDD VSS tankp tankn tail VBIAS VTUNE B2 B1 B0 settle lirano_core
xind tankp tankn VDD lirano_ind
xtail VDD VSS IBIAS wake settle tail lirano_tail
xbufp VDD VSS tankp wake READY OUTP lirano_buf
xbufn VDD VSS tankn wake READY OUTN lirano_buf
xdet VDD VSS tankp tankn clkd wake trip lirano_det

* Wire load estimates
cwwake wake VSS 20f
cwsettle settle VSS 10f
cwready READY VSS 20f
cwclkd clkd VSS 10f
cwtrip trip VSS 10f
.ends lirano
