yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_liberty -lib $liberty
read_slang rtl/rx_wake.sv rtl/rx_decode.sv rtl/rx_track.sv rtl/rx_logic.sv --top rx_logic
hierarchy -check -top rx_logic

synth -top rx_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
check -assert

# the clock gates and the capture flop are instantiated, not inferred, and must survive
select -assert-count 3 t:sky130_fd_sc_hd__dlclkp_1
select -assert-count 1 t:sky130_fd_sc_hd__dfbbp_1
select -assert-none t:$*
stat -liberty $liberty

write_json $netlist
