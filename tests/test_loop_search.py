import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop  # noqa: E402

FREF = 50e6
VOLTAGES = [0.8965 - 0.0345 * code for code in range(8)]


def linear_search(frequencies, n):
    return next(code for code, freq in enumerate(frequencies) if freq >= 130 / 128 * n * FREF)


def searched(monkeypatch, frequencies, band_scale, n=18):
    ran = []
    ctx = types.SimpleNamespace(band_freqs=[band_scale * frequencies[0]] * 16, kappa_mid=1.0,
                                slows_with_vctrl=True, corner="tt", note=lambda *args: None,
                                figure=lambda *args: None)
    monkeypatch.setattr(loop, "preset_voltages", lambda *args: VOLTAGES)

    def free_run(ctx, library, ring, band, nsel, vctrl, name):
        ran.append(VOLTAGES.index(vctrl))
        return frequencies[VOLTAGES.index(vctrl)]

    monkeypatch.setattr(loop, "free_run", free_run)
    code, vctrl, points = loop.search_code(ctx, None, None, 5, n - 12, "start")
    return code, sorted(ran)


# core deck 3.5% a code, band run off by -4% to +6%
@pytest.mark.parametrize("band_scale", [0.96, 1.0, 1.03, 1.06])
@pytest.mark.parametrize("first", [860e6, 890e6, 915e6, 940e6])
def test_search_finds_the_code_a_search_from_mid_finds(monkeypatch, band_scale, first):
    frequencies = [first * 1.035 ** code for code in range(8)]
    code, ran = searched(monkeypatch, frequencies, band_scale)
    assert code == linear_search(frequencies, 18)
    assert code in ran and (code == 0 or code - 1 in ran)
    assert len(ran) <= code + 3


def test_search_stops_where_no_code_reaches_the_count(monkeypatch):
    frequencies = [700e6 * 1.01 ** code for code in range(8)]
    with pytest.raises(loop.BenchError, match="CAL_FAIL"):
        searched(monkeypatch, frequencies, 1.0)


def test_search_stops_where_the_count_falls_with_the_code(monkeypatch):
    # code 1 reaches M + 2 and code 2 above it misses: the search fails rather than loops
    frequencies = [860e6, 950e6, 900e6, 950e6, 960e6, 970e6, 980e6, 990e6]
    with pytest.raises(loop.BenchError, match="does not rise"):
        searched(monkeypatch, frequencies, 1.0)
