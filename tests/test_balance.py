import re
from pathlib import Path

import pytest

from wisket import char

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
BENCH = ROOT / "benches" / "balance.sp"
CORNER = "typ_1p20V_25C"

# the point of the specification: 100 ps input transition and n times 10 fF
SLEW_NS = 0.1
LOADS_PF = {"CKINV_X6": 0.06, "CKBUF_X8": 0.08}


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    corners, options = char.signoff_settings(ROOT / "signoff" / "wisket.toml")
    return char.Setup(corners[CORNER], options, char.pdk_folder(), tmp_path_factory.mktemp("balance"))


# the bench as signoff runs it, with the models, cells, supply and options put in front
@pytest.fixture(scope="module")
def bench(setup):
    title, *body = BENCH.read_text().splitlines()
    netlists = [BUILT / "extracted" / f"{cell}.spice" for cell in LOADS_PF]
    deck = [title, *char.preamble(setup, netlists), f".param vdd={setup.corner.vdd:g}", *body]
    text = char.run_ngspice(setup.runs / "bench", "\n".join(deck) + "\n", setup.pdk)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)}


@pytest.fixture(scope="module")
def characterised(setup):
    library = char.read_toml(ROOT / "hdl" / "library.toml")
    found = {}
    for cell, load in LOADS_PF.items():
        netlist = BUILT / "extracted" / f"{cell}.spice"
        model = char.load_cell(cell, library, netlist)
        found[cell] = char.table_point(model, setup, SLEW_NS, load, setup.runs / cell)
    return found


# both edges of one bench run against the characteriser at the same point

@pytest.mark.parametrize("cell", LOADS_PF)
def test_bench_edges_match_the_characteriser(bench, characterised, cell):
    for edge in ("rise", "fall"):
        expected = characterised[cell][f"cell_{edge}"] * 1e12
        assert bench[f"{cell.lower()}_{edge}_ps"] == pytest.approx(expected, rel=0.02, abs=1.0)


@pytest.mark.parametrize("cell", LOADS_PF)
def test_figure_is_the_difference_of_that_run(bench, cell):
    name = cell.lower()
    assert bench[f"{name}_dcd_ps"] == pytest.approx(abs(bench[f"{name}_rise_ps"] - bench[f"{name}_fall_ps"]), abs=1e-3)


# the inverter rises slower and the buffer falls slower, so the difference is taken in both orders
def test_both_orders_are_measured(bench):
    assert bench["ckinv_x6_rise_ps"] > bench["ckinv_x6_fall_ps"]
    assert bench["ckbuf_x8_fall_ps"] > bench["ckbuf_x8_rise_ps"]
