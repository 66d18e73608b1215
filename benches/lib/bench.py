import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = [
    "ref_buf", "ref_div4", "pfd", "cp", "loop_filter",
    "vco_core", "coil", "tail_inductor", "vco_buf",
    "cml_div2", "cml2cmos", "tspc_div4", "tspc_div8",
    "out_buf", "bandgap", "ldo", "cmp",
]
PARENTS = ["circuits/vco.spice", "circuits/nakar.spice"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MEASURE = ROOT / "build/bin/nakar_measure"


class BenchError(Exception):
    pass


# transient seconds and time points of every run, for each bench's own cost lines
COST = {"seconds": 0.0, "steps": 0}
# runs of one bench can go side by side in threads
COST_LOCK = threading.Lock()


def save_line(signals, what):
    """A .save line for the named node voltages and source currents, so that nothing else is stored."""
    vectors = []
    for signal in signals:
        match = re.fullmatch(r"([vi])\(([^()\s]+)\)", signal)
        if not match:
            raise BenchError(f"{what} keeps {signal}, which is not a node voltage or a source current")
        vector = match.group(2) if match.group(1) == "v" else f"{match.group(2)}#branch"
        if vector not in vectors:
            vectors.append(vector)
    if not vectors:
        raise BenchError(f"{what} keeps no vectors")
    return ".save " + " ".join(vectors)


def fail(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """The corner that signoff gives through SIGNOFF_*, or a standalone corner by name."""

    def __init__(self, name, bench):
        if "SIGNOFF_HEADER" in os.environ:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddh = float(os.environ["SIGNOFF_VDDH"])
            self.rundir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.name = name
            self.rundir = ROOT / "build" / bench / name
            self.rundir.mkdir(parents=True, exist_ok=True)
            header = subprocess.run(["bash", str(ROOT / "benches/lib/header.sh"), name],
                                    check=True, capture_output=True, text=True)
            self.header = header.stdout
            self.vdd = float(re.search(r"\.param vdd=(\S+)", self.header).group(1))
            self.vddh = float(re.search(r"\.param vddh=(\S+)", self.header).group(1))
            netlist = "".join((ROOT / f"circuits/{cell}.spice").read_text() + "\n" for cell in CELLS)
        self.netlist = netlist
        temp = re.search(r"(?im)^\.temp\s+(\S+)", self.header)
        self.temp = float(os.environ.get("SIGNOFF_TEMP") or (temp.group(1) if temp else "nan"))
        subprocess.run(["bash", str(ROOT / "benches/lib/spiceinit.sh"), str(self.rundir)], check=True)
        (self.rundir / "header.spice").write_text(self.header)

    def write_cells(self, extra=()):
        """cells.spice: the blocks, the parents, bench models, and every kit cell that they use, each once."""
        text = self.netlist
        for path in list(PARENTS) + list(extra):
            text += "\n" + (ROOT / path).read_text()
        text += kit_cells(text)
        (self.rundir / "cells.spice").write_text(unique_subcircuits(text))


def unique_subcircuits(text):
    """Drops repeated copies of a subcircuit. The signoff netlist carries a kit cell once for every block that uses it."""
    kept = []
    seen = {}
    body = None
    for line in text.splitlines():
        words = line.split()
        if body is None and words and words[0].lower() == ".subckt":
            body = [line]
            continue
        if body is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                name = body[0].split()[1].lower()
                definition = "\n".join(body)
                if name not in seen:
                    seen[name] = definition
                    kept.extend(body)
                elif seen[name].lower().split() != definition.lower().split():
                    raise BenchError(f"subcircuit {name} is defined twice, differently")
                body = None
            continue
        kept.append(line)
    if body is not None:
        raise BenchError(f"subcircuit {body[0].split()[1]} has no .ends")
    return "\n".join(kept) + "\n"


def kit_cells(text):
    """Kit standard cells called in text but not defined there, copied from the kit at run time."""
    library = {}
    name = None
    for line in STDCELLS.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            library[name] = [line]
        elif name:
            library[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    defined = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    wanted = set()
    pending = [text]
    while pending:
        body = pending.pop()
        for line in body.splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            for word in words[1:]:
                key = word.lower()
                if key in library and key not in defined and key not in wanted:
                    wanted.add(key)
                    pending.append("\n".join(library[key]))
    return "".join("\n" + "\n".join(library[key]) + "\n" for key in sorted(wanted))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def cpu_seconds():
    """Processor time of the bench and of every process it has waited for: ngspice runs, their operating
    points, noise and failed tries included, the model and the measurement tool."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cost():
    print(f"transient_s = {COST['seconds']:.4g}")
    print(f"time_steps = {COST['steps']}")
    print(f"cpu_s = {cpu_seconds():.4g}")


def write_params(rundir, filename, params):
    lines = [f".param {key}={value:.12g}" if isinstance(value, float) else f".param {key}={value}"
             for key, value in params.items()]
    (rundir / filename).write_text("\n".join(lines) + "\n")


def waveform_files(text):
    """The files that a deck's wrdata lines write."""
    return re.findall(r"(?im)^\s*wrdata\s+(\S+)", text)


# ngspice prints this once when VBIC's thermal-node limiter gets NaN. npn13G2 is VBIC with self-heating, and
# a Newton iterate of the operating point that leaves an HBT near zero base-emitter voltage gives it.
THERMAL_NAN = "The temperature limiting function received NaN"
TRANSIENT_START = "Initial Transient Solution"


def check_log(content):
    """The reason that a log voids its run, or None."""
    bad = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix|could not find).*$", content)
    if bad:
        return bad.group(0).strip()
    nan = content.find(THERMAL_NAN)
    start = content.find(TRANSIENT_START)
    if nan >= 0 and 0 <= start < nan:
        return "the thermal limiter received NaN inside the transient, not in the operating point"
    return None


def merge_repeated_times(path):
    """Keeps the last of the rows that wrdata prints with one time.

    Where ngspice cuts its step to around 1e-18 s at a breakpoint, several solutions print with the same
    11-digit time, and the measurement tool rightly refuses a time that does not increase.
    """
    lines = path.read_text().splitlines()
    kept = lines[:1]
    last = None
    for line in lines[1:]:
        time = line.split()[0] if line.split() else None
        if time is not None and time == last:
            kept[-1] = line
        else:
            kept.append(line)
        last = time
    if len(lines) - len(kept) > len(lines) // 100:
        raise BenchError(f"{path.name}: {len(lines) - len(kept)} of {len(lines)} rows repeat a time")
    if len(kept) != len(lines):
        path.write_text("\n".join(kept) + "\n")


def ngspice(rundir, deck, tag):
    """Runs a deck from benches/, or from an absolute path, in the run folder.

    Any error voids the run, and so does a waveform file that the run did not write itself.
    """
    source = Path(deck) if Path(deck).is_absolute() else ROOT / "benches" / deck
    deck = source.name
    text = source.read_text()
    (rundir / deck).write_text(text)
    waves = [rundir / name for name in waveform_files(text)]
    for wave in waves:
        wave.unlink(missing_ok=True)
    log = rundir / f"{tag}.log"

    # line buffering keeps ngspice's stderr notes in order with its stdout
    with open(log, "w") as out:
        result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck], cwd=rundir,
                                stdout=out, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    reason = check_log(content) or (None if result.returncode == 0 else f"exit {result.returncode}")
    if reason:
        raise BenchError(f"ngspice {deck} ({tag}) failed: {reason}; log in {log}")
    for wave in waves:
        if not wave.exists() or wave.stat().st_size == 0:
            raise BenchError(f"ngspice {deck} ({tag}) wrote no {wave.name}; log in {log}")
        merge_repeated_times(wave)

    seconds = re.search(r"Transient analysis time = (\S+)", content)
    steps = re.search(r"Transient timepoints = (\d+)", content)
    if seconds and steps:
        with COST_LOCK:
            COST["seconds"] += float(seconds.group(1))
            COST["steps"] += int(steps.group(1))
    return content


def bias_point(corner):
    """Regulator node voltages from its own operating point, which the larger decks hold in theirs."""
    log = ngspice(corner.rundir, "bias.sp", "bias")
    values = dict(re.findall(r"^(bias_\w+) = (\S+)$", log, re.M))
    names = ("bias_core", "bias_vbg", "bias_vdda")
    if set(names) - set(values):
        raise BenchError(f"bias.sp printed no {', '.join(sorted(set(names) - set(values)))}")
    point = {name: float(values[name]) for name in names}
    if not 1.1 < point["bias_vbg"] < 1.3 or not 2.4 < point["bias_vdda"] < 2.6:
        raise BenchError(f"the regulator does not start: vbg {point['bias_vbg']:.3f} V, vdda {point['bias_vdda']:.3f} V")
    return point


def unsolved(error):
    """An ngspice run that stopped because its operating point failed or passed through a singular matrix."""
    return any(text in str(error) for text in ("op failed", "operating point", "singular matrix",
                                               "timestep too small"))


def regulator_nodeset(bias, prefix=""):
    """A .nodeset that starts the bandgap and LDO of a deck from the regulator-alone run's solution."""
    return (f".nodeset v({prefix}xbg.core)={bias['bias_core']:.6g} v({prefix}vbg)={bias['bias_vbg']:.6g} "
            f"v({prefix}vdda)={bias['bias_vdda']:.6g}")


def measure(*args):
    """Runs nakar_measure and returns its figures."""
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing; run make measure")
    result = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"nakar_measure {' '.join(map(str, args))}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"nakar_measure printed an unparsed line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures
