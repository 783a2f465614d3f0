"""Datasheet plots of the readout channel"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc" / "datasheet"
CONFIG = "signoff/readout.toml"
WINDOW_MV = (356.5, 448.8)
AMPLITUDES_V = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit("datasheet: git can't name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+" if dirty else "")


def signoff_sim(bench, corner, name, *extra):
    """Run one bench through signoff and return its run folder."""
    out = RUNS / name
    if out.exists():
        shutil.rmtree(out)
    print(f"datasheet: signoff sim {bench} at {corner} {' '.join(extra)}".rstrip())
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                           *extra, "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"datasheet: signoff sim {bench} at {corner} failed, see {RUNS / name}.log")
    return out


def ngspice(folder, name, text):
    """Run a deck beside a bench's own deck, with the bench's ngspice settings."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:|Fatal)", log):
        sys.exit(f"datasheet: ngspice failed on {deck}")
    return log


def table(path, columns):
    """Read a wrdata file, keeping the time or frequency once."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        sys.exit(f"datasheet: {path} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def figure(name, source):
    """Save the current figure with the run that made it."""
    plt.figtext(0.99, 0.005, source, ha="right", va="bottom", fontsize=7, color="0.35")
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / f"{name}.png"
    plt.savefig(path, dpi=90)
    plt.close()
    print(f"datasheet: wrote {path.relative_to(ROOT)}")


def header(folder):
    """The bench deck up to its control section, and the trim code that it found."""
    deck = (folder / "run.sp").read_text()
    code = re.search(r"(?m)^trim_code = (\d+)", (folder / "run.log").read_text())
    if not code:
        sys.exit(f"datasheet: no trim code in {folder / 'run.log'}")
    return deck.split("\n.control")[0], int(code[1])


def frequency_plots(tag):
    """Gain, phase and input-referred noise density, both modes, at tt."""
    folder = signoff_sim("noise", "tt", "noise_tt") / "spec" / "noise" / "tt"
    top, code = header(folder)
    bits = [(code >> k) & 1 for k in range(4)]
    levels = "\n".join(f"alter vt{k} dc = {bit} * supply" for k, bit in enumerate(bits))
    modes = ""
    for mode, level in (("hi", "supply"), ("lo", "0")):
        modes += f"""
alter vsegon dc = {level}
alter vsegcon dc = {level}
ac dec 20 1 10meg
wrdata ac_{mode}.txt db(v(outp) - v(outn)) 180 / pi * cph(v(outp) - v(outn))
noise v(outp,outn) vsig dec 20 10 100k
setplot previous
wrdata noise_{mode}.txt inoise_spectrum
"""
    ngspice(folder, "datasheet_freq", f"""{top}
.control
let supply = vdd
{levels}
{modes}
.endc
.end
""")

    # Gain and phase
    fig, (top_axis, bottom_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for mode, label in (("hi", "high mode"), ("lo", "low mode")):
        freq, (gain, phase) = table(folder / f"ac_{mode}.txt", 2)
        top_axis.semilogx(freq, gain, label=label)
        bottom_axis.semilogx(freq, np.unwrap(np.radians(phase), period=2 * np.pi) * 180 / np.pi, label=label)
    top_axis.set_ylabel("gain (dB)")
    top_axis.set_title(f"Sensor source to differential output, trim code {code}")
    top_axis.grid(True, which="both", alpha=0.3)
    top_axis.legend()
    bottom_axis.set_ylabel("phase (deg)")
    bottom_axis.set_xlabel("frequency (Hz)")
    bottom_axis.grid(True, which="both", alpha=0.3)
    figure("gain_phase", f"extracted core, tt, 1.8 V, 27 C, make datasheet at {tag}")

    # Noise density
    plt.figure(figsize=(7, 4))
    for mode, label in (("hi", "high mode"), ("lo", "low mode")):
        freq, (density,) = table(folder / f"noise_{mode}.txt", 1)
        plt.loglog(freq, density * 1e9, label=label)
    plt.axvspan(300, 10e3, color="0.9", label="300 Hz to 10 kHz")
    plt.xlabel("frequency (Hz)")
    plt.ylabel("input-referred noise (nV/rtHz)")
    plt.title("Noise referred to the sensor's differential source (.noise)")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    figure("noise_density", f"extracted core, tt, 1.8 V, 27 C, .noise, make datasheet at {tag}")


def thd_run(folder, amplitude):
    deck = (folder / "run.sp").read_text()
    if "let drive = 0.4 / $source" not in deck:
        sys.exit("datasheet: the thd deck no longer sizes its tone as expected")
    name = f"datasheet_thd_{int(amplitude * 1000)}"
    log = ngspice(folder, name, deck.replace("let drive = 0.4 / $source", f"let drive = {amplitude} / $source"))
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(thd_(?:hi|lo)_db|out_vpp_(?:hi|lo)) = (\S+)", log)}
    if len(figures) != 4:
        sys.exit(f"datasheet: {name} printed no THD")
    return figures


def thd_plot(tag):
    """THD against output amplitude at slow, 1.5 V, both temperatures."""
    base = signoff_sim("thd", "slow", "thd_slow") / "spec" / "thd"
    plt.figure(figsize=(7, 4))
    for temp in ("0", "70"):
        folder = base / f"slow_temp_{temp}"
        with ThreadPoolExecutor(max_workers=3) as pool:
            results = list(pool.map(lambda amplitude: thd_run(folder, amplitude), AMPLITUDES_V))
        for mode, label in (("hi", "high"), ("lo", "low")):
            vpp = [r[f"out_vpp_{mode}"] for r in results]
            thd = [r[f"thd_{mode}_db"] for r in results]
            plt.plot(vpp, thd, marker="o", label=f"{label} mode, {temp} C")
    plt.axhline(-60, color="k", linestyle="--", linewidth=0.8, label="limit at 0.8 Vpp")
    plt.xlabel("differential output (Vpp)")
    plt.ylabel("THD, harmonics 2 to 9 (dB)")
    plt.title("Distortion of a 1 kHz tone")
    plt.grid(True, alpha=0.3)
    plt.legend(fontsize=8)
    figure("thd_amplitude", f"extracted core, slow, 1.5 V, make datasheet at {tag}")


def channel_plot(tag):
    """Power-up, tone, DONE and the change to low mode, at tt."""
    folder = signoff_sim("channel", "tt", "channel_tt") / "spec" / "channel" / "tt"
    deck = (folder / "channel.sp").read_text()
    marker = re.search(r"(?m)^tran .*$", deck)
    if not marker:
        sys.exit("datasheet: the channel deck has no tran line")
    save = "\nwrdata datasheet_channel.txt v(outp) - v(outn) v(done) v(xdut.seg_on) v(xdut.ramp_end)"
    ngspice(folder, "datasheet_channel", deck[:marker.end()] + save + deck[marker.end():])
    time, (diff, done, seg_on, ramp_end) = table(folder / "datasheet_channel.txt", 4)
    fig, (top_axis, bottom_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                                gridspec_kw={"height_ratios": [3, 1]})
    top_axis.plot(time * 1e3, diff, linewidth=0.6)
    top_axis.set_ylabel("differential output (V)")
    top_axis.set_title("Power-up in silence, then a 1 kHz tone and the change to low mode")
    top_axis.grid(True, alpha=0.3)
    for signal, label in ((ramp_end, "RAMP_END"), (done, "DONE"), (seg_on, "SEG_ON")):
        bottom_axis.plot(time * 1e3, signal, label=label)
    bottom_axis.set_xlabel("time (ms)")
    bottom_axis.set_ylabel("V")
    bottom_axis.legend(fontsize=8, loc="center left")
    bottom_axis.grid(True, alpha=0.3)
    figure("power_up_mode", f"extracted core, tt, 1.8 V, 27 C, channel bench, make datasheet at {tag}")


def selftest_plot(tag):
    """The four self-test steps against the window, at each corner."""
    def one(corner):
        folder = signoff_sim("selftest", corner, f"selftest_{corner}") / "spec" / "selftest" / corner
        steps = re.findall(r"(?m)^out[1-4]\s+=\s+(\S+)", (folder / "run.log").read_text())
        if len(steps) != 4:
            sys.exit(f"datasheet: the selftest run at {corner} printed {len(steps)} steps")
        return [abs(float(step)) * 1e3 for step in steps]

    corners = ("tt", "slow", "fast")
    with ThreadPoolExecutor(max_workers=3) as pool:
        steps = dict(zip(corners, pool.map(one, corners)))
    plt.figure(figsize=(7, 4))
    labels = ("high, +", "high, -", "low, +", "low, -")
    width = 0.25
    for k, corner in enumerate(corners):
        plt.bar(np.arange(4) + (k - 1) * width, steps[corner], width, label=corner)
    plt.axhspan(*WINDOW_MV, color="tab:green", alpha=0.15, label="pass window")
    plt.xticks(range(4), labels)
    plt.ylim(300, 480)
    plt.xlabel("mode and polarity of the injected step")
    plt.ylabel("|output step| at the strobe (mV)")
    plt.title("Self-test steps against the comparators' window")
    plt.legend(fontsize=8, ncol=4, loc="upper center")
    figure("selftest_steps", f"extracted core, selftest bench, make datasheet at {tag}")


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(parents=True, exist_ok=True)
    tag = commit()
    print(f"datasheet: plots of commit {tag}")

    # Draw every plot, or only those named on the command line
    plots = {"frequency": frequency_plots, "thd": thd_plot, "channel": channel_plot, "selftest": selftest_plot}
    names = sys.argv[1:] or list(plots)
    unknown = [name for name in names if name not in plots]
    if unknown:
        sys.exit(f"datasheet: no plot named {', '.join(unknown)}; the plots are {', '.join(plots)}")
    for name in names:
        plots[name](tag)


if __name__ == "__main__":
    main()
