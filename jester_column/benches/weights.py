import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
KNOWN = re.compile(r"^\s*(c1_ff|c2_code)", re.IGNORECASE)
LINE = re.compile(rf"^\s*(c1_ff|c2_code(\d+)_ff)\s*=\s*({NUMBER})\s*$", re.ASCII)


class WeightsError(Exception):
    pass


def read_log(text, codes=8):
    """C1 and C2 at every code, in fF, from the deck's printed lines.

    Every line that starts with c1_ff or c2_code must be one of the deck's
    'name = number' prints, each printed once. A garbled or repeated print is
    refused rather than passed over or overwritten.
    """
    values, seen = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not KNOWN.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise WeightsError(f"line {number} is not 'name = number': {line.strip()!r}")

        name, index = match.group(1), match.group(2)
        if index is not None:
            if index != str(int(index)):
                raise WeightsError(f"line {number}: {name} has a malformed trim code {index!r}")
            if int(index) >= codes:
                raise WeightsError(f"line {number}: {name} names trim code {index}, outside 0 to {codes - 1}")
        if name in seen:
            raise WeightsError(f"line {number}: {name} is printed again, first on line {seen[name]}")
        seen[name] = number

        value = float(match.group(3))
        if not math.isfinite(value):
            raise WeightsError(f"line {number}: value is not finite in {line.strip()!r}")
        values[name] = value

    if "c1_ff" not in values:
        raise WeightsError("c1_ff is not in the log")
    missing = [code for code in range(codes) if f"c2_code{code}_ff" not in values]
    if missing:
        raise WeightsError(f"c2_code{missing[0]}_ff is not in the log")
    return values["c1_ff"], [values[f"c2_code{code}_ff"] for code in range(codes)]


def figures(c1, c2, c1_units=8):
    """Ratio error at each code, reach below nominal and the steps spare on each side."""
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
        "step_pct_min": 100 * min(steps),
        "step_pct_max": 100 * max(steps),
        "nominal_code": position,
        "spare_below_steps": position,
        "spare_above_steps": last - position,
    })
    return result


def fit(c1_ff, c2_ff, sizing, mim):
    """Edge coupling (F/um) and middle-node capacitance (F) of the drawn pair, from one run's weights."""
    from ..sizing.cap_pair import Drawn  # scipy only for the fit, not for the bench

    sizes = sizing["cap_pair"]["sizes"]
    side = sizes["unit_side_um"]["value"]
    trim = sizes["trim_unit_side_um"]["value"]
    units = sizes["c1_units"]["value"]
    edge = (c1_ff * 1e-15 - units * mim.capacitance(side, side)) / (units * 4 * side)
    unit = Drawn(mim, edge, 0.0).unit(trim, trim)
    pair = (c2_ff[1] - c2_ff[0]) * 1e-15
    if pair <= 0:
        raise WeightsError("bit 0 adds no capacitance")
    return edge, unit * unit / pair - 2 * unit


# COMMAND LINE
class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise WeightsError(message)


def arguments(argv):
    parser = Arguments(
        prog="python3 -m jester_column.benches.weights",
        allow_abbrev=False,
        description="Without arguments, the post-processor of the weights bench on $SIGNOFF_DIR/run.log.",
    )
    parser.add_argument("--fit", metavar="RUN_LOG", help="fit the drawn pair to the run.log of the bench at tt")
    parser.add_argument("--sizing", help="sizing of the fit (default design/sizing.json)")
    parsed = parser.parse_args(argv)
    if parsed.sizing is not None and parsed.fit is None:
        raise WeightsError("--sizing is only read with --fit")
    return parsed


def fit_command(run_log, sizing_path):
    from .. import devices

    try:
        c1, c2 = read_log(Path(run_log).read_text())
        sizing = json.loads(Path(sizing_path).read_text())
        edge, middle = fit(c1, c2, sizing, devices.mim(corner="nom"))
    except (OSError, ValueError, KeyError, WeightsError, devices.DeviceError) as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    print(f"edge_coupling = {edge:.4g}")
    print(f"pair_middle_capacitance = {middle:.4g}")
    return 0


def bench_command():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("weights: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        c1, c2 = read_log(log.read_text())
        result = figures(c1, c2)
    except (OSError, WeightsError) as error:
        print(f"weights: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    try:
        parsed = arguments(sys.argv[1:] if argv is None else argv)
    except WeightsError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    if parsed.fit is None:
        return bench_command()
    return fit_command(parsed.fit, parsed.sizing or "design/sizing.json")


if __name__ == "__main__":
    sys.exit(main())
