lh_peak over one transducer half-cycle, with lh_bias

.param rs=1 restart_on=0 sel_lx=1 wave_vp=0.35 wave_f=100 step_v=0
.param wave_t0=2m

.option method=gear
* Gear integration: trapezoidal ringing on the stiff ARMED node otherwise shows up as tens of nA on VBAT.

* battery, 100 us ramp through its source resistance
Vsrc src 0 pwl(0 0 100u {vdd})
Rsrc src vbat 1
Vq vbat vbat_cells 0
Vaon aon 0 {vdd_aon}

Xbias ibp bias_ok vbat_cells 0 lh_bias
Xpeak pzt lx sel armed restart ibp pk vbat_cells 0 lh_peak rscale={rs}

* half-cycle of the transducer, (Vpeak/2)(1 - cos wt), or a step for the copy's time constant
Bwave drive 0 V = time > {wave_t0} ? {wave_vp}/2*(1 - cos(2*3.14159265359*{wave_f}*(time - {wave_t0}))) + {step_v}*min((time - {wave_t0})/1u, 1) : 0
Vpick pick 0 {sel_lx}
Blx drive_lx 0 V = v(pick)*v(drive)
Bpzt drive_pzt 0 V = (1 - v(pick))*v(drive)
Rlx drive_lx lx 20
Rpzt drive_pzt pzt 20
Cpadlx lx 0 2p
Cpadpzt pzt 0 2p

* sequencer-side logic levels
Vsel sel_src 0 pwl(0 0 100u {vdd*sel_lx})
Rsel sel_src sel 1k
Vrst rst_src 0 pwl(0 0 100u {vdd*restart_on})
Rrst rst_src restart 1k

* ARMED model: charged while PK is low once the half-cycle has begun, then held, as lh_seq does
Vlogic logic 0 {vdd}
Ven enable 0 pwl(0 0 {wave_t0} 0 {wave_t0 + 1u} 1)
Barm logic armed_q I = 1m*v(enable)*(v(logic) - v(armed_q))/(1 + exp(min((v(pk) - {vdd/2})/0.05, 60)))
Carm armed_q 0 1p
Rarmleak armed_q 0 1T
Rarm armed_q armed 1k

* lh_lsdn inputs, estimated as a 5 V inverter gate on the 1.8 V rail
XLBP lbo bias_ok aon aon sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN lbo bias_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP lpo pk aon aon sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN lpo pk 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
Cwok bias_ok 0 20f
Cwpk pk 0 20f

.control
set num_threads=1
save v(vbat) v(pk) v(armed) v(xpeak.sense) v(xpeak.copy) i(vq)

* time constant of the copy at this corner
alterparam wave_vp=0
alterparam step_v=0.3
reset
tran 2u 3.5m 0 5u
meas tran t_tau when v(xpeak.copy)=0.18964 rise=1 from=2m
let tau_ms = (t_tau - 2m - 0.5u)*1e3
echo "tau_ms = $&tau_ms"
let rs_short = 0.136/tau_ms
let rs_long = 0.274/tau_ms
set rs_short = "$&rs_short"
set rs_long = "$&rs_long"

* nominal half-cycle, peak at 7 ms
alterparam wave_vp=0.35
alterparam step_v=0
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_arm when v(pk)=$&half fall=1 from=2m
meas tran t_fire when v(pk)=$&half rise=1 from=2m
let start_delay_ms = (t_fire - 7m)*1e3
let arm_ms = (t_arm - 2m)*1e3
* supply current before the half-cycle (PK high) and while armed (PK low), the larger is reported
meas tran i_idle avg i(vq) from=1.5m to=2m
meas tran i_active avg i(vq) from=3.5m to=5.5m
let iq_idle_na = i_idle*1e9
let iq_active_na = i_active*1e9
let iq_na = (i_idle gt i_active)*iq_idle_na + (i_idle le i_active)*iq_active_na
echo "start_delay_ms = $&start_delay_ms"
echo "arm_ms = $&arm_ms"
echo "iq_na = $&iq_na"
echo "iq_idle_na = $&iq_idle_na"
echo "iq_active_na = $&iq_active_na"

* ends of the kit's tau range, resistor scaled from the tau measured above
alterparam rs=$rs_short
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_fire when v(pk)=$&half rise=1 from=2m
let start_delay_short_ms = (t_fire - 7m)*1e3
echo "start_delay_short_ms = $&start_delay_short_ms"

alterparam rs=$rs_long
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_fire when v(pk)=$&half rise=1 from=2m
let start_delay_long_ms = (t_fire - 7m)*1e3
echo "start_delay_long_ms = $&start_delay_long_ms"

* restart, sensing PZT, crossed inputs
alterparam rs=1
alterparam restart_on=1
alterparam sel_lx=0
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_drop when v(pk)=$&half fall=1 from=2m
let restart_delay_ms = (t_drop - 7m)*1e3
let restart_ok = (restart_delay_ms gt 0) * (restart_delay_ms le 0.5)
echo "restart_delay_ms = $&restart_delay_ms"
echo "restart_ok = $&restart_ok"

* thresholds from a slow half-cycle, 1 V at 20 Hz, peak at 27 ms
alterparam restart_on=0
alterparam sel_lx=1
alterparam wave_vp=1.0
alterparam wave_f=20
reset
tran 5u 28m 0 10u
let half = v(vbat)[length(v(vbat)) - 1]/2
let diff = v(xpeak.sense) - v(xpeak.copy)
meas tran t_arm when v(pk)=$&half fall=1 from=2m
meas tran t_fire when v(pk)=$&half rise=1 from=2m
meas tran d_arm find diff at=t_arm
meas tran d_fire find diff at=t_fire
let thr_disarmed_mv = d_arm*1e3
let thr_armed_mv = d_fire*1e3
echo "thr_disarmed_mv = $&thr_disarmed_mv"
echo "thr_armed_mv = $&thr_armed_mv"
.endc
.end
