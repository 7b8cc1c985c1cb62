import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402
import steps_bench  # noqa: E402
import deck_start  # noqa: E402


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


def test_start_value_of_each_source_shape():
    assert deck_start.start_value("{vdd}") == "{vdd}"
    assert deck_start.start_value("dc 0.4 ac 1") == "0.4"
    assert deck_start.start_value("sin(0.2 60m 5e6 0.3u)") == "0.2"
    assert deck_start.start_value("pwl(0 1.2 0.95u 1.2 1.05u 1.4)") == "1.2"
    assert deck_start.start_value("pulse(1.08 0 1u 1n 1n 1u 2u)") == "1.08"


def test_start_value_unknown_shape_fails():
    with pytest.raises(model_bench.BenchError):
        deck_start.start_value("exp(0 1 1u 1n 2u 1n)")
    with pytest.raises(model_bench.BenchError):
        deck_start.start_value("ac 1")


def test_ramped_sources_rise_from_zero():
    circuit = "vcc vcc 0 {vdd}\nvpd pds 0 pwl(0 {vddd} 0.1u {vddd}\n+ 0.2u 0)\nrpd pds pd 200"
    lines = deck_start.ramped(circuit).splitlines()
    assert lines == ["vcc vcc 0 pwl(0 0 5u {vdd})", "vpd pds 0 pwl(0 0 5u {vddd})", "rpd pds pd 200"]
