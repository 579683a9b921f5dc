# KNIT

KNIT is a single-channel Time-over-Threshold (ToT) charge front end for long silicon strip
sensors, delivered as IP for an X-ray strip-imaging readout chip on IHP SG13G2 at 1.2 V. A
folded-cascode charge-sensitive amplifier (CSA) integrates the strip's charge on a 125 fF
cap_cmim feedback capacitor, which a constant ~50 nA current then discharges, so the pulse
width is linear in charge (6 to 50 fC on a 10 pF strip); a discriminator with hysteresis,
trimmed by a 6-bit DAC, turns the pulse into HIT, and an 8-bit saturating counter clocked at
100 MHz turns HIT into a code. A bias block, fed by a 10 uA bench current, biases it all.

## Block diagram

```
            VDDA                                                              VDDD
strip  IN   |   Cf 125 fF                                                       |
10 pF ->-+--[ knit_csa: NMOS-input folded cascode, CL ]--OUT--+--[ knit_disc ]--HIT--[ knit_counter ]--TOT0..7, VALID
  2 nbrs |  INA (input gate; joined to IN in knit_channel)    |   3 stages,       |  8 bit, saturating,
         |      ^ M1 (PMOS, well at VDDA, gate VG): the rest   |   hysteresis,     |  CLK 100 MHz, RST_N
         +--<---+   its source switch opens on HOLD <---------|---the hold        pin
         |                                                    VTHR
         |      v M2: self-cascoded NMOS ~50 nA sink           ^
         +-->---+     (knit_discharge)                 [ knit_trimdac: R_TH, C_TH, 6-bit mirror ]<-- D0..D5
               VREST, IDIS     VTOP = VGT + Vsg(MT) -------------^ the top of R_TH       ^ IDAC
                               (ten units of M1 on a twin of VG's filter, shunt-held)
  [ knit_bias: IREF (10 uA sunk by the bench) -> filtered mirrors, VBP VBPC VBN VBNC, VREST, IDIS IDISC IDAC ITOP ITHR ]
```

OUT rests at VG + Vsg(M1), and the threshold hangs from VTOP = VGT + Vsg(MT), where MT is ten
units of M1 at ten times its current on a twin of VG's filter. The two follow the supplies alike
at every frequency that the filters pass, so the threshold is tied to OUT's rest. A shunt in
knit_discharge takes what the DAC and MT leave of ITOP, so MT's current is set by its sink, ten
units of the M2 pair. VTHR = VTOP - R_TH x (code x ILSB - ITHR): ITHR lifts code 0 ~2.4 mV over
the rest, so the trim reaches past the rest for a channel whose offset puts its threshold high.

While HIT is high, HOLD opens a switch in M1's source, so M1 carries nothing and OUT returns on
the constant-current ramp at ID/Cf through the discriminator's release, not in M1's knee. The
hold is armed once OUT has stayed near its rest for ~250 ns with HIT low, so a steady input
current that M1 cannot carry gives one held pulse and then a held HIT, never a pulse train.
Always-on twins of the switch sit in every Mrep and MT unit, so OUT's rest stays on VTOP.

LCOMP selects the mode for a DC-coupled strip. With LCOMP high a slow loop holds OUT's rest on
VTOP: its amplifier compares OUTS (OUT, joined outside the core) with VTOP and integrates on M2's
gate, so M2 takes ID plus the strip's leakage, M1 keeps ID at rest and a pulse still discharges
Cf at ID. The loop's crossover is ~70 kHz, far under M1's rest pole, and LHOLD holds it while the
discriminator's rest timer runs, through a pulse and OUT's overshoot after it, for at most
~2.6 us. With LCOMP low M2's gate is back on its filter from IDIS and the channel is the one
without the loop, whose ToT gain grows as ID/(ID - IL) and whose HIT holds from ~12 nA of
leakage. LCOMP is a static pin, tied like D0..D5; switching it at rest fires nothing. The sign-off
judges the locked rows in LCOMP high and runs inl, enc, powerup, power and rest_offset again in
LCOMP low. At power-up, POR bypasses M2's and VBP's filter resistors, makes the CSA a follower so
that the strip settles at the input's balance with M1 off, and holds the loop's integrator on
M2's filter; in its first ~2 us the bias boosts IDIS.

| cell (cells/) | ports | what it is |
|---|---|---|
| knit_csa | IN INA OUT VBP VBPC VBN VBNC POR PORB VDDA VSSA | folded-cascode CSA, Cf, CL, bias-gate filters; POR bypasses VBP's filter and makes the CSA a follower (OUT to IN) |
| knit_discharge | IN OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR PORB VDDA VSSA | M2 (the constant discharge) on its gate VGM, its reference, M1 with its source switch (open while HOLD is high), Mrep, VG filter, the threshold top MT with its shunt (drain VSH), and the leakage loop: its sense amplifier (OUTS against VTOP), VGM's cap as its integrator, its control |
| knit_core | IN INA OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR VBP VBPC VBN VBNC VDDA VSSA | knit_csa + knit_discharge, the drawn block (layout/knit_core.py) |
| knit_disc | INP INN HIT HOLD LHOLD POR IDISC VDDA VSSA | discriminator with hysteresis, and the hold: HOLD follows HIT when the hold is armed; LHOLD holds the leakage loop while the rest timer runs, for at most ~2.6 us |
| knit_trimdac | D0..D5 VTOP VTHR IDAC VDDA VSSA | R_TH, C_TH, binary-weighted mirror steered to VTHR or VTOP |
| knit_bias | IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC ITOP ITHR POR VDDA VSSA | mirrors of IREF, cascode gates, VREST, the threshold top's feed ITOP, ITHR, a standing 0.4 uA into VTHR, and the power-on assist: POR for ~5 us from the supply's rise, and a boost of IDIS in its first ~2 us |
| knit_frontend | IN INA IREF D0..D5 LCOMP OUT HIT VDDA VSSA | the analog blocks joined (OUTS to OUT), with estimated wire loads between them |
| knit_channel | IN IREF D0..D5 LCOMP CLK RST_N HIT TOT0..TOT7 VALID VDDA VSSA VDDD VSSD | the top: knit_frontend (INA joined to IN) and knit_counter |
| knit_counter (rtl/knit_counter.sv) | clk rst_n hit tot[7:0] valid | 2-flop synchroniser, saturating 8-bit ToT counter |

The plan's port table ("KNIT architecture: blocks, ports and budgets", section 2) changed in
four places. knit_csa and knit_core have the extra port INA, so that the loop bench can measure
the whole CSA loop (doc/design_review.rst, R2-1). knit_discharge, knit_core, knit_trimdac and
knit_bias have VTOP, ITOP or ITHR, the threshold top of FC-1 and FC-2 and its offset current. knit_frontend is a new level
that holds the analog blocks once, for the benches that need the channel without its counter.
The leakage mode (the plan's section 9.2) added LCOMP, LHOLD, POR and OUTS: the plan's bias input
for the loop is POR, and the loop's hold comes from the discriminator's rest timer.

The core is drawn by layout/knit_core.py (gdstk, with the kit's PCells one at a time): 164.5 x
154.7 um, the discharge sinks in one common-centroid array with dummies, M1 in the middle of one
PMOS row with Mrep's and MT's units and each unit's series switch in the row above it, MI and MIC
interdigitated, the leakage loop's pair in common centroid (AABBBBAA, dummies on its common
source) with its mirrors side by side right of the sink array, its control logic ~40 um from the
pair, the power-on switches beside the resistors they short, the caps above the devices.

![knit_core layout](doc/knit_core_layout.png)

## Corners and benches

| corner | process | VDDA, VDDD | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

Every row holds at all three corners unless it names typical alone (function_tt and the trim
rows). The benches are plain ngspice decks in benches/, and most of them share one harness,
knit_bench in benches/bench.spice: the bench supply behind 0.5 Ohm and 100 pF, the 10 uA IREF,
a static trim code and the 10 pF strip with its two neighbours. Each deck adds its charges
(60 ns of current with 1 ns edges into the strip's middle), the block under test and a kit
buffer on HIT as the counter's load. Trim code TRIM_TT (benches/trim_tt.spice) is held at
every corner.

| bench | what it drives | what it prints |
|---|---|---|
| chain | knit_channel with the counter's RTL in Icarus (d_cosim); 6, 25 and 50 fC in one transient | code_error_lsb, the three codes |
| inl | knit_frontend; eight charges from 6 to 50 fC, and 10 to 40 fC in 5 fC steps | inl_pct, inl_10_40_pct |
| fire | knit_frontend; 13 charges from 4 to 50 fC | missed, nonmonotonic, top_slope_ratio |
| enc | knit_frontend; .noise of OUT, of OUT - VTHR and of M2's gate node over 1 kHz to 1 GHz, ac transfers from IN, M2's gate node and IDIS, transients at 10 and 40 fC | enc_e; jitter_ns and jitter_40_ns (the noise of OUT - VTHR over OUT's slope where stage 1 balances as HIT releases, and in quadrature the discharge's current noise over the ToT), jitter_e, jitter_40_e; discharge_e and discharge_40_e beside the floor sqrt(Q/q); release_slope_ratio (that slope over ID/Cf_eff), the top noise contributors |
| baseline | knit_frontend; 50 fC | residual_pct (OUT 2 us after the charge, in % of the peak), peak_mv, vthr_move_mv |
| power | knit_channel with the synthesised counter at 100 MHz; 7 fC, mean over 0.05 to 0.5 us | total_mw, analog_mw, digital_mw, idle and hit currents |
| loop | knit_frontend with Tian's probe in the IN-INA joint, LCOMP low (the leakage loop would sit inside this probe's loop); replicas of four core devices at rest and at the lowest OUT of 50 fC | pm_deg, ugf_mhz, gain_db, loop_gain_lf_db, margin_min_mv |
| shunt | the four blocks at rest with Tian's probe in the VSH-VTOP joint (the threshold top's shunt loop); 20 nA into VTOP for 10 us | pm_deg (the least over every unity crossing), ugf_mhz, loop_gain_lf_db; the shunt current's step_fallback_pct, step_overshoot_pct, step_settle_us (to 1 %) |
| powerup | knit_frontend; supply, IREF and a strip leakage ILEAK ramped from 0 over TR (1 us, and 100 ns in own rows), no charge | settle_us (from the supply at 90% of its final value until OUT stays within 1 mV of its final value and HIT stays low) |
| leakage (knit.leakage) | knit_frontend, LCOMP high; 10 and 40 fC and the threshold at TRIM_TT with 0 and 20 nA into the strip; the injected current that puts OUT's rest on VTOP with LCOMP low | tot_shift_pct (in % of ToT(50 fC) on the 10-40 fC line), threshold_shift_fc, sink_trim_na (the loop's sink at 0 nA against ID) |
| leaksteady | knit_frontend, LCOMP high; steps to 30 and 60 nA into the strip, and a 2 nA/us ramp to 30 nA | lcomp_steps_unsettled (steps that do not end with HIT low and OUT within 1 mV of VTOP), lcomp_step_pulses_max, lcomp_ramp_pulses |
| lcompswitch | knit_frontend at rest; LCOMP switched up and down through its pin's 1 kOhm, with 0 and 10 nA into the strip | switch_hit_max_v |
| leakloop | the four blocks at rest, LCOMP high, Tian's probe in the OUT-OUTS joint (the leakage loop, the CSA loop inside it) | pm_deg, ugf_khz, lf_phase_deg |
| disc | knit_frontend; a slow, large charge (70 nA for 1.2 us) into the strip takes OUT through VTHR down and back on the held ramp | edges, hys_ramp_mv, hys_static_mv, the edges' delays and OUT's slopes |
| hold | knit_frontend; charges from 2 to 4 fC in 0.25 fC steps; 10 fC alone, and 1.5 us after 50 fC and after 56 fC | near_pulses_max, near_fired, pileup_err_pct, pileup56_err_pct |
| deadtime (knit.deadtime) | knit_frontend; 10 fC at delays after the release of a 50 fC pulse, on a 10 ns grid, one ngspice process in its pipe | dead_time_ns (the earliest delay whose ToT is within 1% of the ToT alone), inside_err_pct (10 fC 50 ns after the release) |
| steady | knit_frontend; steady currents into the strip, steps to 15, 30 and 60 nA and a 3.75 nA/us ramp to 25 nA | steady_pulses_max (complete HIT pulses before HIT holds), hold_current_na |
| trimdac | the four blocks, the discriminator on a supply branch of its own; codes 63, 0, 32 and 31 | vtop_shift_mv, vrest_shift_mv, supply_shift_pct, the thresholds, lsb_mv, dnl_msb_lsb |
| supply | knit_frontend; VDDA steps of +/-20 mV with 10 ns edges, and an ac sweep from VDDA | false_hits, margin_min_mv, psr_max |
| trim (knit.trim) | knit_frontend, 20 mismatch samples at tt; bisection on charge from an estimate, then a search over the code from the one that the DAC's voltages predict; the DAC's voltages at codes 0 and 63 once the pins have stepped there from TRIM_TT | dev_fc, untrimmed_fc, half_span_fc, chosen_code, code_from_nominal, tot_gain_ns, vth_code0_mv |
| threshold (knit.threshold) | knit_frontend at TRIM_TT, no mismatch | threshold_fc, rest_offset_mv |
| core (knit_core.toml) | knit_frontend without the strip, an ac drive in the IN-INA joint, LCOMP low | gain_db, rest_offset_mv |
| trimcodes | knit_frontend at rest; every trim code from 63 down to 0 | dac_lsb_mv, dac_nonmonotonic_steps, and VTOP - VTHR at each code (codes.txt) |
| model (knit.model) | knit_frontend on the extracted core; a DC sweep, 100 fC and 25 fC fit the model, then the channel with the model in the core's place at 10 and 40 fC | tot_err_pct, model_tot_gain_ns_per_fc and the fitted parameters (model_id_na, model_cf_ff, model_eta, model_knee_mv, model_rise_ns) |
| counter_tb | rtl/knit_counter.sv in Icarus against a reference model written apart: random, short, back-to-back and saturating hits, reset during a hit | failures, checks |
| counter_reset | two counters in Icarus, one with hit held high through reset | unknown_bits, checked_bits |
| counter_flow | knit_counter through the kit's stock OpenROAD flow, then OpenSTA at the slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns |

Decks that write waveforms leave a manifest for `python3 -m knit.post BENCH`, which prints the
figures. The trim and threshold benches drive one ngspice process each through its pipe, so a
mismatch sample holds for the whole search.

## Results

Every figure below comes from one whole run, `bash .ci/run` on a clean clone of commit 4dc7284
(2026-12-23, an empty HOME, 34.3 minutes on 8 cores with nothing else running), whose `make test`
runs `signoff run` on every configuration. signoff/knit.toml ended in SIGNOFF FAIL, on the lock's goal trim_span_sigmas alone (2.99
against 3), which now stands in signoff/pending with the rows that failed there (pileup_56 at
ss_cold; leak_tot_shift at ff_hot and one of its 20 mismatch samples; the two jitter rows, whose
discharge term is not valid with the leakage loop running), and the four planted faults were caught; signoff/knit_core.toml ended in SIGNOFF PASS
(zero DRC errors, an LVS match, core_gain met at every corner, its layout fault caught). Rows run
with LCOMP high unless they name LCOMP low. The drawn core is simulated as extracted in every bench
(knit_core, from build/layout/knit_core.gds); the discriminator, DAC, bias and the counter's cells
are schematics with estimated wire loads; the model rows come from model/knit_core.va fitted to the
extracted core. The jitter rows are estimates from .noise.
`signoff sim signoff/knit.toml BENCH --corner C` repeats one bench.

| row (limit) | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function: code against analog ToT at 6, 25, 50 fC (<= 1 LSB) | chain | 0.403 | 0.356 | 0.544 |
| inl: ToT INL 6-50 fC (<= 1.5 %) | inl | 0.311 | 0.276 | 0.475 |
| inl_10_40, stretch (<= 0.5 %) | inl | 0.101 | 0.0918 | 0.174 |
| fire_unsaturated: top slope ratio (>= 0.9) | fire | 1.08 | 1.07 | 1.09 |
| enc (<= 1200 e-) | enc | 944.4 | 855.6 | 1143 |
| baseline: residual at 2 us (<= 1 %) | baseline | 0.0598 | 0.0602 | 0.0958 |
| loop_phase_margin (>= 60 deg), LCOMP low | loop | 70.3 | 72.8 | 66.9 |
| loop_gain (>= 60 dB), LCOMP low | loop | 62 | 61.1 | 62.7 |
| powerup (<= 10 us), 1 us ramp | powerup | 5.98 | 5.91 | 5.99 |
| loop_margin (own, DR-1): least Vds - Vdsat (> 0 mV) | loop | 12 | 8.88 | 15.9 |
| loop_whole (own, R2-1): loop gain at 10 Hz (>= 60 dB) | loop | 106.6 | 105.2 | 104.8 |
| disc_edges (own, DR-7, FC-5): a slow, large charge (= 2) | disc | 2 | 2 | 2 |
| false_hits (own, FC-1): no charge, VDDA +/-20 mV steps (0) | supply | 0 | 0 | 0 |
| supply_transfer (reported, FC-1; aim 0.2 V/V) | supply | 0.167 | 0.126 | 0.233 |
| rest_offset (own, FC-2): OUT's rest from VTOP (<= 0.5 mV) | threshold | 0.011 | 0.0217 | 0.369 |
| rest_offset_lcomp_low (own): the same with LCOMP low | threshold | 0.0962 | 0.299 | 0.125 |
| threshold_held (own, FC-2): threshold at TRIM_TT (1.5-2.5 fC; aim 1.7-2.3) | threshold | 2.02 | 2.2 | 1.88 |
| vthr_move (own, FC-4): VTHR during a 50 fC pulse (<= 1 mV) | baseline | 0.818 | 0.708 | 0.898 |
| tot_jitter (own, R3-1, R4-3): ToT jitter at 10 fC, an estimate from .noise (<= 4 ns; aim 3 ns at tt) | enc | 10.5 | 10.7 | 5.18 |
| tot_jitter_40 (own, R4-3): the same at 40 fC (<= 4 ns) | enc | 33.8 | 35.2 | 14.5 |
| near_threshold (own, R3-1): HIT pulses for 2 to 4 fC in 0.25 fC steps (<= 1) | hold | 1 | 1 | 1 |
| pileup (own, PR-1, R4-1): 10 fC 1.5 us after 50 fC, ToT against alone (<= 1 %) | hold | 0.0156 | 0.0484 | 0.715 |
| pileup_56 (own, R4-1): the same after 56 fC (<= 1 %) | hold | 0.258 | 30.5 | 0.689 |
| dead_time (reported, R4-1; aim 150 ns) | deadtime | 190.0 | 220.0 | 170.0 |
| steady_current (own, PR-1), LCOMP low: complete HIT pulses before HIT holds (<= 1) | steady | 1 | 1 | 1 |
| hold_current (reported, R3-1), LCOMP low: DC current at which HIT first holds (nA) | steady | 12.3 | 12 | 11.6 |
| shunt_phase_margin (own, R3-4): VTOP shunt loop (>= 60 deg) | shunt | 83 | 80.7 | 83.5 |
| model: the model's ToT at 10 and 40 fC against the transistors (<= 3 %) | model | 1.88 | 1.49 | 2.72 |
| power, tt (<= 1.2 mW) | power | 0.553 | - | - |
| tot_gain (own, with the circuit fault): the model's ToT gain at tt (19-21 ns/fC) | model | 19.9 | - | - |
| leak_tot_shift (own, PR-3): ToT at 10/40 fC, 20 nA against 0 nA, % of ToT(50 fC) (<= 1 %) | leakage | 0.267 | 0.332 | 1.39 |
| leak_threshold_shift (own, PR-3): threshold, 20 nA against 0 nA (<= 0.25 fC) | leakage | 0 | 0.0312 | 0.125 |
| leak_loop_phase_margin (own, PR-3): the leakage loop (>= 60 deg) | leakloop | 84.4 | 84.9 | 87.2 |
| leak_loop_crossover (reported, kHz) | leakloop | 67.8 | 59.6 | 68.1 |
| leak_steps_settled (own, PR-1): 30 and 60 nA steps not ending on VTOP (0) | leaksteady | 0 | 0 | 0 |
| leak_ramp_pulses (own, PR-1): HIT pulses on a 2 nA/us ramp to 30 nA (0) | leaksteady | 0 | 0 | 0 |
| lcomp_switch (own, PR-3): HIT's highest level as LCOMP switches at rest (<= 0.1 V) | lcompswitch | 0.0017 | 0.00125 | 0.00214 |
| powerup_ramp (own, R3-3): 100 ns ramp (<= 10 us) | powerup | 6.34 | 6.23 | 6.43 |
| inl_lcomp_low (own): inl with LCOMP low (<= 1.5 %) | inl | 0.329 | - | 0.457 |
| enc_lcomp_low (own): enc with LCOMP low (<= 1200 e-) | enc | 926.7 | - | 1122 |

The trim over 20 fixed-seed mismatch samples at tt, LCOMP high: every sample trimmed to within
0.039 fC (row trim, within 0.25 fC), untrimmed sigma 0.71 fC, the least reach 2.13 fC (goal
trim_span_sigmas 2.99, missed), the ToT-gain spread 10.1% (5.6% with the landed channel; design
note 74). The leakage rows over the same 20 samples: the ToT shift 0.04-1.40% (one over 1%), the
threshold shift at most 0.031 fC, the loop's sink at 0 nA from -5.1 to 6.7 nA. Power-up with the
second mode and at the hot low-supply crossing: 5.91-6.90 us at 100 ns and 1 us ramps; 10.9 us at
tt with 20 nA of leakage rising with the supply (reported). ENC with 20 nA of leakage 963 e- at tt
(reported). The rows the table does not print, each met at every corner it runs at:
fire_missed and fire_monotonic (0), trimdac_vtop, trimdac_supply, trim_monotonic, trim_tt_mid and
trim_tt_current, inl_10_40_lcomp_low, power_lcomp_low (0.554 mW), loop_margin_hot_low, and the
counter's bench, reset and flow rows.
The model over 1 to 130 fC (`make sweep` on commit 8bbbbd1, doc/sweep/) reaches code 255 at
124 fC at tt and 111 fC at ss_cold, and not by 130 fC at ff_hot. The hold's rows at the twelve
corner crossings are in doc/design-notes.md. The aims that were missed, which gate nothing, and
the open own rows stand in signoff/pending with their figures.

## Commands

Install what it needs and run the channel at typical, printing the ToT codes of 6, 25 and 50 fC
(the chain bench, counter in Icarus through ngspice's d_cosim):

    bash .ci/install && make demo

Pass the tests: pytest on the measurement code, then `signoff run` on every configuration in
signoff/ (this is what CI runs, after the same install):

    make test

`signoff` is a tool this project needs and does not ship: it is the project's sign-off, on
PATH on the machine kind the project runs on (`signoff help`). Its last line is the verdict, and
only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending, which CI prints first.

Make targets:

| target | what it does |
|---|---|
| `make` | the gm/ID tables, the counter, the drawn core and the model |
| `make demo` | the chain bench at typical: ToT codes for 6, 25 and 50 fC |
| `make test` | `make pytest`, then `make signoff` |
| `make pytest` | pytest on the measurement code |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three corners into build/gmid/, which the cells' sizing comments cite |
| `make counter` | Yosys onto the kit's standard cells, the SPICE netlist of the power bench, and the Icarus image of the chain bench |
| `make layout` | build/layout/knit_core.gds from layout/knit_core.py (the kit's PCells run in `$PYTHON_EXE`, KLayout's Python) |
| `make extract` | build/extracted/knit_core.spice, the drawn core as signoff extracts it |
| `make sim BENCH=inl CORNER=tt` | one bench at one corner |
| `make trim-nominal` | the code nearest 2 fC at typical without mismatch, on the extracted core, for TRIM_TT in benches/trim_tt.spice |
| `make model` | build/model/knit_core.osdi from model/knit_core.va (OpenVAF) |
| `make sweep` | the model in the channel from 1 to 130 fC in 0.5 fC steps at each corner, into doc/sweep/, outside CI (`JOBS=6` took ~40 minutes beside a whole sign-off run) |
| `make jitter` | the ToT's spread at tt over 20 seeded transients each at 10 and 40 fC, with a white voltage source in the IN-INA joint and a current source at IN with the discharge's density, both sized from .noise, against the enc bench's estimate, into doc/jitter/, outside CI; the core's schematic, or the drawn core with `EXTRACTED=1` (12 minutes with 3 jobs) |
| `make leakcurve` | ToT at 10 and 40 fC and the threshold at TRIM_TT against 0 to 60 nA of strip leakage at tt, LCOMP high and low, into doc/leakage/ and doc/figures/leakage.png, outside CI; a point where HIT holds high is recorded as held; the drawn core once it is extracted with the schematic's ports, else the schematic, or the schematic with `SCHEMATIC=1` (~4 minutes with 3 jobs) |
| `make counter-tb`, `make counter-reset` | the counter's Icarus benches |
| `make counter-flow` | the counter through the kit's stock OpenROAD flow, in build/counter_flow/ |
| `make clean` | removes build/ |

`signoff run signoff/knit_core.toml` signs off the drawn core alone: DRC, LVS, extraction, its
own bench, and the planted layout fault.

## What changed from TOT02, and why

| TOT02 (180 nm, 1.8 V) | KNIT (SG13G2, 1.2 V) | why |
|---|---|---|
| two switchable feedbacks, both polarities | holes only, one feedback | 0.4 V of swing fits only one way at 1.08 V; no switches on the input node |
| PMOS input on its own 1.2 V supply | NMOS input at VSSA | the sensor's reference; no extra supply, and supply noise does not move IN against the strip |
| M1/M2 mirror feedback, the discharge a difference of currents | M2 alone discharges; M1 only sets the rest and is off in a pulse | the ToT gain is one mirror of the bench current; the rest is set by VREST, not by Vgs |
| enclosed-gate NMOS | plain sg13_lv devices | no dose requirement here; any W/L |
| boosted folded cascode, gain 7000 | plain folded cascode, one cascode a side, >= 60 dB | 1.2 V leaves room for one cascode on each side |
| Cf 20 fF metal sandwich | Cf 125 fF cap_cmim | 50 fC in 0.4 V; a kit device that LVS knows |

## Where things are

cells/ (one block a file, hand-written SPICE), benches/ (plain ngspice decks; the harness is
benches/bench.spice, with the strip model in benches/strip.spice and the sources in
benches/parts.spice; the counter's Icarus benches), layout/ (the core's gdstk script), model/ (the
core's Verilog-A model), rtl/ (SystemVerilog), flow/ (the counter's synthesis, SPICE netlist writer
and stock-flow script), knit/ (Python: gm/ID tables, the measurements that benches run, the trim,
threshold and model benches, the sweep) with tests/ (pytest, with its own inputs in tests/cases/
and the planted faults in tests/faults/), signoff/ (knit.toml, knit_core.toml, the copy of the
locked limits, pending), doc/ (datasheet.md, design-notes.md, design_review.rst, the sweep's
records, the figures and their scripts), Makefile, .ci/run.
