* Bench bias: IBIAS from a kit PMOS mirror, VBIAS through 10 kohm

vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
iref ibref 0 100u
xbref ibref ibref vddb vddb sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xbout ibiassrc ibref vddb vddb sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
vibias ibiassrc ibias 0
vbiassrc vbsrc 0 1.0
rbiassrc vbsrc vbias 10k
