"""Tests of the datasheet plots"""

import numpy as np
import pytest

from foulex import model, plots

BLOCKS = ("fx_amp", "fx_capbank1", "fx_capbank2", "fx_capbank3", "fx_bias")
EXTRACTED = ("* The cells of bench wide\n* fx_amp, extracted by the project\n* fx_amp\n"
             + "".join(f"* {block}, extracted by Magic\n" for block in BLOCKS[1:]))
SCHEMATIC = "* The cells of bench wide\n" + "".join(f"* {block}\n" for block in BLOCKS)


def wrdata(path, time, vectors):
    rows = ["".join(f" {time[index]:.10e} {column[index]:.10e}" for column in vectors) for index in range(time.size)]
    path.write_text("\n".join(rows) + "\n")


def response_text(code):
    freq = np.linspace(2e6, 40e6, 50)
    gain = 6 - ((freq - 13e6) / 10e6) ** 2
    return f"# wide range, code {code}, differential I output\n# frequency_hz gain_i_db\n" + "".join(
        f"{value:.6e} {level:.5f}\n" for value, level in zip(freq, gain))


def make_run(root, cells=EXTRACTED, skip=()):
    """A run folder with every record that the plots read, less those in skip."""
    for corner in plots.CORNERS:
        for bench in ("wide", "narrow", "no_branch", "noise", "startup"):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(cells)
        for bench in ("wide", "narrow", "no_branch"):
            if (bench, corner) not in skip:
                (root / "spec" / bench / corner / "response.txt").write_text(response_text(7))
        freq = np.logspace(6, np.log10(50e6), 18)
        if ("noise", corner) not in skip:
            wrdata(root / "spec/noise" / corner / "noise_sweep.txt", freq, [40e-9 * np.ones(freq.size)])
        time = np.linspace(0, 8e-6, 81)
        level = np.where(time < 2e-6, 0.0, 0.4)
        for case in plots.STARTUP_CASES:
            wrdata(root / "spec/startup" / corner / f"{case}.txt", time, [level, level, level, level, -0.01 + 0 * time])
    dual = root / "spec/dual_tones/tt"
    dual.mkdir(parents=True, exist_ok=True)
    (dual / "cells.spice").write_text(cells)
    if ("dual_tones", "tt") not in skip:
        (dual / "response_dual.txt").write_text(dual_text(6))
    return root


def dual_text(code):
    freq = np.linspace(0.5e6, 40e6, 80)
    wanted = -((freq - 13e6) / 10e6) ** 2
    image = -30 + 0 * freq
    return (f"# summed pins, code {code}, same-frequency gain\n# frequency_hz a1_pos a1_neg a2_pos a2_neg\n"
            + "".join(f"{value:.6e} {a:.4f} {b:.4f} {b:.4f} {a:.4f}\n"
                      for value, a, b in zip(freq, wanted, image)))


def make_model(path, header=",".join(model.YIELD_COLUMNS)):
    generator = np.random.default_rng(1)
    rows = [f"{index},7,{31.5 + 0.3 * generator.standard_normal():.4f},0.7,1.0,-1.0" for index in range(200)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_every_plot_is_drawn_and_small(tmp_path):
    run = make_run(tmp_path / "run")
    model = make_model(tmp_path / "yield_tt.csv")
    plots.main([str(run), str(model), "--doc", str(tmp_path / "doc")])
    names = sorted(path.name for path in (tmp_path / "doc").glob("*.png"))
    print(f"drawn: {names}")
    assert names == ["image_histogram.png", "noise_density.png", "response_branch.png", "response_dual.png",
                     "response_narrow.png", "response_wide.png", "startup.png"]
    for path in (tmp_path / "doc").glob("*.png"):
        assert path.stat().st_size < 80 * 1024


def test_missing_record_names_itself(tmp_path):
    run = make_run(tmp_path / "run", skip={("narrow", "ss_hot")})
    model = make_model(tmp_path / "yield_tt.csv")
    with pytest.raises(SystemExit, match="narrow/ss_hot/response.txt"):
        plots.main([str(run), str(model), "--doc", str(tmp_path / "doc")])
    assert not list((tmp_path / "doc").glob("*.png"))


def test_missing_model_names_itself(tmp_path):
    run = make_run(tmp_path / "run")
    with pytest.raises(SystemExit, match="yield_tt.csv"):
        plots.main([str(run), str(tmp_path / "yield_tt.csv"), "--doc", str(tmp_path / "doc")])


def test_partial_plot_says_so(tmp_path, capsys):
    run = make_run(tmp_path / "run", skip={("wide", "ff_hot")})
    sources = plots.Sources(run, tmp_path / "none.csv", partial=True)
    drawer = plots.Plots(sources, tmp_path / "doc")
    missing = drawer.response("wide", "wide", "response_wide.png", "Wide")
    assert missing == ["wide ff_hot"]
    assert "PARTIAL DATA, missing: wide ff_hot" in drawer.note([run / "spec/wide/tt"], missing)
    assert (tmp_path / "doc/response_wide.png").is_file()


def test_netlist_origin(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.netlist_origin(tmp_path) == "every analog block extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.netlist_origin(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text(SCHEMATIC.replace("* fx_bias\n", "* fx_bias, extracted by Magic\n"))
    assert plots.netlist_origin(tmp_path) == "fx_bias extracted, fx_amp, fx_capbank1, fx_capbank2, fx_capbank3 schematic"
    (tmp_path / "cells.spice").write_text(SCHEMATIC.replace("* fx_bias\n", ""))
    with pytest.raises(ValueError, match="fx_bias"):
        plots.netlist_origin(tmp_path)
    (tmp_path / "cells.spice").write_text("* something else\n")
    with pytest.raises(ValueError):
        plots.netlist_origin(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice"):
        plots.netlist_origin(tmp_path)


def test_mixed_netlists_are_named(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec/wide/ss_cold/cells.spice").write_text(SCHEMATIC)
    sources = plots.Sources(run, tmp_path / "none.csv", partial=False)
    folders = [sources.path("wide", corner, "response.txt").parent for corner in plots.CORNERS]
    assert sources.origin(folders).startswith("mixed")


def test_model_header_and_values(tmp_path):
    values = plots.read_model(make_model(tmp_path / "good.csv"))
    assert values.size == 200 and 30 < values.mean() < 33
    with pytest.raises(ValueError, match="header"):
        plots.read_model(make_model(tmp_path / "bad.csv", header="sample,irr_db"))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(",".join(model.YIELD_COLUMNS) + "\n0,7,abc,0.7,1.0,-1.0\n")
    with pytest.raises(ValueError, match="irr_db"):
        plots.read_model(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(model.YIELD_COLUMNS) + "\n")
    with pytest.raises(ValueError, match="no samples"):
        plots.read_model(empty)


def test_response_reading(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(response_text(13))
    freq, gain, code = plots.read_response(path)
    assert code == 13 and freq.size == 50 and gain.max() == pytest.approx(6.0, abs=0.05)
    path.write_text(response_text(13).replace("code 13", "no code"))
    with pytest.raises(ValueError, match="code"):
        plots.read_response(path)
    lines = response_text(13).splitlines()
    path.write_text("\n".join(lines[:20] + lines[22:21:-1] + lines[21:22] + lines[23:]) + "\n")
    with pytest.raises(ValueError, match="rise"):
        plots.read_response(path)
    path.write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(ValueError, match="rows"):
        plots.read_response(path)


def test_dual_response_reading(tmp_path):
    path = tmp_path / "response_dual.txt"
    path.write_text(dual_text(6))
    freq, gains, code = plots.read_dual_response(path)
    assert code == 6 and freq.size == 80 and gains.shape == (80, 4)
    assert gains[:, 0].max() == pytest.approx(0.0, abs=0.05) and gains[0, 1] == -30
    lines = dual_text(6).splitlines()
    path.write_text("\n".join(lines[:2] + [" ".join(line.split()[:4]) for line in lines[2:]]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        plots.read_dual_response(path)
    path.write_text("\n".join(lines[:20]) + "\nnan 1 2 3 4\n")
    with pytest.raises(ValueError, match="finite|rise"):
        plots.read_dual_response(path)
    path.write_text(dual_text(6).replace("code 6", "no code"))
    with pytest.raises(ValueError, match="code"):
        plots.read_dual_response(path)


def test_missing_dual_record_names_itself(tmp_path):
    run = make_run(tmp_path / "run", skip={("dual_tones", "tt")})
    model = make_model(tmp_path / "yield_tt.csv")
    with pytest.raises(SystemExit, match="dual_tones/tt/response_dual.txt"):
        plots.main([str(run), str(model), "--doc", str(tmp_path / "doc")])
