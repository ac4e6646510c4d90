oneshot trim, drift, window and energy
.param code=0 vbat_set=3.6 fire_width=40u
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)}

* corner readback
Vcorner corner 0 {vdd}
Rcorner corner 0 1meg
Btemp temp 0 V=temper
Rtemp temp 0 1meg

* battery and 1.8 V rail
Vsup vsrc 0 pwl(0 0 2u {vbat_set})
Rsup vsrc vbat 10
Cdec vbat 0 100p
Vload lsrc 0 pwl(0 0 2u {vbat_set})
Rload lsrc vload 10
Vaon asrc 0 pwl(0 0 2u {vdd_aon})
Raon asrc vaon 10

* fire and trim inputs
Vfire fsrc 0 pulse(0 {vbat_set} 5u 20n 20n {fire_width} 1)
Rfire fsrc fire 2k
Vt0 t0src 0 pwl(0 0 2u {vbat_set*b0})
Vt1 t1src 0 pwl(0 0 2u {vbat_set*b1})
Vt2 t2src 0 pwl(0 0 2u {vbat_set*b2})
Vt3 t3src 0 pwl(0 0 2u {vbat_set*b3})
Rt0 t0src t0 10k
Rt1 t1src t1 10k
Rt2 t2src t2 10k
Rt3 t3src t3 10k

Xdut fire t0 t1 t2 t3 os win vbat 0 lh_oneshot

* loads: two driver inputs, the test-pin shifter, one gate on WIN
XLP1 y1 os vload vload sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN1 y1 os 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP2 y2 os vload vload sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN2 y2 os 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtest os test_out vaon 0 lh_lsdn
Ctest test_out 0 5f
XLN3 y3 win 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ry3 vload y3 1meg
* wire-load estimates
Cwos os 0 20f
Cwwin win 0 10f

.control
set num_threads=1
save fire os win vbat corner temp vsup#branch

* corner supply and temperature
op
let vop = v(corner)
let top = v(temp)
set vcs = "$&vop"
set tcs = "$&top"

* results live in the const plot, across the runs
setplot const
let vcorner = $vcs
let half = vcorner/2
let target = 9.93
let wtrim = vector(16)*0
let wcorner = vector(16)*0
let steps = vector(15)*0
let drift = vector(4)*0
let shift = vector(4)*0
let c = 0
let k = 0
let best = 0
let err = 0
let w0 = 0
let w15 = 0
let wbest = 0
let stepa = 0
let stepb = 0
let reach_ok = 0
let step_max_pct = 0
let width_us = 0
let win_us = 0
let fire_hold = 0
let tidle0 = 0
let tidle1 = 0
let idle_na = 0
let tstop = 0
let tbegin = 4.5e-6
let energy_pj = 0
let hd = 0
let drift_pct = 0
let shift_pct = 0

* trim sweep at 27 C and 3.6 V
* reset restores the corner temperature, so the temperature is set after each reset
alterparam vbat_set=3.6
alterparam fire_width=40u
let c = 0
while c < 16
  alterparam code = $&c
  reset
  option temp=27
  tran 20n 40u 0 25n
  meas tran tfire when v(fire)=1.8 rise=1
  meas tran tos when v(os)=1.8 fall=1
  let wtrim[c] = (tos - tfire)*1e6
  let c = c + 1
end

* nearest code
let best = 0
let err = abs(wtrim[0] - target)
let c = 1
while c < 16
  if abs(wtrim[c] - target) < err
    let err = abs(wtrim[c] - target)
    let best = c
  end
  let c = c + 1
end
let w0 = wtrim[0]
let w15 = wtrim[15]
let wbest = wtrim[best]

* the same sweep at the corner
alterparam vbat_set=$vcs
let c = 0
while c < 16
  alterparam code = $&c
  reset
  option temp=$tcs
  tran 20n 40u 0 25n
  meas tran tfire when v(fire)=$&half rise=1
  meas tran tos when v(os)=$&half fall=1
  let wcorner[c] = (tos - tfire)*1e6
  let c = c + 1
end
let c = 0
while c < 15
  let steps[c] = max(abs(wtrim[c+1]/wtrim[c] - 1), abs(wcorner[c+1]/wcorner[c] - 1))*100
  let c = c + 1
end
let step_max_pct = vecmax(steps)
let stepa = wtrim[1] - wtrim[0]
let stepb = wtrim[15] - wtrim[14]
if (wtrim[0] < target - stepa) & (wtrim[15] > target + stepb)
  let reach_ok = 1
end

* trimmed code at the corner, window and energy
alterparam code = $&best
reset
tran 20n 40u 0 25n
meas tran tfire when v(fire)=$&half rise=1
meas tran tos when v(os)=$&half fall=1
meas tran twin when v(win)=$&half rise=1
let width_us = (tos - tfire)*1e6
let win_us = (twin - tfire)*1e6
let fire_hold = twin - tfire + 0.5e-6
alterparam fire_width = $&fire_hold
reset
tran 20n 80u 0 25n
meas tran tfall when v(fire)=$&half fall=1
let tidle0 = tfall + 30e-6
let tidle1 = tfall + 40e-6
meas tran iidle avg i(vsup) from=$&tidle0 to=$&tidle1
let idle_na = -iidle*1e9
let tstop = tfall + 2e-6
meas tran qfire integ i(vsup) from=$&tbegin to=$&tstop
let energy_pj = (-qfire - (-iidle)*(tstop - tbegin))*vcorner*1e12

* drift of the trimmed code over temperature and supply
alterparam fire_width=40u
let k = 0
foreach tdrift 0 70
  foreach vdrift 2.7 4.5
    alterparam vbat_set=$vdrift
    reset
    option temp=$tdrift
    tran 20n 40u 0 25n
    let hd = $vdrift/2
    meas tran tfire when v(fire)=$&hd rise=1
    meas tran tos when v(os)=$&hd fall=1
    let drift[k] = abs((tos - tfire)*1e6/target - 1)*100
    let shift[k] = abs((tos - tfire)*1e6/wbest - 1)*100
    let k = k + 1
  end
end
let drift_pct = max(vecmax(drift), abs(width_us/target - 1)*100)
let shift_pct = max(vecmax(shift), abs(width_us/wbest - 1)*100)

print wtrim wcorner
echo "width_us = $&width_us"
echo "code = $&best"
echo "step_max_pct = $&step_max_pct"
echo "reach_ok = $&reach_ok"
echo "drift_pct = $&drift_pct"
echo "shift_pct = $&shift_pct"
echo "win_us = $&win_us"
echo "idle_na = $&idle_na"
echo "energy_pj = $&energy_pj"
echo "code0_us = $&w0"
echo "code15_us = $&w15"
.endc
.end
