# KNIT datasheet

KNIT is a single-channel Time-over-Threshold (ToT) charge front end for long silicon strip
sensors, delivered as IP for an X-ray strip-imaging readout chip on IHP SG13G2 at 1.2 V. A
folded-cascode charge-sensitive amplifier (CSA) integrates the strip's charge on a 125 fF
feedback capacitor, and a constant current of ~50 nA discharges it, so the width of the output
pulse grows linearly with the charge. A discriminator with hysteresis, set by a 6-bit trim DAC,
turns the pulse into HIT, and an 8-bit saturating counter clocked at 100 MHz turns HIT into a
code. A bias block fed by a 10 uA reference current biases every analog block.

## Block diagram

```
                  Cf 125 fF
          +-------||--------+
strip     |                 |
IN ->-----+--[ CSA, folded cascode ]--OUT--+--[ discriminator ]--HIT--[ 8-bit counter ]--TOT0..7
10 pF     |                 |              |    (hysteresis)     |      (saturating)   VALID
          +--<-- M1 (rest)  |              VTHR                  |      CLK 100 MHz, RST_N
          +-->-- M2 (~50 nA discharge)     ^                     +--> HIT pin
                                   [ trim DAC: R_TH from VTOP ]<-- D0..D5
        [ bias: IREF 10 uA -> mirrors, cascode gates, VREST, IDIS, ITOP, ITHR ]
```

OUT rests at the level that M1 sets from VREST. A charge pulls OUT down by about Q/Cf; M1 turns
off and M2 discharges Cf at a constant current, so OUT ramps back and HIT stays high for a time
proportional to the charge. While HIT is high a switch holds M1 off, so the ramp keeps its full
slope through the point where HIT falls. The threshold VTHR hangs from VTOP, a copy of OUT's
rest, by the trim DAC's drop across R_TH.

A steady input current that M1 cannot carry (more than ~12 nA at typical, the hold_current row)
gives one HIT pulse and then holds HIT high for as long as it flows: the hold is armed again
only once OUT has stayed near its rest for ~250 ns. A DC-coupled strip's leakage adds to that
current.

## Pins

The IP's top level is knit_channel.

| pin | direction | description |
|---|---|---|
| IN | analog in | strip input (virtual ground, ~0.2-0.35 V) |
| IREF | analog | bias reference: 10 uA drawn out of the pin by the chip's reference |
| D0..D5 | digital in | trim code, static, D0 the LSB |
| CLK | digital in | 100 MHz counter clock |
| RST_N | digital in | asynchronous active-low reset of the counter |
| HIT | digital out | discriminator output, high while OUT is below the threshold |
| TOT0..TOT7 | digital out | last completed ToT code, TOT0 the LSB |
| VALID | digital out | high while TOT holds the last hit's code |
| VDDA, VSSA | supply | analog supply and ground |
| VDDD, VSSD | supply | counter supply and ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| IREF | | 10 | | uA |
| strip capacitance (two neighbours at 0.70 pF/cm) | | 10 | | pF |
| charge (holes), linear range | 6 | | 50 | fC |
| CLK | | 100 | | MHz |
| trim code | 0 | TRIM_TT = 32 | 63 | |

The process corners that every row holds at are tt (1.2 V, 27 C), ss_cold (ss devices, wcs
passives, 1.08 V, 0 C) and ff_hot (ff devices, bcs passives, 1.32 V, 85 C).

## Counter

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock; every register uses its rising edge |
| rst_n | in | 1 | asynchronous active-low reset; clears every register without a clock edge |
| hit | in | 1 | discriminator output, asynchronous to clk |
| tot | out | 8 | last completed ToT code, 0 to 255 |
| valid | out | 1 | high while tot holds the last hit's code |

hit passes a two-flop synchroniser. The code is the number of rising clk edges at which the
first flop samples hit high, and it saturates at 255 instead of wrapping, so it is the ToT
divided by 10 ns within 1 LSB. tot and valid are loaded at the third rising edge after hit
falls. valid falls at the third rising edge after the next hit rises, where the new count
starts, and tot keeps the old code until the new one is loaded. A hit that no rising edge sees
gives no code and leaves tot and valid unchanged. Two hits are counted apart only if hit is
sampled low at least once between them. Reset sets tot and valid to 0.

## Performance

The channel now holds M1 off while HIT is high. The README's results table holds every row from
the clean-clone CI run of ec5741d (2026-12-22, drawn core extracted), and the ToT and INL curve
below is from that run. The tables in this section and the trim and noise curves still give the
figures of the earlier run of 9bde39d, before the hold; they are not yet redone, and the ToT
figures in them are those of the channel without the hold (ToT at 10 fC ~270 ns with it).

Every figure in this section comes from one whole sign-off run, `bash .ci/run` on a clean clone
of commit 9bde39d (2026-12-22, an empty HOME), which ends in `signoff run` on every configuration
in signoff/; both gave SIGNOFF PASS. The core is simulated as extracted from its drawn layout; the discriminator, the DAC and the
bias are schematics with estimated wire loads; the counter is its RTL in Icarus (chain bench)
or the kit's cells (power bench). Rows marked "model" come from model/knit_core.va in the core's
place, with its parameters fitted to the extracted core at the same corner. The curves from 1 to
130 fC come from `make sweep` on commit 08bc8e9, the model in the channel at each corner.
`signoff sim signoff/knit.toml BENCH --corner C` repeats one bench.

### Transfer

ToT is the width of HIT. It rises by 1/ID per unit of charge above an offset, which the
threshold, the collection time and the discriminator's delays make together. The counter's code is the
ToT in 10 ns periods, and it saturates at 255.

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| ToT at 10 fC on HIT | 368.1 ns | 391.9 ns | 368.3 ns | core extracted (model bench) |
| ToT at 40 fC on HIT | 946.5 ns | 1047.0 ns | 869.0 ns | core extracted (model bench) |
| ToT gain, 10 to 40 fC | 19.28 ns/fC | 21.84 ns/fC | 16.69 ns/fC | core extracted (model bench) |
| ToT gain, 10 to 40 fC (row tot_gain at tt, 18 to 22) | 19.20 ns/fC | 21.75 ns/fC | 16.68 ns/fC | model |
| INL, eight charges 6 to 50 fC (row inl, <= 1.5%) | 0.367% | 0.379% | 0.458% | core extracted |
| INL, 10 to 40 fC in 5 fC steps (stretch, <= 0.5%) | 0.269% | 0.188% | 0.430% | core extracted |
| codes at 6, 25 and 50 fC (chain bench) | 29, 65, 115 | 29, 72, 127 | 30, 61, 105 | core extracted |
| code against ToT / 10 ns (row function, <= 1 LSB) | 0.76 LSB | 0.60 LSB | 0.75 LSB | core extracted |
| lowest charge at code 255 | 122.5 fC | 108.5 fC | above 130 fC | model (sweep) |
| baseline 2 us after 50 fC (row baseline, <= 1%) | 0.038% | 0.052% | 0.028% | core extracted |
| power at 100 MHz, mean over idle and a 7 fC hit (row power, <= 1.2 mW) | 0.537 mW (analog 0.491, counter 0.046) | | | core extracted |

The power row's own words name a 50 fC hit. The power bench takes a 7 fC hit in a 0.45 us
window, to keep the run of the counter at transistor level short. With the longer hit and window
the bench read 0.517 mW on the cells of that time; note 25 of doc/design-notes.md puts ~1.4% of
the difference on the cells' own changes and ~2.6% on the hit's share of the window.

### Threshold and trim

The threshold is set at typical by TRIM_TT = 32 and held at that code at the other corners.
Each channel is trimmed by its own code, chosen by a search at typical.

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| threshold at TRIM_TT, no mismatch (row threshold_held, 1.5 to 2.5 fC) | 2.01 fC | 2.12 fC | 1.82 fC | core extracted |
| OUT's rest from VTOP (row rest_offset, <= 0.5 mV) | 0.104 mV | 0.307 mV | 0.119 mV | core extracted |
| threshold after trim, 20 mismatch samples (row trim, within 0.25 fC of 2 fC) | 1.945 to 2.039 fC (spread 0.094 fC) | | | core extracted |
| threshold before trim, 20 samples at TRIM_TT | 0.65 to 3.41 fC, sigma 0.68 fC | | | core extracted |
| least reach of the trim about TRIM_TT | 2.31 fC (3.41 sigma) | | | core extracted |
| DAC step (trimcodes bench) | 0.343 mV | 0.351 mV | 0.327 mV | core extracted |
| hysteresis at rest (disc bench) | 3.90 mV | 3.55 mV | 4.63 mV | core extracted |
| VTHR's largest move during a 50 fC pulse (row vthr_move, <= 1 mV) | 0.52 mV | 0.43 mV | 0.65 mV | core extracted |

### Noise and ToT jitter

ENC is an estimate from .noise of OUT over 1 kHz to 1 GHz with the discriminator as load,
divided by the transient charge gain at 10 fC. The trailing-edge ToT jitter is an estimate from
.noise of OUT - VTHR (at rest) divided by OUT's slope where the discriminator's first stage
balances as HIT releases, which the hold keeps on the ramp. `make jitter` checks it with 20
seeded transients each at 10 and 40 fC and one white noise source in the IN-INA joint sized
from .noise (doc/jitter/, schematic).

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| ENC on 10 pF (row enc, <= 1200 e-, aim 950 e-) | 932 e- | 852 e- | 1105 e- | core extracted, estimate from .noise |
| trailing-edge ToT jitter at 10 fC (FC-3, aim 3 ns at tt) | 9.98 ns | 9.81 ns | 12.4 ns | core extracted, estimate from .noise |
| the same jitter in charge | 3232 e- | 2805 e- | 4626 e- | core extracted, estimate from .noise |

### Every row

The table lists every row of signoff/knit.toml in that run at each corner, with the least and
largest value over the corners, samples and crossings; typical is the tt column. It is
generated by doc/plots.py from the run's spec/values.csv. "core extracted, others schematic"
stands for what values.csv calls schematic: signoff names a row so where any block in it is a
schematic, and in signoff/knit.toml only the core has a layout, which every bench simulates
extracted. The counter's rows come from its RTL in Icarus and from the stock flow. The drawn
core's own row in signoff/knit_core.toml, core_gain (open-loop gain of the extracted core alone,
at least 60 dB), read 61.99 / 61.09 / 62.60 dB at tt / ss_cold / ff_hot in the same run, with
1477 fF of extracted wiring.

| row | unit | min | tt | ss_cold | ff_hot | max | from |
|---|---|---|---|---|---|---|---|
| function_tt | LSB | 0.759 | 0.759 |  |  | 0.759 | core extracted, others schematic |
| function | LSB | 0.6003 | 0.759 | 0.6003 | 0.7533 | 0.759 | core extracted, others schematic |
| inl | % | 0.3674 | 0.3674 | 0.3791 | 0.4579 | 0.4579 | core extracted, others schematic |
| inl_10_40 | % | 0.1884 | 0.2692 | 0.1884 | 0.4303 | 0.4303 | core extracted, others schematic |
| fire_missed | charges | 0 | 0 | 0 | 0 | 0 | core extracted, others schematic |
| fire_monotonic | steps | 0 | 0 | 0 | 0 | 0 | core extracted, others schematic |
| fire_unsaturated |  | 1.106 | 1.117 | 1.106 | 1.138 | 1.138 | core extracted, others schematic |
| enc | e- | 852.3 | 931.5 | 852.3 | 1105 | 1105 | core extracted, others schematic |
| trim | fC | 0.007812 | 20 samples |  |  | 0.05469 | core extracted, others schematic |
| trim_untrimmed | fC | 0.6484 | 20 samples |  |  | 3.414 | core extracted, others schematic |
| trim_untrimmed_sigma | fC | 0.6769 | 0.6769 (sigma of 20 samples) |  |  | 0.6769 | core extracted, others schematic |
| trim_half_span | fC | 2.311 | 20 samples |  |  | 2.571 | core extracted, others schematic |
| baseline | % | 0.02785 | 0.03843 | 0.05202 | 0.02785 | 0.05202 | core extracted, others schematic |
| power | mW | 0.537 | 0.537 |  |  | 0.537 | core extracted, others schematic |
| loop_phase_margin | deg | 70.25 | 72.99 | 75.1 | 70.25 | 75.1 | core extracted, others schematic |
| loop_gain | dB | 61.07 | 61.98 | 61.07 | 62.59 | 62.59 | core extracted, others schematic |
| powerup | us | 6.804 | 7.936 | 9.343 | 6.804 | 9.343 | core extracted, others schematic |
| model | % | 1.101 | 1.752 | 1.101 | 2.657 | 2.657 | model |
| counter_bench |  | 0 | 0 |  |  | 0 | RTL or stock flow |
| counter_bench_checks |  | 2.315e+04 | 2.315e+04 |  |  | 2.315e+04 | RTL or stock flow |
| counter_reset |  | 0 | 0 |  |  | 0 | RTL or stock flow |
| counter_reset_checked |  | 9 | 9 |  |  | 9 | RTL or stock flow |
| counter_route |  | 0 | 0 |  |  | 0 | RTL or stock flow |
| counter_setup | ns | 4.092 | 4.092 |  |  | 4.092 | RTL or stock flow |
| counter_hold | ns | 0.128 | 0.128 |  |  | 0.128 | RTL or stock flow |
| loop_margin | mV | 18.98 | 22.25 | 18.98 | 27.11 | 27.11 | core extracted, others schematic |
| loop_whole | dB | 104.9 | 106.6 | 105.3 | 104.9 | 106.6 | core extracted, others schematic |
| disc_edges | edges | 2 | 2 | 2 | 2 | 2 | core extracted, others schematic |
| trimdac_vtop | mV | 0.0021 | 0.0028 | 0.0021 | 0.0088 | 0.0088 | core extracted, others schematic |
| trimdac_supply | % | 0.0001227 | 0.0003234 | 0.0004208 | 0.0001227 | 0.0004208 | core extracted, others schematic |
| trim_tt_mid |  | 32 | 32 |  |  | 32 | core extracted, others schematic |
| trim_tt_current | codes | 0 | 0 |  |  | 0 | core extracted, others schematic |
| false_hits | hits | 0 | 0 | 0 | 0 | 0 | core extracted, others schematic |
| supply_transfer | V/V | 0.09743 | 0.1062 | 0.09743 | 0.1715 | 0.1715 | core extracted, others schematic |
| rest_offset | mV | 0.1041 | 0.1041 | 0.3073 | 0.1188 | 0.3073 | core extracted, others schematic |
| threshold_held | fC | 1.82 | 2.008 | 2.117 | 1.82 | 2.117 | core extracted, others schematic |
| vthr_move | mV | 0.4248 | 0.5237 | 0.4248 | 0.6473 | 0.6473 | core extracted, others schematic |
| tot_jitter | ns | 9.814 | 9.982 | 9.814 | 12.37 | 12.37 | core extracted, others schematic |
| tot_jitter_charge | e- | 2805 | 3232 | 2805 | 4626 | 4626 | core extracted, others schematic |
| loop_margin_hot_low | mV | 10.09 |  | 22.39 (temp=85 vdd=1.08) | 10.09 (temp=85 vdd=1.08) | 22.39 | core extracted, others schematic |
| trim_gain_spread |  | 0.07338 | 0.07338 (sigma/mean of 20 samples) |  |  | 0.07338 | core extracted, others schematic |
| trim_monotonic | steps | 0 | 0 | 0 | 0 | 0 | core extracted, others schematic |
| tot_gain | ns/fC | 19.2 | 19.2 |  |  | 19.2 | model |

## Curves

ToT against charge at each corner: the model's line over the transistors' points (inl bench),
and the transistors' INL residuals against their least-squares line (limit 1.5% of ToT at 50 fC).

![ToT and INL](figures/tot_inl.png)

The threshold below VTOP at every trim code (trimcodes bench), and the threshold of each of the
20 mismatch samples at typical before trim (code TRIM_TT) and after it (trim bench).

![Trim](figures/trim.png)

The noise density at OUT (enc bench).

![Noise](figures/noise.png)

## Model

model/knit_core.va is the core's equation,
Cf dV/dt = -eta i_in - i_hold + ID k(VREST - V), k(x) = 1 - exp(-x/a) for x >= 0 (its tangent
above the rest), with the knee term cut while HOLD is high (a smooth step about half the supply),
i_hold the charge qhold that the switch passes as HOLD opens (spread over 5 ns), one pole of rise
on OUT and a soft floor. The model bench fits it at each corner to block simulations of the
extracted core: an operating point, DC sweeps of a bench current into the strip with M1's switch
closed (ID, M2's current, where OUT stands 300 mV under its rest, and a with ID held), a 100 fC
charge for the floor, the charge balances of 15 and 25 fC pulses for eta and qhold, and the
25 fC pulse, driven by the transistors' own HOLD, for Cf_eff and the rise. It then runs the
channel with the model in the core's place, HOLD from the discriminator.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ID | 51.31 nA | 45.79 nA | 57.87 nA |
| Cf_eff | 146.7 fF | 160.4 fF | 133.5 fF |
| eta | 1.0077 | 1.0102 | 1.0051 |
| knee a | 30.96 mV | 28.19 mV | 36.69 mV |
| rise | 44.6 ns | 43.5 ns | 49.8 ns |
| OUT at rest | 0.8217 V | 0.7424 V | 0.8752 V |
| VTOP | 0.8218 V | 0.7427 V | 0.8751 V |
| virtual ground | 0.2852 V | 0.3423 V | 0.2100 V |
| floor | 0.198 V | 0.166 V | 0.212 V |
| ToT at 10 fC, transistors / model | 368.1 / 361.7 ns | 391.9 / 387.6 ns | 368.3 / 358.5 ns |
| ToT at 40 fC, transistors / model | 946.5 / 937.6 ns | 1047.0 / 1040.1 ns | 869.0 / 859.0 ns |
| model against transistors (row model, <= 3%) | 1.75% | 1.10% | 2.66% |

The model's HIT falls 4 to 10 ns early at 10 fC, because the extracted core's tail
near its rest is slower than the knee's exponential (doc/design-notes.md, note 28), so ff_hot is
the model row's thin corner.

Over 1 to 130 fC in 0.5 fC steps (doc/sweep/model_sweep.csv, written by `make sweep` with its
summary beside it):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL over 6 to 50 fC, 89 charges | 0.29% | 0.55% | 0.40% |
| INL over 10 to 40 fC, 61 charges | 0.19% | 0.10% | 0.37% |
| lowest charge that fires, at TRIM_TT | 2.0 fC | 2.5 fC | 2.0 fC |
| lowest charge at code 255 | 122.5 fC | 108.5 fC | none up to 130 fC |
| charges from 4 fC up without exactly one HIT pulse | none | none | none |

## Layout

The core (knit_csa and knit_discharge) is drawn by layout/knit_core.py with the kit's PCells:
152 x 156 um, the discharge sinks and their reference in one common-centroid array with dummies,
M1 in the middle of one PMOS row with Mrep's and MT's units and each unit's series switch in the row above it, MI and MIC interdigitated, the
capacitors above the devices. signoff/knit_core.toml finds zero DRC errors and an LVS match on it.

![knit_core layout](knit_core_layout.png)
