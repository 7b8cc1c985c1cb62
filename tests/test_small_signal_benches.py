import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402
import steps_bench  # noqa: E402


def test_smallest_rise_known_steps():
    assert steps_bench.smallest_rise([-60.0, -40.0, -39.5, -20.0]) == pytest.approx(0.5)


def test_smallest_rise_either_order():
    assert steps_bench.smallest_rise([0.0, 3.0, 4.0]) == pytest.approx(1.0)
    assert steps_bench.smallest_rise([0.0, 1.0, 4.0]) == pytest.approx(1.0)


def test_smallest_rise_sees_a_fall():
    assert steps_bench.smallest_rise([0.0, 2.0, 1.5, 4.0]) == pytest.approx(-0.5)


def test_smallest_rise_needs_two_gains():
    with pytest.raises(model_bench.BenchError):
        steps_bench.smallest_rise([17.0])


def test_sweep_point_missing_level_fails():
    names = ["v(v-sweep)", "v(outp)"]
    sweep = model_bench.np.array([[0.9, 3.0], [0.85, 3.1]])
    assert model_bench.sweep_point(0.85, names, sweep)[1] == pytest.approx(3.1)
    with pytest.raises(model_bench.BenchError):
        model_bench.sweep_point(0.5, names, sweep)
