lh_drv edges, hand-over and slow release into the gates of lh_power

* Both HOLDs start high, as in reset, and SN_HOLD falls at th. An OS and a WIN come during the
* restart hold. Then three events 0.4 ms apart (positive, negative, positive), the HOLDs changing
* 0.1, 1 and 5 us after the hand-over, and OS asking for S1 while DI conducts.
.param th=0.7m tf=2m
.param t0=5.6m t1={t0+0.4m} t2={t0+0.8m} t3={t0+1m}
.param hd0=0.1u hd1=1u hd2=5u

* battery, and lh_bias with lh_peak idle as its IBP load
Vbat vbat 0 pwl(0 0 10u {vdd})
Xbias ibp bias_ok vbat 0 lh_bias
Xpeak pzt_sense lx_sense sel armed restart ibp pk vbat 0 lh_peak
Rpzts pzt_sense 0 10
Rlxs lx_sense 0 10
Rsel sel 0 1k
Rarm armed 0 1k
Rrst restart 0 1k

Vos os_src 0 pwl(0 0 {tf} 0 {tf+20n} {vdd} {tf+10u} {vdd} {tf+10.02u} 0
+ {t0} 0 {t0+20n} {vdd} {t0+10u} {vdd} {t0+10.02u} 0
+ {t1} 0 {t1+20n} {vdd} {t1+10u} {vdd} {t1+10.02u} 0
+ {t2} 0 {t2+20n} {vdd} {t2+10u} {vdd} {t2+10.02u} 0
+ {t3} 0 {t3+20n} {vdd} {t3+10u} {vdd} {t3+10.02u} 0)
Vdn dn_src 0 pwl(0 0 {t0+20u} 0 {t0+20.02u} {vdd} {t0+20.3u+hd0} {vdd} {t0+20.32u+hd0} 0
+ {t2+20u} 0 {t2+20.02u} {vdd} {t2+20.3u+hd2} {vdd} {t2+20.32u+hd2} 0)
Vdi di_src 0 pwl(0 0 {t1+20u} 0 {t1+20.02u} {vdd} {t1+20.3u+hd1} {vdd} {t1+20.32u+hd1} 0)
Vh1 h1_src 0 pwl(0 0 10u {vdd} {t0+20u+hd0} {vdd} {t0+20.02u+hd0} 0
+ {t1+20u+hd1} 0 {t1+20.02u+hd1} {vdd} {t2+20u+hd2} {vdd} {t2+20.02u+hd2} 0)
Vhn hn_src 0 pwl(0 0 10u {vdd} {th} {vdd} {th+20n} 0 {t0+20u+hd0} 0 {t0+20.02u+hd0} {vdd}
+ {t1+20u+hd1} {vdd} {t1+20.02u+hd1} 0 {t2+20u+hd2} 0 {t2+20.02u+hd2} {vdd})
Ros os_src os 1k
Rdn dn_src dn 1k
Rdi di_src di 1k
Rh1 h1_src h1 1k
Rhn hn_src hn 1k
Vwin win_src 0 pwl(0 0 {tf+30u} 0 {tf+30.02u} {vdd} {tf+50u} {vdd} {tf+50.02u} 0)
Rwin win_src win 1k
Von onn 0 0
* DI conducting across the last OS, which asks for S1
Voi oni 0 pwl(0 0 {t3-5u} 0 {t3-4.98u} {vdd} {t3+5u} {vdd} {t3+5.02u} 0)

Xdrive h1 hn os win dn di onn oni ibp gs1 gsn endo vbat 0 lh_drv
Xpower pzt lx vbat 0 gs1 gsn vbat vbat lh_power
Rpzt pzt 0 100
Rlx lx 0 100

* a second power stage, whose S1 is swept to map gate voltage to conductance at this corner
* The released gate's own current is mostly its drain overlap charge, so the transient
* conductance is read through this map instead.
Xprobe pzt_probe lx_probe vbat 0 g_probe 0 vbat vbat lh_power
Vprobe g_probe 0 0
Vpzt_probe pzt_probe 0 10m
Rlx_probe lx_probe 0 100

.control
set num_threads=1
save v(gs1) v(gsn) v(endo) i(vbat) v(vbat) i(vpzt_probe) v(xdrive.restart_hold)

* gate voltages at which a low-side switch is 1 kohm and 1 Mohm
dc vprobe 0 1.5 2m
let rprobe = 10m/abs(i(vpzt_probe))
meas dc vg1k when rprobe=1k
meas dc vg1m when rprobe=1e6
set vg1k_v = "$&vg1k"
set vg1m_v = "$&vg1m"

tran 5n 6.64m 0 200n

* release of S1, SN and S1: microseconds per decade from 1 kohm to 1 Mohm, and from the
* hand-over to 1 Mohm
meas tran a1k when v(gs1)=$vg1k_v fall=1 td=5.6199m
meas tran a1m when v(gs1)=$vg1m_v fall=1 td=5.6199m
meas tran b1k when v(gsn)=$vg1k_v fall=1 td=6.0199m
meas tran b1m when v(gsn)=$vg1m_v fall=1 td=6.0199m
meas tran c1k when v(gs1)=$vg1k_v fall=1 td=6.4199m
meas tran c1m when v(gs1)=$vg1m_v fall=1 td=6.4199m
let dec_a = (a1m - a1k)/3*1e6
let dec_b = (b1m - b1k)/3*1e6
let dec_c = (c1m - c1k)/3*1e6
let release_dec_min_us = min(min(dec_a, dec_b), dec_c)
let release_dec_max_us = max(max(dec_a, dec_b), dec_c)
let off_a = (a1m - 5.62m)*1e6
let off_b = (b1m - 6.02m)*1e6
let off_c = (c1m - 6.42m)*1e6
let release_off_us = max(max(off_a, off_b), off_c)
echo "vg1k_v = $vg1k_v"
echo "vg1m_v = $vg1m_v"

* edges of SN in the first event, END, interlock, idle current before the first event
let vb = v(vbat)[length(time)-1]
let v10 = 0.1*vb
let v50 = 0.5*vb
let v90 = 0.9*vb
meas tran sn_rise trig v(gsn) val=$&v10 rise=1 td=5.5999m targ v(gsn) val=$&v90 rise=1 td=5.5999m
meas tran sn_fall trig v(gsn) val=$&v90 fall=1 td=5.6099m targ v(gsn) val=$&v10 fall=1 td=5.6099m
meas tran end_rise when v(endo)=$&v50 rise=1 td=5.6199m
meas tran iq avg i(vbat) from=5.5m to=5.59m
meas tran s1_locked max v(gs1) from=6.6002m to=6.6049m
meas tran s1_after find v(gs1) at=6.607m
let interlock_ok = (s1_locked lt v10) * (s1_after gt v90)
let sn_rise_ns = sn_rise*1e9
let sn_fall_ns = sn_fall*1e9
let end_delay_ns = (end_rise - 5.62m)*1e9
let idle_na = -iq*1e9
print dec_a dec_b dec_c off_a off_b off_c

* restart hold: its length from the fall of SN_HOLD, both gates on and END high through it and
* through the OS and WIN inside it, and the release of SN at its end
meas tran hold_end when v(xdrive.restart_hold)=$&v50 fall=1 td=0.701m
meas tran held_s1 min v(gs1) from=0.701m to=$&hold_end
meas tran held_sn min v(gsn) from=0.701m to=$&hold_end
meas tran r1k when v(gsn)=$vg1k_v fall=1 td=0.701m
meas tran r1m when v(gsn)=$vg1m_v fall=1 td=0.701m
let hold_ms = (hold_end - 0.7m)*1e3
let hold_end_early = hold_end - 1u
meas tran end_held min v(endo) from=0.701m to=$&hold_end_early
let hold_gates_ok = (held_s1 gt v90)*(held_sn gt v90)
let hold_end_ok = end_held gt v90
let restart_dec_us = (r1m - r1k)/3*1e6
print hold_ms hold_gates_ok hold_end_ok restart_dec_us
print sn_rise_ns sn_fall_ns end_delay_ns idle_na interlock_ok release_dec_min_us release_dec_max_us release_off_us
.endc
.end
