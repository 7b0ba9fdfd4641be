"""Deck helpers shared by the command benches"""
import os
import pathlib
import re
import resource
import shutil
import subprocess

FATAL = re.compile(r"^(Error|.*fatal|.*Timestep too small|.*simulation aborted|.*doAnalyses|.*not available).*$",
                   re.M | re.I)

# Print the simulated time every few minutes, from the progress that ngspice writes to its log
PROGRESS_INTERVAL = 180
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M | re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
STATISTICS = re.compile(r"^(Accepted timepoints|Rejected timepoints|Transient iterations) = (\d+)", re.M)


class BenchError(Exception):
    pass


def environment():
    """The signoff settings that every command bench reads."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}: run this bench through signoff")
    env = {name: os.environ[name] for name in names}
    print(f"dco_core netlist: {core_source(env['SIGNOFF_NETLIST'])}", flush=True)
    return env


def core_source(netlist):
    """Whether the netlist holds the drawn core's extraction or its schematic."""
    text = pathlib.Path(netlist).read_text()
    if ".subckt dco_core" not in text.lower():
        return "none"
    return "extracted layout" if "dco_core, extracted by" in text else "schematic"


def wrap(words, width=100):
    """Break a long SPICE line into continuation lines."""
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def run_ngspice(path, interval=PROGRESS_INTERVAL):
    """Run one deck in its folder with the kit's .spiceinit, and return its log and CPU seconds.

    A non-zero exit or any fatal line in the log fails, since ngspice can stop a run and still exit 0.
    """
    path = pathlib.Path(path)
    run = path.parent
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.exists():
        raise BenchError(f"{spiceinit} is missing: set PDK_ROOT to the kit's installation")
    shutil.copy(spiceinit, run / ".spiceinit")
    stop = stop_time(path.read_text())

    # run, report the simulated time now and then, and count the child's CPU
    log = run / f"{path.stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=run, stdout=handle, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, PDK="ihp-sg13g2"))
        while True:
            try:
                child.wait(timeout=interval)
                break
            except subprocess.TimeoutExpired:
                print(progress(path.name, log, stop), flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # refuse a failed run
    text = log.read_text()
    fatal = FATAL.search(text)
    if child.returncode != 0 or fatal:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{path.name} failed (exit {child.returncode}): {fatal.group(0) if fatal else ''}\n{tail}")
    statistics = time_points(text)
    if statistics:
        print(f"{path.name}: {statistics}", flush=True)
    return text, seconds


def stop_time(deck):
    """Stop time of the deck's transient, or None for a deck without one."""
    found = TRAN.search(deck)
    return spice_number(found.group(1)) if found else None


def spice_number(word):
    """A SPICE number with its scale suffix, such as 20n or 1.5meg."""
    found = NUMBER.match(word.lower())
    if not found:
        raise BenchError(f"{word} is not a number")
    value, suffix = found.groups()
    return float(value) * SCALES.get(suffix[:3] if suffix.startswith("meg") else suffix[:1], 1.0)


def progress(name, log, stop):
    """Last simulated time that ngspice has reported in its log, against the stop time."""
    found = REFERENCE.findall(log.read_text(errors="replace")[-4000:])
    if not found or not stop:
        return f"{name}: running"

    # take the last whole value, since ngspice may be writing the newest one
    for word in reversed(found):
        try:
            return f"{name}: {float(word) * 1e9:.1f} of {stop * 1e9:.1f} ns simulated"
        except ValueError:
            continue
    return f"{name}: running"


def time_points(text):
    """Accepted and rejected time points and Newton iterations of a deck that ends in `rusage all`."""
    counts = {name: int(value) for name, value in STATISTICS.findall(text)}
    names = ("Accepted timepoints", "Rejected timepoints", "Transient iterations")
    if not all(name in counts for name in names):
        return ""
    accepted, rejected, iterations = (counts[name] for name in names)
    return f"{accepted} accepted and {rejected} rejected time points, {iterations} Newton iterations"
