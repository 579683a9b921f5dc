import pytest

from knit import trim, waves


def test_bisection_known_threshold():
    calls = []

    def fires(q):
        calls.append(q)
        return q >= 1.7

    t = trim.bisect_threshold(fires, qmax=8.0, steps=9)
    assert t.low < 1.7 <= t.high
    assert t.fc == pytest.approx(1.7, abs=8.0 / 2 ** 9)
    assert t.bracket == ""
    assert len(calls) == 11


def test_bisection_fires_at_rest_is_a_bracket_not_an_error():
    t = trim.bisect_threshold(lambda q: True)
    assert (t.fc, t.bracket) == (0.0, "fires at rest")


def test_bisection_never_fires_is_a_bracket():
    t = trim.bisect_threshold(lambda q: False, qmax=8.0)
    assert (t.fc, t.bracket) == (8.0, "no fire at qmax")


def test_last_code_below_known():
    thr = [0.5 + 0.06 * c for c in range(64)]      # 2 fC between codes 24 and 25
    assert trim.last_code_below(lambda c: thr[c] < 2.0) == 24
    assert trim.last_code_below(lambda c: True) == 63
    assert trim.last_code_below(lambda c: False) == -1


def test_choose_code_nearest_in_both_orders():
    assert trim.choose_code({24: 1.96, 25: 2.02}) == 25
    assert trim.choose_code({25: 2.02, 24: 1.96}) == 25
    assert trim.choose_code({24: 1.99, 25: 2.05}) == 24
    assert trim.choose_code({25: 2.05, 24: 1.99}) == 24
    with pytest.raises(ValueError):
        trim.choose_code({})


def test_half_span_takes_the_smaller_side_over_the_slope():
    # 9 mV below and 11 mV above at 5.5 mV/fC: 9 / 5.5 = 1.636 fC
    assert trim.half_span_fc(1.0, 10.0, 21.0, 5.5) == pytest.approx(9 / 5.5)
    # the other side smaller
    assert trim.half_span_fc(0.0, 12.0, 20.0, 5.5) == pytest.approx(8 / 5.5)
    # a slope twice as steep halves the reach in fC
    assert trim.half_span_fc(1.0, 10.0, 21.0, 11.0) == pytest.approx(9 / 11.0)
    with pytest.raises(ValueError):
        trim.half_span_fc(1.0, 10.0, 21.0, 0.0)


def test_trim_tt_garbled_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trim_tt.spice").write_text(".param trim_tt = x\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(trim.TrimError):
        trim.trim_tt()
    (tmp_path / "benches" / "trim_tt.spice").write_text(".param trim_tt=64\n")
    with pytest.raises(trim.TrimError):
        trim.trim_tt()


def test_not_run_by_signoff_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert trim.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_session_value_parsing():
    out = ["  hmax = 1.207793e+00", "other = 3"]
    assert trim.Session.value(out, "hmax") == pytest.approx(1.207793)
    with pytest.raises(trim.TrimError):
        trim.Session.value(out, "orest")
    with pytest.raises(trim.TrimError):
        trim.Session.value(["hmax = abc"], "hmax")


def test_pulse_width_known():
    assert trim.pulse_width_ns([(120e-9, 1.32e-6)]) == pytest.approx(1200.0)
    assert trim.pulse_width_ns([(25e-9, 425e-9)]) == pytest.approx(400.0)


def test_pulse_width_swapped_edges_rejected():
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns([(1.32e-6, 120e-9)])
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns([(500e-9, 500e-9)])


def test_pulse_width_missing_edge_or_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns([(120e-9, None)])
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns([])
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns([(120e-9, 300e-9), (400e-9, 900e-9)])


def test_pulse_width_from_a_record():
    # HIT high from 100 ns to 700 ns with 2 ns edges; the pulse is timed at mid supply
    t = [0.0, 100e-9, 102e-9, 700e-9, 702e-9, 1e-6]
    hit = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    width = trim.pulse_width_ns(waves.pulses(t, hit, 0.36, 0.84))
    assert width == pytest.approx(600.0)
    # a pulse still high at the end of the record has no falling edge
    with pytest.raises(trim.TrimError):
        trim.pulse_width_ns(waves.pulses(t[:4], hit[:4], 0.36, 0.84))


def test_tot_gain_known_and_sign():
    assert trim.tot_gain_ns(250.0, 850.0) == pytest.approx(600.0)
    with pytest.raises(trim.TrimError):
        trim.tot_gain_ns(850.0, 250.0)
    with pytest.raises(trim.TrimError):
        trim.tot_gain_ns(400.0, 400.0)


# SEARCH FROM AN ESTIMATE

def counted(fn):
    calls = []

    def wrapped(x):
        calls.append(x)
        return fn(x)
    return wrapped, calls


def test_grid_step_known_and_off_grid():
    assert trim.grid_step(2.0) == 128
    assert trim.grid_step(0.0) == 0
    assert trim.grid_step(8.0) == 512
    assert trim.grid_step(1.5 + 1 / 64) == 97
    for bad in (1.5 + 1 / 128, -1 / 64, 8.0 + 1 / 64):
        with pytest.raises(ValueError):
            trim.grid_step(bad)


def test_locate_gives_the_bisection_answer_for_any_estimate():
    for true in (0.3, 1.7, 1.8671875, 2.0, 2.01, 3.41, 7.99):
        expected = trim.bisect_threshold(lambda q: q >= true)
        for estimate in (0.0, 0.5, true - 0.05, true, true + 0.03, 4.0, 8.0):
            for span in (2, 4, 64):
                got = trim.locate_threshold(lambda q: q >= true, estimate, span=span)
                assert (got.fc, got.low, got.high, got.bracket) == \
                    (expected.fc, expected.low, expected.high, expected.bracket)


def test_locate_good_estimate_is_cheap():
    fires, calls = counted(lambda q: q >= 2.02)
    t = trim.locate_threshold(fires, 2.03, span=4)
    assert (t.low, t.high) == (2.015625, 2.03125)
    assert len(calls) <= 4


def test_locate_wrong_estimate_still_finds_the_true_bracket():
    # the estimate is 3 fC low, then 3 fC high: the bracket widens until it holds 4.3 fC
    for estimate in (1.3, 7.3):
        fires, calls = counted(lambda q: q >= 4.3)
        t = trim.locate_threshold(fires, estimate, span=4)
        assert t.low < 4.3 <= t.high and t.high - t.low == pytest.approx(1 / 64)
        assert t.bracket == ""
        assert len(calls) < 20


def test_locate_uses_known_decisions():
    fires, calls = counted(lambda q: q >= 1.9)
    t = trim.locate_threshold(fires, 1.9, known={1.5: False, 2.5: True}, span=64)
    assert t.low < 1.9 <= t.high
    assert 1.5 not in calls and 2.5 not in calls
    assert len(calls) == 6


def test_locate_widens_no_further_than_a_known_decision():
    # the estimate is 0.6 fC high: the lower end moves down to 1.5 fC, known not to fire, and stops
    fires, calls = counted(lambda q: q >= 1.57)
    t = trim.locate_threshold(fires, 2.184, known={1.5: False, 2.5: True}, span=16)
    assert (t.low, t.high) == (1.5625, 1.578125)
    assert min(calls) > 1.5
    assert len(calls) <= 7


def test_locate_ends_of_the_range():
    assert trim.locate_threshold(lambda q: True, 3.0).bracket == "fires at rest"
    assert trim.locate_threshold(lambda q: True, 3.0).fc == 0.0
    assert trim.locate_threshold(lambda q: False, 3.0).bracket == "no fire at qmax"
    assert trim.locate_threshold(lambda q: False, 3.0).fc == 8.0


def test_locate_garbled_known_fails():
    with pytest.raises(ValueError):
        trim.locate_threshold(lambda q: q >= 2.0, 2.0, known={2.5: False, 1.5: True})
    with pytest.raises(ValueError):
        trim.locate_threshold(lambda q: q >= 2.0, 2.0, known={2.001: True})
    with pytest.raises(ValueError):
        trim.locate_threshold(lambda q: q >= 2.0, 2.0, span=1)


def test_last_code_from_agrees_with_the_binary_search_for_any_guess():
    for first in (0.5, 1.95, 2.5):
        thr = [first + 0.06 * c for c in range(64)]
        expected = trim.last_code_below(lambda c: thr[c] < 2.0)
        for guess in (-5, -1, 0, 10, expected, expected + 1, 40, 63, 80):
            assert trim.last_code_from(lambda c: thr[c] < 2.0, guess) == expected


def test_last_code_from_right_guess_costs_two_runs():
    thr = [0.5 + 0.06 * c for c in range(64)]       # 2 fC between codes 24 and 25
    fires, calls = counted(lambda c: thr[c] < 2.0)
    assert trim.last_code_from(fires, 24) == 24
    assert sorted(calls) == [24, 25]
    fires, calls = counted(lambda c: thr[c] < 2.0)
    assert trim.last_code_from(fires, 30) == 24
    assert len(calls) <= 6


def test_charge_at_peak_known_in_both_orders():
    assert trim.charge_at_peak(8.0, {1.5: 6.0, 2.5: 10.0}) == pytest.approx(2.0)
    assert trim.charge_at_peak(8.0, {2.5: 10.0, 1.5: 6.0}) == pytest.approx(2.0)
    assert trim.charge_at_peak(4.0, {1.5: 6.0, 2.5: 10.0}) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        trim.charge_at_peak(8.0, {1.5: 10.0, 2.5: 6.0})
    with pytest.raises(ValueError):
        trim.charge_at_peak(8.0, {1.5: 6.0})


def test_code_estimate_known():
    # 0.33 mV a code, 4.4 mV/fC, 1.8 fC at code 32
    vth = {0: -2.0, 32: 8.56, 63: 18.79}
    est = trim.code_estimate(32, 1.8, vth, 4.4)
    assert est(32) == pytest.approx(1.8)
    assert est(34) == pytest.approx(1.8 + 2 * 0.33 / 4.4)
    assert est(0) == pytest.approx(1.8 - 10.56 / 4.4)
    assert est(63) == pytest.approx(1.8 + 10.23 / 4.4)
    # extended past the codes that are known
    assert trim.code_estimate(32, 1.8, {32: 8.56, 34: 9.22}, 4.4)(36) == pytest.approx(1.8 + 4 * 0.33 / 4.4)
    assert trim.predict_last_code(est) == 32 + int(0.2 / (0.33 / 4.4))
    assert trim.predict_last_code(lambda c: 5.0) == -1
    assert trim.predict_last_code(lambda c: 0.0) == 63
    with pytest.raises(ValueError):
        trim.code_estimate(32, 1.8, vth, -4.4)
    with pytest.raises(ValueError):
        trim.code_estimate(32, 1.8, {0: -2.0, 63: 18.79}, 4.4)


def test_fire_decision():
    # rest 0.811 V, lowest 0.803 V
    assert trim.fire_decision(1.2, 0.0, 0.811, 0.803, 0.806, 1.2) is True
    assert trim.fire_decision(1e-5, 0.0, 0.811, 0.803, 0.808, 1.2) is False
    # OUT still less than half way back, or HIT rising at the end: undecided
    assert trim.fire_decision(1e-5, 0.0, 0.811, 0.803, 0.806, 1.2) is None
    assert trim.fire_decision(0.3, 0.3, 0.811, 0.803, 0.808, 1.2) is None
    with pytest.raises(trim.TrimError):
        trim.fire_decision(float("nan"), 0.0, 0.811, 0.803, 0.808, 1.2)
    with pytest.raises(trim.TrimError):
        trim.fire_decision(1e-5, 0.0, 0.811, 0.803, 0.808, 0.0)


# THE WHOLE SEARCH ON A MADE-UP CHANNEL

class FakeSession:
    """Threshold of code c: base + 0.075 fC a code from TRIM_TT; OUT's rest puts the first estimate
    OFFSET fC off, as the discriminator's offset does."""
    LONG_STOP = "400n"

    def __init__(self, base, offset, nominal=32, fc_per_code=0.075):
        self.base, self.offset, self.nominal, self.step = base, offset, nominal, fc_per_code
        self.runs = self.retries = self.reruns = 0
        self.shots = []

    def vth(self, code):
        return 10.0 + 0.33 * (code - self.nominal)

    def threshold(self, code):
        return self.base + self.step * (code - self.nominal)

    def shot(self, q, code, whole=False):
        self.shots.append((q, code))
        self.runs += 1
        fired = q >= self.threshold(code)
        peak = None if fired and not whole else 4.4 * q
        rest = 4.4 * (self.threshold(code) - self.offset)
        return trim.Shot(fired, peak, rest, self.vth(code))

    def fires(self, q, code):
        return self.shot(q, code).fires

    def threshold_mv(self, code):
        return self.vth(code)

    def stepped_threshold_mv(self, code, start):
        return self.vth(code)

    def tot_ns(self, q, code):
        return 160.0 + 20.0 * q


# the DAC's step in fC differs from the voltage over the slope in the last cases, so the code's
# estimates are wrong too
@pytest.mark.parametrize("base, offset, step", [(1.867, 0.0, 0.075), (1.867, 0.4, 0.075), (0.648, -0.8, 0.075),
                                                (3.414, 0.7, 0.075), (2.0, 0.0, 0.075), (5.5, 0.0, 0.075),
                                                (1.93, 0.2, 0.075), (0.648, 0.0, 0.09), (3.414, 0.0, 0.06)])
def test_search_agrees_with_the_full_bisection(base, offset, step, capsys):
    fake = FakeSession(base, offset, fc_per_code=step)
    figs = trim.search(fake, 32)
    reference = FakeSession(base, offset, fc_per_code=step)
    cache = {}
    untrimmed = trim.threshold_at(reference, 32, cache).fc
    chosen, thr = trim.nearest_code(reference, cache)
    assert figs["chosen_code"] == chosen
    assert figs["untrimmed_fc"] == untrimmed
    assert figs["trimmed_fc"] == thr[chosen]
    assert figs["slope_mv_per_fc"] == pytest.approx(4.4)
    assert figs["tot_gain_ns"] == pytest.approx(600.0)
    assert len(fake.shots) < len(reference.shots)
    assert "chosen code" in capsys.readouterr().out


# A SHOT FROM NGSPICE'S OUTPUT

def shot_session(outputs):
    """A Session whose transients answer with OUTPUTS in turn, and note their stop times."""
    s = object.__new__(trim.Session)
    s.vdd, s.runs, s.retries, s.reruns = 1.2, 0, 0, 0
    s.stops = []

    def transient(q_fc, code, measures, stop="400n", before=()):
        s.stops.append((stop, before))
        return outputs.pop(0)
    s.transient = transient
    return s


def printed(hmax, hend, orest, olow, oend, trest=0.805, vthmv=8.2, extra=()):
    return list(extra) + [f"hmax = {hmax}", f"hend = {hend}", f"orest = {orest}", f"trest = {trest}",
                          f"olow = {olow}", f"oend = {oend}", f"vthmv = {vthmv}"]


def test_shot_halted_at_the_pulse():
    s = shot_session([printed(0.889, 0.889, 0.811, 0.8045, 0.805,
                              extra=["1 : condition met: stop  when v(hit) > 0.84", "tran simulation interrupted"])])
    r = s.shot(1.9, 32)
    assert r.fires is True and r.peak_mv is None
    assert r.rest_mv == pytest.approx(6.0)
    assert s.stops == [("250n", ("stop when v(hit) > 0.84",))]


def test_shot_whole_gives_the_peak_and_no_halt():
    s = shot_session([printed(1e-5, 0.0, 0.811, 0.803, 0.809)])
    r = s.shot(1.5, 32, whole=True)
    assert r.fires is False
    assert r.peak_mv == pytest.approx(8.0)
    assert s.stops == [("250n", ())]


def test_shot_not_settled_is_rerun_over_400ns():
    # OUT only a quarter of the way back at 250 ns; the 400 ns run fires late
    s = shot_session([printed(1e-5, 0.0, 0.811, 0.803, 0.805), printed(1.2, 1.2, 0.811, 0.803, 0.809)])
    assert s.shot(2.0, 32).fires is True
    assert [stop for stop, _ in s.stops] == ["250n", "400n"] and s.reruns == 1


def test_shot_interrupted_without_its_condition_fails():
    s = shot_session([printed(1e-5, 0.0, 0.811, 0.803, 0.809, extra=["tran simulation interrupted"])])
    with pytest.raises(trim.TrimError):
        s.shot(2.0, 32)


def test_shot_halted_without_a_pulse_fails():
    s = shot_session([printed(0.1, 0.1, 0.811, 0.803, 0.809, extra=["1 : condition met: stop  when v(hit) > 0.84"])])
    with pytest.raises(trim.TrimError):
        s.shot(2.0, 32)


def test_shot_garbled_or_missing_output_fails():
    bad = printed(1e-5, 0.0, 0.811, 0.803, 0.809)
    bad[2] = "orest = abc"
    with pytest.raises(trim.TrimError):
        shot_session([bad]).shot(2.0, 32)
    with pytest.raises(trim.TrimError):
        shot_session([printed(1e-5, 0.0, 0.811, 0.803, 0.809)[:-1]]).shot(2.0, 32)
    with pytest.raises(trim.TrimError):
        shot_session([printed("nan", 0.0, 0.811, 0.803, 0.809)]).shot(2.0, 32)


def test_settled_value_is_the_last_window():
    assert trim.settled_mv(-2.5400, -2.5444, 0.01) == pytest.approx(-2.5444)
    assert trim.settled_mv(19.06, 19.055, 0.01) == pytest.approx(19.055)


def test_unsettled_or_garbled_step_fails():
    with pytest.raises(trim.TrimError):
        trim.settled_mv(-2.40, -2.54, 0.01)        # still falling
    with pytest.raises(trim.TrimError):
        trim.settled_mv(-2.54, -2.40, 0.01)        # still rising
    with pytest.raises(trim.TrimError):
        trim.settled_mv(float("nan"), -2.54, 0.01)


def test_trim_deck_steps_the_code_from_was(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("")
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("")
    netlist.write_text("")
    text = trim.deck(header, netlist, 32)
    assert "was=-1" in text and "was={was}" in text


def test_deck_takes_a_rows_lcomp(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    monkeypatch.setenv("SIGNOFF_LCOMP", "0")
    text = trim.deck(header, netlist, 32)
    assert ".param lcomp=0" in text.splitlines()
    assert text.index(".param lcomp=0") > text.index("bench.spice")
    monkeypatch.setenv("SIGNOFF_LCOMP", "low")
    with pytest.raises(trim.TrimError):
        trim.deck(header, netlist, 32)
    monkeypatch.delenv("SIGNOFF_LCOMP")
    assert ".param lcomp" not in trim.deck(header, netlist, 32)
