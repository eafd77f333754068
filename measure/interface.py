"""The interface bench's figures: chop_ctrl's PH and chopdrv's phases against the RTL's edges.

Reads two files:
  EXPECTED  the RTL's edges under the bench's pins (benches/interface_expected.txt, written by
            tb/interface_ref.sv): one 'signal time_ns level' a line for clk, rst_n, chop_en, test, test_b,
            ph and valid, each signal's level at 0 ns first, and a last line 'end time_ns 0';
  RAW       the deck's waveform (interface.raw in the run's folder, an ASCII raw file) with v(vdd), the
            pins v(clk) v(rstn) v(chopen) v(test) v(testb), and v(ph) v(valid) v(pa) v(pb) v(qa) v(qb).
A level is high above half of v(vdd) at the same time point; crossings are interpolated between points.
The pins' crossings must be the expected ones (the same count and levels, each within 20 ns): otherwise the
expected file does not describe this run, and the script fails.

Prints:
  phase_errors    PH toggles that the RTL has and the run misses (none within 20 ns after the RTL's time),
                  PH crossings that the RTL does not have, a wrong level of PH at 0 ns, and the stretches
                  (runs of time points) where PA and PB are both high, where QA and QB are both low, or
                  where, more than 50 ns after the RTL's last PH event, PA, QA, PB, QB are not the phase
                  that the RTL's PH holds (A: PA and QA high, PB and QB low; B the other way);
  ph_first_us     PH's first crossing after RST_N's first release, from that release (us);
  ph_imbalance_ns |T_A - T_B|: the mean length of PH's A and B levels over the clock cycles of 45 % duty
                  (each level from its toggle at a rising edge of such a cycle to the next toggle);
  valid_us        VALID's first rise after RST_N's first release, from that release (us);
  valid_errors    VALID's edges that the RTL has and the run misses (within 100 ns after: the pin's 1 pF
                  makes a slow edge), and VALID's crossings that the RTL does not have.
A figure that the run cannot give (no toggle, no VALID, no cycle of 45 %) is printed as 99999, which fails
its row. Exits non-zero, printing no figure, when a file is missing or garbled, a signal is missing, the
run stops before the expected end, or the pins are not the expected ones.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import rawfile  # noqa: E402

PINS = {"clk": "v(clk)", "rst_n": "v(rstn)", "chop_en": "v(chopen)", "test": "v(test)", "test_b": "v(testb)"}
OUTS = {"ph": "v(ph)", "valid": "v(valid)"}
LINES = ("v(pa)", "v(pb)", "v(qa)", "v(qb)")
SIGNALS = tuple(PINS) + tuple(OUTS)
PIN_TOL_NS = 20.0     # a pin's crossing against the RTL bench's time (both at the ramp's middle)
PH_LATE_NS = 20.0     # PH after its clock edge: the flip-flop's clock-to-Q and the clock's ramp
PH_EARLY_NS = 1.0
VALID_LATE_NS = 100.0
SETTLE_NS = 50.0      # chopdrv's dead time and overlap (2-8 ns) and its drivers, after PH moves
DUTY_45 = 0.475       # a clock cycle whose high time is under this share of its period is a 45 % one
MISSING = 99999


def read_expected(text):
    """({signal: [(time_ns, level), ...]} with each signal's level at 0 ns first, end_ns)."""
    events = {name: [] for name in SIGNALS}
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"expected, line {number}: not 'signal time_ns level': {line!r}")
        name, time_text, level_text = words
        try:
            time_ns, level = float(time_text), int(level_text)
        except ValueError:
            raise ValueError(f"expected, line {number}: {line!r} has no number") from None
        if not math.isfinite(time_ns) or level not in (0, 1):
            raise ValueError(f"expected, line {number}: time {time_text} or level {level_text} is not usable")
        if end is not None:
            raise ValueError(f"expected, line {number}: a line after 'end'")
        if name == "end":
            end = time_ns
            continue
        if name not in events:
            raise ValueError(f"expected, line {number}: unknown signal {name!r}")
        series = events[name]
        if not series and time_ns != 0:
            raise ValueError(f"expected, line {number}: {name}'s first line is not its level at 0 ns")
        if series and (time_ns <= series[-1][0] or level == series[-1][1]):
            raise ValueError(f"expected, line {number}: {name} does not change, or goes back in time")
        series.append((time_ns, level))
    missing = [name for name in SIGNALS if not events[name]]
    if missing or end is None:
        raise ValueError(f"expected: no {', '.join(missing) or 'end'} line")
    return events, end


def levels(values, vdd):
    return [1 if v > 0.5 * s else 0 for v, s in zip(values, vdd)]


def crossings(time_ns, values, vdd):
    """[(time_ns, new level)] where a node crosses half of VDD, interpolated between time points."""
    found = []
    for k in range(1, len(time_ns)):
        a, b = values[k - 1] - 0.5 * vdd[k - 1], values[k] - 0.5 * vdd[k]
        if (a > 0) != (b > 0):
            t = time_ns[k - 1] + (time_ns[k] - time_ns[k - 1]) * a / (a - b)
            found.append((t, 1 if b > 0 else 0))
    return found


def match(expected, measured, early, late):
    """(pairs of (expected, measured) times, missed expected, extra measured): greedy in time order, each
    expected event takes the first unused crossing of its level from early before to late after it."""
    pairs, missed, used = [], 0, set()
    for t_exp, level in expected:
        hit = None
        for k, (t, lv) in enumerate(measured):
            if k not in used and lv == level and t_exp - early <= t <= t_exp + late:
                hit = k
                break
        if hit is None:
            missed += 1
        else:
            used.add(hit)
            pairs.append((t_exp, measured[hit][0]))
    return pairs, missed, len(measured) - len(used)


def runs(flags):
    """How many stretches of consecutive true flags."""
    count, before = 0, False
    for flag in flags:
        if flag and not before:
            count += 1
        before = flag
    return count


def check_pins(events, measured):
    for name in PINS:
        want, got = events[name][1:], measured[name]
        if len(want) != len(got) or any(lw != lg or abs(tw - tg) > PIN_TOL_NS
                                         for (tw, lw), (tg, lg) in zip(want, got)):
            raise ValueError(f"the run's {name} ({len(got)} edges) is not the expected one ({len(want)} edges): "
                             "the expected file does not describe this run")


def phase_line_errors(time_ns, lines, vdd, ph_events):
    """(overlaps of PA and PB high, QA and QB both low, stretches where the lines are not PH's phase)."""
    pa, pb, qa, qb = (levels(lines[name], vdd) for name in LINES)
    overlap_p = runs([a and b for a, b in zip(pa, pb)])
    overlap_q = runs([not a and not b for a, b in zip(qa, qb)])
    wrong, k = [], 0
    for t, a, b, c, d in zip(time_ns, pa, pb, qa, qb):
        while k + 1 < len(ph_events) and ph_events[k + 1][0] <= t:
            k += 1
        since, phase = ph_events[k]
        if k > 0 and t - since < SETTLE_NS:
            wrong.append(False)
            continue
        want = (1, 0, 1, 0) if phase == 0 else (0, 1, 0, 1)
        wrong.append((a, b, c, d) != want)
    return overlap_p, overlap_q, runs(wrong)


def imbalance_ns(events, pairs):
    """|T_A - T_B| over the PH levels that start at a rising edge of a 45 % clock cycle, or None."""
    clk = events["clk"]
    rises = [(t, k) for k, (t, lv) in enumerate(clk) if lv == 1 and t > 0]
    short = set()
    for (t_rise, k), (t_next, _) in zip(rises, rises[1:]):
        if k + 1 < len(clk) and clk[k + 1][1] == 0 and clk[k + 1][0] - t_rise < DUTY_45 * (t_next - t_rise):
            short.add(round(t_rise, 3))
    ph_level = dict(events["ph"])
    order = {t: k for k, (t, _) in enumerate(events["ph"])}
    length = {0: [], 1: []}
    for (e0, m0), (e1, m1) in zip(pairs, pairs[1:]):
        # a level that the RTL starts at a rising edge of a short cycle and ends at its next toggle, both
        # found in the run
        if round(e0, 3) in short and e0 in order and order.get(e1) == order[e0] + 1:
            length[ph_level[e0]].append(m1 - m0)
    if not length[0] or not length[1]:
        return None
    return abs(sum(length[0]) / len(length[0]) - sum(length[1]) / len(length[1]))


def figures(events, end_ns, raw):
    for name in ("time", "v(vdd)") + tuple(PINS.values()) + tuple(OUTS.values()) + LINES:
        if name not in raw:
            raise ValueError(f"the waveform has no {name}")
    time_ns = [t * 1e9 for t in raw["time"]]
    if not time_ns or time_ns[0] > 0 or time_ns[-1] < end_ns - 1:
        raise ValueError(f"the waveform runs to {time_ns[-1] if time_ns else 0:.0f} ns, not to {end_ns:.0f} ns")
    vdd = raw["v(vdd)"]
    if min(vdd) < 1.0:
        raise ValueError(f"the supply falls to {min(vdd):.3f} V")
    measured = {name: crossings(time_ns, raw[node], vdd) for name, node in {**PINS, **OUTS}.items()}
    start = {name: levels(raw[node][:1], vdd[:1])[0] for name, node in {**PINS, **OUTS}.items()}
    for name in PINS:
        if start[name] != events[name][0][1]:
            raise ValueError(f"the run's {name} starts at {start[name]}, the expected file's at {events[name][0][1]}")
    check_pins(events, measured)

    ph_pairs, ph_missed, ph_extra = match(events["ph"][1:], measured["ph"], PH_EARLY_NS, PH_LATE_NS)
    ph_start = int(start["ph"] != events["ph"][0][1])
    overlap_p, overlap_q, wrong = phase_line_errors(time_ns, {n: raw[n] for n in LINES}, vdd, events["ph"])
    phase_errors = ph_missed + ph_extra + ph_start + overlap_p + overlap_q + wrong
    _, valid_missed, valid_extra = match(events["valid"][1:], measured["valid"], PH_EARLY_NS, VALID_LATE_NS)

    release = next(t for t, lv in measured["rst_n"] if lv == 1)
    first_ph = next((t for t, _ in measured["ph"] if t > release), None)
    first_valid = next((t for t, lv in measured["valid"] if lv == 1 and t > release), None)
    imbalance = imbalance_ns(events, ph_pairs)
    detail = (f"PH toggles missed {ph_missed}, extra {ph_extra}, wrong at 0 ns {ph_start}; PA and PB both high "
              f"{overlap_p}; QA and QB both low {overlap_q}; lines not PH's phase {wrong}; "
              f"VALID edges missed {valid_missed}, extra {valid_extra}")
    return {
        "phase_errors": phase_errors,
        "ph_first_us": MISSING if first_ph is None else (first_ph - release) / 1e3,
        "ph_imbalance_ns": MISSING if imbalance is None else imbalance,
        "valid_us": MISSING if first_valid is None else (first_valid - release) / 1e3,
        "valid_errors": valid_missed + valid_extra,
    }, detail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("expected")
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "interface.raw"))
    args = parser.parse_args(argv)
    try:
        with open(args.expected) as handle:
            events, end_ns = read_expected(handle.read())
        found, detail = figures(events, end_ns, rawfile.read(args.raw))
    except (OSError, ValueError) as error:
        print(f"interface: {error}", file=sys.stderr)
        return 1
    print(f"interface: {detail}", file=sys.stderr)
    print(f"phase_errors = {found['phase_errors']}")
    print(f"ph_first_us = {found['ph_first_us']:.5f}")
    print(f"ph_imbalance_ns = {found['ph_imbalance_ns']:.4f}")
    print(f"valid_us = {found['valid_us']:.4f}")
    print(f"valid_errors = {found['valid_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
