** a MOS device without its length
.subckt area_garbled a vss
XM1 a a vss vss sg13_lv_nmos w=2u ng=1 m=1
.ends
