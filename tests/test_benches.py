import re

import pytest

from conftest import ROOT

CMIM_AREA = 1.5e-15  # F per um2, kit typical
CMIM_EDGE = 40e-18  # F per um of perimeter


def instances(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if re.match(r"[xl]\w+\s", line):
            lines.append(" ".join(line.split()))
    return lines


def cf_farad(block):
    text = (ROOT / "design" / f"{block}.spice").read_text()
    match = re.search(r"^xcfp \S+ \S+ cap_cmim w=(\S+)e-6 l=(\S+)e-6", text, re.M)
    width, length = float(match.group(1)), float(match.group(2))
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


# NEUTRALIZATION BENCH AGAINST THE TOP LEVEL
def test_neutralization_bench_is_the_top_level():
    # The bench rebuilds lna with probes at the core's base ports, so every other
    # instance and wiring inductance of lna must stand in it unchanged.
    top = [line for line in instances(ROOT / "design" / "lna.spice") if not line.startswith("xcore ")]
    bench = instances(ROOT / "benches" / "neutralization.sp")
    assert top and all(line in bench for line in top), sorted(set(top) - set(bench))


@pytest.mark.parametrize("stage, block", [(1, "lna_stage1"), (2, "lna_stage2")])
def test_neutralization_cf_matches_the_stage(stage, block):
    deck = (ROOT / "benches" / "neutralization.sp").read_text()
    config = (ROOT / "signoff" / "lna.toml").read_text()
    deck_cf = [float(value) for value in re.findall(r"let cf = (\S+)", deck)][stage - 1]
    post_cf = re.search(rf"--cf (\S+)f --prefix neut{stage}\b", config)
    assert deck_cf == pytest.approx(cf_farad(block), rel=0.01)
    assert float(post_cf.group(1)) * 1e-15 == pytest.approx(cf_farad(block), rel=0.01)
