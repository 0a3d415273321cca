"""Real-number model bench: block runs, the model against the transistor row, and the model's linearity."""

import ast
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, post
from .measure import MeasureError
from .waveform import Waveforms, sample_decisions

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODES = 255
SIGNATURE_RANGE = measure.DECISIONS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w.])", re.I)

# CDS network nodes (schematic) and integrator core nodes (extracted or schematic)
SUM, CDS_INN = "sum", "amp_inn"
ISLAND = {"amp_inn", "ci_in"}
CORE_OUTPUT = {"vint", "amp_out"}
PLATES = {"cs_in", "cr_in", "ci1_out", "ci2_out"}

# error lines of an ngspice log
SPICE_ERRORS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|could not find a valid modelname|unknown subckt", re.I | re.M)


class BenchError(MeasureError):
    """A simulation failed or gave no usable figure."""


# SPICE text

def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise BenchError(f"{word!r} is not a number")
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def assignments(text):
    """name = value pairs of a .param line or an instance, values kept as text."""
    pairs, depth, quoted, start, name = {}, 0, False, None, None
    index = 0
    while index < len(text):
        char = text[index]
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        elif not quoted and depth == 0:
            match = re.match(r"([A-Za-z_]\w*)\s*=(?!=)", text[index:])
            if match and (index == 0 or not re.match(r"[\w.]", text[index - 1])):
                if name is not None:
                    pairs[name] = text[start:index].strip()
                name = match[1].lower()
                index += match.end()
                start = index
                continue
        index += 1
    if name is not None:
        pairs[name] = text[start:].strip()
    return pairs


class Scope:
    """Parameter expressions, evaluated on demand; names are case-insensitive."""

    FUNCTIONS = {
        "gauss": lambda *args: 0.0,
        "agauss": lambda *args: 0.0,
        "sqrt": math.sqrt,
        "abs": abs,
        "exp": math.exp,
        "min": min,
        "max": max,
    }

    def __init__(self, expressions, parent=None):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.parent = parent
        self.values = {}
        self.busy = set()

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise BenchError(f"the kit defines no parameter {name}")
            return self.parent[name]
        if name in self.busy:
            raise BenchError(f"parameter {name} refers to itself")
        self.busy.add(name)
        value = self.evaluate(self.expressions[name])
        self.busy.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text):
        expression = text.strip().replace("{", "(").replace("}", ")").replace("'", " ")
        expression = SUFFIXED.sub(lambda match: f"({match[1]}*{SUFFIXES[match[2].lower()]!r})", expression)
        try:
            tree = ast.parse(expression.strip(), mode="eval")
        except SyntaxError:
            raise BenchError(f"can't read the expression {text!r}") from None
        return float(self._node(tree.body, text))

    def _node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = self._node(node.operand, text)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left, text), self._node(node.right, text)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in self.FUNCTIONS:
            return self.FUNCTIONS[node.func.id.lower()](*(self._node(argument, text) for argument in node.args))
        raise BenchError(f"can't evaluate {ast.dump(node)[:60]} in {text!r}")


class Kit:
    """The kit's parameters and its MIM capacitor subcircuit, as the header includes them."""

    def __init__(self, header):
        self.expressions, self.mim = {}, None
        self._visit(Path(header), set())
        if self.mim is None:
            raise BenchError(f"the files that {header} includes define no {MIM}")
        self.scope = Scope(self.expressions)

    def _visit(self, path, seen):
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.exists():
            raise BenchError(f"{path} is missing")
        inside = None
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                self._visit(path.parent / words[1].strip("\"'"), seen)
            elif keyword == ".subckt":
                inside = words[1].lower()
                if inside == MIM:
                    self.mim = {"header": line, "body": []}
            elif keyword == ".ends":
                inside = None
            elif inside == MIM:
                self.mim["body"].append(line)
            elif keyword == ".param" and inside is None:
                self.expressions.update(assignments(line[len(".param"):]))

    def mim_farad(self, parameters):
        """Capacitance of one MIM instance, from its w, l and any m."""
        header = self.mim["header"]
        first = re.search(r"\s[A-Za-z_]\w*\s*=", header)
        defaults = assignments(header[first.start():]) if first else {}
        given = {name.lower(): value for name, value in parameters.items()}
        multiplier = spice_number(given.pop("m")) if "m" in given else 1.0
        local = Scope({**defaults, **given}, self.scope)
        total = 0.0
        for line in self.mim["body"]:
            words = line.split()
            if words[0].lower() == ".param":
                local.expressions.update(assignments(line[len(".param"):]))
            elif words[0].lower().startswith("c"):
                rest = line.split(None, 3)[3]
                value = re.match(r"(?:c\s*=\s*)?(\{[^}]*\}|'[^']*'|\S+)", rest, re.I)[1]
                total += local.evaluate(value)
        if not total > 0:
            raise BenchError(f"the kit's {MIM} gives {total} F for {parameters}")
        return multiplier * total


def subcircuit(text, name):
    """The element lines of one subcircuit of a netlist."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name
        elif keyword == ".ends":
            if inside:
                return lines
            inside = False
        elif inside:
            lines.append(line)
    raise BenchError(f"the netlist holds no complete subcircuit {name}")


def capacitors(lines, kit):
    """(node, node, farad) of every MIM instance and every plain capacitor."""
    found = []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        lowered = [word.lower() for word in words]
        if first.startswith("x") and MIM in lowered:
            index = lowered.index(MIM)
            if index != 3:
                raise BenchError(f"a MIM instance needs two nodes: {line}")
            parameters = assignments(" ".join(words[index + 1:]))
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"a MIM instance without w or l: {line}")
            found.append((lowered[1], lowered[2], kit.mim_farad(parameters)))
        elif first.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"a capacitor without a value: {line}")
            value = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
            found.append((lowered[1], lowered[2], spice_number(value)))
    return found


def linked(found, group, other):
    """Capacitance between two groups of nodes."""
    return sum(farad for a, b, farad in found if (a in group and b in other) or (b in group and a in other))


def grounded(found, group, known):
    """Capacitance from a group of nodes to every node outside it and outside known."""
    return sum(farad for a, b, farad in found
               if (a in group and b not in group | known) or (b in group and a not in group | known))


def _require(values, names, cell):
    for name in names:
        if not values[name] > 0:
            raise BenchError(f"the {cell} netlist gives no capacitor {name}")
    return values


def cds_parameters(netlist_text, kit):
    """C1, C2, C_T, Cos and the two islands' parasitics of the CDS network."""
    found = capacitors(subcircuit(netlist_text, "cds_network"), kit)
    plates = {"c1_in", "c2_out", "ct_in", CDS_INN}
    values = {
        "c1": linked(found, {SUM}, {"c1_in"}),
        "c2": linked(found, {SUM}, {"c2_out"}),
        "c_t": linked(found, {SUM}, {"ct_in"}),
        "c_os": linked(found, {SUM}, {CDS_INN}),
        "c_sum": grounded(found, {SUM}, plates),
        "c_inn_a": grounded(found, {CDS_INN}, {SUM}),
    }
    return _require(values, ("c1", "c2", "c_t", "c_os"), "cds_network")


def core_parameters(netlist_text, kit):
    """Cs, Cr, the Cint halves and the summing node's parasitics of the integrator core.

    In phase 2 the summing node and Cint's inner plate are one node, so
    capacitance from either counts. What couples that plate to VINT holds its
    charge like Cint, while what couples the summing node itself to VINT is
    emptied by the unity-gain switch in every phase 1.
    """
    found = capacitors(subcircuit(netlist_text, "integrator_core"), kit)
    values = {
        "c_s": linked(found, ISLAND, {"cs_in"}),
        "c_r": linked(found, ISLAND, {"cr_in"}),
        "c_int1": linked(found, ISLAND, {"ci1_out"}) + linked(found, {"ci_in"}, CORE_OUTPUT),
        "c_int2": linked(found, ISLAND, {"ci2_out"}),
        "c_fb": linked(found, {"amp_inn"}, CORE_OUTPUT),
        "c_inn_b": grounded(found, ISLAND, PLATES | CORE_OUTPUT),
    }
    return _require(values, ("c_s", "c_r", "c_int1", "c_int2"), "integrator_core")


# figures of the analyses

def printed(text):
    """Scalars printed as "name = value", the last of each name."""
    return post._printed(text)


def figure(values, name, source):
    if name not in values:
        raise BenchError(f"{source} printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BenchError(f"{source} printed {name} = {value}")
    return value


def linearity(edges):
    """DNL and INL of every code from the code edges, against the end-point line, in its LSB.

    edges maps each code from 1 to 255 to the input at which the code is
    first reached. Code k is as wide as the step from edge k to edge k + 1.
    """
    if edges is None or sorted(edges) != list(range(1, CODES + 1)):
        raise MeasureError(f"the transfer needs the edges of codes 1 to {CODES}")
    values = [edges[code] for code in range(1, CODES + 1)]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a code edge is not a number")
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the code edges do not rise from code 1 to code 255")
    inl = [(value - values[0]) / lsb - index for index, value in enumerate(values)]
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(values, values[1:])]

    # best-fit line through the edges, for comparison
    count = len(values)
    mean_index, mean_value = (count - 1) / 2, sum(values) / count
    slope = sum((index - mean_index) * (value - mean_value) for index, value in enumerate(values))
    slope /= sum((index - mean_index) ** 2 for index in range(count))
    fit = [(value - mean_value) / slope - (index - mean_index) for index, value in enumerate(values)]
    return {
        "lsb_v": lsb,
        "inl": inl,
        "dnl": dnl,
        "inl_lsb": max(abs(value) for value in inl),
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_fit_lsb": max(abs(value) for value in fit),
    }


def signature_error(model, transistor):
    """Counts between the model's signature and the transistors'."""
    for name, value in (("model", model), ("transistor", transistor)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise MeasureError(f"the {name} signature {value!r} is not a whole count")
        if abs(value) > SIGNATURE_RANGE or value % 2 == 0:
            raise MeasureError(f"the {name} signature {value} can't come from {SIGNATURE_RANGE} decisions")
    return abs(model - transistor)


def model_output(text):
    """Results that the model's testbench printed: figures, the bitstream and the code edges."""
    if re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError("the model's testbench failed: " + re.search(r"^\s*error.*$", text, re.I | re.M)[0].strip())
    results = {"edges": {}}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "edge":
            results["edges"][int(words[1])] = spice_number(words[2])
        elif len(words) == 3 and words[1] == "=":
            results[words[0]] = words[2]
    return results


# simulations

class Simulation:
    """One ngspice run of one deck in its own folder."""

    def __init__(self, name, folder, deck):
        self.name, self.folder = name, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(deck)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=self.log, stderr=subprocess.STDOUT)

    def wait(self):
        status = self.process.wait()
        self.log.close()
        text = (self.folder / "run.log").read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice stopped with status {status} in the {self.name} run ({self.folder})")
        error = SPICE_ERRORS.search(text)
        if error:
            line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0]
            raise BenchError(f"the {self.name} run reports: {line.strip()}")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def flat_probes(lines, cell="integrator_core"):
    """Inner nets of an extracted cell, which is flat: xcore.xamplifier.tail becomes xcore.xamplifier_tail."""
    instances = [line.split()[0] for line in logical_lines("\n".join(lines))
                 if line.lower().startswith("x") and cell in line.lower().split()]
    if not instances:
        return lines
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, instances)) + r")\.(\w+(?:\.\w+)+)", re.I)
    return [pattern.sub(lambda match: f"{match[1]}.{match[2].replace('.', '_')}", line) for line in lines]


def block_deck(source, header, netlist, standard_cells=None):
    """A bench deck with its own includes and supply parameter replaced by the corner's."""
    lines = Path(source).read_text().split("\n")
    kept = [line for line in lines[1:]
            if not re.match(r"\s*\.include\b", line, re.I) and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    kept = flat_probes(kept)
    includes = [f".include {header}", f".include {netlist}"]
    if standard_cells:
        includes.append(f".include {standard_cells}")
    return "\n".join([lines[0], *includes, *kept]) + "\n"


def _expanded(path):
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            lines.extend(_expanded((path.parent / match[1].strip("\"'")).resolve()))
        else:
            lines.append(line)
    return lines


def transistor_deck(root, header, netlist, standard_cells, cosim):
    """The test-mode row deck, one row without offset, with the upper levels written in."""
    lines = _expanded(root / "benches" / "test_mode.sp")
    lines = [re.sub(r"^\.param\s+offset_mv\s*=.*$", ".param offset_mv=0", line, flags=re.I) for line in lines]
    lines = [line.replace("$ROOT/build/rtl/sequencer_cosim.vvp", cosim) for line in lines]
    includes = [f".include {header}", f".include {netlist}", f".include {standard_cells}"]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def transistor_row(folder):
    """Signature, residue and the 257 decisions of the transistor row."""
    figures = post.test_mode(folder)
    waves = Waveforms.read(folder / "test_mode.txt")
    level = max(waves["clk"]) / 2
    runs = waves.crossings("run", level, +1)
    if not runs:
        raise BenchError("RUN never rose in the transistor row")
    decisions, _ = sample_decisions(waves, level, runs[0], measure.DECISIONS)
    return int(figures["signature"]), figures["residue_mv"], "".join(str(bit) for bit in decisions)


def run_model(folder, parameters, mode):
    arguments = [f"+{name}={value:.9e}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", str(folder / "column_bench.vvp"), f"+mode={mode}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model stopped with status {result.returncode} in {mode} mode")
    return model_output(result.stdout)


def compile_model(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [root / "model" / "column_bench.sv", root / "model" / "column.sv", root / "rtl" / "sequencer.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "column_bench.vvp"), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("the model does not compile: " + result.stderr.strip()[:400])


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def write_transfer(path, edges, result):
    """The transfer record: code, edge in V, and width, DNL and INL in LSB (nan where undefined)."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["code", "edge_v", "width_lsb", "dnl_lsb", "inl_lsb"])
        for code in range(1, CODES + 1):
            dnl = result["dnl"][code - 1] if code < CODES else math.nan
            writer.writerow([code, f"{edges[code]:.9e}", f"{dnl + 1:.5f}", f"{dnl:.5f}", f"{result['inl'][code - 1]:.5f}"])


def bench():
    folder, header, netlist = environment()
    record = float(os.environ.get("SIGNOFF_RECORD") or 0) != 0
    standard_cells = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
    cosim = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
    for needed in (standard_cells, cosim):
        if not needed.exists():
            raise BenchError(f"{needed} is missing")
    netlist_text = netlist.read_text(errors="replace")
    kit = Kit(header)
    capacitances = {**cds_parameters(netlist_text, kit), **core_parameters(netlist_text, kit)}

    # The transistor row takes longest, so it starts first; the block runs follow one at a time beside it.
    running, transistor = [], None
    try:
        if not record:
            row_folder = folder / "transistor"
            row_folder.mkdir(parents=True, exist_ok=True)
            link = row_folder / "sequencer_cosim.vvp"
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(cosim)
            transistor = Simulation("transistor test-mode", row_folder,
                                    transistor_deck(ROOT, header, netlist, standard_cells, "./sequencer_cosim.vvp"))
            running.append(transistor)
        logs = {}
        for name, cells in (("ota", None), ("cds", None), ("comparator", standard_cells)):
            block = Simulation(name, folder / name, block_deck(ROOT / "benches" / f"{name}.sp", header, netlist, cells))
            running.append(block)
            logs[name] = printed(block.wait())
            running.remove(block)

        # OTA B's gain falls towards the ends of the integrator's swing; the model's one gain is the
        # least over the swing and the loop configurations, as the ota bench's row reads it
        try:
            gain_b_db = post.ota(folder / "ota")["gain_db"]
        except MeasureError as error:
            raise BenchError(f"the OTA B run: {error}") from None
        gain_a_db = figure(logs["cds"], "gain_amp", "the CDS loop run")
        offset_mv = figure(logs["comparator"], "offset_mv", "the comparator run")
        parameters = {**capacitances, "gain_a": 10 ** (gain_a_db / 20), "gain_b": 10 ** (gain_b_db / 20), "comparator_offset": offset_mv / 1e3}

        model_folder = folder / "model"
        compile_model(ROOT, model_folder)
        test_row = run_model(model_folder, parameters, "test")
        for name in ("signature", "decisions", "residue_mv"):
            if name not in test_row:
                raise BenchError(f"the model's test row printed no {name}")
        model_signature = int(test_row["signature"])
        transfer = run_model(model_folder, parameters, "transfer")
        result = linearity(transfer["edges"])

        if transistor is not None:
            transistor.wait()
            running.remove(transistor)
            transistor_signature, transistor_residue, bits = transistor_row(transistor.folder)
    finally:
        for simulation in running:
            simulation.stop()

    figures = {f"{name}_ff": value * 1e15 for name, value in capacitances.items()}
    c_int = capacitances["c_int1"] + capacitances["c_int2"]
    figures.update({
        "cint_ff": c_int * 1e15,
        "cds_gain_ratio": capacitances["c1"] / capacitances["c2"],
        "test_ratio": capacitances["c_t"] / capacitances["c2"],
        "sampler_ratio": capacitances["c_s"] / c_int,
        "dac_ratio": capacitances["c_r"] / c_int,
    })
    figures.update({
        "ota_b_gain_db": gain_b_db,
        "ota_a_gain_db": gain_a_db,
        "comparator_offset_mv": offset_mv,
        "model_signature": model_signature,
        "model_residue_mv": spice_number(test_row["residue_mv"]),
    })
    if transistor is not None:
        if len(bits) != len(test_row["decisions"]):
            raise BenchError("the model and the transistor row give bitstreams of different lengths")
        figures.update({
            "transistor_signature": transistor_signature,
            "transistor_residue_mv": transistor_residue,
            "signature_error_counts": signature_error(model_signature, transistor_signature),
        })
    figures.update({
        "lsb_mv": result["lsb_v"] * 1e3,
        "inl_lsb": result["inl_lsb"],
        "dnl_lsb": result["dnl_lsb"],
        "inl_fit_lsb": result["inl_fit_lsb"],
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")

    # the record, written only once every figure stands
    write_transfer(folder / "transfer.csv", transfer["edges"], result)
    if transistor is not None:
        (folder / "bitstreams.txt").write_text(f"model {test_row['decisions']}\ntransistor {bits}\n")
    with open(folder / "parameters.csv", "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["name", "value"])
        for name, value in parameters.items():
            writer.writerow([name, f"{value:.9e}"])
    return figures


# record of the model's linearity

# the model's parameters in the record: meaning, unit, scale and the run that gives them
SCHEMATIC = "CDS network schematic"
EXTRACTED = "extracted integrator core"
PARAMETERS = {
    "c1": ("C1, column side", "fF", 1e15, SCHEMATIC),
    "c2": ("C2, feedback", "fF", 1e15, SCHEMATIC),
    "c_t": ("C_T, test plate", "fF", 1e15, SCHEMATIC),
    "c_os": ("Cos, offset storage", "fF", 1e15, SCHEMATIC),
    "c_sum": ("summing node to ground", "fF", 1e15, SCHEMATIC),
    "c_inn_a": ("OTA A input to ground", "fF", 1e15, SCHEMATIC),
    "c_s": ("Cs, sampler", "fF", 1e15, EXTRACTED),
    "c_r": ("Cr, DAC", "fF", 1e15, EXTRACTED),
    "c_int1": ("Cint half reset to VCM", "fF", 1e15, EXTRACTED),
    "c_int2": ("Cint half reset to VREFN", "fF", 1e15, EXTRACTED),
    "c_fb": ("summing node to VINT", "fF", 1e15, EXTRACTED),
    "c_inn_b": ("summing node to other nets", "fF", 1e15, EXTRACTED),
    "gain_a": ("OTA A DC gain, CDS loop in hold", "", 1.0, "bench cds, gain_amp"),
    "gain_b": ("OTA B DC gain, the least over the output swing and the loop configurations", "", 1.0, "bench ota on the extracted core, gain_db"),
    "comparator_offset": ("comparator offset", "mV", 1e3, "bench comparator, offset_mv"),
}


def report(run, document, table):
    """doc/model_linearity.md and its CSV from a record run of this bench."""
    run = Path(run)
    found = sorted(run.glob("spec/model/*/transfer.csv"))
    if len(found) != 1:
        raise MeasureError(f"{run} holds {len(found)} model runs with a transfer, not one")
    folder = found[0].parent
    with open(found[0], newline="") as file:
        rows = list(csv.DictReader(file))
    with open(folder / "parameters.csv", newline="") as file:
        parameters = {row["name"]: float(row["value"]) for row in csv.DictReader(file)}
    edges = {int(row["code"]): float(row["edge_v"]) for row in rows}
    result = linearity(edges)
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    write_transfer(table, edges, result)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    worst_inl = max(range(CODES), key=lambda index: abs(result["inl"][index])) + 1
    worst_dnl = max(range(CODES - 1), key=lambda index: abs(result["dnl"][index])) + 1
    lines = [
        "# Model linearity",
        "",
        f"This file is generated by `make model-linearity` (`python3 -m goucol.model_bench report`) from the run "
        f"`signoff sim signoff/goucol.toml model --corner tt --at record=1` in `{folder}`"
        + (f", on revision {revision}" if revision else "") + ".",
        "The figures come from the real-number model (`model/column.sv`), not from transistors. Its parameters come from that run's"
        " block simulations at tt: the capacitances of the CDS network's schematic and of the extracted integrator core, read with"
        " the kit's MIM model, OTA A's DC gain in its loop, OTA B's DC gain as the least over its output swing and its loops, and the comparator's offset.",
        "",
        "The model converts reset-minus-signal levels on the column line in normal mode, and the edge of every code from 1 to 255"
        " (the level at which the code is first reached) is found by bisection to 0.01 LSB."
        " DNL and INL are given in the model's own LSB against the end-point line through the edges of codes 1 and 255,"
        " so gain error and offset are left out.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| LSB, end-point line | {result['lsb_v'] * 1e3:.5f} mV |",
        f"| largest INL, end-point line | {result['inl_lsb']:.3f} LSB (code {worst_inl}) |",
        f"| largest INL, best-fit line | {result['inl_fit_lsb']:.3f} LSB |",
        f"| largest DNL | {result['dnl_lsb']:.3f} LSB (code {worst_dnl}) |",
        "",
        "## Parameters",
        "",
        "| parameter | value | from |",
        "|---|---|---|",
    ]
    for name, value in parameters.items():
        meaning, unit, scale, source = PARAMETERS.get(name, (name, "", 1.0, "the record run"))
        lines.append(f"| {meaning} (`{name}`) | {value * scale:.4g}{' ' + unit if unit else ''} | {source} |")
    lines += [
        "",
        "## Transfer",
        "",
        "Code k is reached at its edge and is as wide as the step to edge k + 1.",
        "",
        "| code | edge (mV) | width (LSB) | DNL (LSB) | INL (LSB) |",
        "|---|---|---|---|---|",
    ]
    for code in range(1, CODES + 1):
        width = f"{result['dnl'][code - 1] + 1:.4f}" if code < CODES else ""
        dnl = f"{result['dnl'][code - 1]:+.4f}" if code < CODES else ""
        lines.append(f"| {code} | {edges[code] * 1e3:.4f} | {width} | {dnl} | {result['inl'][code - 1]:+.4f} |")
    Path(document).write_text("\n".join(lines) + "\n")


def main(argv):
    try:
        if argv and argv[0] == "report":
            if len(argv) != 4:
                print("usage: python3 -m goucol.model_bench report RUN DOCUMENT CSV", file=sys.stderr)
                return 2
            report(*argv[1:])
            return 0
        if argv:
            print("usage: python3 -m goucol.model_bench [report RUN DOCUMENT CSV]", file=sys.stderr)
            return 2
        figures = bench()
    except (MeasureError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
