"""Hand figure of the gate capacitance of an RF nmos from the oxide and overlap of the kit's PSP card."""

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

from rfcells import kit as kits

EPSILON0 = 8.8541878128e-12
MICROMETRE = 1e-6
NEEDED = ("toxo", "toxovo", "epsroxo", "lov", "lap", "wot", "dlq", "dwq")

MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+\S+(.*)$", re.IGNORECASE)
SECTION_START = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\.endl\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SETTING = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.]))|(?P<name>[A-Za-z_]\w*)"
                   r"|(?P<operator><=|>=|==|!=|[-+*/()<>?:]))")


class CardError(ValueError):
    pass


class Expression:
    """A card value: numbers, names, + - * /, comparisons and c ? a : b, as the kit writes them."""

    def __init__(self, text, where):
        self.where = where
        self.text = text
        self.tokens = []
        position = 0
        while position < len(text):
            if not text[position:].strip():
                break
            match = TOKEN.match(text, position)
            if not match:
                raise CardError(f"{where}: cannot read '{text}' from '{text[position:].strip()}'")
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        if not self.tokens:
            raise CardError(f"{where}: empty value")

    def value(self, names):
        self.names = names
        self.position = 0
        result = self.choice()
        if self.position != len(self.tokens):
            raise CardError(f"{self.where}: cannot read '{self.text}' past '{self.tokens[self.position][1]}'")
        if not math.isfinite(result):
            raise CardError(f"{self.where}: '{self.text}' is not a finite number")
        return result

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise CardError(f"{self.where}: '{self.text}' ends too soon")
        kind, text = self.tokens[self.position]
        if expected is not None and text != expected:
            raise CardError(f"{self.where}: '{self.text}' has '{text}' where '{expected}' belongs")
        self.position += 1
        return kind, text

    def choice(self):
        condition = self.comparison()
        if self.peek() != "?":
            return condition
        self.take("?")
        chosen = self.choice()
        self.take(":")
        other = self.choice()
        return chosen if condition else other

    def comparison(self):
        left = self.sum()
        tests = {"<": lambda a, b: a < b, ">": lambda a, b: a > b, "<=": lambda a, b: a <= b,
                 ">=": lambda a, b: a >= b, "==": lambda a, b: a == b, "!=": lambda a, b: a != b}
        if self.peek() in tests:
            _, operator = self.take()
            return float(tests[operator](left, self.sum()))
        return left

    def sum(self):
        result = self.product()
        while self.peek() in ("+", "-"):
            _, operator = self.take()
            term = self.product()
            result = result + term if operator == "+" else result - term
        return result

    def product(self):
        result = self.unary()
        while self.peek() in ("*", "/"):
            _, operator = self.take()
            factor = self.unary()
            if operator == "/" and factor == 0:
                raise CardError(f"{self.where}: '{self.text}' divides by zero")
            result = result * factor if operator == "*" else result / factor
        return result

    def unary(self):
        if self.peek() in ("+", "-"):
            _, operator = self.take()
            return self.unary() if operator == "+" else -self.unary()
        return self.atom()

    def atom(self):
        kind, text = self.take()
        if kind == "number":
            return float(text)
        if kind == "name":
            if text not in self.names:
                raise CardError(f"{self.where}: '{self.text}' needs {text}, which is not given")
            return float(self.names[text])
        if text == "(":
            result = self.choice()
            self.take(")")
            return result
        raise CardError(f"{self.where}: '{self.text}' has '{text}' where a value belongs")


@dataclass(frozen=True)
class Card:
    path: str
    name: str
    settings: dict

    def value(self, key, names):
        if key not in self.settings:
            raise CardError(f"{self.path}: card {self.name} has no {key}")
        return Expression(self.settings[key].strip("'"), f"{self.path}: {self.name} {key}").value(names)


def read_card(path, name):
    """The settings of one .model card, each as the text that the file gives."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: no such model file")

    lines = path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        match = MODEL_LINE.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            start = number
            break
    if start is None:
        raise CardError(f"{path}: no .model {name}")

    # comment lines may stand between the continuation lines
    pieces = [MODEL_LINE.match(lines[start].strip()).group(2)]
    for line in lines[start + 1:]:
        text = line.strip()
        if text.startswith("*"):
            continue
        if not text.startswith("+"):
            break
        pieces.append(text[1:])
    text = " ".join(pieces)

    left = SETTING.sub("", text).strip()
    if left:
        raise CardError(f"{path}: card {name} has '{left[:40]}' outside any setting")
    settings = {}
    for key, value in SETTING.findall(text):
        key = key.lower()
        if key in settings:
            raise CardError(f"{path}: card {name} sets {key} twice")
        settings[key] = value
    return Card(str(path), name, settings)


def read_corner(path, section):
    """The .param values of one .LIB section of a corner file."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: no such corner file")

    values = None
    for line in path.read_text().splitlines():
        text = line.strip()
        start = SECTION_START.match(text)
        if start:
            values = {} if start.group(1).lower() == section.lower() else None
            continue
        if SECTION_END.match(text):
            if values is not None:
                return values
            continue
        if values is None or not text.lower().startswith(".param"):
            continue
        match = PARAM_LINE.match(text)
        if not match:
            raise CardError(f"{path}: cannot read '{text}' in section {section}")
        values[match.group(1)] = Expression(match.group(2), f"{path}: {section} {match.group(1)}").value(values)
    raise CardError(f"{path}: no complete section {section}")


@dataclass(frozen=True)
class GateCapacitance:
    cgs: float
    cgd: float
    cgb: float

    @property
    def cgg(self):
        return self.cgs + self.cgd + self.cgb


def hand(card, corner, finger_width, length, fingers, rfmode=1, pre_layout=1):
    """Saturation figure of a device of fingers of finger_width by length, in metres and farads."""
    if fingers < 1 or finger_width <= 0 or length <= 0:
        raise CardError(f"no device of {fingers} fingers of {finger_width:g} m by {length:g} m")
    names = dict(corner, ng=fingers, rfmode=rfmode, pre_layout=pre_layout)
    value = {key: card.value(key, names) for key in NEEDED}
    for key in ("toxo", "toxovo", "epsroxo"):
        if value[key] <= 0:
            raise CardError(f"{card.path}: card {card.name} gives {key} = {value[key]:g}")
    if value["lov"] < 0:
        raise CardError(f"{card.path}: card {card.name} gives lov = {value['lov']:g}")

    # charge length and width of one finger, as the model takes them
    charge_length = length - 2 * value["lap"] + value["dlq"]
    charge_width = finger_width - 2 * value["wot"] + value["dwq"]
    if charge_length <= 0 or charge_width <= 0:
        raise CardError(f"{card.path}: card {card.name} leaves no gate on {finger_width:g} m by {length:g} m")

    oxide = EPSILON0 * value["epsroxo"] / value["toxo"]
    overlap_oxide = EPSILON0 * value["epsroxo"] / value["toxovo"]
    channel = oxide * charge_width * charge_length * fingers
    overlap = overlap_oxide * charge_width * value["lov"] * fingers

    # The figure leaves out the fringe (cfrw), the fall of each overlap as it depletes, the gate-bulk charge and the
    # channel's distance from the oxide, so it reads high, and most of all in moderate inversion, where the LNA's
    # devices sit.
    return GateCapacitance(cgs=2 / 3 * channel + overlap, cgd=overlap, cgb=0.0)


def kit_hand(kit, finger_width, length, fingers, corner="tt", rfmode=1, pre_layout=1):
    """The hand figure from the kit's own card and corner file."""
    if corner not in kit.MOS_CORNERS:
        raise CardError(f"no transistor corner {corner!r} in {kit.NAME}, only {', '.join(kit.MOS_CORNERS)}")
    models = Path(kit.ngspice_models())
    card = read_card(models / kit.MOS_PARAMETER_FILE, kit.RF_NMOS_CARD)
    corner_values = read_corner(models / kit.MOS_CORNER_FILE, kit.MOS_CORNERS[corner])
    return hand(card, corner_values, finger_width, length, fingers, rfmode, pre_layout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rfcells.gate_capacitance",
                                     description="Print the hand figure of an RF nmos's gate capacitance in "
                                                 "saturation from the kit's card.")
    parser.add_argument("--kit", required=True, help="the process kit, e.g. ihp-sg13g2")
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--finger-width", type=float, required=True, metavar="UM")
    parser.add_argument("--length", type=float, default=0.13, metavar="UM")
    parser.add_argument("--corner", default="tt", help="the kit's transistor corner")
    parser.add_argument("--rfmode", type=int, default=1, choices=(0, 1))
    parser.add_argument("--pre-layout", type=int, default=1, choices=(0, 1))
    args = parser.parse_args(argv)
    try:
        figure = kit_hand(kits.load(args.kit), args.finger_width * MICROMETRE, args.length * MICROMETRE,
                          args.fingers, args.corner, args.rfmode, args.pre_layout)
    except (CardError, kits.KitError, RuntimeError) as error:
        parser.exit(1, f"{error}\n")
    for name in ("cgs", "cgd", "cgb", "cgg"):
        print(f"{name}_ff = {getattr(figure, name) * 1e15:.4g}")


if __name__ == "__main__":
    main()
