import pytest

from knit import waves


def write(tmp_path, text, name="w.dat"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_wrdata_columns(tmp_path):
    p = write(tmp_path, " time v(hit) v(out)\n 0 0 0.8\n 1e-9 1.2 0.7\n 2e-9 0 0.8\n")
    cols = waves.read_wrdata(p)
    assert list(cols) == ["time", "v(hit)", "v(out)"]
    assert waves.column(cols, "V(OUT)") == [0.8, 0.7, 0.8]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1 2 3\n",          # a row with an extra field
    " time v(a)\n 0 1\n 1 x\n",            # not a number
    " time v(a)\n 0 1\n",                  # one row only
    " time v(a)\n 0 1\n 2 2\n 1 3\n",      # time runs backwards
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.dat")


def test_pulses_hysteresis_ignores_a_glitch():
    # one pulse from 1 to 5 with a dip to mid-rail inside it, then a small bump that never
    # reaches the high level
    t = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    y = [0, 1.2, 1.2, 0.6, 1.2, 0, 0, 0.5, 0]
    ps = waves.pulses(t, y, 0.36, 0.84)
    assert len(ps) == 1
    start, end = ps[0]
    assert start == pytest.approx(0.5)
    assert end == pytest.approx(4.5)


def test_pulses_open_pulse_has_no_end():
    ps = waves.pulses([0, 1, 2], [0, 1.2, 1.2], 0.36, 0.84)
    assert ps == [(pytest.approx(0.5), None)]


def test_value_at_and_extreme():
    t = [0.0, 2.0, 4.0]
    y = [0.0, 2.0, 0.0]
    assert waves.value_at(t, y, 1.0) == pytest.approx(1.0)
    assert waves.extreme(t, y, 0, 4, "max") == (2.0, 2.0)
    assert waves.extreme(t, y, 0, 4, "min")[1] == 0.0
    with pytest.raises(waves.WaveError):
        waves.value_at(t, y, 5.0)
