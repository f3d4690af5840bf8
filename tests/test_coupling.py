from pathlib import Path

import pytest

from toubra import coupling
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"

# xp: ph1 30 + 2, ph2 -10, ph1b -5 = 17 aF; xn: ph2 -12, ph2b +4 = -8 aF
XP_AF = 17.0
XN_AF = -8.0


def test_known_couplings():
    figures = coupling.couplings(CASES / "coupling_core.spice")
    assert figures["clock_xp_af"] == pytest.approx(XP_AF)
    assert figures["clock_xn_af"] == pytest.approx(XN_AF)
    assert figures["clock_coupling_af"] == pytest.approx(XP_AF - XN_AF)
    assert figures["c_xp_fp_ff"] == pytest.approx(1.5)
    assert figures["c_xn_fn_ff"] == pytest.approx(0.25)
    assert figures["c_xp_fn_ff"] == pytest.approx(0.04)
    assert figures["c_xn_fp_ff"] == pytest.approx(0.0)


def test_swapped_inputs_swap_the_sign(tmp_path):
    text = (CASES / "coupling_core.spice").read_text()
    swapped = text.replace(" xp ", " @ ").replace(" xn ", " xp ").replace(" @ ", " xn ")
    swapped = swapped.replace(" xp\n", " @\n").replace(" xn\n", " xp\n").replace(" @\n", " xn\n")
    path = tmp_path / "core.spice"
    path.write_text(swapped)
    figures = coupling.couplings(path)
    assert figures["clock_coupling_af"] == pytest.approx(XN_AF - XP_AF)
    assert figures["c_xn_fp_ff"] == pytest.approx(1.5)


@pytest.mark.parametrize("net", ["xn", "fp", "ph2b"])
def test_missing_net_fails(tmp_path, net):
    lines = [line for line in (CASES / "coupling_core.spice").read_text().splitlines()
             if f" {net} " not in f" {line} " or line.startswith(".subckt")]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match=net):
        coupling.couplings(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text((CASES / "coupling_core.spice").read_text().replace("30a", "thirty"))
    assert coupling.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "core.spice")]) == 1


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("30a", 30e-18), ("2e-17", 2e-17), ("0.1p", 1e-13),
                                         ("3fF", 3e-15), ("1meg", 1e6)])
def test_values_with_suffixes(text, value):
    assert coupling.parse_value(text) == pytest.approx(value)
