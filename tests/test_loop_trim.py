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


def core(e0, threshold, spread=1.5e-12, drift=0.0):
    """Detector errors of a deck at a code: e0 plus one LSB a code (two for the carry from -1 to 0),
    with a fixed scatter, and a drift a window for a deck that has not settled."""
    scatter = np.random.default_rng(7).normal(0.0, spread, 21) + drift * np.arange(21)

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


def searched(monkeypatch, e0, threshold, over=1.05, drift=0.0, model_error=0.0):
    errors, signs = core(e0, threshold, drift=drift)
    ran = []
    notes = []
    ctx = types.SimpleNamespace(figure=lambda *args: None,
                                note=lambda run, text: notes.append(text))

    def loop_run(ctx, library, ring, band, nsel, run, *, acq, preset_code, v_start, trim, hold, periods, slow):
        assert hold == 0 and run == loop.trim_deck_name(trim)
        assert "v(xcore.vctrlr)" in slow
        ran.append(trim)
        end = {"v(vctrl)": v_start, **{node: 0.9 for node in loop.SLOW_NODES}}
        return {"detector_errors": np.r_[np.nan, errors(trim)], "output_errors": np.r_[np.nan, errors(trim)],
                "signs": np.r_[0, signs(trim)], "trim": trim, "end": end}

    monkeypatch.setattr(loop, "loop_run", loop_run)
    # the DAC as the bench predicts it: 5% over the core's step, and a carry of two steps at -1
    predicted = {code: over * LSB * (code - (1 if code < 0 else 0)) for code in range(-32, 32)}
    monkeypatch.setattr(loop, "trim_shifts", lambda *args: predicted)
    monkeypatch.setattr(loop, "predicted_alpha", lambda *args: None)
    # the model's untrimmed offset: where TRIM 0 settles, off by model_error
    waves, pair, accepted = loop.trim_search(ctx, None, None, 4, 4, 0.8, -1e-9, 0.88, 0.795, e0 + model_error)
    return pair, sorted(ran), notes, signs, accepted


# Untrimmed errors of -16 to +16 ps against SIGN's thresholds of -4 to +3 ps, on two kinds of core:
# the DAC's predicted shift 5% over the core's step, and the core's step 0.7 of the prediction, as
# the transistor core's has come out (1.15 to 1.95 ps against 1.57 to 2.78 ps). The model gives the
# untrimmed offset exactly here. The bench runs one round of two codes, predicted with SIGN's
# threshold at the detector's zero, and the cases it does not reach stay in as known misses (listed
# under trim_reach in signoff/pending).
REACHED = {
    1.05: {(-12, 2), (-12, 3), (-9, 2), (-6, 0), (-3, 0), (0, 0), (2, -2), (2, 0), (5, -2), (9, -2), (12, -4)},
    1 / 0.7: {(-16, -2), (-12, -2), (-9, 0), (-6, -2), (-3, 0), (0, 0), (2, -2), (2, 0), (5, 0), (9, 0), (12, 0),
              (16, 0)},
}
CASES = [pytest.param(e0 * 1e-12, threshold * 1e-12, over,
                      marks=() if (e0, threshold) in REACHED[over] else
                      pytest.mark.xfail(reason="past the one round's reach", strict=True))
         for over in REACHED for e0 in (-16, -12, -9, -6, -3, 0, 2, 5, 9, 12, 16) for threshold in (-4, -2, 0, 2, 3)]


@pytest.mark.parametrize("e0,threshold,over", CASES)
def test_search_rests_where_the_logic_rests(monkeypatch, e0, threshold, over):
    pair, ran, notes, signs, accepted = searched(monkeypatch, e0, threshold, over=over)
    assert pair == logic_rest(signs) and accepted
    assert len(ran) <= 2 * (1 + loop.TRIM_EXTRA)
    assert not any("opposite sense" in note for note in notes)


def test_search_follows_a_step_smaller_than_the_dac_predicts(monkeypatch):
    # the pump's current overstates the detector's charge slope by a third, as at ss, and SIGN's
    # threshold lies a little past the detector's zero: a second round fitted on the first reaches
    # the turn
    monkeypatch.setattr(loop, "TRIM_EXTRA", 2)
    pair, ran, notes, signs, accepted = searched(monkeypatch, -16e-12, 1e-12, over=1.35)
    assert pair == logic_rest(signs)
    assert not any("opposite sense" in note for note in notes)


# A core whose step is larger (0.8) or smaller (1.35) than the DAC predicts: from the model's offset,
# two more rounds fitted on the decks run reach the turn.
@pytest.mark.parametrize("over,e0,threshold", [(over, e0, threshold) for over in (0.8, 1.35)
                                               for e0 in (-9e-12, 9e-12) for threshold in (0.0, 2e-12)])
def test_search_rests_where_the_logic_rests_with_the_dac_off(monkeypatch, over, e0, threshold):
    monkeypatch.setattr(loop, "TRIM_EXTRA", 2)
    pair, ran, notes, signs, accepted = searched(monkeypatch, e0, threshold, over=over)
    assert pair == logic_rest(signs)


def test_search_takes_no_turn_from_decks_still_moving(monkeypatch):
    # a core the round reaches when settled, whose decks still drift 0.4 ps a window
    pair, ran, notes, signs, accepted = searched(monkeypatch, 0.0, 0.0, drift=0.4e-12)
    assert not accepted
    assert any("opposite sense" in note for note in notes)


def test_search_says_so_when_the_turn_lies_past_its_decks(monkeypatch):
    # SIGN turns 20 LSB away from where the prediction from the detector's zero puts it
    pair, ran, notes, signs, accepted = searched(monkeypatch, 0.0, 40e-12)
    assert logic_rest(signs)[0] > max(ran)
    assert pair == (max(ran),)
    assert any("opposite sense" in note for note in notes)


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


def test_search_judges_the_code_nearest_the_turn_when_the_model_is_off(monkeypatch):
    # the model puts TRIM 0 6 ps later than the core settles, so both codes run lie short of the turn
    pair, ran, notes, signs, accepted = searched(monkeypatch, 0.0, 0.0, model_error=6e-12)
    assert not accepted and max(ran) < logic_rest(signs)[0]
    assert pair == (max(ran),)
    assert any("the last one toward the turn" in note for note in notes)
