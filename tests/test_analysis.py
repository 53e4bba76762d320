import math
from pathlib import Path

import pytest

from bakrune.analysis import meyer

VIEWS = Path(__file__).parents[1] / "views"
HOLD = 1.2e-6


def test_bessel_i0_matches_tabulated_values():
    assert meyer.bessel_i0(0.0) == 1.0
    assert meyer.bessel_i0(1.0) == pytest.approx(1.2660658777520082, rel=1e-12)
    assert meyer.bessel_i0(3.0) == pytest.approx(4.880792585865024, rel=1e-12)


def test_square_law_limit_is_one_decibel_short():
    x = meyer.square_law_limit_argument(1.0)
    assert meyer.law_shortfall_db(x) == pytest.approx(1.0, abs=1e-9)
    assert meyer.law_shortfall_db(0.9 * x) < 1.0 < meyer.law_shortfall_db(1.1 * x)


def test_input_amplitude_follows_available_power():
    assert meyer.amplitude(-40) == pytest.approx(3.162e-3, rel=1e-3)
    assert meyer.amplitude(-20) == pytest.approx(31.62e-3, rel=1e-3)
    assert meyer.power_dbm(meyer.amplitude(-27.5)) == pytest.approx(-27.5)


def test_weak_inversion_gives_n_squared():
    # I_GG = I/(n V_T)^2 and g_ms = I/V_T with the bulk at VSS, so n_e = n^2
    current, n, thermal = 2e-6, 1.3, 0.025
    analysis = meyer.Analysis("tt", thermal, current / thermal, current / (n * thermal) ** 2, 1.0)
    assert analysis.n_e == pytest.approx(n * n)
    assert analysis.k == pytest.approx(1 / (4 * n * n * thermal))


def simulated_slope(tmp_path: Path) -> float:
    """OUTP - OUTN against V_in^2 between -40 and -35 dBm, from one transient at tt."""
    levels = [meyer.amplitude(power) for power in (-40, -35)]
    source = (f"Vamp amp 0 pwl(0 {2 * levels[0]} {HOLD} {2 * levels[0]} {HOLD + 1e-9} {2 * levels[1]})\n"
              f"Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * {meyer.FREQUENCY} * time)")
    body = f""".control
tran 40p {2 * HOLD} 0 40p
let detected = v(outp) - v(outn)
meas tran low avg detected from={HOLD - 100e-9} to={HOLD}
meas tran high avg detected from={2 * HOLD - 100e-9} to={2 * HOLD}
echo "low = $&low"
echo "high = $&high"
.endc"""
    values = meyer.run_ngspice(meyer.detector_deck(VIEWS, "tt", body, source), tmp_path)
    return (values["high"] - values["low"]) / (levels[1] ** 2 - levels[0] ** 2)


def test_slope_agrees_with_ngspice(tmp_path):
    print("running the hand analysis at tt")
    analysis = meyer.analyse(VIEWS, "tt", tmp_path / "analysis")
    print("running the -40 and -35 dBm transient at tt")
    simulated = simulated_slope(tmp_path)
    print(f"slope: analysis {analysis.slope:.4f} /V, ngspice {simulated:.4f} /V")
    assert analysis.slope == pytest.approx(simulated, rel=0.10)
