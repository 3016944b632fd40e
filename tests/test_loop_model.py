import sys
import types
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop  # noqa: E402


def test_model_characterised_in_the_start_band(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(loop.blocks, "characterise", lambda *args, **kwargs: calls.append((args, kwargs)) or {})
    ctx = types.SimpleNamespace(env={"SIGNOFF_CORNER": "ss"}, workdir=tmp_path)
    assert loop.model_params(ctx, 8) == {}
    assert calls == [(({"SIGNOFF_CORNER": "ss"}, tmp_path / "model"), {"processes": 4, "step_band": 8})]
