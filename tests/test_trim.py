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
