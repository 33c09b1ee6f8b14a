import math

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
