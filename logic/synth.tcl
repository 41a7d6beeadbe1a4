# Boadex sequencer synthesis

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

# read the kit cells and the RTL
read_liberty -lib $lib
read_slang -D SYNTHESIS logic/boadex_seq.sv --top boadex_seq

# map to sky130_fd_sc_hd
synth -top boadex_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $lib

# write the netlists
write_verilog -noattr $out/boadex_seq.v
write_json $out/boadex_seq.json
