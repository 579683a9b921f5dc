Design review
=============

The plan was reviewed twice before any circuit was built, and the first cut of the channel
(schematic, every block as transistors) was reviewed once. Each finding below is a case that
fails, with the fix and the test or run that covers it.

- DR-1 to DR-8 come from the first review of the plan and R2-1 from the second.
- FC-1 to FC-5 come from the review of the first cut.
- RV-1 comes from the review of the threshold top that answers FC-1 and FC-2, held on the
  changed cells by a reader with no part in them, by hand calculation and scratch decks.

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
     - Not repaired. Holding M1 off while HIT is high puts the release on the ramp, but turns
       the channel into a relaxation oscillator for any input current between ~0.3 ID and ID,
       which the slow ramps of DR-7's test are. Jitter 9.98 / 9.81 / 12.4 ns rms
       (3232 / 2805 / 4626 e-), an estimate from .noise. The 3 ns aim is missed.
     - Own reported row of the trailing-edge ToT jitter in ns and e-, estimated from .noise
       over the slope at HIT's fall, every corner.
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
