lh_bias start-up after a battery ramp, with lh_peak on IBP

.option method=gear
* Gear integration, so that trapezoidal ringing does not disturb the nA supply readings

* battery, 100 us ramp through its source resistance
Vsrc src 0 pwl(0 0 100u {vdd})
Rsrc src vbat 1
Vcore vbat vbat_bias 0
Vpeak vbat vbat_peak 0

* 1.8 V rail for the shifter input loads
Vaon aon 0 {vdd_aon}

Xbias ibp_sink bias_ok vbat_bias 0 lh_bias
Vibp ibp ibp_sink 0

* peak detector idle, pins held at ground
Rpzt pzt 0 10
Rlx lx 0 10
Rsel sel 0 1k
Rarm armed 0 1k
Rrst restart 0 1k
Xpeak pzt lx sel armed restart ibp pk vbat_peak 0 lh_peak

* lh_drv, whose ramp reference and timers also hang on IBP, held as in reset
Vdrive vbat vbat_drive 0
Rhold1 hold1 vbat_drive 1k
Rholdn holdn vbat_drive 1k
Rdos dos 0 1k
Rdwin dwin 0 1k
Rddn ddn 0 1k
Rddi ddi 0 1k
Rdon don 0 1k
Rdoi doi 0 1k
Xdrive hold1 holdn dos dwin ddn ddi don doi ibp gs1 gsn dend vbat_drive 0 lh_drv
Cgs1 gs1 0 2p
Cgsn gsn 0 2p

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
save v(vbat) v(bias_ok) i(vibp) i(vcore) i(vpeak) i(vdrive)
tran 2u 8m 0 5u

* settled when IBP is within 10 % of its final value and BIAS_OK is high
let ib = i(vibp)
let last = length(ib) - 1
let ifin = ib[last]
let vfin = v(vbat)[last]
let off_band = abs(ib - ifin) gt 0.1*abs(ifin)
let flag_low = v(bias_ok) lt 0.5*vfin
let t_band = vecmax(off_band*time)
let t_flag = vecmax(flag_low*time)
let t_last = (t_band gt t_flag)*t_band + (t_band le t_flag)*t_flag
let t_start_ms = (t_last - 100u)*1e3
let t_flag_ms = (t_flag - 100u)*1e3
let ibp_na = ifin*1e9
meas tran icore avg i(vcore) from=6m to=8m
meas tran ipeak avg i(vpeak) from=6m to=8m
let core_na = icore*1e9
let peak_na = ipeak*1e9
meas tran idrive avg i(vdrive) from=6m to=8m
let drive_na = idrive*1e9
echo "t_start_ms = $&t_start_ms"
echo "t_flag_ms = $&t_flag_ms"
echo "ibp_na = $&ibp_na"
echo "core_na = $&core_na"
echo "peak_idle_na = $&peak_na"
echo "drive_idle_na = $&drive_na"
.endc
.end
