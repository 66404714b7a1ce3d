* Zebline ramp generator

.include zebline_core.spice
.include zebline_drive.spice
.include zebline_integrator.spice
.include zebline_buffer.spice
.include zebline_trim.spice
.include zebline_calcomp.spice

.subckt zebline vdd vss iref rst b0 b1 b2 b3 rng out vint vcal_hi vcal_lo t0 t1 t2 t3 t4 t5 t6 t7
+ cal_en cal_az cal_sel0 cal_sel1 cal_trip

* blocks
* The buffer takes its bias from the trim before the trim scales it, so the core's own bias leg is
* free and biases the calibration comparator, which cuts it off while cal_en is low.
Xtrim vdd vss iref iref_t ibias t0 t1 t2 t3 t4 t5 t6 t7 zebline_trim
Xcore vdd vss iref_t vint ibias_cal ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3
+ dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn zebline_core
Xdrive vdd vss rst b0 b1 b2 b3 rng ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3
+ dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rst_n rng_q rng_qn zebline_drive
Xint vdd vss vint rst_n zebline_integrator
Xbuf vdd vss vint ibias out zebline_buffer
Xcal vdd vss out vcal_hi vcal_lo cal_en cal_az cal_sel0 cal_sel1 cal_trip ibias_cal zebline_calcomp

* routes of zebline_core nets between blocks
* The wires inside the drawn core come from its extraction, so these cover only the routes
* outside it, which no layout draws yet.
Cw_vint vint vss 110f $ 300 um of met3 from the core's edge across the capacitor to the follower gate
Cw_ibias ibias vss 25f $ 120 um from the trim to the buffer's diode
Cw_iref iref vss 20f $ 100 um from the pin to the trim
Cw_iref_t iref_t vss 20f $ 100 um from the trim to the core's edge
Cw_ibias_cal ibias_cal vss 30f $ 150 um from the core's edge to the comparator

* wire loads of zebline_trim nets
Cw_t0 t0 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t1 t1 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t2 t2 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t3 t3 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t4 t4 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t5 t5 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t6 t6 vss 10f $ 50 um from the pin to the trim's buffers
Cw_t7 t7 vss 10f $ 50 um from the pin to the trim's buffers

* wire loads of zebline_calcomp nets
Cw_vcal_hi vcal_hi vss 20f $ 100 um from the pin to the quarter switches
Cw_vcal_lo vcal_lo vss 20f $ 100 um from the pin to the quarter switches
Cw_cal_en cal_en vss 10f $ 50 um from the pin
Cw_cal_az cal_az vss 10f $ 50 um from the pin
Cw_cal_sel0 cal_sel0 vss 10f $ 50 um from the pin
Cw_cal_sel1 cal_sel1 vss 10f $ 50 um from the pin
Cw_cal_trip cal_trip vss 10f $ 50 um to the pin

* wire loads of zebline_drive nets
Cw_ion_u ion_n_u vss 15f $ 80 um gate line to the steering row
Cw_ion_0 ion_n_0 vss 15f $ 80 um gate line to the steering row
Cw_ion_1 ion_n_1 vss 15f $ 80 um gate line to the steering row
Cw_ion_2 ion_n_2 vss 15f $ 80 um gate line to the steering row
Cw_ion_3 ion_n_3 vss 15f $ 80 um gate line to the steering row
Cw_dmp_u dmp_n_u vss 15f $ 80 um gate line to the steering row
Cw_dmp_0 dmp_n_0 vss 15f $ 80 um gate line to the steering row
Cw_dmp_1 dmp_n_1 vss 15f $ 80 um gate line to the steering row
Cw_dmp_2 dmp_n_2 vss 15f $ 80 um gate line to the steering row
Cw_dmp_3 dmp_n_3 vss 15f $ 80 um gate line to the steering row
Cw_rng_q rng_q vss 25f $ 120 um along the reference stack
Cw_rng_qn rng_qn vss 25f $ 120 um along the reference stack
Cw_rst_n rst_n vss 30f $ 150 um to the reset switch beside the capacitor

* wire loads of zebline_buffer nets
Cw_out out vss 50f $ 250 um to the macro edge

* well junctions of the follower
* The kit's pw2dn and ps2dn diodes lose current in ngspice, so their zero-bias capacitance stands in.
Cj_pwell out vdd 0.57p $ p-well to deep n-well, about 1800 um2 and 200 um of edge under the W = 800 um follower
Cj_dnw vdd vss 0.4p $ deep n-well to substrate, about 2500 um2 and 200 um of edge

.ends zebline
