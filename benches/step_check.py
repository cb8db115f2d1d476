"""Time-step check of a whole-channel deck: a run with its largest step halved must agree with it

  step_check.py halve DECK OUT      write a copy of DECK whose one transient has its largest step halved,
                                    under ngspice's own truncation tolerance
  step_check.py compare FIGURE WITHIN LOG LOG
                                    read FIGURE from each run's log and fail when they differ by more than WITHIN
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blockrun  # noqa: E402

# ngspice's scale suffixes, longest first so that "meg" is not read as "m"
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
TRAN = re.compile(r"^(\s*)tran(\s+.*)$", re.IGNORECASE)
XTRTOL = re.compile(r"^\s*set\s+xtrtol\b", re.IGNORECASE)


class StepCheckError(ValueError):
    """Raised when a deck or a log cannot give what the check needs."""


def spice_number(text):
    """A SPICE number with its scale suffix, such as 10n or 207u, in base units."""
    match = NUMBER.match(text.strip().lower())
    if match is None:
        raise StepCheckError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name) and suffix[len(name):] in ("", "s"):
            return value * scale
    if suffix in ("", "s"):
        return value
    raise StepCheckError(f"not a SPICE number: {text!r}")


def largest_step(fields):
    """ngspice's largest step of `tran TSTEP TSTOP [TSTART [TMAX]]`: TMAX, or the smaller of TSTEP and the span over 50."""
    if len(fields) not in (2, 3, 4):
        raise StepCheckError(f"tran takes 2 to 4 values, not {len(fields)}: {' '.join(fields)}")
    step, stop = spice_number(fields[0]), spice_number(fields[1])
    start = spice_number(fields[2]) if len(fields) > 2 else 0.0
    if len(fields) == 4:
        return spice_number(fields[3])
    return min(step, (stop - start) / 50)


def halve(text):
    """The deck's text with its one transient's largest step halved and no truncation tolerance of its own.

    The reference is never looser than the deck: a deck that loosens ngspice's truncation tolerance
    (set xtrtol) is compared with a run under ngspice's own.
    """
    lines = [line for line in text.splitlines(keepends=True) if not XTRTOL.match(line)]
    found = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(found) != 1:
        raise StepCheckError(f"the deck holds {len(found)} transient lines, one expected")
    index = found[0]
    indent, rest = TRAN.match(lines[index]).groups()
    fields = rest.split()
    half = largest_step(fields) / 2
    if not half > 0:
        raise StepCheckError(f"the transient's largest step is not positive: {lines[index].strip()}")
    start = fields[2] if len(fields) > 2 else "0"
    ending = "\n" if lines[index].endswith("\n") else ""
    lines[index] = f"{indent}tran {fields[0]} {fields[1]} {start} {half:.6g}{ending}"
    return "".join(lines)


def figure(log_text, name, where):
    """The value printed as `name = number` in a run's log, read as the command benches read theirs."""
    try:
        values = blockrun.figures(log_text, where)
    except blockrun.RunError as error:
        raise StepCheckError(str(error)) from None
    if name not in values:
        raise StepCheckError(f"{where}: {name} is not printed")
    if not math.isfinite(values[name]):
        raise StepCheckError(f"{where}: {name} = {values[name]} is not finite")
    return values[name]


def read(path):
    """A file's text, or a clear error."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise StepCheckError(f"{path}: {error.strerror}") from None


def compare(name, within, paths):
    """Both runs' figures and whether they agree within the bound, as lines and a verdict."""
    if len(paths) != 2:
        raise StepCheckError(f"two logs expected, {len(paths)} given")
    values = []
    for path in paths:
        values.append(figure(read(path), name, path))
    difference = abs(values[0] - values[1])
    lines = [f"{name} = {value:.4f} ({path})" for value, path in zip(values, paths)]
    lines.append(f"{name}_difference = {difference:.4f} (at most {within:g})")
    return lines, difference <= within


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "halve":
            result = halve(read(argv[1]))
            with open(argv[2], "w") as handle:
                handle.write(result)
            return 0
        if len(argv) == 5 and argv[0] == "compare":
            try:
                within = float(argv[2])
            except ValueError:
                raise StepCheckError(f"bound {argv[2]!r} is not a number") from None
            if not within >= 0:
                raise StepCheckError(f"bound {argv[2]} is negative")
            lines, agree = compare(argv[1], within, argv[3:])
            print("\n".join(lines))
            print("step_check = agree" if agree else "step_check = differ")
            return 0 if agree else 1
    except StepCheckError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 2
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
