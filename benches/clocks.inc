* Clocks and reset of the integrator benches

* Clock of 100 kHz.  Each phase's early, main and late copies fall skew
* apart, and the late copy falls gap before the other phase rises.
.param period=10u gap=20n skew=10n edge=2n
.param fall1={period / 2 - gap} fall2={period - gap}

* Phase 1, high from the start of each period
vph1e ph1e 0 pulse({vdd} 0 {fall1 - 2 * skew} {edge} {edge} {period - fall1 + 2 * skew - edge} {period})
vph1e_b ph1e_b 0 pulse(0 {vdd} {fall1 - 2 * skew} {edge} {edge} {period - fall1 + 2 * skew - edge} {period})
vph1 ph1 0 pulse({vdd} 0 {fall1 - skew} {edge} {edge} {period - fall1 + skew - edge} {period})
vph1_b ph1_b 0 pulse(0 {vdd} {fall1 - skew} {edge} {edge} {period - fall1 + skew - edge} {period})
vph1l ph1l 0 pulse({vdd} 0 {fall1} {edge} {edge} {period - fall1 - edge} {period})
vph1l_b ph1l_b 0 pulse(0 {vdd} {fall1} {edge} {edge} {period - fall1 - edge} {period})

* Phase 2, high from the middle of each period
vph2e ph2e 0 pulse(0 {vdd} {period / 2} {edge} {edge} {fall2 - 2 * skew - period / 2 - edge} {period})
vph2e_b ph2e_b 0 pulse({vdd} 0 {period / 2} {edge} {edge} {fall2 - 2 * skew - period / 2 - edge} {period})
vph2 ph2 0 pulse(0 {vdd} {period / 2} {edge} {edge} {fall2 - skew - period / 2 - edge} {period})
vph2_b ph2_b 0 pulse({vdd} 0 {period / 2} {edge} {edge} {fall2 - skew - period / 2 - edge} {period})
vph2l ph2l 0 pulse(0 {vdd} {period / 2} {edge} {edge} {fall2 - period / 2 - edge} {period})
vph2l_b ph2l_b 0 pulse({vdd} 0 {period / 2} {edge} {edge} {fall2 - period / 2 - edge} {period})

* Reset for two periods, released in phase 2, where the cell's phase-1
* gates already hold it off
.param resets=2 release={resets * period - period / 4}
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
vrst_b rst_b 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* Step each plate 1.1 V between references centred in the supply
.param low={(vdd - 1.1) / 2} high={low + 1.1}
