"""Kit set-up for standalone ngspice runs"""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Locked corners, restated for the sizing tables and block benches run outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=1.08, temp=-40, res="wcs", cap="wcs"),
    "ss_hot": dict(process="ss", vdd=1.08, temp=125, res="wcs", cap="wcs"),
    "ff_cold": dict(process="ff", vdd=1.32, temp=-40, res="bcs", cap="bcs"),
    "ff_hot": dict(process="ff", vdd=1.32, temp=125, res="bcs", cap="bcs"),
}


def header(corner="tt", **override):
    """Model sections, temperature and vdd of one corner, as SPICE lines."""
    point = dict(CORNERS[corner], **override)
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{point['process']}",
        f".lib {MODELS}/cornerRES.lib res_{point['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{point['cap']}",
        f".option seed=1",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
    ]) + "\n"


def write_init(folder):
    """Write the .spiceinit that loads the kit's OSDI models on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck_text, folder, name="run", timeout=1800):
    """Run one ngspice batch deck in its own folder and return its log; raise on any error."""
    folder = write_init(Path(folder).resolve())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck}: {bad[:1] or done.returncode}")
    return log
