# Wake-up sequencer to kit cells. LIB is the typical Liberty of the kit's standard cells.
yosys -import
set lib $::env(LIB)

read_slang rtl/wake_sequencer.sv
synth -top wake_sequencer -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o build/wake_sequencer.stat stat -liberty $lib
write_json build/wake_sequencer.json
write_verilog -noattr build/wake_sequencer.v
