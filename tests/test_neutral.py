import numpy as np
import pytest

from conftest import assert_fails, figures, run_script, write_wrdata

FF = 1e-15
CF = 20 * FF
DCF = np.array([-19, -14, -10, -6, -3, -1, 0.5, 3, 6, 10, 15]) * FF
STEPS = [7, -3, 12, 0, 4, 1, 9, 2, 5, -8, 30]  # file numbers, not in C order
FREQ = np.concatenate(([0.5e9], np.arange(1, 61) * 1e9, [80e9]))


def write_sweep(folder, prefix, c_opt, c_over, c_under, dcf=DCF, freq=FREQ, steps=STEPS, cf=CF):
    in_band = (freq >= 1e9) & (freq <= 60e9)
    # excess conductance, least (zero) at 20 GHz, negative outside the band
    excess = np.where(in_band, 1e-3 * (freq / 20e9 - 1) ** 2, -1.0)
    for step, delta in zip(steps, dcf):
        c = cf + delta

        # reverse: |a (C - c_f) + j b| has its least value at c_f, which moves off 28 GHz
        c_f = c_opt + (freq - 28e9) * 1e-26
        vd = 1e13 * (c - c_f) + 0.02j
        vcm = 0.5 + 0.1j
        write_wrdata(folder / f"{prefix}_rev_{step}.txt", "frequency", freq,
                     [("vbp", vcm + vd / 2), ("vbn", vcm - vd / 2), ("dcf", np.full(len(freq), delta))])

        # forward: Re(Id/Vd) = g(C) + excess
        g = 1e-2 * min(c_over - c, c - c_under) / FF
        vd = (0.8 - 0.3j) * (1 + freq / 1e11)
        current = (g + excess + 2j * np.pi * freq * 50 * FF) * vd
        icm = 1e-3 * (1 + 1j)
        write_wrdata(folder / f"{prefix}_fwd_{step}.txt", "frequency", freq,
                     [("dcf", np.full(len(freq), delta)), ("vbp", 0.1 + vd / 2), ("vbn", 0.1 - vd / 2),
                      ("ibp", icm + current), ("ibn", icm - current)])


def expected(c_opt, c_over, c_under, cf=CF):
    return (100 * (c_over - c_opt) / c_opt, 100 * (c_opt - c_under) / c_opt, 100 * (cf - c_opt) / c_opt)


def run(folder, *prefixes, cf="20f"):
    args = ["--cf", cf]
    for prefix in prefixes:
        args += ["--prefix", prefix]
    return run_script("neutral_post.py", *args, folder=folder)


def test_one_cf_for_each_pair(tmp_path):
    write_sweep(tmp_path, "neut1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    write_sweep(tmp_path, "neut2", 10.4 * FF, 13.1 * FF, 6.6 * FF, dcf=DCF / 2, cf=CF / 2)
    one = expected(21.3 * FF, 27.7 * FF, 12.2 * FF)
    two = expected(10.4 * FF, 13.1 * FF, 6.6 * FF, cf=CF / 2)
    found = figures(run_script("neutral_post.py", "--cf", "20f", "--prefix", "neut1", "--cf", "10f", "--prefix", "neut2",
                               folder=tmp_path))
    assert found["offset_neut1_pct"] == pytest.approx(one[2], abs=1e-3)
    assert found["offset_neut2_pct"] == pytest.approx(two[2], abs=1e-3)
    assert found["margin_neut2_pct"] == pytest.approx(two[0], abs=1e-3)
    assert found["margin_under_neut2_pct"] == pytest.approx(two[1], abs=1e-3)
    result = run_script("neutral_post.py", "--cf", "20f", "--cf", "10f", "--cf", "5f", "--prefix", "neut1",
                        "--prefix", "neut2", folder=tmp_path)
    assert result.returncode != 0 and "once for each" in result.stderr


# MARGINS

def test_margins(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    found = figures(run(tmp_path, "q1"))
    margin, under, offset = expected(21.3 * FF, 27.7 * FF, 12.2 * FF)
    assert found["margin_q1_pct"] == pytest.approx(margin, abs=1e-3)
    assert found["margin_under_q1_pct"] == pytest.approx(under, abs=1e-3)
    assert found["offset_q1_pct"] == pytest.approx(offset, abs=1e-3)
    assert found["margin_pct"] == found["margin_q1_pct"]
    assert found["margin_under_pct"] == found["margin_under_q1_pct"]


def test_cf_as_plain_number(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    assert figures(run(tmp_path, "q1", cf="2e-14")) == figures(run(tmp_path, "q1"))


def test_worst_over_pairs_in_both_orders(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 25.1 * FF, 12.2 * FF)
    write_sweep(tmp_path, "q2", 19.6 * FF, 28.4 * FF, 15.5 * FF)
    one = expected(21.3 * FF, 25.1 * FF, 12.2 * FF)
    two = expected(19.6 * FF, 28.4 * FF, 15.5 * FF)
    assert one[0] < two[0] and one[1] > two[1]
    for order in (("q1", "q2"), ("q2", "q1")):
        found = figures(run(tmp_path, *order))
        assert found["margin_q1_pct"] == pytest.approx(one[0], abs=1e-3)
        assert found["margin_q2_pct"] == pytest.approx(two[0], abs=1e-3)
        assert found["margin_pct"] == pytest.approx(one[0], abs=1e-3)
        assert found["margin_under_pct"] == pytest.approx(two[1], abs=1e-3)


def test_under_onset_below_the_sweep(tmp_path):
    dcf = DCF.copy()
    dcf[0] = -19.5 * FF
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, -5 * FF, dcf=dcf)
    assert figures(run(tmp_path, "q1"))["margin_under_q1_pct"] == pytest.approx(100.0)


# FAILURES

def test_sweep_not_low_enough(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, -5 * FF)
    assert_fails(run(tmp_path, "q1"), "widen")


def test_no_over_onset(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 40 * FF, 12.2 * FF)
    assert_fails(run(tmp_path, "q1"), "no over-neutralization onset")


def test_no_over_onset_as_a_bound(tmp_path):
    # With --bound-over the sweep's top stands for the onset, flagged, and other pairs are unchanged.
    write_sweep(tmp_path, "q1", 21.3 * FF, 40 * FF, 12.2 * FF)
    write_sweep(tmp_path, "q2", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    found = figures(run_script("neutral_post.py", "--bound-over", "--cf", "20f", "--prefix", "q1",
                               "--prefix", "q2", folder=tmp_path))
    top = CF + DCF.max()
    assert found["margin_q1_pct"] == pytest.approx(100 * (top - 21.3 * FF) / (21.3 * FF), abs=1e-3)
    assert found["over_bound_q1"] == 1 and found["over_bound_q2"] == 0
    assert found["margin_q2_pct"] == pytest.approx(expected(21.3 * FF, 27.7 * FF, 12.2 * FF)[0], abs=1e-3)
    assert found["margin_pct"] == found["margin_q2_pct"]


def test_least_transfer_at_sweep_end(tmp_path):
    write_sweep(tmp_path, "q1", 36 * FF, 45 * FF, 12.2 * FF)
    assert_fails(run(tmp_path, "q1"), "sweep end")


def test_negative_at_optimum(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 20.0 * FF, 12.2 * FF)
    assert_fails(run(tmp_path, "q1"), "already negative")


def test_missing_reverse_file(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    (tmp_path / "q1_rev_4.txt").unlink()
    assert_fails(run(tmp_path, "q1"), "step 4", "no rev file")


def test_no_files(tmp_path):
    assert_fails(run(tmp_path, "q9"), "q9", "0 steps")


def test_dcf_differs(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    path = tmp_path / "q1_rev_4.txt"
    lines = path.read_text().splitlines()
    lines[1:] = [line[:-19] + " 9.999999999999e-16" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path, "q1"), "dcf differs")


def test_band_not_covered(tmp_path):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF, freq=np.arange(1, 51) * 1e9)
    assert_fails(run(tmp_path, "q1"), "needs")


@pytest.mark.parametrize("damage, word", [(lambda text: text[:-30], "truncated"),
                                          (lambda text: text.replace("e+10", "e+1O", 1), "garbled")])
def test_damaged_step(tmp_path, damage, word):
    write_sweep(tmp_path, "q1", 21.3 * FF, 27.7 * FF, 12.2 * FF)
    path = tmp_path / "q1_fwd_9.txt"
    path.write_text(damage(path.read_text()))
    assert_fails(run(tmp_path, "q1"), "q1_fwd_9.txt", word)
