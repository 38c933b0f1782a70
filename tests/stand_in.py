"""ngspice batch run of a stand-in deck, shared by the measurement tests."""

import re
import subprocess


def run_deck(folder, text):
    """Figures printed as 'name = value', the names whose value did not parse, and the log."""
    path = folder / "stand_in.sp"
    path.write_text("\n".join(text) + "\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures, failed = {}, set()
    # ngspice leaves no space before the = of a name of 20 characters or more
    for name, value in re.findall(r"^(\w+)\s*=\s+(\S+)", run.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            failed.add(name)
    return figures, failed, run.stdout + run.stderr


def bench_lines(bench, *names):
    """A bench's own lines that define names: its .meas lines, with their continuation
    lines, and behavioural sources named b<name>. A name with no such line fails."""
    found = []
    for name in names:
        hit = re.findall(rf"^(?:\.meas tran {name} |b{name} ).*(?:\n\+.*)*", bench, re.M)
        assert hit, name
        found += hit
    return found
