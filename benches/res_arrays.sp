* res_xhigh_po chains of the test list against the kit resistors they stand for

* Drive each chain's first end and its reference at 0.1 V, every other port
* at 0 V, through a 0 V source that reads its current.  At 0.1 V the model's
* voltage and substrate terms move a segment by under 1e-4.
vdrive drive 0 dc 0.1

* res_nulling: one segment of 2.79 um, for the OTA's xnull_p (l=2.79)
xres_nulling nulling_a 0 0 res_nulling
vres_nulling drive nulling_a 0
xnulling_kit nulling_kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.79
vnulling_kit drive nulling_kit 0

* res_vicm: ten segments of 22.6 um, for the OTA's xvicm_resistor (l=226)
xres_vicm vicm_a 0 res_vicm
vres_vicm drive vicm_a 0
xvicm_kit vicm_kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=226
vvicm_kit drive vicm_kit 0

* res_one_dummy: four segments of 5 um, against four kit resistors in series
xres_one_dummy one_dummy_a 0 0 res_one_dummy
vres_one_dummy drive one_dummy_a 0
xone_dummy_kit1 one_dummy_kit one_dummy_1 0 sky130_fd_pr__res_xhigh_po_0p35 l=5
xone_dummy_kit2 one_dummy_1 one_dummy_2 0 sky130_fd_pr__res_xhigh_po_0p35 l=5
xone_dummy_kit3 one_dummy_2 one_dummy_3 0 sky130_fd_pr__res_xhigh_po_0p35 l=5
xone_dummy_kit4 one_dummy_3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=5
vone_dummy_kit drive one_dummy_kit 0

.control
set numdgt = 9
op

* resistance of each chain, in kohm
let res_nulling_kohm = 0.1 / i(vres_nulling) / 1e3
let res_vicm_kohm = 0.1 / i(vres_vicm) / 1e3
let res_one_dummy_kohm = 0.1 / i(vres_one_dummy) / 1e3
print res_nulling_kohm res_vicm_kohm res_one_dummy_kohm

* each chain against its reference, in %
let res_nulling_err_pct = 100 * (i(vnulling_kit) / i(vres_nulling) - 1)
let res_vicm_err_pct = 100 * (i(vvicm_kit) / i(vres_vicm) - 1)
let res_one_dummy_err_pct = 100 * (i(vone_dummy_kit) / i(vres_one_dummy) - 1)
print res_nulling_err_pct res_vicm_err_pct res_one_dummy_err_pct
.endc
.end
