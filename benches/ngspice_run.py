#---------------------------------------------------------------------
# ngspice_run.py  Deck runs of the command benches
#---------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from spar_measure import raw
from spar_measure.errors import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"

# ngspice log lines that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|could not find a valid modelname|undefined parameter|"
                    r"no such (command|vector)|unknown subckt|too (few|many) parameters", re.I)

# a figure as a deck echoes it
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.I)


class SimulationError(Exception):
    """An ngspice run or the model compile failed."""


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header, self.netlist = str(header), str(netlist)
        self.replace = {
            "$SIGNOFF_HEADER": self.header,
            "$SIGNOFF_NETLIST": self.netlist,
            "$SIGNOFF_DIR": str(self.folder),
            "$ROOT": str(ROOT),
        }

    def run(self, deck, name, elements=None, **params):
        """Run a deck of benches/ in the subfolder NAME; return its raw files and its log.

        A deck that does not include the header and netlist itself, as a
        sign-off deck, gets both after its title line. Each entry of
        elements replaces the deck's one line that defines that element.
        """
        text = (DECKS / deck).read_text()
        if "$SIGNOFF_HEADER" not in text:
            title, _, body = text.partition("\n")
            text = f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{body}"
        for key, value in self.replace.items():
            text = text.replace(key, value)
        for element, line in (elements or {}).items():
            text, count = re.subn(rf"(?im)^{re.escape(element)}\s.*$", lambda _: line, text)
            if count != 1:
                raise SimulationError(f"{deck} defines {element} {count} times, not once")
        body, end = re.subn(r"(?im)^\.end\s*\Z", "", text.rstrip() + "\n")
        if end != 1:
            raise SimulationError(f"{deck} does not close with .end")
        values = {key: value if isinstance(value, str) else f"{value:.9g}" for key, value in params.items()}
        lines = [body.rstrip()] + [f".param {key} = {value}" for key, value in values.items()] + [".end", ""]

        place = self.folder / name
        place.mkdir(exist_ok=True)
        written = re.findall(r"(?im)^\s*write\s+(\S+\.raw)\b", text)
        for file in written:
            (place / file).unlink(missing_ok=True)
        (place / f"{name}.sp").write_text("\n".join(lines))

        log = place / f"{name}.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place,
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        failed = [line.strip() for line in text.splitlines() if FAILED.search(line)]
        missing = [file for file in written if not (place / file).is_file()]
        if status or failed or missing:
            reason = f"exit status {status}" if status else f"'{failed[0][:120]}' in its log" if failed else f"no {missing[0]}"
            raise SimulationError(f"{deck} failed ({reason}), see {log}")
        return Run({file: raw.read(place / file) for file in written}, text, log)


class Run:
    def __init__(self, raws, log, path):
        self.raws, self.log, self.path = raws, log, path

    def __getitem__(self, file):
        return self.raws[file]

    def figures(self):
        """The figures that the deck echoes, as name = number lines."""
        found = {}
        for line in self.log.splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"figure {match.group(1)} reads '{match.group(2)}' in {self.path}")
        if not found:
            raise SimulationError(f"no figure in {self.path}")
        return found


def vector(plot, name):
    """A vector by its name in the deck; ngspice writes a typed one as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    raise MeasureError(f"no vector {name} in the {plot.plot} plot (only {', '.join(plot.vectors)})")
