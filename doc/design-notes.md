# KNIT design notes

Each design failure met while building KNIT: what failed, its cause, its fix. Figures name the
bench and corner that showed them (`signoff sim signoff/knit.toml BENCH --corner C`). Notes 1 to
15 come from the schematic, before the core was drawn.

## Core and bias (knit_csa, knit_discharge, knit_bias)

1. **VREST from a series replica sat in the cascode's triode region.** A replica of fold source
   and PMOS cascode with a 15% current deficit put VREST at 1.0 V at tt with the replica cascode
   in triode: the ceiling is only defined from the triode side. Fix: VREST = VBPC + Vsg of a
   weak-inversion PMOS follower in its own n-well (~0.008 uA/um), ~40-80 mV under the PMOS
   cascode's edge at every corner (loop bench, margin_pcas_rest_mv 58 / 42 / 83 mV at
   tt / ss_cold / ff_hot). This departs from the plan's "replica of fold source and cascode less
   ~40 mV" ("KNIT architecture: blocks, ports and budgets", section 1) in how, not in what: VREST still tracks the output ceiling.
   The bias diodes of the cascodes hold the fold node 45-60 mV and NX 45-55 mV over their
   devices' vdsat.
2. **Mirror ratio error: the NMOS load carried 51.8 uA instead of 40 uA.** Cause: 0.6 um diode
   fingers against 6 um load fingers (narrow-width threshold shift). Fix: the same finger width in
   every mirror pair of knit_bias and knit_csa.
3. **Open-loop gain 54.8 dB at tt (limit 60).** Cause: devices held at 40-60 mV of saturation
   margin have about half the gm/gds of the gm/ID table (taken at |Vds| = 0.6 V), and the fold
   node saw the input transistor's ~4 kOhm. Fix: an input cascode MIC (same size as MI, its gate
   from local diode replicas, filtered), fold source at L = 1 um, output branch at ~30 uA, input
   width 192 um: 62.6 dB at tt (loop bench). The plan had no input cascode; MI's drain sits near
   0.3 V under a fold node near 1 V, so it fits.
4. **Phase margin 59 deg with a 240u/2u PMOS cascode.** Cause: its 3.5 pF of gate moved VBPC,
   which had only 0.34 pF of decoupling, so the cascode lost gm and the fold pole fell. Fix:
   120u/1u cascode and 2.2 pF on VBPC: 68 deg at tt (loop bench).
5. **ENC 1080 e- at ff_hot with the first filters.** Cause: the VBP filter resistor (22% of the
   output noise power) and the unfiltered input-cascode bias (8%). Fix: RC on VCI and 4.4 pF on the
   VBP filter node.
6. **Power-up took 25 us (limit 10).** Cause: the VBP filter cap to VDDA held the fold source off
   for ~4 us, IN then drifted with the 2.6 us filter; separately a 50 nA discharge reference
   needed ~9 us to charge M2's gate filter cap. Fix: the discharge reference at 0.5 uA (M2 at 1/10
   of its reference, ten units), and the VBP filter at 150 kOhm / 4.4 pF: powerup 7.8 / 9.0 /
   6.8 us. The price: ENC at ff_hot rose from 918 e- (600 kOhm filter) to 1088 e-; the 900 e- aim
   would need a start-up assist across the filter resistor.
7. **A scratch bench hid the input's gate leakage.** A 1 GOhm DC path at INA in an open-loop
   scratch run turned ~60 pA of gate leakage at ff_hot into a 60 mV error. The committed benches
   keep the loop closed (loop breaks it only for ac).

## Discriminator and trim DAC (knit_disc, knit_trimdac)

8. **Slow, slope-dependent discriminator delay.** The first cut (L = 1-2 um loads and mirrors)
   took 26 ns at 0.1 mV/ns, 18 ns at 0.4 mV/ns and 6.6 ns at 30 mV/ns. Cause: the high-impedance
   second-stage node charges from near a rail to the trip point on gm1 x overdrive. Fix: small
   load devices, a 16 uA tail, and a third stage (XMC) that trips where stage 2 balances. The
   tail's mirror keeps TAIL about two vdsat up at ss_cold.
9. **Discriminator offset 5.2 mV sigma** (30 mismatch samples, scratch run at tt with the kit's
   mismatch models). Cause: an NMOS mirror of 1.3 x 0.5 um at gm/ID 12, whose current mismatch is
   only divided by the pair's gm/ID. Fix: 3 x 2 um mirror and 32 x 1 um pair: ~1.9 mV sigma
   (16 samples, scratch), at the cost of speed (12.2 ns to 4.9 ns over 0.4-10 mV/ns, scratch at
   tt, against 6.7 to 2.9 ns before). Offset against walk is still open; the inl bench shows what
   the walk costs (the leading-edge delays in its log).
10. **trimdac supply shift 4%.** Cause: the discriminator, VTHR's load, was on the measured
    supply; at code 0 its inputs sit ~1 mV apart, so its state and current follow its offset.
    Fix: the bench gives the discriminator its own supply branch; the row measures the DAC and
    the bias (DR-6).
11. **DAC DNL -0.36 LSB at the 31 to 32 step, without mismatch.** Cause: one 0.5 um switch per
    bit let the MSB units' drains sit lower than the LSB units'. Fix: switch width in proportion
    to the bit's weight, and an always-on switch for I0: DNL ~0 (trimdac bench).
12. **R_TH 5.5 kOhm instead of the plan's 6.2 kOhm.** Each unit carries ~57 nA, not 50 nA,
    because its drain sits ~0.35 V above the diode's; R_TH was shortened to keep the LSB
    (~0.31 mV) and the mid code (~10.9 mV, trimdac bench vth32_mv 11.06 mV at tt).

13a. **The trim reach missed three untrimmed sigmas: goal trim_span_sigmas 2.88 (minimum 3).**
    Trim bench, 20 samples at tt: untrimmed sigma 0.633 fC (the plan expected ~0.45 fC; the
    discriminator's offset, ~1.9 mV sigma, is most of it), least half span 1.825 fC. Cause: the
    plan's standing I0 (3 LSB) sat under the 2 fC threshold, so only ~29 of the ~32 LSB between
    VREST and the threshold were reach below TRIM_TT, and the threshold in charge cannot go below
    0. Fix: no I0, R_TH 5.5 -> 5.8 kOhm (LSB 0.316 -> 0.332 mV); TRIM_TT 29 -> 31 (trim
    --nominal), the reach below TRIM_TT is the whole ~10.3 mV. With the 2 fC threshold at ~10 mV
    and TRIM_TT held within 32 +/- 4, no DAC reaches much more than ~2.1 fC either way: a larger
    margin needs a smaller untrimmed spread (the discriminator's offset), which costs walk (note 9).

## Counter (rtl/knit_counter.sv, flow/, benches/counter_cosim.spice)

13. **The d_cosim run stopped with 'timestep too small'** at the output event after a
    saturating hit (t = 3.32 us, 'trouble with node vss#branch', 3 of 3 hit phases), with 10 ps
    input bridges and a 10 ps step limit. Cause: ngspice-45's event/analog stepping; 20-200 ps
    steps, gear or trapezoidal, a 2 kOhm series output and 50 ps output edges made no difference.
    Fix: 1 ps input-bridge delay; it then ran at 10 ps, 100 ps, 500 ps and 1 ns step limits (three
    hit phases each, scratch runs at tt). Not shown robust for every step and phase. With the
    10 ps bridges, the same run had gone through at 20, 50, 100 and 200 ps step limits with one
    hit phase each. The RTL's 200 ps output delay is the kit flop's clock-to-Q at tt
    (sg13g2_dfrbpq_1, 0.16-0.22 ns into 1-20 fF in the typical Liberty).
14. **A gate-level check read every code one hit late.** Cause: the scratch bench's `$display`
    at `@(posedge valid)` raced the tot flops in the kit's Verilog cell models. Fix: sample 1 ns
    later. The design was not at fault; the counter's own bench (counter_tb) compares on the
    falling clock edge.
15. **A transistor-level counter check timed out** (900 s for 3.6 us with a 10 ps step limit on
    ~700 PSP devices). Fix for checks: a 100 ps step, gear, default reltol. The power bench takes
    the counter at transistor level for 2.6 us and lets ngspice choose its steps.
29. **The reset test counted 19 ones in two 9-bit words of ones.** Cause: Icarus 13 miscounts
    `$countones(a & b)`. Fix: the AND goes into a variable first, and that is counted. The RTL
    was not at fault.
30. **The counter's flow times its asynchronous inputs.** hit and rst_n have no clock of their
    own, so the SDC bounds them at half a period (`set_max_delay 5 -ignore_clock_latency`) and
    takes them out of hold; the worst setup slack is the reset's recovery against that bound.
    The release is safe because every register but the synchroniser's first already holds its
    next value. Slacks come from one OpenSTA session a corner on 6_final.odb, within 1 ps of the
    flow's own final metrics. Both corners read the flow's one extracted SPEF. The flow's own
    `make lvs` fails as installed and is left out.

## Benches and measurement code

- **`>` in an ngspice `let` line is output redirection.** Use `gt` / `lt` in control-block
  comparisons (disc and trimdac decks).

- **ngspice read `shot_$q.dat` as the variable `q.dat`.** Cause: ngspice takes `.` as part of a
   variable name after `$`. Fix: `{$q}` in file names (inl, fire, chain decks).
- **The enc post step stopped on `onoise_total_..._body 1/f noise`.** Cause: the kit's compiled
   resistor model names its noise parts with spaces. Fix: knit.post reads a noise line as
   `name = value` with any name, and tells a device's total from its parts by name prefix (a name
   that extends another by `_` or a space is a part); tests/test_post.py has such names.
- **The chain bench's counter counted nothing after the first charge.** ngspice said 'This VVP
  simulation has already run and can not be reused': the Icarus image behind d_cosim runs once a
  process, so `reset` between charges left the counter dead (d_cosim reported 0 inputs and 0
  outputs). Fix: the three charges in one transient, each code read just before the next charge
  (tot and valid hold until the next hit); knit.post cuts a shot out of a longer record.
- **The trim search stopped on one mismatch sample** (sample 15 at tt, 3.25 fC at code 29:
  'timestep too small' at 125 ns, 'trouble with node vdda'). Cause: a discriminator edge with the
  1 ns step limit; the same point runs with a 0.5 ns limit. Fix: knit.trim reruns a transient that
  stops this way with a finer step limit (0.5 ns, then 0.2 ns), counts the reruns in its log, and
  fails if every setting fails.
- **half_span_fc was cut off by the charge floor.** With thresholds in fC by bisection, a sample
  whose code 0 fires at rest gives threshold(0) = 0 as a bracket, so its reach below TRIM_TT read
  as the untrimmed threshold itself (0.57 fC on one sample). Fix, as the plan asks (DR-5: mV to fC
  through the transient slope at threshold): the DAC's threshold voltage VREST - VTHR at codes 0,
  TRIM_TT and 63 (operating point), over the CSA's peak slope between 1.5 and 2.5 fC.

- **The power bench printed nothing after 20 minutes of simulation.** Cause: `{vdd}` in the
  control block is not a parameter there (`-ia * vdd` is an invalid expression). Fix: the supplies
  are read from the rail nodes (`v(va)[0]`); the window was cut from 0.2-2.6 us to 0.2-1.9 us (the
  50 fC hit still lies inside it) to shorten the longest bench. A reltol of 1e-3 would have saved
  a third more but moved the counter's power by 10% in a 0.3 us trial, so it was not taken.
- **The trimdac bench's operating point needed ngspice's transient fallback at tt** (signoff's
  note). Cause: without I0, code 0 puts VTHR exactly at VREST, so the discriminator's inputs were
  equal at the operating point. Fix: the bench starts at code 63 and steps to 0, 32 and 31.
- **A clean-clone run failed a planted fault's build, not its catch.** Two fault builds ran
  `make layout` at once, and the kit's PCell library writes its preprocessed modules under fixed
  names in the temp folder, so one build removed the other's (`/tmp/ntap1_code_pre.py` missing).
  Fix: layout/knit_core.py gives each build its own TMPDIR under build/layout/pcells.
- **The trimcodes bench was not run at all in a whole sign-off run.** signoff skips a bench that
  no row uses. Fix: the own row trim_monotonic, which the datasheet's curve needed anyway.
- **The first `make sweep` stopped at ff_hot.** `signoff sim ... --corner ff_hot` judges the
  tt-only row tot_gain there and exits non-zero, though the model bench had run. Fix: the sweep
  reads the bench's own log. Its first records also named the commit at their end, not at their
  start; the sweep now stamps the tree as it starts, and the records were made again.

42. **The trim bench took ~62 CPU-minutes for its 20 samples** (~47 ngspice commands a sample,
    each a 400 ns transient; unchanged code, `signoff sim ... trim --corner tt -j 3`). Fix: each
    bisection starts from a bracket about an estimate on the same 1/64 fC grid and widens until
    its ends are on the right sides, so a wrong estimate costs runs and never the answer; the
    code is predicted from the DAC's voltages and confirmed; fire decisions stop at 250 ns, or
    at HIT's edge, and rerun over 400 ns if HIT or OUT is still moving then. 19.6 CPU-minutes
    with every figure and bracket the same in all 21 runs. A first version widened past charges
    already known to fire or not, which cost runs; it now stops at them. ngspice reports a
    transient halted by `stop when` as 'Too many iterations without convergence': an early stop
    counts only with its 'condition met' line and HIT high, and any other interruption fails.

49. **The dead-time search could not start its delays from one saved release.** The 50 fC pulse
    is most of each run of the deadtime bench, so a first attempt ran it once, saved ngspice's
    state at the release (snsave) and loaded that state for each delay (snload, resume).
    ngspice-45 crashed with a segmentation fault on the first resume. Cause: the sign-off's
    rshunt option. The same deck without it resumed, and so did a small inverter on the kit's
    devices (scratch runs at tt). A 5 ns step limit, tried next to cheapen the runs, read the
    error 250 ns after the release as +0.48 % against -1.03 % at 1 ns and -0.99 % at 0.5 ns. Fix:
    every delay reruns the first pulse at the hold bench's 1 ns limit, halts just after the
    release (`stop when`), places the second charge by altering its source, and halts again once
    the second pulse has ended. The search spends its runs near the crossing: 4 or 5 delays and
    66 to 82 CPU-s a corner (`signoff sim signoff/knit.toml deadtime`, extracted core).

## Threshold tied to the rest (the first cut's review, FC-1 to FC-5)

We rebuilt the threshold's reference before drawing the core. OUT rests at VG + Vsg(M1), with VG
filtered to VSSA, while the first cut hung R_TH from VREST, a node that follows VDDA. The top of
R_TH is now VTOP, the source of ten units of M1 (MT) on a twin of VG's filter, carrying ten times
M1's current from ten units of the M2 pair. A shunt (XMSH) takes what the DAC and MT leave of
ITOP, a 5 uA feed from knit_bias, so MT's current is set by its sink alone. VTOP then sits where
OUT rests, at every frequency that the filters pass, and at the same distance from both rails.

16. **OUT's rest sat -0.76 mV off VTOP at ss_cold** (limit 0.5 mV; scratch operating point).
    Cause: the self-cascode sink (M2C 2.5u/0.5u) moves 4% per 100 mV of drain, and MT's sink
    drain X sat 57 mV above IN. Fix: every cascode of the M2 pair 5u/1u (1% per 100 mV), and the
    shunt at MI's current density so X follows IN. Rest offset -0.09 / -0.27 / +0.15 mV at tt /
    ss_cold / ff_hot (scratch operating point on the schematic).
17. **VTHR moved 1.7-2.1 mV during a 50 fC pulse** (scratch run of the baseline bench on the
    schematic, limit 1 mV). Cause: the discriminator's input pair. When OUT falls, XM1B takes the
    whole tail and pulls ~7 fC through its gate from VTHR, and the shunt loop, compensated by 3 pF
    alone at X, took ~200 ns to recover. M1's gate kick on VG was only 0.2 mV. Fixes: a loop zero
    (300 kOhm in series with X's cap), 4.4 pF on VTOP, and XCN, 21 fF from DA to INN, which
    returns the charge as DA rises. 0.52 / 0.42 / 0.65 mV (`signoff sim ... baseline`,
    schematic). Without XCN the move was 1.07-1.33 mV, and 50 fF of XCN overshot to +1.5 mV.
18. **Power-up took 28.8 us at ss_cold** (limit 10; powerup bench, schematic). Cause: IN
    overshot its rest by 86 mV, which only ID removes (~5 mV/us). VG rose slower than in the
    first cut, where VREST's follower sat on VBPC, whose 2.2 pF to VDDA held it high during the
    supply ramp, so VREST overshot and precharged VG. With VREST on its own diode VG lagged, and M1
    pumped IN from an OUT still at the top. Fix: VBR's cap to VDDA (4.4 pF) recreates that
    precharge on purpose, and VREST's feed went from 2 to 4 uA with MFOL widened to keep its
    density. 7.9 / 9.3 / 6.8 us (powerup bench, schematic).
19. **The trimdac bench on the whole front end read a 1.25-5.2% supply shift.** Cause: at code 0
    the threshold sits on OUT's rest and the discriminator draws its balance current (24 uA at
    ff_hot), as in note 10. Fix: the bench instantiates the front end's blocks itself and gives
    the discriminator its own supply branch; the DAC and bias shift is under 0.001%.
20. **The threshold at TRIM_TT 31 read 2.24 fC at tt once the rest offset was gone.** The first
    cut's rest sat 1.34 mV under VREST, which had lowered the threshold. Fix: R_TH 22 -> 19.2 um
    (~5.1 kOhm), TRIM_TT 32 (`make trim-nominal`). On the extracted core the same search gave 29,
    so R_TH went to 17.7 um, and `make trim-nominal` now searches on the extracted core. The
    reach below TRIM_TT is the DAC voltage at 2 fC whatever the LSB, so re-centring cost no reach.
21. **The loop bench could not read margins on the extracted core.** Extraction renumbers the
    devices, so `@n.xfe.xcore.x1.xmpf...[vdss]` had nothing to read. Fix: one finger of each
    device as a replica in the bench, its terminals set by `alter` to the core's node voltages
    (the nets keep their names, x1_fold), read at rest and at the lowest OUT.
22. **The NMOS cascode went 17-20 mV into triode at the lowest OUT of 50 fC at 1.08 V and
    85 C** (loop bench at the corner crossings, extracted core; slow, fast, sf and fs alike, and
    -16 mV at fast with bcs passives in the first whole run). Cause: MFOL sits in deep weak
    inversion, so VREST's distance under the PMOS cascode's edge grows with temperature (50 mV
    at 0 C, 72-78 mV at 85 C), while the output's floor rises. Fix: MFOL 480 -> 200 um, which
    lifts VREST ~35 mV, and the VBNC diode 0.8 -> 0.95 um, which moves ~10 mV of the floor from
    the cascode to the load. The cost is at the top at 0 C: the PMOS cascode's margin at rest at
    ss_cold fell from 50 to 25 mV and the open-loop gain there from 62.6 to 61.1 dB. The case is
    kept as the own row loop_margin_hot_low (slow and fast at 1.08 V and 85 C).
23. **The trim reach read 2.71 untrimmed sigmas** (goal trim_span_sigmas >= 3; first whole run
    with the drawn core: sigma 0.66 fC, least half span 1.79 fC). Cause: the reach below TRIM_TT
    can be no more than the DAC voltage at 2 fC once the threshold's code 0 sits on OUT's rest,
    and the untrimmed spread is mostly the rest's own offset: OUT - VTOP has 1.85 mV sigma over
    the 20 samples and correlates 0.83 with the untrimmed threshold (op of each sample), from M2
    against MT's sink and M1 against MT. A 19-sample run on the schematic had read 0.45 fC, the
    luck of its draw. A first fix, the discriminator's PMOS loads at four times the area, left
    the sigma at 0.65 fC and cut the reach to 1.70 fC through a longer delay (17 -> 24 ns on the
    slow ramps), so it was taken back. Fix: ITHR, a standing 0.4 uA from knit_bias into VTHR,
    lifts code 0 ~2.4 mV over VTOP, so the DAC reaches that far past the rest for a channel
    whose offset puts its threshold high; R_TH 22.7 um (~6 kOhm) keeps TRIM_TT at 32 and the
    reach above it equal. ITOP went from 5 to 4.6 uA so the shunt keeps its ~0.8 uA (with 1.2 uA
    the rest offset at ss_cold rose to 0.40 mV). Over 20 samples: sigma 0.68 fC, least half span
    2.31 fC, 3.42 sigmas (`signoff sim signoff/knit.toml trim --corner tt`, extracted core). The
    rest's offset is now the largest part of the spread: M2 at four times its area would halve
    its share, at the price of the sink array's size and of IDIS's start-up.
24. **The trim bench stopped on one mismatch sample** (sample 19 at tt). Cause: the ToT-gain
    transient, 100 ns + q/(30 nA) after the charge, is sized for 40 fC; at 10 fC the ToT has a
    fixed ~155 ns on top of q/ID, and a sample with a weak discharge ran past it. Fix: 300 ns +
    q/(30 nA).
25. **The power bench took 28 minutes at tt.** Cause: `tran 0.1n 1.9u` capped every step at
    0.1 ns over 190 clock cycles of the counter at transistor level. Fix: a 7 fC hit at 0.1 us in
    a 0.05-0.5 us window, with a 1 ns step cap (6.1 minutes; total 0.537 mW against 0.517 mW
    before, of which ~+1.4% came from the cells' own changes and ~+2.6% from the smaller share of
    the hit in the window). A 5 ns cap read the idle counter ~2% high and was no faster.

FC-3, the trailing edge in M1's knee, was left open at first: holding M1 off while HIT is high
puts the release on the ramp, but a steady input current that M1 cannot carry then makes a pulse
train. The next section repairs it.

## The trailing edge on the ramp (the landed design's review, R3-1 to R3-5)

XSW, a 2/0.13 PMOS in series with M1's source, opens while HOLD is high, so OUT rises at the full
ID/Cf through the release. Always-on twins of it sit in the source of every Mrep and MT unit, so
its drop leaves OUT's rest on VTOP. HOLD comes from the discriminator: it is set when HIT rises
with the hold armed, and cleared when HIT falls. The hold is armed once OUT has stayed within
~4 mV of its rest (NEARB, a 0.9-ratio copy of stage 2 on stage 1's currents) for ~250 ns with
HIT low. A steady current that M1 cannot carry pulls OUT back past VTHR within ~100 ns of a
release and never re-arms it, so it gives one held pulse and then a held HIT. A timer alone would
not do: near the current that just holds HIT, OUT lingers between the release and the threshold
for any time, and re-arming after a fixed delay makes a slow train in a band of ~0.4 nA there.
A level alone would need its ~4 mV placed to ~1 mV between the rest and the release, which
stage 2's copies cannot hold over mismatch; with the timer the level may sit anywhere between
the rest and ~0.5 mV under the threshold. Figures below are from `signoff sim` on the drawn
core, extracted, 2026-12-22, unless a note says otherwise.

31. **The hold was never set at ff_hot for 5, 6 and 12.3 fC** (ToT 276 / 298 / 299 ns, inl_pct
    6.56%, fire nonmonotonic 1). Cause: ARM and HOLD were two NOR latches, ARM cleared by HOLD.
    With the transient's 1 ns step cap ngspice resolved both latches in one step and landed in
    the valid state with HOLD clear and ARM clear; with 0.05 ns steps the same deck set HOLD. A
    steady-current step at tt failed the same way before the latch nets had wire loads. Fix: ARM
    is cleared through an RC (~300 kOhm, ~37 fF) ~10 ns after HOLD is set, so HOLD's latch has
    closed before its set input goes (inl_pct 0.65% at ff_hot).
32. **The operating point failed with the channel fired at rest** (trimcodes bench at ss_cold,
    codes 7 to 0; 3 of the trim bench's 20 samples at code 0). Cause: with HIT high at DC, the
    ARM latch allowed ARM set, which sets HOLD, which leaves M1 no path and the core no DC
    solution; the homotopy did not find the one valid state. Fix: ARM is a charged node on
    ~50 fF, set while the arming condition holds and cleared by HOLD, with a ~70 nA leak, so it
    lasts ~400 ns after its set ends and has one DC state (clear) once HIT is high at rest.
33. **'Timestep too small' where HOLD closed the switch** (hold bench at tt, 2.5 fC, at the
    release) and once at HIT's rise (inl and fire at tt, 15 fC). Cause: numerical, at the
    fastest edges of the new logic (the same decks passed with other step sizes). Fix: HOLD is
    driven by an inverter with L = 1 um (~1.5 ns edges, also a softer step onto OUT), and every
    logic net of the discriminator has its estimated wire load. The trimdac bench ran at 10 ns
    steps and stopped where code 0 fires the channel at rest; it now runs at 2 ns.
34. **The pile-up row misses at ss_cold** (10 fC 1.5 us after 50 fC, 1.16% against 1%; tt 0.41%,
    ff_hot 0.30%). Cause: while OUT ramps, the CSA's input sits ~0.15 mV under its rest (the
    ramp over the loop's unity-gain frequency), ~1.5 fC on the strip's 10 pF. When M1 comes back
    at the release that charge moves onto Cf: OUT overshoots its rest by ~8 mV and returns with
    M1's knee (~100 ns). ToT(50 fC) is 1.19 us at ss_cold, so the second charge comes 0.28 us
    after the release, with OUT still 1.2 mV high (~0.17 fC). Three attempts, scratch decks at
    ss_cold on the extracted core: as built 1.15%; HOLD cleared from stage 2 (an inverter on
    O2, 4 ns before HIT falls) 1.20%; ~1.25 fF from HOLD's complement into IN to return the lag
    charge at the release 1.27% (it also moves every ToT by ~30 ns). Left open in the pending
    list.
35. **The shunt's step rang at ss_cold on the extracted core** (phase margin 61.5 deg, the
    current fell back 12.1% of its move, 2 turning points; schematic 71.8 deg, 3.3%). Cause: X
    carries ~120 fF of wiring in the drawn core (buses through the sink array and the PMOS row),
    a pole near 4 MHz with XRX's ~300 kOhm, just over the ~2 MHz crossover. Fix: XRX halved
    (l = 24 um), which halves the gain past the zero and doubles the wiring pole: 80.8 / 83.2 /
    83.7 deg, no turning point, settling to 1% in ~1 us. The row on the step judges the largest fall back of the
    shunt's current toward its start (10% at most, a damping of ~0.6); it first counted turning
    points, and was changed on the schematic's ss_cold result (2 points on a response that never
    passed its final value, the fast loop's own overshoot followed by the zero's slow tail).
36. **The disc bench's slow ramps cannot cross VTHR both ways at ~0.1 mV/ns any more.** With the
    hold, an input current between the current that holds HIT (~12 nA) and ID turns OUT back up
    through the release once HIT rises, and then gives a second, held pulse by design. The bench
    now drives a slow, large charge (70 nA for 1.2 us): OUT falls through VTHR at ~0.27 mV/ns and
    comes back on the held ramp at ~0.34 mV/ns, two edges at every corner. The slow crossing
    without the hold is covered by the steady bench's ramp, where a chattering edge would count.
43. **The steady bench's ramp gave a train of four held pulses at ff_hot** (every ~350 ns near
    11.5 nA). Cause: after each release OUT overshot its rest (note 34), so it stayed within the
    rest detect's level, then ~3.8 mV under the rest, for ~240 ns, longer than the rest timer's
    ~200 ns at ff_hot, before the steady current pulled it back past VTHR; the hold re-armed.
    Fix: the rest detect's ratio from 0.9 to 0.88 (~3 mV under the rest at tt), which the
    overshoot passes in less time; the ramp now ends with HIT held and no complete pulse, and
    the pile-up still re-arms at ss_cold (the 10 fC ToT as before). A longer timer was not an
    option: at ss_cold the pile-up's second charge comes 0.28 us after the release.
44. **Operating points and DC sweeps failed near the discriminator's trip** (trimcodes at
    ss_cold, code 8, where VTHR sits on OUT's rest; the model bench's DC sweep at ss_cold,
    11.5 nA). Cause: at the trip the discriminator, the hold logic and OUT form a DC loop of
    high gain, which ngspice's homotopy did not resolve. Fix: a resistance from every node to
    ground (rshunt in the sign-off's options, 1 TOhm, 1 pA a volt), and a first guess with
    HIT low in the trimcodes bench.
45. **The model row read 3.17% at ff_hot on the extracted core** (2.15 / 1.61 / 3.17%; 2.80%
    at ff_hot on the schematic), its 10 fC ToT 8 ns long. Cause: the switch's source node
    droops while HOLD is high and returns a charge that grows with the hold's length, so the
    hold charge from the balances of 25 and 60 fC pulses (1.8 fC) was too large for a 10 fC
    pulse. Fix: the balances of 15 and 25 fC pulses: 1.39 / 1.08 / 2.06% (extracted core).
46. **The planted reference fault was no longer caught.** With the hold, the model's gain at tt
    reads 20.03 ns/fC, and nine reference units in place of ten bring it to 18.05 (faults run
    of signoff/knit.toml on the extracted core), inside the row's 18-22 ns/fC (1/ID for 50 nA
    +/- 10%). Fix: the row holds the discharge mirror's ratio at typical without mismatch to
    +/- 5% (19-21 ns/fC); the fit's own figure is 0.2% from 20 ns/fC.
47. **A trim sample's operating point failed at code 0 in the whole run** (sample 18 of 20,
    clean-clone CI run of e15c638; 'Transient op failed'). Cause: with HIT high at DC the HOLD
    latch also has a state with HOLD set, which leaves the core no DC solution, and the homotopy
    met it on that sample. Three attempts: HOLD as a charged node with a leak (one DC state; the
    op converged, but the whole run of d401700 stopped twice on 'timestep too small', at a
    powerup transient at tt and a 2 fC shot at ff_hot); 10 GOhm of rshunt with the latch (the op
    converged, but the whole run of ff27fba moved OUT's rest 0.6-0.8 mV off VTOP, over the
    rest_offset row); a first guess with the hold clear (.nodeset of ARM and HOLD's latch) in
    the trim bench's deck and the trimcodes bench, with the latch and 1 TOhm, kept. The last
    converged in a scratch op of that sample, but the whole run of ec5741d still stopped there:
    the sample stays open in signoff/pending.
48. **The jitter estimate left out the discharge's own noise** (R4-3). Cause: with M1 held
    off, M2's current noise integrates on Cf over the whole ToT (a floor of sqrt(Q/q), 250 e- at
    10 fC), while at rest M1's knee filters it, so .noise at rest did not see it, and `make
    jitter` sized its one source from that same .noise. Fix: the enc bench adds the discharge's
    charge over the ToT, the integral of S(f) |T sinc(pi f T)|^2 from 1 kHz to 1 GHz, in
    quadrature at 10 and 40 fC (own row tot_jitter_40). S(f) is the M2 pair's own noise at OUT
    over the transimpedance from IN, plus the noise on M2's gate node times M2's gm. The gate's
    part must be read on the node itself: at rest IDIS also drives M1 through Mrep, and M1
    cancels it at IN. Unit currents into the gate node and into IDIS separate M2's gm. At tt S
    is 0.84 x 2qID at 10 MHz and 17 x 2qID at 1 kHz, two thirds of it through the gate. The
    bench's CPU time went from 24.3 to 29.3 s at tt. Figures from `signoff sim ... enc` at
    21c2b5f, extracted core:

    | figure | tt | ss_cold | ff_hot |
    |---|---|---|---|
    | tot_jitter, 10 fC (ns) | 2.36 | 2.49 | 2.41 |
    | tot_jitter_40, 40 fC (ns) | 2.75 | 3.00 | 2.63 |
    | discharge term, 10 / 40 fC (e-) | 282 / 571 | 277 / 573 | 291 / 569 |

    `make jitter` now adds a seeded current source at IN with that density (white points and
    random-phase tones) beside the voltage source. Its record (doc/jitter/, `EXTRACTED=1` at
    21c2b5f, tt) reads 2.10 +/- 0.34 ns at 10 fC and 2.69 +/- 0.44 ns at 40 fC against 2.36
    and 2.75 ns estimated. Both count M2's share of the rest's noise twice, a few percent of the
    OUT - VTHR term's power, and leave out flicker under 1 kHz, a slow drift of ID.
37. **The drawn core's script was lost for an hour.** Rebasing the planted faults applied each
    patch to the working tree and checked the patched files out again, which also reverted the
    uncommitted layout script; the GDS in build/ was still the new one, so extraction matched
    until a scratch copy rebuilt it from the script. Fix: the script was rewritten from the
    change and committed before the faults were rebased again on it.

## The hold made robust (the review of the hold, R4-1 to R4-4)

The pile-up figures below come from scratch decks of the hold bench's pile-up shot on the drawn
core, extracted, at ss_cold (2026-12-23), unless a note names another run. A second charge of
10 fC comes 1.5 us after the first, 283 ns after the first pulse's release at ss_cold with
50 fC and 149 ns with 56 fC.

50. **The trim's DAC voltage at code 0 came from an operating point of a fired channel** (R4-4,
    sample 18 of 20 failed in the clean-clone run of fdcbd09; note 47). The search needs only
    VTOP - VTHR there, yet solved the whole channel with HIT high at DC. Fix: the bench harness
    can step the trim pins from one code to another at 20 ns (knit_code's parameter `was`), and
    the trim search reads VTOP - VTHR at codes 0 and 63 over the last 0.5 us of a 3 us transient
    that starts from TRIM_TT's operating point, as a chip loading a code would; a value still
    moving by more than 10 uV between the last two 0.5 us windows fails the sample. On the
    nominal channel at tt it equals the operating point's figure to 0.1 uV (-2.5444 mV at code 0,
    19.0602 mV at code 63). `signoff sim signoff/knit.toml trim --corner tt` then gave 20 of 20
    samples (trimmed 1.961 to 2.039 fC, code-0 voltage -2.84 to -2.36 mV).
51. **The pile-up's error was mostly the bias lines', not the overshoot's** (R4-1; 1.17% at
    ss_cold, 1.73% at ss, 1.08 V, 85 C, wcs). The error against the second charge's delay has
    two parts: -3.37 ns at 283 ns after the release, -1.81 ns at 383 ns, -1.45 ns at 483 ns and
    -0.70 ns at 1083 ns, a fast one with OUT's overshoot and a slow one of ~1 us. Cause: a 50 fC
    pulse moves the fold node ~20 mV and OUT ~0.3 V, which kick the filtered gates through the
    devices' overlap: VBPC ~3 mV, VCI ~1.9 mV, VBPF ~0.5 mV during the collection, still 0.3 to
    1 mV high at the release, recovering over 0.1 to 0.7 us and moving the CSA's input by tens of
    uV while the second pulse is measured. With 1 nF on every bias gate of the CSA the error read
    -0.08%; on one at a time, VBPC -0.64%, VBPF -0.67%, VCI -0.88%, VBNC and VBNF ~-1.1 to -1.2%.
    A larger cap on VBPC alone made it worse (-1.42% with 8.8 pF), as the kick then decays more
    slowly. Fix: VBPC's diode at ~10 uA instead of 2.5 uA (+9 uW), so the kick settles in ~40 ns:
    -0.53% at ss_cold and -0.65% at the crossing. VCI's filter then went from ~300 to ~75 kOhm (note 52).
52. **A 56 fC first charge still loses the hold at ss_cold** (R4-1; ToT +30%). Cause: the rest
    timer's ~250 ns outlasts the 149 ns left after the release, and OUT overshoots its rest by
    ~8 mV (the CSA's input sits ~0.2 mV under its rest on the ramp, ~2 fC on the strip, which lands
    on Cf as M1 reconnects), still ~4.6 mV at 149 ns. The timer cannot simply shrink: it must
    outlast that overshoot under a steady current. Four attempts, at ss_cold with VBPC's diode as
    in note 51 unless said: (1) a feed-forward current into OUT while HOLD is high, the current CL
    needs to ramp at ID/Cf (0.5 to 0.9 uA): the input's lag on the ramp fell from 0.2 to 0.01 mV,
    but the 50 fC pile-up grew to -1.45% (0.7 uA), as the current's steps at the hold's edges kick
    VBPF and VCI; with every bias gate frozen it read -0.03%. (2) ~2 fF from HOLD's complement
    into IN to return the lag charge as the hold ends, before note 51's fix: OUT's overshoot
    halved, but the 50 fC pile-up read -1.40%. (3) the rest timer halved (75 fF on XCD): the 56 fC
    pile-up held, -3.01%, but the steady bench counted 6 pulses at tt and ss_cold. (4) the three
    together with VCI's filter at ~75 kOhm: 50 fC -0.61%, 56 fC -0.51% at ss_cold, steady and
    near-threshold met at every corner (`signoff sim`, extracted core); but the charge return takes
    ~2 fC off IN as the hold starts, inside the 60 ns collection, so the 10 fC peak fell from 4.9 to
    3.5 mV/fC and the enc row read 1298 e- at tt (limit 1200), and the model bench's pulse fit ran
    to the end of its Cf range. Kept: VCI's filter resistor at ~75 kOhm (corner ~1.6 MHz; its noise
    reaches IN only through MI's output conductance: ENC 923 e- at tt against 911 e-); with it the 50 fC pile-up reads 0.31 / 0.20 / 0.36% and
    0.26% at the crossing (clean-clone run of ff1322d). The 56 fC
    row stays open in signoff/pending. A charge return that takes nothing off IN during the
    collection, or a faster loop on the ramp, is the next step.

53. **The NMOS cascode went 6 mV into triode at ff, 1.08 V, 85 C, bcs** (loop_margin_hot_low,
    clean-clone run of 27ecfa2; 10.1 mV before note 51). Cause: with VBPC held, the CSA no longer
    loses part of a 50 fC swing to the cascode gate's kick, so the lowest OUT sits ~13 mV lower
    (-3.4 mV with VBPC's change alone, -6.0 mV with VCI's too). Fix: VBNC's diode 10% wider, so NX
    sits ~10 mV lower: 4.7 mV for the cascode and 6.4 mV for the load there (loop bench, 11.97 /
    8.82 mV least margin at tt / ss_cold). Both are now thin places.
54. **The power bench stopped on 'timestep too small' at tt** (clean-clone run of 27ecfa2, at
    242 ns, as the 7 fC hit's hold ends, node vdda). Cause: numerical, at the hold's release with
    the counter at transistor level; the same deck ran with a 2 ns or 5 ns step cap or a 0.5 ns
    print step (0.553 mW each, ~150 CPU-s). Fix: a 2 ns step cap on the power bench's transient.
    The next clean-clone run (172eafa) stopped the same way in the hold bench, at ss_cold as ARM
    was cleared during a 56 fC pulse (ARMB's input ramps slowly through its threshold) and at
    ff_hot at a 2.25 fC pulse's release; a rerun of the ff_hot shots without the deck's first
    operating point passed, so the failure rides on the state ngspice reaches. Fix: the hold
    bench's steps capped at 0.5 ns (figures within 0.1% of the earlier ones where both ran,
    ~200 instead of ~115 CPU-s a run). The hold logic's slow edges are the place to look if it
    comes back.
55. **The dead-time bench refused ff_hot** (clean-clone run of 27ecfa2). It required the error to
    fall with delay from the bracket up; at ff_hot it falls to +0.09% at 170 ns and rises back to
    +0.95% at 240 ns, inside the limit, as the bias gates' slow recovery (note 51) shows there.
    Fix: the bench checks what its answer assumes, that every delay run before the dead time
    misses and every one from it holds, and prints the largest error from the dead time up.
56. **INL rose at ff_hot from 0.458% to 0.660% with the hold** (clean-clone runs of 9bde39d and
    fdcbd09). The 6 fC point sets it (-0.66% of ToT(50 fC)), and the whole curve is bowed: +0.35%
    at 19 to 25 fC, -0.36% at 50 fC (inl bench at ff_hot on fdcbd09's cells, 2026-12-23). The
    bow is note 51's kick of the bias gates, which grows with the pulse: with VBPC's diode at
    ~10 uA the same bench reads 0.460% (6 fC -0.46%, 25 fC +0.19%, 50 fC -0.19%). The 6 fC point
    is short by the leading edge's walk (51 ns at 6 fC against 22 ns at 50 fC), as before the hold.
57. **The enc bench's top-contributor lines are approximate.** ngspice's integrated per-device
    noise totals for the kit's compiled (OSDI) devices are misaligned: M2's printed total is the
    value of another of its vectors (1.26e-4 against 1.16e-4 from its parts, tt). The
    per-frequency device spectra add up, so the discharge's density (note 48) is built from
    those; the contributor lines, and note 5's shares, are not corrected.

## The leakage-compensated mode (pin LCOMP, PR-3 and R3-3)

With LCOMP high the leakage loop moves M2's gate, VGM, until OUT's rest sits on VTOP: M2 then
takes ID plus the strip's leakage, and a pulse still discharges Cf at ID. VGM is the integrator's
cap (XCGM, 2.2 pF); with LCOMP low XSGM puts it on VGN2, and M2 is back on its 120 kHz filter from
IDIS. The loop starts from the fixed share that the plan describes ("KNIT architecture: blocks,
ports and budgets", section 9.2), but here the share is all of M2: the loop trims M2 both ways around ID, so no share has to move between two devices and
LCOMP switches without a step in M2's current. Its sense amplifier is held while the
discriminator's rest timer runs (LHOLD, from WAIT), so a pulse and OUT's overshoot after it never
reach VGM; LHOLD falls once WAIT has been high ~2.6 us, so a held HIT never freezes the loop.

58. **The loop left OUT 1.8 mV under VTOP** (op at tt, schematic, first cut). Cause: the sense
    amplifier's NMOS output mirror drives VGM at ~0.2 V while its diode sits at ~0.3 V, a 5%
    ratio error; with the ToT gain set by M1's rest current this is a 6% gain error, and the
    rest_offset row (0.5 mV) would fail. Fix: both NMOS mirror devices self-cascoded like M2:
    OUT - VTOP -0.11 mV, as with LCOMP low.
59. **Cutting the amplifier's tail during a pulse let VGM drift 2.5 mV/us** (40 fC at tt: M2 down
    5% by the end of the pulse, 2 nA). Cause: with no tail current the mirrors' diode nodes decay
    slowly, and their output devices keep pushing unequal currents into VGM. Fix: the amplifier
    runs on, and its second gate (SB) moves from OUTS to VTOP while held, so it sees no input:
    VGM moves under 10 uV over the pulse, and ToT at 10 and 40 fC with LCOMP high matches LCOMP
    low to 0.1 ns.
60. **Power-up with a bypass of the VBP, VG and VGN2 filters alone took 15-19 us** (scratch decks
    on the schematic, 100 ns ramps at tt and ff_hot). Causes, one after the other: (1) IDIS's
    0.5 uA must charge ~6 pF (its gates and, bypassed, the VGN2 and VGM caps), ~3.3 us at
    ss_cold; (2) with VG's filter bypassed, VG follows VGR, which starts high and only the Mrep
    sinks pull down, and M1 pumped the strip from an OUT at the top (IN 77 mV over its rest at
    ff_hot, removed by ID alone in ~15 us); (3) at POR's end the loop integrated that start-up
    error and overshot. Fixes: a first phase in which the bias adds ~1 uA to IDIS (BST), so IDIS
    and the bypassed caps are up in ~1 us and relax to IDIS's own level before POR ends; the CSA
    a follower while POR is high (XAFB, OUT to IN), so the strip settles at the input's own
    balance and M1 stays off; the VG and VGT bypass taken out again, because VREST's precharge
    of VG (note 18) keeps M1 off better; and the rest timer held at its start by POR, so the loop
    waits out the first pulse-like ramp after POR. 5.8-7.2 us at tt, ss_cold, ff_hot and ss,
    1.08 V, 85 C, 100 ns and 1 us ramps, both modes (scratch decks, schematic); 7.7 us at tt with
    20 nA of leakage rising with the supply (powerup bench, schematic). The VG filter keeps its
    resistor, so the filters did not grow toward the ENC aim in this step.
61. **The sense amplifier took several us to bias itself at power-up** (32 um2 devices at 15 nA a
    side: DA, DB and the NMOS mirror's gate still moving 3 us after POR). Fix: 8 um2 devices at
    ~25 nA a side; the offset's share of the ToT gain spread grows accordingly (reported by the
    trim bench).
62. **The operating point stopped converging** (the transient's own op, 'timestep too small', in
    the threshold, leaksteady and core benches on the schematic; gmin stepping failed in every
    op and source stepping only sometimes held). Cause: POR's timer node, charged up from VSSA,
    was held at the rail at DC only by ~0.14 uA; gmin stepping pulls it low, where BST and POR
    flip and the bias jumps. A latch on the node, 500 iterations and a source-stepping start
    did not cure it. Fix: the timer runs the other way, its cap to VDDA and a ~0.17 uA sink from
    VBN pulling it down, so at DC it rests at VSSA, where gmin pulls too, and a switch holds it
    there once POR has fallen. Every op then converges by gmin stepping at the three corners.
63. **Switching LCOMP with 10 nA of leakage read a HIT that was never fired.** With LCOMP low
    and 10 nA, OUT rests 7 mV low, inside the hysteresis band over VTHR, where HIT has two DC
    states, and the operating point took HIT high. The channel reaches this rest with HIT low, so
    the bench sets that state as its starting guess.
64. **With 20 nA of leakage the ToT at ff_hot was 1.35% of ToT(50 fC) long** (leakage bench at
    ff_hot, schematic; 0.14% at tt, 0.15% at ss_cold). The loop held OUT 0.5 mV under VTOP at
    20 nA, so M1, and the discharge in a pulse, carried 1.4% less. Cause: M2's gate sits at
    ~0.12 V at ff_hot and moves +14 mV for 20 nA; the amplifier's NMOS output device there has
    less than the ~0.15 V that a saturated self-cascode needs at 85 C, and its output
    conductance asks for that input offset. Scaling the amplifier's currents or mirror ratio does
    not help (the offset is nUt times the gate's move over the output's Early voltage). Open in
    signoff/pending with this one attempt; the next step is a follower after the integrator, so
    the amplifier's output sits at ~0.6 V, with a preset for LCOMP's edges.
65. **The steady bench stopped on 'timestep too small' at 0.81 us** (LCOMP low, the 15 nA step,
    tt, schematic), as the rest timer's and LHOLD's timer's slow edges ran together. A rerun of
    the same deck stopped at the same point. Fix: 0.5 ns steps, as in the hold bench (note 54).
66. **The CSA's loop bench and the core bench read nonsense with LCOMP high** (the loop's gain
    started at -180 deg; the core bench's gain fell to 39 dB at ss_cold). Cause: the leakage
    loop's integrator sits inside both probes' loops and holds OUT at their low frequencies.
    Fix: both benches run with LCOMP low; the leakage loop has its own bench (leakloop, Tian's
    probe in the OUT-OUTS joint), with the CSA loop inside it. Their crossovers are ~60 kHz and
    ~4 MHz apart by a factor of ~60.
67. **The leakage bench's sweep of its leakage source failed in ngspice's pipe** ('named IL is not
    in the circuit' after some alterparam and reset steps, whatever the source's name; the same
    sweep ran in a fresh batch deck). Fix: the loop's sink at zero leakage is found on operating
    points by regula falsi on the injected current.
70. **LVS kept the sense pair's dummies** (88 devices against 87). LVS drops a dummy only when
    its source, drain and gate share one net, and in an ABBA pattern the outer strips are drains.
    Fix: the pair drawn AABBBBAA with 1 um fingers, so TL is on the outer strips and the dummies
    are off devices on TL; XLT moved to the mirror row to make room.
71. **The tail's drain cleared the pair's wiring only by chance** (a larger size trial put XLT's
    TL strip 0.03 um from a DB strip, DRC M1.b). Fix: it rises to its own short TL segment and
    joins the pair's TL through Metal3.
72. **The ToT jitter read 10.5 ns at 10 fC with LCOMP high** (enc bench, tt, clean-clone run of
    ca2ed1d; 2.5 ns with LCOMP low). The bench's discharge term is M2's own noise through the
    transimpedance from IN plus the noise on M2's gate through M2's transconductance, both from
    ac probes and a .noise at rest. With LCOMP high that gate is the leakage loop's integrator:
    below the loop's ~65 kHz crossover its noise is the loop's correction of OUT, and the
    probes' transconductance reads 82 uS at 1 kHz against 1.4 uS at 10 MHz, so the term counts
    the loop, not an independent source. During a pulse the loop is held; a hand estimate of
    the held integrator's random walk over a 270 ns ToT gives ~40 e-, and the loop's
    low-frequency noise enters as a per-pulse error of ID. Open: the term with the loop held,
    as it is during a ToT, and a transient-noise check with LCOMP high.
73. **LHOLD fell 1.8 us after WAIT rose, not past the counter's 2.55 us** (scratch deck, a
    30 nA step at tt). Fix: the timer's cap from ~300 to ~430 fF (2.54 us there), and a weak
    keeper that pulls TMR down once the timer has run out, so its inverter sees one fast edge.
74. **The trim's reach fell under its goal** (trim_span_sigmas 2.99 against 3, clean-clone run of
    4dc7284; 3.04 in the run before it). With LCOMP high OUT rests at VTOP plus the loop
    amplifier's offset, which with 8 um2 devices (note 61) is ~4.5 mV sigma and widens the
    untrimmed spread from 0.50 to 0.71 fC. Tried: every device of the amplifier at twice its
    length (16 um2, the most the core's loop block takes without moving the VGM level). It met
    the goal (3.4, sigma 0.62 fC, clean-clone run of b13fb0a), but the longer NMOS output at
    M2's low gate raised the amplifier's own offset at ff_hot to 1.2 mV; held through a pulse,
    the integrator then drifts by gm times that offset, and the model (3.44%), rest_offset
    (1.20 mV), pileup (2.0%) and trim_tt_current rows failed there. Taken back; the goal stands
    in signoff/pending. Next: more area in the sense pair and mirrors with the output's drain
    voltage unchanged, which needs the loop block redrawn.

## Model (model/knit_core.va, knit/model.py)

The model is the core's equation on paper, Cf dV/dt = -eta i_in + ID k(x), k(x) = 1 - exp(-x/a)
below the rest (its tangent above), with one pole of rise on OUT and a soft floor. The model
bench fits it at each corner to block simulations of the extracted core: the rest, VTOP and the
virtual ground from the operating point; ID and a from a DC sweep of a bench current into the
strip (2 to 150 mV below the rest); the floor from a 100 fC charge; Cf_eff, eta and the rise from
one 25 fC pulse. Figures below are from `signoff sim signoff/knit.toml model --corner C` on the
extracted core, the model in the channel in the core's place at 10 and 40 fC.

26. **The first fit left the model's ToT 3.4% off at ff_hot** (tot_err_pct 2.5 / 1.8 / 3.4% at
    tt / ss_cold / ff_hot, limit 3). The rise came from a single-pole fit of the small-signal
    transfer at rest, and eta with it (1.085 at tt, so the model's ToT gain was 7% high). Cause:
    at rest M1 closes its own loop near 2 MHz, where the CSA's rise is, so the transfer follows
    no single pole (the fit missed it by up to 26%). And eta above 1 has no meaning here: the
    charge that the strip holds while OUT is low returns through the discharge before the pulse
    ends, so ToT carries the whole charge. Fix: eta from the charge balance of the 25 fC pulse
    (the integral of ID k(x) dt, 1.005 to 1.010), and the rise from a least-squares fit of the
    model's pulse to the core's (44 to 50 ns): 2.0 / 1.5 / 2.8%.
27. **Evaluating the knee on the model's state, ahead of the rise's pole, made ToT 6-15% long.**
    M1 sees OUT, after the CSA's rise, so the knee reads OUT in the model too.
28. **The model's HIT still falls ~10 ns early at 10 fC.** Fitting Cf_eff together with the
    rise on the 25 fC pulse (within 10% of the ramp's value) gave 1.75 / 1.10 / 2.66%, the
    figures the bench now prints. The remaining short comes from the tail: 400 ns after a 10 fC
    charge at tt the core is ~1 mV further from its rest than the model. The knee's local slope
    near the rest is 1-3% softer than the fit over 2-150 mV gives (a 32.1 mV at 2 mV against
    31.0 mV fitted at tt); a fit near the rest (2-40 mV) moved a by only 0.1-0.2 mV, and taking a
    from the DC resistance at rest raised ID by 4%. These were the three recorded attempts on
    this row; ff_hot is its thin corner.

With M1 held off while HOLD is high, the model gained HOLD: a smooth step in V(HOLD) about half
the supply cuts its knee term, and a charge qhold, spread over 5 ns, enters IN when HOLD opens.
ID is now M2's own current, the DC bench current that holds OUT 300 mV under its rest, and a is
fitted with ID held; both DC sweeps run with the core's HOLD tied low. Cf_eff comes from the
straight ramp while HOLD is high, eta and qhold from the charge balances of 25 and 60 fC pulses.

38. **With only the knee cut, the model's ToT was 5.8% off at tt** (16 ns short at 10 fC, 21 ns
    long at 40 fC; eta 1.10; schematic). Cause: the knee's asymptote put ID 2.6% over M2's
    current (51.34 against 50.06 nA), and the switch and M1's source pass ~1.7 fC into IN as
    HOLD opens, a charge that does not scale with Q, which eta could only take in proportion.
    Fix: ID from the knee's far end, a with ID held, eta and qhold from two charge balances:
    1.81 / 1.28 / 2.80% (schematic).
39. **The knee's DC sweep stopped at ss_cold** ('timestep too small' at 15 nA, OUT at the rail
    from 11.5 nA). Cause: HIT rose during the sweep and the hold cut M1, so there was no rest
    point. Fix: the sweeps run on a copy of the front end with the core's HOLD tied to VSSA, and
    the fine sweep looks for the far end only above the last current that holds OUT on the knee.
40. **The model's operating point went singular at its state node** with the hold charge first
    written as qhold h (h - R)/thold, which is not zero while the solver iterates. Fix:
    qhold h ddt(V(R)), exactly zero at DC.
41. **The jitter figure took OUT's slope where HIT falls** (R3-2), 17-19 ns after the first stage
    balances, and its ramp reference sat in the knee, so the printed ratio read 0.42 where the
    true one was ~0.25. Fix: the slope is taken where stage 1 last balances before HIT falls,
    against ID/Cf_eff from the enc bench's own shots (ID from the ToT gain, Cf_eff from the 40 fC
    ramp). `make jitter` (knit/jitter.py) checks the estimate with 20 seeded transients each at
    10 and 40 fC and one white source in the IN-INA joint sized from .noise; its first run gave
    a false HIT before the charge, because the PWL's first point entered the operating point and
    its step reached OUT ~80 times larger; the first point is now 0. Record: doc/jitter/.

68. **The knee's DC sweep saw no knee with LCOMP high** ("the DC sweep to 1e-07 A does not take
    OUT 0.3 V under its rest"): the leakage loop takes the sweep's current as leakage and holds
    OUT on VTOP. Fix: the knee deck ties the core's LCOMP low with HOLD, takes the knee from that
    deck's rest, and moves ID to the running loop's rest on the same knee
    (model_loop_shift_mv 0.079 / 0.218 / 0.158 mV at tt / ss_cold / ff_hot, schematic).
69. **The model bench's operating points fell back to ngspice's pseudo-transient** on the first
    cut of the leakage mode and ended with HIT high at rest. Fix in the bench: one op with a
    10 ns pseudo-transient step, then a .nodeset of every node from it; a later op that falls
    back fails the bench. The far-end fine sweep drops its first point, whose op starts 0.15 V
    away, and requires OUT to fall steadily only up to the 0.3 V crossing.

## Corner crossings

Before the corners counted as closed, each block's shortest bench ran once, outside CI, at the
crossings of the specification's ranges. We ran `signoff sim` on a scratch copy of
signoff/knit.toml whose corners are the twelve crossings below, with passives typical unless the
row names them and VDDD equal to VDDA. The drawn core is extracted, and the discriminator, DAC and
bias are schematics with estimated wire loads.

With the hold in place and the bias gates held (notes 51 to 53), the loop, hold, steady and
threshold benches ran on the cells of 8bbbbd1 on 2026-12-23, 02:18-02:54 UTC (70 CPU-minutes,
one run of each bench at a time, four benches side by side). Every run completed.

| crossing | pm deg | gain dB | margin mV | near pulses | pile-up % | after 56 fC % | steady pulses | hold current nA | thr fC | rest mV |
|---|---|---|---|---|---|---|---|---|---|---|
| ss 1.08 V 85 C | 70.6 | 61.6 | 9.0 | 1 | 0.10 | 43.65 | 1 | 9.49 | 1.80 | 0.34 |
| ff 1.08 V 85 C | 69.4 | 61.7 | 7.8 | 1 | 0.09 | 0.35 | 1 | 11.07 | 1.93 | 0.06 |
| ff 1.08 V 85 C bcs | 67.5 | 61.7 | 4.7 | 1 | 0.24 | 0.51 | 1 | 10.06 | 1.63 | 0.06 |
| ss 1.08 V 85 C wcs | 72.2 | 61.6 | 10.1 | 1 | 0.27 | 45.98 | 1 | 10.37 | 2.10 | 0.34 |
| ss 1.08 V 0 C bcs | 69.2 | 61.1 | 7.0 | 1 | 0.07 | 26.44 | 1 | 9.99 | 1.51 | 0.30 |
| ff 1.32 V 85 C wcs | 70.4 | 62.6 | 17.6 | 1 | 0.20 | 0.07 | 1 | 13.78 | 2.41 | 0.13 |
| sf 1.2 V 27 C | 69.9 | 61.9 | 12.4 | 1 | 0.24 | 0.21 | 1 | 11.92 | 1.88 | 0.16 |
| fs 1.2 V 27 C | 70.1 | 62.0 | 11.5 | 1 | 0.25 | 0.07 | 1 | 12.58 | 2.01 | 0.03 |
| ff 1.32 V 0 C | 69.3 | 62.1 | 13.8 | 1 | 0.23 | 0.30 | 1 | 14.96 | 2.10 | 0.07 |
| ss 1.08 V 0 C | 71.0 | 61.1 | 8.0 | 1 | 0.02 | 28.62 | 1 | 11.00 | 1.77 | 0.30 |
| sf 1.08 V 85 C | 70.1 | 61.7 | 8.9 | 1 | 0.25 | 0.43 | 1 | 9.96 | 1.82 | 0.27 |
| fs 1.08 V 85 C | 70.1 | 61.7 | 7.9 | 1 | 0.19 | 0.22 | 1 | 10.54 | 1.93 | 0.12 |

The misses:
- **pileup_56 misses its 1 % at the four slow crossings at 1.08 V** (43.65 % at 85 C, 45.98 % at
  85 C with wcs passives, 26.44 % at 0 C with bcs passives, 28.62 % at 0 C), as at ss_cold. The
  56 fC pulse releases less than ~170 ns before the second charge there, and the hold has not
  re-armed by then (design review R4-1, note 52). The 10 fC pulse then ends in M1's knee, where
  OUT rises at 0.05 mV/ns against 0.30 mV/ns on the held ramp (ss, 1.08 V, 85 C).
- **The threshold misses its aim of 1.7-2.3 fC at three crossings**, inside the limit of
  1.5-2.5 fC: 1.51 fC at ss, 1.08 V, 0 C, bcs, 1.63 fC at ff, 1.08 V, 85 C, bcs, and 2.41 fC at
  ff, 1.32 V, 85 C, wcs.
- The least saturation margin is 4.7 mV, the NMOS cascode at the lowest OUT of 50 fC at ff,
  1.08 V, 85 C, bcs (note 53); it is met, and thin.

Every other row is met at every crossing. There is one pulse near the threshold and one before
HIT holds under a steady current, the pile-up after 50 fC is at most 0.65 % (ss, 1.08 V, 85 C,
wcs, where the review of the hold read 1.73 % at fdcbd09), and the rest is at most 0.34 mV from
VTOP.

An earlier pass ran every block's shortest bench at the same crossings on the cells of 59ba642
(2026-12-22, 02:00-02:10 UTC), before the hold existed, and its figures below have not been rerun
since. Its loop, threshold and rest columns are superseded by the table above. Every row was met at
every crossing in that pass. A try before it, ahead of notes 22 and 23, missed loop_margin by 17
to 20 mV at every 1.08 V, 85 C crossing and threshold_held at ff, 1.32 V, 85 C with wcs passives
(2.71 fC). The slow and fast 1.08 V, 85 C cases are kept as the own row loop_margin_hot_low.

| crossing | pm deg | gain dB | margin mV | resid % | VTHR move mV | thr fC | rest mV | edges | VTOP shift mV | settle us | false hits |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 1.08 V 85 C | 73.6 | 61.6 | 21.4 | 0.0579 | 0.48 | 1.85 | 0.35 | 2 | 0.003 | 8.67 | 0 |
| ff 1.08 V 85 C | 72.5 | 61.7 | 18.9 | 0.0407 | 0.54 | 1.98 | 0.07 | 2 | 0.009 | 8.12 | 0 |
| ff 1.08 V 85 C bcs | 71.1 | 61.7 | 10.1 | 0.035 | 0.61 | 1.68 | 0.07 | 2 | 0.007 | 7.00 | 0 |
| ss 1.08 V 85 C wcs | 74.7 | 61.6 | 22.4 | 0.0688 | 0.44 | 2.15 | 0.35 | 2 | 0.003 | 9.93 | 0 |
| ss 1.08 V 0 C bcs | 72.8 | 61.1 | 17.4 | 0.0435 | 0.55 | 1.55 | 0.31 | 2 | 0.002 | 6.99 | 0 |
| ff 1.32 V 85 C wcs | 72.9 | 62.6 | 28.7 | 0.0354 | 0.50 | 2.46 | 0.12 | 2 | 0.013 | 8.97 | 0 |
| sf 1.2 V 27 C | 73.0 | 61.9 | 23.0 | 0.0382 | 0.48 | 1.93 | 0.17 | 2 | 0.003 | 7.92 | 0 |
| fs 1.2 V 27 C | 73.0 | 62.1 | 21.3 | 0.0385 | 0.58 | 2.05 | 0.04 | 2 | 0.003 | 7.95 | 0 |
| ff 1.32 V 0 C | 72.4 | 62.1 | 22.7 | 0.0298 | 0.58 | 2.15 | 0.06 | 2 | 0.003 | 7.48 | 0 |
| ss 1.08 V 0 C | 74.1 | 61.1 | 18.2 | 0.0486 | 0.48 | 1.82 | 0.31 | 2 | 0.002 | 8.14 | 0 |
| sf 1.08 V 85 C | 73.2 | 61.7 | 21.0 | 0.0482 | 0.47 | 1.87 | 0.27 | 2 | 0.004 | 8.37 | 0 |
| fs 1.08 V 85 C | 73.1 | 61.7 | 19.3 | 0.0475 | 0.57 | 1.98 | 0.13 | 2 | 0.008 | 8.40 | 0 |

In that pass the thin places were power-up at 9.93 us at ss, 1.08 V, 85 C, wcs (limit 10), and
the NMOS cascode's 10 mV at ff, 1.08 V, 85 C, bcs. The discriminator's bench stopped once on
'timestep too small' at sf, 1.08 V, 85 C in the try before it, and ran there (two edges) in that
pass.

## Thin places (met, with little margin)

Figures from the whole run named in the README, with the drawn core extracted, unless a note
names another run.

- **Open-loop gain ~61.1 dB at ss_cold** (limit 60). Lifting VREST for the hot low-supply
  crossings (note 22) left the PMOS cascode ~25 mV of margin at rest at 0 C.
- **The rest's offset from VTOP ~0.37 mV at ff_hot with LCOMP high** (limit 0.5), the loop
  amplifier's own offset with its NMOS output at M2's low gate (note 64); ~0.30 mV at ss_cold with
  LCOMP low, where X sits ~56 mV above IN and the sink moves 1% per 100 mV of drain.
- **The threshold at TRIM_TT 1.51 fC at the crossing ss, 1.08 V, 0 C, bcs** (limit 1.5; the
  crossing table with the hold).
- **The NMOS cascode and load at the lowest OUT of 50 fC, 4.7 and 6.4 mV at ff, 1.08 V, 85 C,
  bcs** (row loop_margin_hot_low, limit 0; note 53).
- **M2's self-cascode at ff_hot:** IN sits at 0.21 V, and the pair's cascode is ~26 mV under its
  vdsat there (a scratch deck of the threshold top's review). MT's sink is in the same state, so
  the two still match, but ToT gain would move if IN fell further.
- **ToT-gain spread ~11% sigma over mean** between channels with LCOMP high (trim bench, 20
  samples; 5.6% with the landed channel, which had no loop). With the loop, the discharge is M1's
  rest current at OUT = VTOP plus the loop amplifier's offset, so M1's and MT's mismatch and that
  offset (8 um2 a side, notes 61 and 74) set it. Per-channel gain calibration needs it.
- **The trim's reach over the untrimmed spread** (goal trim_span_sigmas 3; 4.2 with the landed
  channel): the loop amplifier's offset widens the untrimmed spread (note 74).
- **Pile-up ~0.7% at ff_hot with LCOMP high** (rows pileup and pileup_56, limit 1%; 0.36% with
  the landed channel).
- **The 50 fC step is ~0.3 V, not Q/Cf = 0.40 V:** part is shared with the strip at this loop
  gain, ~3 fC leaves through M2 during the 60 ns collection, and some through M1 before it turns
  off. ToT is set by the ramp, so INL is unaffected (inl bench), but the transient gain that
  divides the ENC is ~0.5 q/Cf at 10 fC.
- **The model's ToT 2.7% from the extracted core's at ff_hot** (limit 3%, model bench, run of
  4dc7284).
- **Discriminator offset against walk:** its ~1.9 mV sigma of offset is second to the rest's own
  offset in the untrimmed spread (note 23), against a leading-edge delay that falls from ~50 ns at
  6 fC to ~20 ns at 50 fC (inl log at tt).
