"""SFDR of a coherent record (measure/spectrum.py), and the real-number model run briefly in Icarus.

The model's tests need iverilog and vvp and fail without them: the model is part of the product.
"""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import spectrum

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL = os.path.join(ROOT, "model", "clamp_model.sv")

RATE = 100e3
N = 1000          # 10 cycles of 1 kHz at 100 kHz: bins of 100 Hz


def tone(freq, level_db, amplitude=0.45, n=N, phase=0.3):
    """A sine at freq, level_db under the carrier amplitude, sampled at RATE."""
    t = np.arange(n) / RATE
    return amplitude * 10 ** (level_db / 20) * np.sin(2 * math.pi * freq * t + phase)


def write(path, values):
    path.write_text("".join(f"{v:.12e}\n" for v in values))
    return str(path)


# ---- measure/spectrum.py ----

def test_harmonics_at_60_and_70_db_give_60():
    record = 1e-3 + tone(1e3, 0) + tone(2e3, -60) + tone(3e3, -70)
    db, carrier, spur = spectrum.sfdr(record)
    assert db == pytest.approx(60.0, abs=0.1)
    assert (carrier, spur) == (1e3, 2e3)


def test_the_worst_is_found_in_the_other_order_too():
    record = 1e-3 + tone(1e3, 0) + tone(2e3, -70) + tone(3e3, -60)
    db, _, spur = spectrum.sfdr(record)
    assert db == pytest.approx(60.0, abs=0.1)
    assert spur == 3e3


def test_a_spur_above_the_band_is_ignored_one_at_its_edge_is_not():
    record = tone(1e3, 0) + tone(2e3, -60) + tone(20e3, -40)
    assert spectrum.sfdr(record)[0] == pytest.approx(60.0, abs=0.1)
    record = tone(1e3, 0) + tone(2e3, -60) + tone(10e3, -50)
    db, _, spur = spectrum.sfdr(record)
    assert db == pytest.approx(50.0, abs=0.1)
    assert spur == 10e3


def test_dc_is_not_a_spur_and_the_carrier_is_found_where_it_is():
    # 5 mV of offset would read as a spur at -39 dB
    record = 5e-3 + tone(2e3, 0, amplitude=0.1) + tone(6e3, -55, amplitude=0.1)
    db, carrier, spur = spectrum.sfdr(record)
    assert db == pytest.approx(55.0, abs=0.1)
    assert (carrier, spur) == (2e3, 6e3)


def test_the_rate_sets_the_bins():
    # the same samples read at half the rate: the carrier at 500 Hz, the spur at 1.5 kHz
    record = tone(1e3, 0) + tone(3e3, -65)
    db, carrier, spur = spectrum.sfdr(record, rate=RATE / 2)
    assert db == pytest.approx(65.0, abs=0.1)
    assert (carrier, spur) == (500, 1500)


def test_main_prints_the_figure(tmp_path, capsys):
    path = write(tmp_path / "record.txt", tone(1e3, 0) + tone(2e3, -60) + tone(3e3, -70))
    assert spectrum.main([path]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^sfdr_db = 60\.0\d*$", out, re.M)
    assert "carrier_hz = 1000" in out


@pytest.mark.parametrize("content", ["", "0.1\n0.2\nabc\n0.3\n" + "0.1\n" * 10, "0.1\n" * 10 + "nan\n",
                                     "0.1 0.2\n" * 10, "0.1\n\n0.2\n" * 5, "0.1\n0.2\n"])
def test_an_empty_short_or_garbled_record_fails(tmp_path, capsys, content):
    path = tmp_path / "record.txt"
    path.write_text(content)
    assert spectrum.main([str(path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_a_missing_record_fails(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "none.txt")]) != 0
    assert " = " not in capsys.readouterr().out


def test_a_record_with_no_carrier_fails(tmp_path, capsys):
    path = write(tmp_path / "record.txt", [0.25] * 100)
    assert spectrum.main([path]) != 0
    assert " = " not in capsys.readouterr().out


# ---- the model in Icarus ----

def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on this machine: the model cannot be run"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """compile(bench file, top, **overrides) -> path of the compiled bench"""
    tools()
    folder = tmp_path_factory.mktemp("model")
    made = {}

    def compile_bench(bench, top, **params):
        key = (bench, tuple(sorted(params.items())))
        if key not in made:
            out = str(folder / f"{top}_{len(made)}.vvp")
            flags = [f"-P{top}.{name}={value}" for name, value in params.items()]
            subprocess.run(["iverilog", "-g2012", *flags, "-o", out, MODEL, bench], check=True)
            made[key] = out
        return made[key]

    return compile_bench


def run(vvp, *args, cwd=None):
    return subprocess.run(["vvp", "-n", vvp, *args], capture_output=True, text=True, cwd=cwd, timeout=600)


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times in:\n{text}"
    return float(found[0])


def clamp(build):
    return build(os.path.join(ROOT, "model", "tb_clamp.sv"), "tb_clamp")


# tb_clamp's known answer. The readings are whole-period averages of the model's exact sections: the
# ripple's swap steps and square wave sum to zero over whole periods, its common dip is the same at both
# levels, and the noise is off. What is left is the headstage's finite gain, the CFIA's cubic and its pole:
# at the two levels x = +-k_e I with I = 0.08 V / (19 MOhm + R_f/(1+A0)) and k_e = R_f A0/(1+A0). The CFIA
# starts from the held phase's gain G_A (an operating point in phase A) and, from the first swap, relaxes
# with tau_u = 1/(2 pi f_u) towards the chopped gain G(V_clamp); after one period of chopping (T1 = 10 us) the
# read window (Tr = 10 us) still holds a share f = (tau_u/Tr)(exp(-T1/tau_u) - exp(-(T1+Tr)/tau_u)) of the
# step, so each reading is x (G (1 - f) + G_A f + a3 x^2) and, the levels' x being opposite, the slope of
# G over V_clamp drops out of the transimpedance: tz = k_e ((G_lo + G_hi)/2 (1 - f) + G_A f + a3 x^2) (a2
# drops out of the symmetric pair), and dim = 0.16 V / (19 MOhm + R_f/(1+A0)). Floating-point sums over 1000
# steps stay under 1e-9 of either, so 1e-7 MOhm and 1e-6 nA are the tolerances: far inside a factor of 2, a
# sign or a 1 % error (the cubic term alone is 2.6e-5 MOhm at nominal, the pole's share 1e-6 MOhm).
def clamp_answer(rf, a0, g_mean, g_held, a3, fu):
    k_e = rf * a0 / (1 + a0)
    current = 0.08 / (19e6 + rf / (1 + a0))
    x = k_e * current
    tau = 1 / (2 * math.pi * fu)
    share = tau / 10e-6 * (math.exp(-10e-6 / tau) - math.exp(-20e-6 / tau))
    return k_e * (g_mean * (1 - share) + g_held * share + a3 * x * x) / 1e6, 2 * current * 1e9, x, share


def test_tb_clamp_gives_25_mohm_at_nominal(build):
    result = run(clamp(build))
    assert result.returncode == 0, result.stderr
    # nominal: G 2.0000 at 0.5 V (the levels' middle), G_A 1.9876, a3 -7.5655e-4, f_u 153.49 kHz
    tz, dim, _, _ = clamp_answer(12.5e6, 3.5631e5, 2.0, 1.9876, -7.5655e-4, 153.49e3)
    assert figure(result.stdout, "tz_mohm") == pytest.approx(tz, abs=1e-7)
    assert figure(result.stdout, "dim_na") == pytest.approx(dim, abs=1e-6)


def test_tb_clamp_takes_every_name_of_a_parameter_file(build):
    result = run(clamp(build), "+params=" + os.path.join(CASES, "params_all.txt"))
    assert result.returncode == 0, result.stderr
    # G(0.5 V) = 2.002 + 0.05 (0.5 - 0.46) = 2.004, G_A 1.99, no cubic, f_u 130 kHz
    tz, _, _, _ = clamp_answer(15e6, 2e5, 2.004, 1.99, 0.0, 130e3)
    assert figure(result.stdout, "tz_mohm") == pytest.approx(tz, abs=1e-7)


def test_tb_clamp_readings_carry_the_gain_slope_with_its_sign(build, tmp_path):
    # the same parameters with the slope and without it: the sum of the two levels' readings moves by
    # x (G(0.58) - G(0.42)) (1 - f) = x slope 0.16 V (1 - f); everything else in it is the same in both runs
    base = open(os.path.join(CASES, "params_all.txt")).read().replace("cfia_g_slope  0.05", "")
    sums = {}
    for slope in (0.05, 0.0, -0.05):
        path = tmp_path / f"slope_{slope}.txt"
        path.write_text(base + f"cfia_g_slope {slope}\n")
        result = run(clamp(build), f"+params={path}")
        assert result.returncode == 0, result.stderr
        sums[slope] = figure(result.stdout, "read_hi_v") + figure(result.stdout, "read_lo_v")
    _, _, x, share = clamp_answer(15e6, 2e5, 2.004, 1.99, 0.0, 130e3)
    assert sums[0.05] - sums[0.0] == pytest.approx(x * 0.05 * 0.16 * (1 - share), abs=1e-8)
    assert sums[-0.05] - sums[0.0] == pytest.approx(-x * 0.05 * 0.16 * (1 - share), abs=1e-8)


@pytest.mark.parametrize("lines", [None, "rf_ohm 15e6\nrf_ohm 15e6\n", "rf_ohm 15e6 x\n", "rf_ohm fifteen\n",
                                   "rf_ohm 1.5e\n", "rf_ohm\n", "rf_ohm -15e6\n"])
def test_a_bad_parameter_file_stops_the_run(build, tmp_path, lines):
    if lines is None:
        path = os.path.join(CASES, "params_unknown.txt")
    else:
        path = str(tmp_path / "params.txt")
        open(path, "w").write(lines)
    result = run(clamp(build), "+params=" + path)
    assert result.returncode != 0
    assert "tz_mohm" not in result.stdout


def test_an_unreadable_parameter_file_stops_the_run(build, tmp_path):
    result = run(clamp(build), "+params=" + str(tmp_path / "none.txt"))
    assert result.returncode != 0
    assert "tz_mohm" not in result.stdout


def sfdr_record(build, tmp_path, params, cycles=10):
    """tb_sfdr on CYCLES sine cycles with a parameter file of the given lines; the record's values."""
    vvp = build(os.path.join(ROOT, "model", "tb_sfdr.sv"), "tb_sfdr", CYCLES=cycles)
    path = tmp_path / "params.txt"
    path.write_text(params)
    out = tmp_path / "record.txt"
    result = run(vvp, f"+params={path}", f"+out={out}")
    assert result.returncode == 0, result.stderr
    values = spectrum.read_record(str(out))
    assert len(values) == cycles * 100
    return str(out), values


# A cubic term of known size on the model's own SFDR bench. x = R_f A0/(1+A0) 18 nA = 0.225 V at the CFIA,
# y = G x + a3 x^3: the third harmonic is a3 x^3 / 4, the carrier G x + 3 a3 x^3 / 4. With G = 2, a3 = 0.5 the
# ratio is 50.09 dB. The record's averaging over 10 us and the model's poles take 0.013 dB more off 3 kHz
# than off 1 kHz (sinc(f T) and |H|), so 0.05 dB is the tolerance.
def test_tb_sfdr_shows_a_known_third_harmonic(build, tmp_path, capsys):
    path, _ = sfdr_record(build, tmp_path, "cfia_a3 0.5\nin_white_a2hz 0\n")
    x = 12.5e6 * 3.758e5 / (1 + 3.758e5) * 18e-9
    expected = 20 * math.log10((2 * x + 0.75 * 0.5 * x ** 3) / (0.5 * x ** 3 / 4))
    assert spectrum.main([path]) == 0
    out = capsys.readouterr().out
    assert figure(out, "sfdr_db") == pytest.approx(expected, abs=0.05)
    assert figure(out, "spur_hz") == 3000


def test_tb_sfdr_shows_a_known_second_harmonic(build, tmp_path):
    # a2 x^2 / 2 at 2 kHz against G x: 20 log10(2 G / (a2 x)) = 51.0 dB for a2 = 0.05
    _, values = sfdr_record(build, tmp_path, "cfia_a2 0.05\nin_white_a2hz 0\n")
    x = 12.5e6 * 3.758e5 / (1 + 3.758e5) * 18e-9
    db, _, spur = spectrum.sfdr(values)
    assert db == pytest.approx(20 * math.log10(2 * 2.0 / (0.05 * x)), abs=0.05)
    assert spur == 2000


# The model's noise reaches OUT through its transimpedance: the readings' density from 100 Hz to 5 kHz is
# in_white (25 MOhm)^2 within what the record allows: 97 bins of 50 Hz (20 sine cycles), each a chi-square
# of two degrees, so the band's sum has a relative spread of 1/sqrt(97) = 10 %; the 10 us averaging and the
# poles take at most 1 % off. Tolerance 30 % (3 spreads); a factor of 2 in power fails it.
def test_tb_sfdr_carries_the_input_noise_to_out(build, tmp_path):
    _, values = sfdr_record(build, tmp_path, "in_white_a2hz 1e-24\nrip_sq_v 0\nrip_step_v 0\n", cycles=20)
    data = np.asarray(values)
    n = len(data)
    power = 2 / (RATE * n) * np.abs(np.fft.rfft(data)) ** 2
    freq = np.arange(len(power)) * RATE / n
    band = (freq >= 100) & (freq <= 5000) & (freq != 1000)
    density = power[band].mean() / (2 * 12.5e6) ** 2
    assert density == pytest.approx(1e-24, rel=0.3)


def noise_record(build, tmp_path, step, count):
    """tests/cases/tb_noise.sv: the model's noise current, refreshed and sampled every step."""
    vvp = build(os.path.join(CASES, "tb_noise.sv"), "tb_noise", DT_S=step, N=count)
    params = tmp_path / "params.txt"
    params.write_text("in_white_a2hz 1e-26\nin_flicker_a2 1e-23\n")
    out = tmp_path / "noise.txt"
    result = run(vvp, f"+params={params}", f"+out={out}")
    assert result.returncode == 0, result.stderr
    data = np.loadtxt(out)
    assert len(data) == count
    return data


def band_ratios(data, step, bands):
    """each band's power from the record's periodogram over what S(f) = 1e-26 + 1e-23/f gives"""
    n = len(data)
    power = 2 * step / n * np.abs(np.fft.rfft(data - data.mean())) ** 2
    freq = np.arange(len(power)) / (n * step)
    ratios = []
    for lo, hi in bands:
        inside = (freq >= lo) & (freq < hi)
        expected = 1e-26 * (hi - lo) + 1e-23 * math.log(hi / lo)
        ratios.append(power[inside].sum() / (n * step) / expected)
    return ratios


# The noise generator's density, S(f) = in_white + in_flicker/f with the corner at 1 kHz, in decade bands.
# Each band's periodogram sum has a relative spread of 1/sqrt(bins): 118, 1179 and 11797 bins in the first
# record (0.13 s at the model's 0.5 us refresh: 9 %, 2.9 %, 0.9 %), 59 in the second (0.66 s at 5 us: 13 %).
# The bank of sections departs from 1/f by up to 0.15 dB (3.5 %) and the held white falls 0.3 % by 100 kHz.
# Tolerances: three spreads plus 4 %. A factor of 2 in either density moves the band that it dominates
# (100 Hz-1 kHz: 1/f is 72 % of it; 10-100 kHz: white is 97 %) by 36-100 %.
def test_the_noise_density_is_white_plus_one_over_f(build, tmp_path):
    step = 0.5e-6
    data = noise_record(build, tmp_path, step, 262144)
    low, mid, high = band_ratios(data, step, [(100, 1e3), (1e3, 1e4), (1e4, 1e5)])
    assert low == pytest.approx(1.0, abs=0.32)
    assert mid == pytest.approx(1.0, abs=0.13)
    assert high == pytest.approx(1.0, abs=0.07)


def test_the_one_over_f_holds_a_decade_lower(build, tmp_path):
    step = 5e-6
    data = noise_record(build, tmp_path, step, 131072)
    (ratio,) = band_ratios(data, step, [(10, 100)])
    assert ratio == pytest.approx(1.0, abs=0.43)
