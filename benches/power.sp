lh_power switch resistance and switch-node capacitance

* supplies and gates
Vbat vbatp 0 {vdd}
Vs1 g_s1 0 {vdd}
Vsn g_sn 0 0
Vdn g_dn 0 0
Vdi g_di 0 {vdd}

* S1 and DN conduct 1 mA, SN and DI are off
Ipzt 0 pzt dc 1m ac 0
Ilx 0 lx dc 1m ac 0
X1 pzt lx vbatp 0 g_s1 g_sn g_dn g_di lh_power

* second copy for the off-state capacitance of LX at half the battery voltage
Vbatc vbatc 0 {vdd}
Vlxc lxc_dc 0 {vdd/2}
Rlxc lxc_dc lxc 1g
Iac 0 lxc dc 0 ac 1
Vpc pzc 0 0
Vgc g_off 0 0
Vgcd g_offd 0 {vdd}
X2 pzc lxc vbatc 0 g_off g_off g_offd g_offd lh_power

.control
set num_threads=1
op
let r_s1 = v(pzt)/1m
let r_dn = (v(lx)-v(vbatp))/1m
echo "r_s1_ohm = $&r_s1"
echo "r_dn_ohm = $&r_dn"
ac lin 1 1meg 1meg
let c_lx = imag(1/v(lxc))/(2*pi*1e6)*1e12

let c_lx_pf = c_lx
echo "c_lx_pf = $&c_lx_pf"
.endc
.end
