import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "include"
RUN_TIMEOUT = 300
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class ControlRunError(AssertionError):
    """ngspice is missing, failed, or reported an error."""


def include(name):
    """The line that a test deck uses to pull in a control file, as the benches do."""
    path = INCLUDE / name
    if not path.is_file():
        raise ControlRunError(f"{path} is missing")
    return f".include {path}"


def run_deck(folder, text, name="deck.sp"):
    """Runs a deck in batch mode and returns the figures it printed, the last value of each name."""
    if shutil.which("ngspice") is None:
        raise ControlRunError("ngspice is not installed")
    deck = Path(folder) / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT)
    log = done.stdout + done.stderr
    (Path(folder) / (name + ".log")).write_text(log)
    if done.returncode != 0:
        raise ControlRunError(f"ngspice exited with {done.returncode}:\n{log[-3000:]}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise ControlRunError("\n".join(errors[:10]))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log
