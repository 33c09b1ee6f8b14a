import math
import os
import re
import sys
from pathlib import Path

from .prints import NUMBER, read_prints

KNOWN = re.compile(r"^\s*(c1_ff|c2_code)", re.IGNORECASE)
LINE = re.compile(rf"^\s*(c1_ff|c2_code(\d+)_ff)\s*=\s*(?P<value>{NUMBER})\s*$", re.ASCII)


class WeightsError(Exception):
    pass


def read_log(text, codes=None):
    """C1 and C2 at every code, in fF, from the deck's printed lines.

    Every line that starts with c1_ff or c2_code must be one of the deck's
    'name = number' prints, each printed once. A garbled or repeated print is
    refused rather than passed over or overwritten. Without codes, the count
    is the highest code printed plus one, which must be a power of two of at
    least 2 with no code missing below it.
    """
    values = {}
    for number, match in read_prints(text, KNOWN, LINE, WeightsError):
        name, index = match.group(1), match.group(2)
        if index is not None:
            if index != str(int(index)):
                raise WeightsError(f"line {number}: {name} has a malformed trim code {index!r}")
            if codes is not None and int(index) >= codes:
                raise WeightsError(f"line {number}: {name} names trim code {index}, outside 0 to {codes - 1}")
        values[name] = float(match.group("value"))

    # codes printed
    if "c1_ff" not in values:
        raise WeightsError("c1_ff is not in the log")
    printed = {int(name[len("c2_code"):-len("_ff")]) for name in values if name != "c1_ff"}
    if codes is None:
        if not printed:
            raise WeightsError("no c2_code line is in the log")
        codes = max(printed) + 1
    missing = [code for code in range(codes) if code not in printed]
    if missing:
        raise WeightsError(f"c2_code{missing[0]}_ff is not in the log")
    if codes < 2 or codes & (codes - 1):
        raise WeightsError(f"the log holds codes 0 to {codes - 1}, not the 2, 4, 8 ... codes of whole trim bits")
    return values["c1_ff"], [values[f"c2_code{code}_ff"] for code in range(codes)]


def figures(c1, c2, c1_units=8):
    """Ratio error at each code, reach on each side of nominal and the steps spare on each side."""
    if len(c2) < 2:
        raise WeightsError("C2 needs at least two trim codes")
    if not all(math.isfinite(value) for value in [c1, *c2]):
        raise WeightsError("a weight is not a finite number")
    if c1 <= 0 or any(value <= 0 for value in c2):
        raise WeightsError("a weight is not positive; the top-plate current has the wrong sense")
    nominal = c1 / c1_units
    ratios = [value / nominal for value in c2]
    steps = [(c2[code + 1] - c2[code]) / nominal for code in range(len(c2) - 1)]
    if min(steps) <= 0:
        raise WeightsError("C2 does not rise with the trim code")
    mean_step = (ratios[-1] - ratios[0]) / (len(c2) - 1)

    # Nominal position in steps, extrapolated with the mean step outside the range.
    last = len(c2) - 1
    if ratios[0] >= 1:
        position = (1 - ratios[0]) / mean_step
    elif ratios[-1] <= 1:
        position = last + (1 - ratios[-1]) / mean_step
    else:
        code = next(code for code in range(last) if ratios[code] <= 1 < ratios[code + 1])
        position = code + (1 - ratios[code]) / (ratios[code + 1] - ratios[code])

    result = {f"ratio_error_pct_code{code}": 100 * (ratio - 1) for code, ratio in enumerate(ratios)}
    result.update({
        "reach_below_pct": 100 * (1 - ratios[0]),
        "reach_above_pct": 100 * (ratios[-1] - 1),
        "step_pct_min": 100 * min(steps),
        "step_pct_max": 100 * max(steps),
        "nominal_code": position,
        "spare_below_steps": position,
        "spare_above_steps": last - position,
    })
    return result


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"weights: the post-processor takes no arguments, got {' '.join(argv)!r}", file=sys.stderr)
        return 1

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("weights: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        c1, c2 = read_log(log.read_text())
        result = figures(c1, c2)
    except (OSError, UnicodeDecodeError, WeightsError) as error:
        print(f"weights: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
