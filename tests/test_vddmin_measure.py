# VDDmin window measurements in ngspice, on scripted output waveforms

import pytest

from helvchar.vddmin import bench, stimulus

SUPPLY = 1.0
# a flat FO4 table: every window lasts 100 ns
FO4 = bench.Fo4([0.1, 2.0], [1e-9, 1e-9])
WINDOW = bench.WINDOW_FO4 * 1e-9
# (kind, expected level, breakpoints within the window as (share of the window, level)), and the verdict
CASES = [
    ("hold", 1, [(0.3, 1.0), (0.4, 0.51), (0.5, 1.0)], None),
    ("hold", 1, [(0.3, 1.0), (0.4, 0.49), (0.5, 1.0)], "retention"),
    ("hold", 0, [(0.3, 0.0), (0.4, 0.49), (0.5, 0.0)], None),
    ("hold", 0, [(0.3, 0.0), (0.4, 0.51), (0.5, 0.0)], "retention"),
    ("hold", 1, [(0.3, 1.0), (0.5, 0.89)], "swing"),
    ("hold", 1, [(0.3, 1.0), (0.5, 0.91)], None),
    ("hold", 0, [(0.3, 0.0), (0.5, 0.11)], "swing"),
    ("hold", 0, [(0.3, 0.0), (0.5, 0.09)], None),
    ("write", 1, [(0.3, 0.0), (0.5, 0.91)], None),
    ("write", 1, [(0.3, 0.0), (0.5, 0.89)], "swing"),
    ("write", 1, [(0.3, 0.0), (0.5, 0.09)], "write"),
    ("write", 0, [(0.3, 1.0), (0.5, 0.09)], None),
    ("write", 0, [(0.3, 1.0), (0.5, 0.11)], "swing"),
    ("write", 0, [(0.3, 1.0), (0.5, 0.91)], "write"),
]


def scripted_design(tmp_path, kinds):
    windows = [stimulus.Window({}, {"Q": expected}, {"Q": kind}, f"{kind} {expected}") for kind, expected in kinds]
    pattern = stimulus.Pattern("scripted", stimulus.FLIP_FLOP, [], ["Q"], windows)
    return bench.Design({"name": "scripted"}, pattern, tmp_path, tmp_path, {}, "tt", tmp_path, 25.0, True)


def deck(points):
    pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return "\n".join(["* scripted output", "Vhv_vdd hv_vdd 0 1", f"Vq hv_o_Q 0 pwl({pwl})",
                      "Rq hv_o_Q 0 1k", ".end"]) + "\n"


@pytest.mark.slow
def test_scripted_windows_are_measured_and_judged(tmp_path):
    # each case is one window, started at the level the window before it ended with
    points, kinds = [], []
    for index, (kind, expected, breaks, _) in enumerate(CASES):
        start = index * WINDOW
        previous = expected if kind == "hold" else 1 - expected
        points.append((start + 1e-12, previous))
        points += [(start + share * WINDOW, level) for share, level in breaks]
        points.append((start + 0.999 * WINDOW, breaks[-1][1]))
        kinds.append((kind, expected))
    design = scripted_design(tmp_path, kinds)
    with bench.Session(tmp_path, "scripted") as session:
        session.load(deck([(0.0, CASES[0][1])] + points), "scripted")
        judge = bench.Judge(session, design, FO4)
        levels = judge.levels(SUPPLY)

    # judge each window alone, so that a failure does not hide the ones after it
    from helvchar.vddmin import judge as judging
    for index, (kind, expected, breaks, verdict) in enumerate(CASES):
        end, low, high = levels[(index, "Q")]
        found = judging.verdict(kind, expected, end, low, high, SUPPLY)
        print(f"window {index}: {kind} {expected}, breakpoints {breaks}: end {end:.4f} low {low:.4f} "
              f"high {high:.4f} -> {found} (expected {verdict})")
        assert found == verdict


def test_failed_dynamic_gmin_stepping_passes_only_when_a_fallback_completes():
    completed = ("x = 1\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert "failed" not in bench._fallbacks_met(completed)
    source = completed.replace("true gmin", "source").replace("True gmin", "Source")
    assert "failed" not in bench._fallbacks_met(source)
    for text in ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                 "Warning: True gmin stepping failed\n",
                 "Warning: Dynamic gmin stepping failed\n",
                 "Warning: Dynamic gmin stepping failed\nDoing analysis\nNote: True gmin stepping completed\n"):
        assert "Dynamic gmin stepping failed" in bench._fallbacks_met(text), text
