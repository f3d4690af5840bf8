from pathlib import Path

import pytest

from toubra import merge
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: merge.parse_device(line) for line in text.splitlines() if line.startswith("X")
            and "sg13_hv" in line}


def test_parallel_fingers_merge():
    text, (fingers, count, dummies) = merge.merge((CASES / "fingers_core.spice").read_text())
    assert (fingers, count, dummies) == (6, 3, 1)
    merged = devices(text)
    name, nets, model, parameters = merged["X0"]
    assert nets == ["da", "xp", "tail", "vdd"]
    assert parameters["w"] == pytest.approx(30e-6)
    assert parameters["ng"] == 3
    assert parameters["ad"] == pytest.approx(7.2e-12)
    assert parameters["as"] == pytest.approx(3.8e-12)
    assert parameters["ps"] == pytest.approx(20.76e-6)


def test_other_lengths_and_elements_stay():
    text, _ = merge.merge((CASES / "fingers_core.spice").read_text())
    merged = devices(text)
    assert set(merged) == {"X0", "X4", "X5"}
    assert merged["X4"][3]["l"] == pytest.approx(8e-6)
    assert merged["X4"][3]["pre_layout"] == 0
    assert "pre_layout" not in merged["X5"][3]
    assert merged["X5"][3]["l"] == pytest.approx(4e-6)
    assert "X3 " not in text
    for line in ("X6 xp vss rhigh l=100u w=0.5u", "C0 xp tail 1.2f", "C1 da vss 0.5f", ".ends core"):
        assert line in text.splitlines()


def test_garbled_width_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text((CASES / "fingers_core.spice").read_text().replace("w=5u l=8u", "w=five l=8u"))
    assert merge.main([str(source), str(tmp_path / "merged.spice")]) == 1
    assert not (tmp_path / "merged.spice").exists()


def test_unknown_parameter_fails():
    with pytest.raises(BenchDataError, match="m"):
        merge.merge("X0 d g s b sg13_hv_nmos w=1u l=1u m=2\n")


def test_netlist_without_devices_fails():
    with pytest.raises(BenchDataError):
        merge.merge("C0 a b 1f\n")


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")]) == 1


def test_resistor_chain_becomes_one_device():
    """Four segments of 100 um from kout to ctrl; the inner nodes' capacitors go to the nearer end."""
    text, _ = merge.merge((CASES / "fingers_core.spice").read_text())
    lines = text.splitlines()
    resistors = [line for line in lines if " rhigh " in line]
    assert sorted(resistors) == ["X6 xp vss rhigh l=100u w=0.5u", "X7 kout ctrl vss rhigh l=0.0004 w=5e-07"]
    assert "C2 kout vss 3f" in lines
    assert "C3 ctrl vdd 2f" in lines
    assert "C4 kout ctrl 1f" in lines
    assert not any("chain_" in line for line in lines)


def test_resistor_chain_stops_at_a_device_terminal():
    """A node that also reaches a transistor is no inner node, so the chain is not joined across it."""
    source = (CASES / "fingers_core.spice").read_text().replace("X4 folda vbn", "X4 chain_2 vbn")
    text, _ = merge.merge(source)
    resistors = sorted(line for line in text.splitlines() if " rhigh " in line)
    assert len(resistors) == 3
    assert any(" kout chain_2 " in line or " chain_2 kout " in line for line in resistors)
