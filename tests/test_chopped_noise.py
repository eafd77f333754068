"""The chopped noise estimate on spectra whose integrals are known."""
import math
import os
import shutil

import pytest

import rawmaker
from measure import chopped_noise, rawfile

ONE_PFET_CFIA = os.path.join(os.path.dirname(__file__), "cases", "one_pfet_cfia.spice")
FREQ = [10 ** (k / 20) for k in range(0, 81)]  # 1 Hz to 10 kHz, 20 points a decade, as the bench


def spectra(white_in, flicker_k, gain=2e7, other_white=0.0):
    """Input-referred: a chopped device with white_in^2 + flicker_k/f, and an unchopped white device."""
    chop_flicker = [math.sqrt(flicker_k / f) * gain for f in FREQ]
    chop_white = [white_in * gain for _ in FREQ]
    other = [other_white * gain for _ in FREQ]
    total_out = [math.sqrt(a * a + b * b + c * c) for a, b, c in zip(chop_flicker, chop_white, other)]
    return {
        "frequency": FREQ,
        "inoise_spectrum": [t / gain for t in total_out],
        "onoise_spectrum": total_out,
        "onoise.m.xr.xch.xcfia.xm1.msky130_fd_pr__pfet_01v8_lvt": [math.hypot(a, b) for a, b in zip(chop_flicker, chop_white)],
        "onoise.m.xr.xch.xcfia.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": chop_flicker,
        "onoise_r.xr.xch.xrf.r1": other,
    }


def test_integrate_white_is_density_times_band():
    assert chopped_noise.integrate(FREQ, [4.0] * len(FREQ)) == pytest.approx(4.0 * (1e4 - 1), rel=1e-9)


def test_integrate_refuses_a_short_spectrum():
    with pytest.raises(ValueError):
        chopped_noise.integrate(FREQ[:-5], [1.0] * (len(FREQ) - 5))


def test_white_only_gives_density_times_root_bandwidth():
    raw, chopped, moved = chopped_noise.estimate(spectra(1e-15, 0.0, other_white=2e-15), ["xcfia"], [], 1e5)
    expected = math.sqrt((1e-30 + 4e-30) * (1e4 - 1))
    assert raw == pytest.approx(expected, rel=1e-6)
    assert chopped == pytest.approx(expected, rel=1e-6)


def test_flicker_of_a_chopped_device_moves_to_the_chopping_frequency():
    k = 1e-26  # A^2: K/f
    raw, chopped, moved = chopped_noise.estimate(spectra(0.0, k, other_white=1e-15), ["xcfia"], [], 1e5)
    raw_expected = math.sqrt(k * math.log(1e4) + 1e-30 * (1e4 - 1))
    chopped_expected = math.sqrt(0.85 * k / 1e5 * (1e4 - 1) + 1e-30 * (1e4 - 1))
    assert raw == pytest.approx(raw_expected, rel=0.01)  # trapezoids on 20 points a decade
    assert chopped == pytest.approx(chopped_expected, rel=1e-3)
    assert len(moved) == 1


def test_a_kept_device_keeps_its_flicker():
    k = 1e-26
    raw, chopped, moved = chopped_noise.estimate(spectra(0.0, k), ["xcfia"], ["xcfia.xm1"], 1e5)
    assert chopped == pytest.approx(raw, rel=1e-9)
    assert moved == {}


def test_a_chopped_name_that_matches_nothing_fails():
    with pytest.raises(ValueError):
        chopped_noise.estimate(spectra(1e-15, 1e-26), ["xnothing"], [], 1e5)


def write_run(folder, phase_a_k, phase_b_k, log_extra=""):
    rawmaker.write(folder / "noise_a.raw", spectra(1e-15, phase_a_k))
    rawmaker.write(folder / "noise_b.raw", spectra(1e-15, phase_b_k))
    rawmaker.write(folder / "noise_cell.raw", spectra(2e-15, phase_a_k))
    resistance, kelvin = 12.5e6, 300.15
    density = math.sqrt(4 * chopped_noise.BOLTZMANN * kelvin / resistance)
    rawmaker.write(folder / "rfchk.raw", {"frequency": [100.0, 1000.0], "inoise_spectrum": [density, density],
                                          "onoise_spectrum": [density * resistance] * 2})
    rawmaker.write(folder / "rfkit.raw", {"frequency": [100.0, 1000.0], "inoise_spectrum": [density / 50] * 2,
                                          "onoise_spectrum": [density * resistance / 50] * 2})
    (folder / "run.log").write_text(f"noise_phase_b = 1\nrf_meas_mohm = 12.5\n{log_extra}")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("ka,kb", [(1e-26, 4e-26), (4e-26, 1e-26)])
def test_the_worse_phase_is_printed_in_either_order(tmp_path, capsys, ka, kb):
    write_run(tmp_path, ka, kb)
    assert chopped_noise.main(["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]) == 0
    got = figures(capsys.readouterr().out)
    worst_raw = math.sqrt(max(ka, kb) * math.log(1e4) + 1e-30 * (1e4 - 1)) * 1e12
    assert got["irn_raw_pa"] == pytest.approx(worst_raw, rel=0.01)
    assert got["rf_noise_ratio"] == pytest.approx(1.0, rel=1e-4)
    assert got["rf_kit_noise_ratio"] == pytest.approx(0.02, rel=1e-4)


def test_missing_raw_file_fails(tmp_path, capsys):
    write_run(tmp_path, 1e-26, 1e-26)
    (tmp_path / "noise_b.raw").unlink()
    assert chopped_noise.main(["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_raw_file_fails(tmp_path):
    write_run(tmp_path, 1e-26, 1e-26)
    text = (tmp_path / "noise_a.raw").read_text()
    (tmp_path / "noise_a.raw").write_text(text.replace("No. Points: 81", "No. Points: 82"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "noise_a.raw")
    assert chopped_noise.main(["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]) == 1


def test_a_phase_b_run_that_did_not_hold_phase_b_fails(tmp_path):
    write_run(tmp_path, 1e-26, 1e-26)
    (tmp_path / "run.log").write_text("noise_phase_b = 0\nrf_meas_mohm = 12.5\n")
    assert chopped_noise.main(["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]) == 1


def test_shares_name_each_device_with_its_chopped_figure_largest_first():
    k = 1e-26
    columns = spectra(1e-15, k, other_white=3e-15)
    columns["onoise_r.xr.xch.xrf.r1_1overf"] = [0.0 for _ in FREQ]
    found = chopped_noise.shares(columns, ["xcfia"], [], 1e5)
    assert [device for device, _ in found] == ["r.xr.xch.xrf.r1", "m.xr.xch.xcfia.xm1.msky130_fd_pr__pfet_01v8_lvt"]
    assert found[0][1] == pytest.approx(math.sqrt(9e-30 * (1e4 - 1)), rel=1e-6)
    assert found[1][1] == pytest.approx(math.sqrt((1e-30 + 0.85 * k / 1e5) * (1e4 - 1)), rel=1e-3)


def test_shares_refuse_a_1_over_f_part_without_its_device():
    columns = spectra(1e-15, 1e-26)
    columns["onoise.m.xr.xch.xhs.xm9.1overf"] = [1.0 for _ in FREQ]
    with pytest.raises(ValueError):
        chopped_noise.shares(columns, ["xcfia"], [], 1e5)


def test_block_shares_add_their_devices_in_power_and_keep_blocks_apart():
    gain = 2e7
    a, b, c, r = 1e-15, 2e-15, 5e-15, 3e-15  # input-referred white densities, A/rtHz
    zero = [0.0 for _ in FREQ]
    columns = {
        "frequency": FREQ,
        "onoise.m.xr.xch.xloops.xcfia.xm1a.msky130_fd_pr__pfet_01v8_lvt": [a * gain for _ in FREQ],
        "onoise.m.xr.xch.xloops.xcfia.xm1a.msky130_fd_pr__pfet_01v8_lvt.1overf": zero,
        "onoise.m.xr.xch.xloops.xcfia.xmsa.msky130_fd_pr__nfet_01v8": [b * gain for _ in FREQ],
        "onoise.m.xr.xch.xloops.xcfia.xmsa.msky130_fd_pr__nfet_01v8.1overf": zero,
        "onoise.m.xr.xch.xloops.xhs.xm1.msky130_fd_pr__pfet_01v8_lvt": [c * gain for _ in FREQ],
        "onoise.m.xr.xch.xloops.xhs.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": zero,
        "onoise_rnz": [r * gain for _ in FREQ],
        "onoise_rnz_1overf": zero,
    }
    total = math.sqrt(a * a + b * b + c * c + r * r)
    columns["inoise_spectrum"] = [total for _ in FREQ]
    columns["onoise_spectrum"] = [total * gain for _ in FREQ]
    band = math.sqrt(1e4 - 1)
    got = chopped_noise.block_shares(columns, ["xcfia"], [], 1e5)
    assert set(got) == {"cfia", "hs", "rf"}
    assert got["cfia"] == pytest.approx(math.hypot(a, b) * band, rel=1e-6)
    assert got["hs"] == pytest.approx(c * band, rel=1e-6)
    assert got["rf"] == pytest.approx(r * band, rel=1e-6)


def test_block_of_names_the_instance_under_the_core():
    assert chopped_noise.block_of("m.xr.xch.xloops.xbias.xm1.msky130_fd_pr__nfet_01v8") == "bias"
    assert chopped_noise.block_of("r.xr.xch.xloops.xhs.xrs1.rbody") == "hs"
    assert chopped_noise.block_of("rnz") == "rf"
    assert chopped_noise.block_of("r.xr.rcl") == "bench"


def test_main_prints_the_block_shares_of_the_worse_phase(tmp_path, capsys):
    write_run(tmp_path, 1e-26, 4e-26)
    assert chopped_noise.main(["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]) == 0
    got = figures(capsys.readouterr().out)
    # these spectra name no block under the channel's core, so every device is the bench's; phase B's
    # larger 1/f leaves the larger chopped residual, so phase B is the worse
    assert got["share_bench_pa"] == pytest.approx(got["irn_b_pa"], rel=0.02)


def test_a_device_found_by_its_net_keeps_its_flicker(tmp_path, capsys):
    write_run(tmp_path, 1e-26, 1e-26)
    shutil.copy(ONE_PFET_CFIA, tmp_path / "cells.spice")
    args = ["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27"]
    assert chopped_noise.main(args) == 0
    moved = figures(capsys.readouterr().out)
    assert chopped_noise.main(args + ["--kept-net", "cfia:oc"]) == 0
    kept = figures(capsys.readouterr().out)
    assert kept["irn_a_pa"] == pytest.approx(kept["irn_raw_a_pa"], rel=1e-9)
    assert moved["irn_a_pa"] < 0.5 * moved["irn_raw_a_pa"]


@pytest.mark.parametrize("item", ["cfia:nowhere", "nocell:oc", "cfia"])
def test_a_kept_net_that_finds_nothing_fails(tmp_path, capsys, item):
    write_run(tmp_path, 1e-26, 1e-26)
    shutil.copy(ONE_PFET_CFIA, tmp_path / "cells.spice")
    args = ["--dir", str(tmp_path), "--chopped", "xcfia", "--temp", "27", "--kept-net", item]
    assert chopped_noise.main(args) == 1
    assert " = " not in capsys.readouterr().out
