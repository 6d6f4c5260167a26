* Next-stage input

* Bottom-plate sampling, as the next stage samples the residue. The top plates open on the clock edge
* that ends ph2, a few gate delays before ph2 falls, and set the sampling instant. The bottom plates open
* at ph2 falling. The next stage's input common mode (cm) is 0.35 V, so the top plates need only small
* NMOS switches, and their junctions take little of the charge that the bottom switches kick onto the
* floating plates. held_p and held_n probe the voltage across each capacitor and load nothing.
.subckt next_stage vdd vss clk ph2 outp outn cm held_p held_n

* early phase from the clock, late phase from ph2
xearly ph2e clk vdd vss sg13g2_inv_2
xlate ph2b ph2 vdd vss sg13g2_inv_2

* Bottom plates on the residue, about 2.4 kohm at mid-rail at ss_cold, 0.5 ns with 0.2 pF. The lv
* devices conduct best at mid-rail at L = 0.3 um (NMOS) and 0.2 um (PMOS), where 0.13 um leaves the
* NMOS below threshold at -40 C. Equal widths cancel most of the gate feedthrough onto the floating
* plates.
xbpn bot_p ph2 outp vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1
xbpp bot_p ph2b outp vdd sg13_lv_pmos w=8u l=0.2u ng=2 m=1
xbnn bot_n ph2 outn vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1
xbnp bot_n ph2b outn vdd sg13_lv_pmos w=8u l=0.2u ng=2 m=1

* 0.2 pF a side
xcp bot_p top_p cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcn bot_n top_n cap_cmim w=11.5e-6 l=11.5e-6 m=1

* top plates shorted and tied to cm until the sampling instant, 4 kohm across at ss_cold
xts top_p ph2e top_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtp top_p ph2e cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtn top_n ph2e cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* held value across each capacitor
bheld_p held_p 0 v = v(bot_p) - v(top_p)
bheld_n held_n 0 v = v(bot_n) - v(top_n)
.ends next_stage
