# Sequencer onto sg13g2_stdcell

set liberty $::env(LIBERTY)

yosys read_slang rtl/wake_seq.sv
yosys hierarchy -top wake_seq
yosys synth -top wake_seq -flatten
yosys dfflibmap -liberty $liberty

# share one inverter among the resets of the flops
yosys opt_merge
yosys opt_clean

yosys abc -liberty $liberty
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_json build/rtl/wake_seq.json
