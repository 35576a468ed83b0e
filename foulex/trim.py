"""Trim search in one ngspice session"""

import os
import re
import subprocess
from pathlib import Path

from foulex import measure, spicedata

SENTINEL = "@@foulex-done@@"

# Nominal passbands of the two ranges
RANGES = {
    "wide": dict(bit=0, low=4.7e6, high=21.3e6),
    "narrow": dict(bit=1, low=1.175e6, high=5.325e6),
}
RIPPLE_DESIGN_DB = 0.6
LSB_PCT = 3.6
CODES = range(16)
START_CODE = 7

# One AC sweep per code: the nominal passband in 80 steps, with 18 steps below it and 90 above.
# Both nominal edges fall on the grid, and the spline refinement keeps edges and ripple
# within 0.02 % and 0.01 dB of a 781-point sweep.
STEPS_IN_BAND = 80
STEPS_BELOW = 18
STEPS_ABOVE = 90

# Power-on transient whose last point seeds every operating point of a session
SETTLE = "tran 100n 10u 9.9u 100n uic"

# The same seed from one operating point with gmin and source stepping but no transient
# fallback, tried first because it takes less than half the time of the power-on run on the extraction
STEPPED_OP = "optran 1 1 1 0 0 0\nop"

# Newton alone: no gmin or source stepping and no transient operating point
NEWTON_ONLY = "optran 1 0 0 0 0 0"

# The filter's configurations select ngspice's KLU solver, which solves the extracted filter's operating
# points about three times as fast as Sparse 1.3. A deck that runs a noise analysis, which ngspice does not
# run under KLU, and the power-down deck, whose operating point KLU did not find at ff_cold, take Sparse 1.3
# again with this line after the corner's header.
SPARSE = ".option sparse"


def run_name(bench):
    """Bench, corner and mismatch sample of this run, for messages."""
    name = f"{bench} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}"
    seed = os.environ.get("SIGNOFF_SEED")
    return f"{name} sample {seed}" if seed else name


class OperatingPointError(RuntimeError):
    """Newton did not converge to an operating point."""


class Session:
    """One ngspice process in pipe mode, so that a mismatch sample keeps its draw across resets.

    Every operating point is found by Newton from the deck's .nodeset alone.
    ngspice's gmin and source stepping start from zero, and its transient
    fallback returns a state that need not be an operating point, so both are
    switched off and a failure raises OperatingPointError.
    """

    def __init__(self, deck, folder, run):
        self.run = run
        self.folder = Path(folder)
        self.start(deck)

    def start(self, deck):
        self.deck = Path(deck)
        self.log = open(self.folder / f"{self.deck.stem}.log", "w")
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command(f"echo loaded\n{NEWTON_ONLY}")

    def command(self, text):
        """Send commands and return what ngspice printed; raise on an error line or a transient operating point."""
        self.process.stdin.write(f"{text}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        else:
            raise RuntimeError(f"{self.run}: ngspice ended during: {text.splitlines()[0]}")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        fallback = spicedata.fallback_line(output)
        if fallback:
            raise RuntimeError(f"{self.run}: ngspice fell back to a transient operating point ({fallback}) "
                               f"in {self.deck.name} during: {text.splitlines()[0]}")
        if "operating point could not be simulated" in output.lower():
            raise OperatingPointError(f"{self.run}: no operating point in {self.deck.name} during: {text.splitlines()[0]}")
        bad = [line for line in lines if _is_error(line)]
        if bad:
            raise RuntimeError(f"{self.run}: ngspice: {bad[0].strip()} (during: {text.splitlines()[0]})")
        return output

    def analysis(self, text):
        """Send an analysis with the commands that read its results."""
        return self.command(text)

    def value(self, expression):
        """One real value that ngspice prints for an expression."""
        output = self.command(f"print {expression}")
        found = re.findall(r"(?m)^\S+ = (\S+)$", output)
        if len(found) != 1:
            raise RuntimeError(f"{self.run}: ngspice printed no single value for {expression}")
        return float(found[0])

    def set_params(self, **values):
        """Change deck parameters and re-read the circuit."""
        # reset restores ngspice's stepping, so it is switched off again
        self.command("\n".join(f"alterparam {name}={value}" for name, value in values.items())
                     + f"\nreset\n{NEWTON_ONLY}")

    def set_code(self, code):
        """Drive the code pins without re-reading the circuit.

        The pin sources are altered at once, and the code parameters follow so
        that a later reset keeps the code.
        """
        level = self.value("@vdd[dc]")
        bits = code_bits(code)
        self.command("\n".join([f"alterparam {name}={bit}" for name, bit in bits.items()]
                               + [f"alter @vcode{name[1]}[dc] = {level * bit}" for name, bit in bits.items()]))

    def ac(self, start, stop, points, vectors, name, spacing="lin"):
        """Run an AC sweep and return the frequency and a list of complex arrays, one per vector."""
        rows = points if spacing == "lin" else None
        return self.analyse(f"ac {spacing} {points} {start} {stop}", vectors, name, True, rows)

    def analyse(self, analysis, vectors, name, complex_values=False, rows=None):
        """Run one analysis, write the vectors with wrdata and read them back."""
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.analysis(f"{analysis}\nwrdata {path.name} {' '.join(vectors)}")
        return spicedata.read_wrdata(path, len(vectors), complex_values=complex_values, rows=rows)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


class SettledSession(Session):
    """A session whose operating points start from a state settled at its own parameters.

    A code far from the settled one can leave Newton without a solution, most
    often through a decoder node that floats once its gate switches. The
    session then settles again at the present parameters, which keeps the
    mismatch draw, and repeats the analysis once. Source alters sent since the
    session began (an AC drive, a code pin) are sent again after the restart,
    so that the repeated analysis sees the same excitation.
    """

    def __init__(self, folder, name, lines, params, run, report=print, nodeset=None):
        self.alters = {}
        self.name = name
        self.lines = list(lines)
        self.params = dict(params)
        self.report = report
        self.settles = 0
        self.run = run
        self.folder = Path(folder)
        super().__init__(self.settled_deck() if nodeset is None else self.seeded_deck(nodeset), folder, run)

    def seeded_deck(self, nodeset):
        """The session deck around a state that another session of the same circuit settled."""
        self.nodeset = Path(nodeset)
        body = [*self.lines, ".param " + " ".join(f"{key}={value}" for key, value in self.params.items())]
        self.report(f"{self.run}: {self.name} starts from {self.nodeset.name}")
        return write_deck(self.folder / f"{self.name}.sp", [*body, f".include {self.nodeset}"])

    def settled_deck(self):
        """Settle the deck at the present parameters and write the session deck around that state."""
        self.settles += 1
        tag = self.name if self.settles == 1 else f"{self.name}_{self.settles}"
        body = [*self.lines, ".param " + " ".join(f"{key}={value}" for key, value in self.params.items())]
        self.nodeset, count, how = seed(write_deck(self.folder / f"{tag}_settle.sp", body), self.folder, self.run,
                                        self.report)
        self.report(f"{self.run}: {tag} {how}, {count} nodes set")
        return write_deck(self.folder / f"{tag}.sp", [*body, f".include {self.nodeset}"])

    def command(self, text):
        for line in text.splitlines():
            words = line.split(None, 1)
            if words and words[0].lower() == "alter" and "=" in line:
                self.alters[line.split("=", 1)[0].split(None, 1)[1].strip().lower()] = line.strip()
        return super().command(text)

    def analysis(self, text):
        try:
            return self.command(text)
        except OperatingPointError as error:
            self.report(f"{error}; settling again")
        self.close()
        self.start(self.settled_deck())
        if self.alters:
            super().command("\n".join(self.alters.values()))
        return self.command(text)

    def set_params(self, **values):
        self.params.update(values)
        super().set_params(**values)

    def set_code(self, code):
        self.params.update(code_bits(code))
        super().set_code(code)


def _is_error(line):
    text = line.strip().lower()
    return (text.startswith(("error", "fatal")) or "timestep too small" in text
            or "simulation(s) aborted" in text or "no such command" in text)


def write_deck(path, lines):
    path = Path(path)
    path.write_text("\n".join([*lines, ".end"]) + "\n")
    return path


def settle(deck, folder, run, command=SETTLE):
    """Run a deck from power-on and write its last point as .nodeset lines; returns the file and the node count.

    A plain operating point of the whole filter needs gmin stepping at every
    corner, and at ss_cold and at some mismatch samples it falls back to a
    transient one. Starting every operating point from this settled state lets
    Newton converge at once.
    """
    folder = Path(folder)
    raw = folder / f"{Path(deck).stem}.raw"
    session = Session(deck, folder, run)
    try:
        session.command(f"set filetype=ascii\n{command}\nwrite {raw.name}")
    finally:
        session.close()
    voltages = {}
    for name, value in spicedata.read_raw_last(raw).items():
        node = re.fullmatch(r"v\(([\w.]+)\)", name)
        # The kit's cap_cmim ties its plate to an inner node "1" through 55 mOhm. Those nodes are half
        # of the filter's, and ngspice scans every node for each .nodeset in each early Newton
        # iteration, so setting them doubled the time of every operating point without saving one.
        if node and not node.group(1).endswith(".1"):
            voltages[node.group(1)] = value
    if not voltages:
        raise RuntimeError(f"{run}: the settling run of {Path(deck).name} wrote no node voltage")
    path = folder / f"{Path(deck).stem}_nodeset.sp"
    path.write_text("".join(f".nodeset v({node})={value:.10g}\n" for node, value in voltages.items()))
    return path, len(voltages)


def seed(deck, folder, run, report=print, stepped=None):
    """The state that seeds a session: the stepped operating point, or where it fails the power-on run.

    Returns the .nodeset file, its node count and how the state was found.
    The stepped operating point lands on the state that the power-on run
    reaches (within 0.1 mV on every output and bank node at tt); nodes that
    only capacitors hold read zero there. A mismatch sample goes straight to
    the power-on run: there both kinds of gmin stepping failed and source
    stepping took five minutes in a CI run, against about one and a half for
    the power-on run.
    """
    if stepped is None:
        stepped = not os.environ.get("SIGNOFF_SEED")
    if not stepped:
        path, count = settle(deck, folder, run)
        return path, count, "settled from power-on"
    try:
        path, count = settle(deck, folder, run, STEPPED_OP)
        return path, count, "solved with gmin and source stepping"
    except RuntimeError as error:
        report(f"{error}; settling from power-on instead")
    path, count = settle(deck, folder, run)
    return path, count, "settled from power-on"


def code_bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(4)}


def differential(vectors):
    """I and Q differential outputs from the four output phasors."""
    outip, outin, outqp, outqn = vectors
    return outip - outin, outqp - outqn


def sweep(range_name):
    """Start, stop and point count of a range's trim sweep."""
    band = RANGES[range_name]
    step = (band["high"] - band["low"]) / STEPS_IN_BAND
    return band["low"] - STEPS_BELOW * step, band["high"] + STEPS_ABOVE * step, STEPS_BELOW + STEPS_IN_BAND + STEPS_ABOVE + 1


def response(session, range_name, code, name):
    """I and Q responses of one code over the range's trim sweep."""
    session.set_code(code)
    outputs = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    freq, vectors = session.ac(*sweep(range_name), outputs, name)
    return freq, differential(vectors)


def figures(range_name, freq, outputs):
    """Edge errors and ripple of a trim sweep, the worse of I and Q."""
    band = RANGES[range_name]
    edges, ripples = [], []
    for out in outputs:
        fine, gain = measure.refine(freq, measure.gain_db(out))
        edges.append(measure.band_edges(fine, gain, RIPPLE_DESIGN_DB, band["low"], band["high"]))
        ripples.append(measure.ripple_db(fine, gain, band["low"], band["high"]))
    low = max((pair[0] for pair in edges), key=abs)
    high = max((pair[1] for pair in edges), key=abs)
    return low, high, max(ripples)


def search_codes(evaluate):
    """The code that the trim rule takes of all sixteen, evaluating as few as it can.

    evaluate(code) returns (edge_low_pct, edge_high_pct, ripple_db). A higher
    code adds capacitance, so both edge errors fall with the code. A code that
    is not evaluated then has edge errors no smaller in size than those of its
    evaluated neighbours show, which bounds its score from below. Codes are
    evaluated, least bound first, until no code's bound beats the best score.
    """
    results = {}

    def run(code):
        results[code] = evaluate(code)

    def bound(code):
        below = [other for other in results if other < code]
        above = [other for other in results if other > code]
        least = 0.0
        if below:
            least = max(least, *(-edge for edge in results[max(below)][:2]))
        if above:
            least = max(least, *results[min(above)][:2])
        return least / measure.EDGE_LIMIT_PCT

    # jump by the middle code's band error, an LSB moves the band by about 3.6 %
    run(START_CODE)
    low, high, _ = results[START_CODE]
    guess = min(max(CODES), max(min(CODES), START_CODE + round((low + high) / 2 / LSB_PCT)))
    if guess not in results:
        run(guess)

    while True:
        best = measure.choose_code(results)
        score = measure.trim_score(*results[best])
        open_codes = [(bound(code), abs(code - best), code) for code in CODES if code not in results]
        open_codes = [item for item in open_codes if item[0] < score or (item[0] == score and item[2] < best)]
        if not open_codes:
            return best, results
        run(min(open_codes)[2])


def search(session, range_name, report=print):
    """Choose a code by the trim rule and leave the session at that code."""

    def evaluate(code):
        low, high, ripple = figures(range_name, *response(session, range_name, code, f"trim_{range_name}_{code}"))
        report(f"trim {range_name} code {code:2d}: edges {low:+6.2f} % {high:+6.2f} %, ripple {ripple:5.2f} dB, "
               f"score {measure.trim_score(low, high, ripple):.3f}")
        return low, high, ripple

    code, results = search_codes(evaluate)
    score = measure.trim_score(*results[code])
    report(f"trim {range_name}: code {code}, {len(results)} codes evaluated, score {score:.3f}"
           + ("" if score <= 1 else " (no code meets both limits)"))
    session.set_code(code)
    return code, results
