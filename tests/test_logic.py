import random

import pytest

from model import logic


def test_taps():
    taps = logic.TAP_WEIGHTS
    assert len(taps) == 256
    assert sum(taps) == 86 ** 3 == 636056
    assert taps == taps[::-1]
    assert taps[0] == 1 and taps[1] == 3
    assert max(taps) == taps[127] == taps[128]


def test_full_scale():
    assert logic.sinc3([1] * 256) == 636056
    assert logic.code([1] * 256) == 32767
    assert logic.code([0] * 256) == -32768


def test_alternating():
    assert logic.code([1, 0] * 128) == 0
    assert logic.code([0, 1] * 128) == 0


@pytest.mark.parametrize("level, want", [(0.5, 16384), (-0.25, -8192), (-0.75, -24576)])
def test_sigma_delta_level(level, want):
    bits = logic.sigma_delta(level, 256)
    assert logic.code(bits) == want


def test_periodic_mean():
    # three ones in four bits, mean 0.5
    assert abs(logic.code([1, 1, 1, 0] * 64) - 16384) <= 64
    assert abs(logic.code([0, 0, 0, 1] * 64) + 16384) <= 64


def test_random_mean():
    generator = random.Random(5)
    bits = [1 if generator.random() < 0.8 else 0 for _ in range(256)]
    weighted = sum(w * (2 * b - 1) for w, b in zip(logic.TAP_WEIGHTS, bits[::-1]))
    assert logic.code(bits) == round(weighted * 32768 / 636056)
    assert 12000 < logic.code(bits) < 26000


def test_sign_and_symmetry():
    generator = random.Random(9)
    for _ in range(20):
        bits = [generator.randint(0, 1) for _ in range(256)]
        flipped = [1 - bit for bit in bits]
        assert logic.code(flipped) == -logic.code(bits)


def test_single_bit():
    # one one at the window's middle weighs the peak tap
    bits = [0] * 256
    bits[128] = 1
    assert logic.sinc3(bits) == -636056 + 2 * logic.TAP_WEIGHTS[127]
    bits = [0] * 256
    bits[0] = 1
    assert logic.sinc3(bits) == -636056 + 2


def test_rounding_and_saturation():
    assert logic.scale(636054) == 32767
    assert logic.scale(-636054) == -32768
    assert logic.scale(349832) == 18022
    assert logic.scale(-349832) == -18022
    assert logic.scale(318028) == 16384
    assert logic.scale(2) == 0
    assert logic.scale(20) == 1
    for filtered in range(-636056, 636057, 997):
        exact = filtered * 32768 / 636056
        assert abs(logic.scale(filtered) - exact) <= 0.5 or abs(exact) > 32767


def test_sinc3_length():
    with pytest.raises(ValueError):
        logic.sinc3([1] * 255)


def test_timing():
    bits = logic.sigma_delta(0.3, 256)
    en, stream = logic.conversion(bits, hold=4)
    rows = logic.expected(en, stream)
    assert rows[0] == (0, 0, 0, None)
    # rows[n] is the state after edge n
    assert rows[1][:3] == (1, 1, 0)
    assert [rows[n][1] for n in range(1, 7)] == [1, 1, 1, 1, 0, 0]
    assert rows[260][:3] == (1, 0, 0) and rows[260][3] is None
    assert rows[261] == (0, 0, 1, logic.code(bits))
    assert rows[265] == rows[261]


def test_counted_edges():
    # a step weighs the middle taps, so a window one edge off moves the code
    bits = [1] * 128 + [0] * 128
    en, stream = logic.conversion(bits, hold=4)
    got = logic.expected(en, stream)[261][3]
    assert got == logic.code(stream[6:262]) == 0
    assert logic.code(stream[5:261]) - got > 500
    assert got - logic.code(stream[7:263]) > 500


def test_enable_clears():
    bits = [1] * 256
    en, stream = logic.conversion(bits, hold=3)
    en += [0, 1, 1]
    stream += [1, 1, 1]
    rows = logic.expected(en, stream)
    assert rows[-3] == (0, 0, 0, None)
    assert rows[-2][:3] == (1, 1, 0)


def test_unknown_before_reset():
    rows = logic.expected([1, 1, 0, 1], [0, 0, 0, 0])
    assert rows[0] == rows[1] == (None, None, None, None)
    assert rows[2] == (0, 0, 0, None)
    assert rows[3][:3] == (1, 1, 0)


def test_en_a_and_reset_follow_enable_before_its_edge():
    bits = logic.sigma_delta(0.3, 256)
    en, stream = logic.conversion(bits, hold=4)
    en += [0, 0]
    early = logic.before_edges(en)
    # en[1] is the first high level, set before edge 1 samples it
    assert early[0] is None
    assert early[1] == (1, 1)
    assert early[5] == (1, 1) and early[6] == (1, 0)
    assert early[261] == (1, 0) and early[262] == (0, 0)
    assert early[-2] == (0, 0)


def test_en_a_falls_with_enable_before_the_edge():
    en = [0, 1, 1, 1, 0, 1]
    assert logic.before_edges(en) == [None, (1, 1), (1, 1), (1, 1), (0, 0), (1, 1)]
    assert [row[:2] for row in logic.expected(en, [0] * 6)][1:] == [(1, 1), (1, 1), (1, 1),
                                                                   (0, 0), (1, 1)]


def test_vectors(tmp_path):
    path = tmp_path / "vectors.txt"
    count = logic.write_vectors(str(path))
    lines = path.read_text().splitlines()
    assert len(lines) == count
    fields = [line.split() for line in lines]
    assert {len(row) for row in fields} == {14}
    ready = [row for row in fields if row[9] == "1"]
    assert "7fff" in {row[10] for row in ready}
    assert "8000" in {row[10] for row in ready}
    # chop_en both ways while converting, and chop toggling in both instances
    converting = [row for row in fields if row[3] == "1"]
    assert {row[2] for row in converting} == {"0", "1"}
    assert any(row[6] == "1" for row in converting)
    assert any(row[7] == "1" for row in converting)
    assert not any(row[6] == "1" and row[7] == "1" for row in fields)
    assert not any(row[6] == "1" or row[7] == "1" for row in fields if row[3] == "0")


def test_chop_by_cycle():
    assert [logic.chop(cycle, 1) for cycle in range(8)] == [0, 1, 0, 1, 0, 1, 0, 1]
    assert logic.chop(259, 1) == 1
    assert logic.chop(260, 1) == 0
    assert logic.chop(261, 1) == 0
    assert not any(logic.chop(cycle, 0) for cycle in range(262))


def test_chop_out_of_range():
    with pytest.raises(ValueError):
        logic.chop(262, 1)
    with pytest.raises(ValueError):
        logic.chop(-1, 1)


def test_chop_over_a_conversion():
    en, _ = logic.conversion([1] * 256, hold=4)
    levels = logic.chops(en, [1] * len(en))
    # levels[n] is chop after edge n
    assert levels[0] == 0
    assert levels[1:7] == [1, 0, 1, 0, 1, 0]
    assert all(levels[n] != levels[n + 1] for n in range(260))
    assert levels[259:] == [1, 0] + [0] * 5
    assert sum(levels) == 130
    assert logic.chops(en, [0] * len(en)) == [0] * len(en)


def test_chop_balanced_over_counted_cycles():
    # the bit used at edge n + 1 was decided in cycle n, so cycles 5 to 260 are counted
    en, _ = logic.conversion([1] * 256)
    levels = logic.chops(en, [1] * len(en))
    assert sum(levels[5:261]) == 128
    assert levels[5] == 1 and levels[260] == 0


def test_chop_in_sleep_and_after_reset():
    en = [1, 1, 0, 1, 1, 1, 0, 0, 1]
    chop_en = [1] * len(en)
    assert logic.chops(en, chop_en) == [None, None, 0, 1, 0, 1, 0, 0, 1]


def test_chop_phase_follows_the_count():
    # chop_en written at edge 10 takes effect at the next odd edge
    en = [0] + [1] * 14
    chop_en = [1] + [0] * 9 + [1] * 5
    levels = logic.chops(en, chop_en)
    assert levels[1:10] == [0] * 9
    assert levels[10:] == [0, 1, 0, 1, 0]
    # and written low it clears chop at once
    chop_en = [1] * 5 + [0] + [1] * 9
    assert logic.chops(en, chop_en)[3:8] == [1, 0, 0, 0, 1]


def test_chop_levels_must_match_edges():
    with pytest.raises(ValueError):
        logic.chops([0, 1, 1], [1, 1])


def test_sinc3_triple_zero_at_half_rate():
    taps = logic.TAP_WEIGHTS
    for power in range(3):
        assert sum((-1) ** k * k ** power * weight for k, weight in enumerate(taps)) == 0
    assert sum((-1) ** k * k ** 3 * weight for k, weight in enumerate(taps)) != 0
