Zebline buffer block testbench

.param vdd=1.8

* Sparse 1.3 solver throughout, because KLU gives wrong .noise results.
.option sparse reltol=1e-5
.include ../../cells/zebline_buffer.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias current taken by the core
ibias ibias vss 390n
rbias ibias vss 1g

* input and load
* The input stays between 1.55 V and 1.05 V at every supply, because vint starts at vdd (1.62 V at least)
* and its lowest level in a row is 1.05 V at the slow, cold corner.
vint vint 0 dc 1.55 ac 1 pwl(0 1.55 4u 1.05)
xbuffer vdd vss vint ibias out zebline_buffer
cload out vss 200p

.control
echo "buffer: operating point at vint = 1.55 V"
op
let sink_current_ua = @m.xbuffer.xmf.msky130_fd_pr__nfet_01v8[id]*1e6
let supply_current_ua = -i(vdd)*1e6
let follower_gm_op_ms = @m.xbuffer.xmf.msky130_fd_pr__nfet_01v8[gm]*1e3
set out_155 = "$&v(out)"
echo "sink_current_ua = $&sink_current_ua"
echo "supply_current_ua = $&supply_current_ua"
echo "follower_gm_op_ms = $&follower_gm_op_ms"

echo "buffer: dc sweep of vint"
dc vint 0.6 1.6 5m
let slope = deriv(v(out))
meas dc out_105 find v(out) at=1.05
meas dc gain_min min slope from=1.05 to=1.55
meas dc supply_030 find i(vdd) when v(out)=0.30
meas dc supply_090 find i(vdd) when v(out)=0.90
let vgs_105_mv = (1.05 - out_105)*1e3
let vgs_155_mv = (1.55 - $out_155)*1e3
let vgs_change_mv = vgs_105_mv - vgs_155_mv
let gain = ($out_155 - out_105)/0.5
let sink_drop_at_030_pct = 100*(supply_090 - supply_030)/supply_090
echo "vgs_155_mv = $&vgs_155_mv"
echo "vgs_105_mv = $&vgs_105_mv"
echo "vgs_change_mv = $&vgs_change_mv"
echo "gain = $&gain"
echo "gain_min = $&gain_min"
echo "sink_drop_at_030_pct = $&sink_drop_at_030_pct"

echo "buffer: ac response"
ac dec 50 1k 1g
let response = mag(v(out))
let level_3db = response[0]/sqrt(2)
meas ac f3db when response=level_3db fall=1
let follower_gm_ac_ms = 2*pi*f3db*200p*1e3
echo "follower_gm_ac_ms = $&follower_gm_ac_ms"

echo "buffer: ramp 1.55 V to 1.05 V in 4 us"
tran 1n 4u 0 10n
meas tran ramp_start find v(out) at=0.4u
meas tran ramp_end find v(out) at=3.6u
let line = ramp_start + (ramp_end - ramp_start)*(time - 0.4u)/3.2u
let window = (time ge 0.4u) and (time le 3.6u)
let inl = abs(v(out) - line)*window
let inl_uv = vecmax(inl)*1e6
let ramp_gain = (ramp_start - ramp_end)/0.4
echo "inl_uv = $&inl_uv"
echo "ramp_gain = $&ramp_gain"

echo "buffer: 500 mV step up"
alter @vint[pwl] = [ 0 1.05 100n 1.05 101n 1.55 3u 1.55 ]
tran 1n 3u 0 10n
let outside = abs(v(out) - $out_155) gt 1m
let settle_ns = (vecmax(time*outside) - 101n)*1e9

* Report no settling time when the record ends outside the band.
if outside[length(time) - 1] eq 0
  echo "settle_ns = $&settle_ns"
else
  echo "buffer: step record ends outside the 1 mV band"
end

echo "buffer: output noise 200 kHz to 1 GHz"
alter @vint[pwl] = [ 0 1.55 1 1.55 ]

* Integrated results land in the current plot, the spectra in the one before.
noise v(out) vint dec 20 200k 1g 1
let noise_uvrms = onoise_total*1e6
let noise_follower_uv = onoise_total.m.xbuffer.xmf.msky130_fd_pr__nfet_01v8*1e6
let noise_sink_uv = onoise_total.m.xbuffer.xm1.msky130_fd_pr__nfet_01v8*1e6
let noise_cascode_uv = onoise_total.m.xbuffer.xm2.msky130_fd_pr__nfet_01v8*1e6
let noise_reference_uv = onoise_total.m.xbuffer.xmr1.msky130_fd_pr__nfet_01v8*1e6
let noise_input_diode_uv = onoise_total.m.xbuffer.xmp0.msky130_fd_pr__pfet_01v8*1e6
let noise_reference_mirror_uv = onoise_total.m.xbuffer.xmp1.msky130_fd_pr__pfet_01v8*1e6
let noise_cascode_bias_uv = sqrt(onoise_total.m.xbuffer.xmc.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbuffer.xmp2.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xbuffer.xmr2.msky130_fd_pr__nfet_01v8^2)*1e6
let noise_filter_resistors_uv = sqrt(onoise_total_r.xbuffer.xr1.rbody^2 + onoise_total_r.xbuffer.xr2.rbody^2 + onoise_total_r.xbuffer.xr3.rbody^2 + onoise_total_r.xbuffer.xr4.rbody^2 + onoise_total_r.xbuffer.xr5.rbody^2 + onoise_total_r.xbuffer.xr6.rbody^2)*1e6
echo "noise_uvrms = $&noise_uvrms"
echo "noise_follower_uv = $&noise_follower_uv"
echo "noise_sink_uv = $&noise_sink_uv"
echo "noise_cascode_uv = $&noise_cascode_uv"
echo "noise_reference_uv = $&noise_reference_uv"
echo "noise_input_diode_uv = $&noise_input_diode_uv"
echo "noise_reference_mirror_uv = $&noise_reference_mirror_uv"
echo "noise_cascode_bias_uv = $&noise_cascode_bias_uv"
echo "noise_filter_resistors_uv = $&noise_filter_resistors_uv"
.endc
.end
