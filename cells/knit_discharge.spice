.subckt knit_discharge IN OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR PORB VDDA VSSA

* DISCHARGE SINK M2
* With LCOMP low VGM is M2's gate filter from IDIS. With LCOMP high the leakage loop holds VGM, so
* M2 takes ID and the strip's leakage, and the loop starts from ID.
XM2   N2 VGM VSSA VSSA sg13_lv_nmos w=1u l=4u     ; 0.05 uA/um, weak inversion, long for 1/f and matching
XM2C  IN VGM N2 VSSA sg13_lv_nmos w=5u l=1u     ; self-cascode, 1%/100 mV at its drain, works down to IN = 0.15 V

* REFERENCE, TEN UNITS OF THE M2 PAIR
XMR1  NR1 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC1 IDIS IDIS NR1 VSSA sg13_lv_nmos w=5u l=1u
XMR2  NR2 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC2 IDIS IDIS NR2 VSSA sg13_lv_nmos w=5u l=1u
XMR3  NR3 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC3 IDIS IDIS NR3 VSSA sg13_lv_nmos w=5u l=1u
XMR4  NR4 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC4 IDIS IDIS NR4 VSSA sg13_lv_nmos w=5u l=1u
XMR5  NR5 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC5 IDIS IDIS NR5 VSSA sg13_lv_nmos w=5u l=1u
XMR6  NR6 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC6 IDIS IDIS NR6 VSSA sg13_lv_nmos w=5u l=1u
XMR7  NR7 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC7 IDIS IDIS NR7 VSSA sg13_lv_nmos w=5u l=1u
XMR8  NR8 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC8 IDIS IDIS NR8 VSSA sg13_lv_nmos w=5u l=1u
XMR9  NR9 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC9 IDIS IDIS NR9 VSSA sg13_lv_nmos w=5u l=1u
XMR10  NR10 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMRC10 IDIS IDIS NR10 VSSA sg13_lv_nmos w=5u l=1u

* M2 AND THRESHOLD-TOP SINK GATE FILTER, 120 KHZ
* In LCOMP high XSGM opens, and XCGM alone becomes the leakage loop's integrator.
XRG2  IDIS VGN2 VSSA rppd w=0.5u l=48u b=11
XCG2  VGN2 VSSA cap_cmim w=38u l=38u
XSGM  VGN2 RST VGM VSSA sg13_lv_nmos w=0.3u l=0.13u
XCGM  VGM VSSA cap_cmim w=38u l=38u

* LEAKAGE LOOP, OUT'S REST AGAINST VTOP
* VGM rises while OUT sits under VTOP. Held, the pair's second gate SB sits on VTOP, so the
* integrator stops with every current of the amplifier still flowing. OUTS is OUT, joined outside
* the core, so a probe can break the loop there.
XLA   DA VTOP TL VSSA sg13_lv_nmos w=4u l=2u        ; 8 um2 a side: the offset is a gain error of Vos / 31 mV
XLB   DB SB TL VSSA sg13_lv_nmos w=4u l=2u
XLT   TL VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u       ; ~50 nA: ~45 kHz crossover at ID
XLPA  DA DA VDDA VDDA sg13_lv_pmos w=2u l=4u
XLPO  VGM DA VDDA VDDA sg13_lv_pmos w=2u l=4u
XLPB  DB DB VDDA VDDA sg13_lv_pmos w=2u l=4u
XLPC  DN DB VDDA VDDA sg13_lv_pmos w=2u l=4u
XLNM  NM DN VSSA VSSA sg13_lv_nmos w=1u l=8u
XLNMC DN DN NM VSSA sg13_lv_nmos w=5u l=1u
XLNO  NO DN VSSA VSSA sg13_lv_nmos w=1u l=8u
XLNOC VGM DN NO VSSA sg13_lv_nmos w=5u l=1u       ; self-cascodes, so VGM's low drain leaves no offset
XSBO  SB ENB OUTS VDDA sg13_lv_pmos w=0.6u l=0.13u
XSBT  SB EN VTOP VDDA sg13_lv_pmos w=0.6u l=0.13u

* LOOP CONTROL
* RST = LCOMP low or POR: VGM is on M2's filter again. EN = loop running, neither reset nor held.
XIPN  PORB POR VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIPP  PORB POR VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRSN1 RST LCOMP RSN VSSA sg13_lv_nmos w=0.3u l=0.13u
XRSN2 RSN PORB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XRSP1 RST LCOMP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRSP2 RST PORB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XENP1 ENP RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XENP2 EN LHOLD ENP VDDA sg13_lv_pmos w=0.6u l=0.13u
XENN1 EN RST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XENN2 EN LHOLD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XEBN  ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XEBP  ENB EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* POWER-ON ASSIST
* POR shorts the gate filter of M2 and the threshold-top sinks for the first microseconds.
XAG2  IDIS POR VGN2 VSSA sg13_lv_nmos w=0.3u l=0.13u

* MREP SINK, TEN UNITS ON THE REFERENCE
XMS1  NS1 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC1 VGR IDIS NS1 VSSA sg13_lv_nmos w=5u l=1u
XMS2  NS2 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC2 VGR IDIS NS2 VSSA sg13_lv_nmos w=5u l=1u
XMS3  NS3 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC3 VGR IDIS NS3 VSSA sg13_lv_nmos w=5u l=1u
XMS4  NS4 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC4 VGR IDIS NS4 VSSA sg13_lv_nmos w=5u l=1u
XMS5  NS5 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC5 VGR IDIS NS5 VSSA sg13_lv_nmos w=5u l=1u
XMS6  NS6 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC6 VGR IDIS NS6 VSSA sg13_lv_nmos w=5u l=1u
XMS7  NS7 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC7 VGR IDIS NS7 VSSA sg13_lv_nmos w=5u l=1u
XMS8  NS8 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC8 VGR IDIS NS8 VSSA sg13_lv_nmos w=5u l=1u
XMS9  NS9 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC9 VGR IDIS NS9 VSSA sg13_lv_nmos w=5u l=1u
XMS10  NS10 IDIS VSSA VSSA sg13_lv_nmos w=1u l=4u
XMSC10 VGR IDIS NS10 VSSA sg13_lv_nmos w=5u l=1u

* M1 AND MREP, WELLS AT VDDA
* HOLD opens XSW while HIT is high, so the ramp keeps its full ID through the release. Every Mrep
* and MT unit has an always-on twin of XSW in its source, so the switch's drop leaves OUT's rest on VTOP.
XM1   IN VG S1 VDDA sg13_lv_pmos w=2u l=2u         ; 0.025 uA/um, weak inversion: knee near Ut
XSW   S1 HOLD OUT VDDA sg13_lv_pmos w=2u l=0.13u   ; ~2 kOhm on, ~0.1 mV at ID
XMP1  VGR VGR SP1 VDDA sg13_lv_pmos w=2u l=2u   ; Mrep, ten units of M1 at 10 ID
XTP1  SP1 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP2  VGR VGR SP2 VDDA sg13_lv_pmos w=2u l=2u
XTP2  SP2 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP3  VGR VGR SP3 VDDA sg13_lv_pmos w=2u l=2u
XTP3  SP3 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP4  VGR VGR SP4 VDDA sg13_lv_pmos w=2u l=2u
XTP4  SP4 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP5  VGR VGR SP5 VDDA sg13_lv_pmos w=2u l=2u
XTP5  SP5 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP6  VGR VGR SP6 VDDA sg13_lv_pmos w=2u l=2u
XTP6  SP6 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP7  VGR VGR SP7 VDDA sg13_lv_pmos w=2u l=2u
XTP7  SP7 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP8  VGR VGR SP8 VDDA sg13_lv_pmos w=2u l=2u
XTP8  SP8 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP9  VGR VGR SP9 VDDA sg13_lv_pmos w=2u l=2u
XTP9  SP9 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u
XMP10 VGR VGR SP10 VDDA sg13_lv_pmos w=2u l=2u
XTP10 SP10 VSSA VREST VDDA sg13_lv_pmos w=2u l=0.13u

* VG FILTER, 240 KHZ, TO VSSA LIKE OUT
XRVG  VGR VG VSSA rppd w=0.5u l=48u b=11
XCVG  VG VSSA cap_cmim w=38u l=38u

* THRESHOLD TOP, TEN UNITS OF M1 AT 10 ID
* They sit on a twin of the VG filter, so VTOP sits where OUT rests. The twin keeps M1's gate kick, when a pulse turns M1 off, away from the threshold.
XRVT  VGR VGT VSSA rppd w=0.5u l=48u b=11
XCVT  VGT VSSA cap_cmim w=38u l=38u
XMT1  X VGT ST1 VDDA sg13_lv_pmos w=2u l=2u
XTT1  ST1 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT2  X VGT ST2 VDDA sg13_lv_pmos w=2u l=2u
XTT2  ST2 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT3  X VGT ST3 VDDA sg13_lv_pmos w=2u l=2u
XTT3  ST3 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT4  X VGT ST4 VDDA sg13_lv_pmos w=2u l=2u
XTT4  ST4 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT5  X VGT ST5 VDDA sg13_lv_pmos w=2u l=2u
XTT5  ST5 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT6  X VGT ST6 VDDA sg13_lv_pmos w=2u l=2u
XTT6  ST6 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT7  X VGT ST7 VDDA sg13_lv_pmos w=2u l=2u
XTT7  ST7 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT8  X VGT ST8 VDDA sg13_lv_pmos w=2u l=2u
XTT8  ST8 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT9  X VGT ST9 VDDA sg13_lv_pmos w=2u l=2u
XTT9  ST9 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u
XMT10 X VGT ST10 VDDA sg13_lv_pmos w=2u l=2u
XTT10 ST10 VSSA VTOP VDDA sg13_lv_pmos w=2u l=0.13u

* THRESHOLD TOP SINK, TEN UNITS OF THE M2 PAIR
XMK1  NK1 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC1 X VGN2 NK1 VSSA sg13_lv_nmos w=5u l=1u
XMK2  NK2 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC2 X VGN2 NK2 VSSA sg13_lv_nmos w=5u l=1u
XMK3  NK3 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC3 X VGN2 NK3 VSSA sg13_lv_nmos w=5u l=1u
XMK4  NK4 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC4 X VGN2 NK4 VSSA sg13_lv_nmos w=5u l=1u
XMK5  NK5 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC5 X VGN2 NK5 VSSA sg13_lv_nmos w=5u l=1u
XMK6  NK6 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC6 X VGN2 NK6 VSSA sg13_lv_nmos w=5u l=1u
XMK7  NK7 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC7 X VGN2 NK7 VSSA sg13_lv_nmos w=5u l=1u
XMK8  NK8 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC8 X VGN2 NK8 VSSA sg13_lv_nmos w=5u l=1u
XMK9  NK9 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC9 X VGN2 NK9 VSSA sg13_lv_nmos w=5u l=1u
XMK10  NK10 VGN2 VSSA VSSA sg13_lv_nmos w=1u l=4u
XMKC10 X VGN2 NK10 VSSA sg13_lv_nmos w=5u l=1u

* SHUNT
* It takes what the DAC and the top leave of ITOP. At MI's current density, so X sits near IN and the sink units see M2's drain.
XMSH  VSH X VSSA VSSA sg13_lv_nmos w=0.6u l=0.5u    ; VSH is joined to VTOP outside, so a probe can break the shunt's loop
* R and C at X cancel the pole of VTOP, so the shunt's loop crosses near 1 MHz with one pole.
XRX   X XZ VSSA rppd w=0.5u l=24u b=11                 ; ~150 kOhm, zero ~480 kHz: X's wiring pole stays past the crossover
XCX   XZ VSSA cap_cmim w=38u l=38u
XCT   VTOP VSSA cap_cmim w=54u l=54u                ; holds VTOP and VTHR against the discriminator's input kick
.ends knit_discharge
