"""Datasheet plots"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from foulex import model, spicedata, trim

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = dict(zip(CORNERS, ("black", "tab:blue", "tab:purple", "tab:orange", "tab:red")))
STARTUP_CASES = {
    "enable_after_ramp": "EN after the ramp, wide, CODE 7",
    "enable_during_ramp": "EN high through the ramp",
    "outputs_at_vdd": "outputs preset to VDD",
    "enable_after_ramp_narrow": "EN after the ramp, narrow, CODE 15",
}

# Limits of the specification drawn on the plots
IMAGE_LIMIT_DB = 30.0
IMAGE_STRETCH_DB = 34.0
NOISE_LIMIT_NV = 30.0

# matplotlib's PNGs of these line plots run to 60 to 120 kB, so each is stored with a palette
PALETTE_COLORS = 128
DPI = 90


class Sources:
    """The files of one sign-off run, with every missing one noted rather than raised at once."""

    def __init__(self, run, model, partial):
        self.run = Path(run)
        self.model = Path(model)
        self.partial = partial
        self.missing = []
        self.origins = {}

    def path(self, bench, corner, name):
        path = self.run / "spec" / bench / corner / name
        if not path.is_file():
            self.missing.append(path)
            return None
        self.origins[path.parent] = netlist_origin(path.parent)
        return path

    def command(self):
        """The signoff command whose run folder this is."""
        verb = "run" if (self.run / "report.json").is_file() else "sim"
        return f"signoff {verb} signoff/foulex.toml ({self.run})"

    def origin(self, folders):
        kinds = sorted({self.origins[folder] for folder in folders})
        if not kinds:
            raise ValueError("no run folder was read")
        return " and ".join(kinds) if len(kinds) == 1 else "mixed: " + " and ".join(kinds)


ANALOG_BLOCKS = ("fx_amp", "fx_capbank1", "fx_capbank2", "fx_capbank3", "fx_bias")


def netlist_origin(folder):
    """Which analog blocks a bench run simulated as extractions, from the cells signoff wrote."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells}: not found, so the run's netlist is unknown")
    headings = [line[2:].strip() for line in cells.read_text().splitlines() if line.startswith("* ")]
    extracted = [block for block in ANALOG_BLOCKS if any(line.startswith(f"{block}, extracted") for line in headings)]
    plain = [block for block in ANALOG_BLOCKS if block in headings and block not in extracted]
    if len(extracted) + len(plain) != len(ANALOG_BLOCKS):
        missing = [block for block in ANALOG_BLOCKS if block not in extracted and block not in plain]
        raise ValueError(f"{cells}: no heading for {', '.join(missing)}, so the run's netlist is unknown")
    if not extracted:
        return "schematic"
    if not plain:
        return "every analog block extracted"
    return f"{', '.join(extracted)} extracted, {', '.join(plain)} schematic"


def commit():
    """Short commit of the project, marked when files other than the plots have changed since."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/*.png"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with uncommitted changes" if changes else "")


def _read_table(path, columns):
    """A response table of at least 10 rows with rising frequency, and the one code that its header names."""
    header = [line for line in Path(path).read_text().splitlines() if line.startswith("#")]
    codes = [int(found) for line in header for found in re.findall(r"\bcode (\d+)\b", line)]
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10:
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected at least 10 of {columns}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise and every value be finite")
    if len(codes) != 1:
        raise ValueError(f"{path}: the header names {len(codes)} codes, not one")
    return table, codes[0]


def read_response(path):
    """Frequency and I gain in dB from a bench's response.txt, and the code its header names."""
    table, code = _read_table(path, 2)
    return table[:, 0], table[:, 1], code


def read_dual_response(path):
    """Signed-frequency gains of both antennas at the summed pins, and the code that the header names.

    The columns are antenna 1 at +f and at -f, then antenna 2 at +f and at -f,
    each the same-frequency part of the complex output in dB.
    """
    table, code = _read_table(path, 5)
    return table[:, 0], table[:, 1:], code


def read_model(path):
    """Image rejection of every sample in the model's yield set."""
    column = model.YIELD_COLUMNS.index("irr_db")
    values = []
    for number, row in enumerate(model.read_table(path, model.YIELD_COLUMNS), start=2):
        try:
            values.append(float(row[column]))
        except ValueError:
            raise ValueError(f"{path}: line {number} holds '{row[column]}' as irr_db") from None
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: irr_db holds nan or inf")
    return values


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, ha="left", va="bottom", wrap=True)


def save(figure, path):
    """Write a figure as a palette PNG."""
    from PIL import Image

    figure.savefig(path, dpi=DPI)
    image = Image.open(path).convert("RGB").quantize(PALETTE_COLORS)
    image.save(path, optimize=True)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


class Plots:
    def __init__(self, sources, doc):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        self.plt = plt
        self.sources = sources
        self.doc = Path(doc)
        self.doc.mkdir(parents=True, exist_ok=True)
        self.commit = commit()

    def note(self, folders, missing):
        text = f"Drawn by make plots at {self.commit} from {self.sources.command()}, {self.sources.origin(folders)}."
        if missing:
            text += " PARTIAL DATA, missing: " + ", ".join(missing) + "."
        return text

    def gather(self, bench, name):
        """The paths of one record at every corner that has it, and the corners that do not."""
        found, missing = {}, []
        for corner in CORNERS:
            path = self.sources.path(bench, corner, name)
            if path is None:
                missing.append(f"{bench} {corner}")
            else:
                found[corner] = path
        return found, missing

    def figure(self, height=4.4):
        figure, axis = self.plt.subplots(figsize=(7.2, height))
        figure.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.2)
        return figure, axis

    def finish(self, figure, name, folders, missing):
        footnote(figure, self.note(folders, missing))
        save(figure, self.doc / name)
        self.plt.close(figure)

    def response(self, bench, range_name, name, title):
        found, missing = self.gather(bench, "response.txt")
        if not found:
            return missing
        band = trim.RANGES[range_name]
        figure, axis = self.figure()
        for corner, path in found.items():
            freq, gain, code = read_response(path)
            axis.plot(freq / 1e6, gain, color=COLORS[corner], label=f"{corner}, CODE {code}")
        for edge in (band["low"], band["high"]):
            axis.axvline(edge / 1e6, color="gray", lw=0.6, ls=":")
        axis.set_ylim(-30, 10)
        axis.set_xlabel("Frequency of a positive-frequency quadrature source (MHz)")
        axis.set_ylabel("I gain (dB)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower center", ncol=3)
        self.finish(figure, name, [path.parent for path in found.values()], missing)
        return missing

    def branch(self):
        with_branch, missing = self.gather("wide", "response.txt")
        without, missing_without = self.gather("no_branch", "response.txt")
        missing += missing_without
        if not with_branch and not without:
            return missing
        figure, axis = self.figure()
        for records, style, label in ((with_branch, "-", "with C_a, C_p"), (without, "--", "without")):
            for corner, path in records.items():
                freq, gain, code = read_response(path)
                axis.plot(freq / 1e6, gain, ls=style, color=COLORS[corner], label=f"{corner} {label}, CODE {code}")
        for edge in (trim.RANGES["wide"]["low"], trim.RANGES["wide"]["high"]):
            axis.axvline(edge / 1e6, color="gray", lw=0.6, ls=":")
        axis.set_ylim(-30, 15)
        axis.set_xlabel("Frequency of a positive-frequency quadrature source (MHz)")
        axis.set_ylabel("I gain (dB)")
        axis.set_title("Wide range with and without the compensation branch, trimmed code per corner", fontsize=10)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6, loc="lower center", ncol=2)
        folders = [path.parent for path in (*with_branch.values(), *without.values())]
        self.finish(figure, "response_branch.png", folders, missing)
        return missing

    def noise(self):
        found, missing = self.gather("noise", "noise_sweep.txt")
        if not found:
            return missing
        figure, axis = self.figure()
        for corner, path in found.items():
            freq, (density,) = spicedata.read_wrdata(path, 1)
            axis.semilogx(freq / 1e6, 1e9 * density, color=COLORS[corner], marker=".", label=corner)
        axis.axvline(13, color="gray", lw=0.6, ls=":")
        axis.set_ylim(bottom=0)
        axis.set_xlabel("Frequency (MHz)")
        axis.set_ylabel("Differential I output (nV/rtHz)")
        axis.set_title("Output noise density, wide range, trimmed code per corner, source resistors noiseless",
                       fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        self.finish(figure, "noise_density.png", [path.parent for path in found.values()], missing)
        return missing

    def startup(self):
        corners, missing = self.gather("startup", "enable_after_ramp.txt")
        cases = {}
        for case in STARTUP_CASES:
            path = self.sources.path("startup", "tt", f"{case}.txt")
            if path is None:
                missing.append(f"startup tt {case}")
            else:
                cases[case] = path
        if not corners and not cases:
            return missing
        figure, axes = self.plt.subplots(1, 2, figsize=(9, 4.4), sharey=True)
        figure.subplots_adjust(left=0.08, right=0.98, top=0.88, bottom=0.22, wspace=0.06)
        for corner, path in corners.items():
            time, (outip, outin, _, _, _) = spicedata.read_wrdata(path, 5)
            axes[0].plot(1e6 * time, (outip + outin) / 2, color=COLORS[corner], label=corner)
        axes[0].set_title("EN after the supply ramp, wide range, CODE 7", fontsize=9)
        for (case, path), color in zip(cases.items(), ("black", "tab:green", "tab:red", "tab:blue")):
            time, (outip, outin, _, _, _) = spicedata.read_wrdata(path, 5)
            axes[1].plot(1e6 * time, (outip + outin) / 2, color=color, label=STARTUP_CASES[case])
        axes[1].set_title("The four start-up cases at tt", fontsize=9)
        axes[0].set_ylabel("Output common mode, I (V)")
        for axis in axes:
            axis.set_xlabel("Time (us)")
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7)
        folders = [path.parent for path in (*corners.values(), *cases.values())]
        self.finish(figure, "startup.png", folders, missing)
        return missing

    def dual(self):
        path = self.sources.path("dual_tones", "tt", "response_dual.txt")
        if path is None:
            return ["dual_tones tt"]
        freq, gains, code = read_dual_response(path)
        band = trim.RANGES["wide"]
        figure, axis = self.figure()
        mhz = freq / 1e6
        for antenna, color, (positive, negative) in ((1, "tab:blue", (0, 1)), (2, "tab:red", (2, 3))):
            axis.plot(mhz, gains[:, positive], color=color, label=f"antenna {antenna}")
            axis.plot(-mhz, gains[:, negative], color=color)
        for edge in (band["low"], band["high"]):
            for sign in (1, -1):
                axis.axvline(sign * edge / 1e6, color="gray", lw=0.6, ls=":")
        axis.set_ylim(-50, 5)
        axis.set_xlabel("Signed frequency (MHz)")
        axis.set_ylabel("Gain to the summed I + jQ (dB)")
        axis.set_title(f"foulex_dual at tt, both paths on, CODE {code} from path 1's trim", fontsize=10)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower center", ncol=2)
        self.finish(figure, "response_dual.png", [path.parent], [])
        return []

    def image(self):
        if not self.sources.model.is_file():
            self.sources.missing.append(self.sources.model)
            return [str(self.sources.model)]
        values = read_model(self.sources.model)
        figure, axis = self.figure()
        axis.hist(values, bins=60, color="tab:blue")
        axis.axvline(IMAGE_LIMIT_DB, color="red", lw=1, label=f"limit {IMAGE_LIMIT_DB:g} dB")
        axis.axvline(IMAGE_STRETCH_DB, color="gray", lw=1, ls="--", label=f"stretch {IMAGE_STRETCH_DB:g} dB")
        axis.set_xlabel("Gain at +13 MHz over gain at -13 MHz (dB)")
        axis.set_ylabel("Samples")
        axis.set_title(f"Image rejection at tt over {values.size} mismatch samples of the model: "
                       f"worst {values.min():.2f} dB, mean {values.mean():.2f} dB", fontsize=9)
        axis.legend(fontsize=7)
        footnote(figure, f"Drawn by make plots at {self.commit} from make yield ({self.sources.model}), the model.")
        save(figure, self.doc / "image_histogram.png")
        self.plt.close(figure)
        return []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a sign-off run, such as build/signoff/foulex")
    parser.add_argument("model", type=Path, help="the model's yield set, build/model/yield_tt.csv")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--partial", action="store_true",
                        help="draw what is there and mark each plot that misses a record")
    args = parser.parse_args(argv)

    # Refuse a run with any record missing, naming each, unless partial plots were asked for
    sources = Sources(args.run, args.model, args.partial)
    if not args.run.is_dir():
        raise SystemExit(f"plots: no run folder {args.run}")
    plots = Plots(sources, args.doc)
    if not args.partial:
        for bench, name in (("wide", "response.txt"), ("narrow", "response.txt"), ("no_branch", "response.txt"),
                            ("noise", "noise_sweep.txt"), ("startup", "enable_after_ramp.txt")):
            plots.gather(bench, name)
        for case in STARTUP_CASES:
            sources.path("startup", "tt", f"{case}.txt")
        sources.path("dual_tones", "tt", "response_dual.txt")
        if not sources.model.is_file():
            sources.missing.append(sources.model)
        if sources.missing:
            listed = "\n  ".join(str(path) for path in sources.missing)
            raise SystemExit(f"plots: missing, so nothing was drawn:\n  {listed}")

    # Draw each plot
    missing = {
        "response_wide.png": plots.response("wide", "wide", "response_wide.png",
                                            "Wide range, trimmed code per corner"),
        "response_narrow.png": plots.response("narrow", "narrow", "response_narrow.png",
                                              "Narrow range, trimmed code per corner"),
        "response_branch.png": plots.branch(),
        "noise_density.png": plots.noise(),
        "startup.png": plots.startup(),
        "response_dual.png": plots.dual(),
        "image_histogram.png": plots.image(),
    }
    for name, gaps in missing.items():
        if gaps:
            print(f"plots: {name} is partial or not drawn, missing: {', '.join(map(str, gaps))}", flush=True)
    if any(missing.values()):
        print("plots: partial data, as asked", file=sys.stderr)


if __name__ == "__main__":
    main()
