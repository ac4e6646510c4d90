# Synthesis of lh_seq onto sky130_fd_sc_hd, for the transistor-level benches
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

yosys read_verilog -sv rtl/lh_seq.sv
yosys synth -top lh_seq -flatten
yosys dfflibmap -liberty $lib
# one clear for FIRE and ARMED: dfflibmap builds it for each flop, and abc would map both copies
yosys opt_merge
yosys abc -liberty $lib -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys stat -liberty $lib
yosys write_verilog -noattr $out/lh_seq.v
yosys write_json $out/lh_seq.json
