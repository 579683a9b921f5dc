yosys -import

# INPUTS
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/counter

# SYNTHESIS
read_slang rtl/knit_counter.sv --top knit_counter
read_liberty -lib $lib
hierarchy -check -top knit_counter
synth -top knit_counter -flatten
dfflibmap -liberty $lib
opt_clean
abc -liberty $lib
opt_clean -purge
# Constants become tie cells and each wire-to-wire assign a kit buffer, so every port of the
# SPICE netlist has a cell pin of its own.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# OUTPUTS
tee -o $out/cells.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/knit_counter.v
write_json $out/knit_counter.json
