lh_dcmp alone: trip current and on delay with a forced current into LX

.param slope=1.35e3 ipeak=1.2m t0=6u tg={t0-40n} rg=100
.param tend={t0+20n+(ipeak+0.3m)/slope}

* battery through 1 ohm, ramped
Vsup vsup 0 pwl(0 0 2u {vdd})
Rbatp vsup vbatp 1
Rbat vsup vbat 1

* HOLD released at 4 us, and the low side opened just before the current arrives, as at the
* end of energizing
Vhold hold_s 0 pwl(0 {vdd} 4u {vdd} 4.02u 0)
Rhold hold_s hold 1k
Vgsn gsn_s 0 pwl(0 {vdd} {tg} {vdd} {tg+20n} 0)
Rgsn gsn_s g_sn {rg}
* FIRE from before the low side opens to the end of the run
Vfire fire 0 pwl(0 0 4.5u 0 4.505u {vdd})

* inductor current, falling at slope (A/s) through zero, and the pads
Ilx 0 lx pwl(0 0 {t0} 0 {t0+20n} {ipeak} {tend} -0.3m)
Cpadlx lx 0 2p

* SN and DN as in lh_power, with DN's substrate PNP, so that the drawn comparator is the only cell
XSN lx g_sn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=900 L=0.5 nf=18 ad=261 as=261 pd=920.88 ps=920.88
XDN lx g_d vbatp vbatp sky130_fd_pr__pfet_g5v0d10v5 W=450 L=0.5 nf=9 ad=130.5 as=130.5 pd=460.44 ps=460.44
XQN 0 vbatp lx sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=11 m=11
XD lx vbatp vbat 0 g_d g_sn hold fire done on lh_dcmp

.control
set num_threads=1
save v(lx) v(vbatp) v(vbat) v(g_d) v(done)

* current at the off edge of G_D, for each slope on the same instance
tran 0.5n 7.6u
let vh = v(vbat)[length(v(vbat))-1]/2
meas tran toff when v(g_d)=vh rise=1 td=6.02u
let trip_ma_1p35 = (1.2m - 1.35e3*(toff - 6.02u))*1e3
echo "trip_ma_1p35 = $&trip_ma_1p35"

alterparam slope=2.25e3
reset
tran 0.5n 7.2u
let vh = v(vbat)[length(v(vbat))-1]/2
meas tran toff when v(g_d)=vh rise=1 td=6.02u
let trip_ma_2p25 = (1.2m - 2.25e3*(toff - 6.02u))*1e3
echo "trip_ma_2p25 = $&trip_ma_2p25"

* on delay: the current is already flowing in SN when the low side opens through 5 kohm, as at
* the end of energizing, and LX flies up onto the body diode
alterparam tg=6.03u
alterparam rg=5k
reset
tran 0.5n 6.3u
let vh = v(vbat)[length(v(vbat))-1]/2
let over = v(lx) - v(vbatp)
meas tran tcross when over=0 rise=1 td=6.02u
meas tran ton when v(g_d)=vh fall=1 td=6.02u
let on_delay_ns = (ton - tcross)*1e9
echo "on_delay_ns = $&on_delay_ns"
.endc
.end
