.subckt knit_core IN INA OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR VBP VBPC VBN VBNC VDDA VSSA
* INA, the input gate, is joined to IN outside the core, and OUTS to OUT, so a loop probe can sit in either joint
X1 IN INA OUT VBP VBPC VBN VBNC POR PORB VDDA VSSA knit_csa
X2 IN OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR PORB VDDA VSSA knit_discharge
.ends knit_core
