import numpy as np
import pytest
import skrf

from conftest import add_branch, assert_fails, figures, run_script, sparams_from_nodes, write_sparam4

# 10 and 100 MHz, 0.5 to 100 GHz by 0.5 GHz, 102 to 300 GHz by 2 GHz, the grid above 100 GHz
# counted as fine
FREQ = np.concatenate(([10e6, 100e6], np.arange(1, 201) * 0.5e9, np.arange(51, 151) * 2e9))
COARSE = ("--fine-ghz", "2")
POINTS = (("_lo", 26.5e9), ("", 28e9), ("_hi", 29.5e9))


def off_network(coupling=1e-15, shunt=60.0, cin=80e-15):
    # A passive, balanced stand-in for the disabled amplifier: each input node R || C to ground,
    # each output 200 ohm, and a small capacitor from each input to its own output. Nodes inp inn
    # outp outn. Balance keeps the common mode out of the differential input impedance.
    w = 2j * np.pi * FREQ
    y = np.zeros((len(FREQ), 4, 4), dtype=complex)

    add_branch(y, 0, None, 1 / shunt + w * cin)
    add_branch(y, 1, None, 1 / shunt + w * cin)
    add_branch(y, 2, None, 1 / 200.0)
    add_branch(y, 3, None, 1 / 200.0)
    add_branch(y, 0, 2, w * coupling)
    add_branch(y, 1, 3, w * coupling)
    return y


def input_impedance(y):
    # differential impedance at the inputs with each output ended in 50 ohm, from the node matrix
    loaded = y.copy()
    loaded[:, 2, 2] += 1 / 50.0
    loaded[:, 3, 3] += 1 / 50.0
    z = np.linalg.inv(loaded)
    return z[:, 0, 0] - z[:, 0, 1] - z[:, 1, 0] + z[:, 1, 1]


def channel_s21_max_db(s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2)
    s21 = 20 * np.log10(abs(network.s[:, 1, 0]))
    inside = (FREQ >= 26.5e9) & (FREQ <= 29.5e9)
    return s21[inside].max()


def test_off_figures(tmp_path):
    weak, strong = off_network(1e-15), off_network(3e-15, shunt=45.0)
    s_weak, s_strong = sparams_from_nodes(weak, [0, 1, 2, 3]), sparams_from_nodes(strong, [0, 1, 2, 3])
    first = write_sparam4(tmp_path / "weak.txt", FREQ, s_weak)
    second = write_sparam4(tmp_path / "strong.txt", FREQ, s_strong)
    expected = channel_s21_max_db(s_strong)
    assert expected > channel_s21_max_db(s_weak) + 6
    for files, y in (((first, second), weak), ((second, first), strong)):
        found = figures(run_script("sparam_post.py", *COARSE, "--off", *files))
        # highest over both files, in either order
        assert found["s21_max_db"] == pytest.approx(expected, abs=1e-6)
        # impedance of the first file
        z = input_impedance(y)
        for suffix, point in POINTS:
            index = int(np.argmin(abs(FREQ - point)))
            assert found[f"zin_re{suffix}_ohm"] == pytest.approx(z[index].real, rel=1e-6)
            assert found[f"zin_im{suffix}_ohm"] == pytest.approx(z[index].imag, rel=1e-6)
    # R || C: the real part falls and the reactance is capacitive
    assert found["zin_re_hi_ohm"] < found["zin_re_lo_ohm"] and found["zin_im_ohm"] < 0


def test_off_figures_leave_the_others_unchanged(tmp_path):
    path = write_sparam4(tmp_path / "off.txt", FREQ, sparams_from_nodes(off_network(), [0, 1, 2, 3]))
    plain = run_script("sparam_post.py", *COARSE, path)
    off = run_script("sparam_post.py", *COARSE, "--off", path)
    assert off.stdout.startswith(plain.stdout)
    added = set(figures(off)) - set(figures(plain))
    assert added == {"s21_max_db", "zin_re_lo_ohm", "zin_im_lo_ohm", "zin_re_ohm", "zin_im_ohm",
                     "zin_re_hi_ohm", "zin_im_hi_ohm"}


def test_off_figures_need_the_channel(tmp_path):
    keep = FREQ <= 27e9
    s = sparams_from_nodes(off_network(), [0, 1, 2, 3])
    path = write_sparam4(tmp_path / "short.txt", FREQ[keep], s[keep])
    assert_fails(run_script("sparam_post.py", *COARSE, "--off", path), "short.txt")
