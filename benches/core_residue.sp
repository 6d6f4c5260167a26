Core residue, drawn core alone
* The blocks around the core are this bench's fixture, on their schematics, so that only the
* core is simulated from its layout.
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/bootstrap_switch.spice

* Four zero-input conversions, one a configuration, then the codes -3, -1, +1 and +3, each in the four
* configurations at a residue of +/-0.49 V, as in the stage's residue bench with every other code. The
* sign alternates from one conversion to the next and the pattern flips from one code to the next, so
* the input steps by at most 0.25 V between conversions, as there. A full-scale step leaves more of
* itself on the output at the end of ph1 than the residue before does (design notes, Simulation time).
.param measured = 16
.func group(m) {floor((m - 4) / 4)}
.func odd(n) {n - 2 * floor(n / 2)}
.func sign(m) {(1 - 2 * odd(m)) * (1 - 2 * odd(group(m)))}
.func active(m) {(m >= 4) * (m < 20)}
.func dval(m) {active(m) * (2 * group(m) - 3)}
.func vlevel(m) {active(m) * (0.5 * dval(m) + 0.49 * sign(m)) / 4}
.include residue_body.sp
.end
