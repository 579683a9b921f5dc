import cmath
import math
from array import array

import pytest

from knit import post, tot, waves

Q = tot.E_CHARGE
FREQ = [1e3 * 10 ** (k / 20) for k in range(121)]   # the enc bench's noise points
SHOT = 2 * Q * 50e-9                                 # 2qI of a 50 nA discharge


# RAWFILES AND LISTINGS

def write_raw(path, names, columns, flags="real", points=None):
    """A binary ngspice rawfile of COLUMNS (one list per name)."""
    n = len(columns[0]) if points is None else points
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = array("d", [col[i] for i in range(len(columns[0])) for col in columns])
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def test_read_raw_keeps_order_and_repeated_names(tmp_path):
    names = ["frequency", "onoise_a", "onoise_a_flicker", "onoise_a_flicker"]
    cols = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [0.0, 0.5, 1.0], [7.0, 8.0, 9.0]]
    write_raw(tmp_path / "r.raw", names, cols)
    got_names, got = waves.read_raw(tmp_path / "r.raw")
    assert got_names == names and got == cols


@pytest.mark.parametrize("flags, points", [("complex", None), ("real", 4)])
def test_read_raw_complex_or_short_fails(tmp_path, flags, points):
    write_raw(tmp_path / "r.raw", ["frequency", "x"], [[1.0, 2.0, 3.0], [1.0, 1.0, 1.0]], flags, points)
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "r.raw")


def test_read_raw_missing_or_text_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "none.raw")
    (tmp_path / "t.raw").write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tf\tf\n\t1\tx\tv\nValues:\n")
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "t.raw")


EXTRACTED = """\
  393 : n.xfe.xcore.x18.nsg13_lv_nmos in xfe.xcore.x2_vgn2 xfe.xcore.x2_n2 0 xfe.xcore.x18:sg13g2_lv_nmos_psp w=2.5e-06
  393 : n.xfe.xcore.x126.nsg13_lv_nmos xfe.xcore.x2_n2 xfe.xcore.x2_vgn2 in 0 xfe.xcore.x126:sg13g2_lv_nmos_psp w=2.5e-06
  393 : n.xfe.xcore.x159.nsg13_lv_nmos xfe.xcore.x2_n2 xfe.xcore.x2_vgn2 0 0 xfe.xcore.x159:sg13g2_lv_nmos_psp w=1e-06
  393 : n.xfe.xcore.x17.nsg13_lv_nmos xfe.xcore.x2_x xfe.xcore.x2_vgn2 xfe.xcore.net_93 0 xfe.xcore.x17:sg13g2_lv_nmos_psp
  393 : n.xfe.xcore.x254.nsg13_lv_pmos in xfe.xcore.x2_vg xfe.xcore.x2_s1 vdda xfe.xcore.x254:sg13g2_lv_pmos_psp
  1301 : n.xfe.xcore.x260.nr1 xfe.xcore.x2_vgn2 0 xfe.idis xfe.xcore.x260.dt xfe.xcore.x260:res_rppd l=5.8e-04
  2984 : c.xfe.xcore.cw667 xfe.xcore.x2_n2 xfe.xcore.x2_vgn2 1.07482e-15
  1302 : .model xfe.xcore.x260:res_rppd r3_cmc rsh=2.6e+02
"""
PAIR = ["n.xfe.xcore.x126.nsg13_lv_nmos", "n.xfe.xcore.x18.nsg13_lv_nmos", "n.xfe.xcore.x159.nsg13_lv_nmos"]


def test_pair_from_the_extracted_listing(tmp_path):
    (tmp_path / "l.txt").write_text(EXTRACTED)
    devices = post.read_listing(tmp_path / "l.txt")
    assert post.pair_devices(devices, "xfe.xcore.x2_vgn2", "in") == PAIR


def test_pair_from_the_schematic_listing(tmp_path):
    (tmp_path / "l.txt").write_text(
        "  223 : n.xfe.xcore.x2.xm2.nsg13_lv_nmos xfe.xcore.x2.n2 xfe.xcore.x2.vgn2 0 0 m:sg13g2_lv_nmos_psp\n"
        "  223 : n.xfe.xcore.x2.xm2c.nsg13_lv_nmos in xfe.xcore.x2.vgn2 xfe.xcore.x2.n2 0 m:sg13g2_lv_nmos_psp\n"
        "  223 : n.xfe.xcore.x2.xmkc1.nsg13_lv_nmos xfe.xcore.x2.x xfe.xcore.x2.vgn2 xfe.xcore.x2.nk1 0 m:p\n")
    devices = post.read_listing(tmp_path / "l.txt")
    assert post.pair_devices(devices, "xfe.xcore.x2.vgn2", "in") == [
        "n.xfe.xcore.x2.xm2c.nsg13_lv_nmos", "n.xfe.xcore.x2.xm2.nsg13_lv_nmos"]


@pytest.mark.parametrize("gate, drain", [("xfe.xcore.x2.vgn2", "in"), ("xfe.xcore.x2_vgn2", "out")])
def test_no_pair_fails(tmp_path, gate, drain):
    (tmp_path / "l.txt").write_text(EXTRACTED)
    with pytest.raises(post.PostError):
        post.pair_devices(post.read_listing(tmp_path / "l.txt"), gate, drain)


def test_pair_without_its_bottom_device_fails(tmp_path):
    (tmp_path / "l.txt").write_text("\n".join(ln for ln in EXTRACTED.splitlines() if "x159" not in ln))
    with pytest.raises(post.PostError):
        post.pair_devices(post.read_listing(tmp_path / "l.txt"), "xfe.xcore.x2_vgn2", "in")


def test_empty_listing_fails(tmp_path):
    (tmp_path / "l.txt").write_text("* nothing here\n")
    with pytest.raises(post.PostError):
        post.read_listing(tmp_path / "l.txt")


# THE DISCHARGE'S DENSITY

Z = 1e5 * cmath.exp(-0.3j)      # OUT per ampere into IN
GM, B = 1.3e-6, -1.4e-6         # IN's current per volt on M2's gate and on IDIS
GATE_DRIVE = (2e5 + 1e4j, 4e4 - 2e3j)
IDIS_DRIVE = (5e4 + 0j, 8e4 + 3e3j)


def drive(nodes):
    g, d = nodes
    return (Z * (GM * g + B * d), g, d)


def test_density_known_answer_both_terms():
    n = 3
    density, gm = tot.discharge_density([Z] * n, [drive(GATE_DRIVE)] * n, [drive(IDIS_DRIVE)] * n,
                                        [SHOT * abs(Z) ** 2] * n, [0.5 * SHOT / GM ** 2] * n)
    assert density == pytest.approx([1.5 * SHOT] * n, rel=1e-9)
    assert gm == pytest.approx([GM] * n, rel=1e-9)


def test_density_drives_in_either_order_and_swapped_nodes():
    one = tot.discharge_density([Z], [drive(GATE_DRIVE)], [drive(IDIS_DRIVE)], [0.0], [1.0])
    other = tot.discharge_density([Z], [drive(IDIS_DRIVE)], [drive(GATE_DRIVE)], [0.0], [1.0])
    assert one[1] == pytest.approx([GM], rel=1e-9) and other[1] == pytest.approx([GM], rel=1e-9)
    # the gate's and IDIS's columns swapped read IDIS's coefficient instead
    swapped = [(o, d, g) for o, g, d in (drive(GATE_DRIVE), drive(IDIS_DRIVE))]
    assert tot.discharge_density([Z], [swapped[0]], [swapped[1]], [0.0], [1.0])[1] == pytest.approx([-B], rel=1e-9)


def test_density_degenerate_drives_fail():
    with pytest.raises(ValueError):
        tot.discharge_density([Z], [drive(GATE_DRIVE)], [drive(GATE_DRIVE)], [1e-16], [1e-14])
    with pytest.raises(ValueError):
        tot.discharge_density([0j], [drive(GATE_DRIVE)], [drive(IDIS_DRIVE)], [1e-16], [1e-14])
    with pytest.raises(ValueError):
        tot.discharge_density([Z, Z], [drive(GATE_DRIVE)], [drive(IDIS_DRIVE)], [1e-16], [1e-14])
    with pytest.raises(ValueError):
        tot.discharge_density([Z], [drive(GATE_DRIVE)], [drive(IDIS_DRIVE)], [-1e-16], [1e-14])
    assert tot.discharge_density([Z], [drive(GATE_DRIVE)], [drive(IDIS_DRIVE)], [1e-16], [1e-14])[0][0] > 0


# THE CHARGE OVER THE TOT

def test_white_shot_noise_gives_the_floor():
    # S = 2qI over T = Q/I leaves q I T = q Q, sqrt(Q/q) electrons
    for q_fc in (10.0, 40.0):
        var = tot.charge_variance(FREQ, [SHOT] * len(FREQ), q_fc * 1e-15 / 50e-9)
        assert math.sqrt(var) / Q == pytest.approx(tot.shot_floor_e(q_fc * 1e-15), rel=2e-3)
    assert tot.shot_floor_e(10e-15) == pytest.approx(249.83, abs=0.01)
    assert tot.shot_floor_e(40e-15) == pytest.approx(499.66, abs=0.01)


def test_flicker_far_under_the_window_is_t_squared_log():
    # under 1 kHz a 100 ns window is flat to 3e-8: K T^2 ln(f2 / f1)
    freq = [1.0, 10.0, 100.0, 1000.0]
    var = tot.charge_variance(freq, [1e-20 / f for f in freq], 100e-9)
    assert var == pytest.approx(1e-20 * 1e-14 * math.log(1000.0), rel=1e-6)


@pytest.mark.parametrize("freq, density, length", [
    ([1.0, 2.0], [1.0], 1e-6), ([2.0, 1.0], [1.0, 1.0], 1e-6), ([1.0, 2.0], [1.0, 0.0], 1e-6),
    ([1.0, 2.0], [1.0, float("nan")], 1e-6), ([1.0, 2.0], [1.0, 1.0], 0.0), ([0.0, 2.0], [1.0, 1.0], 1e-6)])
def test_charge_variance_bad_inputs(freq, density, length):
    with pytest.raises(ValueError):
        tot.charge_variance(freq, density, length)


def test_floor_needs_a_charge():
    with pytest.raises(ValueError):
        tot.shot_floor_e(0.0)


# THE ENC BENCH'S FILES

def discharge_files(folder, pair_share=1.0, gate_share=0.5, freq=FREQ):
    """The files of the enc deck's discharge records for a density of (PAIR_SHARE + GATE_SHARE) 2qI."""
    n = len(freq)
    pair_out = math.sqrt(pair_share * SHOT / len(PAIR)) * abs(Z)
    names = ["frequency", "inoise_spectrum"] + [f"onoise_{d}" for d in PAIR]
    names += ["onoise_n.xfe.xcore.x159.nsg13_lv_nmos_flicker"] * 2 + ["onoise_n.xfe.xcore.x17.nsg13_lv_nmos"]
    write_raw(folder / "d.raw", names, [freq, [1.0] * n] + [[pair_out] * n] * len(PAIR) + [[1.0] * n] * 3)
    (folder / "l.txt").write_text(EXTRACTED)
    gate = math.sqrt(gate_share * SHOT) / GM
    (folder / "g.dat").write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.9e} {gate:.9e}\n" for f in freq))
    for name, nodes in (("in", (0j, 0j)), ("gate", GATE_DRIVE), ("idis", IDIS_DRIVE)):
        o, g, d = (Z, 0j, 0j) if name == "in" else drive(nodes)
        rows = [" frequency re_out im_out re_gate im_gate re_idis im_idis"]
        rows += [f" {f:.9e} {o.real:.9e} {o.imag:.9e} {g.real:.9e} {g.imag:.9e} {d.real:.9e} {d.imag:.9e}" for f in freq]
        (folder / f"p_{name}.dat").write_text("\n".join(rows) + "\n")
    return ("spectra d.raw l.txt\npair xfe.xcore.x2_vgn2 in\ngnoise g.dat\n"
            "probes p_in.dat p_gate.dat p_idis.dat\n")


def manifest(folder, text):
    (folder / "manifest.txt").write_text("vdd 1.2\n" + text)
    return post.read_manifest(folder)


def test_spectrum_from_the_bench_files(tmp_path):
    freq, density = post.discharge_spectrum(manifest(tmp_path, discharge_files(tmp_path)), 50e-9)
    assert freq == pytest.approx(FREQ)
    assert density == pytest.approx([1.5 * SHOT] * len(FREQ), rel=1e-6)


def test_spectrum_with_a_missing_pair_spectrum_fails(tmp_path):
    text = discharge_files(tmp_path)
    names, cols = waves.read_raw(tmp_path / "d.raw")
    names[names.index(f"onoise_{PAIR[2]}")] = "onoise_other"
    write_raw(tmp_path / "d.raw", names, cols)
    with pytest.raises(post.PostError):
        post.discharge_spectrum(manifest(tmp_path, text), 50e-9)


def test_spectrum_on_another_grid_fails(tmp_path):
    text = discharge_files(tmp_path)
    rows = (tmp_path / "g.dat").read_text().splitlines()
    shifted = [rows[0]] + [f" {float(r.split()[0]) * 1.01:.9e} {r.split()[1]}" for r in rows[1:]]
    (tmp_path / "g.dat").write_text("\n".join(shifted) + "\n")
    with pytest.raises(post.PostError):
        post.discharge_spectrum(manifest(tmp_path, text), 50e-9)


def test_garbled_probe_fails(tmp_path):
    text = discharge_files(tmp_path)
    lines = (tmp_path / "p_gate.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "z", 1)
    (tmp_path / "p_gate.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        post.discharge_spectrum(manifest(tmp_path, text), 50e-9)


@pytest.mark.parametrize("line", ["spectra d.raw\n", "pair xfe.xcore.x2_vgn2\n", "probes p_in.dat p_gate.dat\n",
                                  "gnoise\n", "probes p_in.dat p_gate.dat none.dat\n"])
def test_garbled_discharge_records_fail(tmp_path, line):
    discharge_files(tmp_path)
    with pytest.raises(post.PostError):
        manifest(tmp_path, line)


def test_missing_discharge_record_fails(tmp_path):
    text = discharge_files(tmp_path)
    for drop in text.splitlines():
        with pytest.raises(post.PostError):
            post.discharge_spectrum(manifest(tmp_path, text.replace(drop + "\n", "")), 50e-9)
