yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_liberty -lib $liberty
read_slang rtl/rx_wake.sv --top rx_wake
hierarchy -check -top rx_wake

synth -top rx_wake -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
check -assert

# the clock gate is instantiated, not inferred, and must survive
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none t:$*
stat -liberty $liberty

write_json $netlist
