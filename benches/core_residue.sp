Core residue, drawn core alone
* The blocks around the core are this bench's fixture, on their schematics, so that only the
* core is simulated from its layout.
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/bootstrap_switch.spice
.include residue_body.sp
.end
