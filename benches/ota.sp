* OTA open loop and its common-mode loop

* Hold the bias values of the sized description (designs/ota.json); a test
* keeps them equal.  cload is the load of one output in the integrating phase.
.param vcm=0.65 ibias=2.5e-07 cload=3.01e-12

* Clock of the common-mode loop, 100 kHz, phase 1 first
.param period=10u gap=20n edge=2n
.param high1={period / 2 - gap - edge} low1={period / 2 + gap - edge}
.param high2={period / 2 - gap - 2 * edge}

* Start the recovery 0.3 V off vcm
.param vstart={vcm + 0.3}

* Hold vcmfb's DC through rhold only while the loop is measured in .ac
.param cmgain=1 cmtrack=1 rhold=1e9

* Supply, bias and output common mode
vsup vdda 0 dc {vdd} ac 0
ibias vdda ibias dc {ibias}
ibias_cm vdda cmibias dc {ibias}
vcm vcm 0 dc {vcm}

* Differential and common-mode input, about the OTA's own vicm
vid vd 0 dc 0 ac 1
vic vic vicm dc 0 ac 0
einp inp vic vin 0 0.5
einn inn vic vin 0 -0.5

* Null the differential offset of a mismatch sample with a servo that acts
* at DC only: its loop crosses over far under a millihertz.
bservo servo_in 0 v = v(outp) - v(outn)
rservo servo_in servo 1e12
cservo servo 0 1
bin vin 0 v = v(vd) - v(servo)

* OTA for the open-loop figures
xdut inp inn outp outn vcmfb vcmfb_ref vicm ibias vdda 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* Hold its output common mode with an ideal loop of the block's sign: vcmfb
* rises with the output common mode, so a wrong-signed OTA latches.
bcm vcmfb 0 v = v(vcmfb_ref) + {cmgain} * ((v(outp) + v(outn)) / 2 - {vcm})

* OTA with its cmfb, the loop broken at vcmfb by vbreak, its offset nulled
* by a servo of its own
xcm cminp cminn cmoutp cmoutn cmgate cmref cmvicm cmibias vdda 0 ota
ecminp cminp cmvicm cmservo 0 -0.5
ecminn cminn cmvicm cmservo 0 0.5
bcmservo cmservo_in 0 v = v(cmoutp) - v(cmoutn)
rcmservo cmservo_in cmservo 1e12
ccmservo cmservo 0 1
ccmloadp cmoutp 0 {cload}
ccmloadn cmoutn 0 {cload}
xcmfb cmoutp cmoutn cmsense vcm cmref ph1 ph1_b ph2 ph2_b vdda 0 cmfb
vbreak cmgate cmsense dc 0 ac 0

* Give the sense node the switched capacitors' DC relation, vcmfb_ref plus
* the output common mode less vcm; the capacitors alone leave it floating.
bhold cmhold 0 v = v(cmref) + {cmtrack} * ((v(cmoutp) + v(cmoutn)) / 2 - {vcm})
rhold cmsense cmhold {rhold}

* Clocks, phase 1 high at the start and in the .op
vph1 ph1 0 pulse({vdd} 0 {high1} {edge} {edge} {low1} {period})
vph1_b ph1_b 0 pulse(0 {vdd} {high1} {edge} {edge} {low1} {period})
vph2 ph2 0 pulse(0 {vdd} {period / 2} {edge} {edge} {high2} {period})
vph2_b ph2_b 0 pulse({vdd} 0 {period / 2} {edge} {edge} {high2} {period})

.ic v(cmoutp)={vstart} v(cmoutn)={vstart}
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

* Common-mode loop gain, sign and phase margin
alter @vic[acmag] = 0
alter @vbreak[acmag] = 1
ac dec 40 1 100meg
let cmloop = -v(cmsense) / v(cmgate)
let cm_db = db(cmloop)
let cm_deg = 180 / pi * cph(cmloop)
meas ac cm_gain_db find cm_db at=1
meas ac cm_low_deg find cm_deg at=1

* A loop under 0 dB at 1 Hz holds nothing: give it a failing margin
if cm_gain_db > 0
  meas ac cm_ugf when cm_db=0 fall=1
  meas ac cm_ugf_deg find cm_deg when cm_db=0 fall=1
else
  let cm_ugf = 0
  let cm_ugf_deg = -360
end

* Count the margin from the phase of negative feedback: a loop that starts
* near 180 degrees feeds back positively, and its margin comes out negative.
* The sign is 0 for a loop without gain.
let cm_sign = (1 - 2 * (abs(cm_low_deg) gt 90)) * (cm_gain_db gt 0)
let cm_turn = 360 * (cm_low_deg gt 90)
let cm_pm_deg = 180 + cm_ugf_deg - cm_turn
let cm_ugf_khz = cm_ugf / 1e3
echo "cm_gain_db = $&cm_gain_db"
echo "cm_sign = $&cm_sign"
echo "cm_ugf_khz = $&cm_ugf_khz"
echo "cm_pm_deg = $&cm_pm_deg"

* Input-referred differential noise at 10 kHz
alter @vbreak[acmag] = 0
alter @vid[acmag] = 1
noise v(outp, outn) vid lin 2 10k 11k
setplot previous
let vn_10k_nv = inoise_spectrum[0] * 1e9
echo "vn_10k_nv = $&vn_10k_nv"

* Common-mode recovery with the cmfb clocked and rhold out of the way,
* judged at the end of phase 2 of the tenth period
alterparam cmtrack = 0
alterparam rhold = 1e15
reset
tran 20n 100u
let vocm = (v(cmoutp) + v(cmoutn)) / 2
meas tran vocm_judged find vocm at=99.98u
meas tran vcm_judged find v(vcm) at=99.98u
let cm_recover_mv = abs(vocm_judged - vcm_judged) * 1e3
echo "cm_recover_mv = $&cm_recover_mv"
.endc
.end
