Zebline drive block testbench

.include ../../cells/zebline_drive.spice
.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rsts 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Rrst rsts rst 1k
Vb0 b0s 0 PWL(0 0 0.5u 0 0.501u {vdd})
Rb0 b0s b0 1k
Vb3 b3s 0 0
Rb3 b3s b3 1k
Vb1 b1 0 {vdd}
Vb2 b2 0 0
Vrng rng 0 0
Xdrive vdd vss rst b0 b1 b2 b3 rng ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3
+ dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rst_n rng_q rng_qn zebline_drive

* steering gate loads
Cl1 ion_n_u 0 20f
Cl2 ion_n_0 0 20f
Cl3 ion_n_3 0 60f
Cl4 dmp_n_3 0 60f
Cl5 dmp_n_0 0 20f
Cl6 dmp_n_u 0 20f
Cl7 rst_n 0 40f

.control
tran 10p 6u 0 1n
* check levels in reset and in the row
meas tran ionu_row find v(ion_n_u) at=3u
meas tran dmpu_row find v(dmp_n_u) at=3u
meas tran ion0_row find v(ion_n_0) at=3u
meas tran ion3_row find v(ion_n_3) at=3u
meas tran dmp3_row find v(dmp_n_3) at=3u
meas tran ionu_rst find v(ion_n_u) at=0.8u
meas tran dmpu_rst find v(dmp_n_u) at=0.8u
meas tran rstn_row find v(rst_n) at=3u
* make before break: on falling rst, ion_n_0 falls before dmp_n_0 rises
let half = vecmax(v(vdd))/2
meas tran t_ion_on when v(ion_n_0)=$&half fall=1
meas tran t_dmp_off when v(dmp_n_0)=$&half rise=1
meas tran t_dmp_on when v(dmp_n_0)=$&half fall=1
meas tran t_ion_off when v(ion_n_0)=$&half rise=1
* overlaps of both steering gates, positive for make before break
let make_start_ns = (t_dmp_off - t_ion_on)*1e9
let make_end_ns = (t_ion_off - t_dmp_on)*1e9
echo "make_start_ns = $&make_start_ns"
echo "make_end_ns = $&make_end_ns"
.endc
.end
