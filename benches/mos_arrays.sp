* MOS arrays of the test list: matching of members

* Feed the pfet arrays' rail from the corner's supply
vvdd vdda 0 {vdd}

* mos_pair_p: a and b of 8 fingers on a 20 uA tail, both gates at 0.5 V,
* both drains at 0.2 V through 0 V sources that read their currents.  The
* first copy takes the AC drive on inp, the second on inn, and 1 F holds each
* tail still at 1 kHz, so each member's current reads its own transconductance.
vpair_d pair_d 0 dc 0.2
vpair_on pair_on 0 dc 0.5 ac 1
vpair_off pair_off 0 dc 0.5 ac 0

* Drive inp
itail_p vdda pair_tail_p dc 20u
cpair_tail_p pair_tail_p 0 1
xmos_pair_p pair_outn pair_on pair_tail_p pair_outp pair_off vdda mos_pair_p
vpair_a pair_outn pair_d 0
vpair_b pair_outp pair_d 0

* Drive inn
itail_n vdda pair_tail_n dc 20u
cpair_tail_n pair_tail_n 0 1
xmos_pair_p_inn pair_n_outn pair_off pair_tail_n pair_n_outp pair_on vdda mos_pair_p
vpair_n_a pair_n_outn pair_d 0
vpair_n_b pair_n_outp pair_d 0

* mos_load_n: a and b of 4 fingers on the gate of a kit diode of one
* member's size fed with 10 uA.  Each drain follows the diode's voltage, so
* both members and the diode share one bias.
iload_ref 0 load_g dc 10u
xload_kit load_g load_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4
eload_d load_d 0 load_g 0 1
xmos_load_n load_outn load_g 0 load_outp mos_load_n
vload_a load_outn load_d 0
vload_b load_outp load_d 0

* mos_mirror_p: 2.5 uA a finger out of the diode ref, each output's drain at
* the diode's voltage
imirror_ref mirror_ref 0 dc 5u
vmirror_ref mirror_g mirror_ref 0
emirror_d mirror_d 0 mirror_g 0 1
xmos_mirror_p mirror_g vdda mirror_out1 mirror_out2 mos_mirror_p
vmirror_out1 mirror_out1 mirror_d 0
vmirror_out2 mirror_out2 mirror_d 0

* mos_mirror_p2: the same with its ref of 4 fingers
imirror2_ref mirror2_ref 0 dc 10u
vmirror2_ref mirror2_g mirror2_ref 0
emirror2_d mirror2_d 0 mirror2_g 0 1
xmos_mirror_p2 mirror2_g vdda mirror2_out1 mirror2_out2 mos_mirror_p2
vmirror2_out1 mirror2_out1 mirror2_d 0
vmirror2_out2 mirror2_out2 mirror2_d 0

* mos_switch_n: one switch on in each copy, its a at 10 mV, every other
* terminal at 0 V.  A finger on another switch's clock is then off, and the
* off dummies between switches see no voltage.
vswitch_on switch_on 0 {vdd}
vswitch_a switch_a 0 dc 10m
xmos_switch_n_s1 switch_s1 switch_on 0 0 0 0 0 0 0 0 mos_switch_n
vswitch_s1 switch_a switch_s1 0
xmos_switch_n_s2 0 0 0 switch_s2 switch_on 0 0 0 0 0 mos_switch_n
vswitch_s2 switch_a switch_s2 0
xmos_switch_n_s3 0 0 0 0 0 0 switch_s3 switch_on 0 0 mos_switch_n
vswitch_s3 switch_a switch_s3 0

* Compare one kit finger of the switch
xswitch_kit switch_kit switch_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
vswitch_kit switch_a switch_kit 0

.control
set numdgt = 9
op

* member currents, in uA
let pair_a_ua = i(vpair_a) * 1e6
let pair_b_ua = i(vpair_b) * 1e6
let load_a_ua = -i(vload_a) * 1e6
let load_b_ua = -i(vload_b) * 1e6
let mirror_ref_ua = i(vmirror_ref) * 1e6
let mirror_out1_ua = i(vmirror_out1) * 1e6
let mirror_out2_ua = i(vmirror_out2) * 1e6
let mirror2_ref_ua = i(vmirror2_ref) * 1e6
let mirror2_out1_ua = i(vmirror2_out1) * 1e6
let mirror2_out2_ua = i(vmirror2_out2) * 1e6
print pair_a_ua pair_b_ua load_a_ua load_b_ua
print mirror_ref_ua mirror_out1_ua mirror_out2_ua
print mirror2_ref_ua mirror2_out1_ua mirror2_out2_ua

* b against a of each cross-quad, in %
let pair_p_err_pct = 100 * (pair_b_ua / pair_a_ua - 1)
let load_n_err_pct = 100 * (load_b_ua / load_a_ua - 1)
print pair_p_err_pct load_n_err_pct

* Divide by the test list's finger ratios, written here and not read from
* the descriptions, so that a dropped or added finger shows as an error.
let mirror_p_out1_err_pct = 100 * (mirror_out1_ua / mirror_ref_ua / 2 - 1)
let mirror_p_out2_err_pct = 100 * (mirror_out2_ua / mirror_ref_ua / 4 - 1)
let mirror_p2_out1_err_pct = 100 * (mirror2_out1_ua / mirror2_ref_ua / 1 - 1)
let mirror_p2_out2_err_pct = 100 * (mirror2_out2_ua / mirror2_ref_ua / 2 - 1)
print mirror_p_out1_err_pct mirror_p_out2_err_pct
print mirror_p2_out1_err_pct mirror_p2_out2_err_pct

* on-conductance a finger, in uS
let switch_s1_us = i(vswitch_s1) / 10m / 4 * 1e6
let switch_s2_us = i(vswitch_s2) / 10m / 2 * 1e6
let switch_s3_us = i(vswitch_s3) / 10m / 4 * 1e6
let switch_kit_us = i(vswitch_kit) / 10m * 1e6
print switch_s1_us switch_s2_us switch_s3_us switch_kit_us

* each switch against the mean of the other two, in %
let switch_s1_err_pct = 100 * (2 * switch_s1_us / (switch_s2_us + switch_s3_us) - 1)
let switch_s2_err_pct = 100 * (2 * switch_s2_us / (switch_s1_us + switch_s3_us) - 1)
let switch_s3_err_pct = 100 * (2 * switch_s3_us / (switch_s1_us + switch_s2_us) - 1)
print switch_s1_err_pct switch_s2_err_pct switch_s3_err_pct

* transconductance of each pair member from its own gate, in uS
ac lin 1 1k 1k
let pair_a_gm_us = -real(i(vpair_a)) * 1e6
let pair_b_gm_us = -real(i(vpair_n_b)) * 1e6
print pair_a_gm_us pair_b_gm_us

* b against a, in %
let pair_p_gm_err_pct = 100 * (pair_b_gm_us / pair_a_gm_us - 1)
print pair_p_gm_err_pct
.endc
.end
