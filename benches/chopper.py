import os

import numpy as np

from benches import measure

MODES = {"straight": 0, "crossed": 1, "toggling": 2}
SETTLING_CYCLES = 6

# below this, in vref of X1 a cycle, the crossed state has not reversed OA1's error
REVERSAL_FLOOR = 2e-4


class ChopperError(Exception):
    pass


def x1_samples(folder, stem="chop_rest"):
    """X1 late in p1 of each cycle after the release, in vref, and the run's mode."""
    try:
        facts = measure.read_facts(os.path.join(folder, f"{stem}.facts"))
        wave = measure.read_wave(os.path.join(folder, f"{stem}.wave"))
    except measure.MeasurementError as error:
        raise ChopperError(str(error)) from error
    for name in ("vdd", "vref", "release", "cycles", "mode"):
        if name not in facts:
            raise ChopperError(f"{stem}.facts in {folder} lacks {name}")
    for name in ("v(clk)", "v(x1p)", "v(x1n)"):
        if name not in wave:
            raise ChopperError(f"{stem}.wave in {folder} lacks {name}")
    time_points = wave["time"]
    edges = measure.crossings(time_points, wave["v(clk)"], facts["vdd"] / 2, rising=True)
    if len(edges) < 2:
        raise ChopperError(f"the run in {folder} has fewer than two rising clock edges")
    period = np.median(np.diff(edges))
    first = int(np.argmin(np.abs(edges - facts["release"])))
    if abs(edges[first] - facts["release"]) > 0.1 * period:
        raise ChopperError(f"no clock edge releases reset in the run in {folder}")
    cycles = int(facts["cycles"])
    if cycles < SETTLING_CYCLES + 6:
        raise ChopperError(f"the run in {folder} holds {cycles} cycles, too few to fit")
    moments = edges[first] + (np.arange(cycles + 1) + 0.45) * period
    if moments[-1] > time_points[-1]:
        raise ChopperError(f"the run in {folder} ends before its last sample")
    x1 = (wave["v(x1p)"] - wave["v(x1n)"]) / facts["vref"]
    return np.interp(moments, time_points, x1)[SETTLING_CYCLES:], int(facts["mode"])


def drift(samples):
    """X1's mean step a cycle, fitted beside an alternating term.

    The alternating term takes OA1's offset as seen on X1 in each chopper state, which would
    otherwise bias the slope of a short record.
    """
    count = np.arange(len(samples))
    basis = np.column_stack([np.ones(len(samples)), count, (-1.0) ** count])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(solution[1])


def alternating_fraction(sample, nominal):
    """The part of OA1's error charge a cycle that the toggling chopper alternates.

    Each argument holds the drifts of the three runs by mode name, on the mismatch sample and
    on the nominal circuit. The held runs split X1's drift into OA1's part, which reverses with
    the chopper state, and the rest, which does not. Toggling adds a drift of its own (the
    switches' charge and the gates' charge as they change islands), which the nominal runs
    show. Whatever of OA1's part the sample's toggling run drifts by beyond that is what the
    chopper left in place.
    """
    oa1 = 0.5 * (sample["straight"] - sample["crossed"]) - 0.5 * (nominal["straight"] - nominal["crossed"])
    if abs(oa1) < REVERSAL_FLOOR:
        return 0.0, oa1
    toggle_sample = sample["toggling"] - 0.5 * (sample["straight"] + sample["crossed"])
    toggle_nominal = nominal["toggling"] - 0.5 * (nominal["straight"] + nominal["crossed"])
    left = (toggle_sample - toggle_nominal) / oa1
    return float(min(max(1.0 - left, 0.0), 1.0)), oa1


def run_drifts(folders):
    """X1's drift of each mode's run, checking that each ran the mode it is filed under."""
    drifts = {}
    for name, mode in MODES.items():
        if name not in folders:
            raise ChopperError(f"no {name} run")
        samples, found = x1_samples(folders[name])
        if found != mode:
            raise ChopperError(f"the {name} run in {folders[name]} ran mode {found}")
        drifts[name] = drift(samples)
    return drifts


def figures(sample_folders, nominal_folders):
    """chop_alternating and the drifts of the six runs, from their run folders by mode name."""
    sample = run_drifts(sample_folders)
    nominal = run_drifts(nominal_folders)
    fraction, oa1 = alternating_fraction(sample, nominal)
    result = {f"drift_{name}": value for name, value in sample.items()}
    result |= {f"drift_{name}_nominal": value for name, value in nominal.items()}
    result["oa1_drift"] = oa1
    result["chop_alternating"] = fraction
    return result


def figures_of_samples(samples, nominal_folders):
    """figures() on the mismatch sample whose OA1 drift reverses most, with its key as chop_sample.

    samples maps a key (the seed) to that sample's run folders by mode name.
    """
    if not samples:
        raise ChopperError("no mismatch sample")
    nominal = run_drifts(nominal_folders)
    reversal = {}
    for key, folders in samples.items():
        drifts = run_drifts(folders)
        reversal[key] = abs(alternating_fraction(drifts, nominal)[1])
    chosen = max(reversal, key=reversal.get)
    result = figures(samples[chosen], nominal_folders)
    result["chop_sample"] = chosen
    return result
