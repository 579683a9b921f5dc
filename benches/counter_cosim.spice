* The RTL in Icarus through d_cosim, with the ports of the kit-cell netlist, so a deck can take
* either. Icarus maps the vectors to the module's ports in declaration order, MSB first.
.subckt knit_counter CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID VDDD VSSD
xhitbuf HITB HIT VDDD VSSD sg13g2_buf_1     ; the counter's real load on HIT
ain [CLK RST_N HITB] [d_clk d_rst_n d_hit] knit_counter_in
artl [d_clk d_rst_n d_hit] [d_tot7 d_tot6 d_tot5 d_tot4 d_tot3 d_tot2 d_tot1 d_tot0 d_valid]
+ knit_counter_rtl
aout [d_tot0 d_tot1 d_tot2 d_tot3 d_tot4 d_tot5 d_tot6 d_tot7 d_valid]
+ [TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID] knit_counter_out

* BRIDGES AND RTL
* Delays are set, not left at XSPICE's 1 ns. The 1 ps input bridges avoid 'timestep too small'
* after a saturating hit, and 200 ps out of the RTL is about the kit flop's clock-to-Q at tt.
.model knit_counter_in adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=1p fall_delay=1p)
.model knit_counter_rtl d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/counter/knit_counter.vvp"] delay=200p)
.model knit_counter_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=100p t_fall=100p)
.ends knit_counter
