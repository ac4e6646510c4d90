lh_drv hand-over and gate edges into 5 pF
Vb vbat 0 {vdd}
Vh1 h1 0 {vdd}
Vhn hn 0 0
Vos os 0 pwl(0 0 1u 0 1.02u {vdd} 3u {vdd} 3.02u 0)
Vwin win 0 0
Vdn dn 0 pwl(0 0 5u 0 5.02u {vdd})
Vdi di 0 0
Von onn 0 0
Voi oni 0 0
X1 h1 hn os win dn di onn oni gs1 gsn endo vbat 0 lh_drv
C1 gs1 0 5p
C2 gsn 0 5p
.control
set num_threads=1
tran 1n 7u
let vh = v(vbat)[0]/2
meas tran sn_on when v(gsn)=$&vh rise=2
meas tran s1_off when v(gs1)=$&vh fall=1
let v10 = v(vbat)[0]*0.1
let v90 = v(vbat)[0]*0.9
meas tran sn_rise trig v(gsn) val=$&v10 rise=1 targ v(gsn) val=$&v90 rise=1
let gap_ns = (s1_off - sn_on)*1e9
let rise_ns = sn_rise*1e9
print gap_ns rise_ns
meas tran end_t when v(endo)=$&vh rise=1
print end_t
meas tran iq avg i(vb) from=6u to=7u
print iq
.endc
.end
