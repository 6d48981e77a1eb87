# ------------------------------------------------------------------------------
# probe.py  finger-split probe netlist of the LNA core
# ------------------------------------------------------------------------------

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from vouko import pdk

WRAPPER   = "sg13g2_moslv_mod.lib"
DEVICES   = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMS     = ("as", "ad", "ps", "pd")
AREAS     = ("as", "ad")
SHAPE     = ("z1", "z2", "wmin")

CORE      = Path("build/lna/lna_core.spice")
FINGERS   = Path("build/lna/lna_core_fingers.spice")
BIAS      = Path("build/lna/lna_bias.spice")
TOP       = Path("build/lna/lna.spice")
HIERARCHY = Path("build/lna/lna_fingers.spice")

# relative match of a finger's terms against its share of the wrapper's totals
TOLERANCE = 1e-9


class ProbeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

TOKEN = re.compile(r"(?P<number>(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                   r"(?P<scale>meg|mil|[tgkmunpfa])?[a-z]*"
                   r"|(?P<name>[a-z_]\w*)(?P<call>\s*\()?", re.IGNORECASE)

FUNCTIONS = {"max": max, "min": min, "abs": abs, "floor": math.floor, "ceil": math.ceil,
             "sqrt": math.sqrt, "exp": math.exp, "pow": math.pow}

BINARY  = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Pow: operator.pow}
UNARY   = {ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Not: operator.not_}
COMPARE = {ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt,
           ast.LtE: operator.le, ast.Gt: operator.gt, ast.GtE: operator.ge}


def unwrap(text):
    """The expression inside {} or quotes, or the bare value."""
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        return text[1:-1].strip()
    return text


def _python(text):
    # SPICE numbers become floats and names get a prefix, because names such
    # as "as" are Python keywords.
    def replace(match):
        if match.group("number"):
            return repr(float(match.group("number")) * SCALES.get((match.group("scale") or "").lower(), 1.0))
        if match.group("call"):
            return "f_" + match.group("name").lower() + "("
        return "v_" + match.group("name").lower()

    source = TOKEN.sub(replace, text.strip())
    source = source.replace("&&", " and ").replace("||", " or ").replace("^", "**")
    return re.sub(r"!(?!=)", " not ", source)


def evaluate(text, lookup):
    """Value of a SPICE expression; lookup(name) gives the value of a name."""
    expression = unwrap(text)
    if not expression:
        raise ProbeError("empty value")
    try:
        tree = ast.parse(_python(expression), mode="eval")
    except SyntaxError:
        raise ProbeError(f"cannot read the expression {expression!r}") from None

    def value(node):
        kind = type(node)
        if kind is ast.Constant and isinstance(node.value, (int, float)):
            return node.value
        if kind is ast.Name and node.id.startswith("v_"):
            return lookup(node.id[2:])
        if kind is ast.BinOp and type(node.op) in BINARY:
            return BINARY[type(node.op)](value(node.left), value(node.right))
        if kind is ast.UnaryOp and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        if kind is ast.BoolOp:
            values = [value(item) for item in node.values]
            return all(values) if isinstance(node.op, ast.And) else any(values)
        if kind is ast.Compare and all(type(item) in COMPARE for item in node.ops):
            left = value(node.left)
            for test, item in zip(node.ops, node.comparators):
                right = value(item)
                if not COMPARE[type(test)](left, right):
                    return False
                left = right
            return True
        if (kind is ast.Call and isinstance(node.func, ast.Name) and node.func.id.startswith("f_")
                and node.func.id[2:] in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id[2:]](*(value(item) for item in node.args))
        raise ProbeError(f"cannot evaluate {expression!r}")

    try:
        result = float(value(tree.body))
    except ProbeError:
        raise
    except (ArithmeticError, TypeError, ValueError) as error:
        raise ProbeError(f"cannot evaluate {expression!r}: {error}") from None
    if not math.isfinite(result):
        raise ProbeError(f"{expression!r} is not finite")
    return result


# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

@dataclass
class Card:
    number: int                     # first line, counted from 1
    lines:  list                    # the lines as read, with comments inside the card
    text:   str = ""                # the card joined, without its inline comments
    scope:  tuple = ()              # enclosing subcircuits, outermost first

    @property
    def comment(self):
        return not self.text


def strip_comment(line):
    """A line without its inline comment ($ after a blank, ; or //)."""
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == ";" or line.startswith("//", index):
            return line[:index]
        elif char == "$" and (index == 0 or line[index - 1].isspace()):
            return line[:index]
    return line


def read_cards(text, source):
    """Cards of a netlist, continuation lines joined to the card they continue."""
    cards, pending, current = [], [], None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            pending.append(line)
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ProbeError(f"{source} line {number}: continuation with no card before it: {stripped}")
            current.lines += pending + [line]
            current.text += " " + strip_comment(stripped[1:]).strip()
            pending = []
            continue
        if current is not None:
            cards.append(current)
        cards += [Card(number - len(pending) + index, [comment]) for index, comment in enumerate(pending)]
        pending = []
        current = Card(number, [line], strip_comment(stripped).strip())
    if current is not None:
        cards.append(current)
    cards += [Card(len(text.splitlines()) - len(pending) + index + 1, [comment])
              for index, comment in enumerate(pending)]
    return cards


def fields(card, source):
    """Fields of a card split at blanks, with name = value joined and {} and quotes kept whole."""
    tokens, current, closing, joined = [], "", [], False
    for char in card.text:
        if closing:
            current += char
            if char == closing[-1]:
                closing.pop()
            elif char == "{" and closing[-1] == "}":
                closing.append("}")
            continue
        if char.isspace():
            if current and not joined:
                tokens.append(current)
                current = ""
            continue
        if char == "=":
            if not current:
                if not tokens:
                    raise ProbeError(f"{source} line {card.number}: '=' with no name: {card.text}")
                current = tokens.pop()
            current += char
            joined = True
            continue
        if char == "}":
            raise ProbeError(f"{source} line {card.number}: unmatched '}}': {card.text}")
        if char in "{'\"":
            closing.append("}" if char == "{" else char)
        current += char
        joined = False
    if closing:
        raise ProbeError(f"{source} line {card.number}: unclosed {closing[0]!r}: {card.text}")
    if joined:
        raise ProbeError(f"{source} line {card.number}: '=' with no value: {card.text}")
    if current:
        tokens.append(current)
    return tokens


PARAMETER = re.compile(r"^([a-z_]\w*)=(.+)$", re.IGNORECASE | re.DOTALL)


def instance(card, source):
    """Name, positional fields and parameters (in order) of an element card."""
    tokens = fields(card, source)
    positional, parameters = [], {}
    for token in tokens[1:]:
        match = PARAMETER.match(token)
        if match is None:
            if parameters:
                raise ProbeError(f"{source} line {card.number}: {token!r} follows the parameters: "
                                 f"{card.text}")
            if "=" in token:
                raise ProbeError(f"{source} line {card.number}: cannot read {token!r}: {card.text}")
            positional.append(token)
            continue
        key = match.group(1).lower()
        if key in parameters:
            raise ProbeError(f"{source} line {card.number}: {key} is given twice: {card.text}")
        parameters[key] = match.group(2)
    return tokens[0], positional, parameters


# ------------------------------------------------------------------------------
# Kit wrapper
# ------------------------------------------------------------------------------

@dataclass
class Wrapper:
    name:     str
    defaults: dict
    body:     list = field(default_factory=list)


@lru_cache(maxsize=None)
def wrapper(name, kit=pdk.KIT):
    """Parameter defaults and body of one MOS wrapper of the kit."""
    path = pdk.models_dir(kit) / WRAPPER
    if not path.is_file():
        raise ProbeError(f"the kit has no MOS wrapper file {path}")
    source = WRAPPER
    cards = [card for card in read_cards(path.read_text(errors="replace"), source) if not card.comment]
    start = next((index for index, card in enumerate(cards)
                  if re.match(rf"\.subckt\s+{name}\s", card.text, re.IGNORECASE)), None)
    if start is None:
        raise ProbeError(f"{source} holds no subcircuit {name}")
    end = next((index for index in range(start, len(cards))
                if re.match(r"\.ends\b", cards[index].text, re.IGNORECASE)), None)
    if end is None:
        raise ProbeError(f"{source}: subcircuit {name} has no .ends")

    _, positional, parameters = instance(cards[start], source)
    if len(positional) != 5:
        raise ProbeError(f"{source} line {cards[start].number}: {name} has {len(positional) - 1} ports, "
                         "the splitter expects d g s b")
    def no_names(missing):
        raise ProbeError(f"{source}: the default of {name} uses {missing}")

    defaults = {key: evaluate(value, no_names) for key, value in parameters.items()}
    for key in ("w", "l", "ng", "m") + TERMS + SHAPE:
        if key not in defaults:
            raise ProbeError(f"{source}: subcircuit {name} has no default for {key}")
    return Wrapper(name, defaults, cards[start + 1:end])


def shape(name, kit=pdk.KIT):
    """z1, z2 and wmin of a wrapper as the kit gives them, in metres."""
    defaults = wrapper(name, kit).defaults
    return {key: defaults[key] for key in SHAPE}


def terms(name, values, kit=pdk.KIT):
    """as, ad, ps and pd that the kit's wrapper hands to the model for these instance values."""
    model = wrapper(name, kit)
    known = dict(model.defaults, **values)

    def lookup(key):
        if key not in known:
            raise ProbeError(f"{name} wrapper uses {key}, which has no value")
        return known[key]

    # branch of every .if, as ngspice takes it for these values
    active, taken, devices = [True], [], []
    for card in model.body:
        head = card.text.split(None, 1)
        keyword = head[0].lower()
        if keyword in (".elseif", ".else", ".endif") and not taken:
            raise ProbeError(f"{WRAPPER} line {card.number}: {keyword} with no .if")
        if keyword in (".if", ".elseif") and len(head) < 2:
            raise ProbeError(f"{WRAPPER} line {card.number}: {keyword} with no condition")
        if keyword == ".if":
            result = active[-1] and bool(evaluate(head[1], lookup))
            active.append(result)
            taken.append(result)
        elif keyword == ".elseif":
            result = active[-2] and not taken[-1] and bool(evaluate(head[1], lookup))
            active[-1] = result
            taken[-1] = taken[-1] or result
        elif keyword == ".else":
            active[-1] = active[-2] and not taken[-1]
        elif keyword == ".endif":
            active.pop()
            taken.pop()
        elif active[-1] and keyword[0] in "nm":
            devices.append(card)
    if taken:
        raise ProbeError(f"{WRAPPER}: an .if of {name} has no .endif")
    if len(devices) != 1:
        raise ProbeError(f"{WRAPPER}: {name} places {len(devices)} devices for {values}, "
                         "the splitter expects one")

    _, _, parameters = instance(devices[0], WRAPPER)
    missing = [key for key in TERMS if key not in parameters]
    if missing:
        raise ProbeError(f"{WRAPPER} line {devices[0].number}: the device of {name} sets no {missing[0]}")
    return {key: evaluate(parameters[key], lookup) for key in TERMS}


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------

@dataclass
class Split:
    text:    str
    devices: int = 0            # lv MOS instances read
    fingers: int = 0            # lv MOS instances written
    others:  int = 0            # other elements, passed unchanged


def length(value):
    return f"{value * 1e6:.12g}u"


def area(value):
    return f"{value * 1e12:.12g}p"


def scopes(cards, source):
    """Enclosing subcircuits of every card and the .param text of every scope."""
    stack, parameters, control = [], {(): {}}, False
    for card in cards:
        card.scope = tuple(stack)
        if card.comment:
            continue
        keyword = card.text.split(None, 1)[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            words = card.text.split()
            if len(words) < 2:
                raise ProbeError(f"{source} line {card.number}: .subckt with no name")
            stack.append(words[1].lower())
            parameters.setdefault(tuple(stack), {})
        elif keyword == ".ends":
            if not stack:
                raise ProbeError(f"{source} line {card.number}: .ends with no .subckt")
            stack.pop()
        elif keyword == ".param":
            for token in fields(card, source)[1:]:
                match = PARAMETER.match(token)
                if match is None:
                    raise ProbeError(f"{source} line {card.number}: cannot read {token!r}: {card.text}")
                parameters[card.scope][match.group(1).lower()] = match.group(2)
    if stack:
        raise ProbeError(f"{source}: subcircuit {stack[-1]} has no .ends")
    if control:
        raise ProbeError(f"{source}: .control has no .endc")
    return parameters


def resolver(parameters, scope):
    """lookup(name) over the .param values of a scope and the scopes around it."""
    chain = [scope[:depth] for depth in range(len(scope), -1, -1)]
    seen = set()

    def lookup(name):
        for level in chain:
            if name in parameters.get(level, {}):
                if (level, name) in seen:
                    raise ProbeError(f".param {name} refers to itself")
                seen.add((level, name))
                try:
                    return evaluate(parameters[level][name], lookup)
                finally:
                    seen.discard((level, name))
        raise ProbeError(f"{name} has no .param value in the netlist")

    return lookup


def split_device(card, name, positional, parameters, lookup, taken, source, kit):
    """Cards of the fingers of one multi-finger device."""
    model = positional[-1].lower()
    where = f"{source} line {card.number}"
    if len(positional) != 5:
        raise ProbeError(f"{where}: {name} has {len(positional) - 1} nodes, {model} has four (d g s b): "
                         f"{card.text}")
    defaults = wrapper(model, kit).defaults
    unknown = [key for key in parameters if key not in defaults]
    if unknown:
        raise ProbeError(f"{where}: {model} has no parameter {unknown[0]}: {card.text}")

    values = {}
    for key, text in parameters.items():
        try:
            values[key] = evaluate(text, lookup)
        except ProbeError as error:
            raise ProbeError(f"{where}: {key}={text}: {error}") from None
    count = values.get("ng", defaults["ng"])
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise ProbeError(f"{where}: ng={parameters.get('ng')} is not a whole number of fingers: {card.text}")
    count = round(count)
    width = values.get("w", defaults["w"])
    if width <= 0:
        raise ProbeError(f"{where}: w must be positive: {card.text}")

    # shares of the wrapper's totals for the schematic device
    total = terms(model, values, kit)
    share = {key: total[key] / count for key in TERMS}

    # one finger, the same for all, checked against what the wrapper will make of it
    finger = dict(values, w=width / count, ng=1, **share)
    given = terms(model, finger, kit)
    for key in TERMS:
        if not math.isclose(given[key], share[key], rel_tol=TOLERANCE):
            raise ProbeError(f"{where}: the kit's {model} turns {key}={share[key]:.6g} into "
                             f"{given[key]:.6g}, so the finger split does not hold")

    # parameters in their order, w and ng replaced and the terms added at the end
    written = {key: text for key, text in parameters.items() if key not in TERMS}
    written["w"] = length(width / count)
    written["ng"] = "1"
    written.update((key, (area if key in AREAS else length)(share[key])) for key in TERMS)
    tail = " ".join(f"{key}={text}" for key, text in written.items())

    # a single finger keeps its name
    if count == 1:
        return [f"{name} {' '.join(positional)} {tail}"]
    lines = []
    for index in range(count):
        finger_name = f"{name}_f{index}"
        if finger_name.lower() in taken:
            raise ProbeError(f"{where}: finger name {finger_name} is already used in the subcircuit")
        taken.add(finger_name.lower())
        lines.append(f"{finger_name} {' '.join(positional)} {tail}")
    return lines


def is_device(card, source):
    """True for an instance of an lv MOS wrapper of the kit; the fields must close either way."""
    tokens = fields(card, source)
    if card.text[0].lower() != "x":
        return False
    positional = []
    for token in tokens[1:]:
        if PARAMETER.match(token):
            break
        positional.append(token)
    return bool(positional) and positional[-1].lower() in DEVICES


def split(text, source="netlist", kit=pdk.KIT):
    """The netlist with every lv MOS device written as single fingers with explicit diffusions."""
    cards = read_cards(text, source)
    parameters = scopes(cards, source)

    # instance names of every scope, so that a finger name cannot collide
    taken = {}
    for card in cards:
        if not card.comment and card.text[0].isalpha():
            taken.setdefault(card.scope, set()).add(card.text.split(None, 1)[0].lower())

    result = Split("")
    lines, control = [], False
    for card in cards:
        if card.comment:
            lines += card.lines
            continue
        first = card.text[0]
        if control or first == ".":
            keyword = card.text.split(None, 1)[0].lower()
            if not control and keyword in (".include", ".inc", ".lib"):
                raise ProbeError(f"{source} line {card.number}: the splitter reads one file and would "
                                 f"leave the devices of {card.text} whole")
            control = (control or keyword == ".control") and keyword != ".endc"
            lines += card.lines
            continue
        if not first.isalpha():
            raise ProbeError(f"{source} line {card.number}: cannot read the card: {card.text}")

        if not is_device(card, source):
            result.others += 1
            lines += card.lines
            continue

        name, positional, values = instance(card, source)
        lookup = resolver(parameters, card.scope)
        fingers = split_device(card, name, positional, values, lookup, taken[card.scope], source, kit)
        lines += [line for line in card.lines[1:-1] if line.strip().startswith("*") or not line.strip()]
        lines += fingers
        result.devices += 1
        result.fingers += len(fingers)

    result.text = "\n".join(lines) + "\n"
    return result


def split_file(path, kit=pdk.KIT):
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"netlist {path} is missing")
    return split(path.read_text(), str(path), kit)


def headers(text):
    return [line for line in text.splitlines() if re.match(r"\s*\.subckt\s", line, re.IGNORECASE)]


# ------------------------------------------------------------------------------
# Probe files of the LNA
# ------------------------------------------------------------------------------

def hierarchy(fingers_text, bias=BIAS, top=TOP):
    """lna with lna_bias and the finger-split lna_core, in one file."""
    parts = []
    for path in (bias, top):
        if not Path(path).is_file():
            raise ProbeError(f"netlist {path} is missing; make lna writes it")
        parts.append(Path(path).read_text())
    return ("* lna with the finger-split lna_core, written by vouko.probe\n"
            + parts[0].rstrip("\n") + "\n\n" + fingers_text.rstrip("\n") + "\n\n" + parts[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vouko.probe",
                                     description="finger-split probe netlist of lna_core")
    parser.add_argument("core", nargs="?", default=str(CORE))
    parser.add_argument("-o", "--out", default=str(FINGERS))
    parser.add_argument("--bias", default=str(BIAS))
    parser.add_argument("--top", default=str(TOP))
    parser.add_argument("--hierarchy", default=str(HIERARCHY))
    args = parser.parse_args(argv)

    try:
        result = split_file(args.core)
        source = Path(args.core).read_text()
        if headers(result.text) != headers(source):
            raise ProbeError(f"the subcircuit lines of the split differ from those of {args.core}")
        if not any(re.match(r"\s*\.subckt\s+lna_core\s", line, re.IGNORECASE) for line in headers(source)):
            raise ProbeError(f"netlist {args.core} holds no subcircuit lna_core")
        fingers = (f"* lna_core split into single fingers, written by vouko.probe from {args.core}\n"
                   + result.text)
        top = hierarchy(fingers, args.bias, args.top)
    except (ProbeError, pdk.KitError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1

    for path, text in ((Path(args.out), fingers), (Path(args.hierarchy), top)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print(f"lna_core: {result.devices} lv MOS devices in {args.core}, {result.fingers} after the split, "
          f"{result.others} other elements unchanged")
    print(f"wrote {args.out}")
    print(f"wrote {args.hierarchy}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
