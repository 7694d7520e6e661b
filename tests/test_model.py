import math

import numpy as np
import pytest

from renda.model import BenchError, figures, parameters, settling
from renda.modulator import COUNTED_CLOCKS, agreement, model_ones


def test_linear_settling_gives_its_time_constant():
    tau = 3.0
    found = settling(100 * math.exp(-15 / tau), 100 * math.exp(-22 / tau), 0.4)
    assert found["TAU_NS"] == pytest.approx(tau)
    assert found["SETTLE_NS"] == pytest.approx(22.0)


def test_growing_error_fails():
    with pytest.raises(BenchError, match="do not decay"):
        settling(14.7, 26.4, 0.4)


def test_figures_are_read_and_missing_ones_fail():
    log = "settle_ns = 2.6669e+01\nstep_v = 0.40448\n"
    assert figures(log, ["settle_ns", "step_v"]) == {"settle_ns": 26.669, "step_v": 0.40448}
    with pytest.raises(BenchError, match="missing"):
        figures(log, ["error22_pct"])
    with pytest.raises(BenchError, match="ngspice"):
        figures(log + "Error: Transient op failed, timestep too small\n", ["settle_ns"])


def test_model_ones_counts_the_bench_window(tmp_path):
    edges = np.column_stack((np.arange(300), np.arange(300) % 4 == 0))
    np.savetxt(tmp_path / "dout.txt", edges, fmt="%d")
    assert model_ones(tmp_path / "dout.txt") == COUNTED_CLOCKS // 4


def test_short_model_run_fails(tmp_path):
    np.savetxt(tmp_path / "dout.txt", np.column_stack((np.arange(100), np.ones(100))), fmt="%d")
    with pytest.raises(BenchError, match="counted bits"):
        model_ones(tmp_path / "dout.txt")


def test_one_count_at_a_quarter_density():
    found = agreement(64, 65, -0.5, 1.0)
    assert found["model_agreement_pct"] == pytest.approx(100 / 256)
    assert found["model_agreement_rel_pct"] == pytest.approx(100 / 64)


def test_parameters_without_settling_run_leave_settling_ideal():
    ota = {"gain_int1_db": 60.0, "gain_int2_db": 66.0, "swing_v": 0.8}
    found = parameters({"model_ota": ota})
    assert found == {"GAIN_INT1_DB": 60.0, "GAIN_INT2_DB": 66.0, "SWING_V": 0.8}
    settle = {"error15_pct": 100 * math.exp(-5.0), "error22_pct": 100 * math.exp(-22 / 3.0), "step_v": 0.4}
    assert "TAU_NS" in parameters({"model_ota": ota, "settle": settle})
