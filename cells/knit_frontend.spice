* knit_frontend: the analog part of the KNIT channel, every analog block as transistors.
*
*   IN    strip input (Cf's input side, the discharge sink M2 and M1's drain)
*   INA   the CSA input transistor's gate; knit_channel joins it to IN. It is a port so that a
*         loop bench can put Tian's probe in the IN-INA joint, with Cf and M1 both inside the
*         measured loop (second plan review, case 1)
*   IREF  bench reference current, 10 uA sunk from this pin
*   D0..D5 trim code (D0 the LSB), logic levels 0 / VDDA
*   OUT   CSA output (rests at VREST, falls by Q/Cf); a port for benches
*   HIT   discriminator output, high while OUT is below the threshold VTHR
*
* Wire loads are estimates for a ~150 x 250 um channel (cparasitic, the kit's wire-load
* element): ~0.1 fF/um of minimum-width Metal2/3 over substrate and neighbours.
.subckt knit_frontend IN INA IREF D0 D1 D2 D3 D4 D5 OUT HIT VDDA VSSA
XCORE IN INA OUT VREST IDIS VTOP VBP VBPC VBN VBNC VDDA VSSA knit_core
XDISC OUT VTHR HIT IDISC VDDA VSSA knit_disc
XDAC D0 D1 D2 D3 D4 D5 VTOP VTHR IDAC VDDA VSSA knit_trimdac
XBIAS IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC VTOP VDDA VSSA knit_bias
* estimated wire loads on the long nets between blocks
XW1 IN VSSA cparasitic c=20f      ; IN: core to channel pad, ~150 um
XW2 OUT VSSA cparasitic c=15f     ; OUT: core to discriminator, ~100 um
XW3 VTHR VSSA cparasitic c=10f    ; VTHR: DAC to discriminator, ~80 um
XW4 VREST VSSA cparasitic c=25f   ; VREST: bias to core and DAC, ~200 um
XW5 HIT VSSA cparasitic c=15f     ; HIT: discriminator to counter and pin, ~100 um
XW6 IDISC VSSA cparasitic c=15f   ; bias current lines, ~150 um each
XW7 IDAC VSSA cparasitic c=15f
XW8 IDIS VSSA cparasitic c=15f
XW9 VBP VSSA cparasitic c=15f     ; bias gate lines to the core, ~150 um each
XW10 VBPC VSSA cparasitic c=15f
XW11 VBN VSSA cparasitic c=15f
XW12 VBNC VSSA cparasitic c=15f
.ends knit_frontend
