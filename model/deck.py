"""Plain bench decks made runnable from a command bench, on the cells and corner that signoff gives."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_PARAMETERS = ("vdd", "vcm", "vrefp", "vrefn", "rc_ratio")
COSIM_VVP = ROOT / "build" / "seq" / "linsd_seq.vvp"
COSIM_LINK = "linsd_seq.vvp"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
SIM_ARGS = re.compile(r'sim_args=\["\$ROOT/build/seq/linsd_seq\.vvp"\]')


class DeckError(RuntimeError):
    """A deck cannot be built or its run failed."""


def defined_cells(netlist):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (match := SUBCKT.match(line))}


def _only_cells(path, cells):
    """True where a file defines nothing but subcircuits that the netlist already holds."""
    names = defined_cells(path)
    if not names or not names <= cells:
        return False
    inside = False
    for line in path.read_text().splitlines():
        text = line.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith(".subckt"):
            inside = True
        elif text.startswith(".ends"):
            inside = False
        elif not inside and not text.startswith(".include"):
            return False
    return True


def _inline(path, cells, seen):
    path = path.resolve()
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise DeckError(f"{path}: {match.group(1)} is missing")
        if _only_cells(target, cells):
            continue
        lines += _inline(target, cells, seen | {path})
    return lines


def assemble(deck, corner, parameters=None):
    """The deck's text on signoff's header and cells (a blocks.Corner), with the corner's parameters.

    The project's own copies of the listed cells are dropped, every other include is inlined, the
    sequencer's d_cosim points at a link in the run folder (lower case, since ngspice lowercases
    model lines), and the corner's and the caller's parameters are set again at the end, where
    they override the deck's own defaults.
    """
    cells = defined_cells(corner.netlist)
    body = _inline(Path(deck), cells, frozenset())
    title, body = body[0], body[1:]
    text = "\n".join(body)
    text = SIM_ARGS.sub(f'sim_args=["./{COSIM_LINK}"]', text)
    if "$ROOT" in text:
        raise DeckError(f"{deck}: a $ROOT path that this bench does not resolve")
    values = {name: getattr(corner, name) for name in CORNER_PARAMETERS}
    values.update(parameters or {})
    settings = [f".param {name}={value:.9g}" for name, value in values.items()]
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{deck} has no .end line")
    lines[ends[-1]:ends[-1]] = settings
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}"] + lines) + "\n"


def run(bench, corner, name, parameters=None):
    """Builds a bench deck for the corner and runs it in the folder name; returns its log."""
    text = assemble(bench, corner, parameters)
    links = {COSIM_LINK: COSIM_VVP} if f'"./{COSIM_LINK}"' in text else None
    return run_deck(corner, name, text, links)


# NGSPICE

def spiceinit(header):
    """Lines of a .spiceinit for the kit that the header's model libraries come from."""
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header.read_text(), re.M)
    if not match:
        raise DeckError(f"{header} names no cornerMOSlv.lib, so the kit's folder is unknown")
    osdi = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise DeckError(f"{path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# Failed gmin stepping is not among them: ngspice goes on to source stepping and says so. Nor is a
# singular-matrix warning, after which gmin stepping finds the operating point; one that is never
# found ends in an iteration limit or an aborted run.
FAILURE = re.compile(r"^\s*(error|fatal)\b|abort|too small|iteration limit|no such|unknown|cannot|can't|"
                     r"not available|failed!|measure.*fail", re.I)


def figures(log):
    """The name = value lines that a deck printed, the last text of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def check_log(name, returncode, log):
    if returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {returncode}:\n{log[-3000:]}")
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise DeckError(f"{name}: ngspice reported:\n" + "\n".join(failures[:10]))


def run_deck(corner, name, text, links=None, timeout=None):
    """Runs a deck in its own folder and returns its log; any ngspice failure raises.

    links maps file names in the folder to the files that they link to.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file() or old.is_symlink():
            old.unlink()
    (folder / ".spiceinit").write_text(spiceinit(corner.header))
    (folder / "deck.sp").write_text(text)
    for link, target in (links or {}).items():
        if not Path(target).is_file():
            raise DeckError(f"{target} is missing: run make all")
        (folder / link).symlink_to(target)
    # The whole path goes on the command line, where tools/sines_first.sh looks for the bench's name.
    try:
        done = subprocess.run(["ngspice", "-b", str(folder / "deck.sp")], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise DeckError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(name, done.returncode, log)
    return log
