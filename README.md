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
  2 nbrs |  INA (input gate; joined to IN in knit_channel)    |   2 stages,       |  8 bit, saturating,
         |      ^ M1 (PMOS, well at VDDA): sets the rest      |   hysteresis      |  CLK 100 MHz, RST_N
         +--<---+                                             VTHR               pin
         |      v M2: cascoded NMOS ~50 nA sink (knit_discharge)  ^
         +-->---+                                     [ knit_trimdac: R_TH, C_TH, 6-bit mirror ]<-- D0..D5
               VREST, IDIS                                        ^ VREST, IDAC
  [ knit_bias: IREF (10 uA sunk by the bench) -> filtered mirrors, VBP VBPC VBN VBNC, VREST replica, IDIS IDISC IDAC ]
```

| cell (cells/) | ports | what it is |
|---|---|---|
| knit_csa | IN INA OUT VBP VBPC VBN VBNC VDDA VSSA | folded-cascode CSA, Cf, CL, bias-gate filters |
| knit_discharge | IN OUT VREST IDIS VDDA VSSA | M2 (the constant discharge), its reference, M1, Mrep, VG filter |
| knit_core | IN INA OUT VREST IDIS VBP VBPC VBN VBNC VDDA VSSA | knit_csa + knit_discharge (the block to be drawn) |
| knit_disc | INP INN HIT IDISC VDDA VSSA | two-stage discriminator with hysteresis |
| knit_trimdac | D0..D5 VREST VTHR IDAC VDDA VSSA | R_TH, C_TH, binary-weighted mirror steered to VTHR or VREST |
| knit_bias | IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC VDDA VSSA | mirrors of IREF, cascode gates, VREST replica |
| knit_frontend | IN INA IREF D0..D5 OUT HIT VDDA VSSA | the analog blocks joined, with estimated wire loads |
| knit_channel | IN IREF D0..D5 CLK RST_N HIT TOT0..TOT7 VALID VDDA VSSA VDDD VSSD | the top: knit_frontend (INA joined to IN) and knit_counter |
| knit_counter (rtl/knit_counter.sv) | clk rst_n hit tot[7:0] valid | 2-flop synchroniser, saturating 8-bit ToT counter |

The plan's port table ("KNIT architecture: blocks, ports and budgets", section 2) changed in two places: knit_csa and knit_core
have the extra port INA, so that the loop bench can measure the whole CSA loop (doc/design_review.rst,
R2-1); and knit_frontend is a new level that holds the analog blocks once, for the benches that
need the channel without its counter.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one whole run: `bash
.ci/run` (whose `make test` runs `signoff run signoff/knit.toml`) on a clean clone of commit
0666848, 2026-12-21 (an earlier run at a086552 gave the same figures), at tt / ss_cold / ff_hot (tt: 1.2 V 27 C; ss_cold: 1.08 V 0 C; ff_hot:
1.32 V 85 C). Its verdict was SIGNOFF OPEN: 20 of 28 rows met, the 8 others not built yet. The bench named
in the second column made it; `signoff sim signoff/knit.toml BENCH --corner C` repeats one.

| row (limit) | bench | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt, function: code vs analog ToT at 6, 25, 50 fC (<= 1 LSB) | chain | 0.60 | 0.38 | 0.57 | met |
| inl: ToT INL 6-50 fC (<= 1.5 %) | inl | 0.26 | 0.44 | 0.64 | met (aim 1.0 % at tt: met) |
| inl_10_40, stretch (<= 0.5 %) | inl | 0.25 | 0.08 | 0.57 | stretch, missed at ff_hot |
| fire_missed (0) / fire_monotonic (0), 4-50 fC | fire | 0 / 0 | 0 / 0 | 0 / 0 | met |
| fire_unsaturated: top slope ratio (>= 0.9) | fire | 1.12 | 1.10 | 1.14 | met |
| enc (<= 1200 e-) | enc | 917 | 839 | 1086 | met (aim 900 e-: missed at ff_hot) |
| baseline: residual at 2 us (<= 1 %) | baseline | 0.074 | 0.084 | 0.065 | met |
| loop_phase_margin (>= 60 deg) | loop | 68.6 | 71.1 | 65.6 | met |
| loop_gain: core open-loop gain (>= 60 dB) | loop | 62.6 | 61.5 | 63.3 | met |
| powerup: settle from 90 % supply (<= 10 us) | powerup | 7.8 | 9.0 | 6.8 | met |
| power, tt only (<= 1.2 mW): analog 0.47 + counter 0.046 mW | power | 0.52 | - | - | met (aim 0.85 mW: met) |
| trim: trimmed threshold within 0.25 fC of 2 fC, 20 samples at tt | trim | 0.039 worst | - | - | met |
| trim_untrimmed: threshold before trim, range over 20 samples (reported) | trim | 0.63-3.20 fC, sigma 0.62 fC | - | - | reported |
| trim_half_span: least reach about TRIM_TT (reported); goal trim_span_sigmas >= 3 | trim | 2.05 fC; 3.29 sigma | - | - | met |
| loop_margin (own, DR-1): least Vds - Vdsat (> 0 mV) | loop | 38 | 35 | 44 | met |
| loop_whole (own, review case R2-1): loop gain at 10 Hz through Cf and M1 (>= 60 dB) | loop | 100.6 | 98.4 | 101.0 | met |
| disc_edges (own, DR-7): HIT edges on slow ramps both ways (= 2) | disc | 2 | 2 | 2 | met |
| trimdac_vrest / trimdac_supply (own, DR-6): shift code 0 to 63 (<= 1 mV / <= 1 %) | trimdac | 0.03 mV / 6e-5 % | 0.02 mV / 2e-5 % | 0.20 mV / 8e-4 % | met |
| trim_tt_mid, trim_tt_current (own, DR-5): TRIM_TT in 28..36, equal to the code chosen without mismatch | trim | 31 / 0 | - | - | met |
| model, counter_bench, counter_reset, counter_route/setup/hold | - | - | - | - | not built yet (signoff/pending) |

Other figures of the same run: codes 27, 63 and 111 for 6, 25 and 50 fC at tt (analog ToT 264,
626 and 1110 ns; chain), 24/66/120 at ss_cold and 30/60/104 at ff_hot; CSA peak 322 mV for 50 fC
at tt (baseline; ~0.8 of Q/Cf, see doc/design-notes.md); leading-edge delay from 51 ns at 6 fC to
21 ns at 50 fC at tt (inl log, DR-4); loop crossover 3.8 MHz at tt. The CI run took 29 minutes
on 8 cores (aim: 25), 29 of them in `signoff run`, paced by the power bench (the counter at
transistor level, ~20 minutes alone).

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

Other targets: `make gmid` (gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three corners
into build/gmid/, which the cells' sizing comments cite), `make counter` (Yosys onto the kit's
standard cells, the SPICE netlist of the power bench, and the Icarus image of the chain bench),
`make sim BENCH=inl CORNER=tt` (one bench at one corner), `make trim-nominal` (the code nearest
2 fC at typical without mismatch, for TRIM_TT in benches/trim_tt.spice).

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

cells/ (one block a file, hand-written SPICE), benches/ (plain ngspice decks; the strip model and
the bench's sources are benches/strip.spice and benches/parts.spice), rtl/ (SystemVerilog),
flow/ (the counter's synthesis and SPICE netlist writer), knit/ (Python: gm/ID tables, the
measurements that benches run, the trim search) with tests/, signoff/ (knit.toml, the copy of
the locked limits, pending), doc/ (design-notes.md, design_review.rst), Makefile, .ci/run.
Not built yet, and listed in signoff/pending: the drawn core (layout/), the Verilog-A model
(model/), the counter's own benches and flow, and the planted faults.
