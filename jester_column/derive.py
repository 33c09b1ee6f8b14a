import functools
import sys
from pathlib import Path

import sympy
from sympy import Add, Eq, Integer, Mul, Poly, Rational, Symbol, expand, factor, latex, solve

CITATION = "*A 10-bit low power SAR A/D converter based on 90 nm CMOS*, section 6.1"

V_in = Symbol("V_in", real=True)
V_M = Symbol("V_M", real=True)
V_L = Symbol("V_L", real=True)
V_5 = Symbol("V_5", real=True)
V_cm = Symbol("V_cm", real=True)
V_ref = Symbol("V_ref", positive=True)
C_0 = Symbol("C_0", positive=True)
C_p = Symbol("C_p", nonnegative=True)  # top plate to ground

BITS_MAX = 16  # every code's threshold is solved, and 20 bits already take minutes


class DerivationError(ValueError):
    """key names the parameter at fault, so that a caller can point at the input it came from."""

    def __init__(self, message, key=None):
        super().__init__(f"{key}: {message}" if key else message)
        self.key = key


def _check_whole(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DerivationError(f"{value!r} is not a whole number of at least 1", name)


def _check(bits, ladder_bits, c1_units, c2_units):
    _check_whole(bits=bits, ladder_bits=ladder_bits, c1_units=c1_units, c2_units=c2_units)
    if bits < ladder_bits:
        raise DerivationError(f"{bits} is below ladder_bits = {ladder_bits}", "bits")
    if bits > BITS_MAX:
        raise DerivationError(f"{bits} is over the {BITS_MAX} bits the derivation solves", "bits")

    # V_L is a tap of the same ladder, so the LSB code must fit on it.
    if bits - ladder_bits > ladder_bits:
        raise DerivationError(f"{bits} bits leave {bits - ladder_bits} LSB bits, more taps than a "
                              f"{ladder_bits}-bit ladder has", "bits")


# CHARGE BALANCE

def _plate_charge(units, bottom):
    capacitance = C_0 if units == 1 else Mul(units, C_0, evaluate=False)
    return Mul(capacitance, Add(V_cm, -bottom, evaluate=False), evaluate=False)


def charge_balance(c1_units=8, c2_units=1):
    # Built unevaluated so that the note prints it in circuit order.
    sampled = Add(_plate_charge(c1_units, V_in), _plate_charge(c2_units, V_5), C_p * V_cm, evaluate=False)
    converted = Add(_plate_charge(c1_units, V_M), _plate_charge(c2_units, V_L), C_p * V_cm, evaluate=False)
    return Eq(sampled, converted, evaluate=False)


@functools.lru_cache(maxsize=None, typed=True)
def transfer(c1_units=8, c2_units=1):
    _check_whole(c1_units=c1_units, c2_units=c2_units)
    solutions = solve(charge_balance(c1_units, c2_units), V_in)
    if len(solutions) != 1:
        raise DerivationError(f"charge balance gives {len(solutions)} solutions for V_in")
    stray = solutions[0].free_symbols - {V_M, V_L, V_5}
    if stray:
        raise DerivationError(f"V_in = {solutions[0]} still depends on {sorted(map(str, stray))}")
    return Eq(V_in, solutions[0])


# LADDER

def tap(k, ladder_bits=7):
    return (k + Rational(1, 2)) * V_ref / 2**ladder_bits


def _threshold(code_msb, code_lsb, bits, ladder_bits, c1_units, c2_units):
    return transfer(c1_units, c2_units).rhs.subs({V_M: tap(code_msb, ladder_bits),
                                                  V_L: tap(code_lsb, ladder_bits)})


def _units(units):
    return "C0" if units == 1 else f"{units} C0"


def _case(bits, ladder_bits, c1_units, c2_units):
    return (f"{bits} bits on a {ladder_bits}-bit ladder with "
            f"C1 = {_units(c1_units)} and C2 = {_units(c2_units)}")


# V5

@functools.lru_cache(maxsize=None, typed=True)
def v5_fraction(bits=10, ladder_bits=7, c1_units=8, c2_units=1):
    _check(bits, ladder_bits, c1_units, c2_units)
    lsb_bits = bits - ladder_bits
    code_msb, code_lsb = sympy.symbols("m l", integer=True, nonnegative=True)
    residual = expand(_threshold(code_msb, code_lsb, bits, ladder_bits, c1_units, c2_units)
                      - (2**lsb_bits * code_msb + code_lsb) * V_ref / 2**bits)

    # Every code of the converter gives one condition on V5.
    conditions = {residual.xreplace({code_msb: Integer(msb), code_lsb: Integer(lsb)})
                  for msb in range(2**ladder_bits) for lsb in range(2**lsb_bits)}
    solutions = solve(list(conditions), V_5, dict=True)
    if not solutions:
        step = expand(residual.diff(code_lsb) + V_ref / 2**bits)
        raise DerivationError(
            f"no V5 puts every threshold at n V_ref/{2**bits} for "
            f"{_case(bits, ladder_bits, c1_units, c2_units)}: "
            f"one LSB code step moves V_in by {step}, not V_ref/{2**bits}", "c1_units")
    if len(solutions) != 1 or V_5 not in solutions[0]:
        raise DerivationError(f"V5 is not fixed by the code thresholds for "
                              f"{_case(bits, ladder_bits, c1_units, c2_units)}", "c1_units")
    fraction = sympy.simplify(solutions[0][V_5] / V_ref)
    if not fraction.is_Rational:
        raise DerivationError(f"V5 / V_ref = {fraction} is not a number")
    return fraction


def v5_tap(bits=10, ladder_bits=7, c1_units=8, c2_units=1):
    fraction = v5_fraction(bits, ladder_bits, c1_units, c2_units)
    k = Symbol("k")
    index = solve(Eq(tap(k, ladder_bits), fraction * V_ref), k)[0]
    if not index.is_Integer or not 0 <= index < 2**ladder_bits:
        raise DerivationError(f"V5 = {fraction} V_ref is not a tap of the {ladder_bits}-bit ladder "
                              f"(it falls at k = {index})", "c1_units")
    return int(index)


# CODE WEIGHTS

def code_bits(bits=10):
    return sympy.symbols(f"D0:{bits}", integer=True)


def code_weights(bits=10, ladder_bits=7, c1_units=8, c2_units=1):
    fraction = v5_fraction(bits, ladder_bits, c1_units, c2_units)
    lsb_bits = bits - ladder_bits
    digits = code_bits(bits)
    code_msb = sum((digits[i] * 2**(i - lsb_bits) for i in range(lsb_bits, bits)), Integer(0))
    code_lsb = sum((digits[i] * 2**i for i in range(lsb_bits)), Integer(0))
    v_in = expand(_threshold(code_msb, code_lsb, bits, ladder_bits, c1_units, c2_units)
                  .subs(V_5, fraction * V_ref) / V_ref)

    polynomial = Poly(v_in, *digits)
    if polynomial.total_degree() > 1 or polynomial.coeff_monomial(1) != 0:
        raise DerivationError(f"V_in / V_ref = {v_in} is not a sum of bit weights")
    return [polynomial.coeff_monomial(digits[i]) for i in reversed(range(bits))]


# DOCUMENT

def _math(expression):
    return f"$$\n{latex(expression, order='none')}\n$$"


def _consistent(bits, ladder_bits, c1_units, c2_units):
    try:
        v5_fraction(bits, ladder_bits, c1_units, c2_units)
    except DerivationError:
        return False
    return True


def render(bits=10, ladder_bits=7, c1_units=8, c2_units=1):
    _check(bits, ladder_bits, c1_units, c2_units)
    lsb_bits = bits - ladder_bits
    if lsb_bits < 1:
        raise DerivationError(f"the note describes a V_L tree, which {bits} bits "
                              f"on a {ladder_bits}-bit ladder lack", "bits")
    relation = transfer(c1_units, c2_units)
    fraction = v5_fraction(bits, ladder_bits, c1_units, c2_units)
    index = v5_tap(bits, ladder_bits, c1_units, c2_units)
    weights = code_weights(bits, ladder_bits, c1_units, c2_units)
    lsb = V_ref / 2**bits
    top_lsb = 2**lsb_bits - 1

    rows = []
    for position, weight in zip(reversed(range(bits)), weights):
        tree = "V_M" if position >= lsb_bits else "V_L"
        rows.append(f"| D{position} | {tree} | {weight} | {weight * 2**bits} |")

    lines = [
        "<!-- generated by jester_column/derive.py; do not edit -->",
        "# Transfer of the column slice",
        "",
        f"The slice converts with a {ladder_bits}-bit resistor ladder and the capacitor pair "
        f"C1 = {_units(c1_units)}, C2 = {_units(c2_units)}, the R-C combination of {CITATION}. "
        f"C1 samples the column line and is then switched to V_M, the ladder tap chosen by the "
        f"{ladder_bits} MSBs (D{bits - 1} to D{lsb_bits}). C2 is held at V5 during sampling and is "
        f"then switched to V_L, one of taps 0 to {top_lsb} chosen by the {lsb_bits} LSBs "
        f"(D{lsb_bits - 1} to D0). Tap k of the ladder is at",
        "",
        _math(Eq(Symbol("V(k)"), tap(Symbol("k"), ladder_bits))),
        "",
        "## Charge balance",
        "",
        "During sampling the top plate is reset to V_cm, C1's bottom plate is at V_in and C2's at V5. "
        "During conversion C1 is at V_M and C2 at V_L, and the comparator decides at the threshold, "
        "where the top plate is back at V_cm. The top plate floats in between, so its charge "
        "is the same in both phases:",
        "",
        _math(charge_balance(c1_units, c2_units)),
        "",
        "The parasitic capacitance from the top plate to ground (C_p) holds the same charge in "
        "both phases and drops out, and so does C0. Solving for V_in gives the transfer",
        "",
        _math(Eq(V_in, Add(V_M, factor(relation.rhs - V_M), evaluate=False))),
        "",
        "## V5",
        "",
        f"With V_M = V(m) for the MSB code m and V_L = V(l) for the LSB code l, we require the "
        f"threshold of every code n = {2**lsb_bits} m + l to lie at exactly n V_ref / {2**bits}. "
        f"The {2**bits} conditions have a single solution,",
        "",
        _math(Eq(V_5, fraction * V_ref)),
        "",
        f"which is tap {index} of the ladder. The V_L tree therefore selects tap {index} while C1 samples.",
        "",
        "## Code weights",
        "",
        "Substituting V5 and the taps into the transfer leaves V_in as a plain binary sum of the "
        "output bits, with no offset:",
        "",
        "| bit | tree | weight (V_ref) | weight (LSB) |",
        "|---|---|---|---|",
        *rows,
        "",
        f"The weights add up to {sum(weights)} V_ref, the threshold of the top code.",
        "",
    ]

    # C1 one unit short
    short = c1_units - 1
    if short >= 1 and not _consistent(bits, ladder_bits, short, c2_units):
        short_relation = transfer(short, c2_units).rhs
        step = expand(short_relation.diff(V_L) * (tap(1, ladder_bits) - tap(0, ladder_bits)))
        carry = expand((short_relation.subs({V_M: tap(1, ladder_bits), V_L: tap(0, ladder_bits)})
                        - short_relation.subs({V_M: tap(0, ladder_bits), V_L: tap(top_lsb, ladder_bits)}))
                       / lsb)
        if carry == 0:
            effect = "does not move at all, so the code below every major carry is missing"
        else:
            effect = f"moves by {carry} LSB instead of 1 LSB"
        lines += [
            f"## C1 = {_units(short)}",
            "",
            f"With one unit missing from C1, a step of the LSB code moves V_in by {step} instead of "
            f"{lsb}, and no V5 puts every threshold on its ideal value. At a major carry "
            f"(l = {top_lsb} to l = 0 with m + 1) the threshold {effect}. "
            "The DNL at the major carries (row dnl_carries) must catch this error.",
            "",
        ]
    return "\n".join(lines)


def write(path, bits=10, ladder_bits=7, c1_units=8, c2_units=1):
    text = render(bits, ladder_bits, c1_units, c2_units)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m jester_column.derive doc/derivation.md")
    write(sys.argv[1])
