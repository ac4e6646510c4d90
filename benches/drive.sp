lh_drv edges, hand-over and slow release into the gates of lh_power

Vbat vbat 0 pwl(0 0 10u {vdd})
Vos os_src 0 pwl(0 0 20u 0 20.02u {vdd} 30u {vdd} 30.02u 0 70u 0 70.02u {vdd} 80u {vdd} 80.02u 0)
Vdn dn_src 0 pwl(0 0 40u 0 40.02u {vdd})
Vh1 h1_src 0 pwl(0 0 10u {vdd} 40.5u {vdd} 40.52u 0)
Vhn hn_src 0 pwl(0 0 40.5u 0 40.52u {vdd})
Ros os_src os 1k
Rdn dn_src dn 1k
Rh1 h1_src h1 1k
Rhn hn_src hn 1k
Vwin win 0 0
Vdi di 0 0
Von onn 0 0
* DI conducting from 65 to 75 us, across an OS that asks for S1
Voi oni 0 pwl(0 0 65u 0 65.02u {vdd} 75u {vdd} 75.02u 0)

Xdrive h1 hn os win dn di onn oni gs1 gsn endo vbat 0 lh_drv
Xpower pzt lx vbat 0 gs1 gsn vbat vbat lh_power
Rpzt pzt 0 100
Rlx lx 0 100

.control
set num_threads=1
tran 2n 120u 0 20n
let vb = v(vbat)[length(time)-1]
let v10 = 0.1*vb
let v50 = 0.5*vb
let v90 = 0.9*vb
meas tran sn_rise trig v(gsn) val=$&v10 rise=1 targ v(gsn) val=$&v90 rise=1
meas tran sn_fall trig v(gsn) val=$&v90 fall=1 targ v(gsn) val=$&v10 fall=1
meas tran sn_on when v(gsn)=$&v50 rise=2
meas tran s1_start when v(gs1)=$&v90 fall=1
meas tran s1_end when v(gs1)=$&v10 fall=1
meas tran end_rise when v(endo)=$&v50 rise=1
meas tran iq avg i(vbat) from=110u to=120u
meas tran s1_locked max v(gs1) from=70.2u to=74.9u
meas tran s1_after find v(gs1) at=77u
let interlock_ok = (s1_locked lt v10) * (s1_after gt v90)
let sn_rise_ns = sn_rise*1e9
let sn_fall_ns = sn_fall*1e9
let gap_ns = (s1_start - sn_on)*1e9
let release_us = (s1_end - s1_start)*1e6
let end_delay_ns = (end_rise - 40e-6)*1e9
let idle_na = -iq*1e9
print sn_rise_ns sn_fall_ns gap_ns release_us end_delay_ns idle_na interlock_ok
.endc
.end
