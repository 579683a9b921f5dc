* knit_discharge: KNIT constant-current discharge of the CSA feedback capacitor.
*
* Ports: IN OUT VREST IDIS VDDA VSSA
*   IN    CSA input node (Cf's input side): M2 sinks ID ~50 nA from it at all times; M1 feeds it.
*   OUT   CSA output: M1's source.
*   VREST rest level of OUT (from knit_bias): Mrep's source.
*   IDIS  discharge reference: knit_bias SOURCES ~0.5 uA (10 x ID) into this pin, a PMOS mirror
*         from VDDA; here it flows into the reference diode MDR/MDRC (10 units of M2) to VSSA.
*         The pin sits at the diode's Vgs (~0.2-0.3 V).
*
* Operation: M2 (with its self-cascode M2C) pulls ID = IDIS/10 from IN at all times. At rest M1
* (PMOS, drain IN, source OUT, gate VG, well at VDDA) carries the same ID, so M1's Vsg equals that
* of Mrep (its 10x twin, diode-connected, source at VREST, carrying 10 x ID): OUT rests at VREST.
* When a charge pulls OUT down, M1's source falls and M1 turns off over ~Ut (source-driven, well
* fixed: DR-4), so Cf is discharged by ID alone and OUT returns linearly at ID/Cf.
* ID from the schematic (loop bench operating point): 51 / 46 / 57 nA at tt / ss_cold / ff_hot
* (IDIS 0.50 / 0.44 / 0.54 uA).
* Sizes cite build/gmid/{nmos,pmos}_tt.csv.
.subckt knit_discharge IN OUT VREST IDIS VDDA VSSA

* --- discharge sink M2: ~50 nA, NMOS w=1u l=4u (0.05 uA/um at L = 4 um: weak inversion, gm/ID
* ~23-27), long for 1/f noise and matching (4 um^2). Its self-cascode M2C (gate on M2's gate,
* W/L 20 x M2's) holds M2's drain at ~50-65 mV and raises the sink's output resistance; the pair
* needs IN >= ~0.2 V (IN is 0.21 V at ff_hot, 0.34 V at ss_cold).
XM2  N2 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XM2C IN VGN2 N2 VSSA sg13_lv_nmos w=2.5u l=0.5u
* --- reference diode: 10 units of the same self-cascode pair, diode-connected at IDIS (m = 10:
* the layout draws them as 10 units around M2 in common centroid), so ID = IDIS/10. Ten units
* rather than one: the 0.5 uA reference charges M2's 2.2 pF gate filter 10 x faster at power-up
* (with a 50 nA reference it took ~9 us to reach 0.2 V: powerup bench) and carries a tenth of the
* noise into M2's gate.
XMDR  NDR IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u m=10
XMDRC IDIS IDIS NDR VSSA sg13_lv_nmos w=2.5u l=0.5u m=10
* M2's gate low-pass (DR-3): rppd ~300 kOhm + cap_cmim ~2.2 pF to VSSA, ~240 kHz at tt
* (<= 300 kHz at the bcs corner).
XRG2 IDIS VGN2 VSSA rppd w=0.5u l=48u b=11
XCG2 VGN2 VSSA cap_cmim w=38u l=38u

* --- Mrep's sink: 10 x ID (~0.5 uA), ten copies of the M2 pair on the reference's own node
* (m = 10: one mismatch draw; their error only moves the rest by Ut ln(ratio)).
XM3  N3 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u m=10
XM3C VGR IDIS N3 VSSA sg13_lv_nmos w=2.5u l=0.5u m=10

* --- M1 and its twin Mrep (PMOS, wells at VDDA).
* M1: w=2u l=2u at 50 nA (0.025 uA/um at L = 2 um: weak inversion, gm/ID ~27 at tt), so M1's knee
* is ~Ut (DR-4); W/L = 1 lets IN follow OUT through M1 at power-up.
XM1   IN VG OUT VDDA sg13_lv_pmos w=2u l=2u
* Mrep: M1 x 10 (m = 10), diode at VGR, 10 x ID: the same density as M1, so Vsg(M1) = Vsg(Mrep).
XMREP VGR VGR VREST VDDA sg13_lv_pmos w=2u l=2u m=10
* VG low-pass and decoupling (DR-3): rppd ~300 kOhm + cap_cmim ~2.2 pF to VSSA, ~240 kHz at tt;
* the cap also holds VG against M1's gate charge when OUT falls.
XRVG VGR VG VSSA rppd w=0.5u l=48u b=11
XCVG VG VSSA cap_cmim w=38u l=38u

* --- estimated wire loads (schematic only)
XWIDIS IDIS VSSA cparasitic c=10f
XWVG   VG   VSSA cparasitic c=5f
XWVGR  VGR  VSSA cparasitic c=5f
.ends knit_discharge
