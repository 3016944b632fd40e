"""The loop bench's trim search against the logic's own stepping, on a made-up core whose SIGN
turns at a known error."""
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop  # noqa: E402

LSB = 2.0e-12


def core(e0, threshold, spread=1.5e-12):
    """Detector errors of a settled deck at a code: e0 plus one LSB a code (two for the carry from
    -1 to 0), with a fixed scatter."""
    scatter = np.random.default_rng(7).normal(0.0, spread, 21)

    def errors(code):
        return e0 + (code - (1 if code < 0 else 0)) * LSB + scatter

    def signs(code):
        return (errors(code) > threshold).astype(int)

    return errors, signs


def logic_rest(signs):
    """thorn_trim from code 0: one step a decision against SIGN's majority of 16, until it turns."""
    code, last = 0, None
    for _ in range(64):
        ones = int(signs(code)[-16:].sum())
        step = -1 if ones > 8 else 1 if ones < 8 else 0
        if step == 0:
            return (code,)
        if last is not None and step != last:
            return tuple(sorted((code, code - last)))
        last, code = step, code + step
    raise AssertionError("the logic never turned")


def searched(monkeypatch, e0, threshold):
    errors, signs = core(e0, threshold)
    ran = []
    notes = []
    ctx = types.SimpleNamespace(figure=lambda *args: None,
                                note=lambda run, text: notes.append(text))

    def loop_run(ctx, library, ring, band, nsel, run, *, acq, preset_code, v_start, trim, hold, periods):
        assert hold == 0 and run == loop.trim_deck_name(trim)
        ran.append(trim)
        return {"detector_errors": np.r_[np.nan, errors(trim)], "signs": np.r_[0, signs(trim)], "trim": trim}

    monkeypatch.setattr(loop, "loop_run", loop_run)
    # the DAC as the bench predicts it: 5% over the core's step, and a carry of two steps at -1
    predicted = {code: 1.05 * LSB * (code - (1 if code < 0 else 0)) for code in range(-32, 32)}
    monkeypatch.setattr(loop, "trim_shifts", lambda *args: predicted)
    monkeypatch.setattr(loop, "predicted_alpha", lambda *args: None)
    waves, pair = loop.trim_search(ctx, None, None, 4, 4, 0.8, -1e-9, 0.88)
    return pair, sorted(ran), notes, signs


# SIGN's threshold at the detector's zero with untrimmed errors up to eight steps off, which the
# round after the first codes predicts from the DAC's shifts, and thresholds a step or two off it
# with untrimmed errors of a step or so. A threshold well off the detector's zero with a turn far
# away is out of the search's reach, which the test after these shows it says; so is an untrimmed
# error of -3 ps with the threshold at +3 ps, three steps off, where the round ends a code short.
CASES = [(e0, 0.0) for e0 in (-16e-12, -12e-12, -9e-12, -6e-12, -3e-12, 0.0, 2e-12, 5e-12, 9e-12, 16e-12)]
CASES += [(e0, threshold) for e0 in (-3e-12, 0.0, 2e-12) for threshold in (-4e-12, -2e-12, 2e-12, 3e-12)
          if (e0, threshold) != (-3e-12, 3e-12)]


@pytest.mark.parametrize("e0,threshold", CASES)
def test_search_rests_where_the_logic_rests(monkeypatch, e0, threshold):
    pair, ran, notes, signs = searched(monkeypatch, e0, threshold)
    assert pair == logic_rest(signs)
    assert set(loop.FIRST_CODES) <= set(ran) and len(ran) <= len(loop.FIRST_CODES) + 3 * loop.TRIM_EXTRA
    assert not any("did not turn" in note for note in notes)


def test_search_says_so_when_the_turn_lies_past_its_decks(monkeypatch):
    # SIGN turns 20 LSB away from where the prediction from the detector's zero puts it
    pair, ran, notes, signs = searched(monkeypatch, 0.0, 40e-12)
    assert logic_rest(signs)[0] > max(ran)
    assert pair == (max(ran),)
    assert any("did not turn" in note for note in notes)


def test_trim_levels_are_twos_complement():
    assert loop.trim_levels(-1) == {f"trim{bit}": 1 for bit in range(6)}
    assert loop.trim_levels(5) == {"trim0": 1, "trim1": 0, "trim2": 1, "trim3": 0, "trim4": 0, "trim5": 0}
    with pytest.raises(loop.BenchError):
        loop.trim_levels(32)


def test_trim_step_is_the_majority_of_sixteen():
    assert loop.trim_step(np.array([1] * 4 + [0] * 16)) == (1, 0)
    assert loop.trim_step(np.array([0] * 4 + [1] * 9 + [0] * 7)) == (-1, 9)
    assert loop.trim_step(np.array([1] * 8 + [0] * 8)) == (0, 8)
    with pytest.raises(loop.BenchError):
        loop.trim_step(np.array([1] * 15))
