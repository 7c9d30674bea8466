import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "runs" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def result(temp, **figures):
    return (f"drift_{temp}c", "drift", {"temp": temp}, figures, [])


def test_drift_against_27c_in_both_directions():
    lines = crossings.drift_lines([
        result(-20, ic1_ma=7.92, ic2_ma=8.08),
        result(27, ic1_ma=8.0, ic2_ma=8.0),
        result(85, ic1_ma=8.04, ic2_ma=7.96),
        ("typ", "rf", {"temp": 27}, {"ic1_ma": 1.0}, []),
    ])
    assert "    ic1_ma: 8.0000 mA at 27 C, -1.00 % at -20 C, +0.50 % at 85 C" in lines
    assert "    ic2_ma: 8.0000 mA at 27 C, +1.00 % at -20 C, -0.50 % at 85 C" in lines


def test_drift_with_a_temperature_missing_says_so():
    lines = crossings.drift_lines([result(27, ic1_ma=8.0, ic2_ma=8.0), result(85, ic1_ma=8.1, ic2_ma=8.1)])
    assert "    ic1_ma: DID NOT RUN at every temperature" in lines
    assert "    ic2_ma: DID NOT RUN at every temperature" in lines


def test_drift_with_a_figure_missing_says_so():
    lines = crossings.drift_lines([result(-20, ic1_ma=7.9), result(27, ic1_ma=8.0, ic2_ma=8.0),
                                   result(85, ic1_ma=8.1, ic2_ma=8.1)])
    assert "    ic2_ma: DID NOT RUN at every temperature" in lines
    assert any(line.startswith("    ic1_ma: 8.0000 mA") for line in lines)
