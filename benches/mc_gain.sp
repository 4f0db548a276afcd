* Charge gain of each half against the specified ratio

* Hold the output common mode and the bias of the sized description
.param vcm=0.65 ibias=2.5e-07

* Clocks, reset and drive levels
.include benches/clocks.inc

* Reference gain: the specification's (Cs1 + Cs2) / CFB, never the drawn one
.param ratio={200f / 9.55p}
.csparam ratio={ratio}
.csparam step={high - low}

* Half p takes a packet up in period 3 and down in period 4, half n in
* periods 5 and 6; each settled sample ends a phase 2.  Period 2 runs still
* because the first cycle after reset shifts the output by a part of the
* OTA's offset, which CH has not stored yet.
.param stop={7 * period}
.csparam stop={stop}
.csparam sample={2 * period + fall2 - 2 * skew - edge}
.csparam period={period}

* Tolerances and largest time step, divided by halving; a test runs
* halving=2 and holds every figure to a tenth of its margin
.param halving=1
.csparam relative={1e-5 / halving} absolute={1e-15 / halving} voltage={1e-9 / halving}
.csparam largest={10n / halving}

* Supply, bias and output common mode
vsup vdda 0 dc {vdd}
ibias vdda ibias dc {ibias}
vcm vcm 0 dc {vcm}

* Drive references, each half's plates still outside its two periods.  A
* phase-1 reference moves just before a period starts, after the early copy
* of phase 2 has sealed the packet, and a phase-2 reference a quarter period
* in, in phase 1; either would otherwise couple through its open switch
* into a packet.
.param before={gap / 2} after={period / 4}
vp1 p1 0 pwl(0 {low} {4 * period - before} {low} {4 * period - before + edge} {high} {5 * period - before} {high} {5 * period - before + edge} {low})
vp2 p2 0 pwl(0 {low} {3 * period + after} {low} {3 * period + after + edge} {high} {4 * period + after} {high} {4 * period + after + edge} {low})
vn1 n1 0 pwl(0 {low} {6 * period - before} {low} {6 * period - before + edge} {high})
vn2 n2 0 pwl(0 {low} {5 * period + after} {low} {5 * period + after + edge} {high} {6 * period + after} {high} {6 * period + after + edge} {low})

* Integrator, its beam capacitors and the next stage's sampling capacitors
xdut outp outn beam_p beam_n p1 p2 p1 p2 n1 n2 n1 n2 vcm ibias rst rst_b
+ ph1 ph1_b ph1e ph1e_b ph1l ph1l_b ph2 ph2_b ph2e ph2e_b ph2l ph2l_b vdda 0 cds_integrator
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

* Sample the differential output at the end of periods 2 to 6
let vd = v(outp) - v(outn)
meas tran s1 find vd at=$&sample
let t2 = sample + period
let t3 = sample + 2 * period
let t4 = sample + 3 * period
let t5 = sample + 4 * period
meas tran s2 find vd at=$&t2
meas tran s3 find vd at=$&t3
meas tran s4 find vd at=$&t4
meas tran s5 find vd at=$&t5

* Take each half's gain from its packets up and down, which cancels the
* offset that both carry.  Packets up on half p pull vd down.
let ideal = 2 * step * ratio
let gain_p = ((s3 - s2) - (s2 - s1)) / ideal
let gain_n = ((s4 - s3) - (s5 - s4)) / ideal
let error_p = 100 * (gain_p - 1)
let error_n = 100 * (gain_n - 1)
echo "gain_p_err_pct = $&error_p"
echo "gain_n_err_pct = $&error_n"

* Keep the worse half, with its sign
let worse = error_p
if abs(error_n) > abs(error_p)
  let worse = error_n
end
echo "gain_err_pct = $&worse"
.endc
.end
