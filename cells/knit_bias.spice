.subckt knit_bias IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC ITOP ITHR POR VDDA VSSA

* REFERENCE DIODE AND ITS PMOS COPIES
* The bench sinks 10 uA from IREF. Every PMOS copy uses the diode's finger and length.
XMPR  IREF IREF VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10   ; 1 uA a finger, gm/ID ~10
XMPD  IDISC IREF VDDA VDDA sg13_lv_pmos w=5u l=1u ng=5
XMPA  IDAC IREF VDDA VDDA sg13_lv_pmos w=1u l=1u

* VBN
XMP1  VBN  IREF VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10
XMNB  VBN  VBN  VSSA VSSA sg13_lv_nmos w=5u l=1u ng=4     ; the NMOS load's finger, ratio 1:3

* VBP
XMNP  VBP  VBN  VSSA VSSA sg13_lv_nmos w=3.75u l=1u ng=3
XMPB  VBP  VBP  VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2    ; fold source's density, ratio 1:36

* VBPC, WIDE-SWING CASCODE BIAS
* OUT's swing reaches VBPC through the cascode's 120 um of gate. At ~10 uA the diode's ~10 kOhm
* settles that kick in ~40 ns, so it is gone when the next charge comes.
XMNPC VBPC VBN  VSSA VSSA sg13_lv_nmos w=5u l=1u ng=4
XMPPC VBPC VBPC VDDA VDDA sg13_lv_pmos w=4u l=1.6u ng=4   ; 1/90 of the cascode's W/L a uA

* VBNC
XMPNC VBNC IREF VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2
XMNNC VBNC VBNC VSSA VSSA sg13_lv_nmos w=1.05u l=4u       ; long diode, so NX sits just over the load's vdss

* IDIS, 10 ID INTO THE DISCHARGE REFERENCE
XMNI  PI1 VBN VSSA VSSA sg13_lv_nmos w=1.25u l=1u
XMPI1 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u            ; six units in, one out: ~0.5 uA, L = 4 um for matching
XMPI2 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u
XMPI3 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u
XMPI4 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u
XMPI5 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u
XMPI6 PI1 PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u
XMPI  IDIS PI1 VDDA VDDA sg13_lv_pmos w=1u l=4u

* VREST, JUST UNDER THE PMOS CASCODE'S EDGE
* VBR copies the VBPC diode on a unit of its own, so the CSA's swing on its cascode gate stays off
* VREST. VBR's cap to VDDA holds MFOL off while the supply ramps: VREST then overshoots and
* precharges the VG filters, which keeps M1 from pumping IN past its rest at power-up.
XMNR  VBR  VBN  VSSA VSSA sg13_lv_nmos w=1.25u l=1u
XMPR2 VBR  VBR  VDDA VDDA sg13_lv_pmos w=1u l=1.6u
XCBR  VBR  VDDA cap_cmim w=54u l=54u
XMPRS VREST IREF VDDA VDDA sg13_lv_pmos w=4u l=1u ng=4    ; Mrep's 0.5 uA, the rest for MFOL
XMFOL VSSA VBR VREST VREST sg13_lv_pmos w=200u l=0.5u ng=20   ; own well, 0.008 uA/um: deep weak inversion
XCR   VREST VSSA cap_cmim w=20u l=20u

* ITOP, THE THRESHOLD TOP'S FEED
XMPT  ITOP IREF VDDA VDDA sg13_lv_pmos w=4.6u l=1u ng=5   ; DAC 3.6 uA and MT 0.5 uA, less ITHR 0.4 uA: ~0.8 uA for the shunt

* ITHR, A STANDING CURRENT INTO VTHR
* It lifts the threshold at code 0 ~2 mV over OUT's rest, so the trim reaches that far past the
* rest for a channel whose offset puts its threshold high.
XMPTH ITHR IREF VDDA VDDA sg13_lv_pmos w=0.4u l=1u        ; ~0.4 uA

* POWER-ON ASSIST
* XCPR holds PR at VDDA as the supply rises, and ~0.17 uA from XMNOR pulls it down. Until PR is
* ~0.25 V under VDDA (~2 us) XMSIB adds ~1 uA to IDIS, so the discharge reference and its gate
* filters, bypassed by POR, come up at once; they then relax to IDIS's own level through the
* reference diodes, and POR ends with PR at ~0.4 V (~5.5 us). At DC, PR sits at VSSA.
XCPR  PR   VDDA cap_cmim w=30u l=30u                      ; ~1.4 pF
XMNOR PR   VBN  VSSA VSSA sg13_lv_nmos w=0.3u l=4.5u
XMNPL PR   PRB  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u      ; once POR falls, holds PR at the rail
XMBP1 BSTB PR   VDDA VDDA sg13_lv_pmos w=4u l=0.5u         ; strong PMOS: trips ~0.25 V under VDDA
XMBN1 BSTB PR   VSSA VSSA sg13_lv_nmos w=0.3u l=4u
XMOP1 PRB  PR   VDDA VDDA sg13_lv_pmos w=0.3u l=2u
XMON1 PRB  PR   VSSA VSSA sg13_lv_nmos w=2u l=0.5u         ; strong NMOS: trips at ~0.4 V
XMOP2 POR  PRB  VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMON2 POR  PRB  VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XMPIB PIB  PI1  VDDA VDDA sg13_lv_pmos w=2u l=4u           ; two units of XMPI
XMSIB IDIS BSTB PIB  VDDA sg13_lv_pmos w=0.6u l=0.13u

* ESTIMATED WIRE LOADS
XWREF IREF VSSA cparasitic c=10f
XWPI  PI1  VSSA cparasitic c=5f
XWPR  PR   VSSA cparasitic c=2f
.ends knit_bias
