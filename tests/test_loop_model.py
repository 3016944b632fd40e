import sys
import types
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop  # noqa: E402


def context(corner, vdd, temp):
    return types.SimpleNamespace(corner=corner, vdd=vdd, env={"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": str(temp)})


def test_model_parameters_are_the_corners_committed_file(monkeypatch, tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "params_ss.txt").write_text("# written by the model bench\nvdd = 1.71\ntemp_c = 125\nx = 2\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    assert loop.model_params(context("ss", 1.71, 125), 8) == {"vdd": 1.71, "temp_c": 125.0, "x": 2.0}


def test_model_parameters_of_another_supply_or_temperature_are_refused(monkeypatch, tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "params_ss.txt").write_text("vdd = 1.71\ntemp_c = 27\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    problem = loop.model_params(context("ss", 1.71, 125), 8)
    assert isinstance(problem, ValueError) and "temp_c" in str(problem)


def test_missing_model_parameters_leave_the_comparison_unmeasured(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    assert isinstance(loop.model_params(context("ff", 1.89, -40), 8), ValueError)
