* Ingaro stage

.include subadc.spice

.subckt ingaro_stage vdd vss clk idle inp inn vrefp vrefn lrefp lrefn vcm cfg0 cfg1 cfg2 cfg3
+ t0 t1 t2 t3 t4 t5 outp outn ph1 ph2

* phases and bias
Xphases vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen
Xbias vdd vss idle ib_ota ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 bias_gen

* sampling switches, one device a unit
Xboot_p vdd vss ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vdd vss ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch

* residue amplifier
Xcore vdd vss bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ib_ota ph1 ph1b ph1e ph1eb ph2 ph2b
+ fb0 fb1 fb2 fb3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 mz0 mz1 mz2 mz3 mdac_core

* six comparators on the same input
Xsubadc vdd vss inp inn lrefp lrefn ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 idle
+ ph1 ph1b ph2 ph2b strobe t0 t1 t2 t3 t4 t5 subadc

* control words from the decisions and the configuration
Xdecoder vdd vss t0 t1 t2 t3 t4 t5 cfg0 cfg1 cfg2 cfg3 ph2
+ fb0 fb1 fb2 fb3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 mz0 mz1 mz2 mz3 switch_decoder

.ends
