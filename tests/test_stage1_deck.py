import re
import subprocess
import sys

from post_records import ROOT

SCRIPT = ROOT / "scripts" / "stage1_deck.py"
DECK = ROOT / "benches" / "stage1.sp"


def generate(tmp_path):
    output = tmp_path / "stage1.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def pwl(text, name):
    body = re.search(rf"^{name} \S+ \S+ PWL\((.*?)\)", text, re.M).group(1).split()
    return [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]


def level(points, t):
    value = None
    for time, v in points:
        if time <= t:
            value = v
    return value


def test_committed_deck_is_the_generated_one(tmp_path):
    assert generate(tmp_path) == DECK.read_text()


def test_deck_says_it_is_generated(tmp_path):
    lines = generate(tmp_path).splitlines()
    assert lines[0] == "Brolift stage 1 testbench"
    assert "scripts/stage1_deck.py" in lines[1]


def test_gain_inputs_are_plus_and_minus_50_mv(tmp_path):
    text = generate(tmp_path)
    inp, inn = pwl(text, "Vinp"), pwl(text, "Vinn")
    # third and fourth conversions start at 201 and 301.5 ns
    assert abs(float(level(inp, 250)) - float(level(inn, 250)) - 0.05) < 1e-9
    assert abs(float(level(inp, 350)) - float(level(inn, 350)) + 0.05) < 1e-9


def test_residues_are_read_before_phi2_falls(tmp_path):
    text = generate(tmp_path)
    phi2 = pwl(text, "Vphi2")
    for read in re.findall(r"find vres at=([\d.]+)n", text):
        t = float(read)
        assert level(phi2, t) == "{vdd}"
        assert level(phi2, t + 0.7) == "0"


def test_search_steps_halve_after_each_decision(tmp_path):
    text = generate(tmp_path)
    body = re.search(r"^Vstep step 0 PWL\((.*?)\)", text, re.M).group(1).split()
    heights = sorted({float(body[i + 1]) for i in range(0, len(body), 2)} - {0.0}, reverse=True)
    assert heights[0] == 0.024
    assert len(heights) == 9
    assert all(abs(a / b - 2) < 1e-4 for a, b in zip(heights, heights[1:]))


def test_no_source_segment_is_shorter_than_an_edge(tmp_path):
    text = generate(tmp_path)
    names = re.findall(r"^(V\S+) \S+ \S+ PWL\(", text, re.M)
    assert {"Vphi1", "Vphi2", "Vinp", "Vstep", "Vcal"} <= set(names)
    for name in names:
        times = [t for t, _ in pwl(text, name)]
        assert times[0] == 0
        assert min(b - a for a, b in zip(times, times[1:])) >= 0.5 - 1e-9, name


def test_search_step_areas_halve(tmp_path):
    text = generate(tmp_path)
    body = re.search(r"^Vstep step 0 PWL\((.*?)\)", text, re.M).group(1).split()
    points = [(float(body[i].rstrip("n")), float(body[i + 1])) for i in range(0, len(body), 2)]
    areas = []
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += (v0 + v1) / 2 * (t1 - t0)
        if v1 == 0 and v0 != 0:
            areas.append(area)
            area = 0.0
    assert len(areas) == 9
    assert abs(areas[0] - 0.024 * 10) < 1e-9
    assert all(abs(a / b - 2) < 1e-6 for a, b in zip(areas, areas[1:]))


def test_searching_sources_read_the_steps_of_vstep_and_end_flat(tmp_path):
    text = generate(tmp_path)
    body = re.search(r"^\.func steps\(t\) \{pwl\(t, (.*?)\)\}", text, re.M).group(1).split(", ")
    function = [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]
    vstep = [(t, v) for t, v in pwl(text, "Vstep")]
    assert [(t, float(v)) for t, v in function[:-1]] == [(t, float(v)) for t, v in vstep]
    end = float(re.search(r"^tran 1n ([\d.]+)n", text, re.M).group(1))
    assert function[-1][0] > end and float(function[-1][1]) == 0 and float(function[-2][1]) == 0
    sources = re.findall(r"^Bs\d .*$", text, re.M)
    assert len(sources) == 6
    assert all("steps(time)" in line and "v(step)" not in line for line in sources)
