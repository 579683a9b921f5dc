* knit_counter as an ngspice d_cosim of its RTL in Icarus Verilog, behind a kit buffer on HIT.
*
* Bench part, never part of the IP: same ports as the kit-cell netlist that the flow writes
* (build/counter/knit_counter.spice), so a deck can take either:
*   .subckt knit_counter CLK RST_N HIT TOT0 .. TOT7 VALID VDDD VSSD
*
* - HIT drives a kit sg13g2_buf_1 at transistor level, the counter's real load on HIT; its
*   output, CLK and RST_N go through adc_bridge (threshold vddd/2) into d_cosim.
* - d_cosim runs rtl/knit_counter.sv compiled by
*     iverilog -g2012 -o build/counter/knit_counter.vvp rtl/knit_counter.sv
*   through ngspice's ivlng library. Icarus maps d_cosim's input vector to the module's inputs
*   in declaration order (clk, rst_n, hit) and its output vector to the outputs in declaration
*   order, vectors MSB first (tot[7] .. tot[0], valid).
* - TOT0..TOT7 and VALID come out of dac_bridge at 0 / vddd (vddd/2 while the RTL holds x,
*   i.e. before reset).
* - Delays are set, not left at XSPICE's 1 ns: input bridges 1 ps; d_cosim output 200 ps, about
*   the kit flop's clock-to-Q at tt (sg13g2_dfrbpq_1: 0.16-0.22 ns into 1-20 fF in the typical
*   Liberty); output edges 100 ps. With 10 ps input bridges, a run with a 10 ps maximum step
*   stopped on 'Timestep too small' at the output event after a saturating hit (3 of 3 hit
*   phases) but ran at 20, 50, 100 and 200 ps steps (one phase); with 1 ps it ran at 10 and
*   100 ps steps (3 phases each). ngspice-45, scratch runs at tt.
*
* The deck that includes this file defines .param vddd, includes the kit's MOS models and
* libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice (for sg13g2_buf_1), and is run by signoff,
* which writes the project's root in place of $ROOT.

.subckt knit_counter CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID VDDD VSSD
xhitbuf HITB HIT VDDD VSSD sg13g2_buf_1
ain [CLK RST_N HITB] [d_clk d_rst_n d_hit] knit_counter_in
artl [d_clk d_rst_n d_hit] [d_tot7 d_tot6 d_tot5 d_tot4 d_tot3 d_tot2 d_tot1 d_tot0 d_valid]
+ knit_counter_rtl
aout [d_tot0 d_tot1 d_tot2 d_tot3 d_tot4 d_tot5 d_tot6 d_tot7 d_valid]
+ [TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID] knit_counter_out
.model knit_counter_in adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=1p fall_delay=1p)
.model knit_counter_rtl d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/counter/knit_counter.vvp"] delay=200p)
.model knit_counter_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=100p t_fall=100p)
.ends knit_counter
