lh_peak over one transducer half-cycle, with lh_bias

.param rs=1 restart_on=0 sel_lx=1 wave_vp=0.35 wave_f=100 step_v=0 fall=1 wave_sign=1
.param wave_t0=2m vbat_set={vdd} ring_v=0 ring_t0=2m bias_dip=0

.option method=gear
* Gear integration: trapezoidal ringing on the stiff ARMED node otherwise shows up as tens of nA on VBAT.

* battery, 100 us ramp through its source resistance
Vsrc src 0 pwl(0 0 100u {vbat_set})
Rsrc src vbat 1
Vq vbat vbat_cells 0
Vaon aon 0 {vdd_aon}

Xbias ibp bias_ok vbat_cells 0 lh_bias
* As the restart hold ended, IBP dipped by about 9 mV and recovered over some 50 us on the whole
* chip at fast. Here 1 nA drawn for 30 us dips it by about 20 mV, twice that.
Idip ibp 0 pulse(0 {bias_dip} {ring_t0} 1u 1u 30u 1)
Xpeak pzt lx sel armed restart ibp pk vbat_cells 0 lh_peak rscale={rs}

* half-cycle of the transducer, (Vpeak/2)(1 - cos wt), or a step for the copy's time constant
* After the first peak of a restart the harvest drive loses its first-half boost, so the pin
* falls back with a smaller swing: fall < 1 scales the cosine after the peak.
* The ring is that of L_H and C_PZT (25 kHz, Q near 60) left on a pin as the restart hold ends.
Bwave drive 0 V = (time < {wave_t0} ? 0 : {step_v} > 0 ? {step_v}*min((time - {wave_t0})/1u, 1) : time < {wave_t0 + 0.5/wave_f} ? {wave_sign*wave_vp}/2*(1 - cos(2*3.14159265359*{wave_f}*(time - {wave_t0}))) : {wave_sign*wave_vp} - {fall*wave_sign*wave_vp}/2*(1 - cos(2*3.14159265359*{wave_f}*(time - {wave_t0} - 0.5/wave_f)))) + (time < {ring_t0} ? 0 : {ring_v}*exp(-(time - {ring_t0})/0.76m)*sin(2*3.14159265359*25k*(time - {ring_t0})))
Vpick pick 0 {sel_lx}
Blx drive_lx 0 V = v(pick)*v(drive)
Bpzt drive_pzt 0 V = (1 - v(pick))*v(drive)
Rlx drive_lx lx 20
Rpzt drive_pzt pzt 20
Cpadlx lx 0 2p
Cpadpzt pzt 0 2p

* sequencer-side logic levels
Vsel sel_src 0 pwl(0 0 100u {vbat_set*sel_lx})
Rsel sel_src sel 1k
Vrst rst_src 0 pwl(0 0 100u {vbat_set*restart_on})
Rrst rst_src restart 1k

* ARMED model: charged while PK is low once the half-cycle has begun, then held, as lh_seq does
Vlogic logic 0 {vbat_set}
Ven enable 0 pwl(0 0 {wave_t0} 0 {wave_t0 + 1u} 1)
Barm logic armed_q I = 1m*v(enable)*(1 - v(restart)/{vbat_set})*(v(logic) - v(armed_q))/(1 + exp(min((v(pk) - {vbat_set/2})/0.05, 60)))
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
save v(vbat) v(pk) v(xpeak.sense) v(xpeak.copy) i(vq)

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

* thresholds from a slow half-cycle, 1 V at 20 Hz, peak at 27 ms
alterparam step_v=0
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
set thr_fire = "$&d_fire"

* nominal half-cycle, peak at 7 ms
* The decision time runs from the input difference passing the armed threshold found above
* to the PK edge.
alterparam wave_vp=0.35
alterparam wave_f=100
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
let diff = v(xpeak.sense) - v(xpeak.copy)
meas tran t_arm when v(pk)=$&half fall=1 from=2m
meas tran t_fire when v(pk)=$&half rise=1 from=2m
meas tran t_cross when diff=$thr_fire fall=1 from=6m
let start_delay_ms = (t_fire - 7m)*1e3
let arm_ms = (t_arm - 2m)*1e3
let decision_us = (t_fire - t_cross)*1e6
* supply current before the half-cycle (PK high) and while armed (PK low), the larger is reported
meas tran i_idle avg i(vq) from=1.5m to=2m
meas tran i_active avg i(vq) from=3.5m to=5.5m
let iq_idle_na = i_idle*1e9
let iq_active_na = i_active*1e9
let iq_na = (i_idle gt i_active)*iq_idle_na + (i_idle le i_active)*iq_active_na
echo "start_delay_ms = $&start_delay_ms"
echo "arm_ms = $&arm_ms"
echo "decision_us = $&decision_us"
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

* restart, sensing PZT, crossed inputs, at the nominal tau and both ends
* fall = 0.75 reproduces the 0.560 ms restart delay of the first whole-chip run at fast,
* 4.5 V, with the cell that ran there; it is used at every corner.
alterparam restart_on=1
alterparam sel_lx=0
alterparam fall=0.75
setplot const
let restart_delays = vector(3)
let k = 0
foreach r 1 $rs_short $rs_long
  alterparam rs=$r
  reset
  tran 2u 8m 0 5u
  let half = v(vbat)[length(v(vbat)) - 1]/2
  meas tran t_drop when v(pk)=$&half fall=1 from=2m
  let restart_delays[k] = (t_drop - 7m)*1e3
  let k = k + 1
end
let restart_delay_ms = restart_delays[0]
let restart_delay_short_ms = restart_delays[1]
let restart_delay_long_ms = restart_delays[2]
let restart_ok = vecmax(abs(restart_delays)) le 0.35
echo "restart_delay_ms = $&restart_delay_ms"
echo "restart_delay_short_ms = $&restart_delay_short_ms"
echo "restart_delay_long_ms = $&restart_delay_long_ms"
echo "restart_ok = $&restart_ok"

* restart in the wrong half: the free pin falls below ground
alterparam rs=1
alterparam fall=1
alterparam wave_sign=-1
reset
tran 2u 8m 0 5u
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_drop when v(pk)=$&half fall=1 from=2m
meas tran v_drop find v(xpeak.sense) at=t_drop
let restart_wrong_mv = v_drop*1e3
echo "restart_wrong_mv = $&restart_wrong_mv"

* restart with the pin at rest, at 2.7 and 4.5 V: a bias dip as at the end of the restart hold,
* with a decaying 30 mV ring on the pin from the same moment. PK must stay high, and
* restart_rest_fires counts its falls after the first millisecond.
alterparam wave_t0=10m
alterparam wave_sign=1
alterparam bias_dip=1n
alterparam ring_v=30m
setplot const
let rest_fires = vector(2)
let k = 0
foreach vb 2.7 4.5
  alterparam vbat_set=$vb
  reset
  tran 2u 3.2m 0 2u
  let half = $vb/2
  let high = v(pk) gt half
  let points = length(high)
  let before = high[0,points - 2]
  let after = high[1,points - 1]
  let late = time[1,points - 1] gt 1m
  let falls = ((before - after) gt 0.5)*late
  let rest_fires[k] = mean(falls)*(points - 1)
  let k = k + 1
end
let restart_rest_fires = rest_fires[0] + rest_fires[1]
echo "restart_rest_fires = $&restart_rest_fires"
alterparam wave_t0=2m
alterparam bias_dip=0
alterparam ring_v=0

* battery energy of each crossing of a nominal half, at 2.7 and 4.5 V: the charge within
* 50 us of the edge less the mean current of the 50 us on either side
alterparam restart_on=0
alterparam sel_lx=1
alterparam wave_sign=1
setplot const
let energies_2v7 = vector(2)
let energies_4v5 = vector(2)
alterparam vbat_set=2.7
reset
tran 2u 8m 0 5u
let half = 2.7/2
meas tran t_arm when v(pk)=$&half fall=1 from=2m
meas tran t_fire when v(pk)=$&half rise=1 from=2m
let edges = vector(2)
let edges[0] = t_arm
let edges[1] = t_fire
let k = 0
while k < 2
  let t0 = edges[k] - 100u
  let t1 = edges[k] - 50u
  let t2 = edges[k] + 50u
  let t3 = edges[k] + 100u
  meas tran i_before avg i(vq) from=$&t0 to=$&t1
  meas tran i_after avg i(vq) from=$&t2 to=$&t3
  meas tran q_edge integ i(vq) from=$&t1 to=$&t2
  let energies_2v7[k] = (q_edge - (i_before + i_after)/2*100u)*2.7*1e12
  let k = k + 1
end

alterparam vbat_set=4.5
reset
tran 2u 8m 0 5u
let half = 4.5/2
meas tran t_arm when v(pk)=$&half fall=1 from=2m
meas tran t_fire when v(pk)=$&half rise=1 from=2m
let edges = vector(2)
let edges[0] = t_arm
let edges[1] = t_fire
let k = 0
while k < 2
  let t0 = edges[k] - 100u
  let t1 = edges[k] - 50u
  let t2 = edges[k] + 50u
  let t3 = edges[k] + 100u
  meas tran i_before avg i(vq) from=$&t0 to=$&t1
  meas tran i_after avg i(vq) from=$&t2 to=$&t3
  meas tran q_edge integ i(vq) from=$&t1 to=$&t2
  let energies_4v5[k] = (q_edge - (i_before + i_after)/2*100u)*4.5*1e12
  let k = k + 1
end
let energy_arm_2v7_pj = energies_2v7[0]
let energy_fire_2v7_pj = energies_2v7[1]
let energy_arm_4v5_pj = energies_4v5[0]
let energy_fire_4v5_pj = energies_4v5[1]
echo "energy_arm_2v7_pj = $&energy_arm_2v7_pj"
echo "energy_fire_2v7_pj = $&energy_fire_2v7_pj"
echo "energy_arm_4v5_pj = $&energy_arm_4v5_pj"
echo "energy_fire_4v5_pj = $&energy_fire_4v5_pj"
.endc
.end
