# Varactor at 60% of its width, centring cap raised to keep the band centred
s/^\(XV[PN] VTUNE vg[pn] VTUNE VSS sg13_lv_nmos\) w=84u l=1u ng=42 as=16.6p ad=16p ps=105u pd=100u/\1 w=50u l=1u ng=25 as=9.88p ad=9.52p ps=62.5u pd=59.5u/
s/^\(XCF[PN] TANK[PN] VSS cap_cmim\) w=37.4u l=37.4u/\1 w=39.2u l=39.2u/
