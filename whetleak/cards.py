import ast
import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config, spice


class CardError(RuntimeError):
    def __init__(self, message, missing=()):
        super().__init__(message)
        self.missing = tuple(missing)  # device kinds that the library section does not define


# SPICE EXPRESSIONS
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>[a-z]*)"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<op>\*\*|[-+*/^(),]))", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "abs": abs, "min": min, "max": max, "pow": math.pow, "pwr": math.pow}
RANDOM = {"agauss"}
PLACEHOLDER = "__draw{}__"


def tokens(text, where):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CardError(f"{where}: cannot read the expression {text!r} at {text[position:]!r}")
        position = match.end()
        if match["number"] is not None:
            suffix = match["suffix"].lower()
            scale = 1.0
            if suffix:
                key = next((key for key in ("meg", "mil") if suffix.startswith(key)), suffix[0])
                if key not in SUFFIX:
                    raise CardError(f"{where}: unknown unit {match['suffix']!r} in {text!r}")
                scale = SUFFIX[key]
            found.append(("number", float(match["number"]) * scale))
        elif match["name"] is not None:
            found.append(("name", match["name"].lower()))
        else:
            found.append(("op", match["op"]))
    depth = 0
    for kind, value in found:
        depth += (value == "(") - (value == ")") if kind == "op" else 0
        if depth < 0:
            break
    if depth != 0:
        raise CardError(f"{where}: unbalanced parentheses in {text!r}")
    if not found:
        raise CardError(f"{where}: empty expression")
    return found


def number_text(value):
    return repr(float(value))


def evaluate(text, where):
    """The value of an expression of numbers and the kit's functions alone."""
    python = []
    for kind, value in tokens(text, where):
        if kind == "number":
            python.append(number_text(value))
        elif kind == "name":
            if value not in FUNCTIONS:
                raise CardError(f"{where}: {value} has no value in {text!r}")
            python.append(value)
        else:
            python.append("**" if value == "^" else value)
    try:
        tree = ast.parse(" ".join(python), mode="eval")
    except SyntaxError:
        raise CardError(f"{where}: cannot read the expression {text!r}") from None
    try:
        return float(_value(tree.body, text, where))
    except (ZeroDivisionError, ValueError, OverflowError, TypeError) as error:
        raise CardError(f"{where}: {text!r} has no value ({error})") from None


def _value(node, text, where):
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                 ast.Pow: lambda a, b: a ** b}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](_value(node.left, text, where),
                                        _value(node.right, text, where))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _value(node.operand, text, where)
        return -value if isinstance(node.op, ast.USub) else value
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id in FUNCTIONS and not node.keywords):
        return FUNCTIONS[node.func.id](*(_value(arg, text, where) for arg in node.args))
    raise CardError(f"{where}: cannot read the expression {text!r}")


def unbrace(text):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return text[1:-1]
    if text.startswith("'") and text.endswith("'"):
        return text[1:-1]
    return text


class Scope:
    """The parameters of one instance of a kit device subcircuit. A local name takes its value
    from the instance or from the subcircuit's default, in that order; any other name is the
    kit's global parameter and is left for ngspice."""

    def __init__(self, definition, overrides, where):
        self.definition = definition
        self.where = where
        self.given = dict(overrides)
        self.values = {}
        self.draws = []  # (mean, sigma) of each random draw of the instance, in order
        self.busy = set()
        self.nominal = False

    def local(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.given:
            text = self.given[name]
        else:
            text = self.definition.defaults[name]
        if name in self.busy:
            raise CardError(f"{self.where}: parameter {name} of {self.definition.kind} "
                            f"refers to itself")
        self.busy.add(name)
        value = self.substitute(text, f"{self.where} {name}")
        self.busy.discard(name)
        self.values[name] = value
        return value

    def substitute(self, text, where):
        """The expression with every local name replaced by its value and every random draw by
        a placeholder; a float where nothing of the kit's globals is left."""
        found = tokens(unbrace(text), where)
        out, symbolic, index = [], False, 0
        while index < len(found):
            kind, value = found[index]
            following = found[index + 1] if index + 1 < len(found) else None
            if kind == "name" and following == ("op", "("):
                if value in RANDOM:
                    end = _closing(found, index + 1, where)
                    arguments = _split(found[index + 2:end])
                    if len(arguments) != 3:
                        raise CardError(f"{where}: {value} takes three arguments in {text!r}")
                    mean, spread, sigmas = (self.number(part, where) for part in arguments)
                    if sigmas == 0:
                        raise CardError(f"{where}: {value} with a sigma count of 0")
                    if self.nominal:
                        out.append(number_text(mean))
                    else:
                        out.append(PLACEHOLDER.format(len(self.draws)))
                        self.draws.append((mean, spread / sigmas))
                        symbolic = True
                    index = end + 1
                    continue
                if value not in FUNCTIONS:
                    raise CardError(f"{where}: unknown function {value} in {text!r}")
                out.append(value)
            elif kind == "name" and value in self.definition.defaults:
                local = self.local(value)
                symbolic |= isinstance(local, str)
                out.append(f"({local if isinstance(local, str) else number_text(local)})")
            elif kind == "name":
                out.append(value)
                symbolic = True
            elif kind == "number":
                out.append(number_text(value))
            else:
                out.append(value)
            index += 1
        joined = "".join(out)
        return joined if symbolic else evaluate(joined, where)

    def number(self, part, where):
        value = self.substitute(" ".join(_text(token) for token in part), where)
        if isinstance(value, str):
            raise CardError(f"{where}: a random draw whose arguments are not numbers")
        return value


def _text(token):
    kind, value = token
    return number_text(value) if kind == "number" else value


def _closing(found, start, where):
    depth = 0
    for index in range(start, len(found)):
        if found[index] == ("op", "("):
            depth += 1
        elif found[index] == ("op", ")"):
            depth -= 1
            if depth == 0:
                return index
    raise CardError(f"{where}: unbalanced parentheses")


def _split(part):
    arguments, current, depth = [], [], 0
    for token in part:
        if token == ("op", ",") and depth == 0:
            arguments.append(current)
            current = []
            continue
        depth += (token == ("op", "(")) - (token == ("op", ")"))
        current.append(token)
    arguments.append(current)
    return arguments


# KIT FILES
PAIR = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)", re.IGNORECASE)


def pairs(text, where):
    """Name = value pairs of a SPICE line, in order; anything else on the line is refused."""
    found = []
    position = 0
    for match in PAIR.finditer(text):
        if text[position:match.start()].strip():
            raise CardError(f"{where}: cannot read {text[position:match.start()].strip()!r}")
        found.append((match[1].lower(), match[2]))
        position = match.end()
    if text[position:].strip():
        raise CardError(f"{where}: cannot read {text[position:].strip()!r}")
    return found


def spice_lines(path):
    path = Path(path)
    try:
        return spice.logical(path.read_text(errors="replace"), path)
    except OSError as error:
        raise CardError(f"cannot read model file {path}: {error.strerror}") from None
    except spice.SpiceError as error:
        raise CardError(str(error)) from None


def _include_target(line, path, where):
    words = line.split(None, 1)
    if len(words) != 2:
        raise CardError(f"{where}: .include names no file")
    return (Path(path).parent / words[1].strip().strip("\"'")).resolve()


def library_files(section, kit=config.KIT):
    """Every file that the kit's library section includes, in the order ngspice reads them."""
    return section_files(config.model_library(kit), section)


def section_files(library, section):
    """Every file that a library section of a model library includes, in reading order."""
    lines = spice_lines(library)
    inside, files = False, []
    for where, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif head == ".endl" and inside:
            break
        elif inside and head == ".include":
            files.extend(_included(_include_target(line, library, where), set()))
    else:
        if not inside:
            raise CardError(f"{library}: no library section {section}")
        raise CardError(f"{library}: section {section} has no .endl")
    return files


LIBRARY_LINE = re.compile(r'^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.IGNORECASE | re.MULTILINE)


def models_digest(deck_text):
    """A hash of the content of every model file that a deck's .lib lines read: each library
    and every file that its section includes. A cache keyed by the deck's text alone would
    keep results made before a kit update."""
    digest = hashlib.sha256()
    for library, section in LIBRARY_LINE.findall(deck_text):
        library = Path(library)
        for path in [library] + section_files(library, section):
            try:
                digest.update(path.read_bytes())
            except OSError as error:
                raise CardError(f"cannot read model file {path}: {error.strerror}") from None
    return digest.hexdigest()


def keyed(deck_text):
    """A deck's text with the hash of its model files, as the caches of build/ compare it."""
    return f"{deck_text}\n* model files sha256 {models_digest(deck_text)}\n"


def _included(path, seen):
    if path in seen:
        raise CardError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise CardError(f"cannot read model file {path}: no such file")
    found = [path]
    with open(path, errors="replace") as handle:
        for line in handle:
            if line[:8].lower() == ".include":
                found.extend(_included(_include_target(line.strip(), path, str(path)), seen))
    return found


@dataclass
class Card:
    name: str  # with its bin suffix, as the kit names it
    kind: str  # nmos or pmos
    params: list  # (name, value text)


@dataclass
class Definition:
    kind: str
    where: str
    ports: list
    defaults: dict  # local name -> value text, header first and then .param lines
    element: list  # (name, value text) of the kit's M line, in order
    model: str  # the model name that the M line gives
    cards: list = field(default_factory=list)
    scale: float = 1.0  # the kit's option scale


def definitions(kinds, section, kit=config.KIT):
    """The kit's subcircuit of each device kind, as the library section defines it."""
    wanted = {kind.lower() for kind in kinds}
    found = {}
    scale = None
    for path in library_files(section, kit):
        with open(path, errors="replace") as handle:
            text = handle.read()
        for where, line in spice_lines(path) if ".option" in text.lower() else ():
            words = line.split()
            if words[0].lower() in (".option", ".options"):
                for name, value in pairs(" ".join(word for word in words[1:]
                                                  if "=" in word), where):
                    if name == "scale":
                        scale = evaluate(value, where)
        if not any(f" {kind}" in text.lower() for kind in wanted):
            continue
        for kind, definition in _parse_definitions(path, wanted).items():
            if kind in found:
                raise CardError(f"section {section} defines {kind} twice: {found[kind].where} "
                                f"and {definition.where}")
            found[kind] = definition
    missing = sorted(wanted - set(found))
    if missing:
        raise CardError(f"section {section} of kit {kit} defines no {', '.join(missing)}",
                        missing)
    for definition in found.values():
        definition.scale = 1.0 if scale is None else scale
    return found


def _parse_definitions(path, wanted):
    found = {}
    current = None
    for where, line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = _header(words, where)
            continue
        if current is None:
            continue
        if head == ".ends":
            _check(current)
            found[current.kind] = current
            current = None
        elif head == ".param":
            for name, value in pairs(line[len(words[0]):], where):
                current.defaults[name] = value
        elif head == ".model":
            if len(words) < 3:
                raise CardError(f"{where}: .model without a type")
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            body = body.strip()
            if body.startswith("(") and body.endswith(")"):
                body = body[1:-1]
            current.cards.append(Card(words[1].lower(), words[2].lower(), pairs(body, where)))
        elif head[0] == "m" and not current.element:
            if len(words) < 6:
                raise CardError(f"{where}: device line with too few nodes")
            if [word.lower() for word in words[1:5]] != current.ports[:4]:
                raise CardError(f"{where}: the device line's nodes are not the subcircuit's ports")
            current.model = words[5].lower()
            current.element = pairs(line.split(None, 6)[6] if len(words) > 6 else "", where)
        else:
            raise CardError(f"{where}: {current.kind} holds {words[0]}, which a shared model "
                            f"cannot carry")
    if current is not None:
        raise CardError(f"{path}: .subckt {current.kind} has no .ends")
    return found


def _header(words, where):
    ports = [word.lower() for word in words[2:] if "=" not in word]
    definition = Definition(words[1].lower(), where, ports, {}, [], "")
    for name, value in pairs(" ".join(word for word in words[2:] if word.lower() not in ports),
                             where):
        definition.defaults[name] = value
    return definition


def _check(definition):
    if len(definition.ports) != 4:
        raise CardError(f"{definition.where}: {definition.kind} has {len(definition.ports)} ports")
    if not definition.element:
        raise CardError(f"{definition.where}: {definition.kind} has no device line")
    model = definition.model
    cards = [card for card in definition.cards
             if card.name == model or card.name.startswith(model + ".")]
    if not cards or len(cards) != len(definition.cards):
        raise CardError(f"{definition.where}: the cards of {definition.kind} are not all "
                        f"{model}")
    if {card.kind for card in cards} - {"nmos", "pmos"}:
        raise CardError(f"{definition.where}: {definition.kind} is not a MOSFET")


# SHARED FORM
@dataclass
class Form:
    kind: str
    card_name: str  # the shared card's name
    key: tuple  # (local name, value) of every local that the card and its bin depend on
    params: list  # (name, text) of the device line, draws as placeholders
    draws: list  # (mean, sigma) of each placeholder
    left: set  # params whose text still needs the kit's globals or a draw's value
    card: int  # the index of the kit's card that ngspice bins the instance into

    def line(self, name, nodes, multiplier, values=()):
        """The device line of one instance, with its drawn values in the placeholders."""
        words = [name] + list(nodes) + [self.card_name]
        for param, text in self.params:
            if param in self.left:
                for index, value in enumerate(values):
                    text = text.replace(PLACEHOLDER.format(index), f"({number_text(value)})")
                if _has_globals(text):
                    text = "{" + text + "}"
                else:
                    text = number_text(evaluate(text, name))
            words.append(f"{param}={text}")
        words.append(f"m={multiplier}")
        return " ".join(words)


def _has_globals(text):
    for kind, value in tokens(text, "device line"):
        if kind == "name" and value not in FUNCTIONS:
            return True
    return False


def card_locals(definition):
    """The local names that the kit's cards read, through other locals too."""
    seen, todo = set(), []
    for card in definition.cards:
        for _, value in card.params:
            todo += _names(value, definition)
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo += _names(definition.defaults[name], definition)
    return seen


def _names(text, definition):
    if "{" not in text and "'" not in text:
        return []
    return [value for kind, value in tokens(unbrace(text), definition.where)
            if kind == "name" and value in definition.defaults]


def _random(text):
    return any(word in text.lower() for word in RANDOM)


def form(definition, overrides, where, nominal):
    """The shared form of one kit device instance: its card and its device line."""
    unknown = sorted(set(overrides) - set(definition.defaults))
    if unknown:
        raise CardError(f"{where}: {definition.kind} has no parameter {', '.join(unknown)}")
    read = card_locals(definition)
    drawn = [name for name in read if _random(definition.defaults[name])]
    if drawn:
        raise CardError(f"{where}: the cards of {definition.kind} read {', '.join(drawn)}, "
                        f"a draw of its own for every instance")
    scope = Scope(definition, overrides, where)
    scope.nominal = nominal
    params, left = [], set()
    for name, text in definition.element:
        value = scope.substitute(text, f"{where} {name}")
        if isinstance(value, str):
            left.add(name)
            params.append((name, value))
        else:
            params.append((name, number_text(value)))
    index = card_bin(definition, scope, where)
    roots = {name for name in read if not _names(definition.defaults[name], definition)}
    if any(name in BIN_LIMITS for name, _ in definition.cards[index].params):
        roots |= {"l", "w", "nf"} & set(definition.defaults)
    key = []
    for name in sorted(roots):
        value = scope.local(name)
        if isinstance(value, str):
            raise CardError(f"{where}: the cards of {definition.kind} read {name}, which is "
                            f"no number ({value})")
        key.append((name, value))
    label = definition.kind.removeprefix(DEVICE_PREFIX)
    card_name = "sh_" + label + "".join(f"_{name}{_tag(value)}" for name, value in key)
    return Form(definition.kind, card_name, tuple(key), params, list(scope.draws), left, index)


# ngspice bins an instance by L and by W / NF (wnflag is 1 in the decks' hsa compatibility
# mode), each scaled by the option scale, and takes a limit as met within 1e-9 of it. Where
# an instance sits on the edge of two bins, the kit's subcircuit takes the first of them in
# the file, while a top-level copy of every card would take the last, so one card is copied.
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")
BIN_EDGE = 1e-9


def card_bin(definition, scope, where):
    if len(definition.cards) == 1 and not any(name in BIN_LIMITS
                                              for name, _ in definition.cards[0].params):
        return 0
    scale = definition.scale
    length = _number(scope, "l", where) * scale
    width = _number(scope, "w", where) / (_number(scope, "nf", where)
                                          if "nf" in definition.defaults else 1.0) * scale
    for index, card in enumerate(definition.cards):
        limits = {}
        for name, text in card.params:
            if name in BIN_LIMITS:
                value = scope.substitute(text, f"{where} {card.name} {name}")
                if isinstance(value, str):
                    raise CardError(f"{where}: {card.name} {name} is no number ({text})")
                limits[name] = value
        if len(limits) != len(BIN_LIMITS):
            raise CardError(f"{where}: {card.name} of {definition.kind} gives "
                            f"{len(limits)} of its four bin limits")
        if (_within(length, limits["lmin"], limits["lmax"])
                and _within(width, limits["wmin"], limits["wmax"])):
            return index
    raise CardError(f"{where}: no card of {definition.kind} holds L = {length:g} m, "
                    f"W/NF = {width:g} m")


def _within(value, low, high):
    return abs(value - low) < BIN_EDGE or abs(value - high) < BIN_EDGE or low < value < high


def _number(scope, name, where):
    value = scope.local(name)
    if isinstance(value, str):
        raise CardError(f"{where}: {name} is no number ({value})")
    return value


def _tag(value):
    return format(value, ".12g").replace(".", "p").replace("-", "m").replace("+", "")


def card_text(definition, form_, where):
    """The kit's card of one device size under its shared name, every local evaluated and any
    random draw in the card set to its mean."""
    scope = Scope(definition, {name: number_text(value) for name, value in form_.key}, where)
    scope.nominal = True
    card = definition.cards[form_.card]
    lines = [f".model {form_.card_name} {card.kind}"]
    for name, text in card.params:
        if text.startswith("{") or text.startswith("'"):
            value = scope.substitute(text, f"{where} {card.name} {name}")
            text = "{" + value + "}" if isinstance(value, str) else number_text(value)
        lines.append(f"+ {name} = {text}")
    return "\n".join(lines) + "\n"


def draws_in_cards(definition):
    """True where the kit varies a device through its cards, which the shared form holds at
    their mean."""
    return any(_random(text) for card in definition.cards for _, text in card.params)


DEVICE_PREFIX = "sky130_fd_pr__"
