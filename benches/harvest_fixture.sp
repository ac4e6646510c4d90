* harvest fixture: transducer, inductor, battery, 1.8 V rail and pins of leeharv
* The deck sets vbat_run, vaon_run, idrive and tshift, and drives RESET_N,
* TEST_FIRE and TRIM0 to TRIM3.

* battery: VBATP and VBAT are joined at the cell, so two leads of one battery
Vbatp battery_p 0 pwl(0 0 100u {vbat_run})
Rbatp battery_p VBATP 0.5
Vbat battery 0 pwl(0 0 100u {vbat_run})
Rbat battery VBAT 10
Vaon rail 0 pwl(0 0 100u {vaon_run})
Raon rail VDD 10

* transducer and inductor, off chip
Cpzt PZT xdcr 20n
Ipzt PZT xdcr sin(0 {idrive} 100 {tshift})
Lharv xdcr lx_esr 2m
Resr lx_esr LX 5
Cpad_pzt PZT 0 2p
Cpad_lx LX 0 2p

* control pins through 1 kohm
Rreset reset_src RESET_N 1k
Rtest test_src TEST_FIRE 1k
Rtrim0 trim0_src TRIM0 1k
Rtrim1 trim1_src TRIM1 1k
Rtrim2 trim2_src TRIM2 1k
Rtrim3 trim3_src TRIM3 1k
Ctest_out TEST_OUT 0 2p

Xchip PZT LX VBATP VBAT VDD 0 RESET_N TRIM0 TRIM1 TRIM2 TRIM3 TEST_FIRE TEST_OUT leeharv
