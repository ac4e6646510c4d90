shifters delay, static current and missing 1.8 V rail
.param aon_on=1 vbat_set={vdd}

* battery, shifter rail and cell rail
Vsup vsrc 0 pwl(0 0 2u {vbat_set})
Rsup vsrc vbat 10
Vload lsrc 0 pwl(0 0 2u {vbat_set})
Rload lsrc vload 10
Vaon asrc 0 pwl(0 0 2u {vdd_aon*aon_on} 100u {vdd_aon*aon_on} 110u 0)
Raon asrc vaon 10
Vcell csrc 0 pwl(0 0 2u {vdd_aon*aon_on} 100u {vdd_aon*aon_on} 110u 0)
Rcell csrc vcell 10
Vaonr aonr 0 {vdd_aon}
Raonr aonr 0 1meg

* input edges into the driving cell
Vin insrc 0 pwl(0 0 20u 0 20.002u {vdd_aon} 40u {vdd_aon} 40.002u 0 50u 0 50.002u {vdd_aon})
Rin insrc ina 1k
Xdrv ina 0 0 vcell vcell in sky130_fd_sc_hd__buf_2

Xup in out outb vaon vbat 0 lh_lsup

* three gate loads on each output
XLPA1 la1 out vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA1 la1 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPA2 la2 out vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA2 la2 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPA3 la3 out vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNA3 la3 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB1 lb1 outb vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB1 lb1 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB2 lb2 outb vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB2 lb2 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB3 lb3 outb vload vload sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB3 lb3 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire-load estimates
Cwout out 0 10f
Cwoutb outb 0 10f

* down shifter from the battery-level output into a cell
Xdn out dnout vaon 0 lh_lsdn
Xrcv dnout 0 0 vcell vcell rcv sky130_fd_sc_hd__inv_1
Cwdn dnout 0 5f

.control
set num_threads=1
save in out outb dnout vbat vaon aonr vsup#branch vaon#branch

tran 10p 60u 0 1n
meas tran vbat_v find v(vbat) at=40u
meas tran vaon_v find v(aonr) at=40u
let hb = vbat_v/2
let ha = vaon_v/2
set hbs = "$&hb"
set vbs = "$&vbat_v"

* delays
meas tran t_in_r when v(in)=$&ha rise=1
meas tran t_out_r when v(out)=$&hb rise=1
meas tran t_outb_f when v(outb)=$&hb fall=1
meas tran t_dn_r when v(dnout)=$&ha rise=1
meas tran t_in_f when v(in)=$&ha fall=1
meas tran t_out_f when v(out)=$&hb fall=1
meas tran t_outb_r when v(outb)=$&hb rise=2
meas tran t_dn_f when v(dnout)=$&ha fall=1
let up_rise_ns = (t_out_r - t_in_r)*1e9
let up_fall_ns = (t_out_f - t_in_f)*1e9
let upb_rise_ns = (t_outb_r - t_in_f)*1e9
let upb_fall_ns = (t_outb_f - t_in_r)*1e9
let dn_rise_ns = (t_dn_r - t_out_r)*1e9
let dn_fall_ns = (t_dn_f - t_out_f)*1e9

* static current, input low then high
meas tran ibat_lo avg i(vsup) from=10u to=19u
meas tran iaon_lo avg i(vaon) from=10u to=19u
meas tran ibat_hi avg i(vsup) from=30u to=39u
meas tran iaon_hi avg i(vaon) from=30u to=39u
let static_low_na = -(ibat_lo + iaon_lo)*1e9
let static_high_na = -(ibat_hi + iaon_hi)*1e9

echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "upb_rise_ns = $&upb_rise_ns"
echo "upb_fall_ns = $&upb_fall_ns"
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "static_low_na = $&static_low_na"
echo "static_high_na = $&static_high_na"

* battery energy and peak current of each edge at 2.7 and 4.5 V, the charge within 2 us of the
* edge less the static current
setplot const
let energies = vector(4)
let peaks = vector(4)
let k = 0
foreach vb 2.7 4.5
  alterparam vbat_set=$vb
  reset
  tran 10p 60u 0 1n
  meas tran i_static avg i(vsup) from=10u to=19u
  meas tran q_rise integ i(vsup) from=19.5u to=21.5u
  meas tran q_fall integ i(vsup) from=39.5u to=41.5u
  meas tran i_rise min i(vsup) from=19.5u to=21.5u
  meas tran i_fall min i(vsup) from=39.5u to=41.5u
  let energies[k] = -(q_rise - i_static*2u)*$vb*1e12
  let energies[k + 1] = -(q_fall - i_static*2u)*$vb*1e12
  let peaks[k] = -i_rise*1e6
  let peaks[k + 1] = -i_fall*1e6
  let k = k + 2
end
let energy_rise_2v7_pj = energies[0]
let energy_fall_2v7_pj = energies[1]
let energy_rise_4v5_pj = energies[2]
let energy_fall_4v5_pj = energies[3]
let peak_4v5_ua = max(peaks[2], peaks[3])
echo "energy_rise_2v7_pj = $&energy_rise_2v7_pj"
echo "energy_fall_2v7_pj = $&energy_fall_2v7_pj"
echo "energy_rise_4v5_pj = $&energy_rise_4v5_pj"
echo "energy_fall_4v5_pj = $&energy_fall_4v5_pj"
echo "peak_4v5_ua = $&peak_4v5_ua"
alterparam vbat_set=$vbs

* rail lost while the input was high
reset
tran 20n 15m 0 5u
meas tran out_lost find v(out) at=15m
meas tran outb_lost find v(outb) at=15m
meas tran t_safe when v(out)=$hbs fall=2
let safe_ms = (t_safe - 110u)*1e3
echo "safe_ms = $&safe_ms"
set out_lost = "$&out_lost"
set outb_lost = "$&outb_lost"

* battery rises with the rail absent
alterparam aon_on=0
reset
tran 20n 2m 0 2u
meas tran out_up find v(out) at=2m
meas tran outb_up find v(outb) at=2m
let vdd_off_out_v = max($out_lost, out_up)
let vdd_off_outb_v = min($outb_lost, outb_up)
echo "vdd_off_out_v = $&vdd_off_out_v"
echo "vdd_off_outb_v = $&vdd_off_outb_v"

.endc
.end
