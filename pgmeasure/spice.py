import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SC_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.process = env["SIGNOFF_PROCESS"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header_path = Path(env["SIGNOFF_HEADER"])
            self.netlist_path = Path(env["SIGNOFF_NETLIST"])
            self.workdir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is unset") from None
        seed = env.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else None
        self.params = {}
        for key, value in env.items():
            if key.startswith("SIGNOFF_") and key[8:].lower() in ("vref", "dvt_pd_aged", "dvt_pu_aged"):
                self.params[key[8:].lower()] = float(value)
        for needed in ("vref", "dvt_pd_aged", "dvt_pu_aged"):
            if needed not in self.params:
                raise SimulationError(f"corner parameter {needed} is missing")
        self._flat = None

    def _flattened(self):
        # the kit's MOSFET cards are moved out of their subcircuits once a run,
        # which takes whole-macro decks from minutes to seconds of expansion
        if self._flat is None:
            from .kit import flattened_files
            if not self.header_path.is_file():
                raise SimulationError(f"no header at {self.header_path}")
            if not self.netlist_path.is_file():
                raise SimulationError(f"no cell netlist at {self.netlist_path}")
            header = self.header_path.read_text()
            netlist = self.netlist_path.read_text()
            if "models_fet.spice" in header:
                self._flat = flattened_files(header, [netlist], self.workdir / "kit")
            else:
                self._flat = ({}, [netlist])
        return self._flat

    def header(self, vdd=None, temp=None, mismatch=None, seed=None, leaf=False, sae_gates=False):
        """The kit header, with the supply, temperature or mismatch replaced where
        asked; leaf gives one for decks of the leaf cells alone, which load
        faster, and sae_gates one for leaf decks with the sense-enable gates."""
        if not self.header_path.is_file():
            raise SimulationError(f"no header at {self.header_path}")
        lines = []
        for line in self.header_path.read_text().splitlines():
            low = line.strip().lower()
            if temp is not None and low.startswith(".temp"):
                line = f".temp {temp:g}"
            elif vdd is not None and re.match(r"\.param\s+vdd\s*=", low):
                line = f".param vdd={vdd:g}"
            elif mismatch is not None and re.match(r"\.param\s+mc_mm_switch\s*=", low):
                line = f".param MC_MM_SWITCH={1 if mismatch else 0}"
            elif seed is not None and re.match(r"\.option\s+seed\s*=", low):
                line = f".option seed={seed}"
            lines.append(line)
        from .kit import leaf_header, replace_includes
        text = "\n".join(lines) + "\n"
        replacements = self._flattened()[0]
        if (leaf or sae_gates) and replacements:
            return leaf_header(text, replacements, sae_gates)
        return replace_includes(text, replacements)

    def netlist(self):
        return self._flattened()[1][0]


def include(path):
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise SimulationError(f"missing netlist {path}")
    return f".include {path}\n"


def run_ngspice(deck, workdir, name, timeout=1800, live=False):
    """Runs one batch deck and returns its log; any error of ngspice raises.
    With live, the log is written while the run goes on, for long runs."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    try:
        if live:
            with open(log_path, "w") as out:
                proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=out,
                                      stderr=subprocess.STDOUT, timeout=timeout)
            log = log_path.read_text()
        else:
            proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True,
                                  text=True, timeout=timeout)
            log = proc.stdout + proc.stderr
            log_path.write_text(log)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from None
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {log_path}")
    for pattern in (r"^\s*Error", r"timestep too small", r"singular matrix",
                    r"no convergence", r"simulation\(s\) aborted", r"failed!"):
        hit = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if hit:
            line = log[log.rfind("\n", 0, hit.start()) + 1:log.find("\n", hit.end())]
            raise SimulationError(f"{name}: {line.strip()}; see {log_path}")
    return log


def read_values(log, names):
    """Values echoed as 'name = number'; a missing or garbled one raises."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not hits:
            raise SimulationError(f"value {name} was not printed")
        text = hits[-1]
        if not re.fullmatch(NUMBER, text):
            raise SimulationError(f"value {name} is not a number: {text!r}")
        values[name] = float(text)
    return values


def read_table(path, columns):
    """A wrdata file: rows of x,y pairs; returns the columns asked for, by index."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise SimulationError(f"garbled line in {path}: {line!r}") from None
    if not rows:
        raise SimulationError(f"empty data file {path}")
    width = len(rows[0])
    if any(len(r) != width for r in rows) or max(columns) >= width:
        raise SimulationError(f"ragged or narrow data in {path}")
    return [[r[c] for r in rows] for c in columns]


def emit(bench, name, value):
    """Prints a figure as signoff reads it; bench names the figure's group only."""
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"{bench}.{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)
