"""Deck helpers shared by the command benches"""
import os
import pathlib
import re
import resource
import shutil
import subprocess

FATAL = re.compile(r"^(Error|.*fatal|.*Timestep too small|.*simulation aborted|.*doAnalyses|.*not available).*$",
                   re.M | re.I)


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


def run_ngspice(path):
    """Run one deck in its folder with the kit's .spiceinit, and return its log and CPU seconds.

    A non-zero exit or any fatal line in the log fails, since ngspice can stop a run and still exit 0.
    """
    path = pathlib.Path(path)
    run = path.parent
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.exists():
        raise BenchError(f"{spiceinit} is missing: set PDK_ROOT to the kit's installation")
    shutil.copy(spiceinit, run / ".spiceinit")

    # run and count the child's CPU
    log = run / f"{path.stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # refuse a failed run
    text = log.read_text()
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{path.name} failed (exit {done.returncode}): {fatal.group(0) if fatal else ''}\n{tail}")
    return text, seconds
