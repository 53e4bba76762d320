"""Return loss by hand from an extracted netlist."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import return_loss_hand  # noqa: E402

CASES = Path(__file__).parent / "cases" / "return_loss"


def test_series_network_agrees_with_a_hand_calculation():
    parts = return_loss_hand.network((CASES / "series.spice").read_text())
    found = return_loss_hand.input_impedance(parts)

    # 10 ohm, then 49.83 ohm in parallel with 100 fF, then 2 ohm back to the port
    omega = 2 * math.pi * 2.4e9
    expected = 10 + 1 / (1 / 49.83 + 1j * omega * 100e-15) + 2
    print(f"found {found:.3f}, expected {expected:.3f}")
    assert found == pytest.approx(expected, rel=1e-6)
    assert return_loss_hand.return_loss_db(found) == pytest.approx(
        -20 * math.log10(abs((expected - 50) / (expected + 50))), rel=1e-6)


def test_both_grounds_return_the_input():
    parts = return_loss_hand.network((CASES / "grounds.spice").read_text())
    found = return_loss_hand.input_impedance(parts)

    # 10 ohm, then Rt and 3 ohm of RFGND in parallel with 50 fF and 2 ohm of VSS
    omega = 2 * math.pi * 2.4e9
    rt = 49.83 + 3
    cap = 1 / (1j * omega * 50e-15) + 2
    expected = 10 + 1 / (1 / rt + 1 / cap)
    print(f"found {found:.3f}, expected {expected:.3f}")
    assert found == pytest.approx(expected, rel=1e-6)


def test_matched_input_has_the_larger_return_loss():
    assert return_loss_hand.return_loss_db(55 + 0j) > return_loss_hand.return_loss_db(45 - 20j)
    assert return_loss_hand.return_loss_db(45 - 20j) < return_loss_hand.return_loss_db(52 + 0j)


@pytest.mark.parametrize("text, reason", [
    ("", "no rppd unit"),
    ("Rw1 A B 10\nX1 VSS B VSS rppd l=1u w=2u\n", "no rppd unit"),
    ("Rw1 A RFIN__x 10\nX1 VSS RFIN__x VSS rppd l=1u w=2u\n", "reaches no wire"),
])
def test_netlist_without_the_input_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        return_loss_hand.network(text)


def test_main_refuses_a_missing_netlist(tmp_path, capsys):
    assert return_loss_hand.main([str(tmp_path / "missing.spice")]) == 1
    assert "return loss" in capsys.readouterr().err
