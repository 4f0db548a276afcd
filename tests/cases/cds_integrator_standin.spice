* cds_integrator stand-in of ideal elements

.subckt cds_integrator outp outn beam_p beam_n drv1_p_ph1 drv1_p_ph2 drv2_p_ph1 drv2_p_ph2
+ drv1_n_ph1 drv1_n_ph2 drv2_n_ph1 drv2_n_ph2 vcm ibias rst rst_b
+ ph1 ph1_b ph1e ph1e_b ph1l ph1l_b ph2 ph2_b ph2e ph2e_b ph2l ph2l_b vdda vssa
+ sense_p=200f sense_n=200f feedback_p=9.55p feedback_n=9.55p inject_p=0 inject_n=0 gain=1e5

* Switches close above half the clock's high level
.model switch sw vt={vdd / 2} vh=0 ron=100 roff=1e12

* OTA: output common mode exactly vcm
eoutp outp vcm ota_inp ota_inn {gain / 2}
eoutn outn vcm ota_inn ota_inp {gain / 2}

* Input common mode, CMFB reference and bias, near the sized OTA's at tt
vvicm vicm vssa dc 0.44
vvcmfb_ref vcmfb_ref vssa dc 0.42
rvcmfb vcmfb vcmfb_ref 1meg
rbias ibias vssa 1meg

* Sense pairs, each capacitor half its half's sum
cs1_p drv1_p beam_p {sense_p / 2}
cs2_p drv2_p beam_p {sense_p / 2}
cs1_n drv1_n beam_n {sense_n / 2}
cs2_n drv2_n beam_n {sense_n / 2}

* Hold and feedback capacitors
chold_p beam_p ota_inn 2p
chold_n beam_n ota_inp 2p
cfb_p outp cfb_p_top {feedback_p}
cfb_n outn cfb_n_top {feedback_n}

* Put a test's charge on the beam nodes.  ph1l_b rises while the beam
* nodes float between sample and integrate, so the charge integrates, and
* falls after the seal, when sample takes it away.
cinject_p ph1l_b beam_p {inject_p}
cinject_n ph1l_b beam_n {inject_n}

* Sample, hold and integrate
ssample_p beam_p vicm ph1e vssa switch
ssample_n beam_n vicm ph1e vssa switch
shold_p cfb_p_top ota_inn ph1 vssa switch
shold_n cfb_n_top ota_inp ph1 vssa switch
sintegrate_p cfb_p_top beam_p ph2e vssa switch
sintegrate_n cfb_n_top beam_n ph2e vssa switch

* Drive
sdrv1_p_ph1 drv1_p drv1_p_ph1 ph1l vssa switch
sdrv1_p_ph2 drv1_p drv1_p_ph2 ph2l vssa switch
sdrv2_p_ph1 drv2_p drv2_p_ph1 ph1l vssa switch
sdrv2_p_ph2 drv2_p drv2_p_ph2 ph2l vssa switch
sdrv1_n_ph1 drv1_n drv1_n_ph1 ph1l vssa switch
sdrv1_n_ph2 drv1_n drv1_n_ph2 ph2l vssa switch
sdrv2_n_ph1 drv2_n drv2_n_ph1 ph1l vssa switch
sdrv2_n_ph2 drv2_n drv2_n_ph2 ph2l vssa switch

* Reset, each path in series with phase 1
sreset_outp outp reset_outp rst vssa switch
sreset_out_ph1 reset_outp reset_outn ph1 vssa switch
sreset_outn outn reset_outn rst vssa switch
sreset_p cfb_p_top reset_p rst vssa switch
sreset_p_ph1 reset_p vicm ph1 vssa switch
sreset_n cfb_n_top reset_n rst vssa switch
sreset_n_ph1 reset_n vicm ph1 vssa switch
.ends cds_integrator
