import pytest

from knit import gmid


def test_parse_wrdata_known_and_garbled():
    d = gmid.parse_wrdata(" v-sweep a b\n 0 1 2\n 0.1 3 4\n")
    assert d == {"v-sweep": [0.0, 0.1], "a": [1.0, 3.0], "b": [2.0, 4.0]}
    with pytest.raises(ValueError):
        gmid.parse_wrdata(" v-sweep a\n 0 1 2\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata("")


def rows():
    # gm/ID falling with Vgs above its peak: 25 at 0.2 V down to 5 at 0.6 V, I/W rising
    out = []
    for k, vgs in enumerate([0.1, 0.2, 0.3, 0.4, 0.5, 0.6]):
        g = [24.0, 25.0, 20.0, 15.0, 10.0, 5.0][k]
        out.append({"l_um": 1.0, "vgs_v": vgs, "id_ua_per_um": 0.1 * (k + 1), "gm_id": g,
                    "gm_gds": 30.0, "ft_ghz": 1.0, "vth_v": 0.3, "vdsat_v": 0.1 + 0.02 * k,
                    "cgg_ff_per_um": 1.0})
    return out


def test_lookup_interpolates_on_the_strong_side():
    r = gmid.lookup(rows(), 1.0, 17.5)
    assert r["vgs_v"] == pytest.approx(0.35)
    assert r["id_ua_per_um"] == pytest.approx(0.35)


def test_lookup_errors():
    with pytest.raises(KeyError):
        gmid.lookup(rows(), 0.5, 15)
    with pytest.raises(ValueError):
        gmid.lookup(rows(), 1.0, 40)
