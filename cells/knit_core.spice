* knit_core: the drawn KNIT core, the CSA and its constant-current discharge.
*
* Ports: IN INA OUT VREST IDIS VBP VBPC VBN VBNC VDDA VSSA
*   IN, INA, OUT, VBP, VBPC, VBN, VBNC as knit_csa; VREST, IDIS as knit_discharge.
*   INA is the input transistor's gate: joined to IN by a wire outside the core (knit_channel and
*   every bench but loop, which puts its loop-gain probe in the IN-INA joint).
.subckt knit_core IN INA OUT VREST IDIS VTOP VBP VBPC VBN VBNC VDDA VSSA
X1 IN INA OUT VBP VBPC VBN VBNC VDDA VSSA knit_csa
X2 IN OUT VREST IDIS VTOP VDDA VSSA knit_discharge
.ends knit_core
