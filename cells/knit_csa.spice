.subckt knit_csa IN INA OUT VBP VBPC VBN VBNC POR PORB VDDA VSSA

* INPUT, NMOS AT VSSA, THE SENSOR'S REFERENCE
XMI  XI INA VSSA VSSA sg13_lv_nmos w=192u l=0.5u ng=16     ; 1.5 uA/um, gm/ID ~19: the loop's crossover and gain
XMIC FOLD VCI XI VSSA sg13_lv_nmos w=192u l=0.5u ng=16     ; input cascode: lifts MI's ~4 kOhm off the fold node

* INPUT CASCODE BIAS: VCI = Vgs(MI) + Vgs(MIC) FROM REPLICAS AT THEIR DENSITY, LOW-PASSED
XMPCI VCID VBPF VDDA VDDA sg13_lv_pmos w=5u l=1u           ; one finger of the fold source, ~4.7 uA
XMDC  VCID VCID DCI VSSA sg13_lv_nmos w=3u l=0.5u          ; 1/64 of MIC
XMDI  DCI DCI VSSA VSSA sg13_lv_nmos w=3u l=0.5u           ; 1/64 of MI
XRCI  VCID VCI VSSA rppd w=0.5u l=24u b=5                  ; ~75 kOhm, ~1.6 MHz: the fold node's kick on VCI settles before a piled-up charge
XCCI  VCI VSSA cap_cmim w=30u l=30u

* FOLD SOURCE
XMPF FOLD VBPF VDDA VDDA sg13_lv_pmos w=360u l=1u ng=72    ; ~311 uA, gm/ID ~11 (<= 12), ratio 36 to the VBP diode

* PMOS CASCODE AND NMOS CASCODED LOAD, ~28 UA
XMPC OUT VBPC FOLD VDDA sg13_lv_pmos w=120u l=1u ng=15     ; gm/ID ~18
XMNC OUT VBNC NX VSSA sg13_lv_nmos w=60u l=1u ng=12        ; gm/ID ~22, vdss ~0.12 V: the floor under the lowest OUT
XMNL NX VBNF VSSA VSSA sg13_lv_nmos w=15u l=1u ng=12       ; gm/ID ~14, ratio 3 to the VBN diode

* FEEDBACK AND LOAD
* Cf's top plate is on IN; the bottom plate, with more parasitic to substrate, is on OUT.
XCF  IN OUT cap_cmim w=9.08u l=9.08u                       ; 125 fF with its edge
XCL  OUT VSSA cap_cmim w=31.5u l=31.5u                     ; 1.5 pF: sets the white-noise ENC and the bandwidth

* POWER-ON ASSIST
* POR makes the CSA a follower, so IN and the strip settle at the input's own balance while OUT
* sits under M1's gate: M1 cannot pump the strip, and after POR OUT ramps up to its rest like a
* pulse's tail.
XAFB OUT POR IN VSSA sg13_lv_nmos w=0.3u l=0.5u            ; long: little leakage into IN once off

* BIAS-GATE LOW-PASS FILTERS AT THE CSA PORT, <= 300 KHZ
* VBP's filter resistor trades noise against power-up time.
XRBP VBP VBPF VDDA rppd w=0.5u l=24u b=11                  ; ~150 kOhm
XCBP VBPF VDDA cap_cmim w=54u l=54u                        ; to VDDA, the fold source's own reference
XABN VBP POR VBPF VSSA sg13_lv_nmos w=0.3u l=0.13u          ; power-on assist across XRBP
XABP VBP PORB VBPF VDDA sg13_lv_pmos w=0.6u l=0.13u
XRBN VBN VBNF VSSA rppd w=0.5u l=48u b=11                  ; ~300 kOhm
XCBN VBNF VSSA cap_cmim w=38u l=38u
XCBPC VBPC VDDA cap_cmim w=38u l=38u                       ; cascode gates held at the loop's crossover
XCBNC VBNC VSSA cap_cmim w=20u l=20u
.ends knit_csa
