yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set json $::env(JSON)

# READ
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

# MAP
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# TIE AND BUFFER
# Two outputs on one net need a buffer each, since a SPICE port cannot alias another port.
splitnets
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr $netlist
write_json $json
