import math
import re

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def read_prints(text, known, form, error):
    """Every line of a log that known matches, as (line number, match), in order.

    Each such line must be form's 'name = number', its name in form's first group and its value in
    the group named value. A garbled line, a name printed twice or a value that is not finite
    raises error.
    """
    found, seen = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not known.match(line):
            continue
        match = form.match(line)
        if not match:
            raise error(f"line {number} is not 'name = number': {line.strip()!r}")
        name = match.group(1).lower()
        if name in seen:
            raise error(f"line {number}: {name} is printed again, first on line {seen[name]}")
        seen[name] = number
        if not math.isfinite(float(match.group("value"))):
            raise error(f"line {number}: value is not finite in {line.strip()!r}")
        found.append((number, match))
    return found


def read_figures(text, names, error):
    """Each of names, printed once in the log as 'name = number', by name; a name the log lacks, in
    either case, or one it prints garbled or twice raises error."""
    known = re.compile(rf"^\s*({'|'.join(names)})\b", re.IGNORECASE)
    form = re.compile(rf"^\s*({'|'.join(names)})\s*=\s*(?P<value>{NUMBER})\s*$", re.ASCII)
    found = {match.group(1).lower(): float(match.group("value")) for _, match in read_prints(text, known, form, error)}
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the run printed no {', '.join(missing)}")
    return found
