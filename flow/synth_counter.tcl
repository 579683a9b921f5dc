# Synthesis of rtl/knit_counter.sv onto the IHP SG13G2 standard cells (typical Liberty,
# 1.2 V, 25 C). Run from the project's root, with TMPDIR=/tmp for abc's scratch files:
#   mkdir -p build/counter && TMPDIR=/tmp yosys -q -l build/counter/synth.log -c flow/synth_counter.tcl
# Writes build/counter/knit_counter.v (gate-level Verilog), build/counter/knit_counter.json
# (read by flow/counter_spice.py for the SPICE netlist) and build/counter/cells.txt (stat).
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/counter

read_slang rtl/knit_counter.sv --top knit_counter
read_liberty -lib $lib
hierarchy -check -top knit_counter
synth -top knit_counter -flatten
dfflibmap -liberty $lib
opt_clean
abc -liberty $lib
opt_clean -purge
# constant drivers become tie cells; any wire-to-wire assign becomes a kit buffer, so every
# port is driven by a cell pin of its own in the SPICE netlist
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/cells.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/knit_counter.v
write_json $out/knit_counter.json
