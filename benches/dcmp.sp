lh_dcmp event bench, one delivery on each pin

.param vpk=0.35 pol=0 tr=10n rg=5k lval=2m smooth=0 plat=0
.param t1=10u t2={t1+9.93u} t3={t2+3u} t4={t3+0.5u}

* battery, ramped, VBATP through 0.5 ohm and VBAT through 10 ohm, with meters on the cell pins
Vsup vsup 0 pwl(0 0 2u {vdd})
Rbatp vsup vbp_s 0.5
Vmp vbp_s vbatp 0
Rbat vsup vbat_s 10
Vmbn vbat_s vbat_n 0
Vmbi vbat_s vbat_i 0
Vmpn vbatp vbatp_n 0
Vmpi vbatp vbatp_i 0

* transducer capacitor at its peak, inductor with its 5 ohm, pads
Cpzt n1 pzt 20n ic={vpk*(1-2*pol)}
Lh n1 n2 {lval}
Rl n2 lx 5
Cpadpz pzt 0 2p
Cpadlx lx 0 2p
Vmnn lx lx_c 0
Vmni pzt pzt_c 0

* gate and HOLD patterns for the delivering pin (a) and the held pin (b)
* As in lh_drv, the delivering pin is grounded again once its DONE rises.
* The loose runs take tanh edges, which set no breakpoint, so the step control alone must find
* them, as in the whole chip. The PWL's breakpoints then lie past the end of the run.
Va ga_p 0 pwl(0 0 {t1+smooth*1m} 0 {t1+tr+smooth*1m} {vdd} {t2+smooth*1m} {vdd} {t2+tr+smooth*1m} 0
+ {t3+smooth*1m} 0 {t3+tr+smooth*1m} {vdd})
Bga ga 0 V = (1 - {smooth}) * v(ga_p) + {smooth} * {vdd} * ((0.5 + 0.5*tanh((time - {t1})/3n))
+ * (0.5 - 0.5*tanh((time - {t2})/3n)) + 0.5 + 0.5*tanh((time - {t3})/3n))
Vb gb 0 pwl(0 {vdd} {t3+40n} {vdd} {t3+40n+tr} 0)
Vha ha 0 pwl(0 {vdd} 3u {vdd} {3u+tr} 0 {t4} 0 {t4+tr} {vdd})
Vhb hb 0 pwl(0 {vdd} {t3+40n} {vdd} {t3+40n+tr} 0)
* FIRE from before energizing until 50 ns before HOLD rises, shared by both comparators
Vfire fire 0 pwl(0 0 {t1-1u} 0 {t1-1u+5n} {vdd} {t4-50n} {vdd} {t4-45n} 0)
Bsn gsn_s 0 V = (1-pol)*max(v(ga), v(done_n)) + pol*v(gb)
Bs1 gs1_s 0 V = pol*max(v(ga), v(done_i)) + (1-pol)*v(gb)
Bhn hold_n 0 V = (1-pol)*v(ha) + pol*v(hb)
Bhi hold_i 0 V = pol*v(ha) + (1-pol)*v(hb)
* 5 kohm gives edges near 20 ns into the switch gates, as lh_drv does
* The false-wake run uses 50 ohm and 2 ns, the edges of a strong low-side buffer.
Rsn gsn_s g_sn {rg}
Rs1 gs1_s g_s1 {rg}
* lh_drv input load on the gate nets, estimate
Cldn g_sn 0 0.2p
Cldi g_s1 0 0.2p

* body-diode plateau on LX, in the plateau runs only
* A current into LX falls at 2.25 mA/us through the trip. Once G_D is high, a source with 10 ohm
* holds LX 0.75 V above VBATP until 1.6 us after the end of energizing, so for at least 1 us
* after the off decision, and then brings it down at 1 mV/ns until DONE rises.
Iplat 0 lx pwl(0 0 {t2+20n} 0 {t2+40n} {1.2m*plat} {t2+40n+1.2m/2.25e3} 0)
Vtgt tgt 0 pwl(0 0.75 {t2+1.6u} 0.75 {t2+2.6u} -0.25)
Bplat 0 lx I = {plat} * (time > {t2} ? 1 : 0) * (time < {t2+2.6u} ? 1 : 0) * (v(g_dn) > v(vbat_s)/2 ? 1 : 0)
+ * (v(done_n) < v(vbat_s)/2 ? 1 : 0) * (v(vbatp) + v(tgt) - v(lx)) / 10

X1 pzt lx vbatp 0 g_s1 g_sn g_dn g_di lh_power
XDN lx_c vbatp_n vbat_n 0 g_dn g_sn hold_n fire done_n on_n lh_dcmp
XDI pzt_c vbatp_i vbat_i 0 g_di g_s1 hold_i fire done_i on_i lh_dcmp
* lh_drv inputs on DONE and ON, estimate
Cdn done_n 0 20f
Cdi done_i 0 20f
Con on_n 0 20f
Coi on_i 0 20f

.control
set num_threads=1
save v(lx) v(pzt) v(vbatp) v(vbat_s) v(g_dn) v(g_di) v(g_sn) v(g_s1) v(done_n) v(done_i) v(on_n) v(on_i)
+ v(xdn.clr) v(xdi.clr) v(xdn.hit) v(xdn.off) v(xdn.arm) v(xdn.ended) v(xdi.hit) v(xdi.off) v(xdi.arm)
+ v(xdi.ended) i(vmp) i(vmbn) i(vmbi) i(vmpn) i(vmpi) i(vmnn) i(vmni)

* idle current of both comparators, 1 ms after the supply ramp, nodes at rest
alterparam vpk=0
reset
tran 10n 1.05m 0 2u uic
let inwin = (time gt 1m)
let iidle = (i(vmbn) + i(vmbi) + i(vmpn) + i(vmpi) + i(vmnn) + i(vmni)) * inwin
let tidle = integ(iidle)
let ntl = length(tidle)
let idle_na = tidle[ntl-1] / 50u * 1e9
echo "idle_na = $&idle_na"

* runs 0 to 3: 0.35 and 1.2 V, each pin; run 4: 1.2 V on LX with 2 ns gate edges
* runs 5 and 6: 1.2 V on LX and 0.35 V on PZT at a loose setting, trtol=7, the default charge
* tolerance and steps of up to 2 us, with gate edges that set no breakpoint
setplot const
let run = 0
while run < 7
  let tmax = 1n
  if run = 0
    alterparam vpk=0.35
    alterparam pol=0
  end
  if run = 1
    alterparam pol=1
  end
  if run = 2
    alterparam vpk=1.2
    alterparam pol=0
  end
  if run = 3
    alterparam pol=1
  end
  if run = 4
    alterparam pol=0
    alterparam tr=2n
    alterparam rg=50
  end
  if run = 5
    alterparam tr=10n
    alterparam rg=5k
    alterparam smooth=1
    option trtol=7
    let tmax = 2u
  end
  if run = 6
    alterparam vpk=0.35
    alterparam pol=1
    let tmax = 2u
  end
  reset
  tran 1n 26.5u 0 $&tmax uic

  let vh = v(vbat_s)[length(v(vbat_s))-1]/2
  let t1 = 10u
  let t2 = t1 + 9.93u
  let t3 = t2 + 3u
  let t4 = t3 + 0.5u
  let odd = run - 2*floor(run/2)
  if run = 5
    let odd = 0
  end
  if run = 6
    let odd = 1
  end
  if odd = 0
    let node = v(lx)
    let gate = v(g_dn)
    let done = v(done_n)
    let on = v(on_n)
    let ibat = i(vmbn)
    let ibp = i(vmpn)
    let inode = i(vmnn)
    let clr_held = v(xdi.clr)
  else
    let node = v(pzt)
    let gate = v(g_di)
    let done = v(done_i)
    let on = v(on_i)
    let ibat = i(vmbi)
    let ibp = i(vmpi)
    let inode = i(vmni)
    let clr_held = v(xdn.clr)
  end

  * rising edges of every latch, ON and DONE of both comparators while the low side energizes
  let n = length(time)
  let energizing = (time gt t1 + 20n) and (time lt t2)
  let en1 = energizing[1,n-1]
  let energize_flips = 0
  let hi = v(xdn.hit) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdn.off) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdn.arm) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdn.ended) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdi.hit) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdi.off) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdi.arm) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = v(xdi.ended) gt vh
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  let hi = (v(on_n) gt vh) or (v(on_i) gt vh) or (v(done_n) gt vh) or (v(done_i) gt vh)
  let energize_flips = energize_flips + mean((hi[1,n-1] gt hi[0,n-2]) * en1) * (n-1)
  echo "energize_flips = $&energize_flips"
  let dt = time[1,n-1] - time[0,n-2]
  let longest_step_ns = vecmax(dt * en1) * 1e9
  echo "longest_step_ns = $&longest_step_ns"

  * The loose runs show the latches alone; their event timing is not judged.
  if run > 4
    let run = run + 1
    continue
  end

  * DONE or ON of either comparator before the delivery
  let early = (time gt 3u) and (time lt t2)
  let wrong = (v(done_n) gt vh) or (v(done_i) gt vh) or (v(on_n) gt vh) or (v(on_i) gt vh)
  let false_done = vecmax(wrong * early)
  echo "false_done = $&false_done"

  * on delay from the node crossing VBATP to G_D at half swing
  let over = node - v(vbatp)
  meas tran tcross when over=0 rise=1 td=19.9u
  meas tran tgate when gate=vh fall=1 td=19.9u
  let on_delay_ns = (tgate - tcross)*1e9
  echo "on_delay_ns = $&on_delay_ns"

  * DONE after the node falls back through the battery, the hand-over's start, and the node's
  * height above VBATP when DONE rises
  meas tran tback when over=0 fall=1 td=20.05u
  meas tran tdone when done=vh rise=1 td=19.9u
  let done_delay_ns = (tdone - tback)*1e9
  echo "done_delay_ns = $&done_delay_ns"
  meas tran hdone find over when done=vh rise=1 td=19.9u
  let done_height_mv = hdone*1e3
  echo "done_height_mv = $&done_height_mv"

  * edges of G_D during the delivery window
  let ev = (time gt 19.9u) and (time lt t3)
  let hi = gate gt vh
  let step = abs(hi[1,n-1] - hi[0,n-2]) * ev[1,n-1]
  let gate_edges = mean(step) * (n-1)
  echo "gate_edges = $&gate_edges"

  * forward and reverse charge through VBATP in the window
  let idel = -i(vmp) * ev
  let fwd = integ(idel * (idel gt 0))
  let rev = integ(-idel * (idel lt 0))
  let nf = length(fwd)
  let reverse_pct = rev[nf-1] / fwd[nf-1] * 100
  echo "reverse_pct = $&reverse_pct"
  let fwd_nc = fwd[nf-1]*1e9
  echo "forward_nc = $&fwd_nc"

  * energy drawn by the active comparator in the window
  let pw = (ibat*v(vbat_s) + ibp*v(vbatp) + inode*node) * ev
  let en = integ(pw)
  let energy_pj = en[nf-1]*1e12
  echo "energy_pj = $&energy_pj"

  * energy outside the delivery window, at the rise of FIRE and from its fall to the end
  let wv = ((time gt t1-1.1u) and (time lt t1-0.5u)) or (time gt t4-0.1u)
  let ew = integ((ibat*v(vbat_s) + ibp*v(vbatp) + inode*node) * wv)
  let nw = length(ew)
  let window_pj = ew[nw-1]*1e12
  echo "window_pj = $&window_pj"

  * stretch of the event window after FIRE falls, on the held comparator
  meas tran tclr when clr_held=vh rise=1 td=23.3u
  let stretch_us = (tclr - (t4-50n))*1e6
  echo "stretch_us = $&stretch_us"

  * DONE high before the hand-over and after FIRE falls, low after HOLD
  meas tran dbefore find done at=22.8u
  meas tran dheld find done at=23.42u
  meas tran dafter find done at=24.4u
  let done_ok = (dbefore gt vh) and (dheld gt vh) and (dafter lt vh)
  echo "done_ok = $&done_ok"
  let run = run + 1
end

* body-diode plateau on LX at 2.7 and 4.5 V, no energy in the transducer
option trtol=7
alterparam tr=10n
alterparam rg=5k
alterparam smooth=0
alterparam vpk=0
alterparam pol=0
alterparam lval=1
alterparam plat=1
let run = 0
while run < 2
  if run = 0
    alterparam vdd=2.7
  else
    alterparam vdd=4.5
  end
  reset
  tran 1n 26.5u 0 1n uic
  let vh = v(vbat_s)[length(v(vbat_s))-1]/2
  let t2 = 19.93u
  meas tran toff when v(g_dn)=vh rise=1 td=19.95u
  let plateau_us = (t2 + 1.6u - toff)*1e6
  echo "plateau_us = $&plateau_us"
  let n = length(time)
  let held = (time gt toff) and (time lt t2 + 1.6u)
  let hi = v(done_n) gt vh
  let plateau_done_edges = mean((hi[1,n-1] gt hi[0,n-2]) * held[1,n-1]) * (n-1)
  echo "plateau_done_edges = $&plateau_done_edges"
  let over = v(lx) - v(vbatp)
  meas tran plateau_v find over at=21.4u
  let plateau_mv = plateau_v*1e3
  echo "plateau_mv = $&plateau_mv"
  meas tran hplat find over when v(done_n)=vh rise=1 td=19.95u
  let plateau_done_height_mv = hplat*1e3
  echo "plateau_done_height_mv = $&plateau_done_height_mv"
  let run = run + 1
end
.endc
.end
