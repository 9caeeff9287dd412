yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQ_OUT)

read_liberty -lib $lib
read_slang rtl/tabis_seq.sv
hierarchy -check -top tabis_seq
synth -top tabis_seq -flatten

# FLOPS AND GATES
# Scan, enable and plain flops are kept out so every state bit gets the kit's async-reset flop.
dfflibmap -liberty $lib -dont_use *sdf* -dont_use *edf* -dont_use *dfxtp* -dont_use *dfxbp* -dont_use *dfbbn* -dont_use *dfbbp* -dont_use *dfrbp* -dont_use *dfsbp*
opt -purge
abc -liberty $lib -dont_use *sdf* -dont_use *lpflow* -dont_use *clkinv* -dont_use *probe* -dont_use *clkbuf* -dont_use *dly*
opt_clean -purge

check -assert
select -assert-none t:$*
select -assert-none t:*sdf* t:*dfxtp* t:*dlx* t:*dlr*
tee -o $out/tabis_seq.stat stat -liberty $lib
write_json $out/tabis_seq.json
write_verilog -noattr $out/tabis_seq.v
