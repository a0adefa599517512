yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/sequencer

# read_slang folds the clock-gate latch's clear into its enable and data logic, while the
# native reader keeps it as an asynchronous clear that maps onto one sg13g2_dllrq_1
read_verilog -sv rtl/sequencer.sv
synth -top sequencer -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

tee -q -o build/sequencer/sequencer_stat.txt stat -liberty $liberty
write_json build/sequencer/sequencer.json
