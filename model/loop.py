import math
from dataclasses import dataclass, replace

import numpy as np

from model import logic

FULL_SCALE = 1e-12
OFFSET_CAPACITANCE = 1.5e-12
PAD = 2e-12
PHASE_TIME = 480e-9

G2 = 1.0
G2_FEEDBACK = 0.5

# int2's capacitors per half, whose ratio sets its leakage through OA2's gain
CINT2 = 0.5e-12
CS2 = 0.5e-12
CREF2 = 0.25e-12

# a plate driver's settling is measured to 0.01% of vref
PLATE_BAND = 1e-4


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, in volts, farads, ohms, seconds and V/V.

    cref and coff are the capacitances from each plate to S, c_sense is everything on S apart from
    the pad and the sensor (the plates and the banks included), c_mirror is half B's mirror and
    c_summing each summing node's capacitance besides Cint. oa1_offset is OA1's differential input
    offset, which no corner run measures.
    """
    vref: float
    cref: float
    coff: float
    cint: float
    c_sense: float
    c_mirror: float
    c_summing: float
    offset_lsb: float
    gain_lsb: float
    oa1_gain: float
    oa1_ugf_hold: float
    oa1_ugf_integrate: float
    oa1_slew: float
    r_switch: float
    t_plate: float
    comparator_offset: float
    comparator_hysteresis: float
    oa2_gain: float
    charge_at_rest: float
    oa1_offset: float = 0.0
    c_pad: float = PAD
    phase_time: float = PHASE_TIME


def ideal(cref=1e-12, coff=1.5e-12, cint=4e-12, vref=0.9):
    """A loop with infinite gain and bandwidth, no offset, and half B's mirror equal to S at 1.5 pF."""
    return Parameters(
        vref=vref, cref=cref, coff=coff, cint=cint, c_sense=cref + coff, c_mirror=cref + coff + PAD + 1.5e-12,
        c_summing=0.0, offset_lsb=8e-15, gain_lsb=16e-15, oa1_gain=math.inf, oa1_ugf_hold=math.inf,
        oa1_ugf_integrate=math.inf, oa1_slew=math.inf, r_switch=0.0, t_plate=0.0, comparator_offset=0.0,
        comparator_hysteresis=0.0, oa2_gain=math.inf, charge_at_rest=0.0)


def balanced(parameters, cx):
    """The same loop with half B's mirror equal to S at this sensor capacitance."""
    return replace(parameters, c_mirror=parameters.c_sense + parameters.c_pad + cx)


def ideal_mean(cx):
    return (cx - OFFSET_CAPACITANCE) / FULL_SCALE


def time_constant(unity_gain_frequency):
    return 1.0 / (2 * math.pi * unity_gain_frequency)


def settling_error(step, tau, slew, time):
    """What a step of the output still lacks at the end of a phase.

    The amplifier slews while the step is larger than slew * tau, and settles linearly with tau after.
    """
    if tau <= 0 or step == 0:
        return 0.0
    size = abs(step)
    if size <= slew * tau:
        return step * math.exp(-time / tau)
    slewing = size / slew - tau
    if slewing >= time:
        return math.copysign(size - slew * time, step)
    return math.copysign(slew * tau * math.exp(-(time - slewing) / tau), step)


def remainder(parameters, tau):
    """Fraction of a step left after one phase of a first-order settling."""
    if tau <= 0:
        return 0.0
    return math.exp(-parameters.phase_time / tau)


def plate_tau(parameters):
    return parameters.t_plate / math.log(1 / PLATE_BAND)


def int2_leak(parameters):
    return (CS2 + CREF2) / (CINT2 * parameters.oa2_gain)


def nominal_g1(parameters, trim_gain=0):
    return (parameters.cref + trim_gain * parameters.gain_lsb) / parameters.cint


def compare(parameters, x2, last_level):
    """b = 1 when X2 is above the threshold, which hysteresis moves toward the last decision."""
    difference = parameters.vref * x2 - parameters.comparator_offset + parameters.comparator_hysteresis * last_level
    return 1.0 if difference > 0 else -1.0


def hold(parameters, charge_a, charge_b):
    """Differential output of int1 in p1, with S and the mirror apart.

    Each island holds Cint (v_sum - v_out) + c_summing v_sum, and OA1 keeps v_suma - v_sumb at
    Vd / A + Vos. Voltages are taken from the reset levels.
    """
    island = parameters.cint + parameters.c_summing
    numerator = charge_a - charge_b - parameters.oa1_offset * island
    return numerator / (parameters.cint + island / parameters.oa1_gain)


def integrate(parameters, charge_a, charge_b, c_sense_total):
    """Differential output of int1 at the end of a settled p2, with S joined to A and the mirror to B."""
    island_a = parameters.cint + parameters.c_summing + c_sense_total
    island_b = parameters.cint + parameters.c_summing + parameters.c_mirror
    numerator = charge_a / island_a - charge_b / island_b - parameters.oa1_offset
    return numerator / (parameters.cint / 2 * (1 / island_a + 1 / island_b) + 1 / parameters.oa1_gain)


def summing_levels(parameters, charge_a, charge_b, c_sense_total, output):
    """Summing-node levels of both halves in p2 for a given differential output."""
    island_a = parameters.cint + parameters.c_summing + c_sense_total
    island_b = parameters.cint + parameters.c_summing + parameters.c_mirror
    return (charge_a - parameters.cint * output / 2) / island_a, (charge_b + parameters.cint * output / 2) / island_b


def p1_plates(parameters, bit):
    """Drive, offset and reference plate levels in p1."""
    return (0.0, parameters.vref, parameters.vref * bit)


def p2_plates(parameters, bit):
    return (parameters.vref, 0.0, parameters.vref * (1 - bit))


def approach(levels, targets, left):
    """Plate levels after a phase of first-order settling that leaves the fraction left of each step."""
    return tuple(target + (level - target) * left for level, target in zip(levels, targets))


@dataclass
class Record:
    levels: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


def simulate(parameters, cx, cycles, trim_offset=0, trim_gain=0):
    """The loop from reset over the given counted cycles.

    Cycle n starts with p1: the comparator latches X2, int1 holds and int2 samples X1. In p2 the
    plates step, S joins half A's summing node and both integrators integrate. Returns the level
    v = 2b - 1 of each cycle, X1 late in each p1 and after the last cycle, and X2 after each p2.
    """
    p = parameters
    plate_capacitors = (cx, p.coff + trim_offset * p.offset_lsb, p.cref + trim_gain * p.gain_lsb)
    c_sense_total = p.c_sense + p.c_pad + cx
    tau_hold = time_constant(p.oa1_ugf_hold)
    tau_integrate = time_constant(p.oa1_ugf_integrate)
    plate_left = remainder(p, plate_tau(p))
    sense_left = remainder(p, p.r_switch * c_sense_total)
    mirror_left = remainder(p, p.r_switch * p.c_mirror)
    leak2 = int2_leak(p)

    # reset: plates at their p1 levels, islands, outputs and int2 at their reset levels
    level = -1.0
    plates = p1_plates(p, 0)
    charge_a = charge_b = 0.0
    sense_level = mirror_level = 0.0
    output = 0.0
    x2 = 0.0
    levels, x1_samples, x2_samples = [], [], []

    for cycle in range(cycles + 1):
        # p1: decision, plates to their p1 levels while S and the mirror reset, int1 holds
        if cycle < cycles:
            level = compare(p, x2, level)
        bit = (level + 1) / 2
        plates = approach(plates, p1_plates(p, bit), plate_left)
        target = hold(p, charge_a, charge_b)
        output = target - settling_error(target - output, tau_hold, p.oa1_slew, p.phase_time)
        sampled = output / p.vref
        x1_samples.append(sampled)
        if cycle == cycles:
            break
        levels.append(level)

        # p2: the plates' steps and what S and the mirror kept from their resets join the islands
        stepped = approach(plates, p2_plates(p, bit), plate_left)
        packet = sum(c * (after - before) for c, before, after in zip(plate_capacitors, plates, stepped))
        plates = stepped
        joined_a = charge_a + c_sense_total * sense_level * sense_left + packet + p.charge_at_rest
        joined_b = charge_b + p.c_mirror * mirror_level * mirror_left
        target = integrate(p, joined_a, joined_b, c_sense_total)
        output = target - settling_error(target - output, tau_integrate, p.oa1_slew, p.phase_time)

        # S and the mirror leave with their share, which their resets then discard
        sense_level, mirror_level = summing_levels(p, joined_a, joined_b, c_sense_total, output)
        charge_a = joined_a - c_sense_total * sense_level
        charge_b = joined_b - p.c_mirror * mirror_level

        x2 = (1 - leak2) * x2 + G2 * sampled - G2_FEEDBACK * level
        x2_samples.append(x2)

    return Record(np.array(levels), np.array(x1_samples), np.array(x2_samples))


def corrected_mean(levels, x1, g1):
    """mean(v) + dX1 / (g1 N) over the counted cycles."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) == 0 or len(x1) != len(levels) + 1:
        raise ModelError("a corrected mean needs N levels and N + 1 samples of X1")
    return float(levels.mean() + (x1[-1] - x1[0]) / (g1 * len(levels)))


def mean(parameters, cx, cycles, trim_offset=0, trim_gain=0):
    """The corrected mean with the model's own g1."""
    record = simulate(parameters, cx, cycles, trim_offset, trim_gain)
    return corrected_mean(record.levels, record.x1, nominal_g1(parameters, trim_gain))


def code(parameters, cx, trim_offset=0, trim_gain=0):
    """The 16-bit code of a conversion: the logic's sinc3 over the counted cycles from reset."""
    record = simulate(parameters, cx, logic.TAPS, trim_offset, trim_gain)
    return logic.code([int(level > 0) for level in record.levels])
