import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import lna_model as lm
import model_bench as mb
import rfmeas as rf
from conftest import CASES, ROOT, write_sparam4, write_wrdata

F = np.linspace(20e9, 36e9, 161)

# SYNTHETIC AMPLIFIER
# Ports and gain of the model's own form, in the range the transistors gave at tt.
PORT_IN = {"g": 1e-6, "c": 58e-15, "r1": 17.3, "f1": 22.0e9, "q1": 9.4, "r2": 159.0, "f2": 32.2e9, "q2": 1.9}
PORT_OUT = {"g": 1e-6, "c": 34e-15, "r1": 44.6, "f1": 25.5e9, "q1": 5.9, "r2": 227.0, "f2": 30.6e9, "q2": 2.0}
GAIN = {"gm": 1.35, "f1": 22.4e9, "q1": 8.4, "f2": 26.4e9, "q2": 5.8, "f3": 32.5e9, "q3": 3.4, "tap": 3e-12}
NF_DB = 2.7
A3 = -150.0  # 1/V^2
VSAT2 = 0.13  # V, near the tt fit
P1DB_STEP_DB = 2.0


def synthetic(gm=GAIN["gm"], tap=GAIN["tap"]):
    gain = dict(GAIN, gm=gm, tap=tap)
    return {"in": dict(PORT_IN), "out": dict(PORT_OUT), "gain": gain}


def single_ended(sdd):
    # matched common mode; S = M^T diag(Sdd, 0) M
    smm = np.zeros((len(sdd), 4, 4), dtype=complex)
    smm[:, :2, :2] = sdd
    return rf.MIXED.T @ smm @ rf.MIXED


def time_grid(duration, seed, step=0.5e-12):
    # uneven steps, as a transient with step control gives
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, int(duration / step * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < duration], duration)


def two_tone_wave(model, a3, pav_dbm, seed, a5=0.0):
    # port tones through a memoryless cubic (and fifth order, in the third-order products
    # alone), then the model's own vout/vin for each product
    # 0.25 ps steps keep the record's residue near -100 dBc, as ngspice's records have it
    t = time_grid(1.5e-9, seed, step=0.25e-12)
    f1, f2 = lm.TONES
    zin = 1 / lm.port_admittance(model["in"], np.array(lm.TONES))
    ports = mb.emf(pav_dbm) * zin / (zin + lm.Z0)
    p1, p2 = ports
    products = {
        f1: p1 + 0.75 * a3 * (abs(p1) ** 2 * p1 + 2 * abs(p2) ** 2 * p1),
        f2: p2 + 0.75 * a3 * (abs(p2) ** 2 * p2 + 2 * abs(p1) ** 2 * p2),
        2 * f1 - f2: p1 * p1 * np.conj(p2) * (0.75 * a3 + a5 * (1.25 * abs(p1) ** 2 + 1.875 * abs(p2) ** 2)),
        2 * f2 - f1: p2 * p2 * np.conj(p1) * (0.75 * a3 + a5 * (1.25 * abs(p2) ** 2 + 1.875 * abs(p1) ** 2)),
    }
    vp = np.real(p1 * np.exp(2j * math.pi * f1 * t) + p2 * np.exp(2j * math.pi * f2 * t))
    vout = np.zeros_like(t)
    for freq, phasor in products.items():
        vout += np.real(phasor * lm.voltage_gain(model, freq) * np.exp(2j * math.pi * freq * t))
    return t, vp, vout


def one_db_point(model, a3, vsat2):
    # available power of the model's own 1 dB point at 28 GHz, by bisection on the describing function
    divider = lm.port_divider(model["in"])
    low, high = -60.0, 20.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if lm.describing_gain(a3, vsat2, mb.emf(middle) * divider) >= 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def write_compression(folder, model, a3, vsat2, centre_dbm, alpha=lm.ALPHA):
    # single-tone records as transistor_p1db leaves them, -40 dBm and four drives 2 dB apart
    divider = lm.port_divider(model["in"])
    gain = abs(lm.voltage_gain(model, lm.F0))
    levels = [mb.REFERENCE_DBM] + [centre_dbm + step * P1DB_STEP_DB for step in (-1.5, -0.5, 0.5, 1.5)]
    for k, level in enumerate(levels):
        t = time_grid(1.2e-9, seed=10 + k)
        amplitude = mb.emf(level)
        vs = amplitude * np.cos(2 * math.pi * lm.F0 * t)
        port = amplitude * divider
        vout = gain * lm.describing_gain(a3, vsat2, port, alpha) * port * np.cos(2 * math.pi * lm.F0 * t + 1.0)
        write_wrdata(folder / f"fit_p1db_{level:+.2f}dbm.txt", "time", t, [("vs", vs), ("vout", vout), ("tstop", t[-1] + 0 * t)])
    return levels


def write_results(folder, model, a3=A3, nf_db=NF_DB, vsat2=VSAT2):
    sdd = lm.model_s(model, F)
    write_sparam4(folder / "fit_sp.txt", F, single_ended(sdd))
    onoise = np.sqrt((10 ** (nf_db / 10) - 1) * rf.BOLTZMANN * rf.T0 * lm.Z0 * np.abs(sdd[:, 1, 0]) ** 2)
    write_wrdata(folder / "fit_noise.txt", "frequency", F, [("onoise_spectrum", onoise)])
    for k, level in enumerate(mb.TWO_TONE_DBM):
        t, vp, vout = two_tone_wave(model, a3, level, seed=k)
        write_wrdata(folder / f"fit_tt_{k}.txt", "time", t, [("vp", vp), ("vout", vout)])
    curve_a3 = a3 if a3 < 0 else A3  # an expansive a3 has no bounded curve to compress
    write_compression(folder, model, curve_a3, vsat2, one_db_point(model, curve_a3, vsat2))
    return sdd


def s21_at_f0(model):
    return complex(lm.model_s(model, lm.F0)[1, 0])


# LINEAR FIT

@pytest.mark.parametrize("gm", [GAIN["gm"], -GAIN["gm"], 2 * GAIN["gm"]])
def test_fit_gives_back_s21(gm):
    truth = synthetic(gm=gm)
    model, quality = lm.fit_linear(F, lm.model_s(truth, F))
    fitted, wanted = s21_at_f0(model), s21_at_f0(truth)
    # magnitude and phase at 28 GHz, so a factor 2 or a swapped sign can't pass
    assert abs(fitted) == pytest.approx(abs(wanted), rel=1e-6)
    assert abs(np.angle(fitted / wanted)) < math.radians(1)
    assert quality["s21_channel_error_db"] < 0.3
    assert quality["s11_error_db"] < 0.3 and quality["s22_error_db"] < 0.3
    assert math.copysign(1, model["gain"]["gm"]) == math.copysign(1, gm)


def test_gm_is_least_squares_over_the_channel():
    # a ripple with its crest at 28 GHz: the fitted S21 misses by nothing on average over the
    # channel in dB, and so misses the crest, where a gm pinned at 28 GHz would not
    truth = synthetic()
    sdd = lm.model_s(truth, F)
    sdd[:, 1, 0] *= 1 + 0.04 * np.cos(2 * math.pi * (F - lm.F0) / 2e9)
    model, _ = lm.fit_linear(F, sdd)
    channel = (F >= lm.CHANNEL[0]) & (F <= lm.CHANNEL[1])
    miss_db = rf.to_db(np.abs(lm.model_s(model, F)[:, 1, 0])) - rf.to_db(np.abs(sdd[:, 1, 0]))
    assert abs(np.mean(miss_db[channel])) < 1e-9
    at_f0 = int(np.argmin(np.abs(F - lm.F0)))
    assert abs(miss_db[at_f0]) > 0.01


def test_fit_needs_the_band():
    inside = F <= 30e9
    with pytest.raises(rf.MeasureError, match="needs"):
        lm.fit_linear(F[inside], lm.model_s(synthetic(), F[inside]))


# NOISE AND A3

@pytest.mark.parametrize("a3", [A3, 2 * A3])
def test_fit_gives_back_a3_and_noise(tmp_path, a3):
    write_results(tmp_path, synthetic(), a3=a3)
    fit = mb.fit_from_results(tmp_path)
    assert fit["a3"] == pytest.approx(a3, rel=0.02)
    assert fit["nf_db"] == pytest.approx(NF_DB, abs=1e-3)
    card = lm.read_model_card(fit["card"])
    assert card["a3"] == pytest.approx(fit["a3"], rel=1e-8)
    assert card["gm"] == pytest.approx(fit["values"]["gm"], rel=1e-8)


def test_expansive_a3_is_refused(tmp_path):
    write_results(tmp_path, synthetic(), a3=-A3)
    with pytest.raises(rf.MeasureError, match="expansive"):
        mb.fit_from_results(tmp_path)


def test_a3_needs_low_drive(tmp_path):
    # a fifth-order term that dominates the upper drive bends the IM3 slope
    write_results(tmp_path, synthetic())
    model = synthetic()
    t, vp, vout = two_tone_wave(model, A3 * 8, mb.TWO_TONE_DBM[1], seed=1)
    write_wrdata(tmp_path / "fit_tt_1.txt", "time", t, [("vp", vp), ("vout", vout)])
    with pytest.raises(rf.MeasureError, match="not low"):
        mb.fit_from_results(tmp_path)


# TWO-TONE DRIVE
# The model bench steps its two-tone pair down 6 dB at a time until IM3 rises 3 dB/dB.

def fifth_order(model, ratio, pav_dbm, a3=A3):
    # a5 whose share of IM3 is ratio times the cubic's at pav_dbm a tone
    zin = 1 / lm.port_admittance(model["in"], lm.F0)
    port = abs(mb.emf(pav_dbm) * zin / (zin + lm.Z0))
    return ratio * 0.75 * a3 / (25 / 8 * port ** 2)


def pair_writer(folder, model, a3=A3, a5=0.0):
    written = []

    def write(pair, step):
        written.append(tuple(pair))
        for k, level in enumerate(pair):
            t, vp, vout = two_tone_wave(model, a3, level, seed=k, a5=a5)
            write_wrdata(folder / f"fit_tt_{k}.txt", "time", t, [("vp", vp), ("vout", vout)])
    return write, written


def test_two_tone_steps_down(tmp_path):
    # fifth order worth half the cubic at -36 dBm bends the first pair (3.4 dB/dB), a quarter as much at the next
    model = synthetic()
    write_results(tmp_path, model)
    write, written = pair_writer(tmp_path, model, a5=fifth_order(model, 0.5, -36.0))
    write(mb.TWO_TONE_DBM, 0)
    pair, records, over = mb.two_tone_pair(tmp_path, {}, first_ran=True, run_pair=write)
    assert written == [(-42.0, -36.0), (-48.0, -42.0)]
    assert pair == (-48.0, -42.0)
    assert all(abs(slope - 3) <= lm.SLOPE_LIMIT for slope in lm.im3_slopes(records))
    assert over > mb.RESIDUE_MARGIN_DB


def test_two_tone_first_pair_kept(tmp_path):
    model = synthetic()
    write_results(tmp_path, model)
    write, written = pair_writer(tmp_path, model)
    pair, _, _ = mb.two_tone_pair(tmp_path, {}, first_ran=True, run_pair=write)
    assert pair == mb.TWO_TONE_DBM and written == []


def test_two_tone_steps_run_out(tmp_path):
    # still bent at the last pair, -60 and -54 dBm, with a cubic strong enough to stand clear
    # of the record's residue there
    model = synthetic()
    write_results(tmp_path, model)
    write, written = pair_writer(tmp_path, model, a3=16 * A3, a5=fifth_order(model, 0.5, -54.0, 16 * A3))
    write(mb.TWO_TONE_DBM, 0)
    with pytest.raises(rf.MeasureError, match="after 3 steps down"):
        mb.two_tone_pair(tmp_path, {}, first_ran=True, run_pair=write)
    assert len(written) == 1 + mb.TWO_TONE_STEPS


def test_two_tone_under_residue_fails(tmp_path):
    # a cubic so weak that IM3 sinks into the record's residue
    model = synthetic()
    write_results(tmp_path, model)
    write, _ = pair_writer(tmp_path, model, a3=A3 * 1e-9)
    write(mb.TWO_TONE_DBM, 0)
    with pytest.raises(rf.MeasureError, match="residue"):
        mb.two_tone_pair(tmp_path, {}, first_ran=True, run_pair=write)


# COMPRESSION

@pytest.mark.parametrize("vsat2", [VSAT2, 2 * VSAT2])
def test_vsat2_fitted_back(vsat2):
    # exact 1 dB amplitude of a known curve gives its vsat2 back
    model = synthetic()
    amplitude = mb.emf(one_db_point(model, A3, vsat2)) * lm.port_divider(model["in"])
    assert lm.fit_vsat2(A3, amplitude) == pytest.approx(vsat2, rel=1e-4)


@pytest.mark.parametrize("vsat2", [VSAT2, 2 * VSAT2])
def test_fit_gives_back_vsat2_from_records(tmp_path, vsat2):
    # through the single-tone records, read at 2 dB steps as the bench reads them
    write_results(tmp_path, synthetic(), vsat2=vsat2)
    fit = mb.fit_from_results(tmp_path)
    assert fit["ip1db"] == pytest.approx(one_db_point(synthetic(), A3, vsat2), abs=0.15)
    assert fit["vsat2"] == pytest.approx(vsat2, rel=0.1)
    card = lm.read_model_card(fit["card"])
    assert card["vsat2"] == pytest.approx(fit["vsat2"], rel=1e-8)
    assert card["alpha"] == lm.ALPHA
    # the fitted curve keeps the fitted cubic
    vsat1 = lm.vsat1_from(fit["a3"], fit["vsat2"])
    assert -(lm.ALPHA / vsat1 ** 2 + (1 - lm.ALPHA) / fit["vsat2"] ** 2) / 3 == pytest.approx(fit["a3"], rel=1e-9)


@pytest.mark.parametrize("shift_db, where", [(-8.0, "earlier"), (45.0, "later")])
def test_unplaceable_1db_point_fails(tmp_path, shift_db, where):
    # records of a plain tanh that compresses 8 dB before the fitted a3 allows, or 45 dB after
    # the latest vsat2 of the search
    model = synthetic()
    plain = lm.tanh_limit(A3) * 10 ** (shift_db / 20)
    single = one_db_point(model, A3, lm.vsat2_least(A3) * 1.000001)
    write_results(tmp_path, model)
    for path in tmp_path.glob("fit_p1db_*dbm.txt"):
        path.unlink()
    write_compression(tmp_path, model, -1 / (3 * plain ** 2), 1.0, single + shift_db, alpha=1.0)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--fit", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "can't place the 1 dB point" in run.stderr and where in run.stderr and " = " not in run.stdout


def test_missing_compression_records_fail(tmp_path):
    write_results(tmp_path, synthetic())
    (tmp_path / "fit_p1db_-40.00dbm.txt").unlink()
    with pytest.raises(rf.MeasureError, match="compression records missing"):
        mb.fit_from_results(tmp_path)


# BROKEN RESULTS

@pytest.mark.parametrize("name", ["fit_sp.txt", "fit_noise.txt", "fit_tt_1.txt"])
def test_missing_result_fails(tmp_path, name):
    write_results(tmp_path, synthetic())
    (tmp_path / name).unlink()
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--fit", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr and " = " not in run.stdout


@pytest.mark.parametrize("damage", ["truncate", "text"])
@pytest.mark.parametrize("name", ["fit_sp.txt", "fit_tt_0.txt"])
def test_garbled_result_fails(tmp_path, name, damage):
    write_results(tmp_path, synthetic())
    path = tmp_path / name
    text = path.read_text()
    if damage == "truncate":
        text = text[: len(text) // 2]
    else:
        lines = text.splitlines()
        fields = lines[5].split()
        fields[1] = "nan_here"
        lines[5] = " " + " ".join(fields)
        text = "\n".join(lines) + "\n"
    path.write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--fit", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert ("truncated" in run.stderr or "garbled" in run.stderr) and " = " not in run.stdout


def test_garbled_model_card_fails(tmp_path):
    path = tmp_path / "model.inc"
    path.write_text((CASES / "model_card_garbled.inc").read_text())
    with pytest.raises(rf.MeasureError, match="garbled"):
        lm.read_model_card(path)


# COMPILED MODEL

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("osdi") / "lna.osdi"
    run = subprocess.run([openvaf, str(ROOT / "model" / "lna.va"), "-o", str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return path


def test_compiled_model_follows_its_equations(tmp_path, osdi):
    # S21, NF and IM3 of the compiled model in ngspice against the fit's own formulas
    write_results(tmp_path, synthetic())
    fit = mb.fit_from_results(tmp_path)
    figures = mb.model_figures(mb.run_model(tmp_path, fit["card"], osdi), F)
    sdd = lm.model_s(synthetic(), F)
    wanted = rf.to_db(np.abs(sdd[:, 1, 0]))
    assert np.max(np.abs(rf.to_db(np.abs(figures["sdd"][:, 1, 0])) - wanted)) < 0.3
    at_f0 = int(np.argmin(np.abs(F - lm.F0)))
    assert rf.to_db(abs(figures["sdd"][at_f0, 1, 0])) == pytest.approx(wanted[at_f0], abs=0.01)
    assert figures["nf_db"] == pytest.approx(NF_DB, abs=0.02)
    assert figures["records"][0]["im3_dbc"] == pytest.approx(expected_im3_dbc(fit), abs=0.3)
    # the model compresses where the synthetic transistors do
    assert figures["ip1db"] == pytest.approx(fit["ip1db"], abs=0.5)


def test_compiled_small_signal_card(tmp_path, osdi):
    # a card without the nonlinearity, as the short model bench writes it, gives the fitted S21 and NF
    sdd = write_results(tmp_path, synthetic())
    model, _ = lm.fit_linear(F, sdd)
    vn2 = lm.fit_noise(model, NF_DB)
    values = lm.va_parameters(model, vn2)
    assert not {"a3", "alpha", "vsat2"} & set(values)
    card = tmp_path / "model_small.inc"
    card.write_text(lm.model_card(values))
    figures = mb.model_small_figures(mb.run_model(tmp_path, card, osdi, small=True), F)
    at_f0 = int(np.argmin(np.abs(F - lm.F0)))
    wanted = rf.to_db(abs(lm.model_s(model, F)[at_f0, 1, 0]))
    assert rf.to_db(abs(figures["sdd"][at_f0, 1, 0])) == pytest.approx(wanted, abs=0.01)
    assert figures["nf_db"] == pytest.approx(NF_DB, abs=0.02)


def expected_im3_dbc(fit):
    # IM3 of the fitted static curve at the lower two-tone drive, through the model's own ports
    model = synthetic()
    f1, f2 = lm.TONES
    zin = 1 / lm.port_admittance(model["in"], np.array(lm.TONES))
    p1, p2 = mb.emf(mb.TWO_TONE_DBM[0]) * zin / (zin + lm.Z0)
    t = np.arange(4096) / 4096 * lm.WINDOW
    v = np.real(p1 * np.exp(2j * math.pi * f1 * t) + p2 * np.exp(2j * math.pi * f2 * t))
    u = lm.static_curve(v, fit["a3"], fit["vsat2"])

    def out(f):
        return abs(2 * np.mean(u * np.exp(-2j * math.pi * f * t)) * lm.voltage_gain(model, f))

    lower = rf.to_db(out(2 * f1 - f2) / out(f1))
    upper = rf.to_db(out(2 * f2 - f1) / out(f2))
    return 0.5 * (lower + upper)


def test_compiled_model_rises_and_stays_bounded(tmp_path, osdi):
    # single tone at 28 GHz up to +10 dBm: the output tone never falls and stays under the bound
    write_results(tmp_path, synthetic())
    fit = mb.fit_from_results(tmp_path)
    levels = np.arange(-40.0, 10.5, 2.0)
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = mb.fill("model_sweep.sp", folder, "model_sweep.sp",
                   {"CARD": fit["card"], "FREQS": "28e9", "SWEEP": mb.drives(levels)})
    mb.ngspice(deck, dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    out = []
    for k in range(len(levels)):
        table = rf.read_wrdata(folder / f"sweep_0_{k}.txt", ("time",))
        out.append(abs(rf.fundamental(table.x, table.real("vout"), lm.F0, 20, "vout")))
    out = np.array(out)
    assert np.all(np.diff(out) > 0)
    # a tone's fundamental is at most 4/pi of the bound of the curve
    bound = lm.check_curve(fit["a3"], fit["vsat2"], 1.0)
    assert out[-1] <= 4 / math.pi * bound * abs(lm.voltage_gain(synthetic(), lm.F0)) * 1.05
    # well past saturation: the last 10 dB add less than 1 dB
    assert rf.to_db(out[-1] / out[-6]) < 1


def test_fit_that_misses_the_channel_fails():
    # a notch in the channel that three band-passes can't follow
    sdd = lm.model_s(synthetic(), F)
    sdd[:, 1, 0] *= 1 - 0.8 * np.exp(-(((F - 27.5e9) / 0.3e9) ** 2))
    with pytest.raises(rf.MeasureError, match="misses"):
        lm.fit_linear(F, sdd)
