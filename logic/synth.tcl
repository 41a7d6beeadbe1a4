# Boadex logic synthesis

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)
set top $::env(TOP)

# read the kit cells and the RTL
read_liberty -lib $lib
read_slang -D SYNTHESIS logic/$top.sv --top $top

# map to sky130_fd_sc_hd
synth -top $top -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $lib

# write the netlists
write_verilog -noattr $out/$top.v
write_json $out/$top.json
