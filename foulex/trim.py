"""Trim search in one ngspice session"""

import os
import subprocess
from pathlib import Path

from foulex import measure, spicedata

SENTINEL = "@@foulex-done@@"

# Nominal passbands and sweeps of the two ranges
RANGES = {
    "wide": dict(bit=0, low=4.7e6, high=21.3e6, sweep=(1.0e6, 40.0e6, 781)),
    "narrow": dict(bit=1, low=1.175e6, high=5.325e6, sweep=(0.25e6, 10.0e6, 781)),
}
RIPPLE_DESIGN_DB = 0.6
POINTS = 201
LSB_PCT = 3.6


class Session:
    """One ngspice process in pipe mode, so that a mismatch sample keeps its draw across resets."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "session.log", "w")
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, text):
        """Send commands and return what ngspice printed; raise on any error line."""
        self.process.stdin.write(f"{text}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        else:
            raise RuntimeError(f"ngspice ended during: {text.splitlines()[0]}")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        bad = [line for line in lines if _is_error(line)]
        if bad:
            raise RuntimeError(f"ngspice: {bad[0].strip()} (during: {text.splitlines()[0]})")
        return output

    def set_params(self, **values):
        """Change deck parameters and re-read the circuit."""
        self.command("\n".join(f"alterparam {name}={value}" for name, value in values.items()) + "\nreset")

    def ac(self, start, stop, points, vectors, name, spacing="lin"):
        """Run an AC sweep and return the frequency and a list of complex arrays, one per vector."""
        rows = points if spacing == "lin" else None
        return self.analyse(f"ac {spacing} {points} {start} {stop}", vectors, name, True, rows)

    def analyse(self, analysis, vectors, name, complex_values=False, rows=None):
        """Run one analysis, write the vectors with wrdata and read them back."""
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.command(f"{analysis}\nwrdata {path.name} {' '.join(vectors)}")
        return spicedata.read_wrdata(path, len(vectors), complex_values=complex_values, rows=rows)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def _is_error(line):
    text = line.strip().lower()
    return (text.startswith(("error", "fatal")) or "timestep too small" in text
            or "simulation(s) aborted" in text or "no such command" in text)


def code_bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(4)}


def differential(vectors):
    """I and Q differential outputs from the four output phasors."""
    outip, outin, outqp, outqn = vectors
    return outip - outin, outqp - outqn


def response(session, range_name, code, name):
    """Ripple-window and edge-sweep responses of one code, I and Q in dB."""
    band = RANGES[range_name]
    session.set_params(rng=band["bit"], side=1, **code_bits(code))
    outputs = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    freq_band, band_vectors = session.ac(band["low"], band["high"], POINTS, outputs, f"{name}_band")
    freq_edge, edge_vectors = session.ac(*band["sweep"], outputs, f"{name}_edge")
    return freq_band, differential(band_vectors), freq_edge, differential(edge_vectors)


def figures(range_name, freq_band, band_iq, freq_edge, edge_iq):
    """Ripple and edge errors, the worse of I and Q."""
    band = RANGES[range_name]
    ripple = max(measure.ripple_db(freq_band, measure.gain_db(out), band["low"], band["high"]) for out in band_iq)
    edges = [measure.band_edges(freq_edge, measure.gain_db(out), RIPPLE_DESIGN_DB, band["low"], band["high"])
             for out in edge_iq]
    low = max((pair[0] for pair in edges), key=abs)
    high = max((pair[1] for pair in edges), key=abs)
    return low, high, ripple


def search(session, range_name, report=print):
    """Choose a code by the trim rule and leave the session at that code.

    A higher code adds capacitance, so both edge errors fall with the code and
    the codes with both edges inside the window are neighbours. The search
    starts where the middle code's edge errors point, walks toward the band,
    then widens until each side has left the window, so it finds the code that
    a sweep of all sixteen would.
    """
    window = measure.EDGE_WINDOW_PCT
    results = {}

    def evaluate(code):
        if code not in results:
            low, high, ripple = figures(range_name, *response(session, range_name, code, f"trim_{range_name}_{code}"))
            results[code] = (low, high, ripple)
            report(f"trim {range_name} code {code:2d}: edges {low:+6.2f} % {high:+6.2f} %, ripple {ripple:5.2f} dB")
        return results[code]

    # jump by the middle code's band error, an LSB moves the band by about 3.6 %
    low, high, _ = evaluate(7)
    code = min(15, max(0, 7 + round((low + high) / 2 / LSB_PCT)))

    # walk toward the band
    for _ in range(16):
        low, high, _ = evaluate(code)
        if min(low, high) > window and code < 15:
            code += 1
        elif max(low, high) < -window and code > 0:
            code -= 1
        else:
            break

    # widen on both sides until an edge leaves the window
    below = code
    while below > 0 and max(evaluate(below)[:2]) <= window:
        below -= 1
        evaluate(below)
    above = code
    while above < 15 and min(evaluate(above)[:2]) >= -window:
        above += 1
        evaluate(above)

    code, inside = measure.choose_code(results)
    report(f"trim {range_name}: code {code}" + ("" if inside else " (no code has both edges within 5 %)"))
    session.set_params(rng=RANGES[range_name]["bit"], side=1, **code_bits(code))
    return code, results
