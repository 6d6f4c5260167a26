Core residue
* Four zero-input conversions, one a configuration, then each stage code from -3 to 3 in the four
* configurations at a residue of +/-0.49 V. The sign alternates from one conversion to the next, and
* the pattern flips from one code to the next, so every code and every configuration meets both ends of
* the output range, and most amplify phases start from the other end.
.param measured = 28
.func group(m) {floor((m - 4) / 4)}
.func odd(n) {n - 2 * floor(n / 2)}
.func sign(m) {(1 - 2 * odd(m)) * (1 - 2 * odd(group(m)))}
.func active(m) {(m >= 4) * (m < 32)}
.func dval(m) {active(m) * (group(m) - 3)}
.func vlevel(m) {active(m) * (0.5 * dval(m) + 0.49 * sign(m)) / 4}
.include residue_body.sp
.end
