# =============================================================================
# tests/test_pairs.py
# Mirrored-pair capacitance of an extracted netlist
# =============================================================================

from pathlib import Path

import pytest

from dowchop import pairs
from dowchop.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "pairs_extracted.spice"


def test_totals_count_every_capacitor_on_a_net():
    totals, couplings = pairs.wiring(CASE)
    assert totals["BP"] == pytest.approx(2.30e-15)
    assert totals["BN"] == pytest.approx(2.10e-15)
    assert totals["SETN"] == pytest.approx(12.0e-15)
    assert totals["RSTN"] == pytest.approx(11.5e-15)
    assert couplings[("BP", "STB")] == pytest.approx(0.30e-15)


def test_table_gives_signed_difference(capsys):
    assert pairs.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| BP/BN | 2.300 | 2.100 | +0.200 |" in lines
    assert "| XSR_SETI/XSR_RSTI | 4.000 | 4.250 | -0.250 |" in lines
    assert "| STB | 0.300 | 0.100 | 0.000 | 0.000 |" in lines


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt dowchop_core BP BN\n.ends\n")
    with pytest.raises(MeasureError):
        pairs.wiring(netlist)


def test_missing_pair_net_fails(tmp_path, capsys):
    netlist = tmp_path / "half.spice"
    netlist.write_text("Cw0 BP VSS 1f\n")
    assert pairs.main([str(netlist)]) == 1


SLICER = Path(__file__).parent / "cases" / "pairs_slicer.spice"


def test_slicer_prefixes_find_core_and_phase_pairs(capsys):
    assert pairs.main([str(SLICER), "xlane_xcore_", "xlane_"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| BP/BN | 2.300 | 2.100 | +0.200 |" in lines
    assert "| CS/CSB | 6.000 | 6.500 | -0.500 |" in lines
    assert "| SH/SHB | 5.000 | 4.500 | +0.500 |" in lines
    assert "| STB | 0.300 | 0.100 | 0.000 | 0.000 |" in lines


def test_slicer_without_its_prefix_fails():
    assert pairs.main([str(SLICER)]) == 1
