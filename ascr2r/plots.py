"""Datasheet plots, from signoff sim run folders of the settle, calibration and model benches"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, model, model_bench, spectrum  # noqa: E402

STEP_LINE = re.compile(
    r"^step (?P<step>\d+): code (?P<code>\d+),.*?trim (?P<trim>\d+).*?OUTP - OUTM (?P<vd>\S+) mV"
)
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")
SIZE = (6.4, 3.6)


def run_folders(out, bench):
    """Run folders of one bench in a signoff sim output folder, in name order."""
    folders = sorted(path for path in (pathlib.Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise measure.BadRecord(f"{out}: no runs of the {bench} bench")
    return folders


def rerun(run_folder, spiceinit, work):
    """Simulate a run's own deck again to get the records that signoff does not keep."""
    work.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(run_folder / name, work / name)
    shutil.copy(spiceinit, work / ".spiceinit")
    print(f"rerunning {run_folder} in {work}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.BadRecord(f"{work}: ngspice failed, see run.log")
    return work


def figures(log):
    return {match["name"]: float(match["value"]) for match in map(FIGURE_LINE.match, log.read_text().splitlines()) if match}


def settle_plot(out, work, target, vdd=1.8):
    """Full-scale steps both ways at both temperatures, and the rising step's error in LSB."""
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    spiceinit = pathlib.Path(out) / "spice" / ".spiceinit"
    lsb = 4 / 3 * vdd / 1024
    for folder in run_folders(out, "settle"):
        record_folder = rerun(folder, spiceinit, work / folder.name)
        record = measure.read_table(record_folder / "settle_outputs.txt", ["time", "v(outp)", "v(outm)"])
        time = record["time"] * 1e9
        differential = record["v(outp)"] - record["v(outm)"]
        label = folder.name.split("_temp_")[-1] + " C"
        whole.plot(time, differential, label=label)
        high = differential[(time > 350) & (time < 440)].mean()
        rising = (time > 40) & (time < 440)
        detail.plot(time[rising], (differential[rising] - high) / lsb, label=label)
    whole.set_ylabel("OUTP - OUTM (V)")
    whole.set_title("Full-scale steps, code 0 to 1023 and back, tt_27C_1v80")
    detail.axhspan(-0.5, 0.5, color="grey", alpha=0.2, label="0.5 LSB band")
    detail.set_ylim(-4, 4)
    detail.set_ylabel("error of the rising step (LSB)")
    for axes in (whole, detail):
        axes.set_xlabel("time (ns)")
        axes.grid(True, alpha=0.3)
        axes.legend()
    save(figure, target)


def calibration_plot(out, target):
    """OUTP - OUTM at each step of the trim search, one line for each mismatch sample."""
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for folder in run_folders(out, "calibration"):
        log = folder / "run.log"
        steps = [match for match in map(STEP_LINE.match, log.read_text().splitlines()) if match]
        if len(steps) != 12:
            raise measure.BadRecord(f"{log}: {len(steps)} search steps instead of 12")
        values = figures(log)
        offset = values["offset_untrimmed_mv"]
        axes.plot([int(step["step"]) for step in steps], [float(step["vd"]) for step in steps], marker="o",
                  label=f"{folder.name.split('_sample_')[-1]}: untrimmed {offset:+.2f} mV, "
                        f"trimmed {values['offset_trimmed_mv']:+.2f} mV")
    axes.axvline(5.5, color="grey", linewidth=0.8)
    axes.set_xlabel("search step (0 to 5 at code 512, 6 to 11 at code 511)")
    axes.set_ylabel("OUTP - OUTM (mV)")
    axes.set_title("Calibration searches, mismatch samples at tt_27C_1v80")
    axes.grid(True, alpha=0.3)
    axes.legend(title="sample", fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=1)
    save(figure, target)


def model_runs(out):
    """The model of every run of the model bench, by run name."""
    return {folder.name: model_bench.load(folder)[0] for folder in run_folders(out, "model")}


def run_label(name):
    return name.replace("tt_27C_1v80", "tt").replace("_sample_", " sample ").replace("_", " ")


def transfer_plot(runs, target):
    """Error of the modelled transfer from the ideal line, and its INL and DNL, over every code."""
    figure, (error, inl, dnl) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    codes = np.arange(measure.CODES)
    for name, dac in runs.items():
        lsb = 4 / 3 * (dac.vrefh - dac.vrefl) / measure.CODES
        volts = model.transfer(dac)
        error.plot(codes, (volts - lsb * (codes - 511.5)) / lsb, label=run_label(name))
        inl.plot(codes, measure.inl(volts), label=run_label(name))
        dnl.plot(codes[1:], measure.dnl(volts), label=run_label(name))
    error.set_ylabel("error from ideal (LSB)")
    error.set_title("Modelled transfer, from the model bench's operating points (segment boundaries in grey)")
    inl.set_ylabel("INL (LSB)")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_xlabel("code")
    for axes in (error, inl, dnl):
        axes.grid(True, alpha=0.3)
        for boundary in range(model.SEGMENT_CODES, measure.CODES, model.SEGMENT_CODES):
            axes.axvline(boundary, color="grey", linewidth=0.5, alpha=0.5)
    error.legend(fontsize=8)
    save(figure, target)


def spectrum_plot(runs, target):
    """Spectrum of the period means of the near-Nyquist tone at 5 MS/s, one line for each run."""
    figure, axes = plt.subplots(figsize=SIZE)
    for name, dac in runs.items():
        _, record = model.tone(dac)
        power = spectrum.tone_spectrum(record, model.TONE_CYCLES)
        frequency = np.arange(power.size) * model.SAMPLE_RATE / model.TONE_SAMPLES
        level = 10 * np.log10(np.maximum(power / power[model.TONE_CYCLES], 1e-30))
        sfdr = spectrum.sfdr_dbc(record, model.TONE_CYCLES)
        axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.6, label=f"{run_label(name)}, SFDR {sfdr:.1f} dBc")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    tone = model.TONE_CYCLES * model.SAMPLE_RATE / model.TONE_SAMPLES
    axes.set_title(f"Model spectrum of the period means, {tone / 1e6:.4f} MHz full-scale tone at 5 MS/s")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", help="signoff sim output folder of the settle bench")
    parser.add_argument("--calibration", help="signoff sim output folder of the calibration bench")
    parser.add_argument("--model", help="signoff sim output folder of the model bench")
    parser.add_argument("--work", default="build/plots/work")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = pathlib.Path(args.work)
    if args.settle:
        settle_plot(args.settle, work / "settle", out / "full_scale_step.png")
    if args.calibration:
        calibration_plot(args.calibration, out / "calibration.png")
    if args.model:
        runs = model_runs(args.model)
        transfer_plot(runs, out / "transfer.png")
        spectrum_plot(runs, out / "spectrum.png")


if __name__ == "__main__":
    main()
