"""Model of the Menvar signal path: gain, noise, distortion and offset.

The equations follow the improved AGC amplifier of Sansen, "Optimum Design of
Integrated Variable-Gain Amplifiers", sections 2.3 to 2.7, 4.4 and 5.2 to 5.7.
Every function takes the design quantities by name, in SI units.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


# gain control

def converter_current(gate, design):
    """Drain current of a degenerated NMOS converter for its gate level.

    The gate level is vgs(I) plus the drop on the degeneration resistor, with
    vgs(I) (switch included) written as c0 + c1 sqrt(I) + c2 I.
    """
    c0, c1, c2 = design["converter_law"]
    resistance = design["converter_resistance"] + c2
    headroom = np.asarray(gate, float) - c0
    root = (-c1 + np.sqrt(np.maximum(c1 ** 2 + 4 * resistance * headroom, 0.0))) / (2 * resistance)
    return np.maximum(root, 0.0) ** 2


def follower_level(gate, design):
    offset, slope = design["follower_law"]
    return offset + slope * np.asarray(gate, float)


def control_difference(vgc, design):
    """ctlp - ctln of the converter with nothing on ctlp and ctln.

    The followers lift vgc and the string's mid level, the degenerated NMOS
    converters turn them into currents, and the loads set a - b. The degenerated
    control pair steers its tail between the 7 kohm loads, with its base currents
    on a and b.
    """
    vgc = np.asarray(vgc, float)
    temperature = design["temperature"]
    signal = converter_current(follower_level(vgc, design), design)
    reference = converter_current(follower_level(design["string_current"] * design["string_resistance"],
                                                 design), design)
    tail_offset, tail_slope = design["control_tail"]
    tail = tail_offset + tail_slope * vgc
    beta = design["control_beta"]
    alpha = beta / (beta + 1)
    base_a = base_b = np.zeros_like(vgc)
    for _ in range(20):
        inputs = design["control_load"] * (reference + base_b - signal - base_a)
        x = pair_fraction(inputs, design["control_emitter_resistance"], tail, temperature,
                          design["control_ideality"])
        collector_a = alpha * tail * (1 + x) / 2
        collector_b = alpha * tail * (1 - x) / 2
        base_a, base_b = collector_a / beta, collector_b / beta
    return design["control_resistance"] * (collector_b - collector_a)


def quad_base_difference(unloaded, control_resistance, steered_current, beta,
                         emitter_resistance, ideality, temperature, quad_current=None, offset=0.0):
    """Quad base difference once the quad and replica base currents load the converter.

    The load-side bases on ctlp carry f * I / beta and the dump-side bases on ctln
    carry (1 - f) * I / beta, each through the converter's load resistance.
    """
    if quad_current is None:
        quad_current = steered_current
    difference = np.array(unloaded, float)
    for _ in range(50):
        share = steering_fraction(difference, quad_current, emitter_resistance,
                                  ideality, temperature, offset)
        loading = control_resistance * (2 * share - 1) * steered_current / beta
        updated = np.asarray(unloaded, float) - loading
        if np.max(np.abs(updated - difference)) < 1e-9:
            return updated
        difference = updated
    raise RuntimeError("quad base difference did not settle")


# quad steering

def steering_fraction(difference, current, emitter_resistance=0.0, ideality=1.0,
                      temperature=27.0, offset=0.0):
    """Fraction of a quad half's current that reaches the load side.

    Solves dV - offset = n VT ln(Il / Id) + re (Il - Id) with Il + Id = current.
    With no emitter resistance it is 1 / (1 + exp(-dV / (n VT))).
    """
    slope = ideality * thermal_voltage(temperature)
    drive = (np.asarray(difference, float) - offset) / slope
    resistive = emitter_resistance * np.asarray(current, float) / slope
    shape = np.broadcast(drive, resistive).shape
    low = np.full(shape, -60.0)
    high = np.full(shape, 60.0)

    # u = ln(Il / Id), monotonic in drive
    for _ in range(80):
        middle = (low + high) / 2
        share = 1 / (1 + np.exp(-middle))
        excess = middle + resistive * (2 * share - 1) - drive
        low = np.where(excess < 0, middle, low)
        high = np.where(excess >= 0, middle, high)
    return 1 / (1 + np.exp(-(low + high) / 2))


def steering_small_signal(difference, current, emitter_resistance=0.0, ideality=1.0,
                          temperature=27.0, offset=0.0):
    """Share of a small emitter current that reaches the load side."""
    share = steering_fraction(difference, current, emitter_resistance, ideality, temperature, offset)
    slope = ideality * thermal_voltage(temperature)
    load = slope / np.maximum(share * current, 1e-30) + emitter_resistance
    dump = slope / np.maximum((1 - share) * current, 1e-30) + emitter_resistance
    return dump / (load + dump)


# input pair

def pair_gain(load_resistance, emitter_resistance, pair_current, temperature,
              intrinsic_resistance=0.0, ideality=1.0):
    """RL / (RE + re1 + reint), with re1 = n VT / (IP / 2)."""
    re1 = ideality * thermal_voltage(temperature) / (pair_current / 2)
    return load_resistance / (emitter_resistance + re1 + intrinsic_resistance)


def pair_degeneration(design):
    """Emitter-side resistance of a pair side besides re1: RE and what the devices add at
    the signal frequency (their emitter, base and source resistances and self-heating)."""
    return design["emitter_resistance"] + design["pair_resistance"]


def shunt_admittance(design, harmonic=1):
    """Admittance at nap (and nan) of everything but the core, at a harmonic of the signal."""
    conductance, susceptance = design["shunt_admittance"]
    return conductance + 1j * susceptance * harmonic


def base_difference(vgc, design):
    """ctlp - ctln at vgc, with the quad's base currents on the converter."""
    steered = 2 * design["quad_current"] + design["replica_current"]
    return quad_base_difference(control_difference(vgc, design), design["control_resistance"], steered,
                                design["beta"], design["quad_emitter_resistance"], design["ideality"],
                                design["temperature"], design["quad_current"], design["quad_offset"])


def quad_share(vgc, design):
    return steering_fraction(base_difference(vgc, design), design["quad_current"],
                             design["quad_emitter_resistance"], design["ideality"],
                             design["temperature"], design["quad_offset"])


def transfer(vgc, design):
    """Complex differential voltage gain at the signal frequency.

    The steered signal adds to the feedthrough of the wiring capacitance from nap
    and nan to the outputs, which the emitter signal at nap drives.
    """
    temperature = design["temperature"]
    ideality = design["ideality"]
    current = design["quad_current"]
    resistance = design["quad_ac_resistance"]
    share = quad_share(vgc, design)
    slope = ideality * thermal_voltage(temperature)
    load = slope / np.maximum(share * current, 1e-30) + resistance
    dump = slope / np.maximum((1 - share) * current, 1e-30) + resistance
    fraction = dump / (load + dump)
    emitter = load * dump / (load + dump)
    entering = (1 / emitter) / (1 / emitter + shunt_admittance(design))
    pair = pair_gain(design["load_resistance"], pair_degeneration(design), design["pair_current"],
                     temperature, 0.0, design["pair_ideality"])
    frequency = 2 * math.pi * design["signal_frequency"]
    return pair * entering * (fraction + 1j * frequency * design["feedthrough_capacitance"] * emitter)


def gain(vgc, design):
    """Magnitude of the differential voltage gain at vgc."""
    return np.abs(transfer(vgc, design))


def gain_db(vgc, design):
    return 20 * np.log10(gain(vgc, design))


# noise, input referred, V/rtHz

def noise_parts(vgc, design):
    """Input-referred noise density of each part at vgc, squared (V^2/Hz)."""
    temperature = design["temperature"]
    kt = BOLTZMANN * (temperature + ZERO_CELSIUS)
    slope = design["ideality"] * thermal_voltage(temperature)
    re1 = design["pair_ideality"] * thermal_voltage(temperature) / (design["pair_current"] / 2)
    degeneration = design["emitter_resistance"] + design["intrinsic_resistance"]
    total_gain = gain(vgc, design)

    share = quad_share(vgc, design)
    half = design["quad_current"]
    load = design["load_resistance"]

    # both sides of the pair
    parts = {
        "degeneration": 4 * kt * 2 * degeneration,
        "pair shot": 2 * 2 * kt * re1,
        "pair base resistance": 2 * 4 * kt * design["pair_base_resistance"],
        "subtractor": 2 * design["subtractor_noise"] ** 2 * (degeneration + re1) ** 2,
    }

    # both quad halves and both loads, at the output
    partition = 2 * CHARGE * half * share * (1 - share)
    steering = 2 * 4 * kt * design["quad_base_resistance"] * (half * share * (1 - share) / slope) ** 2
    output = 2 * (partition + steering) * load ** 2
    parts["quad"] = output / total_gain ** 2
    parts["loads"] = 2 * 4 * kt * load / total_gain ** 2
    return parts


def input_noise(vgc, design):
    return math.sqrt(sum(float(np.sum(value)) for value in noise_parts(vgc, design).values()))


# distortion

def harmonics(wave):
    """Amplitudes of the harmonics of one whole period of samples."""
    spectrum = np.fft.rfft(np.asarray(wave, float))
    return 2 * np.abs(spectrum) / len(wave)


def hd3_dbc(wave):
    amplitudes = harmonics(wave)
    if amplitudes[1] <= 0:
        raise ValueError("no fundamental")
    return 20 * math.log10(max(amplitudes[3], 1e-300) / amplitudes[1])


def pair_fraction(voltage, emitter_resistance, pair_current, temperature, ideality=1.0):
    """x = (Ic1 - Ic2) / IP for a differential input voltage.

    Solves v = 2 n VT atanh(x) + RE IP x, the degenerated pair of section 2.3.
    """
    slope = ideality * thermal_voltage(temperature)
    voltage = np.asarray(voltage, float)
    resistive = emitter_resistance * np.asarray(pair_current, float)
    low = np.full(voltage.shape, -1.0)
    high = np.full(voltage.shape, 1.0)
    for _ in range(60):
        middle = (low + high) / 2
        excess = 2 * slope * np.arctanh(np.clip(middle, -1 + 1e-15, 1 - 1e-15)) \
            + resistive * middle - voltage
        low = np.where(excess < 0, middle, low)
        high = np.where(excess >= 0, middle, high)
    return (low + high) / 2


def base_drive(current, design, static):
    """Change of a quad base node for the wave of the base currents it carries.

    The drive's impedance is taken at each harmonic of the signal frequency (at dc it
    is the converter's load), so the even harmonics of the two halves' base currents,
    which add on the shared node, come back as a common steering voltage.
    """
    spectrum = np.fft.rfft(current)
    impedance = np.zeros(len(spectrum), complex)
    table = np.asarray(design["base_impedance"], float)
    count = min(len(table), len(spectrum))
    impedance[:count] = table[:count, 0] + 1j * table[:count, 1]
    spectrum[0] -= static * len(current)
    return -np.fft.irfft(spectrum * impedance, len(current))


def shunted(level, other, design):
    """Change of a quad half's current for the waves of its own and the other half's
    emitter level about rest: as nap falls, the blocks besides the core give more of the
    pair's current and the half less. The difference sees the admittance of those blocks,
    and the common part also the dc loop, which answers the even harmonics."""
    difference = np.fft.rfft((level - other) / 2)
    common = np.fft.rfft((level + other) / 2)
    count = len(difference)
    admittance = np.array([shunt_admittance(design, harmonic) for harmonic in range(count)])
    admittance[0] = design["shunt_admittance"][0]
    loop = admittance.copy()
    table = np.asarray(design["common_admittance"], float).reshape(-1, 2)
    harmonics = min(len(table), count - 1)
    loop[1:harmonics + 1] = table[:harmonics, 0] + 1j * table[:harmonics, 1]
    return np.fft.irfft(difference * admittance + common * loop, len(level))


def output_wave(amplitude, vgc, design, points=64, iterations=40):
    """Differential output over one period for a sine of this peak differential input.

    Quasi-static at each sample: the degenerated pair, each quad half's steering with
    its series resistance, the sources' output resistance at nap and nan, and the
    drive impedance of the shared quad bases at each harmonic.
    """
    temperature = design["temperature"]
    ideality = design["ideality"]
    slope = ideality * thermal_voltage(temperature)
    resistance = design["quad_emitter_resistance"]
    offset = design["quad_offset"]
    beta = design["beta"]
    half = design["quad_current"]
    phase = 2 * np.pi * np.arange(points) / points
    x = pair_fraction(amplitude * np.sin(phase), pair_degeneration(design), design["pair_current"],
                      temperature, design["pair_ideality"])
    swing = design["pair_current"] / 2 * x
    difference = float(base_difference(vgc, design))
    share = float(steering_fraction(difference, half, resistance, ideality, temperature, offset))
    load_static = 2 * share * half / beta
    dump_static = 2 * (1 - share) * half / beta

    def emitter_level(control_load, control_dump, load, dump):
        # the side that carries more current fixes the level better
        load_side = control_load - slope * np.log(np.maximum(load, 1e-30)) - resistance * load - offset / 2
        dump_side = control_dump - slope * np.log(np.maximum(dump, 1e-30)) - resistance * dump + offset / 2
        return np.where(load >= dump, load_side, dump_side)

    zero = np.zeros(points)
    static_level = float(emitter_level(0.0, -difference, share * half, (1 - share) * half))
    control_load, control_dump = zero.copy(), zero.copy()
    shunt = {1: zero.copy(), -1: zero.copy()}
    for _ in range(iterations):
        loads, dumps, levels = {}, {}, {}
        for sign in (1, -1):
            total = np.maximum(half + sign * swing + shunt[sign], 1e-15)
            fraction = steering_fraction(difference + control_load - control_dump, total, resistance,
                                         ideality, temperature, offset)
            loads[sign] = fraction * total
            dumps[sign] = (1 - fraction) * total
            levels[sign] = emitter_level(control_load, control_dump - difference, loads[sign], dumps[sign])
        updated_load = base_drive((loads[1] + loads[-1]) / beta, design, load_static)
        updated_dump = base_drive((dumps[1] + dumps[-1]) / beta, design, dump_static)
        updated_shunt = {sign: shunted(levels[sign] - static_level, levels[-sign] - static_level, design)
                         for sign in (1, -1)}
        change = max(np.max(np.abs(updated_load - control_load)), np.max(np.abs(updated_dump - control_dump)),
                     *(np.max(np.abs(updated_shunt[sign] - shunt[sign])) * 1e3 for sign in (1, -1)))
        control_load, control_dump, shunt = updated_load, updated_dump, updated_shunt
        if change < 1e-12:
            break
    return design["load_resistance"] * (loads[1] - loads[-1])


def input_for_output(output_peak, vgc, design):
    """Peak differential input whose output fundamental has the peak given."""
    amplitude = output_peak / float(gain(vgc, design))
    for _ in range(4):
        fundamental = harmonics(output_wave(amplitude, vgc, design))[1]
        amplitude *= output_peak / fundamental
    return amplitude


def hd3_at_output(output_peak, vgc, design):
    """HD3 in dBc for a given peak differential output at vgc."""
    return hd3_dbc(output_wave(input_for_output(output_peak, vgc, design), vgc, design))


def largest_input(vgc, design, distortion=0.01, steps=60):
    """Largest peak differential input whose HD3 stays at the distortion given.

    HD3 is not monotonic in the amplitude once a quad half cuts off, so the first
    crossing on a rising grid is found before it is refined by bisection.
    """
    limit = 20 * math.log10(distortion)
    grid = np.geomspace(1e-4, 0.5, steps)
    below = None
    for amplitude in grid:
        if hd3_dbc(output_wave(amplitude, vgc, design)) > limit:
            break
        below = amplitude
    else:
        return float(grid[-1])
    if below is None:
        raise ValueError("distortion limit reached at the smallest amplitude")
    low, high = below, amplitude
    for _ in range(30):
        middle = math.sqrt(low * high)
        if hd3_dbc(output_wave(middle, vgc, design)) > limit:
            high = middle
        else:
            low = middle
    return low


def dynamic_range_db(design, band=5e6, distortion=0.01, vgc_high=0.9, vgc_low=0.1):
    """Largest input at the distortion given, at the lowest gain, over the input
    noise in the band at the highest gain (section 5.2, for a signal-to-noise ratio of one)."""
    signal = largest_input(vgc_low, design, distortion) / math.sqrt(2)
    noise = input_noise(vgc_high, design) * math.sqrt(band)
    return 20 * math.log10(signal / noise)


def dynamic_range_at(vgc, design, band=5e6, distortion=0.01):
    """Largest output at the distortion given over the output noise in the band, at one setting."""
    signal = largest_input(vgc, design, distortion) * gain(vgc, design) / math.sqrt(2)
    noise = input_noise(vgc, design) * gain(vgc, design) * math.sqrt(band)
    return 20 * math.log10(signal / noise)


# offset

def sar_trim(offset, lsb, comparator_offset=0.0, centring=True, bits=7, steps=None):
    """Output offset left after the successive-approximation trim.

    The code is offset binary: code 2**(bits-1) adds nothing and each code step
    subtracts one lsb (or the step given in steps, one entry a bit, most
    significant first). The half-lsb source shifts the output by lsb / 2 during
    the search. A bit stays set while the comparator sees the output above zero.
    """
    if steps is None:
        steps = [lsb * 2 ** (bits - 1 - index) for index in range(bits)]
    middle = steps[0]

    def trimmed(code_bits, search):
        correction = sum(step for step, bit in zip(steps, code_bits) if bit) - middle
        shift = lsb / 2 if (centring and search) else 0.0
        return offset - correction + shift

    code_bits = [0] * bits
    for index in range(bits):
        code_bits[index] = 1
        if trimmed(code_bits, True) + comparator_offset < 0:
            code_bits[index] = 0
    return trimmed(code_bits, False)


def trimmed_offset_at(gain_ratio, residual_input, residual_output=0.0):
    """Output offset at a lower gain, for the part of the residual ahead of the quad
    (pair and trim, which scale with the steering) and the part after it."""
    return residual_input * gain_ratio + residual_output
