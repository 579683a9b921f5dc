* knit_csa: KNIT charge-sensitive amplifier, NMOS-input folded cascode with cap_cmim feedback.
*
* Ports: IN INA OUT VBP VBPC VBN VBNC VDDA VSSA
*   IN    Cf's input side: the strip and the discharge (M1's drain, M2) connect here.
*   INA   gate of the input transistor MI. Joined to IN by a wire in knit_channel and in every
*         bench but loop, where the loop-gain probe sits in the IN-INA joint so that both Cf and
*         M1 are inside the measured loop.
*   OUT   output; rests at VREST (set through knit_discharge) and falls by ~Q/Cf for holes into IN.
*   VBP   fold-source gate reference: knit_bias's PMOS diode at the fold source's density.
*   VBPC  PMOS cascode gate.   VBN  NMOS load gate reference (knit_bias's NMOS diode).
*   VBNC  NMOS cascode gate.   VDDA, VSSA analog supplies.
*
* Branch currents at tt (schematic, loop bench operating point): input 283 uA, fold source 311 uA,
* output branch 28 uA, input-cascode bias 4.5 uA (ss_cold 249/276/26/3.9, ff_hot 315/345/30/5.0). Sizes cite build/gmid/{nmos,pmos}_tt.csv (|Vds| = 0.6 V); near
* the headroom edge (40-60 mV over vdss) each device's gm/gds is about half the table's.
* Figures from the schematic (loop bench): open-loop gain 62.6 / 61.6 / 63.3 dB and phase margin
* 68 / 71 / 65 deg at tt / ss_cold / ff_hot; crossover 3.5-3.8 MHz.
.subckt knit_csa IN INA OUT VBP VBPC VBN VBNC VDDA VSSA

* --- input: NMOS at VSSA (the sensor's reference).
* MI: L = 0.5 um, 1.5 uA/um: gm/ID ~19 at tt (table: 18.8 at 1.6 uA/um), gm ~5.4 mS, Cgg ~0.4 pF
* (2.1 fF/um).
* The white-noise ENC of a CSA without a shaper is set by CL, not gm; gm sets the loop's
* crossover (phase margin against M1's zero) and the gain. IN = Vgs(MI): 0.29 V tt, 0.34 V ss_cold,
* 0.21 V ff_hot, enough for M2 and its self-cascode.
XMI  XI INA VSSA VSSA sg13_lv_nmos w=192u l=0.5u ng=16
* MIC: the input's cascode (same size). MI's drain sits near IN, its Vds ~0.3-0.4 V, while the fold
* node is ~1 V: the room is there, and the cascode lifts MI's ~4 kOhm output resistance out of the
* fold node (without it the open-loop gain was 58 dB at tt, under the 60 dB row).
XMIC FOLD VCI XI VSSA sg13_lv_nmos w=192u l=0.5u ng=16
* MIC's gate: a PMOS copy of the fold source (one 5 um finger on the filtered VBP, ~4.7 uA) into
* two NMOS diodes that are replicas of MIC and MI at their current density (1/64 of their width):
* VCI = Vgs(MI) + Vgs(MIC), so MI's Vds ~ Vgs(MI) ~0.3 V tracks the corner. Low-passed like the
* other bias gates (rppd ~300 kOhm + 1.35 pF, ~390 kHz; MIC's own Cgs is ~0.4 pF): unfiltered, the
* PMOS source's noise was 8% of the output noise power at ff_hot (enc bench).
XMPCI VCID VBPF VDDA VDDA sg13_lv_pmos w=5u l=1u
XMDC  VCID VCID DCI VSSA sg13_lv_nmos w=3u l=0.5u
XMDI  DCI DCI VSSA VSSA sg13_lv_nmos w=3u l=0.5u
XRCI  VCID VCI VSSA rppd w=0.5u l=48u b=11
XCCI  VCI VSSA cap_cmim w=30u l=30u

* --- fold source: PMOS, 311 uA, L = 1 um, 0.86 uA/um: gm/ID ~11 (DR-2: <= 12), vdss ~0.17 V.
* 72 fingers of 5 um: ratio 36 to knit_bias's VBP diode (w=10u l=1u, 2 fingers). L = 1 um for
* its output resistance at the fold node (gm/gds 35 at a 50 mV margin; 22 at L = 0.5 um).
XMPF FOLD VBPF VDDA VDDA sg13_lv_pmos w=360u l=1u ng=72

* --- PMOS cascode: 28 uA at rest, L = 1 um, 0.23 uA/um: gm/ID ~18, vdss ~0.13 V, gm/gds ~50.
* Kept at L = 1 um: an L = 2 um cascode (3.5 pF of Cgs) dragged VBPC with the fold node and cost
* 10 deg of phase margin.
XMPC OUT VBPC FOLD VDDA sg13_lv_pmos w=120u l=1u ng=15

* --- NMOS cascoded load: 28 uA.
* cascode: L = 1 um, 0.47 uA/um: gm/ID ~22, vdss ~0.12 V (low: the floor under the lowest OUT).
XMNC OUT VBNC NX VSSA sg13_lv_nmos w=60u l=1u ng=12
* load: L = 1 um, 1.9 uA/um: gm/ID ~14, vdss ~0.15 V; 12 fingers of 1.25 um, ratio 3 to knit_bias's
* VBN diode (4 fingers). Floor = vdss(load) + vdss(cascode) ~0.27 V at tt, 0.32 V at ff_hot.
XMNL NX VBNF VSSA VSSA sg13_lv_nmos w=15u l=1u ng=12

* --- feedback and load capacitors (cap_cmim, 1.5 fF/um^2 + 40 aF/um of edge).
* Cf = 125 fF: 9.08 x 9.08 um (123.7 fF area + 1.5 fF edge). Top plate (PLUS) on IN, bottom plate
* (the one with more parasitic to substrate) on the low-impedance OUT.
XCF  IN OUT cap_cmim w=9.08u l=9.08u
* CL = 1.5 pF (31.5 x 31.5 um): the noise and bandwidth knob (ENC^2 ~ 2.7kT Ctot Cf/(4 CL q^2)).
* With the rest of OUT's load it makes ~1.9 pF; slew 28 uA / 1.9 pF = 15 V/us against 6.7 V/us for
* 50 fC in 60 ns.
XCL  OUT VSSA cap_cmim w=31.5u l=31.5u

* --- bias-gate low-pass filters at the CSA port (DR-3): rppd + cap_cmim, corner <= 300 kHz.
* VBN: rppd w=0.5u, 12 x 48 um: ~300 kOhm; cap_cmim 38 x 38 um: ~2.2 pF; corner ~240 kHz at tt
* (~290 kHz at the bcs corner, where both are 10% low).
* VBP: rppd 12 x 24 um ~150 kOhm, cap_cmim 54 x 54 um ~4.4 pF (+ ~2.5 pF of the fold source's own
* gate): corner ~150 kHz. The filter is the knob between noise and start-up: its resistor's noise
* through the fold source's gm is the largest output-noise term at ff_hot (23%, enc bench, ENC
* 1088 e-); 600 kOhm / 4.4 pF gave 918 e- but held the fold source off for ~4 us at power-up (the
* cap starts at VDDA) and the powerup row failed (settle 25 us against 10 us).
* VBP's cap goes to VDDA (the fold source's own reference), VBN's to VSSA.
XRBP VBP VBPF VDDA rppd w=0.5u l=24u b=11
XCBP VBPF VDDA cap_cmim w=54u l=54u
XRBN VBN VBNF VSSA rppd w=0.5u l=48u b=11
XCBN VBNF VSSA cap_cmim w=38u l=38u
* cascode gates: decoupled to their own rail, well above the cascodes' own Cgs (MPC ~0.8 pF,
* MNC ~0.3 pF), so that the gates stay put at the loop's crossover and the fold pole.
XCBPC VBPC VDDA cap_cmim w=38u l=38u
XCBNC VBNC VSSA cap_cmim w=20u l=20u

.ends knit_csa
