import argparse
import math

import numpy as np

import rfmeas as rf

F0 = 28e9
CHANNEL_EDGES = (26.5e9, 29.5e9)
PEAK_BAND = (10e9, 60e9)
MATCH_BAND = (27e9, 29e9)
CHANNEL = (26.5e9, 29.5e9)
STABILITY_BAND = (1e9, 60e9)
HIGH_BAND = (60e9, 100e9)
LOW_BAND = (10e6, 1e9)
TOP_BAND = (100e9, 300e9)
STABILITY_BANDS = (("", STABILITY_BAND), ("_hi", HIGH_BAND), ("_lo", LOW_BAND), ("_vhi", TOP_BAND))
FLAT = 1e-7

# name, worst
FIGURES = [("s21_db", min), ("s21_lo_db", min), ("s21_hi_db", min), ("s21_peak_ghz", min), ("s22_db", max), ("s11_db", max), ("s11_wide_db", max), ("s12_db", max),
           ("k_dm", min), ("mu_dm", min), ("k_cm", min), ("mu_cm", min),
           ("k_dm_hi", min), ("mu_dm_hi", min), ("k_cm_hi", min), ("mu_cm_hi", min),
           ("k_dm_lo", min), ("mu_dm_lo", min), ("k_cm_lo", min), ("mu_cm_lo", min),
           ("k_dm_vhi", min), ("mu_dm_vhi", min), ("k_cm_vhi", min), ("mu_cm_vhi", min)]


def port_order(text):
    order = tuple(name.strip().lower() for name in text.split(","))
    if sorted(order) != sorted(rf.PORT_NAMES):
        raise argparse.ArgumentTypeError(f"'{text}' is not an order of {','.join(rf.PORT_NAMES)}")
    return order


def peak_frequency(table, s21_db):
    # Vertex of the parabola through the highest grid point and its neighbours,
    # or the band edge where S21 is highest there.
    rf.check_covers(table, *PEAK_BAND, "s21_peak_ghz")
    inside = np.flatnonzero((table.x >= PEAK_BAND[0]) & (table.x <= PEAK_BAND[1]))
    index = inside[np.argmax(s21_db[inside])]
    if index in (inside[0], inside[-1]):
        return float(table.x[index])
    return rf.parabola_vertex(table.x[index - 1:index + 2], -s21_db[index - 1:index + 2])


def unit_counts(text):
    try:
        units = [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of whole numbers")
    if min(units) <= 0 or any(b >= a for a, b in zip(units, units[1:])):
        raise argparse.ArgumentTypeError(f"'{text}' must be positive and falling")
    return units


def unresolved_least(wide, value, merged, low, high, name, fine_step):
    # A local least of the wide sweep from low to high, as the deck finds it, where the merged
    # sweep is not fine on both sides. A run flat to 1e-7 is not a least, as in the deck.
    inside = np.flatnonzero((wide.x >= low) & (wide.x <= high))
    for i in inside:
        if i == 0 or i == len(wide.x) - 1:
            continue
        if (value[i] <= min(value[i - 1], value[i + 1])
                and value[i - 1] + value[i + 1] - 2 * value[i] > FLAT * abs(value[i])):
            j = int(np.argmin(abs(merged.x - wide.x[i])))
            step = max(merged.x[j] - merged.x[max(j - 1, 0)], merged.x[min(j + 1, len(merged.x) - 1)] - merged.x[j])
            if step > 1.5 * fine_step:
                return (f"{name} has a local least of {value[i]:.4g} at {wide.x[i] / 1e9:.2f} GHz "
                        f"that no fine sweep resolved ({step / 1e9:.2f} GHz between points)")
    return ""


def measure(path, order, fine_step):
    # path: one coil form, a wide sweep and any finer sweeps inside it, joined by commas
    # A fine file's glob pattern stands for every file it matches, none included.
    tables = [rf.read_wrdata(name, ("frequency",)) for name in rf.expand_patterns(path.split(","), empty_ok=True)]
    table = rf.merge_sweeps(tables)
    sdd, scc = rf.mixed_mode(rf.reorder_ports(rf.sparam4(table), order))
    wide = tables[0]
    modes_wide = dict(zip(("dm", "cm"), rf.mixed_mode(rf.reorder_ports(rf.sparam4(wide), order))))
    figures = {}

    # GAIN AND MATCH
    # Linear in dB between the two grid points round 28 GHz when it is not on the grid.
    figures["s21_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), F0, "s21_db")
    s21 = sdd[:, 1, 0]  # complex, for the phase of gain states
    figures["s21"] = complex(rf.value_at(table, s21.real, F0, "s21"), rf.value_at(table, s21.imag, F0, "s21"))
    figures["s21_lo_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), CHANNEL_EDGES[0], "s21_lo_db")
    figures["s21_hi_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), CHANNEL_EDGES[1], "s21_hi_db")
    figures["s21_peak_ghz"] = peak_frequency(table, rf.to_db(sdd[:, 1, 0])) / 1e9
    figures["s22_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 1]), F0, "s22_db")
    figures["s11_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 0]), *MATCH_BAND, "s11_db").max()
    figures["s11_wide_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 0]), *CHANNEL, "s11_wide_db").max()
    figures["s12_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 1]), *CHANNEL, "s12_db").max()
    # for en low alone
    figures["s21_max_db"] = rf.band_values(table, rf.to_db(sdd[:, 1, 0]), *CHANNEL, "s21_max_db").max()
    figures["gamma_in"] = {point: complex(rf.value_at(table, sdd[:, 0, 0].real, point, "zin"),
                                          rf.value_at(table, sdd[:, 0, 0].imag, point, "zin"))
                           for point in (CHANNEL_EDGES[0], F0, CHANNEL_EDGES[1])}

    # STABILITY
    # Every band whose least sits on a sweep end is named in one message, before coverage.
    stability = []
    for mode, s2 in (("dm", sdd), ("cm", scc)):
        for suffix, band in STABILITY_BANDS:
            for kind, value in (("k", rf.rollett_k(s2)), ("mu", rf.edwards_mu(s2))):
                stability.append((f"{kind}_{mode}{suffix}", value, band))
    ends = [rf.sweep_end(table, value, *band, name) for name, value, band in stability]
    ends = [message for message in ends if message]
    if ends:
        raise rf.MeasureError(f"{table.path}: {'; '.join(ends)}; the sweep must run past it")
    # Above 100 GHz the log sweep is coarser than a dip (design review, P1).
    # The deck sweeps finely round every local least of mu on its log sweep. mu above 1 holds
    # exactly where K is above 1 with abs(delta) under 1, so mu is the one checked.
    coarse = [unresolved_least(wide, rf.edwards_mu(modes_wide[mode]), table, *TOP_BAND, f"mu_{mode}_vhi", fine_step)
              for mode in ("dm", "cm")]
    coarse = [message for message in coarse if message]
    if coarse:
        raise rf.MeasureError(f"{table.path}: {'; '.join(coarse)}")
    for name, value, band in stability:
        figures[name] = rf.band_values(table, value, *band, name).min()
    return figures


def worst_of(results):
    return {name: float(worst(result[name] for result in results)) for name, worst in FIGURES}


def split_tag(path):
    # TAG=FILES marks a coil form whose stability figures are also printed with _TAG
    tag, _, files = path.rpartition("=")
    return tag, files


def tagged_figures(tagged):
    stability = [name for name, _ in FIGURES if name.startswith(("k_", "mu_"))]
    figures = []
    for tag in dict.fromkeys(tag for tag, _ in tagged if tag):
        results = [result for t, result in tagged if t == tag]
        figures += [(f"{name}_{tag}", float(min(result[name] for result in results))) for name in stability]
    return figures


def state_figures(states, units):
    # states: per state, the results of its files; the first file of a state gives its S21 phase.
    # A step error compares each step with its nominal, 20 log of the ratio of units on; a state
    # error compares each state with the first.
    per_state = [worst_of(results) for results in states]
    s21 = [results[0]["s21"] for results in states]
    gain = [20 * math.log10(abs(value)) for value in s21]
    nominal = [20 * math.log10(count / units[0]) for count in units]
    figures = []
    for k, figures_k in enumerate(per_state):
        figures += [(f"{name}_s{k}", figures_k[name]) for name, _ in FIGURES]
    steps, step_errors, state_errors, phases = [], [], [], []
    for k in range(1, len(states)):
        step = gain[k] - gain[k - 1]
        steps.append(-step)
        step_errors.append(abs(step - (nominal[k] - nominal[k - 1])))
        state_errors.append(abs(gain[k] - gain[0] - nominal[k]))
        phases.append(math.degrees(np.angle(s21[k] / s21[0])))
        figures += [(f"step_db_s{k}", gain[k] - gain[0]), (f"step_err_db_s{k}", step_errors[-1]),
                    (f"state_err_db_s{k}", state_errors[-1]), (f"phase_err_deg_s{k}", phases[-1])]
    figures += list(worst_of(per_state).items())
    figures += [("range_db", gain[0] - min(gain)), ("step_max_db", max(steps)),
                ("step_err_db", max(step_errors)), ("state_err_db", max(state_errors)),
                ("phase_err_deg", max(abs(value) for value in phases))]
    return figures


def off_figures(results):
    # EN LOW
    # Highest S21 over the channel of every form, and the differential input impedance of the first
    # form at the channel's edges and centre, R and X in ohm, for the designer of the T/R switch.
    figures = [("s21_max_db", float(max(result["s21_max_db"] for result in results)))]
    for suffix, point in (("_lo", CHANNEL_EDGES[0]), ("", F0), ("_hi", CHANNEL_EDGES[1])):
        gamma = results[0]["gamma_in"][point]
        z = 100 * (1 + gamma) / (1 - gamma)
        figures += [(f"zin_re{suffix}_ohm", z.real), (f"zin_im{suffix}_ohm", z.imag)]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Mixed-mode S-parameter figures of a 4-port sweep")
    parser.add_argument("files", nargs="+",
                        help="wrdata files with S_1_1 to S_4_4, one per coil form; WIDE,FINE takes a finer "
                             "sweep in place of the wide one over its span, and a FINE with a glob pattern "
                             "every file it matches; TAG=FILES also prints that form's K and mu with _TAG")
    parser.add_argument("--ports", type=port_order, default=rf.PORT_NAMES,
                        help="circuit port at file ports 1 to 4 (default inp,inn,outp,outn)")
    parser.add_argument("--fine-ghz", type=float, default=0.2,
                        help="step of the fine sweeps; round each local least of mu from 100 to 300 GHz on the "
                             "first (log) sweep, the merged sweep must step by at most 1.5 times it (default 0.2)")
    parser.add_argument("--units", type=unit_counts,
                        help="gain states: units on in each state, comma list; each file name holds {k}, "
                             "the state from 0, and the first file of a state gives its phase")
    parser.add_argument("--first-state-only", action="append", default=[], metavar="FILES",
                        help="with --units, a coil form run in the first state alone, named as a positional "
                             "file but without {k}; its figures enter the first state's, and the first "
                             "positional form keeps the S21 and phase of every state (repeatable)")
    parser.add_argument("--off", action="store_true",
                        help="en low: also print s21_max_db over 26.5 to 29.5 GHz and the differential input "
                             "impedance of the first file at 26.5, 28 and 29.5 GHz")
    args = parser.parse_args()

    if args.units is None:
        if args.first_state_only:
            parser.error("--first-state-only needs --units")
        tagged = [(tag, measure(files, args.ports, args.fine_ghz * 1e9)) for tag, files in map(split_tag, args.files)]
        off = off_figures([result for _, result in tagged]) if args.off else []
        rf.print_figures(list(worst_of([result for _, result in tagged]).items()) + tagged_figures(tagged) + off)
        return
    if len(args.units) < 2:
        parser.error("--units needs at least two states")
    if any("{k}" not in path for path in args.files):
        parser.error("with --units every file name must hold {k}")
    if any("{k}" in path for path in args.first_state_only):
        parser.error("a --first-state-only file names the first state itself, without {k}")
    states = [[measure(path.replace("{k}", str(k)), args.ports, args.fine_ghz * 1e9) for path in args.files]
              for k in range(len(args.units))]
    states[0] += [measure(path, args.ports, args.fine_ghz * 1e9) for path in args.first_state_only]
    rf.print_figures(state_figures(states, args.units))


if __name__ == "__main__":
    rf.run_main(main)
