import ast
import math
import operator
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import FescueError, message
from ..pdk import kit_root

DEVICES = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po")
TEMPERATURES = (-40, 27, 125)
REFERENCE = 27
WIDTH_UM = 0.69
LENGTH_UM = 10
# ngspice's tnom for a model card that names none
DEFAULT_TNOM = 27
# The high_po head has no coefficient in the kit and is 8 % of a 0.69 x 10 um segment, so the
# segment's ratio sits up to 0.5 % inside the body's at 125 C. 1 % keeps twice that margin and is
# well below what a dropped coefficient costs at 125 C, 6 % for high_po and 22 % for xhigh_po.
TOLERANCE = 0.01
KNOWN_MISSES = {
    "sky130_fd_pr__res_xhigh_po": "finding R3 of the design review, listed miss misses:res_xhigh_po_tc",
}

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# RANGES
# The temperatures of the kit's corners in signoff/*.limits.toml
TEMPERATURE_C = (-40.0, 125.0)


def temperatures_within(temps):
    if len(temps) == 0:
        raise FescueError("no temperature was given to simulate the resistor at")
    low, high = TEMPERATURE_C
    outside = [f"{temperature:g}" for temperature in temps if not low <= temperature <= high]
    if outside:
        raise FescueError(f"temperature {', '.join(outside)} C is outside {low:g} to {high:g} C, the kit's corners")
    return temps


# KIT STATEMENTS

@dataclass(frozen=True)
class Statement:
    path: Path
    pieces: tuple

    @property
    def line(self):
        return self.pieces[0][0]

    @property
    def text(self):
        return " ".join(text for _, text in self.pieces)

    @property
    def words(self):
        return self.text.split()

    def line_of(self, name):
        for number, text in self.pieces:
            if re.search(rf"(?<!\w){re.escape(name)}\s*=", text, re.IGNORECASE):
                return number
        return self.line

    def where(self, number=None):
        return f"{self.path}:{number or self.line}"


def statements(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise FescueError(f"{path}: cannot read the model file ({error.strerror})") from None
    found = []
    for number, raw in enumerate(lines, 1):
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise FescueError(f"{path}:{number}: continuation line with nothing to continue")
            last = found[-1]
            found[-1] = Statement(path, last.pieces + ((number, text[1:].strip()),))
        else:
            found.append(Statement(path, ((number, text),)))
    return found


def assignments(statement, text):
    """Splits 'a = {x + y} b = 2' into pairs, reading an '=' only outside braces and parentheses."""
    depth, level = 0, []
    for character in text:
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        level.append(depth)
    matches = [match for match in re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", text) if level[match.start()] == 0]
    if depth != 0 or not matches or text[:matches[0].start()].strip():
        raise FescueError(f"{statement.where()}: cannot read the line as name = value pairs: {statement.text}")
    pairs = []
    for match, following in zip(matches, matches[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise FescueError(f"{statement.where(statement.line_of(match[1]))}: {match[1]} has no value")
        pairs.append((match[1].lower(), value))
    return pairs


# EXPRESSIONS

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w.])", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def nominal(mean, *spread):
    return mean


def one_sigma(mean, deviation, sigmas=1.0):
    """AGAUSS(mean, deviation, sigmas) one sigma above its mean: the deviation is given at that many sigmas."""
    return mean + deviation / sigmas


FUNCTIONS = {"abs": abs, "min": min, "max": max, "sqrt": math.sqrt, "exp": math.exp, "log": math.log,
             "gauss": nominal, "agauss": nominal}


class Scope:
    def __init__(self, definitions, outer=None, functions=FUNCTIONS):
        self.definitions = definitions
        self.outer = outer
        self.functions = functions

    def find(self, name):
        if name in self.definitions:
            return self.definitions[name], self
        if self.outer is not None:
            return self.outer.find(name)
        return None, None

    def value(self, expression, statement, chain=()):
        text = NUMBER.sub(lambda match: repr(float(match[1]) * SCALES[match[2].lower()]),
                          expression.replace("{", "(").replace("}", ")"))
        try:
            tree = ast.parse(text.strip().strip("'\""), mode="eval")
            return float(self.evaluate(tree.body, statement, chain))
        except FescueError:
            raise
        except (SyntaxError, ValueError, TypeError, ArithmeticError) as error:
            raise FescueError(f"{statement.where()}: cannot evaluate '{expression}' ({error})") from None

    def evaluate(self, node, statement, chain):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.evaluate(node.left, statement, chain),
                                            self.evaluate(node.right, statement, chain))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.evaluate(node.operand, statement, chain))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in self.functions:
            return self.functions[node.func.id.lower()](*(self.evaluate(argument, statement, chain)
                                                     for argument in node.args))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in chain:
                raise FescueError(f"{statement.where()}: parameter {name} is defined through itself")
            definition, scope = self.find(name)
            if definition is None:
                raise FescueError(f"{statement.where()}: parameter {name} is not defined in the corner's files")
            expression, source = definition
            return scope.value(expression, source, chain + (name,))
        raise FescueError(f"{statement.where()}: cannot evaluate '{ast.unparse(node)}' in {statement.text}")


def definitions(found, into):
    for statement in found:
        body = re.sub(r"^\.param\b", "", statement.text, flags=re.IGNORECASE)
        for name, value in assignments(statement, body):
            into[name] = (value, statement)
    return into


# CORNER SECTION

@dataclass(frozen=True)
class Section:
    library: Path
    corner: str
    files: tuple
    scope: Scope

    def subcircuit(self, name):
        for path, found in self.files:
            start = next((index for index, statement in enumerate(found)
                          if statement.words[0].lower() == ".subckt" and len(statement.words) > 1
                          and statement.words[1].lower() == name.lower()), None)
            if start is None:
                continue
            for index in range(start + 1, len(found)):
                if found[index].words[0].lower() == ".ends":
                    return found[start:index + 1]
            raise FescueError(f"{found[start].where()}: subcircuit {name} has no .ends")
        return None

    def subcircuit_names(self):
        return [statement.words[1] for _, found in self.files for statement in found
                if statement.words[0].lower() == ".subckt" and len(statement.words) > 1]


def top_level(found):
    depth = 0
    for statement in found:
        keyword = statement.words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            yield statement


def gather(path, library, corner, files):
    path = Path(os.path.normpath(path))
    if any(path == known for known, _ in files):
        return
    if not path.is_file():
        raise FescueError(f"{path}: model file missing (section '{corner}' of {library} loads it)")
    found = statements(path)
    files.append((path, found))
    for statement in found:
        if statement.words[0].lower() == ".include":
            if len(statement.words) != 2:
                raise FescueError(f"{statement.where()}: cannot read the include line: {statement.text}")
            gather(path.parent / statement.words[1].strip("'\""), library, corner, files)


def section(kit="sky130A", corner="tt"):
    library = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FescueError(f"{library}: no such file, so the kit has no combined model library")
    inside, seen, includes, own = False, False, [], []
    for statement in statements(library):
        words = statement.words
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == corner.lower()
            seen = seen or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".include":
            if len(words) != 2:
                raise FescueError(f"{statement.where()}: cannot read the include line: {statement.text}")
            includes.append(library.parent / words[1].strip("'\""))
        elif inside and keyword == ".param":
            own.append(statement)
    if not seen:
        raise FescueError(f"{library}: no section '{corner}'")
    files = []
    for path in includes:
        gather(path, library, corner, files)
    shared = definitions(own, {})
    for _, found in files:
        definitions((statement for statement in top_level(found)
                     if statement.words[0].lower() == ".param"), shared)
    return Section(library, corner, tuple(files), Scope(shared))


# DECLARED COEFFICIENTS

@dataclass(frozen=True)
class Coefficients:
    device: str
    model: str
    tc1: float
    tc2: float
    tnom: float
    path: Path
    line: int
    voltage_dependent: bool

    def factor(self, temperature):
        step = temperature - self.tnom
        return 1 + self.tc1 * step + self.tc2 * step ** 2

    def ratio(self, temperature, reference=REFERENCE):
        return self.factor(temperature) / self.factor(reference)


def declared(device, kit="sky130A", corner="tt"):
    found = section(kit, corner)
    block = found.subcircuit(device)
    if block is None:
        raise FescueError(f"kit {kit} has no subcircuit {device} in section '{corner}' of {found.library}")
    body = next((statement for statement in block[1:-1] if statement.words[0].lower() == "rbody"), None)
    if body is None or len(body.words) < 4:
        raise FescueError(f"{block[0].where()}: subcircuit {device} has no body resistor rbody with a model")
    model = body.words[3]
    card = next((statement for statement in block[1:-1] if statement.words[0].lower() == ".model"
                 and len(statement.words) > 1 and statement.words[1].lower() == model.lower()), None)
    if card is None:
        raise FescueError(f"{body.where()}: the body resistor's model {model} is not in subcircuit {device}")
    match = re.match(r"\.model\s+\S+\s+(\w+)\s*(.*)$", card.text, re.IGNORECASE)
    if match is None or match[1].lower() != "r":
        raise FescueError(f"{card.where()}: model {model} is not a resistor model: {card.text}")
    text = match[2].strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    values = dict(assignments(card, text))
    local = Scope(definitions((statement for statement in block[1:-1]
                               if statement.words[0].lower() == ".param"), {}), found.scope)
    tc1 = local.value(values["tc1"], card) if "tc1" in values else 0.0
    tc2 = local.value(values["tc2"], card) if "tc2" in values else 0.0
    tnom_text = values.get("tnom", values.get("tref"))
    tnom = local.value(tnom_text, card) if tnom_text is not None else float(DEFAULT_TNOM)
    # ngspice turns a resistor whose value reads a node voltage into a behavioural source,
    # and that source drops the model's tc1 and tc2.
    depends = re.search(r"(?<!\w)v\s*\(", body.text, re.IGNORECASE) is not None
    return Coefficients(device, model, tc1, tc2, tnom, card.path, card.line_of("tc1"), depends)


# MISMATCH
class Spread:
    """Parameters of a kit subcircuit at drawn sizes, at their nominal values and with the
    subcircuit's own mismatch draws one sigma up."""

    def __init__(self, device, kit="sky130A", corner="tt"):
        found = section(kit, corner)
        block = found.subcircuit(device)
        if block is None:
            raise FescueError(f"kit {kit} has no subcircuit {device} in section '{corner}' of {found.library}")
        self.device = device
        self.statement = block[0]
        self.outer = found.scope
        self.local = definitions((statement for statement in block[1:-1]
                                  if statement.words[0].lower() == ".param"), {})

    def value(self, name, sigma, **sizes):
        if name.lower() not in self.local:
            raise FescueError(f"{self.statement.where()}: subcircuit {self.device} has no parameter {name}")
        # The library leaves MC_MM_SWITCH at 0; a mismatch run sets it to 1
        drawn = {key.lower(): (repr(float(size)), self.statement) for key, size in {"mult": 1, **sizes}.items()}
        switch = {"mc_mm_switch": ("1" if sigma else "0", self.statement)}
        scope = Scope({**self.local, **drawn, **switch}, self.outer,
                      {**FUNCTIONS, "agauss": one_sigma} if sigma else FUNCTIONS)
        return scope.value(name, self.statement)

    def relative(self, name, **sizes):
        """One sigma of the parameter over its nominal value."""
        base = self.value(name, 0, **sizes)
        if not (math.isfinite(base) and base > 0):
            raise FescueError(f"{self.statement.where()}: {name} of {self.device} is {base!r}, not a positive value")
        return self.value(name, 1, **sizes) / base - 1


# NGSPICE RUN

def variants(found, device):
    """The kit's fixed-width subcircuits of a resistor device, by drawn width."""
    offered = {}
    for candidate in found.subcircuit_names():
        match = re.fullmatch(rf"{re.escape(device)}_(\d+)p(\d+)", candidate, re.IGNORECASE)
        if match:
            offered[float(f"{match[1]}.{match[2]}")] = candidate
    return dict(sorted(offered.items()))


def widths(device, kit="sky130A", corner="tt"):
    found = section(kit, corner)
    offered = variants(found, device)
    if not offered:
        raise FescueError(f"section '{corner}' of {found.library} has no fixed-width subcircuit of {device}")
    return list(offered)


def variant(found, device, width_um):
    name = f"{device}_{width_um:.2f}".replace(".", "p")
    if found.subcircuit(name) is None:
        offered = ", ".join(candidate[len(device) + 1:] for candidate in variants(found, device).values()) or "none"
        raise FescueError(f"section '{found.corner}' of {found.library} has no subcircuit {name} "
                          f"(widths of {device}: {offered})")
    return name


def deck(library, corner, name, length_um, temps):
    steps = " ".join(f"{temperature:g}" for temperature in temps)
    return "\n".join([
        f"* {name} l={length_um:g} over temperature",
        f".lib {library} {corner}",
        "vsense top 0 1",
        f"xresistor top 0 0 {name} l={length_um:g}",
        ".control",
        "set num_threads=1",
        f"foreach t {steps}",
        "  option temp=$t",
        "  op",
        "  let resistance = v(top)/abs(i(vsense))",
        "  echo temperature $t",
        "  print resistance",
        "end",
        ".endc",
        ".end",
        "",
    ])


def resistances(text, temps):
    found, current = {}, None
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*temperature\s+({FLOAT})\s*", line)
        if match:
            current = float(match[1])
            continue
        match = re.fullmatch(rf"\s*resistance\s*=\s*({FLOAT})\s*", line)
        if match and current is not None:
            found[current] = float(match[1])
            current = None
    missing = [f"{temperature:g}" for temperature in temps if float(temperature) not in found]
    if missing:
        raise FescueError(f"ngspice printed no resistance at {', '.join(missing)} C")
    bad = [f"{temperature:g}" for temperature in temps
           if not (math.isfinite(found[float(temperature)]) and found[float(temperature)] > 0)]
    if bad:
        raise FescueError(f"ngspice printed a resistance that is not a positive number at {', '.join(bad)} C")
    return {temperature: found[float(temperature)] for temperature in temps}


def run(folder, text, spinit, temps, read=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "resistor.sp").write_text(text)
    # The kit asks for its spinit as .spiceinit in the folder where ngspice runs.
    if spinit.is_file():
        shutil.copyfile(spinit, folder / ".spiceinit")
    try:
        result = subprocess.run(["ngspice", "-b", "resistor.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    except subprocess.TimeoutExpired:
        raise FescueError(f"{folder}: ngspice did not finish in 120 s") from None
    log = result.stdout + result.stderr
    (folder / "resistor.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise FescueError(f"{folder}: ngspice stopped with exit code {result.returncode}:\n{tail}")
    try:
        return (read or resistances)(log, temps)
    except FescueError as error:
        raise FescueError(f"{folder / 'resistor.log'}: {error}") from None


def simulated(device, width_um=WIDTH_UM, length_um=LENGTH_UM, temps=TEMPERATURES, corner="tt",
              run_folder=None, kit="sky130A"):
    temperatures_within(temps)
    if shutil.which("ngspice") is None:
        raise FescueError("ngspice is not on PATH")
    found = section(kit, corner)
    text = deck(found.library, corner, variant(found, device, width_um), length_um, temps)
    spinit = found.library.parent / "spinit"
    if run_folder is not None:
        return run(Path(run_folder), text, spinit, temps)
    with tempfile.TemporaryDirectory(prefix="resistors-") as folder:
        return run(Path(folder), text, spinit, temps)


# SEGMENTS OF SEVERAL SIZES
def segments_deck(library, corner, names):
    lines = [f"* resistor segments at {REFERENCE} C", f".lib {library} {corner}", f".temp {REFERENCE}"]
    for index, (name, length_um) in enumerate(names, 1):
        lines += [f"vsense{index} top{index} 0 1", f"xresistor{index} top{index} 0 0 {name} l={length_um:g}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(1, len(names) + 1):
        lines += [f"let resistance{index} = v(top{index})/abs(i(vsense{index}))",
                  f'echo "segment {index} = $&resistance{index}"']
    return "\n".join(lines + [".endc", ".end", ""])


def segment_resistances(text, count):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*segment\s+(\d+)\s*=\s*({FLOAT})\s*", line)
        if match:
            found[int(match[1])] = float(match[2])
    missing = [str(index) for index in range(1, count + 1) if index not in found]
    if missing:
        raise FescueError(f"ngspice printed no resistance for segment {', '.join(missing)}")
    bad = [str(index) for index in range(1, count + 1) if not (math.isfinite(found[index]) and found[index] > 0)]
    if bad:
        raise FescueError(f"ngspice printed a resistance that is not a positive number for segment {', '.join(bad)}")
    return [found[index] for index in range(1, count + 1)]


def segments(device, pieces, corner="tt", kit="sky130A"):
    """The resistance of a segment of each (width, length) at 27 C, all from one ngspice run."""
    if not pieces:
        raise FescueError(f"no segment of {device} was given to simulate")
    short = [f"{width:g} x {length:g} um" for width, length in pieces if not length > 0]
    if short:
        raise FescueError(f"{device} segment {', '.join(short)} has no length")
    if shutil.which("ngspice") is None:
        raise FescueError("ngspice is not on PATH")
    found = section(kit, corner)
    names = [(variant(found, device, width), length) for width, length in pieces]
    text = segments_deck(found.library, corner, names)
    spinit = found.library.parent / "spinit"
    with tempfile.TemporaryDirectory(prefix="resistors-") as folder:
        values = run(Path(folder), text, spinit, (), lambda log, _: segment_resistances(log, len(names)))
    return dict(zip(pieces, values))


# COMPARISON

@dataclass(frozen=True)
class Row:
    temperature: float
    resistance: float
    declared: float
    simulated: float
    agrees: bool


def agrees(declared_ratio, simulated_ratio, tolerance=TOLERANCE):
    return abs(simulated_ratio - declared_ratio) <= tolerance * abs(declared_ratio)


def compare(device, width_um=WIDTH_UM, length_um=LENGTH_UM, temps=TEMPERATURES, corner="tt",
            tolerance=TOLERANCE, run_folder=None, kit="sky130A"):
    temperatures_within(temps)
    coefficients = declared(device, kit, corner)
    steps = tuple(temps) if REFERENCE in temps else (*temps, REFERENCE)
    values = simulated(device, width_um, length_um, steps, corner, run_folder, kit)
    rows = []
    for temperature in temps:
        ratio = values[temperature] / values[REFERENCE]
        rows.append(Row(temperature, values[temperature], coefficients.ratio(temperature), ratio,
                        agrees(coefficients.ratio(temperature), ratio, tolerance)))
    return tuple(rows)


# TABLE

def table(coefficients, rows, root):
    try:
        where = coefficients.path.relative_to(root)
    except ValueError:
        where = coefficients.path
    declared_text = (f"tc1 = {coefficients.tc1:.3e} /K, tc2 = {coefficients.tc2:.3e} /K2, "
                     f"tnom = {coefficients.tnom:g} C")
    lines = [f"{coefficients.device}, w = {WIDTH_UM:g} um, l = {LENGTH_UM:g} um, tt",
             f"  declared {declared_text} ({where}:{coefficients.line})",
             f"  {'T (C)':>6}  {'declared':>9}  {'simulated':>9}  agree"]
    for row in rows:
        lines.append(f"  {row.temperature:>6g}  {row.declared:>9.4f}  {row.simulated:>9.4f}  "
                     f"{'yes' if row.agrees else 'no'}")
    return "\n".join(lines)


def main(argv=None):
    if argv:
        print("usage: python -m fescue_sizer.lut.resistors", file=sys.stderr)
        return 2
    status = 0
    try:
        root = kit_root()
        for device in DEVICES:
            coefficients = declared(device)
            rows = compare(device)
            print(table(coefficients, rows, root))
            if all(row.agrees for row in rows):
                print(f"  ngspice applies the declared coefficient within {TOLERANCE:.0%}")
            elif device in KNOWN_MISSES:
                cause = " because the body's value reads a node voltage" if coefficients.voltage_dependent else ""
                print(f"  ngspice drops the declared coefficient{cause}: {KNOWN_MISSES[device]}")
            else:
                print(f"  ngspice departs from the declared coefficient by more than {TOLERANCE:.0%}, "
                      "which no finding explains")
                status = 1
            print()
    except (FescueError, OSError) as error:
        print(message(error), file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
