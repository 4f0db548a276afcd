* Residual offset with the plates held still

* Hold the output common mode and the bias of the sized description
.param vcm=0.65 ibias=2.5e-07

* Clocks, reset and drive levels
.include benches/clocks.inc

* Count the drift over four periods after the first one that follows
* reset, then give half p one packet to show that the cell integrates
.param cycles=4 closing={(resets + 1 + cycles) * period}
.param stop={closing + period}
.csparam stop={stop}
.csparam cycles={cycles}
.csparam first={(resets + 1) * period - gap - 2 * skew - edge}
.csparam last={closing - gap - 2 * skew - edge}

* Refer the drift to a sense-capacitor imbalance at the 1.1 V drive, on the
* specified CFB
.csparam feedback={9.55p}
.csparam drive={high - low}
.csparam packet={(high - low) * 200f / 9.55p}

* Tolerances and largest time step, divided by halving; a test runs
* halving=2 and holds every figure to a tenth of its margin
.param halving=1
.csparam relative={1e-5 / halving} absolute={1e-15 / halving} voltage={1e-9 / halving}
.csparam largest={10n / halving}

* Supply, bias and output common mode
vsup vdda 0 dc {vdd}
ibias vdda ibias dc {ibias}
vcm vcm 0 dc {vcm}

* Hold every plate at the lower drive level; half p's phase-2 level rises
* in phase 1 of the closing period
vplates plates 0 dc {low}
vclosing closing_level 0 pwl(0 {low} {closing + period / 4} {low} {closing + period / 4 + edge} {high})

* Integrator, its beam capacitors and the next stage's sampling capacitors
xdut outp outn beam_p beam_n plates closing_level plates closing_level plates plates plates plates vcm ibias
+ rst rst_b ph1 ph1_b ph1e ph1e_b ph1l ph1l_b ph2 ph2_b ph2e ph2e_b ph2l ph2l_b vdda 0 cds_integrator
cbeam_p beam_p 0 1.5p
cbeam_n beam_n 0 1.5p
cload_p outp 0 1p
cload_n outn 0 1p

* The emulator's string middle nodes have no DC path; rshunt gives them one
* of 1e12 ohm, which costs under 0.01 % of gain.
.options rshunt=1e12 method=gear

* Start with the outputs at vcm
.include benches/start.inc

.control
option reltol=$&relative abstol=$&absolute vntol=$&voltage
tran $&largest $&stop

* Drift per cycle of the differential output, from two settled samples
let vd = v(outp) - v(outn)
meas tran s_first find vd at=$&first
meas tran s_last find vd at=$&last
let drift = (s_last - s_first) / cycles

* Find the closing packet, which moves vd down by about packet.  A cell
* that does not integrate never crosses the level, the measure fails, and
* offset_af, which uses it, voids the run instead of reading no drift.
let level = s_last - packet / 2
meas tran alive when vd=$&level fall=1 from=$&last

* An imbalance dC a half, opposite in the halves, moves vd by
* 2 drive dC / CFB a cycle
let offset_af = drift * feedback / (2 * drive) * 1e18 + 0 * alive
let drift_uv = drift * 1e6
echo "drift_uv = $&drift_uv"
echo "offset_af = $&offset_af"
.endc
.end
