* Integrator staircase of largest packets

* Hold the output common mode and the bias of the sized description
.param vcm=0.65 ibias=2.5e-07

* Clocks, reset and drive levels
.include benches/clocks.inc

* One run of packets from reset toward one edge of full scale, then the
* run back past the other edge
.param first=20 second=42
.param begin={resets * period} turn={(resets + first) * period}
.param stop={(resets + first + second) * period}
.csparam stop={stop}


* Tolerances and largest time step, divided by halving; a test runs
* halving=2 and holds every figure to a tenth of its margin
.param halving=1
.csparam relative={1e-5 / halving} absolute={1e-15 / halving} voltage={1e-9 / halving}
.csparam largest={10n / halving}

* Supply, bias and output common mode
vsup vdda 0 dc {vdd}
ibias vdda ibias dc {ibias}
vcm vcm 0 dc {vcm}

* Drive references, the plates still until the first run.  A phase-1
* reference moves just before a period starts, after the early copy of
* phase 2 has sealed the packet, and a phase-2 reference a quarter period
* in, in phase 1; either would otherwise couple through its open switch
* into a packet.  Both plates of a half step the same way and the halves
* opposite.
.param after={period / 4}
vp1 p1 0 pwl(0 {low} {begin - gap / 2} {low} {begin - gap / 2 + edge} {high} {turn - gap / 2} {high} {turn - gap / 2 + edge} {low})
vp2 p2 0 pwl(0 {low} {turn + after} {low} {turn + after + edge} {high})
vn1 n1 0 pwl(0 {low} {turn - gap / 2} {low} {turn - gap / 2 + edge} {high})
vn2 n2 0 pwl(0 {low} {begin + after} {low} {begin + after + edge} {high} {turn + after} {high} {turn + after + edge} {low})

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

* Write the waveforms that fumarole.measure reads, with digits enough
* that no two times print alike
set numdgt=12
let vd = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vicm_in = (v(xdut.ota_inp) + v(xdut.ota_inn)) / 2
wrdata integ.txt vd vocm v(vcm) vicm_in i(vsup) v(ph2e) v(rst)
.endc
.end
