"""ngspice runs of the model's block benches, inside the run folder that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

# ngspice reports a failed analysis in its log and may still exit 0, so these lines void a
# run. The node table of an operating point is skipped, because a node may be named error.
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|op failed|"
                      r"no such vector|can't find|could not find|unknown (subckt|model|device)|"
                      r"mismatched XSPICE/co-simulator",
                      re.IGNORECASE)
NODE_ROW = re.compile(rf"^\s*\S+\s+{NUMBER}\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left out a figure."""


class Environment:
    """What signoff hands a command bench: corner, supply, temperature and its files."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        # The command starts in the project's root, which d_cosim needs as an absolute path.
        self.root = Path.cwd().resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")


def run(name, deck, folder):
    """Write deck as NAME.sp in folder, run ngspice there and return its echoed figures."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if FAILURES.search(line) and not NODE_ROW.match(line)]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise SimulationError(f"{name}.sp failed: {reason} (see {name}.log)")
    return figures(log)


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, deck):
    """The named figures of one run, which must all be there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{deck}.sp printed no {', '.join(missing)}")
    return [found[name] for name in names]
