import re

import numpy as np
import pytest
import skrf

import rfmeas as rf
from conftest import (ROOT, add_branch, assert_fails, figures, run_ngspice, run_script,
                      sparams_from_nodes, write_sparam4, write_wrdata)

# Pozar, Microwave Engineering, chapter on microwave amplifier design: the stability example at
# 2 GHz (K = 0.607, |delta| = 0.696) and the maximum-gain design example at 4 GHz (K = 1.195,
# |delta| = 0.488). No copy of the book was at hand, so these were typed from memory; the K
# column agrees with K recomputed from the S-parameters, here and by scikit-rf.
TEXTBOOK = {
    "potentially_unstable": ((0.894, -60.6), (0.020, 62.4), (3.122, 123.6), (0.781, -27.6), 0.607),
    "stable": ((0.72, -116.0), (0.03, 57.0), (2.60, 76.0), (0.73, -54.0), 1.195),
}
# 10 and 100 MHz, 0.5 to 100 GHz by 0.5 GHz, 102 to 300 GHz by 2 GHz
COARSE = ("--fine-ghz", "2")  # the grid above 100 GHz counts as fine in cases not about the fine sweep
FREQ = np.concatenate(([10e6, 100e6], np.arange(1, 201) * 0.5e9, np.arange(51, 151) * 2e9))


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def textbook(name):
    s11, s12, s21, s22, k = TEXTBOOK[name]
    return np.array([[polar(*s11), polar(*s12)], [polar(*s21), polar(*s22)]]), k


def mu_geometric(s):
    # Least |gamma_L| at which |gamma_in| reaches 1, by search over the load plane.
    radius = np.linspace(0, 2.5, 2501)
    gamma = radius[:, None] * np.exp(1j * np.linspace(0, 2 * np.pi, 721))[None, :]
    gamma_in = s[0, 0] + s[0, 1] * s[1, 0] * gamma / (1 - s[1, 1] * gamma)
    return radius[(abs(gamma_in) >= 1).any(axis=1)].min()


def four_port(sdd, scc, freq=FREQ):
    # single-ended 4-port from mixed-mode blocks, by scikit-rf
    mixed = np.zeros((len(freq), 4, 4), dtype=complex)
    mixed[:, :2, :2] = sdd
    mixed[:, 2:, 2:] = scc
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=mixed,
                           z0=np.array([100, 100, 25, 25]))
    network.gmm2se(p=2)
    assert np.allclose(network.z0, 50)
    return network.s


def amplifier(freq=FREQ, gm=0.08, rin=60.0, rout=150.0, cbc=12e-15, cf=9e-15, imbalance=0.05):
    # neutralized pair, nodes inp inn outp outn
    w = 2j * np.pi * freq
    y = np.zeros((len(freq), 4, 4), dtype=complex)

    add_branch(y, 0, None, 1 / rin + w * 150e-15)
    add_branch(y, 1, None, 1 / (rin * (1 + imbalance)) + w * 150e-15)
    add_branch(y, 0, 1, 1 / 400.0)
    add_branch(y, 2, None, 1 / rout + w * 60e-15)
    add_branch(y, 3, None, 1 / rout + w * 60e-15 + 1 / 5e3)
    add_branch(y, 0, 2, w * cbc)
    add_branch(y, 1, 3, w * cbc * (1 + imbalance))
    add_branch(y, 0, 3, w * cf)
    add_branch(y, 1, 2, w * cf)
    y[:, 2, 0] += gm / (1 + w * 2e-12)
    y[:, 3, 1] += gm * (1 - imbalance) / (1 + w * 2e-12)
    return sparams_from_nodes(y, [0, 1, 2, 3])


# STABILITY FACTORS

@pytest.mark.parametrize("name", sorted(TEXTBOOK))
def test_textbook_k_against_scikit_rf(name):
    s, k = textbook(name)
    network = skrf.Network(frequency=skrf.Frequency.from_f([2e9], unit="Hz"), s=s[None], z0=50)
    ours = rf.rollett_k(s[None])[0]
    assert ours == pytest.approx(network.stability[0], rel=1e-9)
    assert ours == pytest.approx(k, abs=1e-3)


@pytest.mark.parametrize("name", sorted(TEXTBOOK))
def test_mu_against_load_plane_search(name):
    s, _ = textbook(name)
    assert rf.edwards_mu(s[None])[0] == pytest.approx(mu_geometric(s), abs=3e-3)


def test_mu_and_k_agree_on_stability():
    for name in TEXTBOOK:
        s, k = textbook(name)
        delta = abs(np.linalg.det(s))
        assert (rf.edwards_mu(s[None])[0] > 1) == (k > 1 and delta < 1)


# MIXED-MODE TRANSFORM

def shunt_pair(r_across, r_ground, crossed):
    y = np.zeros((1, 2, 2), dtype=complex)
    y[0] += np.array([[1, -1], [-1, 1]]) / r_across + np.eye(2) / r_ground
    return sparams_from_nodes(y, [0, 1, 1, 0] if crossed else [0, 1, 0, 1])


@pytest.mark.parametrize("crossed", [False, True])
def test_mixed_mode_closed_form(crossed):
    r_across, r_ground = 100.0, 300.0
    sdd, scc = rf.mixed_mode(shunt_pair(r_across, r_ground, crossed))
    z_dm = 1 / (1 / r_across + 1 / (2 * r_ground))
    z_cm = r_ground / 2
    sign = -1 if crossed else 1
    assert sdd[0] == pytest.approx(np.array([[-100 / (2 * z_dm + 100), sign * 2 * z_dm / (2 * z_dm + 100)],
                                             [sign * 2 * z_dm / (2 * z_dm + 100), -100 / (2 * z_dm + 100)]]))
    assert scc[0] == pytest.approx(np.array([[-25 / (2 * z_cm + 25), 2 * z_cm / (2 * z_cm + 25)],
                                             [2 * z_cm / (2 * z_cm + 25), -25 / (2 * z_cm + 25)]]))


def test_mixed_mode_against_scikit_rf():
    s = amplifier()
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2)
    sdd, scc = rf.mixed_mode(s)
    assert np.allclose(sdd, network.s[:, :2, :2], atol=1e-12)
    assert np.allclose(scc, network.s[:, 2:, 2:], atol=1e-12)


# SCRIPT

def test_textbook_through_script(tmp_path):
    unstable, k_unstable = textbook("potentially_unstable")
    stable, k_stable = textbook("stable")
    path = write_sparam4(tmp_path / "sp.txt", FREQ, four_port(unstable, stable))
    found = figures(run_script("sparam_post.py", path))
    assert found["k_dm"] == pytest.approx(k_unstable, abs=1e-3)
    assert found["k_cm"] == pytest.approx(k_stable, abs=1e-3)
    assert found["k_dm_hi"] == pytest.approx(k_unstable, abs=1e-3)
    assert found["mu_dm"] == pytest.approx(mu_geometric(unstable), abs=3e-3)
    assert found["mu_cm"] == pytest.approx(mu_geometric(stable), abs=3e-3)
    assert found["s21_db"] == pytest.approx(20 * np.log10(3.122), abs=1e-6)
    assert found["s22_db"] == pytest.approx(20 * np.log10(0.781), abs=1e-6)
    assert found["s11_db"] == pytest.approx(20 * np.log10(0.894), abs=1e-6)
    assert found["s12_db"] == pytest.approx(20 * np.log10(0.020), abs=1e-6)


def test_figures_against_scikit_rf(tmp_path):
    s = amplifier()
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "amp.txt", FREQ, s)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2)
    band = (FREQ >= 1e9) & (FREQ <= 60e9)
    at_f0 = FREQ == 28e9
    dd = skrf.Network(frequency=network.frequency, s=network.s[:, :2, :2], z0=100)
    cc = skrf.Network(frequency=network.frequency, s=network.s[:, 2:, 2:], z0=25)
    assert found["k_dm"] == pytest.approx(dd.stability[band].min(), rel=1e-8)
    assert found["k_cm"] == pytest.approx(cc.stability[band].min(), rel=1e-8)
    assert found["s21_db"] == pytest.approx(dd.s_db[at_f0, 1, 0][0], abs=1e-8)


def test_ports_in_both_orders(tmp_path):
    s = amplifier()
    natural = write_sparam4(tmp_path / "natural.txt", FREQ, s)
    # file port k carries circuit port order[k]
    order = [2, 3, 0, 1]
    swapped = write_sparam4(tmp_path / "swapped.txt", FREQ, s[:, order][:, :, order])
    reference = figures(run_script("sparam_post.py", natural))
    again = figures(run_script("sparam_post.py", swapped, "--ports", "outp,outn,inp,inn"))
    assert again.keys() == reference.keys()
    for name in reference:
        assert again[name] == pytest.approx(reference[name], rel=1e-9, abs=1e-9), name

    # the option must matter
    plain = figures(run_script("sparam_post.py", swapped))
    assert plain["s21_db"] != pytest.approx(reference["s21_db"], abs=0.5)


def test_ports_mixed_order(tmp_path):
    s = amplifier()
    order = [1, 3, 0, 2]
    path = write_sparam4(tmp_path / "mixed.txt", FREQ, s[:, order][:, :, order])
    reference = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "n.txt", FREQ, s)))
    again = figures(run_script("sparam_post.py", path, "--ports", "inn,outn,inp,outp"))
    for name in reference:
        assert again[name] == pytest.approx(reference[name], rel=1e-9, abs=1e-9), name


def test_worst_over_files_in_both_orders(tmp_path):
    first = write_sparam4(tmp_path / "series.txt", FREQ, amplifier(gm=0.05, rin=45.0, cf=11e-15))
    second = write_sparam4(tmp_path / "two.txt", FREQ, amplifier(gm=0.11, rin=70.0, cf=6e-15))
    alone = [figures(run_script("sparam_post.py", path)) for path in (first, second)]
    worst = {"s21_db": min, "s22_db": max, "s11_db": max, "s11_wide_db": max, "s12_db": max}
    for name in alone[0]:
        if name == "s21_peak_ghz":
            continue  # both fixtures peak at the band edge, see test_peak_frequency_worst_in_both_orders
        worst.setdefault(name, min)
        assert alone[0][name] != pytest.approx(alone[1][name], rel=1e-6), name
    picked = {name: int(worst[name](alone[0][name], alone[1][name]) == alone[1][name]) for name in worst}
    assert set(picked.values()) == {0, 1}, "each file must be worst in some figure"
    for files in ((first, second), (second, first)):
        found = figures(run_script("sparam_post.py", *files))
        for name, pick in worst.items():
            assert found[name] == pytest.approx(pick(alone[0][name], alone[1][name]), rel=1e-9), name


def resonant_sdd(freq, peak_ghz, gain_db=20.0, q=3.0):
    ratio = freq / (peak_ghz * 1e9)
    sdd = np.zeros((len(freq), 2, 2), dtype=complex)
    sdd[:, 1, 0] = 10 ** (gain_db / 20) / (1 + 1j * q * (ratio - 1 / ratio))
    sdd[:, 0, 1] = 0.001
    sdd[:, 0, 0] = sdd[:, 1, 1] = 0.2
    return sdd


def test_peak_frequency_between_grid_points(tmp_path):
    scc = np.broadcast_to(np.array([[0.5, 0.01], [0.1, 0.5]]), (len(FREQ), 2, 2))
    path = write_sparam4(tmp_path / "sp.txt", FREQ, four_port(resonant_sdd(FREQ, 27.3), scc))
    found = figures(run_script("sparam_post.py", path, *COARSE))
    # a parabola through three points 0.5 GHz apart on a Q 3 resonance in dB
    assert found["s21_peak_ghz"] == pytest.approx(27.3, abs=0.02)
    ratio = np.array([26.5, 29.5]) / 27.3
    edges = 20 - 10 * np.log10(1 + 9 * (ratio - 1 / ratio) ** 2)
    assert found["s21_lo_db"] == pytest.approx(edges[0], abs=0.01)
    assert found["s21_hi_db"] == pytest.approx(edges[1], abs=0.01)


def test_peak_frequency_worst_in_both_orders(tmp_path):
    scc = np.broadcast_to(np.array([[0.5, 0.01], [0.1, 0.5]]), (len(FREQ), 2, 2))
    low = write_sparam4(tmp_path / "low.txt", FREQ, four_port(resonant_sdd(FREQ, 26.2, 22.0), scc))
    high = write_sparam4(tmp_path / "high.txt", FREQ, four_port(resonant_sdd(FREQ, 29.1, 18.0), scc))
    for files in ((low, high), (high, low)):
        found = figures(run_script("sparam_post.py", *files, *COARSE))
        assert found["s21_peak_ghz"] == pytest.approx(26.2, abs=0.02)
        assert found["s21_db"] == pytest.approx(figures(run_script("sparam_post.py", high, *COARSE))["s21_db"], abs=1e-9)


def test_peak_frequency_at_band_edge(tmp_path):
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", FREQ, amplifier())))
    assert found["s21_peak_ghz"] == pytest.approx(10.0)


def test_28_ghz_between_grid_points(tmp_path):
    freq = np.concatenate(([10e6], np.arange(1e9, 302e9, 2e9)))
    sdd = np.zeros((len(freq), 2, 2), dtype=complex)
    sdd[:, 1, 0] = 10 ** ((10 + 0.1 * freq / 1e9) / 20) * np.exp(-1j * freq / 1e10)
    sdd[:, 0, 1] = 0.01
    sdd[:, 0, 0] = sdd[:, 1, 1] = 0.2
    scc = np.broadcast_to(np.array([[0.5, 0.01], [0.1, 0.5]]), sdd.shape)
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", freq, four_port(sdd, scc, freq)), *COARSE))
    assert found["s21_db"] == pytest.approx(12.8, abs=1e-6)


def test_band_edges_between_grid_points(tmp_path):
    freq = np.array([10e6, 1e9, 26e9, 30e9, 60e9, 100e9, 300e9])
    stable, _ = textbook("stable")
    sdd = np.broadcast_to(stable, (len(freq), 2, 2)).copy()
    sdd[:, 0, 0] = 10 ** (np.array([-30, -30, -20, -12, -30, -30, -30]) / 20)
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", freq, four_port(sdd, stable, freq))))
    # linear in dB from -20 at 26 GHz to -12 at 30 GHz
    assert found["s11_db"] == pytest.approx(-14.0, abs=1e-6)
    assert found["s11_wide_db"] == pytest.approx(-13.0, abs=1e-6)


@pytest.mark.parametrize("spike, s11, s11_wide", [(29e9, -5.0, -5.0), (29.5e9, -20.0, -5.0), (30e9, -20.0, -20.0)])
def test_match_band_edges_inclusive(tmp_path, spike, s11, s11_wide):
    stable, _ = textbook("stable")
    sdd = np.broadcast_to(stable, (len(FREQ), 2, 2)).copy()
    sdd[:, 0, 0] = 0.1
    sdd[FREQ == spike, 0, 0] = 10 ** (-5 / 20)
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", FREQ, four_port(sdd, stable))))
    assert found["s11_db"] == pytest.approx(s11, abs=1e-6)
    assert found["s11_wide_db"] == pytest.approx(s11_wide, abs=1e-6)


def spiked_figures(tmp_path, spike):
    # a stable amplifier, potentially unstable in differential mode at one frequency
    stable, _ = textbook("stable")
    unstable, _ = textbook("potentially_unstable")
    sdd = np.broadcast_to(stable, (len(FREQ), 2, 2)).copy()
    sdd[FREQ == spike] = unstable
    return figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", FREQ, four_port(sdd, stable)), *COARSE))


@pytest.mark.parametrize("spike, low, high", [(1e9, 0.607, 1.195), (60e9, 0.607, 0.607),
                                              (60.5e9, 1.195, 0.607), (0.5e9, 1.195, 1.195)])
def test_stability_band_edges_inclusive(tmp_path, spike, low, high):
    found = spiked_figures(tmp_path, spike)
    assert found["k_dm"] == pytest.approx(low, abs=1e-3)
    assert found["k_dm_hi"] == pytest.approx(high, abs=1e-3)
    assert found["k_cm"] == pytest.approx(1.195, abs=1e-3)


@pytest.mark.parametrize("spike, lowest, top", [(10e6, 0.607, 1.195), (1e9, 0.607, 1.195), (1.5e9, 1.195, 1.195),
                                                (100e9, 1.195, 0.607), (300e9, 1.195, 0.607), (298e9, 1.195, 0.607)])
def test_outer_bands_edges_inclusive(tmp_path, spike, lowest, top):
    # The sweep starts at the low band's own edge and ends at the top band's, so a least there stands.
    found = spiked_figures(tmp_path, spike)
    assert found["k_dm_lo"] == pytest.approx(lowest, abs=1e-3)
    assert found["k_dm_vhi"] == pytest.approx(top, abs=1e-3)
    assert found["mu_cm_lo"] == pytest.approx(found["mu_cm_vhi"], rel=1e-9)


# SWEEP ENDS

def test_least_on_last_point_inside_band(tmp_path):
    # amplifier() has its least mu_dm at its last point; cut at 200 GHz, that point is inside 100 to 300 GHz
    keep = FREQ <= 200e9
    path = write_sparam4(tmp_path / "sp.txt", FREQ[keep], amplifier()[keep])
    message = assert_fails(run_script("sparam_post.py", path), "mu_dm_vhi", "last point", "2e+11")
    assert "_lo" not in message and "mu_dm_hi" not in message


def test_least_on_last_point_at_band_edge(tmp_path):
    s = amplifier()
    found = figures(run_script("sparam_post.py", write_sparam4(tmp_path / "sp.txt", FREQ, s)))
    assert found["mu_dm_vhi"] == pytest.approx(rf.edwards_mu(rf.mixed_mode(s)[0])[-1], rel=1e-9)


def test_least_on_first_point_inside_band(tmp_path):
    stable, _ = textbook("stable")
    unstable, _ = textbook("potentially_unstable")
    freq = FREQ[1:]  # from 100 MHz
    sdd = np.broadcast_to(stable, (len(freq), 2, 2)).copy()
    sdd[0] = unstable
    path = write_sparam4(tmp_path / "sp.txt", freq, four_port(sdd, stable, freq))
    message = assert_fails(run_script("sparam_post.py", path), "k_dm_lo", "mu_dm_lo", "first point", "1e+08")
    assert "vhi" not in message


def test_least_inside_band_short_sweep_needs(tmp_path):
    # least away from the sweep end: the band is still not covered
    stable, _ = textbook("stable")
    unstable, _ = textbook("potentially_unstable")
    keep = FREQ <= 200e9
    sdd = np.broadcast_to(stable, (len(FREQ), 2, 2)).copy()
    sdd[FREQ == 150e9] = unstable
    path = write_sparam4(tmp_path / "sp.txt", FREQ[keep], four_port(sdd, stable)[keep])
    assert_fails(run_script("sparam_post.py", path, *COARSE), "k_dm_vhi", "needs")


def test_sweep_end_case_fails(tmp_path):
    run_ngspice(tmp_path, "sparam_sweep_end.cir")
    assert_fails(run_script("sparam_post.py", "sp_wide.txt,sp.txt", folder=tmp_path), "mu_dm_vhi", "last point")


def test_sweep_end_case_swept_past_band(tmp_path):
    run_ngspice(tmp_path, "sparam_sweep_end.cir", [("sp dec 10 10e6 200e9", "sp dec 10 10e6 320e9")])
    found = figures(run_script("sparam_post.py", "sp_wide.txt,sp.txt", "--fine-ghz", "40", folder=tmp_path))
    # mu of a matched pad is its loss, which falls with frequency here
    assert 1 < found["mu_dm_vhi"] < found["mu_dm_hi"] < found["mu_dm"] < found["mu_dm_lo"] < 2


# NARROW DIP ABOVE 100 GHZ
# The case runs the bench's own sweeps on a pad whose output turns negative over a fraction of a
# GHz between two log points (design review, P1).

DIP_SWEEPS = [("BENCHES", str(ROOT / "benches"))]
DIP_FILES = "sparam_dip_wide.txt,sparam_dip.txt,sparam_dip_fine*.txt"


def test_narrow_dip_case_fails(tmp_path):
    run_ngspice(tmp_path, "sparam_narrow_dip.cir", DIP_SWEEPS)
    found = figures(run_script("sparam_post.py", DIP_FILES, folder=tmp_path))
    assert found["mu_dm_vhi"] < 1 and found["k_dm_vhi"] < 1


def test_narrow_dip_hidden_by_log_sweep(tmp_path):
    # read as if the log grid were fine, the dip falls between points
    run_ngspice(tmp_path, "sparam_narrow_dip.cir", DIP_SWEEPS)
    found = figures(run_script("sparam_post.py", "sparam_dip_wide.txt,sparam_dip.txt", "--fine-ghz", "10",
                               folder=tmp_path))
    assert found["mu_dm_vhi"] > 1.5


def test_narrow_dip_without_fine_sweep_refused(tmp_path):
    run_ngspice(tmp_path, "sparam_narrow_dip.cir", DIP_SWEEPS)
    assert_fails(run_script("sparam_post.py", "sparam_dip_wide.txt,sparam_dip.txt", folder=tmp_path),
                 "mu_dm_vhi", "no fine sweep resolved")


def test_tagged_form_figures(tmp_path):
    # a tag prints its own forms' K and mu beside the worst over all forms
    run_ngspice(tmp_path, "sparam_narrow_dip.cir", DIP_SWEEPS)
    pad = write_sparam4(tmp_path / "pad.txt", FREQ, amplifier())
    found = figures(run_script("sparam_post.py", f"{pad}", f"dip={DIP_FILES}", *COARSE, folder=tmp_path))
    assert found["mu_dm_vhi_dip"] == found["mu_dm_vhi"] < 1
    assert "mu_dm_vhi_pad" not in found


# WIDE AND FINE SWEEPS

WIDE = np.logspace(7, np.log10(320e9), 91)
FINE = np.arange(41) * 0.5e9 + 20e9  # 20 to 40 GHz


def test_fine_sweep_replaces_wide_one(tmp_path):
    # different circuits in the two files show which one each figure reads
    wide = write_sparam4(tmp_path / "wide.txt", WIDE, amplifier(WIDE, gm=0.05))
    fine = write_sparam4(tmp_path / "fine.txt", FINE, amplifier(FINE, gm=0.11))
    found = figures(run_script("sparam_post.py", f"{wide},{fine}"))
    fine_sdd = rf.mixed_mode(amplifier(FINE, gm=0.11))[0]
    wide_sdd = rf.mixed_mode(amplifier(WIDE, gm=0.05))[0]
    assert found["s21_db"] == pytest.approx(rf.to_db(fine_sdd[FINE == 28e9, 1, 0])[0], abs=1e-9)
    table = rf.read_wrdata(str(wide), ("frequency",))
    least = rf.band_values(table, rf.edwards_mu(wide_sdd), 100e9, 300e9, "mu").min()
    assert found["mu_dm_vhi"] == pytest.approx(least, rel=1e-9)
    # the wide sweep alone has no point at 28 GHz
    alone = figures(run_script("sparam_post.py", wide))
    assert alone["s21_db"] != pytest.approx(found["s21_db"], abs=0.5)


def test_merged_sweep_order(tmp_path):
    table_wide = write_sparam4(tmp_path / "wide.txt", WIDE, amplifier(WIDE))
    table_fine = write_sparam4(tmp_path / "fine.txt", FINE, amplifier(FINE))
    merged = rf.merge_sweeps([rf.read_wrdata(str(path), ("frequency",)) for path in (table_wide, table_fine)])
    outside = WIDE[(WIDE < 20e9) | (WIDE > 40e9)]
    assert np.allclose(merged.x, np.sort(np.concatenate((outside, FINE))), rtol=1e-11)
    assert np.all(np.diff(merged.x) > 0)
    assert merged.column("s_2_1")[merged.x == 28e9] == pytest.approx(amplifier(np.array([28e9]))[0, 1, 0], rel=1e-11)


def test_fine_sweep_outside_wide_one(tmp_path):
    wide = write_sparam4(tmp_path / "wide.txt", WIDE, amplifier(WIDE))
    fine = write_sparam4(tmp_path / "fine.txt", FINE, amplifier(FINE))
    assert_fails(run_script("sparam_post.py", f"{fine},{wide}"), "wide.txt", "runs outside")


def test_fine_sweep_missing_column(tmp_path):
    wide = write_sparam4(tmp_path / "wide.txt", WIDE, amplifier(WIDE))
    s = amplifier(FINE)
    columns = [(f"S_{r + 1}_{c + 1}", s[:, r, c]) for r in range(4) for c in range(4) if (r, c) != (0, 3)]
    fine = write_wrdata(tmp_path / "fine.txt", "frequency", FINE, columns)
    assert_fails(run_script("sparam_post.py", f"{wide},{fine}"), "fine.txt", "columns differ")


def test_fine_sweep_missing_file(tmp_path):
    write_sparam4(tmp_path / "wide.txt", WIDE, amplifier(WIDE))
    assert_fails(run_script("sparam_post.py", "wide.txt,gone.txt", folder=tmp_path), "gone.txt", "missing")


# NGSPICE PAD

def test_ngspice_pad(tmp_path):
    run_ngspice(tmp_path, "sparam_pad.cir")
    found = figures(run_script("sparam_post.py", "sp_wide.txt,sp.txt", folder=tmp_path))
    # matched pad of loss L: K = (L^2 + 1) / 2L and mu = L; series arms alone give K = mu = 1
    assert found["s21_db"] == pytest.approx(-10 * np.log10(2), abs=1e-6)
    assert found["s12_db"] == pytest.approx(-10 * np.log10(2), abs=1e-6)
    assert found["s11_db"] < -60
    assert found["k_dm"] == pytest.approx(1.25, abs=1e-6)
    assert found["mu_dm"] == pytest.approx(2.0, abs=1e-6)
    assert found["k_cm"] == pytest.approx(1.0, abs=1e-6)
    assert found["mu_cm"] == pytest.approx(1.0, abs=1e-6)
    for name in ("k_dm", "mu_dm"):
        for band in ("_lo", "_hi", "_vhi"):
            assert found[name + band] == pytest.approx(found[name], abs=1e-6)
    # the linear sweep alone stops at 1 and 100 GHz
    assert_fails(run_script("sparam_post.py", "sp.txt", folder=tmp_path), "sp.txt")


def test_ngspice_pad_ports_in_both_orders(tmp_path):
    run_ngspice(tmp_path, "sparam_pad.cir")
    reference = figures(run_script("sparam_post.py", "sp_wide.txt,sp.txt", folder=tmp_path))
    swap = [("portnum=1", "portnum=x"), ("portnum=3", "portnum=1"), ("portnum=x", "portnum=3"),
            ("portnum=2", "portnum=y"), ("portnum=4", "portnum=2"), ("portnum=y", "portnum=4")]
    run_ngspice(tmp_path, "sparam_pad.cir", swap)
    again = figures(run_script("sparam_post.py", "sp_wide.txt,sp.txt", "--ports", "outp,outn,inp,inn", folder=tmp_path))
    for name in reference:
        assert again[name] == pytest.approx(reference[name], abs=1e-6), name


# FAILURES

@pytest.mark.parametrize("low, high, words", [(0.5e9, 300e9, ("k_dm_lo", "needs")), (10e6, 55e9, ("s21_peak_ghz", "needs")),
                                              (28.5e9, 300e9, ("s21_db", "needs")),
                                              (1e9, 60e9, ("mu_dm_hi", "last point", "mu_dm_lo", "first point"))])
def test_band_not_covered(tmp_path, low, high, words):
    # K and mu of amplifier() fall with frequency, so a sweep that stops inside a band of theirs
    # has its least on that end; a band with no point inside is not covered
    keep = (FREQ >= low) & (FREQ <= high)
    path = write_sparam4(tmp_path / "sp.txt", FREQ[keep], amplifier()[keep])
    assert_fails(run_script("sparam_post.py", path), *words)


def test_one_bad_file_fails_all(tmp_path):
    good = write_sparam4(tmp_path / "good.txt", FREQ, amplifier())
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text()[:-40])
    assert_fails(run_script("sparam_post.py", good, bad), "bad.txt", "truncated")


def test_missing_file(tmp_path):
    good = write_sparam4(tmp_path / "good.txt", FREQ, amplifier())
    assert_fails(run_script("sparam_post.py", "good.txt", "gone.txt", folder=tmp_path), "gone.txt", "missing")


def test_run_folder_from_environment(tmp_path):
    write_sparam4(tmp_path / "good.txt", FREQ, amplifier())
    assert "s21_db" in figures(run_script("sparam_post.py", "good.txt", folder=tmp_path))


def test_missing_vector(tmp_path):
    s = amplifier()
    columns = [(f"S_{r + 1}_{c + 1}", s[:, r, c]) for r in range(4) for c in range(4) if (r, c) != (2, 1)]
    path = write_wrdata(tmp_path / "sp.txt", "frequency", FREQ, columns)
    assert_fails(run_script("sparam_post.py", path), "s_3_2", "missing")


def test_bad_port_order(tmp_path):
    path = write_sparam4(tmp_path / "sp.txt", FREQ, amplifier())
    result = run_script("sparam_post.py", path, "--ports", "inp,inp,outp,outn")
    assert result.returncode != 0 and "inp,inp" in result.stderr


def test_sweeps_keep_clear_of_step_counter():
    # step_sparam counts its gain states in the vector k round each inclusion of the sweeps
    text = (ROOT / "benches" / "sparam_sweeps.inc").read_text()
    assert not re.search(r"^\s*let k\b", text, re.M)
    assert "let k = k + 1" in (ROOT / "benches" / "step_sparam.sp").read_text()
