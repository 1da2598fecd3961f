import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import lna_model as lm
import rfmeas as rf

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lna.osdi"
TWO_TONE_DBM = (-42.0, -36.0)  # first pair, available power a tone
TWO_TONE_STEP_DB = 6.0  # the pair steps down by this until IM3 rises 3 dB/dB
TWO_TONE_STEPS = 3
RESIDUE_MARGIN_DB = 20.0  # least IM3 over the record's residue
REFERENCE_DBM = -40.0
SWEEP_STEP_DB = 2.0
# Fixed centre of the first four single-tone levels, so that run B needs nothing from run A.
# IP1dB lies from -17.8 to -14.9 dBm over the corners at code 4.
SWEEP_CENTRE_DBM = -17.0
SWEEP_WIDENINGS = 3
MODEL_SWEEP_DBM = np.arange(-36.0, -3.0, 1.0)
CURVE_TOP_DBM = 10.0  # the static curve is checked up to this available power
P1DB_NAME = re.compile(r"fit_p1db_([-+][0-9]+\.[0-9]{2})dbm\.txt")


# DECKS AND RUNS

def emf(pav_dbm):
    # differential EMF amplitude behind 100 ohm for an available power
    return math.sqrt(8 * lm.Z0 * 1e-3 * 10 ** (pav_dbm / 10))


def fill(template, folder, name, fields):
    text = (ROOT / "benches" / template).read_text()
    for key, value in fields.items():
        token = f"@{key}@"
        if token not in text:
            raise rf.MeasureError(f"benches/{template}: no field {token}")
        text = text.replace(token, str(value))
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise rf.MeasureError(f"benches/{template}: field {left.group(0)} not filled")
    path = Path(folder) / name
    path.write_text(text)
    return path


def ngspice(deck, env=None):
    ngspice_side_by_side([deck], env)


def ngspice_side_by_side(decks, env=None):
    # one single-threaded ngspice process a deck, all started at once, each logged beside its deck
    program = shutil.which("ngspice")
    if program is None:
        raise rf.MeasureError("ngspice is not on PATH")
    runs = []
    for deck in decks:
        log = deck.with_suffix(".log")
        with log.open("w") as out:
            runs.append((deck, log, subprocess.Popen([program, "-b", deck.name], cwd=deck.parent, env=env,
                                                     stdout=out, stderr=subprocess.STDOUT)))
    failures = []
    for deck, log, run in runs:
        code = run.wait()
        bad = [line for line in log.read_text().splitlines() if "error" in line.lower()]
        if code != 0 or bad:
            first = bad[0].strip() if bad else f"exit code {code}"
            failures.append(f"{deck.name}: ngspice failed ({first}), see {log}")
    if failures:
        raise rf.MeasureError("; ".join(failures))


def drives(levels_dbm):
    return " ".join(f"{emf(level):.8g}" for level in levels_dbm)


# TRANSISTOR FIGURES

def transistor_sparams(folder, name="fit_sp.txt"):
    # differential S-parameters of a 4-port file, the transistors' or the model's
    table, s = rf.read_sparam4(Path(folder) / name)
    sdd, _ = rf.mixed_mode(s)
    return table.x, sdd


def noise_figure_db(path, f, s21):
    table = rf.read_wrdata(path, ("frequency",))
    onoise = table.real("onoise_spectrum")
    if len(table.x) != len(f) or np.any(np.abs(table.x - f) > rf.REL_EDGE * f):
        raise rf.MeasureError(f"{table.path}: frequencies differ from the S-parameter run")
    if np.any(onoise <= 0):
        raise rf.MeasureError(f"{table.path}: onoise_spectrum is not positive")
    factor = lm.noise_figure_from_output(onoise, s21)
    return 10 * math.log10(rf.value_at(table, factor, lm.F0, "nf"))


def gain_from_sparams(f, sdd):
    # vout/vin across the ports with the output into Z0, from the Y-parameters
    y = lm.s_to_y(sdd)
    gv = -y[:, 1, 0] / (y[:, 1, 1] + lm.Y0)
    return lambda point: lm.complex_at(f, gv, point)


def single_tone_gain(path, amplitude):
    table = rf.read_wrdata(path, ("time",))
    rf.record_stop(table)
    periods = 20
    vout = rf.fundamental(table.x, table.real("vout"), lm.F0, periods, f"{table.path}: vout")
    if "vs" in table.names:
        vs = rf.fundamental(table.x, table.real("vs"), lm.F0, periods, f"{table.path}: vs")
        if abs(abs(vs) - amplitude) > 1e-3 * amplitude:
            raise rf.MeasureError(f"{table.path}: source amplitude {abs(vs):g}, expected {amplitude:g}")
    available, output = rf.tone_powers(amplitude, vout, lm.Z0, lm.Z0)
    if output <= 0:
        raise rf.MeasureError(f"{table.path}: no tone at the output")
    return 10 * math.log10(output / available)


def compression(levels_dbm, gains_db):
    # 1 dB point, with at least one sweep level under it besides the reference
    ip1db, index = rf.compression_point(np.asarray(levels_dbm), np.asarray(gains_db))
    if index < 2:
        raise rf.MeasureError(f"gain is already {gains_db[0] - gains_db[1]:.2f} dB down at the lowest sweep level "
                              f"{levels_dbm[1]:.1f} dBm")
    return ip1db


def p1db_decks(folder, fields, levels, widening):
    # one deck a level, each simulated from idle, so they run side by side
    return [fill("model_fit_p1db.sp", folder, f"fit_p1db_{widening}_{index}.sp",
                 dict(fields, DRIVES=drives([level]), FIRST=index)) for index, level in enumerate(levels)]


def first_levels():
    return [REFERENCE_DBM] + [SWEEP_CENTRE_DBM + step * SWEEP_STEP_DB for step in (-1.5, -0.5, 0.5, 1.5)]


def transistor_p1db(folder, fields, todo, first_ran=False):
    # Four levels round the fixed centre, widened two levels at a time until the 1 dB point is inside.
    gains = {}
    for widening in range(SWEEP_WIDENINGS + 1):
        if widening > 0 or not first_ran:
            ngspice_side_by_side(p1db_decks(folder, fields, todo, widening))
        for index, level in enumerate(todo):
            path = folder / f"fit_p1db_{index}.txt"
            gains[level] = single_tone_gain(path, emf(level))
            path.rename(folder / f"fit_p1db_{level:+.2f}dbm.txt")
        levels = sorted(gains)
        drop = gains[REFERENCE_DBM] - np.array([gains[level] for level in levels[1:]])
        if drop[0] >= 1:
            todo = [levels[1] - SWEEP_STEP_DB, levels[1] - 2 * SWEEP_STEP_DB]
        elif drop[-1] < 1:
            todo = [levels[-1] + SWEEP_STEP_DB, levels[-1] + 2 * SWEEP_STEP_DB]
        else:
            return compression(levels, [gains[level] for level in levels])
    raise rf.MeasureError(f"no 1 dB point found from {sorted(gains)[1]:.1f} "
                          f"to {max(gains):.1f} dBm")


def two_tone_pair(folder, fields, first_ran=False, run_pair=None):
    # Run A from the first pair down, 6 dB a step, until both products rise 3 dB/dB.
    if run_pair is None:
        def run_pair(pair, step):
            ngspice(fill("model_fit.sp", folder, f"fit_{step}.sp", dict(fields, DRIVES=drives(pair))))
    pair = TWO_TONE_DBM
    for step in range(TWO_TONE_STEPS + 1):
        if step > 0:
            pair = tuple(level - TWO_TONE_STEP_DB for level in pair)
        if step > 0 or not first_ran:
            run_pair(pair, step)
        records = low_drive_records(folder)
        over = min(lm.im3_over_residue_db(record) for record in records)
        if over < RESIDUE_MARGIN_DB:
            raise rf.MeasureError(f"IM3 stands {over:.1f} dB over the record's residue with {pair[0]:g} and "
                                  f"{pair[1]:g} dBm a tone, under {RESIDUE_MARGIN_DB:g} dB")
        slopes = lm.im3_slopes(records)
        if all(abs(slope - 3) <= lm.SLOPE_LIMIT for slope in slopes):
            return pair, records, over
    worst = max(slopes, key=lambda slope: abs(slope - 3))
    raise rf.MeasureError(f"IM3 still rises {worst:.2f} dB/dB with {pair[0]:g} and {pair[1]:g} dBm a tone, "
                          f"after {TWO_TONE_STEPS} steps down")


def transistor_compression(folder):
    # IP1dB of the transistors from the single-tone files that transistor_p1db leaves
    gains = {}
    for path in Path(folder).glob("fit_p1db_*dbm.txt"):
        match = P1DB_NAME.fullmatch(path.name)
        if not match:
            raise rf.MeasureError(f"{path}: not a compression record name")
        level = float(match.group(1))
        gains[level] = single_tone_gain(path, emf(level))
    if REFERENCE_DBM not in gains or len(gains) < 3:
        raise rf.MeasureError(f"{folder}: compression records missing, need {REFERENCE_DBM:g} dBm and two more drives")
    levels = sorted(gains)
    if levels[0] != REFERENCE_DBM:
        raise rf.MeasureError(f"{folder}: a compression record at {levels[0]:g} dBm lies under the reference")
    return compression(levels, [gains[level] for level in levels])


# MODEL RUN

def run_model(folder, card, osdi=OSDI, pair=TWO_TONE_DBM, small=False):
    # small runs the S-parameters and noise alone
    model_dir = Path(folder) / "model"
    model_dir.mkdir(exist_ok=True)
    if not Path(osdi).is_file():
        raise rf.MeasureError(f"{osdi} missing: make model builds it")
    # own start-up file: one thread and the compiled model, no kit
    (model_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(model_dir))
    if small:
        deck = fill("model_run_small.sp", model_dir, "model_run_small.sp", {"CARD": card})
    else:
        deck = fill("model_run.sp", model_dir, "model_run.sp",
                    {"CARD": card, "DRIVES": drives(pair), "SWEEP": drives([REFERENCE_DBM, *MODEL_SWEEP_DBM])})
    ngspice(deck, env)
    return model_dir


def iip3_from(record, tone_dbm):
    # input intercept from one two-tone drive, a tone's available power
    return tone_dbm - record["im3_dbc"] / 2


def low_drive_records(folder):
    # two-tone records of the transistors, referred to the input through their own vout/vin
    f, sdd = transistor_sparams(folder)
    gain_at = gain_from_sparams(f, sdd)
    return [lm.two_tone_a3(rf.read_wrdata(folder / f"fit_tt_{k}.txt", ("time",)), gain_at) for k in (0, 1)]


def fit_from_results(folder):
    # The fit reads only the transistor runs' files in the folder and writes model.inc there.
    folder = Path(folder)
    f, sdd = transistor_sparams(folder)
    nf_db = noise_figure_db(folder / "fit_noise.txt", f, sdd[:, 1, 0])
    records = low_drive_records(folder)
    model, quality = lm.fit_linear(f, sdd)
    vn2 = lm.fit_noise(model, nf_db)
    a3, a3_spread_db = lm.fit_a3(records)
    lm.tanh_limit(a3)

    # vsat2 from the transistors' IP1dB, on the model's own port at 28 GHz
    ip1db = transistor_compression(folder)
    divider = lm.port_divider(model["in"])
    vsat2 = lm.fit_vsat2(a3, emf(ip1db) * divider)
    lm.check_curve(a3, vsat2, emf(CURVE_TOP_DBM) * divider)

    values = lm.va_parameters(model, vn2, a3, vsat2)
    card = folder / "model.inc"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    card.write_text(f"* fitted by scripts/model_bench.py at corner {corner}\n" + lm.model_card(values))
    fit = {"f": f, "sdd": sdd, "nf_db": nf_db, "records": records, "quality": quality, "a3": a3,
           "a3_spread_db": a3_spread_db, "ip1db": ip1db, "vsat2": vsat2,
           "vsat1": lm.vsat1_from(a3, vsat2), "card": card, "values": values}
    return fit


def same_frequencies(x, f, path):
    if len(x) != len(f) or np.any(np.abs(x - f) > rf.REL_EDGE * f):
        raise rf.MeasureError(f"{path}: frequencies differ from the transistor run")


def model_small_figures(model_dir, f):
    # S-parameters and noise of the model run
    model_dir = Path(model_dir)
    x, sdd = transistor_sparams(model_dir, "model_sp.txt")
    same_frequencies(x, f, model_dir / "model_sp.txt")
    return {"sdd": sdd, "nf_db": noise_figure_db(model_dir / "model_noise.txt", f, sdd[:, 1, 0])}


def model_figures(model_dir, f, pair=TWO_TONE_DBM):
    # the small-signal figures, then the two tones and the single-tone sweep
    model_dir = Path(model_dir)
    figures = model_small_figures(model_dir, f)
    records = [lm.two_tone_a3(rf.read_wrdata(model_dir / f"model_tt_{k}.txt", ("time",)),
                              gain_from_sparams(f, figures["sdd"])) for k in (0, 1)]
    sweep = [REFERENCE_DBM, *MODEL_SWEEP_DBM]
    gains = [single_tone_gain(model_dir / f"model_p1db_{k}.txt", emf(level)) for k, level in enumerate(sweep)]
    return dict(figures, records=records, ip1db=compression(sweep, gains), iip3_estimate=iip3_from(records[0], pair[0]))


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model to the transistors and run it")
    parser.add_argument("--header", help="corner header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells of the bench ($SIGNOFF_NETLIST)")
    parser.add_argument("--fit", metavar="FOLDER", help="only fit the transistor results already in FOLDER")
    parser.add_argument("--small", action="store_true",
                        help="the small-signal check alone: S-parameters and noise, the fit judged on a held-out coil form")
    args = parser.parse_args()
    if args.fit:
        fit = fit_from_results(args.fit)
        rf.print_figures([("a3_per_v2", fit["a3"]), ("vsat2_v", fit["vsat2"]), ("nf_db", fit["nf_db"])])
        return
    if not args.header or not args.netlist:
        parser.error("--header and --netlist are needed, or --fit")
    if "SIGNOFF_DIR" not in os.environ:
        parser.error("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise rf.MeasureError(f"{path} missing")
    fields = {"HEADER": Path(args.header).resolve(), "NETLIST": Path(args.netlist).resolve(), "ROOT": ROOT}

    if args.small:
        small_signal(folder, fields)
    else:
        large_signal(folder, fields)


def channel_error(f, model_sdd, sdd, row, col):
    # largest difference across the channel, model run against transistor run
    channel = (f >= lm.CHANNEL[0] * (1 - rf.REL_EDGE)) & (f <= lm.CHANNEL[1] * (1 + rf.REL_EDGE))
    difference = rf.to_db(model_sdd[channel, row, col]) - rf.to_db(sdd[channel, row, col])
    return float(np.max(np.abs(difference)))


def db_at(f, values):
    return rf.to_db(abs(lm.complex_at(f, values, lm.F0)))


def small_signal(folder, fields):
    # TRANSISTORS
    # The fit sees the two-resistor coil form alone. The series-only form is held out, and the
    # model's S21 at 28 GHz is judged against it.
    ngspice(fill("model_fit_small.sp", folder, "fit_small.sp", fields))
    f, sdd = transistor_sparams(folder)
    f_check, sdd_check = transistor_sparams(folder, "check_sp.txt")
    same_frequencies(f_check, f, folder / "check_sp.txt")
    nf_db = noise_figure_db(folder / "fit_noise.txt", f, sdd[:, 1, 0])
    model, quality = lm.fit_linear(f, sdd)
    vn2 = lm.fit_noise(model, nf_db)
    card = folder / "model_small.inc"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    card.write_text(f"* fitted by scripts/model_bench.py --small at corner {corner}, small-signal parameters\n"
                    + lm.model_card(lm.va_parameters(model, vn2)))

    # MODEL
    figures = model_small_figures(run_model(folder, card, small=True), f)
    s21_model_db = db_at(f, figures["sdd"][:, 1, 0])
    s21_check_db = db_at(f, sdd_check[:, 1, 0])
    rf.print_figures([
        ("s21_error_db", abs(s21_model_db - s21_check_db)),
        ("s21_model_db", s21_model_db),
        ("s21_held_out_db", s21_check_db),
        ("s21_db", db_at(f, sdd[:, 1, 0])),
        ("s11_model_db", db_at(f, figures["sdd"][:, 0, 0])),
        ("s22_model_db", db_at(f, figures["sdd"][:, 1, 1])),
        ("s21_channel_error_db", channel_error(f, figures["sdd"], sdd, 1, 0)),
        ("s11_channel_error_db", channel_error(f, figures["sdd"], sdd, 0, 0)),
        ("s22_channel_error_db", channel_error(f, figures["sdd"], sdd, 1, 1)),
        ("nf_model_db", figures["nf_db"]),
        ("nf_db", nf_db),
        ("gm_s", model["gain"]["gm"]),
    ])


def large_signal(folder, fields):
    # TRANSISTORS
    # Run A gives ports, noise and the low-drive two tones, run B the compression point. Run B
    # starts from fixed levels, so the first of each runs side by side.
    for stale in list(folder.glob("fit_p1db_*.txt")) + list(folder.glob("fit_tt_*.txt")):
        stale.unlink()
    todo = first_levels()
    ngspice_side_by_side([fill("model_fit.sp", folder, "fit_0.sp", dict(fields, DRIVES=drives(TWO_TONE_DBM)))]
                         + p1db_decks(folder, fields, todo, 0))
    pair, records, over_residue = two_tone_pair(folder, fields, first_ran=True)
    iip3_transistors = iip3_from(records[0], pair[0])
    ip1db_transistors = transistor_p1db(folder, fields, todo, first_ran=True)
    fit = fit_from_results(folder)

    # MODEL
    f = fit["f"]
    model = model_figures(run_model(folder, fit["card"], pair=pair), f, pair)
    rf.print_figures([
        ("s21_model_db", db_at(f, model["sdd"][:, 1, 0])),
        ("nf_model_db", model["nf_db"]),
        ("ip1db_model_dbm", model["ip1db"]),
        ("ip1db_transistors_dbm", ip1db_transistors),
        ("ip1db_margin_db", ip1db_transistors - model["ip1db"]),
        ("a3_per_v2", fit["a3"]),
        ("a3_spread_db", fit["a3_spread_db"]),
        ("vsat1_v", fit["vsat1"]),
        ("vsat2_v", fit["vsat2"]),
        ("two_tone_low_dbm", pair[0]),
        ("two_tone_high_dbm", pair[1]),
        ("im3_over_residue_db", over_residue),
        ("im3_dbc", fit["records"][0]["im3_dbc"]),
        ("im3_model_dbc", model["records"][0]["im3_dbc"]),
        ("iip3_estimate_dbm", model["iip3_estimate"]),
        ("iip3_transistors_two_tone_low_drive_dbm", iip3_transistors),
    ])


if __name__ == "__main__":
    rf.run_main(main)
