import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

PAIR = """* int1, extracted by Magic
.subckt pair a b tail vdd
X0 tail a da tail sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X1 da a tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=2
X2 tail b db tail sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X3 a db sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X4 tail a da tail sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=10 l=2
Cw0 a b 1e-15
.ends
"""


def devices(text):
    return [merge_fingers.parse_device(line) for line in text.splitlines()
            if line.startswith("X") and merge_fingers.parse_device(line)]


def test_fingers_of_one_device_join_with_drain_and_source_swapped():
    merged = devices(merge_fingers.merge(PAIR))
    side_a = [device for device in merged if device["gate"] == "a" and device["w"] == 50]
    assert len(side_a) == 1
    assert side_a[0]["nf"] == 2
    assert (side_a[0]["drain"], side_a[0]["source"]) == ("tail", "da")


def test_diffusion_stays_on_its_own_net():
    # X1 is drawn with drain and source swapped: its drain (1, 2) sits on da, its source (3, 4) on tail
    side_a = [device for device in devices(merge_fingers.merge(PAIR)) if device["w"] == 50][0]
    assert side_a["ad"] == pytest.approx(3.625 + 3)
    assert side_a["as"] == pytest.approx(3.625 + 1)
    assert side_a["pd"] == pytest.approx(25.29 + 4)
    assert side_a["ps"] == pytest.approx(25.29 + 2)


def test_uneven_fingers_keep_drain_and_source_apart():
    text = """.subckt sink d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=1 l=2
X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=1 l=2
X2 s g d b sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=1 l=2
.ends
"""
    merged = devices(merge_fingers.merge(text))
    assert len(merged) == 1
    assert (merged[0]["drain"], merged[0]["source"]) == ("d", "s")
    assert (merged[0]["ad"], merged[0]["as"]) == (pytest.approx(10), pytest.approx(8))
    assert (merged[0]["pd"], merged[0]["ps"]) == (pytest.approx(100), pytest.approx(80))


def test_same_nets_in_two_subcircuits_stay_apart():
    finger = "X{0} d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2"
    text = "\n".join([".subckt left d g s b", finger.format(0), finger.format(1), ".ends",
                      ".SUBCKT right d g s b", finger.format(2), ".ENDS", ""])
    merged = merge_fingers.merge(text)
    assert sorted(device["nf"] for device in devices(merged)) == [1, 2]
    lines = merged.splitlines()
    assert lines.index(".ends") < next(index for index, line in enumerate(lines) if "nf=1" in line)


@pytest.mark.parametrize("count", ["nf=2", "m=2", "M=1", "mult=3"])
def test_a_device_already_counted_is_refused(count, tmp_path):
    line = f"X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2 {count}"
    text = f".subckt sink d g s b\n{line}\n.ends\n"
    with pytest.raises(merge_fingers.MergeError, match=count.split("=")[0].lower()):
        merge_fingers.merge(text)
    source = tmp_path / "counted.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_other_widths_gates_and_lines_stay_apart():
    text = merge_fingers.merge(PAIR)
    merged = devices(text)
    assert sorted((device["gate"], device["w"], device["nf"]) for device in merged) == [
        ("a", 10, 1), ("a", 50, 2), ("b", 25, 1)]
    assert "X3 a db sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in text
    assert "Cw0 a b 1e-15" in text
    assert text.index(".subckt pair") < text.index("Xmerged")


def test_total_width_is_the_sum_of_the_fingers():
    many = "\n".join(f"X{i} d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2"
                     for i in range(9))
    merged = devices(merge_fingers.merge(".subckt sink d g s b\n" + many + "\n.ends\n"))
    assert len(merged) == 1
    assert merged[0]["w"] == pytest.approx(9)
    assert merged[0]["nf"] == 9


@pytest.mark.parametrize("text", [
    "",
    ".subckt empty a\nC1 a 0 1f\n.ends\n",
    ".subckt bad d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=2 ad=x as=1 pd=1 ps=1\n.ends\n",
    ".subckt short d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=2\n.ends\n",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
