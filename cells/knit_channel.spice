* knit_channel: the KNIT channel top, ports as in the plan ("KNIT architecture: blocks, ports and budgets", section 2).
*
* The analog front end (knit_frontend) and the ToT counter (knit_counter: CLK RST_N HIT TOT0..TOT7
* VALID VDDD VSSD). The counter's netlist is not included here: `make counter` synthesises
* rtl/knit_counter.sv onto the kit's cells as build/counter/knit_counter.spice, which the power bench
* includes; the chain bench includes benches/counter_cosim.spice, the same ports around the RTL in
* Icarus behind a kit buffer. INA joins IN here, outside the core.
.subckt knit_channel IN IREF D0 D1 D2 D3 D4 D5 CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6
+ TOT7 VALID VDDA VSSA VDDD VSSD
XFE IN IN IREF D0 D1 D2 D3 D4 D5 OUT HIT VDDA VSSA knit_frontend
XCNT CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID VDDD VSSD knit_counter
.ends knit_channel
