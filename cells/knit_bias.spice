* knit_bias: KNIT bias distribution, fed by the bench current alone (no self-biased loop).
*
* Ports: IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC VDDA VSSA
*   IREF  the bench SINKS 10 uA from this pin: MPR, a PMOS diode to VDDA, is its load.
*   VBP   fold-source gate reference (PMOS diode at the fold source's density) -> knit_csa
*   VBPC  PMOS cascode gate -> knit_csa        VBN  NMOS load gate reference -> knit_csa
*   VBNC  NMOS cascode gate -> knit_csa
*   VREST OUT's rest level (DR-1): VBPC + Vsg of a weak-inversion PMOS follower, ~40-80 mV under
*         the PMOS cascode's saturation edge at rest. Low impedance (a follower, ~1/gm ~25 kOhm);
*         loads: knit_discharge's Mrep (~0.5 uA out of VREST) and knit_trimdac (~3.3 uA,
*         code-independent), both mirrors of IREF, so the follower's current stays ~1.5-2 uA.
*   IDIS  discharge reference, SOURCED here (PMOS, ~0.5 uA at tt) into knit_discharge's
*         reference diode (NMOS to VSSA, 10 units of M2: ID ~50 nA).
*   IDISC 5 uA nominal sourced into knit_disc's NMOS diode.
*   IDAC  1 uA nominal sourced into knit_trimdac's NMOS diode.
*
* Units: PMOS mirror unit = one finger w=1u l=1u (1 uA at tt, 1 uA/um at L = 1 um: gm/ID ~10);
* NMOS mirror unit = one finger w=1.25u l=1u (2.5 uA nominal; the outputs run ~20% over it at tt
* because the VBN diode sits at Vds 0.36 V and NMOS gm/gds is ~30 at L = 1 um).
* Values at tt / ss_cold / ff_hot (schematic, loop bench operating point): VBP 0.713 / 0.546 /
* 0.900 V, VBPC 0.543 / 0.391 / 0.707 V, VBN 0.351 / 0.410 / 0.279 V, VBNC 0.463 / 0.507 / 0.420 V,
* VREST 0.798 / 0.725 / 0.843 V; IDIS 0.50 / 0.44 / 0.54 uA, IDISC 5.1 / 5.0 / 5.2 uA, IDAC 1.03 /
* 1.02 / 1.04 uA; the bias's own supply current (IREF included) ~43 uA.
.subckt knit_bias IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC ITOP VDDA VSSA

* --- reference diode and its PMOS copies (same finger, same L)
XMPR  IREF IREF VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10
XMPD  IDISC IREF VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5
XMPA  IDAC IREF VDDA VDDA sg13_lv_pmos w=1u l=1u
* --- VBN: 10 uA into an NMOS diode, 4 units at the NMOS load's density (load: 12 units)
XMP1  VBN  IREF VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10
XMNB  VBN  VBN  VSSA VSSA sg13_lv_nmos w=5u l=1u ng=4

* --- VBP: a PMOS diode at the fold source's density (2 fingers of 5 um, L = 1 um; the fold source
* has 72), fed by 3 NMOS units (9.0 uA at tt): fold source ~311 uA at tt.
XMNP  VBP  VBN  VSSA VSSA sg13_lv_nmos w=3.75u l=1u ng=3
XMPB  VBP  VBP  VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2

* --- VBPC: a long PMOS diode (w=1u l=1.6u) on one NMOS unit (~2.8 uA at tt): Vsg ~0.66 V at tt, so
* the fold node sits at VBPC + Vsg(cascode), ~45-60 mV above the fold source's vdss (wide-swing
* cascode bias: the diode's W/L is ~1/90 of the cascode's per uA).
XMNPC VBPC VBN VSSA VSSA sg13_lv_nmos w=1.25u l=1u
XMPPC VBPC VBPC VDDA VDDA sg13_lv_pmos w=1u l=1.6u

* --- VBNC: a long NMOS diode (w=0.8u l=4u) on 2 PMOS units (~2 uA): Vgs ~0.46 V at tt, so the
* NMOS load's drain (NX ~0.2 V at tt) sits ~45-55 mV above its vdss, leaving the cascode its vdss
* under the lowest OUT.
XMPNC VBNC IREF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2
XMNNC VBNC VBNC VSSA VSSA sg13_lv_nmos w=0.8u l=4u

* --- IDIS: one NMOS unit (~3 uA) into 6 long PMOS units (w=1u l=4u each), one unit out:
* ~0.5 uA (10 x ID; knit_discharge's reference is 10 units of M2). L = 4 um for matching.
XMNI  PI1 VBN VSSA VSSA sg13_lv_nmos w=1.25u l=1u
XMPI1 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u m=6
XMPI  IDIS PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u

* --- VREST (DR-1): VBR + Vsg(MFOL). VBR is a replica of the VBPC diode on its own NMOS unit, so
* the CSA's swing on the cascode gate does not reach VREST (FC-4); the PMOS cascode's edge is
* VBPC + Vsg(cascode) - vdss(cascode), and MFOL, in its own n-well at ~0.008 uA/um (deep weak
* inversion), puts VREST 40-80 mV under it. MPRS feeds 2 uA: Mrep's 0.5 uA, the rest MFOL.
XMNR  VBR  VBN  VSSA VSSA sg13_lv_nmos w=1.25u l=1u
XMPR2 VBR  VBR  VDDA VDDA sg13_lv_pmos w=1u l=1.6u
XCBR  VBR  VDDA cap_cmim w=54u l=54u
XMPRS VREST IREF VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4
XMFOL VSSA VBR VREST VREST sg13_lv_pmos w=480u l=0.5u ng=48
XCR   VREST VSSA cap_cmim w=20u l=20u

* --- ITOP: 5 uA into the threshold top in knit_discharge, for the DAC's 63 units (~3.6 uA), the
* top's 0.5 uA and ~0.9 uA for its shunt
XMPT  ITOP IREF VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5

* --- estimated wire loads (schematic only)
XWREF IREF VSSA cparasitic c=10f
XWPI  PI1  VSSA cparasitic c=5f
.ends knit_bias
