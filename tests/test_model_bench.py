import importlib.util

import pytest

from post_records import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_drawn_units_give_32_lsb():
    assert model_bench.step_lsb(CASES / "model_params_tt.txt") == pytest.approx(32.0, abs=1e-6)


def scaled(tmp_path, name, factor):
    lines = []
    for line in (CASES / "model_params_tt.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            line = f"{name} {float(fields[1]) * factor}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_three_unit_step_on_one_side(tmp_path):
    path = scaled(tmp_path, "s1_c_p_st", 0.75)
    assert model_bench.step_lsb(path) == pytest.approx(28.0, abs=1e-6)


def test_a_doubled_step_and_a_doubled_block(tmp_path):
    assert model_bench.step_lsb(scaled(tmp_path, "s1_c_n_st", 2.0)) == pytest.approx(48.0, abs=1e-6)
    heavier = model_bench.step_lsb(scaled(tmp_path, "s1_c_p_b1", 2.0))
    assert heavier == pytest.approx((1024 * 4 / 144 + 32) / 2, abs=1e-6)


def test_a_missing_group_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in (CASES / "model_params_tt.txt").read_text().splitlines()
                              if not line.startswith("s1_c_n_c0")) + "\n")
    with pytest.raises(KeyError):
        model_bench.step_lsb(path)
