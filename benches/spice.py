"""Deck helpers shared by the command benches"""
import os


class BenchError(Exception):
    pass


def environment():
    """The signoff settings that every command bench reads."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}: run this bench through signoff")
    return {name: os.environ[name] for name in names}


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
