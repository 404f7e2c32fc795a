import numpy as np
import pytest

from post_records import CASES, figures, run_post

CELL = """.subckt pump in out ck vdda vssa
XMa out ck mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper
XMb mid vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower
XC out in sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ boost
.ends
"""
LOGIC = """.subckt logic in vdda vssa
XMn n in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
.ends
"""
DECK = """Fixture deck
Vdd vdda 0 1.8
Xp a b ck vdda 0 pump
Xl ck vdda 0 logic
.control
tran 1n 10n
.endc
.end
"""


def write_case(folder, waves, binary=True, cell=CELL):
    (folder / "cells").mkdir()
    (folder / "cells" / "pump.spice").write_text(cell)
    (folder / "cells" / "logic.spice").write_text(LOGIC)
    (folder / "deck.sp").write_text(DECK)
    names = ["time"] + list(waves)
    time = np.linspace(0, 10e-9, 11)
    table = np.column_stack([time] + [np.broadcast_to(np.asarray(w, float), time.shape)
                                      for w in waves.values()])
    header = ["Title: fixture", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    path = folder / "stress.raw"
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(table):
            lines.append(f" {index}\t{row[0]:.9e}")
            lines += [f"\t{value:.9e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")


def run(folder, pumped="pump:out"):
    return run_post("stress.py", folder, "--deck", folder / "deck.sp", "--pumped", pumped,
                    "--cells", folder / "cells")


def base_waves(**changes):
    waves = {"vdda": 1.8, "a": 0.5, "b": 0.5, "ck": 0.0, "xp.mid": 0.0, "xl.n": 1.8}
    waves.update(changes)
    return waves


def test_largest_pair_of_a_known_boost(tmp_path):
    boost = np.zeros(11)
    boost[4] = 3.1
    write_case(tmp_path, base_waves(b=boost))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["max_device_v"] == pytest.approx(3.1, abs=1e-9)
    assert values["logic_max_v"] == pytest.approx(1.8, abs=1e-9)
    assert "pumped device is xp.xma d-g" in result.stderr


@pytest.mark.parametrize("binary", [True, False])
def test_capacitor_and_ground_terminal_count(tmp_path, binary):
    # a - b = -2.2 V across the capacitor, larger than any MOSFET pair
    write_case(tmp_path, base_waves(a=-1.0, b=1.2), binary=binary)
    values = figures(run(tmp_path))
    assert values["max_device_v"] == pytest.approx(2.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.6, 3.0), (3.0, 2.6)])
def test_worst_of_two_pumped_devices_in_either_order(tmp_path, first, second):
    # XMa drain-gate is b - ck and the capacitor has b - a, every other pair is smaller
    waves = base_waves(a=3.5 - second, b=3.5, ck=3.5 - first, **{"xp.mid": 1.8})
    write_case(tmp_path, waves)
    result = run(tmp_path)
    assert figures(result)["max_device_v"] == pytest.approx(3.0, abs=1e-9)
    assert ("xp.xma d-g" if first > second else "xp.xc a-b") in result.stderr


@pytest.mark.parametrize("boost, logic", [(4.0, 1.95), (3.7, 1.9)])
def test_pumped_and_logic_devices_apart_in_either_order(tmp_path, boost, logic):
    # XMa and the capacitor touch the pumped node out (b) and see boost - logic, while XMb,
    # on mid, vdda and vssa only, sees logic from drain to source
    waves = base_waves(a=logic, b=boost, ck=logic, **{"xp.mid": logic})
    write_case(tmp_path, waves)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["max_device_v"] == pytest.approx(boost - logic, abs=1e-9)
    assert values["logic_max_v"] == pytest.approx(logic, abs=1e-9)
    assert "logic device is xp.xmb d-s" in result.stderr


def test_unlisted_pumped_node_fails(tmp_path):
    write_case(tmp_path, base_waves(**{"xp.mid": 2.3}))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "xp.mid" in result.stderr and "not listed as pumped" in result.stderr


def test_pumped_node_that_the_block_lacks_fails(tmp_path):
    write_case(tmp_path, base_waves())
    result = run(tmp_path, pumped="pump:out,outer")
    assert result.returncode != 0
    assert "outer" in result.stderr


@pytest.mark.parametrize("pumped", ["pump", "pump:", ":out"])
def test_garbled_pumped_argument_fails(tmp_path, pumped):
    write_case(tmp_path, base_waves())
    assert run(tmp_path, pumped=pumped).returncode != 0


def test_unlisted_node_outside_the_rails_is_reported(tmp_path):
    write_case(tmp_path, base_waves(**{"xl.n": 2.3}))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "node xl.n of logic spans" in result.stderr


def test_nodes_inside_the_rails_are_not_reported(tmp_path):
    write_case(tmp_path, base_waves())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "outside the rails" not in result.stderr


def test_missing_node_fails(tmp_path):
    waves = base_waves()
    del waves["xp.mid"]
    write_case(tmp_path, waves)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "xp.mid" in result.stderr


def test_missing_raw_file_fails(tmp_path):
    write_case(tmp_path, base_waves())
    (tmp_path / "stress.raw").unlink()
    assert run(tmp_path).returncode != 0


def test_truncated_raw_file_fails(tmp_path):
    write_case(tmp_path, base_waves())
    path = tmp_path / "stress.raw"
    path.write_bytes(path.read_bytes()[:-16])
    assert run(tmp_path).returncode != 0


def test_unknown_device_model_fails(tmp_path):
    write_case(tmp_path, base_waves(), cell=CELL.replace("cap_mim_m3_1", "mystery"))
    assert run(tmp_path).returncode != 0


def test_garbled_raw_case_fails(tmp_path):
    write_case(tmp_path, base_waves())
    (tmp_path / "stress.raw").write_bytes((CASES / "stress_garbled_raw.txt").read_bytes())
    assert run(tmp_path).returncode != 0
