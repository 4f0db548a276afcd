* OTA open loop

* Hold the bias values of the sized description (designs/ota.json); a test
* keeps them equal.  cload is the load of one output in the integrating phase.
.param vcm=0.65 vicm=0.4 ibias=2.5e-07 cload=2.96e-12

* Supply and bias
vsup vdda 0 dc {vdd} ac 0
ibias vdda ibias dc {ibias}

* Differential and common-mode input
vid vd 0 dc 0 ac 1
vic vic 0 dc {vicm} ac 0
einp inp vic vd 0 0.5
einn inn vic vd 0 -0.5

xdut inp inn outp outn vcmfb ibias vdda 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* Hold the output common mode at vcm with an ideal loop of the block's
* sign: vcmfb rises with the output common mode, so a wrong-signed OTA latches.
bcm vcmfb 0 v = 0.5 + 100 * ((v(outp) + v(outn)) / 2 - {vcm})

.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
op

* Differential gain, UGF and phase margin
ac dec 40 0.1 100meg
let ad = v(outp) - v(outn)
let ad_db = db(ad)
let ad_deg = 180 / pi * cph(ad)
meas ac dc_gain_db find ad_db at=0.1
meas ac ugf when ad_db=0
meas ac phase_ugf find ad_deg when ad_db=0
meas ac ad_1k find ad_db at=1k
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Supply and common-mode gains to the differential output
alter @vid[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 100 10k
let as_db = db(v(outp) - v(outn) + 1e-30)
meas ac as_1k find as_db at=1k
alter @vsup[acmag] = 0
alter @vic[acmag] = 1
ac dec 10 100 10k
let ac_db = db(v(outp) - v(outn) + 1e-30)
meas ac ac_1k find ac_db at=1k
let psrr_1k_db = ac1.ad_1k - ac2.as_1k
let cmrr_1k_db = ac1.ad_1k - ac_1k
echo "psrr_1k_db = $&psrr_1k_db"
echo "cmrr_1k_db = $&cmrr_1k_db"

* Input-referred differential noise at 10 kHz
alter @vic[acmag] = 0
alter @vid[acmag] = 1
noise v(outp, outn) vid lin 2 10k 11k
setplot previous
let vn_10k_nv = inoise_spectrum[0] * 1e9

echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
