quiescent current between events, sequencer as its mapped kit-cell netlist
.param vbat_run={vdd} vaon_run={vdd_aon} idrive=0 tshift=2.5m
.option trtol=1 noopiter
.include $ROOT/benches/harvest_fixture.sp
.include $ROOT/spice/leeharv.spice
.include $ROOT/build/rtl/lh_seq.spice

* released from reset at 0.5 ms; no drive, so the chip waits for a peak
Vreset reset_src 0 pwl(0 0 0.5m 0 0.50002m {vaon_run})
Vtest test_src 0 0
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0

.control
set num_threads=1
tran 1u 6m 0 20u
meas tran battery_p_a avg i(vbatp) from=5m to=6m
meas tran battery_a avg i(vbat) from=5m to=6m
meas tran rail_a avg i(vaon) from=5m to=6m
let iq_na = -(battery_p_a + battery_a + rail_a)*1e9
let ibat_na = -(battery_p_a + battery_a)*1e9
let iaon_na = -rail_a*1e9
* the restart hold must be over in the window, or no figure is printed
meas tran hold_v max v(xchip.xdrive.restart_hold) from=5m to=6m
if hold_v < 0.5
  print iq_na ibat_na iaon_na
else
  echo "quiescent: the restart hold is still on in the window"
end
.endc
.end
