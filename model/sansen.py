"""Design equations of Sansen, "Optimum Design of Integrated Variable-Gain Amplifiers".

Each function takes its design quantities in SI units, with the temperature in
kelvin. Distortion is returned as a ratio (IM3, not in dB), currents in amperes
and dynamic ranges in dB.
"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


def pair_compression(swing, pair_current, emitter_resistance, temperature):
    """IM3 of a base-driven pair with emitter resistors, equation 2.29.

    swing is the fractional current swing i_p, pair_current the pair's total
    current I_E, and emitter_resistance R_E in each emitter.
    """
    transconductance = pair_current / (2 * thermal_voltage(temperature))
    return swing ** 2 / 4 / (1 + transconductance * emitter_resistance)


def base_resistance_distortion(swing, base_resistance, emitter_current, beta, temperature):
    """Largest IM3 of an emitter-driven pair from its base resistance, equation 2.38.

    emitter_current is the pair's current I_E; for the agc quad it is half the
    quad current (equation 2.41). Source resistance in the base adds to r_B.
    """
    ratio = base_resistance * emitter_current / (beta * thermal_voltage(temperature))
    return 3 / 8 * (ratio * swing) ** 2 * (1 + ratio / 3) / (1 + ratio)


def noise_balance_current(load_resistance, base_resistance, temperature):
    """Quad current at which the peak base-resistance noise equals the load noise,
    I_EBL of equation 4.34."""
    return 2 * math.sqrt(2) * thermal_voltage(temperature) / math.sqrt(load_resistance * base_resistance)


def distortion_range_loss(quad_current, base_resistance, beta, temperature, distortion):
    """Reduction of the dynamic range by base-resistance distortion, DRD of equation 5.5, in dB.

    A negative result means that the distortion limit is not reached at full swing.
    """
    ratio = base_resistance * quad_current / (2 * beta * thermal_voltage(temperature))
    return 20 * math.log10(math.sqrt(3 / (8 * distortion)) * ratio)


def maximum_dynamic_range(base_resistance, temperature, band, signal_to_noise):
    """Largest dynamic range of the agc amplifier, DR_MM of equation 5.13, in dB.

    signal_to_noise is the ratio n (not in dB) asked at the output.
    """
    noise = math.sqrt(2 * BOLTZMANN * temperature * base_resistance * band)
    return 20 * math.log10(thermal_voltage(temperature) / (signal_to_noise * noise))


def pair_current_for_distortion(emitter_resistance, base_resistance, beta, temperature):
    """Smallest pair current that keeps the pair's compression below the quad's
    base-resistance distortion, I_PE of equation 5.22."""
    return thermal_voltage(temperature) * (16 * beta ** 2 / (3 * emitter_resistance * base_resistance ** 2)) ** (1 / 3)


def quad_current_for_noise(pair_current, emitter_resistance, pair_base_resistance,
                           quad_base_resistance_on, quad_base_resistance_off, temperature):
    """Quad current above which the quad's noise exceeds the input pair's, I_EN of equation 5.23.

    The base resistances r_B1 and r_B2 are those of the two devices of a quad half,
    pair_base_resistance is r_B3 of the pair devices, each with its source resistance.
    """
    conductance = 1 / (2 / pair_current + emitter_resistance / thermal_voltage(temperature))
    return conductance * math.sqrt((pair_base_resistance + emitter_resistance)
                                   / (quad_base_resistance_on + quad_base_resistance_off))
