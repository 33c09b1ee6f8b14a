import dataclasses
import math
import tomllib
from pathlib import Path

LIMITS = Path("signoff/column_sar.limits.toml")
INPUTS = Path("spec/column_sar.inputs.toml")


class SpecError(Exception):
    pass


# RANGES OF THE INPUTS

@dataclasses.dataclass(frozen=True)
class Range:
    above: float | None = None        # exclusive
    least: int | None = None          # inclusive
    below: float | str | None = None  # exclusive, or the name of another key of the table

    def check(self, value, table, key):
        if self.above is not None and not value > self.above:
            raise SpecError(f"{key}: {value!r} is not above {self.above}")
        if self.least is not None and not value >= self.least:
            raise SpecError(f"{key}: {value!r} is below {self.least}")
        if isinstance(self.below, str):
            other = table[self.below]
            if not value < other:
                raise SpecError(f"{key}: {value!r} is not below {self.below} = {other!r}")
        elif self.below is not None and not value < self.below:
            raise SpecError(f"{key}: {value!r} is not below {self.below}")


def _within(above=None, least=None, below=None):
    return dataclasses.field(metadata={"range": Range(above, least, below)})


def _positive():
    return _within(above=0)


def _count(below=None):
    return _within(least=1, below=below)


def _fraction(below=1):
    return _within(above=0, below=below)


@dataclasses.dataclass(frozen=True)
class Converter:
    bits: int = _count()
    ladder_bits: int = _count(below="bits")
    vref: float = _positive()
    vdd: float = _positive()
    vddl: float = _positive()
    conversion_rate: float = _positive()
    clocks_per_conversion: int = _count()
    sample_clocks: int = _count(below="clocks_per_conversion")

    @property
    def lsb(self):
        return self.vref / 2**self.bits

    @property
    def clock_period(self):
        return 1 / (self.conversion_rate * self.clocks_per_conversion)


@dataclasses.dataclass(frozen=True)
class Column:
    line_capacitance: float = _positive()
    pixel_bias_current: float = _positive()
    sampling_window: float = _positive()
    slices_per_bank: int = _count()
    columns_per_sensor: int = _count()
    mismatch_samples: int = _count()


@dataclasses.dataclass(frozen=True)
class CapPair:
    c1_units: int = _count()
    c2_units: int = _count()
    trim_bits_max: int = _count()
    trim_chain_max: int = _within(least=2)
    trim_step_min: float = _fraction(below="trim_step_max")
    trim_step_max: float = _fraction()
    trim_reach_below_max: float = _fraction()
    trim_reach_above_max: float = _fraction()
    trim_coverage_sigma: float = _positive()
    trim_unit_side_min: float = _positive()
    trim_unit_side_max: float = _within(above=0, below="unit_side_max")
    unit_side_max: float = _positive()
    ktc_noise_max: float = _positive()
    ratio_sigma_max: float = _fraction()


@dataclasses.dataclass(frozen=True)
class Ladder:
    unit_sigma_max: float = _fraction()
    current_max: float = _positive()
    legs_max: int = _count()
    leg_length_min: float = _within(above=0, below="leg_length_max")
    leg_length_max: float = _positive()
    seed_sets: int = _count()


@dataclasses.dataclass(frozen=True)
class TapMux:
    settling_time: float = _positive()
    first_step_lsb: float = _positive()
    gate_length: float = _positive()
    width_min: float = _within(above=0, below="width_max")
    width_max: float = _positive()
    width_ratio: float = _within(above=1)
    node_wiring: float = _within(above=0)
    output_wiring: float = _within(above=0)
    tap_wiring: float = _within(above=0)


@dataclasses.dataclass(frozen=True)
class Comparator:
    vcm: float = _positive()
    trim_bits: int = _count(below=9)
    trim_step: float = _positive()
    range_use: float = _fraction()
    ref_match: float = _fraction()
    votes: int = _count()
    trim_side_min: float = _within(above=0, below="trim_side_max")
    trim_side_max: float = _positive()
    input_length: float = _positive()
    input_width_max: float = _positive()
    least_length: float = _positive()
    least_width: float = _within(above=0, below="input_width_max")
    tail_width: float = _positive()
    tail_length: float = _positive()
    latch_nfet_width: float = _positive()
    latch_nfet_length: float = _positive()
    latch_pfet_width: float = _positive()
    latch_pfet_length: float = _positive()


@dataclasses.dataclass(frozen=True)
class Pixel:
    reset_width: float = _positive()
    reset_length: float = _positive()
    follower_width: float = _positive()
    follower_length: float = _positive()
    select_width: float = _positive()
    select_length: float = _positive()
    photodiode_area: float = _positive()
    photodiode_perimeter: float = _positive()
    reset_drain: float = _positive()
    reset_overdrive_min: float = _positive()
    photocurrent: float = _positive()


@dataclasses.dataclass(frozen=True)
class PixelBias:
    sink_length: float = _positive()
    sink_width_min: float = _within(above=0, below="sink_width_max")
    sink_width_max: float = _positive()
    sink_width_ratio: float = _within(above=1)
    headroom: float = _positive()
    droop: float = _fraction()


@dataclasses.dataclass(frozen=True)
class SampleSwitch:
    switch_share: float = _fraction()
    switch_length: float = _positive()
    switch_width_min: float = _within(above=0, below="switch_width_max")
    switch_width_max: float = _positive()
    switch_width_ratio: float = _within(above=1)


@dataclasses.dataclass(frozen=True)
class LevelShifter:
    shifter_length: float = _positive()
    shifter_width_min: float = _within(above=0, below="shifter_width_max")
    shifter_width_max: float = _positive()
    shifter_width_ratio: float = _within(above=1)
    cross_width: float = _positive()
    cross_length: float = _positive()
    output_ratio: float = _positive()
    delay_max: float = _positive()
    line_wiring: float = _within(above=0)
    shifters: int = _count()


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: tuple = ()

    def param(self, key):
        params = dict(self.params)
        if key not in params:
            raise SpecError(f"corner {self.name}: params.{key}: missing")
        return params[key]


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    samples: int = 0
    corners: tuple = ()
    statistic: str = ""
    stretch: bool = False
    about: str = ""
    reason: str = ""


@dataclasses.dataclass(frozen=True)
class Fault:
    name: str
    patch: str = ""
    build: str = ""
    fails: str = ""
    command: str = ""
    says: str = ""


@dataclasses.dataclass(frozen=True)
class Spec:
    limits_path: Path
    inputs_path: Path
    kind: str
    kit: str
    corners: tuple
    rows: tuple
    faults: tuple
    converter: Converter
    column: Column
    cap_pair: CapPair
    ladder: Ladder
    tap_mux: TapMux
    comparator: Comparator
    pixel: Pixel
    pixel_bias: PixelBias
    sample_switch: SampleSwitch
    level_shifter: LevelShifter

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.limits_path}: spec.{name}: missing row")

    def limit(self, name, side):
        if side not in ("min", "max"):
            raise SpecError(f"{self.limits_path}: spec.{name}.{side}: a limit is min or max")
        value = getattr(self.row(name), side)
        if value is None:
            raise SpecError(f"{self.limits_path}: spec.{name}.{side}: missing limit")
        return value

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.limits_path}: corner {name!r} is not in the specification")


INPUT_TABLES = {"converter": Converter, "column": Column, "cap_pair": CapPair, "ladder": Ladder, "tap_mux": TapMux,
                "comparator": Comparator, "pixel": Pixel, "pixel_bias": PixelBias, "sample_switch": SampleSwitch,
                "level_shifter": LevelShifter}
LIMIT_KEYS = {"kind", "kit", "corner", "spec", "fault"}


def _read(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable as TOML: {error}") from None


def _number(value, where, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise SpecError(f"{where}: {value!r} is not a finite number")
    if integer and value != int(value):
        raise SpecError(f"{where}: {value!r} is not a whole number")
    return int(value) if integer else float(value)


def _text(value, where):
    if not isinstance(value, str):
        raise SpecError(f"{where}: {value!r} is not text")
    return value


def _build(cls, table, where):
    """Fill a dataclass from a TOML table, by the field types."""
    if not isinstance(table, dict):
        raise SpecError(f"{where}: expected a table")
    fields = {field.name: field for field in dataclasses.fields(cls)}
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise SpecError(f"{where}.{unknown[0]}: unknown key")
    values = {}
    for name, field in fields.items():
        key = f"{where}.{name}"
        if name not in table:
            if field.default is dataclasses.MISSING:
                raise SpecError(f"{key}: missing")
            continue
        value = table[name]
        kind = field.type
        if kind is int:
            values[name] = _number(value, key, integer=True)
        elif kind is float or kind == float | None:
            values[name] = _number(value, key)
        elif kind is str:
            values[name] = _text(value, key)
        elif kind is bool:
            if not isinstance(value, bool):
                raise SpecError(f"{key}: {value!r} is not true or false")
            values[name] = value
        elif kind is tuple:
            if isinstance(value, dict):
                values[name] = tuple(sorted((k, _number(v, f"{key}.{k}")) for k, v in value.items()))
            elif isinstance(value, list):
                values[name] = tuple(_text(item, key) for item in value)
            else:
                raise SpecError(f"{key}: expected a list or a table")
        else:
            raise SpecError(f"{key}: no reader for {kind}")

    # Ranges go after every value is read, since a bound may name another key.
    for name, field in fields.items():
        if "range" in field.metadata:
            field.metadata["range"].check(values[name], values, f"{where}.{name}")
    return cls(**values)


def _tables(document, key, path):
    tables = document.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise SpecError(f"{path}: {key}: expected an array of tables ([[{key}]])")
    return tables


def load(limits=LIMITS, inputs=INPUTS):
    limits, inputs = Path(limits), Path(inputs)
    locked = _read(limits)
    design = _read(inputs)

    unknown = sorted(set(locked) - LIMIT_KEYS)
    if unknown:
        raise SpecError(f"{limits}: {unknown[0]}: unknown key")
    for key in ("kind", "kit"):
        if key not in locked:
            raise SpecError(f"{limits}: {key}: missing")

    corners = tuple(_build(Corner, table, f"{limits}: corner[{index}]")
                    for index, table in enumerate(_tables(locked, "corner", limits)))
    if not corners:
        raise SpecError(f"{limits}: corner: no corners")
    rows = tuple(_build(Row, table, f"{limits}: spec.{table.get('name', index)}")
                 for index, table in enumerate(_tables(locked, "spec", limits)))
    for row in rows:
        if row.min is None and row.max is None:
            raise SpecError(f"{limits}: spec.{row.name}: missing limit (neither min nor max)")
        for name in row.corners:
            if name not in {corner.name for corner in corners}:
                raise SpecError(f"{limits}: spec.{row.name}.corners: unknown corner {name!r}")
    faults = tuple(_build(Fault, table, f"{limits}: fault.{table.get('name', index)}")
                   for index, table in enumerate(_tables(locked, "fault", limits)))

    unknown = sorted(set(design) - set(INPUT_TABLES))
    if unknown:
        raise SpecError(f"{inputs}: {unknown[0]}: unknown key")
    tables = {}
    for name, cls in INPUT_TABLES.items():
        if name not in design:
            raise SpecError(f"{inputs}: {name}: missing")
        tables[name] = _build(cls, design[name], f"{inputs}: {name}")

    return Spec(limits_path=limits, inputs_path=inputs,
                kind=_text(locked["kind"], f"{limits}: kind"), kit=_text(locked["kit"], f"{limits}: kit"),
                corners=corners, rows=rows, faults=faults, **tables)
