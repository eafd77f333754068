"""The interface bench's figures on made waveforms: a good run, missed and extra toggles, overlaps, a wrong
held phase, a missing VALID, and garbled or missing inputs."""
import os

import pytest
import rawmaker

from measure import interface

CASE = os.path.join(os.path.dirname(__file__), "cases", "interface_expected_small.txt")
VDD = 1.8
RAMP = 1.0   # ns, each edge's linear ramp, centred on its time


def case_text():
    with open(CASE) as handle:
        return handle.read()


def expected():
    return interface.read_expected(case_text())


def edges_of(name, delay_up=0.0, delay_down=0.0):
    """A signal's (time, level) edges as the case expects them, each delayed by rise or fall."""
    events, _ = expected()
    return [(t + (delay_up if lv else delay_down), lv) for t, lv in events[name][1:]]


def lines_from(ph_edges, dead=4.0, lead=2.0):
    """chopdrv's lines from PH's edges: PA falls lead after PH rises and PB rises lead + dead after it (and the
    other way round), QB rises lead after PH rises and QA falls lead + dead after it."""
    pa, pb, qa, qb = [], [], [], []
    for t, lv in ph_edges:
        if lv:
            pa.append((t + lead, 0)); pb.append((t + lead + dead, 1))
            qb.append((t + lead, 1)); qa.append((t + lead + dead, 0))
        else:
            pb.append((t + lead, 0)); pa.append((t + lead + dead, 1))
            qa.append((t + lead, 1)); qb.append((t + lead + dead, 0))
    return {"v(pa)": (1, pa), "v(pb)": (0, pb), "v(qa)": (1, qa), "v(qb)": (0, qb)}


def good_signals():
    """A run that the case describes: PH 0.8 ns after its rising edges and 0.7 ns after its falling ones
    (so each B level is 0.1 ns short and each A level 0.1 ns long), VALID 5 ns late."""
    events, _ = expected()
    signals = {node: (events[name][0][1], edges_of(name)) for name, node in interface.PINS.items()}
    ph = edges_of("ph", 0.8, 0.7)
    signals["v(ph)"] = (0, ph)
    signals["v(valid)"] = (0, edges_of("valid", 5.0, 5.0))
    signals.update(lines_from(ph))
    return signals


def write_raw(path, signals, end=10000.0):
    """An ASCII raw file of the signals, each level 0 or VDD with linear ramps, on one time grid."""
    grid = {0.0, end}
    for _, edges in signals.values():
        for t, _ in edges:
            grid.update((t - RAMP / 2, t + RAMP / 2))
    grid = sorted(t for t in grid if 0 <= t <= end)

    def value(start, edges, t):
        level = start
        for te, lv in edges:
            if t >= te + RAMP / 2:
                level = lv
            elif t > te - RAMP / 2:
                return VDD * (level + (lv - level) * (t - (te - RAMP / 2)) / RAMP)
            else:
                break
        return VDD * level

    columns = {"time": [t * 1e-9 for t in grid], "v(vdd)": [VDD] * len(grid)}
    for node, (start, edges) in signals.items():
        columns[node] = [value(start, sorted(edges), t) for t in grid]
    rawmaker.write(path, columns, plotname="Transient Analysis")
    return path


def run(tmp_path, signals, end=10000.0):
    events, end_ns = expected()
    raw = interface.rawfile.read(write_raw(tmp_path / "interface.raw", signals, end))
    return interface.figures(events, end_ns, raw)[0]


def test_a_good_run_gives_the_known_figures(tmp_path):
    found = run(tmp_path, good_signals())
    assert found["phase_errors"] == 0
    assert found["valid_errors"] == 0
    assert found["ph_first_us"] == pytest.approx((2100 + 0.8 - 50) / 1e3, abs=1e-6)
    assert found["valid_us"] == pytest.approx((6100 + 5 - 50) / 1e3, abs=1e-6)
    # cycles 6 .. 8 are the 45 % ones: levels B (6100-7100), A, B, each 0.1 ns off 1000 ns
    assert found["ph_imbalance_ns"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("up, down", [(0.8, 0.7), (0.7, 0.8), (0.5, 1.0), (1.0, 0.5)])
def test_the_imbalance_is_the_size_of_the_difference_either_way(tmp_path, up, down):
    signals = good_signals()
    ph = edges_of("ph", up, down)
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    assert run(tmp_path, signals)["ph_imbalance_ns"] == pytest.approx(2 * abs(up - down), abs=1e-6)


def test_levels_outside_the_45_percent_cycles_do_not_count(tmp_path):
    # the toggle at 5100 ns (a 50 % cycle) 3 ns late: the A level 5100-6100 is 3 ns short, but it is not
    # one of the levels that start at a rising edge of a 45 % cycle
    signals = good_signals()
    ph = [(t + 3.0, lv) if abs(t - 5100.7) < 1 else (t, lv) for t, lv in signals["v(ph)"][1]]
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    found = run(tmp_path, signals)
    assert found["ph_imbalance_ns"] == pytest.approx(0.2, abs=1e-6)
    assert found["phase_errors"] == 0


def test_a_missed_period_counts_its_two_toggles_and_the_wrong_phase(tmp_path):
    # PH stays in A from 7100 ns: it misses the rise at 8100 and the fall at 9100, and the lines hold A
    # through the expected B level
    signals = good_signals()
    ph = [(t, lv) for t, lv in signals["v(ph)"][1] if t < 8000]
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    found = run(tmp_path, signals)
    assert found["phase_errors"] == 3
    # of the 45 % cycles' levels only the B one at 6100-7100 is whole: no imbalance can be given
    assert found["ph_imbalance_ns"] == interface.MISSING


def test_a_level_is_never_taken_across_a_missed_toggle(tmp_path):
    # PH misses its fall at 7100 ns and its rise at 8100 ns (it stays high): the toggles at 6100 and
    # 9100 ns are found, but they are not the ends of one level
    signals = good_signals()
    ph = [(t, lv) for t, lv in signals["v(ph)"][1] if not 7000 < t < 8200]
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    found = run(tmp_path, signals)
    assert found["ph_imbalance_ns"] == interface.MISSING
    assert found["phase_errors"] == 3


def test_an_extra_toggle_counts_its_two_crossings_and_the_wrong_phase(tmp_path):
    signals = good_signals()
    ph = sorted(signals["v(ph)"][1] + [(4600.0, 0), (4700.0, 1)])
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    assert run(tmp_path, signals)["phase_errors"] == 3


def test_a_late_toggle_is_missed_and_extra(tmp_path):
    # 30 ns after its clock edge is outside the 20 ns that a flip-flop's output may take
    signals = good_signals()
    ph = [(t + 30.0, lv) if abs(t - 3100.7) < 1 else (t, lv) for t, lv in signals["v(ph)"][1]]
    signals["v(ph)"] = (0, ph)
    signals.update(lines_from(ph))
    assert run(tmp_path, signals)["phase_errors"] == 2


def test_pa_and_pb_both_high_count_once(tmp_path):
    signals = good_signals()
    start, pb = signals["v(pb)"]
    # at PH's rise at 4100 ns PB rises 2 ns before PA falls (PA falls at 4102.8)
    signals["v(pb)"] = (start, [(4100.8, 1) if abs(t - 4106.8) < 0.01 else (t, lv) for t, lv in pb])
    found = run(tmp_path, signals)
    assert found["phase_errors"] == 1


def test_qa_and_qb_both_low_count_once(tmp_path):
    signals = good_signals()
    start, qb = signals["v(qb)"]
    # at PH's fall at 5100.7 ns QB falls at 5100.7 ns, before QA rises at 5102.7 ns
    signals["v(qb)"] = (start, [(5100.7, 0) if abs(t - 5106.7) < 0.01 else (t, lv) for t, lv in qb])
    assert run(tmp_path, signals)["phase_errors"] == 1


def test_lines_that_hold_the_wrong_phase_count(tmp_path):
    # the lines stay in B after PH's last fall (9100 ns), PH itself right
    signals = good_signals()
    for node in ("v(pa)", "v(pb)", "v(qa)", "v(qb)"):
        start, edges = signals[node]
        signals[node] = (start, [(t, lv) for t, lv in edges if t < 9000])
    assert run(tmp_path, signals)["phase_errors"] == 1


def test_ph_high_at_the_start_counts(tmp_path):
    signals = good_signals()
    signals["v(ph)"] = (1, [(30.0, 0)] + signals["v(ph)"][1])
    found = run(tmp_path, signals)
    # PH at 0 ns is wrong and its fall at 30 ns is a crossing that the RTL does not have
    assert found["phase_errors"] == 2


def test_no_valid_gives_the_failing_value(tmp_path):
    signals = good_signals()
    signals["v(valid)"] = (0, [])
    found = run(tmp_path, signals)
    assert found["valid_us"] == interface.MISSING
    assert found["valid_errors"] == 2


def test_valid_early_counts(tmp_path):
    signals = good_signals()
    signals["v(valid)"] = (0, [(5100.0, 1), (8105.0, 0)])
    found = run(tmp_path, signals)
    assert found["valid_errors"] == 2
    assert found["valid_us"] == pytest.approx((5100 - 50) / 1e3, abs=1e-6)


def test_no_toggle_gives_failing_values(tmp_path):
    signals = good_signals()
    signals["v(ph)"] = (0, [])
    signals.update(lines_from([]))
    found = run(tmp_path, signals)
    assert found["ph_first_us"] == interface.MISSING
    assert found["ph_imbalance_ns"] == interface.MISSING
    assert found["phase_errors"] >= 8


def test_a_pin_unlike_the_expected_file_fails(tmp_path):
    signals = good_signals()
    start, edges = signals["v(chopen)"]
    signals["v(chopen)"] = (start, [(t + 100.0, lv) for t, lv in edges])
    with pytest.raises(ValueError, match="does not describe"):
        run(tmp_path, signals)


def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(ValueError, match="runs to"):
        run(tmp_path, good_signals(), end=9000.0)


def test_a_missing_vector_fails(tmp_path):
    signals = good_signals()
    del signals["v(qb)"]
    with pytest.raises(ValueError, match="no v\\(qb\\)"):
        run(tmp_path, signals)


@pytest.mark.parametrize("garble", [
    ("ph 3100.000 0", "ph 3100.0O0 0"),          # a letter in a number
    ("ph 3100.000 0", "ph 3100.000 2"),          # not a level
    ("ph 3100.000 0", "ph 3100.000"),            # a field lost
    ("ph 3100.000 0", "phase 3100.000 0"),       # an unknown signal
    ("ph 3100.000 0", "ph 2000.000 0"),          # back in time
    ("ph 3100.000 0\n", ""),                     # two rises in a row
    ("valid 0.000 0\n", ""),                     # a signal's level at 0 ns missing
    ("end 10000.000 0\n", ""),                   # no end
    ("end 10000.000 0\n", "end 10000.000 0\nph 10100.000 1\n"),   # a line after the end
])
def test_a_garbled_expected_file_fails(garble):
    text = case_text()
    assert garble[0] in text
    with pytest.raises(ValueError):
        interface.read_expected(text.replace(*garble))


def test_main_prints_the_figures(tmp_path, capsys):
    write_raw(tmp_path / "interface.raw", good_signals())
    assert interface.main([CASE, "--raw", str(tmp_path / "interface.raw")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["phase_errors = 0", "ph_first_us = 2.05080", "ph_imbalance_ns = 0.2000",
                   "valid_us = 6.0550", "valid_errors = 0"]


@pytest.mark.parametrize("what", ["raw", "expected", "garbled raw"])
def test_main_prints_nothing_on_a_missing_or_garbled_file(tmp_path, capsys, what):
    raw = write_raw(tmp_path / "interface.raw", good_signals())
    expected_path = CASE
    if what == "raw":
        raw = tmp_path / "none.raw"
    elif what == "expected":
        expected_path = str(tmp_path / "none.txt")
    else:
        text = raw.read_text()
        raw.write_text(text[:len(text) // 2])
    assert interface.main([expected_path, "--raw", str(raw)]) == 1
    assert capsys.readouterr().out == ""
