"""Large decks on the kit's transistor models.

Each sky130 MOSFET is a subcircuit whose binned .model cards sit inside it, and
ngspice copies every card into every instance and looks models up by a linear
search. A deck of 1,500 devices then takes 40 s and 1.6 GB to expand, and the
whole macro several minutes and gigabytes. The only instance parameter that
the cards read is swx_nrds, a function of nf and w, so the cards can be moved
out to global scope, one set for each value of swx_nrds that the deck uses,
with the number in place of the parameter. Mismatch stays on the instance
line inside the subcircuit (delvto), so every instance still gets its own draw.
The special_* devices of the standard cells carry mismatch in their cards and
are left as the kit has them."""
import ast
import operator
import re
from pathlib import Path

from .spice import SimulationError

FLATTENED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
             "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
INCLUDE = r'^\.include\s+"?([^"\s]+)"?\s*$'
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    hit = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                       text.strip().lower())
    if hit is None:
        raise SimulationError(f"not a number: {text!r}")
    return float(hit.group(1)) * SUFFIX.get(hit.group(2) or "", 1.0)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Arithmetic of numbers and the given names, as in a .param expression."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise SimulationError(f"cannot evaluate {expression!r}")
    return walk(ast.parse(expression, mode="eval"))


def join_lines(text):
    """Continuation lines joined to the last line that is not a comment, as
    ngspice reads them; comments are dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.lstrip()
        if stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(raw)
    return lines


class Device:
    def __init__(self, name, head, params, instance, cards):
        self.name = name
        self.head = head
        self.params = params
        self.instance = instance
        self.cards = cards
        bases = {card.split()[1].rsplit(".", 1)[0] for card in cards}
        if len(bases) != 1:
            raise SimulationError(f"{name}: model cards of more than one base name")
        self.base = bases.pop()
        found = re.search(r"swx_nrds\s*=\s*\{([^}]*)\}", " ".join(params))
        if found is None:
            raise SimulationError(f"{name}: no swx_nrds")
        self.nrds = found.group(1)
        defaults = {}
        for line in params:
            for key, value in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)(?=\s|$)", line):
                defaults[key.lower()] = float(value)
        self.defaults = defaults
        for card in cards:
            refs = {name.lower() for expr in re.findall(r"\{([^}]*)\}", card)
                    for name in re.findall(r"[A-Za-z_]\w*", expr)}
            local = refs & ({"l", "w", "nf", "mult", "swx_vth"} | set(defaults))
            if local - {"swx_nrds"}:
                raise SimulationError(f"{name}: a model card reads {sorted(local)}")


def read_devices(models_text):
    devices = {}
    kept = []
    current = None
    for line in join_lines(models_text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in FLATTENED:
            current = {"name": words[1], "head": line, "params": [], "instance": None, "cards": []}
            continue
        if current is not None:
            if words and words[0].lower() == ".ends":
                devices[current["name"]] = Device(current["name"], current["head"], current["params"],
                                                  current["instance"], current["cards"])
                current = None
            elif words and words[0].lower() == ".param":
                current["params"].append(line)
            elif words and words[0].lower() == ".model":
                current["cards"].append(line)
            elif words and words[0][0] in "mM":
                current["instance"] = line
            elif words:
                raise SimulationError(f"{current['name']}: unexpected line {line[:60]!r}")
            continue
        kept.append(line)
    missing = set(FLATTENED) - set(devices)
    if missing:
        raise SimulationError(f"devices {sorted(missing)} are not in the model file")
    return devices, kept


def kit_device(model):
    """The kit's device of a model named on an instance line, flattened or not."""
    return re.sub(r"__flat\d+$", "", model)


class Flattener:
    def __init__(self, models_text):
        self.devices, self.kept = read_devices(models_text)
        self.variants = {}
        self.geometries = {}

    def variant(self, device, words):
        values = dict(device.defaults)
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                if key.lower() in ("w", "nf", "l"):
                    values[key.lower()] = spice_number(value)
        nrds = evaluate(device.nrds, {"nf": values.get("nf", 1.0), "w": values["w"]})
        key = (device.name, f"{nrds:.12g}")
        if key not in self.variants:
            self.variants[key] = f"{device.name}__flat{len(self.variants)}"
        self.geometries.setdefault(key, set()).add((values["l"], values["w"], values.get("nf", 1.0)))
        return self.variants[key]

    def rewrite(self, netlist):
        out = []
        for line in join_lines(netlist):
            words = line.split()
            if words and words[0][:1] in "xX":
                names = [index for index, word in enumerate(words) if word in self.devices]
                if names:
                    index = names[-1]
                    words[index] = self.variant(self.devices[words[index]], words[index + 1:])
                    line = " ".join(words)
            out.append(line)
        return "\n".join(out) + "\n"

    def models(self, keep_devices=True, used_bins=False):
        """The variants' subcircuits and cards; with used_bins, only the cards
        whose bin holds a geometry that the rewritten netlists instantiate."""
        lines = list(self.kept) if keep_devices else []
        for key, variant in sorted(self.variants.items(), key=lambda item: item[1]):
            name, nrds = key
            device = self.devices[name]
            model = f"{variant}_model"
            lines.append(device.head.replace(name, variant, 1))
            lines += device.params
            lines.append(re.sub(rf"\s{re.escape(device.base)}\s", f" {model} ", device.instance, count=1))
            lines.append(f".ends {variant}")
            cards = device.cards
            if used_bins:
                cards = [card for card in cards if any(holds(card, *size) for size in self.geometries[key])]
                for size in self.geometries[key]:
                    if not any(holds(card, *size) for card in cards):
                        raise SimulationError(f"{name}: no model card bins l={size[0]:g} w={size[1]:g}")
            for card in cards:
                card = card.replace(f".model {device.base}.", f".model {model}.", 1)
                lines.append(card.replace("{swx_nrds}", nrds))
        return "\n".join(lines) + "\n"


# the kit's models_global sets .option scale=1.0u, so l and w on an instance are
# in microns and the cards' bin edges in metres
SCALE = 1e-6
# bin edges are kept inclusive on both sides, so a geometry on an edge keeps the
# cards on either side in the kit's order and ngspice picks the card it did
EDGE = 1e-9


def holds(card, l, w, nf):
    """Whether the card's bin may hold an instance of length l and width w (the
    whole width and the width of one finger are both tried); a card without
    its four edges is always kept."""
    edges = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{key}\s*=\s*(\S+)", card, re.IGNORECASE)
        if found is None:
            return True
        edges[key] = spice_number(found.group(1))

    def inside(value, low, high):
        return low * (1 - EDGE) <= value <= high * (1 + EDGE)
    widths = {w * SCALE, w / max(nf, 1.0) * SCALE}
    return inside(l * SCALE, edges["lmin"], edges["lmax"]) and \
        any(inside(width, edges["wmin"], edges["wmax"]) for width in widths)


SAE_GATES = ("sky130_fd_sc_hd__clkdlybuf4s50_1", "sky130_fd_sc_hd__o21a_4")


def subckts(library, names):
    """The named subcircuits of a library, each from its .subckt to its .ends."""
    found = {}
    current = None
    for line in library.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            current = words[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise SimulationError(f"{current} has no .ends")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the library lacks {missing}")
    return "\n".join(line for name in names for line in found[name]) + "\n"


def flattened_files(header, netlists, workdir):
    """Writes the flattened models and standard-cell library to workdir; returns
    ({included path: its replacement}, [rewritten netlists])."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    includes = re.findall(INCLUDE, header, re.MULTILINE)
    fets = [path for path in includes if path.endswith("models_fet.spice")]
    if len(fets) != 1:
        raise SimulationError("the header does not include exactly one models_fet.spice")
    original = Path(fets[0]).read_text()
    flattener = Flattener(original)
    rewritten = [flattener.rewrite(text) for text in netlists]
    # the cards that the netlists alone need, for decks of the leaf cells only,
    # which then skip the kit's 2 MB and the standard cells' variants
    (workdir / "models_fet_cells.spice").write_text(flattener.models(keep_devices=False, used_bins=True))
    replacements = {}
    for index, path in enumerate(p for p in includes if p.endswith("sky130_fd_sc_hd.spice")):
        library = Path(path).read_text()
        # the sense-enable gates, for offset decks that are otherwise leaf decks
        if index == 0:
            (workdir / "sae_gates.spice").write_text(flattener.rewrite(subckts(library, SAE_GATES)))
            (workdir / "models_fet_sae.spice").write_text(flattener.models(keep_devices=False, used_bins=True))
        target = workdir / f"library{index}.spice"
        target.write_text(flattener.rewrite(library))
        replacements[path] = str(target)
    # the kit's own subcircuits stay, for any line that names them directly
    models = workdir / "models_fet_flat.spice"
    models.write_text(original + "\n" + flattener.models(keep_devices=False))
    replacements[fets[0]] = str(models)
    return replacements, rewritten


def replace_includes(header, replacements):
    out = []
    for line in header.splitlines():
        found = re.match(INCLUDE, line)
        if found and found.group(1) in replacements:
            line = f".include {replacements[found.group(1)]}"
        out.append(line)
    return "\n".join(out) + "\n"


def leaf_header(header, replacements, sae_gates=False):
    """A flattened header for decks of the leaf cells alone: the cells' own
    model cards, and neither the standard-cell library nor the kit's special
    devices (a third of each load of a threshold deck, which none of the
    leaves uses). sae_gates adds the sense-enable gates and their cards."""
    out = []
    for line in header.splitlines():
        found = re.match(INCLUDE, line)
        if found and found.group(1).endswith(("sky130_fd_sc_hd.spice", "specialized_cells.spice")):
            continue
        if found and found.group(1).endswith("models_fet.spice"):
            folder = Path(replacements[found.group(1)]).parent
            if sae_gates:
                if not (folder / "sae_gates.spice").is_file():
                    raise SimulationError("no sense-enable gates: the header lacks the standard cells")
                line = f".include {folder / 'models_fet_sae.spice'}\n.include {folder / 'sae_gates.spice'}"
            else:
                line = f".include {folder / 'models_fet_cells.spice'}"
        out.append(line)
    return "\n".join(out) + "\n"


def flatten(header, netlists, workdir):
    """The header and netlists of a deck with the kit's MOSFET cards moved out
    of their subcircuits; returns (header, [netlists])."""
    replacements, rewritten = flattened_files(header, netlists, workdir)
    return replace_includes(header, replacements), rewritten
