lh_bias start-up after slow, fast and dipping battery ramps, with its loads

.option method=gear
* Gear integration, so that trapezoidal ringing does not disturb the nA supply readings

* battery through its source resistance: a ramp of t_ramp, then a dip to 1 V when dip = 1
.param t_ramp=100u dip=0 t_dip=10m
Vsrc src 0 pwl(0 0 {t_ramp} {vdd} {t_ramp + t_dip} {vdd} {t_ramp + t_dip + 10u} {vdd - dip*(vdd - 1)} {t_ramp + t_dip + 1m} {vdd - dip*(vdd - 1)} {t_ramp + t_dip + 1.01m} {vdd})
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
save v(vbat) v(bias_ok) i(vibp)

* settled when IBP is within 10 % of its final value and BIAS_OK is high, counted from the end
* of the ramp or of the dip; a negative figure means settled before the ramp ended
setplot const
let starts = vector(4)
let k = 0
foreach ramp 1u 100u 10m
  alterparam t_ramp=$ramp
  alterparam dip=0
  reset
  let t_end = $ramp + 8m
  tran 2u $&t_end 0 5u
  let ib = i(vibp)
  let last = length(ib) - 1
  let ifin = ib[last]
  let vfin = v(vbat)[last]
  let off_band = abs(ib - ifin) gt 0.1*abs(ifin)
  let flag_low = v(bias_ok) lt 0.5*vfin
  let t_last = max(vecmax(off_band*time), vecmax(flag_low*time))
  let starts[k] = (t_last - $ramp)*1e3
  let k = k + 1
end

alterparam t_ramp=100u
alterparam dip=1
reset
tran 2u 20m 0 5u
let ib = i(vibp)
let last = length(ib) - 1
let ifin = ib[last]
let vfin = v(vbat)[last]
let off_band = abs(ib - ifin) gt 0.1*abs(ifin)
let flag_low = v(bias_ok) lt 0.5*vfin
let t_last = max(vecmax(off_band*time), vecmax(flag_low*time))
let starts[3] = (t_last - 11.11m)*1e3

let t_start_1us_ms = starts[0]
let t_start_100us_ms = starts[1]
let t_start_10ms_ms = starts[2]
let t_start_dip_ms = starts[3]
let t_start_worst_ms = vecmax(starts)
echo "t_start_1us_ms = $&t_start_1us_ms"
echo "t_start_100us_ms = $&t_start_100us_ms"
echo "t_start_10ms_ms = $&t_start_10ms_ms"
echo "t_start_dip_ms = $&t_start_dip_ms"
echo "t_start_worst_ms = $&t_start_worst_ms"
.endc
.end
