.subckt knit_channel IN IREF D0 D1 D2 D3 D4 D5 LCOMP CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6
+ TOT7 VALID VDDA VSSA VDDD VSSD
* The bench brings knit_counter, as kit cells (power) or as RTL in d_cosim (chain).
XFE IN IN IREF D0 D1 D2 D3 D4 D5 LCOMP OUT HIT VDDA VSSA knit_frontend
XCNT CLK RST_N HIT TOT0 TOT1 TOT2 TOT3 TOT4 TOT5 TOT6 TOT7 VALID VDDD VSSD knit_counter
.ends knit_channel
