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
         |      ^ M1 (PMOS, well at VDDA, gate VG): the rest   |   hysteresis      |  CLK 100 MHz, RST_N
         +--<---+                                             VTHR               pin
         |      v M2: self-cascoded NMOS ~50 nA sink           ^
         +-->---+     (knit_discharge)                 [ knit_trimdac: R_TH, C_TH, 6-bit mirror ]<-- D0..D5
               VREST, IDIS     VTOP = VGT + Vsg(MT) -------------^ the top of R_TH       ^ IDAC
                               (ten units of M1 on a twin of VG's filter, shunt-held)
  [ knit_bias: IREF (10 uA sunk by the bench) -> filtered mirrors, VBP VBPC VBN VBNC, VREST, IDIS IDISC IDAC ITOP ]
```

OUT rests at VG + Vsg(M1), and the threshold hangs from VTOP = VGT + Vsg(MT), where MT is ten
units of M1 at ten times its current on a twin of VG's filter. The two follow the supplies alike
at every frequency that the filters pass, so the threshold is tied to OUT's rest. A shunt in
knit_discharge takes what the DAC and MT leave of ITOP, so MT's current is set by its sink, ten
units of the M2 pair.

| cell (cells/) | ports | what it is |
|---|---|---|
| knit_csa | IN INA OUT VBP VBPC VBN VBNC VDDA VSSA | folded-cascode CSA, Cf, CL, bias-gate filters |
| knit_discharge | IN OUT VREST IDIS VTOP VDDA VSSA | M2 (the constant discharge), its reference, M1, Mrep, VG filter, the threshold top MT with its shunt |
| knit_core | IN INA OUT VREST IDIS VTOP VBP VBPC VBN VBNC VDDA VSSA | knit_csa + knit_discharge, the drawn block (layout/knit_core.py) |
| knit_disc | INP INN HIT IDISC VDDA VSSA | discriminator with hysteresis |
| knit_trimdac | D0..D5 VTOP VTHR IDAC VDDA VSSA | R_TH, C_TH, binary-weighted mirror steered to VTHR or VTOP |
| knit_bias | IREF VBP VBPC VBN VBNC VREST IDIS IDISC IDAC ITOP VDDA VSSA | mirrors of IREF, cascode gates, VREST, the threshold top's feed |
| knit_frontend | IN INA IREF D0..D5 OUT HIT VDDA VSSA | the analog blocks joined, with estimated wire loads between them |
| knit_channel | IN IREF D0..D5 CLK RST_N HIT TOT0..TOT7 VALID VDDA VSSA VDDD VSSD | the top: knit_frontend (INA joined to IN) and knit_counter |
| knit_counter (rtl/knit_counter.sv) | clk rst_n hit tot[7:0] valid | 2-flop synchroniser, saturating 8-bit ToT counter |

The plan's port table ("KNIT architecture: blocks, ports and budgets", section 2) changed in
three places. knit_csa and knit_core have the extra port INA, so that the loop bench can measure
the whole CSA loop (doc/design_review.rst, R2-1). knit_discharge, knit_core, knit_trimdac and
knit_bias have VTOP or ITOP, the threshold top of FC-1 and FC-2. knit_frontend is a new level
that holds the analog blocks once, for the benches that need the channel without its counter.

The core is drawn by layout/knit_core.py (gdstk, with the kit's PCells one at a time): 152 x
156 um, the discharge sinks in one common-centroid array with dummies, M1 in the middle of one
PMOS row with Mrep's and MT's units, MI and MIC interdigitated, the caps above the devices.

![knit_core layout](doc/knit_core_layout.png)

## Results

@RESULTS@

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

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three corners into build/gmid/, which the cells' sizing comments cite |
| `make counter` | Yosys onto the kit's standard cells, the SPICE netlist of the power bench, and the Icarus image of the chain bench |
| `make layout` | build/layout/knit_core.gds from layout/knit_core.py (the kit's PCells run in `$PYTHON_EXE`, KLayout's Python) |
| `make extract` | build/extracted/knit_core.spice, the drawn core as signoff extracts it |
| `make sim BENCH=inl CORNER=tt` | one bench at one corner |
| `make trim-nominal` | the code nearest 2 fC at typical without mismatch, on the extracted core, for TRIM_TT in benches/trim_tt.spice |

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

cells/ (one block a file, hand-written SPICE), benches/ (plain ngspice decks; the strip model and
the bench's sources are benches/strip.spice and benches/parts.spice), layout/ (the core's gdstk
script), rtl/ (SystemVerilog), flow/ (the counter's synthesis and SPICE netlist writer), knit/
(Python: gm/ID tables, the measurements that benches run, the trim and threshold searches) with
tests/ (pytest, and tests/faults/ for the planted faults), signoff/ (knit.toml, knit_core.toml,
the copy of the locked limits, pending), doc/ (design-notes.md, design_review.rst, the layout
picture and its script), Makefile, .ci/run. Not built yet, and listed in signoff/pending: the
Verilog-A model (model/), the counter's own benches and flow, the model's and the logic's
planted faults, and the datasheet.
