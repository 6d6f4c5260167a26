* core as netlisted from its schematic, one level down
.subckt mdac_core vdd vss outp outn vrefp vrefn vcm
Xota vdd vss top_p top_n outp outn vcm ota
.ends
.subckt ota vdd vss inp inn outp outn vcm
XM1 dp inp tail vss sg13_lv_nmos w=12.0u l=0.5u ng=3 m=1
XM15 vpl ctl vss vss sg13_lv_nmos w=12.0u l=2u ng=3 m=1
.ends
