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

def converter_difference(vgc, table_vgc, table_difference):
    """ctlp - ctln of the unloaded converter, from its dc transfer."""
    table_vgc = np.asarray(table_vgc, float)
    order = np.argsort(table_vgc)
    vgc = np.asarray(vgc, float)
    if np.any(vgc < table_vgc[order][0] - 1e-9) or np.any(vgc > table_vgc[order][-1] + 1e-9):
        raise ValueError("vgc outside the converter's transfer")
    return np.interp(vgc, table_vgc[order], np.asarray(table_difference, float)[order])


def quad_base_difference(unloaded, control_resistance, steered_current, beta,
                         emitter_resistance, ideality, temperature):
    """Quad base difference once the quad and replica base currents load the converter.

    The load-side bases on ctlp carry f * I / beta and the dump-side bases on ctln
    carry (1 - f) * I / beta, each through the converter's load resistance.
    """
    difference = np.array(unloaded, float)
    for _ in range(50):
        share = steering_fraction(difference, steered_current, emitter_resistance,
                                  ideality, temperature)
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
    resistive = emitter_resistance * current / slope
    low = np.full(np.shape(drive), -60.0)
    high = np.full(np.shape(drive), 60.0)

    # u = ln(Il / Id), monotonic in drive
    for _ in range(80):
        middle = (low + high) / 2
        share = 1 / (1 + np.exp(-middle))
        excess = middle + resistive * (2 * share - 1) - drive
        low = np.where(excess < 0, middle, low)
        high = np.where(excess >= 0, middle, high)
    return 1 / (1 + np.exp(-(low + high) / 2))


def steering_small_signal(difference, current, emitter_resistance=0.0, ideality=1.0,
                          temperature=27.0, offset=0.0, electrothermal_resistance=0.0):
    """Share of a small emitter current that reaches the load side.

    The dc operating point follows the law with the electrothermal resistance taken
    off the emitter resistance (a device that carries more current runs hotter, so its
    base-emitter voltage rises less). At signal frequencies the temperature no longer
    follows, and the full emitter resistance acts.
    """
    share = steering_fraction(difference, current, emitter_resistance - electrothermal_resistance,
                              ideality, temperature, offset)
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


def quad_input_resistance(share, current, emitter_resistance, ideality, temperature):
    slope = ideality * thermal_voltage(temperature)
    load = slope / np.maximum(share * current, 1e-30) + emitter_resistance
    dump = slope / np.maximum((1 - share) * current, 1e-30) + emitter_resistance
    return load * dump / (load + dump)


def signal_share(shunt_resistance, input_resistance):
    """Part of the pair's signal current that enters the quad rather than the sources."""
    return shunt_resistance / (shunt_resistance + input_resistance)


def dc_resistance(design):
    return design["quad_emitter_resistance"] - design["quad_electrothermal_resistance"]


def base_difference(vgc, design):
    """ctlp - ctln at vgc, with the quad's base currents on the converter."""
    unloaded = converter_difference(vgc, design["converter_vgc"], design["converter_difference"])
    steered = 2 * design["quad_current"] + design["replica_current"]
    return quad_base_difference(unloaded, design["control_resistance"], steered, design["beta"],
                                dc_resistance(design), design["ideality"], design["temperature"])


def steered_gain(vgc, design):
    """Gain through the pair and the quad's steering, as a real number."""
    temperature = design["temperature"]
    ideality = design["ideality"]
    current = design["quad_current"]
    difference = base_difference(vgc, design)
    share = steering_fraction(difference, current, dc_resistance(design), ideality,
                              temperature, design["quad_offset"])
    fraction = steering_small_signal(difference, current, design["quad_emitter_resistance"],
                                     ideality, temperature, design["quad_offset"],
                                     design["quad_electrothermal_resistance"])
    entering = signal_share(design["shunt_resistance"],
                            quad_input_resistance(share, current, design["quad_emitter_resistance"],
                                                  ideality, temperature))
    pair = pair_gain(design["load_resistance"], design["emitter_resistance"],
                     design["pair_current"], temperature, design["intrinsic_resistance"], ideality)
    return pair * entering * fraction


def gain(vgc, design):
    """Magnitude of the differential voltage gain at vgc.

    The steered signal adds to the feedthrough that reaches the outputs with the
    quad fully off (Sansen, chapter 3), with the phases measured for both.
    """
    steered = steered_gain(vgc, design) * np.exp(1j * design["steered_phase"])
    feedthrough = design["feedthrough"] * np.exp(1j * design["feedthrough_phase"])
    return np.abs(steered + feedthrough)


def gain_db(vgc, design):
    return 20 * np.log10(gain(vgc, design))


# noise, input referred, V/rtHz

def noise_parts(vgc, design):
    """Input-referred noise density of each part at vgc, squared (V^2/Hz)."""
    temperature = design["temperature"]
    kt = BOLTZMANN * (temperature + ZERO_CELSIUS)
    slope = design["ideality"] * thermal_voltage(temperature)
    re1 = slope / (design["pair_current"] / 2)
    degeneration = design["emitter_resistance"] + design["intrinsic_resistance"]
    total_gain = gain(vgc, design)

    difference = base_difference(vgc, design)
    share = steering_fraction(difference, design["quad_current"], dc_resistance(design),
                              design["ideality"], temperature, design["quad_offset"])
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
    low = np.full(voltage.shape, -1.0)
    high = np.full(voltage.shape, 1.0)
    for _ in range(60):
        middle = (low + high) / 2
        excess = 2 * slope * np.arctanh(np.clip(middle, -1 + 1e-15, 1 - 1e-15)) \
            + emitter_resistance * pair_current * middle - voltage
        low = np.where(excess < 0, middle, low)
        high = np.where(excess >= 0, middle, high)
    return (low + high) / 2


def quad_half_output(emitter_current, difference, design):
    """Load-side current of a quad half for a (time-varying) emitter current.

    A quad half cuts off when its emitter current would go negative. The base
    resistance adds r_B / beta to the emitter resistance, as in equation 2.33.
    """
    resistance = design["quad_emitter_resistance"] + design["quad_base_resistance"] / design["beta"]
    current = np.maximum(np.asarray(emitter_current, float), 1e-15)
    share = steering_fraction(np.full(current.shape, difference), current, resistance,
                              design["ideality"], design["temperature"], design["quad_offset"])
    return share * current


def output_wave(amplitude, vgc, design, points=256):
    """Differential output over one period for a sine of this peak differential input."""
    phase = 2 * np.pi * np.arange(points) / points
    x = pair_fraction(amplitude * np.sin(phase),
                      design["emitter_resistance"] + design["intrinsic_resistance"],
                      design["pair_current"], design["temperature"], design["ideality"])
    difference = float(base_difference(vgc, design))
    swing = design["pair_current"] / 2 * x
    positive = quad_half_output(shunted(design["quad_current"] + swing, design), difference, design)
    negative = quad_half_output(shunted(design["quad_current"] - swing, design), difference, design)
    return design["load_resistance"] * (positive - negative)


def shunted(drive, design):
    """Quad half emitter current once the sources' output resistance at nap takes its part.

    nap falls by n VT ln(Ie / IEE) as the half's current rises, and the sources then
    deliver that drop over their resistance, which is the compression of equation 2.48.
    """
    slope = design["ideality"] * thermal_voltage(design["temperature"])
    current = np.maximum(np.asarray(drive, float), 1e-15)
    for _ in range(30):
        drop = slope * np.log(np.maximum(current, 1e-15) / design["quad_current"])
        current = np.maximum(drive - drop / design["shunt_resistance"], 1e-15)
    return current


def hd3_at_output(output_peak, vgc, design):
    """HD3 in dBc for a given peak differential output at vgc."""
    amplitude = output_peak / gain(vgc, design)
    return hd3_dbc(output_wave(float(amplitude), vgc, design))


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
