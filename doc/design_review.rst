Design review
=============

The plan was reviewed twice before any circuit was built, and the first cut of the channel
(schematic, every block as transistors) was reviewed once. Each finding below is a case that
fails, with the fix and the test or run that covers it.

- DR-1 to DR-8 come from the first review of the plan and R2-1 from the second.
- FC-1 to FC-5 come from the review of the first cut.
- RV-1 comes from the review of the threshold top that answers FC-1 and FC-2, held on the
  changed cells by a reader with no part in them, by hand calculation and scratch decks.
- R3-1 to R3-5 come from the review of the signed-off design, and PR-1 to PR-5 from the review of
  the plan for the work after the specification (the plan's section 9): the channel with M1 held
  off while HIT is high, a leakage-compensated mode on a pin, a second channel, and every block
  drawn.
- R4-1 to R4-4 come from the review of the hold as it first landed, held on the extracted core
  with scratch decks and a clean-clone run.

Figures of DR-1 to R2-1 are from the schematic, as they stood before the core was drawn. Figures
of FC-1 to RV-1 are from the whole sign-off run named in the README, with the drawn core
extracted. Three figures separated by slashes are tt / ss_cold / ff_hot, and each names the
bench or log it comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 28 29

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Test or run
   * - DR-1
     - At ff_hot (and nearly at tt) at rest, VDDA - VREST of 0.30 V from I x R left the fold
       source or the PMOS cascode in triode, and the open-loop gain fell under 60 dB.
     - Fails a row (loop_gain).
     - Fixed. VREST = VBPC + Vsg of a PMOS follower (design note 1). Least margin
       38 / 35 / 44 mV and loop_gain 62.6 / 61.5 / 63.3 dB (whole run of 2026-12-21).
     - The ``loop`` bench prints Vds - Vdsat of the fold source, PMOS cascode, NMOS cascode and
       NMOS load at rest and at the lowest OUT of a 50 fC pulse, every corner. Own row
       ``loop_margin`` (> 0) and row ``loop_gain``.
   * - DR-2
     - A 0.12 V fold-source Vdsat makes its gm 0.8 to 1 times the input's, which costs ENC,
       while the gm that the noise budget wanted brings back DR-1.
     - Degrades a figure (enc).
     - Fixed. Fold source at gm/ID ~11 (knit_csa). Its share of the output noise is 20% at
       ff_hot, after the VBP filter resistor (23%) and ahead of the input transistor (16%)
       (enc log, ff_hot).
     - Fold source at gm/ID <= 12 (knit_csa comments). The ``enc`` bench names the top noise
       contributors. Margins as DR-1.
   * - DR-3
     - Bias-line noise was left out of the budget. A mirror of ratio N carries N times its
       diode's noise, so VBP from a 10 uA diode into the 320 uA fold source, unfiltered, gives
       2.4 to 3.2 ke- at ff_hot.
     - Fails a row (enc).
     - Fixed with an RC low-pass (rppd and cap_cmim, <= 300 kHz) on the gates of the fold
       source, load, M2 and VG at the CSA port. enc 917 / 839 / 1086 e- (limit 1200). The
       900 e- aim is missed at ff_hot, where the VBP filter resistor, sized for power-up, is
       the top contributor (design note 6).
     - The ``enc`` bench with knit_bias in prints ENC and the top contributors at every
       corner. Row ``enc``.
   * - DR-4
     - M1's soft turn-on shortens small pulses, as the leading-edge walk does, instead of
       cancelling it. With the knee at nUt the INL is 1.25% at tt and ~1.8% at ff_hot.
     - Fails a row (inl).
     - Fixed. M1 and Mrep in weak inversion with their wells at VDDA (knit_discharge). inl
       0.26 / 0.44 / 0.64 % (limit 1.5), ff_hot the worst as the review expected. Leading-edge
       delay from 51 ns at 6 fC to 21 ns at 50 fC at tt (inl log).
     - The ``inl`` bench prints the leading-edge delay and CSA peak of each charge at every
       corner. Row ``inl``.
   * - DR-5
     - 2 fC gives ~11 mV at the output, not 14 to 16 mV. With R_TH sized for 16 mV, TRIM_TT
       lands near code 20 with only ~3 sigma of reach below it, and a half span taken about
       the mid code would hide that.
     - Hides a fault (trim reach).
     - Fixed. The DAC was re-centred and its I0 dropped to reach 3 sigma (design note 13a).
       TRIM_TT 31 (trim_tt_mid met, trim_tt_current 0). Over 20 samples the untrimmed sigma is
       0.62 fC, the least half span 2.05 fC and trim_span_sigmas 3.29. The trimmed threshold
       is within 0.039 fC of 2 fC.
     - The ``trim`` command bench, 20 samples at tt, reports untrimmed_fc at TRIM_TT and
       half_span_fc about TRIM_TT, with the goal trim_span_sigmas >= 3. Own row
       ``trim_tt_mid`` holds TRIM_TT within mid code 32 +/- 4.
   * - DR-6
     - With unused DAC units dumping elsewhere, VREST spans 47 to 95 mV over codes 0 to 63 at
       tt. This eats DR-1's margin, and the trim search sees another rest at code 0.
     - Degrades a figure (headroom and trim).
     - Fixed. Unused units draw from VREST (knit_trimdac). VREST shift 0.03 / 0.02 / 0.20 mV
       and supply shift <= 0.001 % (trimdac, every corner).
     - The ``trimdac`` bench with own rows ``trimdac_vrest`` (<= 1 mV) and ``trimdac_supply``
       (<= 1 %), every corner.
   * - DR-7
     - The hysteresis stage kicks VTHR, an 8 kOhm node, by more than the hysteresis. On the
       trailing edge, where OUT crosses at ~0.1 mV/ns, HIT chatters and the counter restarts.
     - Fails a row (fire_missed and function).
     - Fixed. C_TH 2.2 pF cap_cmim from VTHR to VREST (knit_trimdac). Exactly 2 edges at every
       corner, hysteresis ~7.9 mV on the 0.1 mV/ns ramps at tt (disc), and fire_missed 0 at
       every corner.
     - The ``disc`` bench drives slow ramps both ways through the real R_TH and C_TH, with own
       row ``disc_edges`` (exactly 2) at every corner. fire_missed counts extra pulses.
   * - DR-8
     - The model's equation had the wrong sign for a falling output and would run away, so
       the model row fails at any corner.
     - Fails a row (model).
     - Fixed. model/knit_core.va follows Cf dV/dt = -eta i_in + ID k(VREST - V) with
       k(x) = 1 - exp(-x/a) for x >= 0 (its tangent above the rest), a soft floor and one pole
       of rise; its parameters come from block simulations of the extracted core at each corner.
     - tests/test_model.py runs the compiled model on a known step (the ramp of a constant
       input current, and the rest under a constant current against a ln 2). The model row at
       every corner: tot_err_pct 1.75 / 1.10 / 2.66% at tt / ss_cold / ff_hot (limit 3), from
       ``signoff sim signoff/knit.toml model`` at each corner on the extracted core.
   * - R2-1
     - The loop bench could not break the CSA loop. Cf is inside knit_csa, so a probe at OUT
       cuts only the path through M1, and after layout no loop crosses OUT at all.
     - Hides a fault (stability).
     - Fixed. knit_csa and knit_core have a separate port INA (the input transistor's gate),
       joined to IN in knit_channel. loop_phase_margin 68.6 / 71.1 / 65.6 deg with the whole
       loop and loop_whole 100.6 / 98.4 / 101.0 dB. The core's ports carry INA into the layout
       once it is drawn.
     - The ``loop`` bench puts Tian's probe in the IN-INA joint, so Cf and M1 are both in the
       measured loop. Own row ``loop_whole`` (loop gain at 10 Hz through M1 >= 60 dB). The
       tests of knit.loop check the double-injection formula on a loop of known gain.
   * - FC-1
     - With no charge at tt, a +13 mV VDDA step (10 ns edge, behind the bench's 0.5 Ohm) gives
       a false HIT from 1.05 to 1.45 us (~40 codes), and ff_hot fires at +9 mV. VREST and VTHR
       follow VDDA 1:1, while OUT's rest follows it only through Mrep and VG's 240 kHz filter
       to VSSA.
     - Breaks the function (false hits with no charge).
     - Fixed. The top of R_TH is VTOP, the source of ten units of M1 on a twin of VG's filter,
       carrying ten times M1's current, with a shunt loop that takes the rest of its feed
       (design notes, "Threshold tied to the rest"). No false hit at any corner, least
       OUT - VTHR during the steps 6.8 / 6.6 / 6.2 mV, largest transfer 0.106 / 0.0974 / 0.171 V/V
       (aim 0.2).
     - Own bench ``supply`` with no charge, VDDA steps of +20 and -20 mV with 10 ns edges and
       the trim at TRIM_TT, every corner. Own row ``false_hits`` = 0. The bench prints the
       largest transfer from VDDA to OUT - VTHR over 1 kHz to 100 MHz.
   * - FC-2
     - OUT's rest sits off VREST by -1.34 / +0.91 / -2.81 mV, so with TRIM_TT held the
       threshold is 2.02 / 2.73 / 1.48 fC, and at ff_hot the static release is only 2.4 mV
       under rest (~2.6 sigma of output noise). M2 and Mrep's sink see different drains, and
       the reference's XMDRC is in triode at ff_hot.
     - Degrades a figure (threshold at the corners).
     - Fixed. MT and its sink are units of M1 and of the M2 pair, the pair's cascode 5u/1u so
       that its current moves 1% per 100 mV of drain, and the shunt at MI's density so MT's
       sink sees M2's drain (design note 16). Rest offset from VTOP 0.104 / 0.307 / 0.119 mV,
       threshold at TRIM_TT 2.01 / 2.12 / 1.82 fC. Code 0 now sits a designed ~2.4 mV over VTOP
       (ITHR, design note 23), which the trim's reach needs.
     - Own bench ``threshold``, a bisection on charge on the channel at TRIM_TT with no
       mismatch, every corner. Own rows hold OUT's rest within 0.5 mV of VTOP, the top of
       R_TH, and the threshold at TRIM_TT within 1.5 to 2.5 fC.
   * - FC-3
     - HIT falls in M1's knee, 1.9 to 3.0 mV under rest at tt, where OUT rises at 0.08 to
       0.10 mV/ns instead of 0.39 mV/ns on the ramp. The estimated trailing-edge jitter is
       7.7 to 9.8 ns rms at tt (2.5 to 3.2 ke-) and 11 to 18 ns at ff_hot, three times the ENC
       row's figure.
     - Degrades a figure (ToT resolution).
     - Left open at first (holding M1 off made a steady input current into a pulse train);
       repaired under R3-1 below.
     - See R3-1.
   * - FC-4
     - VBPC feeds both the PMOS cascode's gate and the VREST follower, and the discriminator's
       tail kick reaches VREST through C_TH. With 50 fC at ff_hot, VTHR moves by -5.9 mV at
       the leading edge and +1.5 mV during the discharge (tt -5.2 and +1.2 mV).
     - Degrades a figure (threshold during a pulse).
     - Fixed. VREST's follower has a gate diode of its own (VBR), VTHR hangs from the shunt-held
       VTOP with 4.4 pF, and a 21 fF cap from the discriminator's DA to INN returns the charge
       its input pair takes from VTHR (design note 17). VTHR moves 0.524 / 0.425 / 0.647 mV.
     - Own row on the largest move of VTHR from its value before the charge, from HIT's rise
       until 100 ns after its fall, at most 1 mV, every corner.
   * - FC-5
     - The disc and trimdac benches drive OUT from a B source reading VREST, load the bias
       outputs with ideal elements (IDIS held at ~0.5 V instead of 0.13 to 0.28 V) and leave
       out Mrep's load on VREST. They cannot see FC-1, FC-2 or FC-4, and their vth_mv
       (10.31 mV at tt) is not the channel's threshold (8.96 mV).
     - Hides a fault.
     - Fixed. The disc bench drives knit_core on the strip with a slow bench current through
       the real bias and DAC, and prints the static hysteresis (stage-1 balance on 2 us ramps)
       apart from the ramp's. The trimdac bench has every block real, the discriminator on a
       supply branch of its own (design note 19). Two edges at every corner.
     - The ``disc`` and ``trimdac`` benches on the real blocks, with knit_core on the strip
       driven by a slow bench current. Own row ``disc_edges`` kept.
   * - RV-1
     - At fast and hot the threshold top follows VDDA well, but OUT keeps a supply path of its
       own near the CSA loop's crossover (0.21 to 0.37 V/V at 2.5 MHz). A VDDA step of
       +/-60 mV with a 10 ns edge fires HIT with no charge at ff_hot; +/-45 mV leaves 1.3 mV.
     - Degrades a figure (supply margin, about 2.7 times the +/-20 mV of FC-1's test).
     - Open. No row fails. The step that first fires is recorded here; OUT's own supply path
       (the fold source's gate filter, the cascode gates, CL's return) is not yet traced.
     - The ``supply`` bench's ``false_hits`` and ``psr_max``; the review's scratch decks at ff
       for larger steps.
   * - R3-1
     - FC-3 was left open on an argument that does not hold: the channel already held HIT high
       from 12 nA of steady input current. HIT released 4.2 mV under OUT's rest, where OUT rose
       at 0.080 mV/ns against 0.32 mV/ns on the ramp (tt, 10 fC): ToT resolution 3232 / 2805 /
       4626 e-, 3.5 to 4 times the ENC.
     - Degrades a figure (ToT resolution).
     - Fixed. A 2/0.13 switch in M1's source opens while HOLD is high, with always-on twins in
       every Mrep and MT unit; the discriminator sets HOLD with HIT once the hold is armed (the
       design notes' section on the trailing edge). Jitter 2.18 / 2.28 / 2.25 ns rms
       (669 / 627 / 775 e-), an estimate from .noise at the first stage's balance (enc bench,
       extracted core, 2026-12-22); the 3 ns aim is met at tt. ``make jitter`` (20 seeded
       transients, schematic, doc/jitter/) reads 1.88 ns at 10 fC against the 2.07 ns estimate.
     - Own rows ``tot_jitter`` (at most 4 ns, every corner), ``near_threshold`` (one HIT pulse
       at most for 2 to 4 fC in 0.25 fC steps), ``steady_current``, ``pileup``; reported
       ``hold_current`` (12.3 / 12.0 / 11.5 nA); the ``disc`` bench driven by a slow, large
       charge.
   * - R3-2
     - The jitter estimate took OUT's slope where HIT falls, ~19.6 ns after the comparator's
       balance, and a ramp reference that was itself in the knee: the printed ratio read 0.42
       where the true one was ~0.25.
     - Hides a fault (the figure read ~16% low).
     - Fixed. The slope is taken where stage 1 last balances before HIT falls and referred to
       ID/Cf_eff from the enc bench's own shots: ratio 0.93 / 0.94 / 0.92 with the hold.
     - A test on a synthetic knee record where the two rules differ (5.0 ns against ~37 ns);
       ``make jitter`` against the estimate.
   * - R3-3
     - Power-up depends on the supply's ramp rate: at ss, 1.08 V, 85 C, wcs, 9.92 us at a 1 us
       ramp, 10.25 us at 300 ns and 10.35 us at 100 ns (limit 10); the bench fixes 1 us.
     - Fails a row at a faster ramp (powerup).
     - Fixed with the leakage mode. The ramp is a bench parameter and t90 is read from VDDA. A
       power-on assist (POR, ~5 us) bypasses M2's and VBP's filter resistors, boosts IDIS in its
       first ~2 us, makes the CSA a follower so the strip settles at the input's balance with M1
       off, and holds the leakage loop until the first pulse-like ramp after it has passed
       (design note 60). Power-up 5.91 to 6.9 us over the corners, both ramps and both modes, and at the hot low-supply crossing (the clean-clone run of 4dc7284).
     - Rows ``powerup`` (1 us), ``powerup_ramp`` (100 ns), ``powerup_lcomp_low`` (both ramps,
       LCOMP low) and ``powerup_hot_low`` (ss, 1.08 V, 85 C, wcs, both ramps and modes); the
       settling with 20 nA of leakage printed.
   * - R3-4
     - The VTOP shunt (XMSH, XRX, XCX) is a feedback loop with no stability bench; a voltage
       injection at ff_hot showed a peak near 2 MHz and three unity crossings (inconclusive,
       as XMSH's drain is a current source).
     - Could hide a fault (stability).
     - Fixed. The shunt's drain is the core's port VSH, joined to VTOP a level up, and the
       ``shunt`` bench puts Tian's probe in that joint. On the drawn core the margin first read
       61.5 deg at ss_cold with a 12% fall back after a 20 nA step (X's wiring pole, design
       note 35); XRX halved: 83.2 / 80.8 / 83.7 deg, one unity crossing, no ringing.
     - Own rows ``shunt_phase_margin`` (at least 60 deg) and ``shunt_ringing`` (the shunt
       current's fall back at most 10% of its move), every corner.
   * - R3-5
     - signoff/pending omitted the threshold_held aim that three crossings miss (1.55, 1.68,
       2.46 fC) and said "limit 10 met" for power-up where faster ramps miss it;
       knit_disc and knit_trimdac carried no estimated wire loads.
     - Hides a fault (the open list).
     - Fixed. Both are listed with their figures; both blocks carry wire loads on their long
       and logic nets.
     - signoff/pending, read at each review.
   * - PR-1
     - Holding M1 off turns a steady input current that M1 cannot carry into a pulse train: at
       tt and 20 nA, ~6 MHz of short hits; the disc bench's 40 nA plateau sits in that band.
     - Fails a row (disc_edges) and the channel's behaviour.
     - Fixed in this step. The hold re-arms only once OUT has stayed near its rest for ~250 ns
       with HIT low, so a steady current gives one held pulse and then a held HIT, and a second
       hit 1.5 us after 50 fC is held. At ss_cold the pile-up's ToT is 1.17% off its ToT alone
       (limit 1%; tt 0.41%, ff_hot 0.33%): OUT's overshoot after the release (the CSA's input
       lag on the ramp) has not decayed 0.28 us after the release; three attempts in design
       note 34. Mended since with R4-1: most of that error was the CSA's bias gates.
     - Own rows ``steady_current`` (steps to 15, 30, 60 nA and a ramp to 25 nA: one complete
       pulse at most before HIT holds), ``pileup``, ``disc_edges``.
   * - PR-2
     - The hold shortens every ToT by the knee's time, ~160 ns at 10 fC and ~180 ns at 40 fC,
       but the model had the knee and no HIT: +80% and +24% against the model row's 3%.
     - Fails a row (model).
     - Fixed in this step. The model gains HOLD and cuts its knee term while HOLD is high, with
       the charge the switch passes as it opens; its fits follow (design notes 38 to 40).
     - Row ``model`` at every corner; a model test with HOLD high giving a pure ramp at ID/Cf.
   * - PR-3
     - The leakage loop's zero point was unsized: forcing OUT onto VTOP needs a sink of either
       sign at zero leakage (sigma ~3.2 nA over mismatch), and a loop started from a discharged
       integrator adds its settling to power-up.
     - Fails rows over mismatch (leakage shifts) and power-up.
     - Fixed, with the share taken as the whole of M2: with LCOMP high the loop drives M2's
       gate, so M2 itself is the sink and the loop trims it both ways around ID, and LCOMP
       switches without a step (design notes 58 to 63). The loop starts from M2's filter at
       power-up and when LCOMP rises. ToT with 20 nA against 0 nA 0.267% / 0.332% / 1.39% of ToT(50 fC), the threshold 0 fC / 0.031 fC / 0.12 fC, over 20 samples at tt 0.041 to 1.4% (1 of 20 over 1%), the loop's sink at 0 nA from -5.1 to 6.7 nA, its margin 84.4 deg / 84.9 deg / 87.2 deg (the clean-clone run of 4dc7284); the ff_hot and one-sample misses are open in signoff/pending (design note 64).
     - Rows ``leak_tot_shift``, ``leak_threshold_shift`` (every corner) and their ``_mc`` rows over
       20 mismatch samples at tt with ``leak_sink_trim`` printed per sample;
       ``leak_loop_phase_margin``; ``lcomp_switch``; the powerup rows in both modes; the fault
       ``lcomp_sense_swapped`` on the leakloop bench.
   * - PR-4
     - The crosstalk aim cannot be met in range (~7 fC reaches B for 50 fC on A), and overload
       on A was not considered (a ghost of tens of fC on B at 200 fC).
     - Fails an aim; an overload case unplanned.
     - Planned for the second channel: the silent limit printed against a 25 fC aim, the 50 fC
       aim recorded as out of reach, overload rows on B.
     - The pair benches at 4 to 50, 100 and 200 fC on A.
   * - PR-5
     - The later work about doubles the sign-off load (~126 CPU-minutes, 81 in the trim search).
     - Fails the CI time budget.
     - In this step the trim search went from ~62 to ~20 CPU-minutes for its 20 samples with the
       same figures (design note 42).
     - Each step's clean-clone CI time and its benches' CPU seconds in its closing note.
   * - R4-1
     - The pile-up's re-arm raced the rest timer. OUT overshoots its rest by ~8 mV after every
       release (the CSA's input lag on the ramp lands on Cf as M1 reconnects), so the timer
       waits ~250 ns. At ss_cold a 10 fC charge 1.5 us after 50 fC read 1.16% off its ToT alone;
       after 56 fC the hold was lost and the ToT read +30%.
     - Fails a row (pileup) and leaves no margin over mismatch.
     - Partly fixed. Most of the 50 fC error was the CSA's bias gates, kicked by the pulse and
       still recovering (design note 51): VBPC's diode at ~10 uA and VCI's filter at ~75 kOhm
       bring the 50 fC pile-up to 0.31 / 0.20 / 0.36% (clean-clone run of ff1322d). The 56 fC case still loses the hold at ss_cold
       (30.3%; 0.05% at tt and 0.25% at ff_hot); four attempts on the overshoot and the timer in design note 52, the one that
       met it cut the 10 fC peak and failed the enc row. Listed in signoff/pending. The dead time
       is printed (190 / 220 / 170 ns, aim 150 ns) and stated in the datasheet.
     - Own rows ``pileup`` and ``pileup_56`` (at most 1%) at every corner; reported rows
       ``dead_time`` (aim 150 ns) and ``dead_time_hit`` from the ``deadtime`` bench.
   * - R4-2
     - The hold's rows were never run at the corner crossings: at ss, 1.08 V, 85 C, wcs the
       pile-up read 1.73%, in no row and not listed.
     - Hides a fault.
     - Fixed. The crossing is an own row; it reads 0.26% with note 51's fix. Hold, steady and
       threshold ran at the twelve crossings (the table in the design notes, cells of 8bbbbd1); every miss
       is listed.
     - Own row ``pileup_hot_low`` (ss_cold taken to 85 C); the crossing table.
   * - R4-3
     - The jitter estimate and ``make jitter`` left out M2's current noise, which integrates on
       Cf over the whole ToT while M1 is held off (~287 e- at 10 fC and ~572 e- at 40 fC at tt,
       against a floor of sqrt(Q/q)).
     - Understates a row (tot_jitter).
     - Fixed. The enc bench takes the discharge's current density from .noise (M2 and its
       cascode through the transimpedance from IN, M2's gate node through its transconductance)
       and adds its integral over each ToT in quadrature (design note 48): 2.35 / 2.49 / 2.38 ns at 10 fC and
       2.79 / 3.03 / 2.67 ns at 40 fC. ``make jitter`` has a seeded current source at IN with that density.
     - Own rows ``tot_jitter`` (10 fC) and ``tot_jitter_40`` (40 fC), at most 4 ns, every
       corner; tests of the integration on a known white density; doc/jitter/.
   * - R4-4
     - A locked row was in error: one of the trim bench's 20 samples stopped on the operating
       point at code 0, where the channel fires at rest, though the search needs only the DAC's
       voltage there.
     - Fails a locked row (trim).
     - Fixed. The DAC's voltages at codes 0 and 63 come from a transient in which the trim pins
       step from TRIM_TT's operating point to the code, as a chip loads one (design note 50).
       The clean-clone run of ff1322d trimmed 20 of 20 samples to 1.961-2.039 fC, code 0 at -2.84 to -2.36 mV.
     - Row ``trim`` with 20 of 20 samples at every run; the code-0 voltage printed per sample
       (``vth_code0_mv``).
