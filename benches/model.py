#!/usr/bin/env python3
"""Filter model benches"""

import csv
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import filter as filter_bench  # noqa: E402
from foulex import measure, model, spicedata, trim  # noqa: E402

OUTPUT = ROOT / "build/model"
YIELD_SAMPLES = 10000
YIELD_SEED = 20261219
YIELD_CHUNK = 50
IMAGE_LIMITS_DB = (30.0, 34.0)

# Dual receiver: its image row and crosstalk stretch row
DUAL_IMAGE_LIMIT_DB = 30.0
DUAL_CROSSTALK_LIMIT_DB = -40.0

# Switch states at which the netlist values are read, (range, code): every segment closed, then every one open
CLOSED = (1, 15)
OPEN = (0, 0)

# Drawn bank cells of the three slices, and the instance paths of the banks in the filter
BANK_CELLS = ("fx_capbank1", "fx_capbank2", "fx_capbank3")
BANK_PREFIX = model.BANK_PATH.split("{", 1)[0]

# Expressions sent to ngspice at a time; one print line each
QUERY_BATCH = 200

# Per-pin load of benches/model_amp.sp: 2.7 pF || 10 kOhm into 2.5 kOhm || 1.4 pF, 3.8 and 10 kOhm, 0.15 and 1 pF
BLOCK_LOAD = dict(c_feedback=2.7e-12, r_feedback=10e3, r_ground=2.5e3, c_ground=1.4e-12,
                  r_load=(3.8e3, 10e3), c_load=(0.15e-12, 1e-12))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def block_load(s):
    load = BLOCK_LOAD
    feedback = 1 / (1 / load["r_feedback"] + s * load["c_feedback"])
    ground = 1 / (1 / load["r_ground"] + s * load["c_ground"])
    return 1 / (feedback + ground) + sum(1 / r for r in load["r_load"]) + s * sum(load["c_load"])


def amplifier_figures(folder, run):
    """Run the amplifier's block deck at the corner; its figures and its two AC runs for the fit."""
    body = (ROOT / "benches/model_amp.sp").read_text().splitlines()
    deck = folder / "model_amp.sp"
    deck.write_text("\n".join([body[0], f".include {os.environ['SIGNOFF_HEADER']}", trim.SPARSE,
                               f".include {os.environ['SIGNOFF_NETLIST']}", *body[1:], ".end"]) + "\n")
    for name in ("model_amp_input.txt", "model_amp_output.txt"):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True, capture_output=True,
                            env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "model_amp.log").write_text(log)

    # Refuse a failed run, a transient operating point or an error line
    if result.returncode != 0:
        raise RuntimeError(f"{run}: ngspice ended with status {result.returncode} on model_amp.sp")
    spicedata.check_log(log, f"{run} model_amp.sp")
    errors = [line for line in log.splitlines() if trim._is_error(line)]
    if errors:
        raise RuntimeError(f"{run}: model_amp.sp: {errors[0].strip()}")
    figures = model.read_figures(log, model.AMP_FIGURES, f"{run} model_amp.sp")

    # Read both AC runs as differential phasors
    runs = []
    for name in ("model_amp_input.txt", "model_amp_output.txt"):
        freq, (y, x, current_a, current_b, e) = spicedata.read_wrdata(folder / name, 5, complex_values=True)
        runs.append(dict(y=y, x=x, i=current_b - current_a, e=e))
    return figures, freq, runs


def query(session, expressions):
    """Values of many ngspice expressions, by expression; every one must print exactly once."""
    values = {}
    items = list(expressions)
    for start in range(0, len(items), QUERY_BATCH):
        batch = items[start:start + QUERY_BATCH]
        output = session.command("\n".join(f"print {item}" for item in batch))
        found = dict(re.findall(r"(?m)^(@\S+) = (\S+)$", output))
        for item in batch:
            if item.lower() not in found:
                raise RuntimeError(f"{session.run}: ngspice printed no value for {item}")
            values[item] = float(found[item.lower()])
    return values


def set_state(session, range_bit, code):
    """Drive the range and code pins without re-reading the circuit.

    A reset to the closed state at ss_cold left Newton without a solution from the trimmed state's
    .nodeset, and settling again took longer than the rest of the bench, so the pins are altered in place
    as the trim search does.
    """
    level = session.value("@vdd[dc]")
    session.set_code(code)
    session.command(f"alterparam rng={range_bit}\nalter @vrange[dc] = {level * range_bit}")
    session.params["rng"] = range_bit


def bank_deck(folder):
    """The twelve banks as their schematics, under the filter's instance names, with every node at VCM."""
    lines = ["Foulex bank values", f".include {os.environ['SIGNOFF_HEADER']}"]
    for cell in BANK_CELLS:
        text = (ROOT / f"spice/{cell}.sp").read_text()
        renamed = re.sub(rf"(?im)^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {cell}_schematic", text)
        if renamed.lower().count(f"{cell}_schematic") != 2:
            raise RuntimeError(f"spice/{cell}.sp holds no single subcircuit {cell}")
        lines.append(renamed)
    lines.append(".subckt banks VCM SW VSS")
    for stage in range(model.ORDER):
        for name in ("ip", "in", "qp", "qn"):
            instance = model.bank_path(stage, name).split(".", 1)[1]
            lines.append(f"{instance} VCM VCM SW SW SW SW SW SW SW SW SW VCM VSS {BANK_CELLS[stage]}_schematic")
    lines += [".ends banks", "vvcm vcm 0 {vdd/3}", "vsw sw 0 {vdd}", "xdut vcm sw 0 banks", ".end"]
    path = folder / "bank_values.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def bank_values(folder, run, queries):
    """Bank values by name from the banks' schematics, every switch closed and then every one open."""
    session = trim.Session(bank_deck(folder), folder, run)
    values = {}
    try:
        level = session.value("@vsw[dc]")
        for on, keep in ((1, lambda name: ".open." not in name), (0, lambda name: ".open." in name)):
            session.command(f"alter @vsw[dc] = {level * on}")
            session.analysis("op")
            chosen = {name: expression for name, expression in queries.items() if keep(name)}
            printed = query(session, chosen.values())
            values.update({name: printed[expression] for name, expression in chosen.items()})
    finally:
        session.close()
    return values


def summer_deck(folder):
    """fx_sum as its schematic with both paths on (HOLD low) and every signal node at VCM."""
    lines = ["Foulex summer values", f".include {os.environ['SIGNOFF_HEADER']}", f".include {ROOT / 'spice/fx_sum.sp'}",
             "vvdd vdd 0 {vdd}", "vvcm vcm 0 {vdd/3}",
             f"{model.SUMMER_PATH} vdd 0 0 vcm" + " vcm" * 12 + " fx_sum", ".end"]
    path = folder / "summer_values.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def summer_values(folder, run):
    """fx_sum's values by name (model.summer_queries) from its operating point at the corner."""
    session = trim.Session(summer_deck(folder), folder, run)
    try:
        session.analysis("op")
        queries = model.summer_queries()
        printed = query(session, queries.values())
    finally:
        session.close()
    return {name: printed[expression] for name, expression in queries.items()}


def netlist_values(session):
    """Every value that the model reads, from the session's flattened netlist in both switch states.

    Capacitors and resistors come from the closed state, and so does each switch's on-conductance and
    capacitance. The open switch's capacitances come from the open state. The banks' values come from
    their schematics in a deck of their own (bank_values), because the filter simulates their extraction.
    """
    queries = model.netlist_queries()
    banks = {name: expression for name, expression in queries.items() if name.startswith(BANK_PREFIX)}
    values = bank_values(session.folder, session.run, banks)
    for state, keep in ((CLOSED, lambda name: ".open." not in name), (OPEN, lambda name: ".open." in name)):
        set_state(session, *state)
        session.analysis("op")
        chosen = {name: expression for name, expression in queries.items() if keep(name) and name not in banks}
        printed = query(session, chosen.values())
        values.update({name: printed[expression] for name, expression in chosen.items()})
    return values


def open_session(folder, run, range_name="wide"):
    params = dict(rng=trim.RANGES[range_name]["bit"], **trim.code_bits(trim.START_CODE))
    return trim.SettledSession(folder, "filter", filter_bench.deck_lines(ROOT / "spice/fx_slice.sp"), params, run)


def corner_model(folder, run, session, adc_load=model.ADC_LOAD):
    """The model at the session's corner from the amplifier bench and the netlist."""
    figures, freq, runs = amplifier_figures(folder, run)
    noise = figures["onoise_spectrum"] / 10 ** (figures["gain13_db"] / 20)
    amplifier, rms = model.fit_transconductance(freq, *runs, block_load, noise)
    for name in model.AMP_FIGURES:
        say(name, figures[name])
    for name in model.FIT_START:
        say(f"amp_{name}", getattr(amplifier, name))
    say("amp_fit_rms", rms)
    say("amp_noise_nv", 1e9 * amplifier.noise)
    values = netlist_values(session)
    print(f"{run}: {len(values)} netlist values read", flush=True)
    fitted = {name: getattr(amplifier, name) for name in model.FIT_START}
    (folder / "model_values.json").write_text(json.dumps(dict(amplifier=figures, transconductance=fitted,
                                                              netlist=values), indent=1))
    filt, spread = model.from_netlist(values, amplifier, float(os.environ["SIGNOFF_TEMP"]), adc_load)
    return filt, spread


def untrimmed_model(folder, run, adc_load=model.ADC_LOAD):
    """The model at the corner from a session of its own, with no transistor trim."""
    session = open_session(folder, run)
    try:
        return corner_model(folder, run, session, adc_load)
    finally:
        session.close()


def agreement(folder, run):
    """Gain at +13 MHz and wide-range band shape of the trimmed transistor filter against the model at the same code."""
    session = open_session(folder, run)
    try:
        code, results = trim.search(session, "wide")
        out_i, _ = filter_bench.gain_at(session, 13e6, 1, "model_gain")
        transistors = float(measure.gain_db(out_i))
        filt, _ = corner_model(folder, run, session)
    finally:
        session.close()

    rows = model.code_figures(filt, "wide", [code])[code]
    say("code", code)
    say("transistor_gain_db", transistors)
    say("model_gain_db", rows["gain_db"])
    say("gain_error_db", rows["gain_db"] - transistors)

    # Band shape beside the transistors' own trim sweep at the code
    names = (("edge_low_pct", "edge_low_error_pct"), ("edge_high_pct", "edge_high_error_pct"),
             ("ripple_db", "ripple_error_db"))
    for (key, error), value in zip(names, results[code]):
        say(f"transistor_{key}", value)
        say(f"model_{key}", rows[key])
        say(error, rows[key] - value)
    say("model_irr_db", rows["irr_db"])
    say("model_noise_nv", rows["noise_nv"])


CODE_COLUMNS = ["corner", "range", "code", "ripple_db", "edge_low_pct", "edge_high_pct", "irr_db", "gain_db",
                "noise_nv", "trimmed"]


def codes(folder, run):
    """Model figures of all 32 codes at the corner, with the code that the trim rule takes in each range."""
    corner = os.environ["SIGNOFF_CORNER"]
    filt, _ = untrimmed_model(folder, run)

    lines = []
    for range_name in ("wide", "narrow"):
        rows = model.code_figures(filt, range_name)
        results = {code: (row["edge_low_pct"], row["edge_high_pct"], row["ripple_db"]) for code, row in rows.items()}
        chosen = measure.choose_code(results)
        for code, row in rows.items():
            print(f"{range_name} code {code:2d}: edges {row['edge_low_pct']:+6.2f} % {row['edge_high_pct']:+6.2f} %, "
                  f"ripple {row['ripple_db']:5.2f} dB, image {row['irr_db']:6.2f} dB, gain {row['gain_db']:5.2f} dB, "
                  f"noise {row['noise_nv']:5.2f} nV/rtHz" + ("  (trim)" if code == chosen else ""), flush=True)
            lines.append([corner, range_name, code] + [f"{row[key]:.6g}" for key in CODE_COLUMNS[3:-1]]
                         + [int(code == chosen)])
        say(f"{range_name}_code", chosen)
        for key in ("ripple_db", "edge_low_pct", "edge_high_pct", "irr_db", "noise_nv"):
            say(f"{range_name}_{key}", rows[chosen][key])

    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / f"codes_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODE_COLUMNS)
        writer.writerows(lines)


def mismatch_yield(folder, run):
    """Trimmed image rejection, ripple and edges over fixed-seed capacitor and resistor mismatch."""
    corner = os.environ["SIGNOFF_CORNER"]
    filt, spread = untrimmed_model(folder, run)

    # Draw every sample up front with one seed, then trim and measure in chunks
    drawn = model.draw(filt, spread, YIELD_SAMPLES, YIELD_SEED)
    rows = []
    start = time.monotonic()
    for first in range(0, YIELD_SAMPLES, YIELD_CHUNK):
        for index, figures in enumerate(model.sample_figures(model.take(drawn, first, first + YIELD_CHUNK))):
            rows.append((first + index, *figures))
        if (first // YIELD_CHUNK) % 20 == 19:
            print(f"{run}: {len(rows)} samples, {time.monotonic() - start:.0f} s", flush=True)

    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / f"yield_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(model.YIELD_COLUMNS)
        for sample, code, image, ripple, low, high in rows:
            writer.writerow([sample, code, f"{image:.6g}", f"{ripple:.6g}", f"{low:.6g}", f"{high:.6g}"])

    image = np.array([row[2] for row in rows])
    ripple = np.array([row[3] for row in rows])
    edges = np.array([[row[4], row[5]] for row in rows])
    say("samples", len(rows))
    for limit in IMAGE_LIMITS_DB:
        say(f"yield_{limit:.0f}db_pct", 100 * np.mean(image >= limit))
    say("irr_worst_db", image.min())
    say("irr_mean_db", image.mean())
    say("irr_sigma_db", image.std())
    say("ripple_mean_db", ripple.mean())
    say("ripple_sigma_db", ripple.std())
    say("ripple_p99_db", np.percentile(ripple, 99))
    say("ripple_worst_db", ripple.max())
    say("edge_low_worst_pct", edges[:, 0][np.argmax(np.abs(edges[:, 0]))])
    say("edge_high_worst_pct", edges[:, 1][np.argmax(np.abs(edges[:, 1]))])
    codes_taken, counts = np.unique([row[1] for row in rows], return_counts=True)
    print("codes taken: " + ", ".join(f"{code} x {count}" for code, count in zip(codes_taken, counts)), flush=True)


def dual_yield(folder, run):
    """Antenna gain, image and crosstalk of the dual receiver over fixed-seed mismatch of both paths and R_P."""
    corner = os.environ["SIGNOFF_CORNER"]
    filt, spread = untrimmed_model(folder, run, adc_load=0.0)
    summer, sigma = model.summer_from_netlist(summer_values(folder, run))
    say("r_p_ohm", 1 / summer.g_path.mean())
    say("r_p_sigma_pct", 100 * sigma.mean())
    say("summed_pin_ff", 1e15 * summer.c_sum.mean())
    say("path1_output_ff", 1e15 * summer.c_path[0].mean())
    say("path2_output_ff", 1e15 * summer.c_path[1].mean())
    pair = model.dual(filt, summer)

    # Nominal receiver at its own trimmed code
    codes, figures, trimmed = model.dual_sample_figures(model.pick_dual(pair, np.newaxis))
    say("nominal_code", codes[0])
    for name in ("gain1_db", "gain2_db", "image_db", "crosstalk_db"):
        say(f"nominal_{name}", figures[name][0])
    for name, value in zip(("edge_low_pct", "edge_high_pct", "ripple_db"), trimmed[0]):
        say(f"nominal_{name}", value)

    # Draw every sample up front with fixed seeds, then trim and measure in chunks
    drawn = model.draw_dual(pair, spread, sigma, YIELD_SAMPLES, YIELD_SEED)
    rows = []
    start = time.monotonic()
    for first in range(0, YIELD_SAMPLES, YIELD_CHUNK):
        index = np.arange(first, min(first + YIELD_CHUNK, YIELD_SAMPLES))
        codes, figures, trimmed = model.dual_sample_figures(model.pick_dual(drawn, index))
        for position, sample in enumerate(index):
            low, high, ripple = trimmed[position]
            rows.append([int(sample), int(codes[position])]
                        + [float(figures[name][position]) for name in model.ANTENNA_FIGURES] + [ripple, low, high])
        if (first // YIELD_CHUNK) % 20 == 19:
            print(f"{run}: {len(rows)} samples, {time.monotonic() - start:.0f} s", flush=True)

    table = np.array([row[2:] for row in rows], dtype=float)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{run}: a sample has a figure that is not finite")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / f"dual_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(model.DUAL_COLUMNS)
        for row in rows:
            writer.writerow(row[:2] + [f"{value:.6g}" for value in row[2:]])

    say("samples", len(rows))
    for name, value in dual_summary(table).items():
        say(name, value)
    codes_taken, counts = np.unique([row[1] for row in rows], return_counts=True)
    print("codes taken: " + ", ".join(f"{code} x {count}" for code, count in zip(codes_taken, counts)), flush=True)


def dual_summary(table):
    """Yield, mean, sigma and worst of the dual figures, by printed name, from rows of DUAL_COLUMNS[2:]."""
    column = {name: table[:, index] for index, name in enumerate(model.DUAL_COLUMNS[2:])}
    column["image_db"] = np.minimum(column["image1_db"], column["image2_db"])
    column["crosstalk_db"] = np.maximum(column["crosstalk1_db"], column["crosstalk2_db"])
    summary = {}
    for name, limit, passes, worst in (("image1", DUAL_IMAGE_LIMIT_DB, np.greater_equal, np.min),
                                       ("image2", DUAL_IMAGE_LIMIT_DB, np.greater_equal, np.min),
                                       ("image", DUAL_IMAGE_LIMIT_DB, np.greater_equal, np.min),
                                       ("crosstalk1", DUAL_CROSSTALK_LIMIT_DB, np.less_equal, np.max),
                                       ("crosstalk2", DUAL_CROSSTALK_LIMIT_DB, np.less_equal, np.max),
                                       ("crosstalk", DUAL_CROSSTALK_LIMIT_DB, np.less_equal, np.max)):
        values = column[f"{name}_db"]
        summary[f"{name}_yield_pct"] = 100 * np.mean(passes(values, limit))
        summary[f"{name}_mean_db"] = values.mean()
        summary[f"{name}_sigma_db"] = values.std()
        summary[f"{name}_worst_db"] = worst(values)
    for name in ("gain1", "gain2"):
        summary[f"{name}_mean_db"] = column[f"{name}_db"].mean()
        summary[f"{name}_sigma_db"] = column[f"{name}_db"].std()
    summary["ripple_worst_db"] = column["ripple_db"].max()
    return summary


def locked_corners():
    with open(ROOT / "signoff/foulex.limits.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read_rows(path, columns):
    """Rows of a CSV that this file wrote, with exactly its header; anything else stops the report."""
    try:
        return model.read_table(path, columns)
    except ValueError as error:
        raise SystemExit(str(error)) from None


def codes_report(folder, picture):
    """Merge the corners' code tables into codes.csv, print the trimmed codes and plot every code."""
    folder = Path(folder)
    merged = []
    for corner in locked_corners():
        path = folder / f"codes_{corner}.csv"
        if not path.is_file():
            raise SystemExit(f"codes: no table for {corner} at {path}")
        merged += read_rows(path, CODE_COLUMNS)
    with open(folder / "codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODE_COLUMNS)
        writer.writerows(merged)
    print(f"codes: {len(merged)} rows in {folder / 'codes.csv'}")
    for row in merged:
        if row[-1] == "1":
            print(f"codes: {row[0]} {row[1]} trims to code {row[2]}: ripple {float(row[3]):.2f} dB, edges "
                  f"{float(row[4]):+.2f} % {float(row[5]):+.2f} %, image {float(row[6]):.2f} dB, "
                  f"noise {float(row[8]):.2f} nV/rtHz")

    # Draw ripple, edges, image and noise against the code
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    panels = [("ripple_db", "ripple (dB)", 3), ("edge", "edge error (%)", None), ("irr_db", "image rejection (dB)", 6),
              ("noise_nv", "noise (nV/rtHz)", 8)]
    for axis, (key, label, column) in zip(axes.flat, panels):
        for corner in locked_corners():
            for range_name, style in (("wide", "-"), ("narrow", ":")):
                rows = [row for row in merged if row[0] == corner and row[1] == range_name]
                code = [int(row[2]) for row in rows]
                if column is None:
                    line = axis.plot(code, [float(row[4]) for row in rows], style, label=f"{corner} {range_name}")
                    axis.plot(code, [float(row[5]) for row in rows], style, color=line[0].get_color())
                else:
                    axis.plot(code, [float(row[column]) for row in rows], style, label=f"{corner} {range_name}")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0, 1].set_ylim(-30, 30)
    axes[0, 0].set_ylim(0, 5)
    for axis in axes[1]:
        axis.set_xlabel("CODE", fontsize=8)
    axes[0, 0].legend(fontsize=5, ncol=2)
    figure.suptitle("Model over every code (make codes)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=64)
    print(f"codes: plot in {picture}")


def yield_report(folder, picture, dual_picture):
    """Summarise yield_tt.csv and dual_tt.csv and plot their distributions."""
    rows = read_rows(Path(folder) / "yield_tt.csv", model.YIELD_COLUMNS)
    image = np.array([float(row[2]) for row in rows])
    ripple = np.array([float(row[3]) for row in rows])
    print(f"yield: {len(rows)} samples, image {image.min():.2f} dB worst, {image.mean():.2f} dB mean, "
          + ", ".join(f"{100 * np.mean(image >= limit):.2f} % at {limit:g} dB" for limit in IMAGE_LIMITS_DB))
    print("yield: ripple percentiles 1, 50, 99 and 100: "
          + ", ".join(f"{value:.3f}" for value in np.percentile(ripple, [1, 50, 99, 100])) + " dB")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3))
    axes[0].hist(image, bins=60)
    for limit in IMAGE_LIMITS_DB:
        axes[0].axvline(limit, color="k", linestyle=":")
    axes[0].set_xlabel("image rejection (dB)", fontsize=8)
    axes[1].hist(ripple, bins=60)
    axes[1].axvline(measure.RIPPLE_LIMIT_DB, color="k", linestyle=":")
    axes[1].set_xlabel("wide-range ripple after trim (dB)", fontsize=8)
    for axis in axes:
        axis.set_ylabel("samples", fontsize=8)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Model, {len(rows)} mismatch samples at tt (make yield)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    print(f"yield: plot in {picture}")
    dual_report(folder, dual_picture)


def dual_report(folder, picture):
    """Summarise dual_tt.csv and plot the image and crosstalk of both antennas."""
    rows = read_rows(Path(folder) / "dual_tt.csv", model.DUAL_COLUMNS)
    try:
        table = np.array([row[2:] for row in rows], dtype=float)
    except ValueError as error:
        raise SystemExit(f"dual: {error}") from None
    if not np.all(np.isfinite(table)):
        raise SystemExit("dual: a figure in dual_tt.csv is not finite")
    summary = dual_summary(table)
    for name, limit in (("image", f"at least {DUAL_IMAGE_LIMIT_DB:g}"), ("crosstalk", f"at most {DUAL_CROSSTALK_LIMIT_DB:g}")):
        for antenna in ("1", "2", ""):
            key = name + antenna
            label = f"antenna {antenna}" if antenna else "the receiver"
            print(f"dual: {name} of {label}: {summary[key + '_yield_pct']:.2f} % {limit} dB, "
                  f"mean {summary[key + '_mean_db']:.2f} dB, sigma {summary[key + '_sigma_db']:.2f} dB, "
                  f"worst {summary[key + '_worst_db']:.2f} dB")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3))
    for axis, (name, limit) in zip(axes, (("image", DUAL_IMAGE_LIMIT_DB), ("crosstalk", DUAL_CROSSTALK_LIMIT_DB))):
        for antenna in (1, 2):
            values = table[:, model.DUAL_COLUMNS.index(f"{name}{antenna}_db") - 2]
            axis.hist(values, bins=60, histtype="step", label=f"antenna {antenna}")
        axis.axvline(limit, color="k", linestyle=":")
        axis.set_xlabel(f"{name} (dB)", fontsize=8)
        axis.set_ylabel("samples", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.suptitle(f"Dual receiver model, {len(rows)} mismatch samples at tt (make yield)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    print(f"dual: plot in {picture}")


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "model"
    if bench in ("codes-report", "yield-report"):
        {"codes-report": codes_report, "yield-report": yield_report}[bench](*sys.argv[2:])
        return
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = trim.run_name(bench)
    print(f"{bench}: corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    {"model": agreement, "codes": codes, "yield": mismatch_yield, "dual_yield": dual_yield}[bench](folder, run)


if __name__ == "__main__":
    main()
