import ast
import math
import re
from pathlib import Path

from swathsizer.kit import KitError
from swathsizer.spice import statements

ASSIGNMENT = re.compile(r"(?:^|(?<=\s))([A-Za-z_]\w*)\s*=(?!=)\s*")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max, "pow": pow}
RANDOM = ("agauss", "gauss")


class CardError(KitError):
    pass


# READING THE MODEL FILES

def file_statements(path):
    return statements(Path(path).read_text(errors="replace"))


def assignments(text):
    """name = value pairs of a .param statement or an instance line, names in lower case."""
    matches = list(ASSIGNMENT.finditer(text))
    pairs = {}
    for match, following in zip(matches, matches[1:] + [None]):
        end = following.start() if following else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


def section_files(library, section):
    """The .param text and included files of one .lib section, in order."""
    library = Path(library)
    inside, found, params, files = False, False, [], []
    for line in file_statements(library):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            params.append(line[len(words[0]):])
        elif inside and keyword == ".include":
            files.append(library.parent / words[1].strip("'\""))
    if not found:
        raise CardError(f"{library}: no section {section}")
    return params, files


class Card:
    """Global parameters of a library section and the subcircuit of one device, read from the model files."""

    def __init__(self, library, section, device):
        self.subcircuit = f"sky130_fd_pr__{device}"
        params, files = section_files(library, section)
        self.globals = {}
        for text in params:
            self.globals.update(assignments(text))
        self.locals, self.instance = None, None
        for path in files:
            if not path.is_file():
                raise CardError(f"{library}: section {section} includes {path}, which does not exist")
            self._read(path)
        if self.instance is None:
            raise CardError(f"{library}: section {section} has no subcircuit {self.subcircuit}")

    def _read(self, path):
        depth, mine = 0, False
        for line in file_statements(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                depth += 1
                mine = depth == 1 and len(words) > 1 and words[1].lower() == self.subcircuit
                if mine:
                    self.locals = assignments(line)
            elif keyword == ".ends":
                depth = max(0, depth - 1)
                mine = False
            elif keyword == ".param":
                target = self.locals if mine else (self.globals if depth == 0 else None)
                if target is not None:
                    target.update(assignments(line[len(words[0]):]))
            elif mine and keyword.startswith("m"):
                self.instance = assignments(line)

    # EVALUATION

    def expression(self, name):
        if name not in self.instance:
            raise CardError(f"{self.subcircuit} has no instance parameter {name}")
        return self.instance[name]

    def evaluate(self, text, values, draws, sites, stack=()):
        """Value of a card expression. Subcircuit values shadow globals; each random call is one site whose
        standard normal draw comes from draws (zero when absent)."""
        source = text.strip().strip("'").replace("{", "(").replace("}", ")")
        try:
            tree = ast.parse(source.lower(), mode="eval")
        except SyntaxError:
            raise CardError(f"{self.subcircuit}: cannot read the expression {text!r}") from None
        owner = stack[-1] if stack else "instance"
        counter = iter(range(1_000_000))

        def value(node):
            if isinstance(node, ast.Expression):
                return value(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
                operand = value(node.operand)
                return -operand if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp):
                left, right = value(node.left), value(node.right)
                operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                              ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                              ast.Pow: lambda: left ** right}
                if type(node.op) in operations:
                    return operations[type(node.op)]()
            if isinstance(node, ast.Name):
                return self.lookup(node.id, values, draws, sites, stack)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
                arguments = [value(argument) for argument in node.args]
                if node.func.id in RANDOM:
                    if len(arguments) != 3:
                        raise CardError(f"{self.subcircuit}: {node.func.id} takes three arguments in {text!r}")
                    site = (owner, next(counter))
                    sites.add(site)
                    mean, spread, divisor = arguments
                    draw = draws.get(site, 0.0)
                    if node.func.id == "agauss":
                        return mean + spread / divisor * draw
                    return mean * (1 + spread / divisor * draw)
                if node.func.id in FUNCTIONS:
                    return float(FUNCTIONS[node.func.id](*arguments))
            raise CardError(f"{self.subcircuit}: cannot evaluate {ast.unparse(node)!r} in {text!r}")

        return value(tree)

    def lookup(self, name, values, draws, sites, stack):
        if name in values:
            return values[name]
        if name in stack:
            raise CardError(f"{self.subcircuit}: parameter {name} refers to itself")
        if name in self.locals:
            text = self.locals[name]
        elif name in self.globals:
            text = self.globals[name]
        else:
            raise CardError(f"{self.subcircuit}: the card refers to {name}, which the model files do not define")
        result = self.evaluate(text, values, draws, sites, stack + (name,))
        values[name] = result
        return result

    def value(self, name, w, l, draws=None):
        """An instance parameter of a device of W and L in um, with the random draws given."""
        values = {"w": float(w), "l": float(l)}
        sites = set()
        return self.evaluate(self.expression(name), values, dict(draws or {}), sites), sites

    def sigma(self, name, w, l):
        """Standard deviation of an instance parameter over the card's random draws, at W and L in um.

        Each random call is one independent draw. The parameter must be linear in every draw that moves it."""
        nominal, sites = self.value(name, w, l)
        variance = 0.0
        for site in sorted(sites):
            one, _ = self.value(name, w, l, {site: 1.0})
            two, _ = self.value(name, w, l, {site: 2.0})
            slope = one - nominal
            if not math.isclose(two - nominal, 2 * slope, rel_tol=1e-9, abs_tol=1e-18):
                raise CardError(f"{self.subcircuit}: {name} is not linear in the random draw {site}")
            variance += slope ** 2
        return math.sqrt(variance)

    def global_value(self, name):
        values, sites = {}, set()
        return self.lookup(name.lower(), values, {}, sites, ())
