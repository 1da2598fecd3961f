import argparse

import numpy as np

import rfmeas as rf

F0 = 28e9
CHANNEL_EDGES = (26.5e9, 29.5e9)
PEAK_BAND = (10e9, 60e9)
MATCH_BAND = (27e9, 29e9)
CHANNEL = (26.5e9, 29.5e9)
STABILITY_BAND = (1e9, 60e9)
HIGH_BAND = (60e9, 100e9)

# name, worst
FIGURES = [("s21_db", min), ("s21_lo_db", min), ("s21_hi_db", min), ("s21_peak_ghz", min), ("s22_db", max), ("s11_db", max), ("s11_wide_db", max), ("s12_db", max),
           ("k_dm", min), ("mu_dm", min), ("k_cm", min), ("mu_cm", min),
           ("k_dm_hi", min), ("mu_dm_hi", min), ("k_cm_hi", min), ("mu_cm_hi", min)]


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


def measure(path, order):
    table, s = rf.read_sparam4(path)
    sdd, scc = rf.mixed_mode(rf.reorder_ports(s, order))
    figures = {}

    # GAIN AND MATCH
    # Linear in dB between the two grid points round 28 GHz when it is not on the grid.
    figures["s21_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), F0, "s21_db")
    figures["s21_lo_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), CHANNEL_EDGES[0], "s21_lo_db")
    figures["s21_hi_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 0]), CHANNEL_EDGES[1], "s21_hi_db")
    figures["s21_peak_ghz"] = peak_frequency(table, rf.to_db(sdd[:, 1, 0])) / 1e9
    figures["s22_db"] = rf.value_at(table, rf.to_db(sdd[:, 1, 1]), F0, "s22_db")
    figures["s11_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 0]), *MATCH_BAND, "s11_db").max()
    figures["s11_wide_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 0]), *CHANNEL, "s11_wide_db").max()
    figures["s12_db"] = rf.band_values(table, rf.to_db(sdd[:, 0, 1]), *CHANNEL, "s12_db").max()

    # STABILITY
    for mode, s2 in (("dm", sdd), ("cm", scc)):
        for suffix, band in (("", STABILITY_BAND), ("_hi", HIGH_BAND)):
            for kind, value in (("k", rf.rollett_k(s2)), ("mu", rf.edwards_mu(s2))):
                name = f"{kind}_{mode}{suffix}"
                figures[name] = rf.band_values(table, value, *band, name).min()
    return figures


def main():
    parser = argparse.ArgumentParser(description="Mixed-mode S-parameter figures of a 4-port sweep")
    parser.add_argument("files", nargs="+", help="wrdata files with S_1_1 to S_4_4, one per coil form")
    parser.add_argument("--ports", type=port_order, default=rf.PORT_NAMES,
                        help="circuit port at file ports 1 to 4 (default inp,inn,outp,outn)")
    args = parser.parse_args()

    results = [measure(path, args.ports) for path in args.files]
    rf.print_figures([(name, float(worst(result[name] for result in results))) for name, worst in FIGURES])


if __name__ == "__main__":
    rf.run_main(main)
