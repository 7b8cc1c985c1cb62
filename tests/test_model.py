import importlib.util
import math
import pathlib

import numpy as np
import pytest

from model import menvar

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# thermal voltage at 27 C, 25.865 mV
VT27 = 0.025865


def design(**changes):
    values = {
        "temperature": 27.0,
        "signal_frequency": 5e6,
        "ideality": 1.0,
        "follower_law": [0.0, 1.0],
        "converter_law": [0.0, 0.0, 0.0],
        "converter_resistance": 20e3,
        "string_current": 25e-6,
        "string_resistance": 20e3,
        "control_load": 5e3,
        "control_tail": [100e-6, 0.0],
        "control_beta": 1e12,
        "control_ideality": 1.0,
        "control_emitter_resistance": 2e3,
        "control_resistance": 7e3,
        "base_impedance": [[7e3, 0.0]],
        "beta": 1e9,
        "pair_current": 3.2e-3,
        "quad_current": 0.3e-3,
        "replica_current": 75e-6,
        "load_resistance": 800.0,
        "emitter_resistance": 80.0,
        "pair_ideality": 1.0,
        "intrinsic_resistance": 0.0,
        "pair_resistance": 0.0,
        "quad_emitter_resistance": 0.0,
        "quad_ac_resistance": 0.0,
        "quad_offset": 0.0,
        "shunt_admittance": [1e-15, 0.0],
        "common_admittance": [],
        "feedthrough_capacitance": 0.0,
        "pair_base_resistance": 0.0,
        "quad_base_resistance": 0.0,
        "subtractor_noise": 0.0,
    }
    values.update(changes)
    return values


# steering

def test_thermal_voltage_at_27_c():
    assert menvar.thermal_voltage(27.0) == pytest.approx(VT27, rel=1e-4)


def test_steering_gives_half_at_zero():
    assert menvar.steering_fraction(0.0, 0.3e-3) == pytest.approx(0.5, abs=1e-9)
    assert menvar.steering_fraction(0.0, 0.3e-3, emitter_resistance=10.0) == pytest.approx(0.5, abs=1e-9)


def test_steering_is_symmetric_and_rises_with_the_difference():
    high = float(menvar.steering_fraction(0.05, 0.3e-3, 7.0))
    low = float(menvar.steering_fraction(-0.05, 0.3e-3, 7.0))
    assert high + low == pytest.approx(1.0, abs=1e-9)
    assert high > 0.8


def test_steering_at_vt_ln3_gives_three_quarters():
    assert menvar.steering_fraction(VT27 * math.log(3), 0.3e-3) == pytest.approx(0.75, rel=1e-4)


def test_emitter_resistance_and_offset_shift_the_law():
    # with re = 10 ohm and 0.3 mA, f = 3/4 needs VT ln 3 + 10 * 0.15 mA = 29.92 mV
    assert menvar.steering_fraction(0.029916, 0.3e-3, 10.0) == pytest.approx(0.75, rel=1e-3)
    assert menvar.steering_fraction(0.002, 0.3e-3, offset=0.002) == pytest.approx(0.5, abs=1e-9)


def test_small_signal_share_equals_dc_share_without_resistance():
    dc = menvar.steering_fraction(-0.1, 0.3e-3)
    assert menvar.steering_small_signal(-0.1, 0.3e-3) == pytest.approx(dc, rel=1e-6)


def test_small_signal_share_gains_from_emitter_resistance_when_steered_off():
    # deep steering: (re_dump + re) / re_dump, re_dump = 25.865 mV / 0.3 mA = 86.22 ohm
    dc = float(menvar.steering_fraction(-0.25, 0.3e-3, 10.0))
    ac = float(menvar.steering_small_signal(-0.25, 0.3e-3, 10.0))
    assert ac / dc == pytest.approx(96.22 / 86.22, rel=2e-3)


# pair and gain

def test_pair_gain_by_hand():
    # re1 = 25.865 mV / 1.6 mA = 16.17 ohm, 800 / 96.17 = 8.319
    assert menvar.pair_gain(800, 80, 3.2e-3, 27.0) == pytest.approx(8.319, rel=1e-3)


def test_gain_doubles_with_load_resistance():
    base = menvar.gain(0.9, design())
    assert menvar.gain(0.9, design(load_resistance=1600.0)) == pytest.approx(2 * base, rel=1e-9)


def test_gain_at_mid_control_is_half_the_pair_gain():
    expected = 0.5 * menvar.pair_gain(800, 80, 3.2e-3, 27.0)
    assert menvar.gain(0.5, design()) == pytest.approx(expected, rel=1e-6)


def test_gain_rises_with_vgc():
    gains = menvar.gain(np.array([0.1, 0.3, 0.5, 0.7, 0.9]), design())
    assert np.all(np.diff(gains) > 0)


def test_converter_current_by_hand():
    # 1 V over an ideal 20 kohm converter: 50 uA; with vgs = 0.5 V + 1 kohm I: 0.5 V / 21 kohm
    assert menvar.converter_current(1.0, design()) == pytest.approx(50e-6, rel=1e-9)
    law = design(converter_law=[0.5, 0.0, 1e3])
    assert menvar.converter_current(1.0, law) == pytest.approx(0.5 / 21e3, rel=1e-9)


def test_converter_current_with_a_square_root_term():
    # 1.2 V = 0.2 V + 10 sqrt(I) + 20 kohm I: 20e3 s^2 + 10 s - 1 = 0, s = 6.8255e-3, I = 46.59 uA
    law = design(converter_law=[0.2, 10.0, 0.0])
    assert menvar.converter_current(1.2, law) == pytest.approx(46.59e-6, rel=1e-3)


def test_control_difference_is_zero_where_the_converters_balance():
    # the string's level is 25 uA * 20 kohm = 0.5 V, so vgc = 0.5 V balances the two sides
    assert float(menvar.control_difference(0.5, design())) == pytest.approx(0.0, abs=1e-12)


def test_control_difference_by_hand():
    # vgc 0.6 V: 30 uA against 25 uA, a - b = 5 kohm * -5 uA = -25 mV across a pair of
    # 2 kohm emitters and 100 uA: -25 mV = 2 VT atanh(x) + 0.2 V x, x = -0.09924
    # (x + x^3 / 3 for atanh), and ctlp - ctln = 7 kohm * 100 uA * 0.09924 = 69.47 mV
    assert float(menvar.control_difference(0.6, design())) == pytest.approx(0.06947, rel=2e-3)


def test_base_currents_pull_the_difference_toward_zero():
    # fully steered, ctlp carries I / beta more than ctln: 7 kohm * 0.675 mA / 100 = 47.25 mV
    loaded = menvar.quad_base_difference(0.5, 7e3, 0.675e-3, 100.0, 0.0, 1.0, 27.0)
    assert 0.5 - float(loaded) == pytest.approx(0.04725, rel=1e-3)
    negative = menvar.quad_base_difference(-0.5, 7e3, 0.675e-3, 100.0, 0.0, 1.0, 27.0)
    assert float(negative) == pytest.approx(-float(loaded), rel=1e-9)


def test_feedthrough_sets_the_floor():
    # quad off: the dump side's emitter is VT / 0.3 mA = 86.22 ohm, and the pair's 5 mA/V a
    # side drive 10 fF at 5 MHz: 2 RL i (w C Z) = 8.319 * 2 pi 5 MHz * 10 fF * 86.22 ohm = 2.253e-4
    floor = design(string_current=100e-6, feedthrough_capacitance=10e-15)
    assert menvar.gain(0.1, floor) == pytest.approx(2.253e-4, rel=2e-3)


# noise

def test_degeneration_noise_alone():
    # sqrt(4 k 300.15 K * 2 * 80 ohm) = 1.6286 nV/rtHz
    parts = menvar.noise_parts(0.9, design(load_resistance=1e-9))
    assert math.sqrt(parts["degeneration"]) == pytest.approx(1.6286e-9, rel=1e-3)


def test_noise_of_the_loads_falls_with_gain():
    high = menvar.noise_parts(0.9, design())["loads"]
    low = menvar.noise_parts(0.5, design())["loads"]
    assert low / high == pytest.approx((menvar.gain(0.9, design()) / menvar.gain(0.5, design())) ** 2,
                                       rel=1e-6)


def test_subtractor_noise_referred_through_the_pair():
    # 10 pA/rtHz a side through RE + re1 = 96.17 ohm: sqrt(2) * 0.9617 nV/rtHz
    parts = menvar.noise_parts(0.9, design(subtractor_noise=10e-12))
    assert math.sqrt(parts["subtractor"]) == pytest.approx(math.sqrt(2) * 0.9617e-9, rel=1e-3)


# distortion

def test_hd3_of_a_tanh_pair():
    # tanh(a sin) has HD3 = a^2 / 12; a = 0.05 gives -73.62 dBc
    phase = 2 * np.pi * np.arange(256) / 256
    assert menvar.hd3_dbc(np.tanh(0.05 * np.sin(phase))) == pytest.approx(-73.62, abs=0.05)


def test_undegenerated_pair_fraction_is_tanh():
    x = menvar.pair_fraction(np.array([0.01, -0.02]), 0.0, 3.2e-3, 27.0)
    assert x == pytest.approx(np.tanh(np.array([0.01, -0.02]) / (2 * VT27)), rel=1e-5)


def test_pair_hd3_of_a_tanh_pair_through_the_model():
    phase = 2 * np.pi * np.arange(256) / 256
    wave = menvar.pair_fraction(0.1 * 2 * VT27 * np.sin(phase), 0.0, 3.2e-3, 27.0)
    # a = 0.1: HD3 = 0.01 / 12, -61.58 dBc
    assert menvar.hd3_dbc(wave) == pytest.approx(-61.58, abs=0.05)


def test_hd3_rises_12_db_for_twice_the_amplitude():
    low = menvar.hd3_at_output(0.05, 0.9, design())
    high = menvar.hd3_at_output(0.1, 0.9, design())
    assert high - low == pytest.approx(12.04, abs=0.3)


def test_shunt_at_the_quad_emitters_compresses():
    # a linear pair swings a fully steered half by i = 0.5; with k = VT / (RS IEE) = 0.0862,
    # HD3 = k i^2 / (12 (1 + k)^3) = -57.07 dBc
    linear = design(emitter_resistance=1e6, shunt_admittance=[1e-3, 0.0], string_current=0.0)
    amplitude = 0.5 * 0.3e-3 * 2 / 3.2e-3 * (1e6 * 3.2e-3)
    assert menvar.hd3_dbc(menvar.output_wave(amplitude, 0.9, linear)) == pytest.approx(-57.07, abs=0.1)


def test_small_signal_wave_follows_the_gain():
    wave = menvar.output_wave(1e-4, 0.7, design())
    fundamental = menvar.harmonics(wave)[1]
    assert fundamental / 1e-4 == pytest.approx(menvar.gain(0.7, design()), rel=1e-3)


def test_wave_with_no_fundamental_fails():
    with pytest.raises(ValueError):
        menvar.hd3_dbc(np.zeros(64))


def test_largest_input_is_near_the_quad_cut_off_at_full_gain():
    # the quad half cuts off once the pair swing IP x / 2 passes 0.3 mA
    amplitude = menvar.largest_input(0.9, design())
    x = float(menvar.pair_fraction(np.array([amplitude]), 80.0, 3.2e-3, 27.0)[0])
    assert 0.8 < 3.2e-3 * x / 2 / 0.3e-3 < 1.3


# offset

def test_trim_with_centring_by_hand():
    # 10.3 mV, 2 mV lsb: five steps leave 0.3 mV
    assert menvar.sar_trim(10.3e-3, 2e-3) == pytest.approx(0.3e-3, abs=1e-12)
    assert menvar.sar_trim(-10.3e-3, 2e-3) == pytest.approx(-0.3e-3, abs=1e-12)


def test_trim_with_comparator_offset_by_hand():
    # the comparator's +1.5 mV takes a sixth step: -1.7 mV
    assert menvar.sar_trim(10.3e-3, 2e-3, comparator_offset=1.5e-3) == pytest.approx(-1.7e-3, abs=1e-12)


def test_trim_residual_is_half_an_lsb_with_centring_and_a_whole_one_without():
    # off the lsb grid, so that no offset lands on a decision edge
    offsets = np.linspace(-100e-3, 100e-3, 401) + 0.123e-3
    centred = np.array([menvar.sar_trim(value, 2e-3) for value in offsets])
    plain = np.array([menvar.sar_trim(value, 2e-3, centring=False) for value in offsets])
    assert centred.min() >= -1e-3 - 1e-12 and centred.max() < 1e-3
    assert plain.min() >= -1e-12 and plain.max() < 2e-3
    assert plain.max() > 1.5e-3


def test_trim_saturates_out_of_range():
    # code 127 removes 63 lsb
    assert menvar.sar_trim(200e-3, 2e-3) == pytest.approx(200e-3 - 63 * 2e-3, abs=1e-12)


def test_trimmed_offset_scales_with_gain():
    assert menvar.trimmed_offset_at(0.1, 2e-3, 0.1e-3) == pytest.approx(0.3e-3, rel=1e-9)


# bench measurement code

def test_read_table_known_rows(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.9 3.3 0.9 2.98\n 0.8 3.3 0.8 2.97\n")
    table = bench.read_table(path, 2)
    assert table.shape == (2, 3)
    assert table[1, 1] == pytest.approx(2.97)
    assert table[1, 2] == pytest.approx(0.8)


def test_read_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.9 3.3 0.9\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(garbled, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_table(empty, 2)


def test_tagged_lines():
    text = "reference 0.1 0.5 1e-9 -0.2\nnoise\nreference 0.2 0.7 2e-9 -0.1\n"
    assert bench.tagged(text, "reference", 4)[1] == [0.2, 0.7, 2e-9, -0.1]


def test_tagged_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.tagged("nothing here\n", "reference", 4)
    with pytest.raises(bench.BenchError):
        bench.tagged("reference 0.1 nan-ish 1 2\n", "reference", 4)
    with pytest.raises(bench.BenchError):
        bench.tagged("core_gain 7.6\n", "core_gain", 3)


def test_supply_check_fails_on_a_collapsed_sweep():
    good = np.array([[3.3, 1.0], [3.3, 2.0]])
    bench.check_supply(good, 0, 3.3, "sweep")
    with pytest.raises(bench.BenchError):
        bench.check_supply(np.array([[3.3, 1.0], [0.0, 2.0]]), 0, 3.3, "sweep")


def test_steering_fit_recovers_a_known_law():
    # the law written out for n = 1.02, re = 8 ohm, 0.25 mV of offset and 0.35 mA
    share = np.logspace(-4, math.log10(0.98), 60)
    current = np.full_like(share, 0.35e-3)
    difference = 1.02 * VT27 * np.log(share / (1 - share)) + 8.0 * current * (2 * share - 1) + 0.25e-3
    ideality, resistance, offset, error = bench.fit_steering(difference, share, current, 27.0)
    assert ideality == pytest.approx(1.02, rel=1e-3)
    assert resistance == pytest.approx(8.0, rel=1e-2)
    assert offset == pytest.approx(0.25e-3, rel=1e-2)
    assert error < 1e-6


def test_steering_fit_with_too_few_points_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_steering(np.array([0.0, 0.1]), np.array([0.5, 0.98]), np.array([3e-4, 3e-4]), 27.0)


RAW = """Title: sweep
Date: now
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(outp)\tvoltage
\t2\tv(n.x1.m1#gp)\tvoltage
Values:
 0\t0.9
\t3.02
\t1.5
 1\t0.8
\t3.03
\t1.4
"""


def test_read_raw_known_points(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    names, table = bench.read_raw(path)
    assert names == ["v(v-sweep)", "v(outp)", "v(n.x1.m1#gp)"]
    assert table[1].tolist() == [0.8, 3.03, 1.4]


def test_read_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.rsplit("\t1.4", 1)[0])
    with pytest.raises(bench.BenchError):
        bench.read_raw(short)
    other = tmp_path / "other.raw"
    other.write_text("0.9 3.02\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(other)


def test_nodesets_leave_out_the_sweep_and_device_nodes():
    nodes = bench.nodes_at(["v(v-sweep)", "v(outp)", "v(n.x1.m1#gp)", "i(vcc)"], [0.9, 3.02, 1.5, -1e-3])
    assert nodes == {"v(outp)": 3.02}


def test_point_must_match_the_sweep():
    names = ["v(outp)", "v(outn)", "v(nap)", "v(nan)"]
    row = [3.02, 3.03, 2.2, 2.2]
    bench.check_point("p", [1, 0, 0.1, 3.0205, 3.03, 2.2, 2.2], names, row)
    with pytest.raises(bench.BenchError):
        bench.check_point("p", [1, 0, 0.1, 3.022, 3.03, 2.2, 2.2], names, row)
    with pytest.raises(bench.BenchError):
        bench.check_point("p", [1, 0, 0.1, 3.02, 3.03, 2.2, 2.2], names[:3], row[:3])


def test_steering_fit_discounts_points_it_cannot_trust():
    # the deep points carry a 20% error, but their uncertainty says so
    share = np.logspace(-5, math.log10(0.98), 80)
    current = np.full_like(share, 0.45e-3)
    difference = 1.03 * VT27 * np.log(share / (1 - share)) + 5.0 * current * (2 * share - 1) + 0.4e-3
    uncertainty = np.full_like(share, 1e-4)
    measured = share * np.where(share < 1e-3, 1.2, 1.0)
    ideality, resistance, offset, _ = bench.fit_steering(difference, measured, current, 27.0, uncertainty)
    assert ideality == pytest.approx(1.03, rel=3e-3)
    assert resistance == pytest.approx(5.0, rel=0.05)
    plain = bench.fit_steering(difference, measured, current, 27.0)
    assert abs(plain[0] - 1.03) > abs(ideality - 1.03)


NETLIST = """* cells
.subckt gain_control vgc ctlp ctln vcc gnd
xrcp vcc ctlp gnd rppd w=1u l=27.1u b=0 ; 7 kohm
xrcn vcc ctln gnd rppd
+ w=1u l=27.1u b=0
xqa ctlp a ea gnd npn13G2 Nx=1
.ends gain_control
.subckt vga_core outp outn nap nan vcc gnd
X3 vcc outp gnd rppd l=5.93u w=1u b=0
X6 vcc outp gnd rppd l=5.93u w=1u b=0
Cw79 nap outp 8.44795e-15
Cw75 nan outp 0.4f
.ends vga_core
"""


def test_spice_numbers():
    assert bench.spice_number("5.93u") == pytest.approx(5.93e-6)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench.spice_number("0.4f") == pytest.approx(0.4e-15)
    assert bench.spice_number("7000") == 7000.0


def test_drawn_resistors_join_continuation_lines():
    found = bench.drawn_resistors(NETLIST, "gain_control")
    assert found == [("vcc", "ctlp", "1u 27.1u 0"), ("vcc", "ctln", "1u 27.1u 0")]


def test_parallel_resistors_between_two_nodes():
    # two 1594 ohm legs: 797 ohm
    resistors = bench.drawn_resistors(NETLIST, "vga_core")
    assert bench.resistance(resistors, {"1u 5.93u 0": 1594.0}, "vcc", "outp") == pytest.approx(797.0)
    with pytest.raises(bench.BenchError):
        bench.resistance(resistors, {"1u 5.93u 0": 1594.0}, "vcc", "outn")


def test_drawn_capacitance_between_two_nodes():
    assert bench.drawn_capacitance(NETLIST, "vga_core", "outp", "nap") == pytest.approx(8.44795e-15)
    assert bench.drawn_capacitance(NETLIST, "vga_core", "nan", "outn") == 0.0


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.cell_lines(NETLIST, "comparator")


def test_shunt_splits_difference_and_common_swing():
    # at the fundamental a difference sees the blocks' 50 uS and a common swing the loop's 1 mS
    wave = 1e-3 * np.sin(2 * np.pi * np.arange(64) / 64)
    blocks = design(shunt_admittance=[50e-6, 0.0], common_admittance=[[1e-3, 0.0]])
    assert menvar.shunted(wave, -wave, blocks) == pytest.approx(50e-6 * wave, abs=1e-15)
    assert menvar.shunted(wave, wave, blocks) == pytest.approx(1e-3 * wave, abs=1e-15)
