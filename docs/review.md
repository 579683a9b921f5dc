# KNIT review table

The project's own table of the design review of the plan (DR-1 to DR-8) and of the second review
of the plan (case 1 so far), each with the test or run that shows it and its status. Figures name
their run; every figure here is from the schematic (no layout is drawn yet).

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| DR-1 | The rest level sat above the output's ceiling: VDDA - VREST from I x R left the fold source and PMOS cascode in triode when hot. | `loop` bench prints the saturation margin (Vds - Vdsat) of fold source, PMOS cascode, NMOS cascode and NMOS load at rest and at the lowest OUT of a 50 fC pulse, every corner; own row `loop_margin` (> 0); row `loop_gain`. | fixed: VREST = VBPC + Vsg of a PMOS follower (design-notes 1); least margin 38 / 35 / 44 mV at tt / ss_cold / ff_hot, loop_gain 62.6 / 61.5 / 63.3 dB (whole run of 2026-12-21, schematic) |
| DR-2 | A 0.12 V fold-source Vdsat made its gm ~ the input's, against the noise budget. | Fold source at gm/ID <= 12 (knit_csa comments); `enc` bench names the top noise contributors; margins as DR-1. | fixed: fold source at gm/ID ~11 (knit_csa); its share of the output noise 20% at ff_hot, after the VBP filter resistor (23%) and before the input transistor (16%) (enc log, ff_hot, schematic) |
| DR-3 | Bias-line noise was left out of the budget (a mirror of ratio N carries N times its diode's noise). | RC low-pass (rppd + cap_cmim, <= 300 kHz) on the gates of fold source, load, M2 and VG at the CSA port; `enc` bench with knit_bias in, every corner, prints ENC and the top contributors; row `enc`. | fixed: every signal-path gate filtered at the CSA port; enc 917 / 839 / 1086 e- (limit 1200; aim 900 missed at ff_hot, where the VBP filter resistor, sized for power-up, is the top contributor: design-notes 6) |
| DR-4 | M1's soft turn-on shortens small pulses, as the leading-edge walk does. | M1 and Mrep with wells at VDDA, weak inversion (knit_discharge); `inl` bench at every corner prints the leading-edge delay and CSA peak of each charge; row `inl`. | fixed: inl 0.26 / 0.44 / 0.64 % (limit 1.5; ff_hot the worst, as the review expected); leading-edge delay 51 ns at 6 fC to 21 ns at 50 fC at tt (inl log) |
| DR-5 | 2 fC gives ~11 mV, not 14-16 mV; the DAC had to be re-centred and the reach measured about TRIM_TT. | `trim` command bench, 20 samples at tt: untrimmed_fc at TRIM_TT, half_span_fc about TRIM_TT, goal trim_span_sigmas >= 3; own row `trim_tt_mid`: TRIM_TT within mid code 32 +/- 4. | fixed: TRIM_TT 31 (trim_tt_mid met, trim_tt_current 0); 20 samples: untrimmed sigma 0.62 fC, least half span 2.05 fC, trim_span_sigmas 3.29; trimmed within 0.039 fC of 2 fC. The DAC's I0 was dropped to reach 3 sigma (design-notes 13a) |
| DR-6 | VREST moved with the trim code when unused DAC units dumped elsewhere. | Unused units draw from VREST (knit_trimdac); `trimdac` bench, own rows `trimdac_vrest` (<= 1 mV) and `trimdac_supply` (<= 1%), every corner. | fixed: VREST shift 0.03 / 0.02 / 0.20 mV, supply shift <= 0.001 % (trimdac, every corner) |
| DR-7 | The hysteresis stage kicked VTHR, an 8 kOhm node, by more than the hysteresis. | C_TH >= 2 pF cap_cmim VTHR to VREST (knit_trimdac); `disc` bench: slow ramps both ways through the real R_TH/C_TH, own row `disc_edges` (exactly 2), every corner; fire_missed counts extra pulses. | fixed: C_TH 2.2 pF; exactly 2 edges at every corner; hysteresis ~7.9 mV on the 0.1 mV/ns ramps at tt (disc); fire_missed 0 at every corner |
| DR-8 | The model's equation had the wrong sign for a falling output. | The Verilog-A model is not built yet (issue 3); the rule is written into its pending row. | not built yet (pending: `model`) |
| R2-1 | The loop bench could not break the CSA loop: Cf is inside knit_csa, so a probe at OUT cuts only the path through M1 (and after layout no loop crosses OUT at all). | knit_csa and knit_core have a separate port INA (the input transistor's gate), joined to IN in knit_channel; the `loop` bench puts Tian's probe in the IN-INA joint, so Cf and M1 are both in the measured loop; knit.loop's tests check the double-injection formula on a loop of known gain. | fixed: loop_phase_margin 68.6 / 71.1 / 65.6 deg with the whole loop; own row loop_whole (loop gain at 10 Hz through M1 >= 60 dB): 100.6 / 98.4 / 101.0 dB. The core's ports carry INA into the layout (issue 3) |
