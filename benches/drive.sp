lh_drv edges, hand-over and slow release into the gates of lh_power

* three events 0.4 ms apart (positive, negative, positive), the HOLDs changing 0.1, 1 and
* 5 us after the hand-over, then OS asking for S1 while DI conducts
.param t0=2.5m t1={t0+0.4m} t2={t0+0.8m} t3={t0+1m}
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

Vos os_src 0 pwl(0 0 {t0} 0 {t0+20n} {vdd} {t0+10u} {vdd} {t0+10.02u} 0
+ {t1} 0 {t1+20n} {vdd} {t1+10u} {vdd} {t1+10.02u} 0
+ {t2} 0 {t2+20n} {vdd} {t2+10u} {vdd} {t2+10.02u} 0
+ {t3} 0 {t3+20n} {vdd} {t3+10u} {vdd} {t3+10.02u} 0)
Vdn dn_src 0 pwl(0 0 {t0+20u} 0 {t0+20.02u} {vdd} {t0+20.3u+hd0} {vdd} {t0+20.32u+hd0} 0
+ {t2+20u} 0 {t2+20.02u} {vdd} {t2+20.3u+hd2} {vdd} {t2+20.32u+hd2} 0)
Vdi di_src 0 pwl(0 0 {t1+20u} 0 {t1+20.02u} {vdd} {t1+20.3u+hd1} {vdd} {t1+20.32u+hd1} 0)
Vh1 h1_src 0 pwl(0 0 10u {vdd} {t0+20u+hd0} {vdd} {t0+20.02u+hd0} 0
+ {t1+20u+hd1} 0 {t1+20.02u+hd1} {vdd} {t2+20u+hd2} {vdd} {t2+20.02u+hd2} 0)
Vhn hn_src 0 pwl(0 0 {t0+20u+hd0} 0 {t0+20.02u+hd0} {vdd}
+ {t1+20u+hd1} {vdd} {t1+20.02u+hd1} 0 {t2+20u+hd2} 0 {t2+20.02u+hd2} {vdd})
Ros os_src os 1k
Rdn dn_src dn 1k
Rdi di_src di 1k
Rh1 h1_src h1 1k
Rhn hn_src hn 1k
Vwin win 0 0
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
save v(gs1) v(gsn) v(endo) i(vbat) v(vbat) i(vpzt_probe)

* gate voltages at which a low-side switch is 1 kohm and 1 Mohm
dc vprobe 0 1.5 2m
let rprobe = 10m/abs(i(vpzt_probe))
meas dc vg1k when rprobe=1k
meas dc vg1m when rprobe=1e6
set vg1k_v = "$&vg1k"
set vg1m_v = "$&vg1m"

tran 5n 3.54m 0 200n

* release of S1, SN and S1: microseconds per decade from 1 kohm to 1 Mohm, and from the
* hand-over to 1 Mohm
meas tran a1k when v(gs1)=$vg1k_v fall=1 td=2.5199m
meas tran a1m when v(gs1)=$vg1m_v fall=1 td=2.5199m
meas tran b1k when v(gsn)=$vg1k_v fall=1 td=2.9199m
meas tran b1m when v(gsn)=$vg1m_v fall=1 td=2.9199m
meas tran c1k when v(gs1)=$vg1k_v fall=1 td=3.3199m
meas tran c1m when v(gs1)=$vg1m_v fall=1 td=3.3199m
let dec_a = (a1m - a1k)/3*1e6
let dec_b = (b1m - b1k)/3*1e6
let dec_c = (c1m - c1k)/3*1e6
let release_dec_min_us = min(min(dec_a, dec_b), dec_c)
let release_dec_max_us = max(max(dec_a, dec_b), dec_c)
let off_a = (a1m - 2.52m)*1e6
let off_b = (b1m - 2.92m)*1e6
let off_c = (c1m - 3.32m)*1e6
let release_off_us = max(max(off_a, off_b), off_c)
echo "vg1k_v = $vg1k_v"
echo "vg1m_v = $vg1m_v"

* edges of SN in the first event, END, interlock, idle current at the end
let vb = v(vbat)[length(time)-1]
let v10 = 0.1*vb
let v50 = 0.5*vb
let v90 = 0.9*vb
meas tran sn_rise trig v(gsn) val=$&v10 rise=1 td=2.4999m targ v(gsn) val=$&v90 rise=1 td=2.4999m
meas tran sn_fall trig v(gsn) val=$&v90 fall=1 td=2.5099m targ v(gsn) val=$&v10 fall=1 td=2.5099m
meas tran end_rise when v(endo)=$&v50 rise=1 td=2.5199m
meas tran iq avg i(vbat) from=3.53m to=3.54m
meas tran s1_locked max v(gs1) from=3.5002m to=3.5049m
meas tran s1_after find v(gs1) at=3.507m
let interlock_ok = (s1_locked lt v10) * (s1_after gt v90)
let sn_rise_ns = sn_rise*1e9
let sn_fall_ns = sn_fall*1e9
let end_delay_ns = (end_rise - 2.52m)*1e9
let idle_na = -iq*1e9
print dec_a dec_b dec_c off_a off_b off_c
print sn_rise_ns sn_fall_ns end_delay_ns idle_na interlock_ok release_dec_min_us release_dec_max_us release_off_us
.endc
.end
