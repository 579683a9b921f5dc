.subckt knit_frontend IN INA IREF D0 D1 D2 D3 D4 D5 LCOMP OUT HIT VDDA VSSA
XCORE IN INA OUT OUT VREST IDIS VTOP VTOP HOLD LCOMP LHOLD POR VBP VBPC VBN VBNC VDDA VSSA knit_core
XDISC OUT VTHR HIT HOLD LHOLD POR IDISC VDDA VSSA knit_disc
XDAC D0 D1 D2 D3 D4 D5 VTOP VTHR IDAC VDDA VSSA knit_trimdac
XBIAS IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC VTOP VTHR POR VDDA VSSA knit_bias

* ESTIMATED WIRE LOADS BETWEEN BLOCKS, ~0.1 FF/UM OF METAL2/3
XW1 IN VSSA cparasitic c=20f       ; core to channel pad, ~150 um
XW2 OUT VSSA cparasitic c=15f      ; core to discriminator, ~100 um
XW3 VTHR VSSA cparasitic c=10f     ; DAC to discriminator, ~80 um
XW4 VREST VSSA cparasitic c=25f    ; bias to core, ~200 um
XW5 HIT VSSA cparasitic c=15f      ; discriminator to counter and pin, ~100 um
XW6 IDISC VSSA cparasitic c=15f    ; bias lines, ~150 um each
XW7 IDAC VSSA cparasitic c=15f
XW8 IDIS VSSA cparasitic c=15f
XW9 VBP VSSA cparasitic c=15f
XW10 VBPC VSSA cparasitic c=15f
XW11 VBN VSSA cparasitic c=15f
XW12 VBNC VSSA cparasitic c=15f
XW13 VTOP VSSA cparasitic c=15f    ; core to DAC, ~100 um
XW14 HOLD VSSA cparasitic c=10f    ; discriminator to core, ~100 um
XW15 LHOLD VSSA cparasitic c=10f
XW16 POR VSSA cparasitic c=20f     ; bias to core, ~200 um
XW17 LCOMP VSSA cparasitic c=20f   ; pin to core
.ends knit_frontend
