import random
from fractions import Fraction

WAKE = 5
TAPS = 256
DECIMATION = 86
GAIN = DECIMATION ** 3
FIRST_BIT = WAKE + 1
READY = WAKE + TAPS
CODE_MAX = 32767
CODE_MIN = -32768

# en_a and rst_i follow en itself until the counter reaches these edges
RST_I_FALL = WAKE
EN_A_FALL = READY
DRDY_RISE = READY
# chop is high after the odd edges of a conversion, the first being edge 1
CHOP_RISE = 1


def sinc3_taps(decimation=DECIMATION):
    """Impulse response of three cascaded boxcars, 3 (D - 1) + 1 taps."""
    taps = [1]
    for _ in range(3):
        longer = [0] * (len(taps) + decimation - 1)
        for start, weight in enumerate(taps):
            for offset in range(decimation):
                longer[start + offset] += weight
        taps = longer
    return taps


TAP_WEIGHTS = sinc3_taps()


def sinc3(bits):
    """Filter output of the 256 bits, each bit as +1 or -1, first bit oldest."""
    if len(bits) != TAPS:
        raise ValueError(f"sinc3 takes {TAPS} bits, not {len(bits)}")
    # the oldest bit meets the last tap
    return sum(weight * (1 if bit else -1)
               for weight, bit in zip(reversed(TAP_WEIGHTS), bits))


def round_half_away(value):
    """Nearest integer, halves away from zero (a half never occurs for D = 86)."""
    whole, rest = divmod(abs(value), 1)
    whole += 1 if rest >= Fraction(1, 2) else 0
    return int(whole) if value >= 0 else -int(whole)


def scale(filtered):
    """Filter output to the 16-bit code, rounded and saturated."""
    code = round_half_away(Fraction(filtered * 32768, GAIN))
    return max(CODE_MIN, min(CODE_MAX, code))


def code(bits):
    """The code the logic reports for 256 counted bits."""
    return scale(sinc3(bits))


def expected(en, bits):
    """Outputs after each clock edge for per-edge en and bitstream levels.

    Edge n of a conversion is the n-th rising edge at which en is high. Returns
    one (en_a, rst_i, drdy, code) tuple for each edge. code is None where the
    logic gives no valid code (drdy low), and every output is None before the
    first edge with en low, which is the reset.
    """
    rows = []
    cycle = None
    counted = []
    result = None
    for level, bit in zip(en, bits):
        if not level:
            cycle = 0
            counted = []
            result = None
            rows.append((0, 0, 0, None))
            continue
        if cycle is None:
            rows.append((None, None, None, None))
            continue
        edge = cycle + 1
        if cycle < READY:
            cycle += 1
        if FIRST_BIT <= edge <= READY:
            counted.append(bit)
            if edge == READY:
                result = code(counted)
        en_a, rst_i = waking(level, cycle)
        drdy = 1 if cycle >= DRDY_RISE else 0
        rows.append((en_a, rst_i, drdy, result if drdy else None))
    return rows


def waking(level, cycle):
    """en_a and rst_i for an en level and the counter as it stands, at any time in a cycle."""
    if not level:
        return 0, 0
    return (1 if cycle < EN_A_FALL else 0), (1 if cycle < RST_I_FALL else 0)


def before_edges(en):
    """en_a and rst_i once en has its level for each edge, before that edge samples it.

    None before the first edge with en low, which is the reset.
    """
    held = [None] + cycles(en)[:-1]
    return [None if cycle is None else waking(level, cycle) for level, cycle in zip(en, held)]


def cycles(en):
    """Wake counter after each edge, None before the first edge with en low."""
    counts = []
    cycle = None
    for level in en:
        if not level:
            cycle = 0
        elif cycle is not None and cycle < READY:
            cycle += 1
        counts.append(cycle)
    return counts


def chop(cycle, chop_en):
    """chop after the edge that leaves the counter at cycle, with chop_en as sampled there.

    With chop_en high it toggles at every edge from CHOP_RISE while en_a is high. It is low
    with chop_en low, after data-ready and in sleep.
    """
    if not 0 <= cycle <= READY:
        raise ValueError(f"the wake counter runs from 0 to {READY}, not {cycle}")
    if not chop_en or not CHOP_RISE <= cycle < EN_A_FALL:
        return 0
    return 1 if (cycle - CHOP_RISE) % 2 == 0 else 0


def chops(en, chop_en):
    """chop after each edge for per-edge en and chop_en levels, None before the reset."""
    return [None if cycle is None else chop(cycle, setting)
            for cycle, setting in zip(cycles(en), chop_en, strict=True)]


def sigma_delta(level, count, state=0.0):
    """First-order sigma-delta bits whose mean (as +1 and -1) is level."""
    bits = []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += level - (1 if bit else -1)
    return bits


def cases(seed=20240):
    """Named bit sequences of 256 counted bits each."""
    generator = random.Random(seed)
    named = {
        "ones": [1] * TAPS,
        "zeros": [0] * TAPS,
        "alternating": [1, 0] * (TAPS // 2),
        "step": [1] * (TAPS // 2) + [0] * (TAPS // 2),
    }
    for level in (0.5, -0.25, 0.9, -0.75, 0.123):
        named[f"sigma_delta_{level:+.3f}"] = sigma_delta(level, TAPS)
    for index in range(4):
        named[f"random_{index}"] = [generator.randint(0, 1) for _ in range(TAPS)]
    # levels across the range, where the rounding of the scaled code shows
    for index in range(24):
        level = generator.uniform(-1, 1)
        named[f"level_{index}"] = sigma_delta(level, TAPS, generator.uniform(-1, 1))
    # mostly ones, so that the code lands close to positive full scale
    named["dense"] = [1 if generator.random() < 0.995 else 0 for _ in range(TAPS)]
    return named


def conversion(bits, hold=6, gap=1, stray=0):
    """Per-edge en and bit levels for one conversion after a reset of gap edges.

    The bits of edges 1 to 5 are stray, and those after edge 261 its opposite.
    """
    en = [0] * gap
    stream = [stray] * gap
    en += [1] * (READY + hold)
    stream += [stray] * WAKE + list(bits) + [1 - stray] * hold
    return en, stream


def aborted(bits, stop):
    """en high for stop edges, one edge low, then a full conversion of bits."""
    en = [0] + [1] * stop
    stream = [0] + (list(bits) * 2)[:stop]
    more_en, more_stream = conversion(bits)
    return en + more_en, stream + more_stream


def vectors(seed=20240):
    """Per-edge en, bit, chop_en and expected outputs over every case, with their names.

    Cases take chop_en high and low two at a time, and one takes chop_en written at random
    edges, so that its phase must follow the count.
    """
    en, stream, chop_en, names = [], [], [], []
    named = cases(seed)
    for position, (name, bits) in enumerate(named.items()):
        more_en, more_stream = conversion(bits, gap=1 + position % 2, stray=position % 2)
        en += more_en
        stream += more_stream
        chop_en += [(position // 2 + 1) % 2] * len(more_en)
        names += [name] * len(more_en)
    for stop in (3, 100, READY - 1):
        more_en, more_stream = aborted(named["random_0"], stop)
        en += more_en
        stream += more_stream
        chop_en += [1] * len(more_en)
        names += [f"aborted_{stop}"] * len(more_en)
    generator = random.Random(seed + 1)
    more_en, more_stream = conversion(named["random_1"], hold=8)
    en += more_en
    stream += more_stream
    chop_en += [generator.randint(0, 1) for _ in more_en]
    names += ["chop_written"] * len(more_en)
    en.append(0)
    stream.append(0)
    chop_en.append(1)
    names.append("end")
    inverted = [1 - setting for setting in chop_en]
    return en, stream, chop_en, expected(en, stream), chops(en, chop_en), chops(en, inverted), names


def write_vectors(path, seed=20240):
    """One line per edge, read by the logic bench.

    The fields are en, bit, chop_en, en_a, rst_i, drdy, chop, chop with chop_en inverted,
    outputs known, code valid, the code as 4 hex digits, then en_a and rst_i before the edge
    and whether those are known.
    """
    en, stream, chop_en, rows, chopped, inverted, _ = vectors(seed)
    early = before_edges(en)
    with open(path, "w") as handle:
        for index, (en_a, rst_i, drdy, result) in enumerate(rows):
            known = en_a is not None
            valid = result is not None
            word = (result & 0xFFFF) if valid else 0
            outputs = [en_a, rst_i, drdy, chopped[index], inverted[index]]
            fields = [en[index], stream[index], chop_en[index]]
            fields += [value if known else 0 for value in outputs]
            fields += [int(known), int(valid)]
            waking_known = early[index] is not None
            before = early[index] if waking_known else (0, 0)
            handle.write(" ".join(str(field) for field in fields) + f" {word:04x} "
                         + f"{before[0]} {before[1]} {int(waking_known)}\n")
    return len(en)
