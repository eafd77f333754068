"""The command bench "model": the real-number model's parameters from block simulations at one corner, the
model run on them, and the model against the analog core on transistors (the architecture, Model).

signoff runs it once for each corner in $SIGNOFF_DIR, with $SIGNOFF_HEADER (the corner's models, temperature
and params) and $SIGNOFF_NETLIST (the blocks named in the bench's cell list, the CFIA extracted). Every deck
includes both; nothing is shared with another bench and nothing is cached. Every run that chops takes PH
from a bench source (the architecture, "Phase generation and simulation views"); chop_ctrl is not simulated.
The steps, in order:
  hsrf     benches/hsrf.sp's text: R_f at the corner, its temperature coefficient restored      -> rf_ohm
  hsloop   benches/model/hsloop.sp: hs_opamp open (A0) and in its loop with hs_rf, the 20 pF
           electrode: the closed loop's pole pair, fitted to HS/I_M (R_f over the pair alone),
           and the headstage offset                                                      -> hs_a0, hs_f0_hz, hs_q, hs_vos_v
  cfia     benches/model/cfia.sp, chopdrv's PH from a source: held-phase .dc sweeps (gains in A and B; a2, a3
           of their mean), the closed loop's -3 dB, the chopped gain at V_clamp 0.42 and 0.58 V (the line
           G(V_clamp) = cfia_g + cfia_g_slope (V_clamp - cfia_vcl0_v) through them), the residual offset,
           the swap's step and dip, each with its recovery                                 -> cfia_*, rip_*
  channel  benches/model/channel.sp: the analog core on transistors (rig_core, PH from a source), two clamp
           levels with the model cell: tz_mohm and each level's reading, compared with only; no parameter
           comes from it
  tb_clamp model/tb_clamp.sv in Icarus, noise off: the same case on the model
  noise    benches/noise.sp's text: the held-phase spectra, the chopped blocks' 1/f moved to the
           chopper frequency by measure/chopped_noise.py's functions, fitted as white + 1/f       -> in_white_a2hz, in_flicker_a2
  tb_sfdr  model/tb_sfdr.sv in Icarus on all the parameters, and measure/spectrum.py on its record
It prints, as 'name = number': sfdr_db, tz_model_mohm, tz_chan_mohm, tz_err_pct = 100 |tz_model - tz_chan| /
tz_chan (its sign in tz_err_signed_pct), read_lo_err_pct and read_hi_err_pct (the model's reading at each
clamp level against the channel's, in %), and every parameter (model_NAME, the gain's slope as
model_cfia_g_slope in 1/V). Every figure made is printed also when a later step fails; the bench then
exits non-zero with a message: when a simulation fails, a figure it needs is missing or garbled, a phase
sequence is broken (PA's duty over a read window) or an operating point is wrong (I_M's known change,
the held phases). Each step's CPU seconds (its simulators' and this script's) go to stderr.
C_f is the cell's: cap_mim_m3_1 of cells/hs_rf.spice, read from the netlist (its .ac pole would be R_f's
segment capacitance too, which the pole pair of the loop carries).
rip_sq_v is 0: these runs have no mismatch (the mismatch ripple is the offset bench's ripple_mv, reported).
"""
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import chopped_noise, fits, netlist, rawfile  # noqa: E402

FCHOP = 100e3
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def deck(name, body, workdir):
    """Writes NAME.sp in workdir: the corner's header, the netlist, the project's top level where the body
    includes it, then the body with its own includes of the project's files made absolute."""
    body = re.sub(r"(?m)^\.include\s+(cells|benches)/(\S+)", lambda m: f".include {ROOT}/{m.group(1)}/{m.group(2)}", body)
    # the cells that the netlist holds are dropped from the body's includes (the cfia bench's own copies)
    body = re.sub(rf"(?m)^\.include\s+{re.escape(ROOT)}/cells/(outbuf|chopdrv|cfia|hs_opamp|hs_rf|hs_tailf|bias|vmid)\.spice\s*$",
                  "* (the netlist's copy)", body)
    title, _, rest = body.partition("\n")
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {HD_SPICE}" if "channel.spice" in body else "", rest])
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


HD_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def run(name, body, workdir):
    """Runs a deck with ngspice in its own folder and returns (folder, the figures it printed)."""
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    path = deck(name, body, folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log"), errors="replace").read()
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}); see {folder}/run.log")
    return folder, {k: float(v) for k, v in FIGURE.findall(text)}


def need(figures, name, deckname):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deckname}: no figure {name}")
    return figures[name]


def read_file(path):
    with open(path) as handle:
        return handle.read()


def cf_of_netlist(path):
    """C_f: the sum of the cap_mim_m3_1 in hs_rf's subcircuit, W x L x 2 fF/um^2 (the kit's area capacitance)."""
    text = read_file(path)
    found = re.search(r"(?ims)^\.subckt\s+hs_rf\b(.*?)^\.ends", text)
    if not found:
        raise BenchError("no hs_rf in the netlist")
    total = 0.0
    for line in found.group(1).splitlines():
        if "cap_mim_m3_1" in line:
            w = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
            l = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
            m = re.search(r"\bm(?:ult)?\s*=\s*([0-9]+)", line)
            if not (w and l):
                raise BenchError(f"C_f: cannot read {line.strip()}")
            total += float(w.group(1)) * float(l.group(1)) * 2e-15 * (int(m.group(1)) if m else 1)
    if total <= 0:
        raise BenchError("no cap_mim_m3_1 in hs_rf")
    return total


def headstage(workdir, rf, cf):
    folder, figures = run("hsloop", read_file(os.path.join(ROOT, "benches/model/hsloop.sp")), workdir)
    table = fits.read_table(os.path.join(folder, "hs_ac.txt"), ["frequency", "zr", "zi"])
    freq = table["frequency"]
    # HS - V_clamp over the current drawn out of IN (outward positive): R_f A0/(1 + A0) over the closed loop's
    # pole pair D(s) alone (the loop's zero at 1/(R_f C_f) cancels the feedback network's pole: the model's
    # headstage section), so the pair is fitted to it as it is
    response = [complex(r, i) for r, i in zip(table["zr"], table["zi"])]
    if abs(response[0].real / rf - 1) > 0.01:
        raise BenchError(f"hsloop: HS/I at {freq[0]:g} Hz is {response[0].real:g} Ohm, not R_f {rf:g} Ohm")
    f0, q = fits.pole_pair(freq, response)
    return {"hs_a0": need(figures, "hs_a0", "hsloop"), "hs_f0_hz": f0, "hs_q": q,
            "hs_vos_v": need(figures, "hs_vos_v", "hsloop")}


def duty_ok(figures, names, deckname):
    """PA's share of each read window, 0.5 for an unbroken phase sequence (the architecture: every figure of a
    chopped run comes with it); a phase stuck or a swap missed moves it by a quarter or more."""
    for name in names:
        duty = need(figures, name, deckname)
        if abs(duty - 0.5) > 0.01:
            raise BenchError(f"{deckname}: PA is high for {duty:.4g} of a read window ({name}), not half: "
                             "a broken phase sequence")


def cfia(workdir):
    folder, figures = run("cfia", read_file(os.path.join(ROOT, "benches/model/cfia.sp")), workdir)
    if need(figures, "pa_in_a", "cfia") < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise BenchError("cfia: phase A was not held in the phase-A sweep")
    if need(figures, "pb_in_b", "cfia") < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise BenchError("cfia: phase B was not held in the phase-B sweep")
    duty_ok(figures, ["pa_duty_mlo", "pa_duty_plo", "pa_duty_mhi", "pa_duty_phi", "pa_duty_0"], "cfia")
    a = fits.read_table(os.path.join(folder, "dc_a.txt"), ["v-sweep", "xi", "y"])
    b = fits.read_table(os.path.join(folder, "dc_b.txt"), ["v-sweep", "xi", "y"])
    ca = fits.polyfit(a["xi"], a["y"], 3)
    cb = fits.polyfit(b["xi"], b["y"], 3)
    mean = [(p + r) / 2 for p, r in zip(ca, cb)]
    ac = fits.read_table(os.path.join(folder, "ac_a.txt"), ["frequency", "hr", "hi"])
    mags = [abs(complex(r, i)) for r, i in zip(ac["hr"], ac["hi"])]
    edge = mags[0] / math.sqrt(2)
    fu = None
    for k in range(1, len(mags)):
        if mags[k] <= edge < mags[k - 1]:
            f1, f2 = ac["frequency"][k - 1], ac["frequency"][k]
            fu = f1 * (f2 / f1) ** ((mags[k - 1] - edge) / (mags[k - 1] - mags[k]))
            break
    if fu is None:
        raise BenchError("cfia: the closed loop does not fall 3 dB within the .ac")
    # the chopped gain at the two ends of V_clamp's range: the line G(V) = G0 + slope (V - V0) (RL-6)
    g0, slope, v0 = fits.gain_line(need(figures, "cfia_vcl_lo", "cfia"), need(figures, "cfia_g_lo", "cfia"),
                                   need(figures, "cfia_vcl_hi", "cfia"), need(figures, "cfia_g_hi", "cfia"))
    wave = fits.read_table(os.path.join(folder, "chop0.txt"), ["time", "d", "pav"])
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    # the first swap each way in the waveform (the deck writes it from 5 us: B -> A at 6 us, A -> B at 11 us)
    ab = fits.crossings(wave["time"], wave["pav"], half, rising=False)
    ba = fits.crossings(wave["time"], wave["pav"], half, rising=True)
    if not ab or not ba:
        raise BenchError("cfia: the waveform does not hold a swap each way")
    # after the dead time's spike (10 ns), over 2 us: the swap's odd part (the model's step, opposite at the
    # two swaps) and the part common to both (a dip of a few mV recovering within tens of ns)
    grid, odd, even = fits.swap_parts(wave["time"], wave["d"], ab[0], ba[0], 10e-9, 2e-6, points=1000)
    _, dip, dip_tau = fits.exp_fit(grid, even, 0.0, 1e-9, 10e-6)
    # where the odd part's tau search ends at a bound (no decay: at slow_cold under 0.1 mV, no trend) the
    # model takes no step there and its size is printed; any other failure of the fit stops the bench
    step, tau, fitted = fits.odd_step(grid, odd, 1e-9, 10e-6)
    extra = {"rip_step_fitted": int(fitted), "rip_odd_max_v": max(abs(v) for v in odd),
             "cfia_g_lo": figures["cfia_g_lo"], "cfia_g_hi": figures["cfia_g_hi"]}
    return {"cfia_g": g0, "cfia_g_slope": slope, "cfia_vcl0_v": v0, "cfia_ga": ca[1], "cfia_gb": cb[1],
            "cfia_a2": mean[2], "cfia_a3": mean[3], "cfia_vos_v": need(figures, "cfia_vos_v", "cfia"),
            "cfia_fu_hz": fu, "rip_step_v": step, "rip_tau_s": tau, "rip_dip_v": dip, "rip_dip_tau_s": dip_tau,
            "rip_sq_v": 0.0}, extra


def channel(workdir):
    """The analog core on transistors at the two clamp levels with the model cell (benches/model/channel.sp):
    its transimpedance and readings, from an unbroken phase sequence and the known change of I_M."""
    _, figures = run("channel", read_file(os.path.join(ROOT, "benches/model/channel.sp")), workdir)
    duty_ok(figures, ["pa_duty_lo", "pa_duty_hi"], "channel")
    dim = need(figures, "dim_na", "channel")
    if abs(dim / (0.16 / 19e6 * 1e9) - 1) > 0.01:
        raise BenchError(f"channel: I_M changed by {dim:.5g} nA between the clamp levels, not 0.16 V / 19 MOhm "
                         "= 8.421 nA: a wrong operating point")
    return {name: need(figures, name, "channel") for name in ("tz_mohm", "read_lo_v", "read_hi_v", "dim_na")}


def noise(workdir, tz_expected):
    """The noise densities from benches/noise.sp's held phases, the worse of those whose .noise transfer from
    IN to OUT - VMID (onoise over inoise at its lowest frequency) is the channel's, tz_expected within 20 %.
    A phase whose .noise ran on a wrong operating point (design notes, chopper control logic, entry 6) is
    left out and said so; with none left the bench stops."""
    folder, figures = run("noise", read_file(os.path.join(ROOT, "benches/noise.sp")), workdir)
    if need(figures, "noise_phase_b", "noise") != 1 or need(figures, "noise_phase_a", "noise") != 1:
        raise BenchError("noise: a phase was not held")
    kept = [f".{name}." for name in netlist.mos_on_nets(os.environ["SIGNOFF_NETLIST"], "cfia", ["x", "OC"])]
    best, usable = None, {}
    for phase in ("a", "b"):
        columns = rawfile.read(os.path.join(folder, f"noise_{phase}.raw"))
        freq, gain_sq = chopped_noise._referred(columns)
        transfer = math.sqrt(gain_sq[0])
        usable[phase] = abs(transfer / tz_expected - 1) <= 0.2
        print(f"model_noise_transfer_{phase}_mohm = {transfer / 1e6:.5g}")
        if not usable[phase]:
            continue
        total = [i * i for i in columns["inoise_spectrum"]]
        for device, flicker in chopped_noise.flicker_parts(columns).items():
            if chopped_noise.is_chopped(device, [".xcfia."], kept):
                flicker_in = [s * s / g for s, g in zip(flicker, gain_sq)]
                moved = chopped_noise.residual(freq, flicker_in, FCHOP)
                total = [t - s + moved for t, s in zip(total, flicker_in)]
        rms = math.sqrt(chopped_noise.integrate(freq, total))
        if best is None or rms > best[0]:
            best = (rms, freq, total)
    if best is None:
        raise BenchError(f"noise: neither phase's .noise transfer is the channel's {tz_expected / 1e6:.4g} MOhm "
                         "(a wrong operating point in the analysis)")
    white, flicker = fits.noise_fit(best[1], best[2])
    if white < 0:
        raise BenchError(f"noise: the white fit is negative ({white:g} A^2/Hz)")
    return {"in_white_a2hz": white, "in_flicker_a2": max(flicker, 0.0)}, best[0], usable


def write_params(workdir, params):
    path = os.path.join(workdir, "params.txt")
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, from measure/model_bench.py's block runs\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
    return path


def testbench(workdir, tb, path):
    """Compiles model/clamp_model.sv with model/TB.sv in Icarus and runs it on the parameter file; returns
    the figures it printed."""
    sources = [os.path.join(ROOT, "model/clamp_model.sv"), os.path.join(ROOT, f"model/{tb}.sv")]
    for source in sources:
        if not os.path.exists(source):
            raise BenchError(f"model: {source} is missing")
    binary = os.path.join(workdir, f"{tb}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"model: iverilog failed on {tb}: {done.stderr.strip()}")
    args = ["vvp", "-n", binary, f"+params={path}"]
    if tb == "tb_sfdr":
        args.append(f"+out={os.path.join(workdir, 'sfdr.txt')}")
    done = subprocess.run(args, capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, f"{tb}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "fatal" in done.stderr.lower():
        raise BenchError(f"model: {tb} failed; see {tb}.log")
    return {k: float(v) for k, v in FIGURE.findall(done.stdout)}


def sfdr_of(workdir):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure/spectrum.py"), os.path.join(workdir, "sfdr.txt")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"model: spectrum.py failed: {done.stderr.strip()}")
    return need({k: float(v) for k, v in FIGURE.findall(done.stdout)}, "sfdr_db", "spectrum")


class Steps:
    """Runs the bench's steps in order and keeps each one's CPU time (its simulators' and this script's)."""

    def __init__(self):
        self.cpu = {}

    def __call__(self, name, function, *args):
        before = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
        try:
            return function(*args)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
            self.cpu[name] = sum(a.ru_utime + a.ru_stime - b.ru_utime - b.ru_stime for a, b in zip(after, before))


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    steps = Steps()
    params, extra, out = {}, {}, {}
    try:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCLAMP"):
            if key not in os.environ:
                raise BenchError(f"${key} is not set: run it through signoff")
        _, hsrf = steps("hsrf", run, "hsrf", read_file(os.path.join(ROOT, "benches/hsrf.sp")), workdir)
        rf = need(hsrf, "rf_mohm", "hsrf") * 1e6
        cf = cf_of_netlist(os.environ["SIGNOFF_NETLIST"])
        params.update({"rf_ohm": rf, "cf_farad": cf, "fchop_hz": FCHOP})
        params.update(steps("hsloop", headstage, workdir, rf, cf))
        amp, more = steps("cfia", cfia, workdir)
        params.update(amp)
        extra.update(more)
        chan = steps("channel", channel, workdir)
        # the agreement: tb_clamp runs with the noise off, so it needs no noise parameters
        clamp = steps("tb_clamp", testbench, workdir, "tb_clamp", write_params(workdir, params))
        out["tz_model_mohm"] = need(clamp, "tz_mohm", "tb_clamp")
        out["tz_chan_mohm"] = chan["tz_mohm"]
        # the reading at each clamp level, model against channel: each carries the chopped gain at its V_clamp
        for level in ("lo", "hi"):
            out[f"read_{level}_err_pct"] = 100 * (need(clamp, f"read_{level}_v", "tb_clamp") / chan[f"read_{level}_v"] - 1)
        # the row judges the error's magnitude; its sign is printed beside it
        err = 100 * (out["tz_model_mohm"] - out["tz_chan_mohm"]) / out["tz_chan_mohm"]
        out["tz_err_signed_pct"] = err
        out["tz_err_pct"] = abs(err)
        # .noise's transfer against the channel's own transimpedance on transistors (its channel run), not the
        # model's R_f G: a CFIA whose gain differs in the channel from its block run must not stop this step
        nz, irn, usable = steps("noise", noise, workdir, chan["tz_mohm"] * 1e6)
        params.update(nz)
        extra.update({f"noise_phase_{phase}_used": int(ok) for phase, ok in usable.items()})
        extra["irn_pa"] = irn * 1e12
        steps("tb_sfdr", testbench, workdir, "tb_sfdr", write_params(workdir, params))
        out["sfdr_db"] = steps("spectrum", sfdr_of, workdir)
        failure = None
    except (BenchError, fits.FitError, ValueError, OSError, KeyError) as error:
        failure = error
    # every figure made so far is printed, also when a later step failed (the exit status says so)
    for name, value in params.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    cpu = " ".join(f"{name} {seconds:.1f}" for name, seconds in steps.cpu.items())
    print(f"model_bench: CPU seconds by step: {cpu}; total {sum(steps.cpu.values()):.1f}", file=sys.stderr)
    if failure is not None:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
