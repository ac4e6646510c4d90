lh_dcmp latches with the node free for a half-cycle, long steps and kicks

* battery, ramped, VBATP through 0.5 ohm and VBAT through 10 ohm
Vsup vsup 0 pwl(0 0 2u {vdd})
Rbatp vsup vbatp 0.5
Rbat vsup vbat 10

* transducer at 1.2 V peaks, PZT held by S1, LX free after 50 us
Cpzt n1 pzt 20n ic=0
Ipzt pzt n1 sin(0 7.54u 100 50u)
Lh n1 n2 2m
Rl n2 lx 5
Cpadpz pzt 0 2p
Cpadlx lx 0 2p

* LX released at 50 us as lh_drv releases a held pin, a fast drop to near the threshold and
* then 100 mV/us, so that the ringing current of the supply ramp does not throw the pin
Vgsn gsn_s 0 pwl(0 {vdd} 50u {vdd} 50.02u 1.3 63u 0)
Rgsn gsn_s g_sn 5k
Cldn g_sn 0 0.2p
Vhold hold 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vfire fire 0 0

* kicks on the comparator's VSS through 1 ohm, 0.3 V for 20 ns each way
Vkick vkick 0 pwl(0 0 1.5m 0 1.502m 0.3 1.52m 0.3 1.522m 0 3m 0 3.002m -0.3 3.02m -0.3 3.022m 0)
Rkick vkick vss_c 1

* supply bounce on the comparator's VBAT, a 0.5 V dip for 0.1 us and a 0.5 V rise for 20 ns
Vbounce vbat vbat_c pwl(0 0 1m 0 1.0001m 0.5 1.0002m 0.5 1.0003m 0 2.5m 0 2.5002m -0.5 2.5202m -0.5 2.5204m 0)

* 1 V steps of the free node through 1 pF
Vstep vstep 0 pwl(0 0 2.2m 0 2.202m 1 4m 1 4.002m 0)
Cstep vstep lx 1p

X1 pzt lx vbatp 0 vbat g_sn g_dn vbat lh_power
XDN lx vbatp vbat_c vss_c g_dn g_sn hold fire done on lh_dcmp
* lh_drv inputs on DONE and ON, estimate
Cdn done 0 20f
Con on 0 20f

.option trtol=7
.control
set num_threads=1
save v(vss_c) v(lx) v(vbat) v(done) v(on) v(xdn.hit) v(xdn.off) v(xdn.arm) v(xdn.ended)
tran 1u 5.1m 0 50u uic

* rising edges of ON, DONE and every latch output, against the cell's own VSS
let vh = v(vbat)[length(v(vbat))-1]/2
let n = length(time)
let idle_flips = 0
let sig = v(on) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
let sig = v(done) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
let sig = v(xdn.hit) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
let sig = v(xdn.off) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
let sig = v(xdn.arm) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
let sig = v(xdn.ended) - v(vss_c)
let hi = sig gt vh
let idle_flips = idle_flips + mean((hi[1,n-1] - hi[0,n-2]) gt 0) * (n-1)
echo "idle_flips = $&idle_flips"

* longest step taken, to show that the run used long steps
let dt = time[1,n-1] - time[0,n-2]
let max_step_us = vecmax(dt)*1e6
echo "max_step_us = $&max_step_us"
.endc
.end
