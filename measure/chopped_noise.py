"""Input-referred current noise of the channel from its held-phase .noise spectra (the noise bench).

ngspice has no periodic noise analysis, so the noise bench holds the choppers in phase A and in phase B
and writes each run's per-device output spectra (V/rtHz at OUT - VMID for a 1 A/rtHz input at IN).
Each spectrum is referred to the input through |H| = onoise / inoise. A device that sits between the
choppers' modulators and demodulators has its 1/f noise moved up to the chopping frequency and its odd
harmonics; what folds back into the band is counted as white, FOLD * K / f_chop, with
K = max over the band of f * S_1/f(f) referred to the input, and FOLD = 0.85 (the architecture,
Budgets: Noise). Its white noise stays as it is. Everything is integrated from 1 Hz to 10 kHz.

The devices after a demodulator (--kept, by name, or --kept-net CELL:NET, every MOS of CELL whose drain or
source is on NET in the run's netlist cells.spice, which holds for an extracted cell too) keep their 1/f.

Prints, as 'name = number':
  irn_raw_pa    worse of phases A and B, as ngspice gives it (choppers held, 1/f unchopped)
  irn_pa        worse of phases A and B, the chopped estimate
  irn_cell_pa   the chopped estimate with the model cell on IN (phase A)
  rf_noise_ratio      R_f alone, its noise restored: measured noise current over sqrt(4kT/R_f)
  rf_kit_noise_ratio  the same for the kit's res_xhigh_po alone (ngspice drops its body's noise)
  share_BLOCK_pa      each block's share of irn_pa in the worse phase (root sum of squares of its devices'
                      chopped-estimate shares; BLOCK is the instance under the core's loops without its
                      leading x, rf for R_f's restored noise, bench for the bench's own sources)
Exits non-zero, printing no figure, when a file or line it needs is missing or garbled.
"""
import argparse
import math
import os
import re
import sys

try:
    from measure import netlist, rawfile
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    from measure import netlist, rawfile

BOLTZMANN = 1.380649e-23
FOLD = 0.85
BAND = (1.0, 1e4)
FLICKER_SUFFIXES = (".1overf", "_1overf")


def integrate(freq, density_sq, band=BAND):
    """Trapezoidal integral of a squared density over the band; the spectrum must span it."""
    low, high = band
    if len(freq) < 2 or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError("the frequencies do not rise")
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1 = max(freq[k], low), min(freq[k + 1], high)
        if f1 <= f0:
            continue
        slope = (density_sq[k + 1] - density_sq[k]) / (freq[k + 1] - freq[k])
        s0 = density_sq[k] + slope * (f0 - freq[k])
        s1 = density_sq[k] + slope * (f1 - freq[k])
        total += 0.5 * (s0 + s1) * (f1 - f0)
    return total


def flicker_parts(columns):
    """{device: its 1/f output spectrum} for every device whose 1/f part ngspice wrote."""
    parts = {}
    for name, values in columns.items():
        for suffix in FLICKER_SUFFIXES:
            if name.startswith("onoise") and name.endswith(suffix):
                parts[name[len("onoise"):-len(suffix)].lstrip("._")] = values
    return parts


def is_chopped(device, chopped, kept):
    return any(part in device for part in chopped) and not any(part in device for part in kept)


def residual(freq, flicker_in, fchop, fold=FOLD):
    """The white density that a chopped device's 1/f leaves in the band: FOLD * K / f_chop, K = max f*S(f)."""
    return fold * max(f * s for f, s in zip(freq, flicker_in) if BAND[0] <= f <= BAND[1]) / fchop


def _referred(columns):
    """(frequency, |H|^2 from the input to the output) of a noise run."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise ValueError(f"no vector {needed}")
    gain_sq = []
    for i, o in zip(columns["inoise_spectrum"], columns["onoise_spectrum"]):
        if i <= 0 or o <= 0:
            raise ValueError("a noise density is zero or negative")
        gain_sq.append((o / i) ** 2)
    return columns["frequency"], gain_sq


def estimate(columns, chopped, kept, fchop, fold=FOLD):
    """(raw, chopped estimate, {device: its chopped 1/f residual}) in A rms over the band."""
    freq, gain_sq = _referred(columns)
    inoise = columns["inoise_spectrum"]
    total_in = [i * i for i in inoise]
    moved = {}
    found = flicker_parts(columns)
    if chopped and not any(part in device for part in chopped for device in found):
        raise ValueError(f"no device matches the chopped parts {chopped}")
    for device, flicker in found.items():
        if not is_chopped(device, chopped, kept):
            continue
        flicker_in = [s * s / g for s, g in zip(flicker, gain_sq)]
        moved[device] = residual(freq, flicker_in, fchop, fold)
        total_in = [t - s + moved[device] for t, s in zip(total_in, flicker_in)]
    raw = math.sqrt(integrate(freq, [i * i for i in inoise]))
    return raw, math.sqrt(integrate(freq, total_in)), moved


def shares(columns, chopped, kept, fchop, fold=FOLD, top=12):
    """The largest contributors, [(device, A rms over the band)], largest first, each device's 1/f chopped
    where it sits between the choppers; a device is counted where ngspice wrote its 1/f part.
    top=None gives every device."""
    freq, gain_sq = _referred(columns)
    found = []
    for device, flicker in flicker_parts(columns).items():
        whole = columns.get(f"onoise.{device}", columns.get(f"onoise_{device}"))
        if whole is None:
            raise ValueError(f"no whole spectrum for {device}")
        density_in = [v * v / g for v, g in zip(whole, gain_sq)]
        if is_chopped(device, chopped, kept):
            flicker_in = [v * v / g for v, g in zip(flicker, gain_sq)]
            left = residual(freq, flicker_in, fchop, fold)
            density_in = [d - v + left for d, v in zip(density_in, flicker_in)]
        found.append((device, math.sqrt(integrate(freq, density_in))))
    found.sort(key=lambda pair: -pair[1])
    return found if top is None else found[:top]


def block_of(device):
    """The channel block that a device belongs to: the instance under the analog core's loops (xloops.xcfia ->
    cfia, in either view of the channel); R_f's restored noise resistor (rnz) is rf; anything else is the
    bench's own."""
    if device in ("rnz", "r.rnz"):
        return "rf"
    found = re.search(r"\.xloops\.x([^.]+)\.", device)
    return found.group(1) if found else "bench"


def block_shares(columns, chopped, kept, fchop, fold=FOLD):
    """{block: A rms over the band}: the root sum of squares of its devices' shares (chopped estimate)."""
    power = {}
    for device, amps in shares(columns, chopped, kept, fchop, fold, top=None):
        block = block_of(device)
        power[block] = power.get(block, 0.0) + amps * amps
    return {block: math.sqrt(total) for block, total in power.items()}


def logged(text, name):
    """The number printed as 'name = number' in a log; the last one if several."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"the log has no line '{name} = number'")
    return float(found[-1])


def rf_ratio(columns, resistance, kelvin):
    """Noise current of the resistor check over sqrt(4kT/R), at the check's lowest frequency."""
    if resistance <= 0 or kelvin <= 0:
        raise ValueError("R_f and T must be positive")
    measured = columns["inoise_spectrum"][0]
    return measured / math.sqrt(4 * BOLTZMANN * kelvin / resistance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    parser.add_argument("--fchop", type=float, default=100e3, help="chopping frequency, Hz")
    parser.add_argument("--chopped", action="append", default=[], help="a part of the name of every chopped device")
    parser.add_argument("--kept", action="append", default=[], help="a part of the name of a device after a demodulator")
    parser.add_argument("--kept-net", action="append", default=[], metavar="CELL:NET",
                        help="every MOS of CELL whose drain or source is on NET sits after a demodulator "
                             "(found in the run's netlist, so it holds for an extracted cell too)")
    parser.add_argument("--netlist", default=None, help="the run's netlist (default: cells.spice in --dir)")
    parser.add_argument("--temp", type=float, default=None, help="temperature, C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    try:
        temp = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        with open(os.path.join(args.dir, "run.log"), errors="replace") as handle:
            log = handle.read()
        if logged(log, "noise_phase_b") != 1:
            raise ValueError("the phase-B run did not hold phase B")
        resistance = logged(log, "rf_meas_mohm") * 1e6
        kept = list(args.kept)
        if args.kept_net:
            by_cell = {}
            for item in args.kept_net:
                cell, sep, net = item.partition(":")
                if not sep or not cell or not net:
                    raise ValueError(f"--kept-net {item!r} is not CELL:NET")
                by_cell.setdefault(cell, []).append(net)
            path = args.netlist or os.path.join(args.dir, "cells.spice")
            for cell, nets in by_cell.items():
                kept += [f".{name}." for name in netlist.mos_on_nets(path, cell, nets)]
        read = {name: rawfile.read(os.path.join(args.dir, f"{name}.raw"))
                for name in ("rfchk", "rfkit", "noise_a", "noise_b", "noise_cell")}
        kelvin = temp + 273.15
        ratio = rf_ratio(read["rfchk"], resistance, kelvin)
        kit_ratio = rf_ratio(read["rfkit"], resistance, kelvin)
        results = {phase: estimate(read[f"noise_{phase}"], args.chopped, kept, args.fchop) for phase in ("a", "b")}
        cell = estimate(read["noise_cell"], args.chopped, kept, args.fchop)
        largest = shares(read["noise_a"], args.chopped, kept, args.fchop)
        worse = max(("a", "b"), key=lambda phase: results[phase][1])
        blocks = block_shares(read[f"noise_{worse}"], args.chopped, kept, args.fchop)
    except (OSError, KeyError, ValueError) as error:  # NetlistError and RawError are ValueErrors
        print(f"chopped_noise: {error}", file=sys.stderr)
        return 1
    for phase, (raw, chopped, moved) in results.items():
        print(f"irn_raw_{phase}_pa = {raw * 1e12:.5g}")
        print(f"irn_{phase}_pa = {chopped * 1e12:.5g}")
    print(f"irn_raw_pa = {max(result[0] for result in results.values()) * 1e12:.5g}")
    print(f"irn_pa = {max(result[1] for result in results.values()) * 1e12:.5g}")
    print(f"irn_cell_pa = {cell[1] * 1e12:.5g}")
    print(f"rf_noise_ratio = {ratio:.5g}")
    print(f"rf_kit_noise_ratio = {kit_ratio:.5g}")
    print(f"chopped devices: {len(results['a'][2])}; kept after a demodulator: {', '.join(kept) or 'none'}")
    for block, amps in sorted(blocks.items(), key=lambda pair: -pair[1]):
        print(f"share_{block}_pa = {amps * 1e12:.4g}")
    for device, amps in largest:
        print(f"share (phase A, chopped estimate): {amps * 1e12:8.3f} pA  {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
