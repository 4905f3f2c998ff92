# Conversions in both modes

import ast
import operator
import re
import sys
from pathlib import Path

from . import cli
from .codes import DEFAULT_FILE, read_codes
from .table import MeasureError

DECK = Path("bench/function.sp")

# bench order: three levels in 6-bit mode, then the same in 8-bit mode
LEVELS = (0.2, 0.475, 0.75)
MODES = ((6, 63), (8, 255))

# the deck's strobe of each conversion, and the spacing after the last
STROBES = ("t0", "t1", "t2", "t3", "t4", "t5")
LAST_PERIOD = "period8"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def conversion_names():
    return [f"{bits}-bit {level} V" for bits, _ in MODES for level in LEVELS]


def deck_parameters(path):
    """Expressions of the .param lines of a deck, keyed by lower-case name."""
    path = Path(path)
    with cli.reading(path):
        try:
            text = path.read_text(encoding="ascii")
        except FileNotFoundError:
            raise MeasureError("deck not found") from None
        except (OSError, UnicodeDecodeError):
            raise MeasureError("deck cannot be read as text") from None

        # join continuation lines
        statements = []
        for line in text.splitlines():
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            else:
                statements.append(line)

        expressions = {}
        for statement in statements:
            words = statement.split(maxsplit=1)
            if len(words) == 2 and words[0].lower() == ".param":
                for name, value in ASSIGNMENT.findall(words[1]):
                    expressions[name.lower()] = value
        return expressions


def parameter_value(name, expressions, using=()):
    """Value of one .param, with the names that it uses evaluated in turn."""
    if name in using:
        raise MeasureError(f".param {name} depends on itself")
    text = expressions[name]

    def scaled(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SCALES.get((match.group(3) or "").lower(), 1.0))

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in expressions:
                raise MeasureError(f".param {name}={text} uses {node.id}, which no .param sets")
            return parameter_value(node.id.lower(), expressions, using + (name,))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise MeasureError(f".param {name}={text} is not plain arithmetic")

    try:
        tree = ast.parse(NUMBER.sub(scaled, text.strip("{} ")), mode="eval")
    except SyntaxError:
        raise MeasureError(f".param {name}={text} is not plain arithmetic") from None
    try:
        return walk(tree)
    except ZeroDivisionError:
        raise MeasureError(f".param {name}={text} divides by zero") from None


def conversion_windows(expressions):
    """(start, end) in seconds of each conversion, from its strobe to the next
    strobe, and to one 8-bit period after the last."""
    missing = [name for name in STROBES + (LAST_PERIOD,) if name not in expressions]
    if missing:
        raise MeasureError("no .param " + ", ".join(missing))

    starts = [parameter_value(name, expressions) for name in STROBES]
    ends = starts[1:] + [starts[-1] + parameter_value(LAST_PERIOD, expressions)]
    for name, start, end in zip(STROBES, starts, ends):
        if not end > start:
            raise MeasureError(f"strobe {name} at {start * 1e9:.1f} ns is not before the next at {end * 1e9:.1f} ns")
    return list(zip(starts, ends))


def assign_pulses(pulses, windows):
    """Code of each conversion from the (time, code) of every done pulse,
    None where no pulse fell in its window."""
    names = conversion_names()
    found = [[] for _ in windows]
    for time, code in pulses:
        index = next((index for index, (start, end) in enumerate(windows) if start <= time < end), None)
        if index is None:
            raise MeasureError(
                f"done pulse at {time * 1e9:.1f} ns (code {code}) is outside every conversion, "
                f"{windows[0][0] * 1e9:.1f} to {windows[-1][1] * 1e9:.1f} ns"
            )
        found[index].append((time, code))

    # refuse a window with more than one pulse
    for name, (start, end), window_pulses in zip(names, windows, found):
        if len(window_pulses) > 1:
            listed = ", ".join(f"code {code} at {time * 1e9:.1f} ns" for time, code in window_pulses)
            raise MeasureError(
                f"{len(window_pulses)} done pulses in the {name} conversion, "
                f"{start * 1e9:.1f} to {end * 1e9:.1f} ns: {listed}"
            )
    return [window_pulses[0][1] if window_pulses else None for window_pulses in found]


def good_conversions(codes):
    """Count of good conversions. codes holds the code of each conversion in
    bench order, None for one without a done pulse."""
    expected = len(LEVELS) * len(MODES)
    if len(codes) != expected:
        raise MeasureError(f"{len(codes)} conversion codes, {expected} expected")

    good = 0
    for mode_index, (bits, saturated) in enumerate(MODES):
        first = mode_index * len(LEVELS)
        mode_codes = list(codes[first:first + len(LEVELS)])

        for index, code in enumerate(mode_codes):
            lower = mode_codes[index - 1] if index > 0 else None
            higher = mode_codes[index + 1] if index + 1 < len(mode_codes) else None

            # judge completion, range and order
            reasons = []
            if code is None:
                reasons.append("no done pulse")
            else:
                if not 0 < code < saturated:
                    reasons.append(f"outside 1 to {saturated - 1}")
                if lower is not None and not code > lower:
                    reasons.append(f"not above {lower}")
                if higher is not None and not code < higher:
                    reasons.append(f"not below {higher}")

            verdict = "good" if not reasons else "bad, " + ", ".join(reasons)
            cli.progress(
                f"function: {bits}-bit {LEVELS[index]} V: code {code}, {verdict}"
            )
            if not reasons:
                good += 1
    return good


def _figures(argv):
    parser = cli.single_file_parser(
        "function", DEFAULT_FILE, "Good conversions of three levels in both modes."
    )
    parser.add_argument(
        "--deck", type=Path, default=DECK,
        help=f"deck whose .param lines give the strobe times (default: {DECK})",
    )
    arguments = parser.parse_args(argv)
    path = cli.input_path(arguments.file, DEFAULT_FILE)

    # take each conversion's window from the deck's strobes
    with cli.reading(arguments.deck):
        windows = conversion_windows(deck_parameters(arguments.deck))

    with cli.reading(path):
        codes = assign_pulses(read_codes(path), windows)
        return {"good_conversions": good_conversions(codes)}


def main(argv=None):
    return cli.run("function", _figures, argv)


if __name__ == "__main__":
    sys.exit(main())
