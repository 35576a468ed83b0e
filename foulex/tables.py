"""gm/ID and switch tables of the sg13_lv MOS"""

import argparse
import csv
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from foulex import kit, spicedata

CORNERS = ["tt", "ss_cold", "ff_hot"]
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0]
TABLE_WIDTH_UM = 4.0
TABLE_FINGERS = 2
VDS = 0.4
VGS_STEP = 0.01

SWITCH_LENGTHS_UM = [0.13, 0.15, 0.2, 0.3, 0.5]
SWITCH_WIDTHS_UM = [1.0, 2.0, 5.0, 10.0]
SWITCH_VDS = 0.01

MOS_COLUMNS = ["type", "corner", "l_um", "vgs", "vds", "id_a", "id_per_w_a_um", "gm_id", "gm_gds",
               "ft_hz", "vth", "vdsat"]
SWITCH_COLUMNS = ["corner", "w_um", "l_um", "vgs", "vcm", "ron_ohm", "cgs_cgd_f", "cjunction_f"]

DOC = Path(__file__).resolve().parents[1] / "doc"


def device(kind, index):
    """Name of the PSP instance inside the kit's subcircuit."""
    return f"@n.xm{index}.nsg13_lv_{kind}"


def sweep_rows(path, count):
    """Rows of a wrdata file as (sweep value, [saved vectors])."""
    scale, vectors = spicedata.read_wrdata(path, count)
    return [(value, [vector[row] for vector in vectors]) for row, value in enumerate(scale)]


def mos_sweep(job):
    """Sweep V_GS of one type at every length in one ngspice run."""
    kind, corner, folder = job
    vdd = kit.CORNERS[corner]["vdd"]
    sign = 1 if kind == "nmos" else -1
    names = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss"]

    # Devices share gate and drain, with bulk tied to source
    lines = [f"{kind} gm/ID sweep", kit.header(corner),
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{kind} w={TABLE_WIDTH_UM}u l={length}u ng={TABLE_FINGERS}")
        saves += [f"{device(kind, index)}[{name}]" for name in names]
    stop = sign * vdd
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {stop} {sign * VGS_STEP}",
              "wrdata mos.txt " + " ".join(saves), ".endc", ".end"]
    kit.run("\n".join(lines) + "\n", folder, "mos")

    rows = []
    for vgs, values in sweep_rows(Path(folder) / "mos.txt", len(saves)):
        for index, length in enumerate(LENGTHS_UM):
            ids, gm, gds, cgg, cgsol, cgdol, vth, vdss = values[index * len(names):(index + 1) * len(names)]
            ids, gm, gds = abs(ids), abs(gm), abs(gds)
            if ids < 1e-12 or gds <= 0:
                continue
            rows.append(dict(type=kind, corner=corner, l_um=length, vgs=round(abs(vgs), 4), vds=VDS,
                             id_a=ids, id_per_w_a_um=ids / TABLE_WIDTH_UM, gm_id=gm / ids,
                             gm_gds=gm / gds, ft_hz=gm / (2 * math.pi * (cgg + cgsol + cgdol)),
                             vth=abs(vth), vdsat=abs(vdss)))
    return rows


def switch_sweep(job):
    """Sweep the gate of NMOS switches held at VCM with a small V_DS."""
    corner, folder = job
    vdd = kit.CORNERS[corner]["vdd"]
    vcm = vdd / 3
    names = ["ids", "gds", "cgg", "cgsol", "cgdol", "cjs", "cjd"]
    lines = ["NMOS switch sweep", kit.header(corner),
             f"vs s 0 {vcm}", f"vd d s {SWITCH_VDS}", f"vg g s 0"]
    saves = []
    devices = [(width, length) for width in SWITCH_WIDTHS_UM for length in SWITCH_LENGTHS_UM]
    for index, (width, length) in enumerate(devices):
        lines.append(f"xm{index} d g s 0 sg13_lv_nmos w={width}u l={length}u")
        saves += [f"{device('nmos', index)}[{name}]" for name in names]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {vdd - vcm:.4f} {VGS_STEP}",
              "wrdata switch.txt " + " ".join(saves), ".endc", ".end"]
    kit.run("\n".join(lines) + "\n", folder, "switch")

    rows = []
    for vgs, values in sweep_rows(Path(folder) / "switch.txt", len(saves)):
        for index, (width, length) in enumerate(devices):
            ids, gds, cgg, cgsol, cgdol, cjs, cjd = values[index * len(names):(index + 1) * len(names)]
            rows.append(dict(corner=corner, w_um=width, l_um=length, vgs=round(vgs, 4), vcm=round(vcm, 4),
                             ron_ohm=SWITCH_VDS / abs(ids) if abs(ids) > 0 else math.inf,
                             cgs_cgd_f=cgg + cgsol + cgdol, cjunction_f=cjs + cjd))
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        for key, value in row.items():
            if key not in ("type", "corner"):
                row[key] = float(value)
    return rows


def plot(folder, doc):
    """Draw gm/ID against f_T and V_TH against L."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc.mkdir(parents=True, exist_ok=True)
    tables = {(kind, corner): read_csv(folder / f"{kind}_{corner}.csv")
              for kind in ("nmos", "pmos") for corner in CORNERS}

    # gm/ID against f_T at tt
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        for length in (0.13, 0.25, 0.5, 1.0, 2.0):
            points = [row for row in tables[(kind, "tt")]
                      if row["l_um"] == length and 3 <= row["gm_id"] <= 28]
            axis.semilogx([row["ft_hz"] for row in points], [row["gm_id"] for row in points],
                          label=f"L = {length} um")
        axis.set_title(f"sg13_lv_{kind}, tt, 27 C, |V_DS| = {VDS} V")
        axis.set_xlabel("f_T = gm / (2 pi Cgg) (Hz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("gm/ID (1/V)")
    figure.tight_layout()
    figure.savefig(doc / "gmid_ft.png", dpi=90)
    plt.close(figure)

    # V_TH against L, three corners
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for corner in CORNERS:
            points = []
            for length in LENGTHS_UM:
                row = min((row for row in tables[(kind, corner)] if row["l_um"] == length),
                          key=lambda row: abs(row["vgs"] - 0.5))
                points.append(row["vth"])
            axis.semilogx(LENGTHS_UM, points, style, marker="o", label=f"{kind} {corner}")
    axis.set_title(f"|V_TH| at |V_GS| = 0.5 V, |V_DS| = {VDS} V, W = {TABLE_WIDTH_UM:g} um")
    axis.set_xticks(LENGTHS_UM, [f"{length:g}" for length in LENGTHS_UM], fontsize=7)
    axis.minorticks_off()
    axis.set_xlabel("L (um)")
    axis.set_ylabel("|V_TH| (V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(doc / "vth_l.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run every sweep, two at a time
    mos_jobs = [(kind, corner, folder / "runs" / f"{kind}_{corner}")
                for kind in ("nmos", "pmos") for corner in CORNERS]
    switch_jobs = [(corner, folder / "runs" / f"switch_{corner}") for corner in CORNERS]
    with ProcessPoolExecutor(args.jobs) as pool:
        mos_results = list(pool.map(mos_sweep, mos_jobs))
        switch_results = list(pool.map(switch_sweep, switch_jobs))

    # Write one table per type and corner
    for (kind, corner, _), rows in zip(mos_jobs, mos_results):
        write_csv(folder / f"{kind}_{corner}.csv", MOS_COLUMNS, rows)
        print(f"tables: {kind}_{corner}.csv, {len(rows)} rows")
    for (corner, _), rows in zip(switch_jobs, switch_results):
        write_csv(folder / f"switch_{corner}.csv", SWITCH_COLUMNS, rows)
        print(f"tables: switch_{corner}.csv, {len(rows)} rows")

    plot(folder, args.doc)
    print(f"tables: plots in {args.doc}")


if __name__ == "__main__":
    main()
