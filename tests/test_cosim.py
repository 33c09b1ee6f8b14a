import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jester_column import spec
from jester_column.benches import cosim

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "sar_logic.so"
LOG = ROOT / "build" / "cosim" / "vlnggen.log"
CODE = 613           # put on the trees in the DAC test mode
PERIOD = 250e-9
HIGH = 200e-9
INPUTS, OUTPUTS = cosim.logic_ports(cosim.Plan(spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS),
                                                json.loads((ROOT / "design" / "sizing.json").read_text())))
WATCHED = ["ssw", "sm", *[f"vm{bit}" for bit in range(7)], *[f"vl{bit}" for bit in range(3)]]


def deck(test_mode):
    """The compiled logic alone in ngspice: reset for 1 us, then the DAC test mode or idle."""
    level = 1.8
    lines = ["* sar_logic in d_cosim",
             f"Vclk clk_a 0 pulse(0 {level} 0 1n 1n {HIGH - 1e-9:g} {PERIOD:g})",
             f"Vrst rst_n_a 0 pwl(0 0 1u 0 1.001u {level})",
             "Vstart start_a 0 dc 0", "Vcal cal_a 0 dc 0", f"Vtest test_mode_a 0 dc {level if test_mode else 0}",
             "Vd d_a 0 dc 0"]
    for bit in range(10):
        lines.append(f"Vcode{bit} test_code{bit}_a 0 dc {level if CODE >> bit & 1 else 0}")
    lines += [f"ain [{' '.join(f'{name}_a' for name in INPUTS)}] [{' '.join(INPUTS)}] to_logic",
              ".model to_logic adc_bridge in_low=0.6 in_high=1.2",
              f"alogic [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] sar",
              f'.model sar d_cosim simulation="{LIBRARY}"',
              f"aout [{' '.join(OUTPUTS)}] [{' '.join(f'{name}_l' for name in OUTPUTS)}] to_vddl",
              f".model to_vddl dac_bridge out_low=0 out_high={level}",
              ".control", "tran 1n 3u"]
    for instant, name in ((0.9e-6, "in_reset"), (2.9e-6, "running")):
        for output in WATCHED:
            lines.append(f"meas tran {name}_{output} find v({output}_l) at={instant:g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, test_mode):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; make cosim builds it")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "logic.sp").write_text(deck(test_mode))
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    log = done.stdout + done.stderr
    # ngspice exits 0 even when d_cosim cannot load its library, so the log is read for it.
    assert "failed to load" not in log and "Cannot open" not in log, log[-2000:]
    assert done.returncode == 0, log[-2000:]
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.e]+)", log):
        found[name.lower()] = float(value)
    return {name: value > 0.9 for name, value in found.items()}


def test_library_built_without_native_tuning():
    assert LOG.is_file(), f"{LOG} is missing; make cosim writes it"
    assert "-march=native" not in LOG.read_text()


def test_reset_opens_ssw_and_sm(tmp_path):
    high = run(tmp_path, test_mode=False)
    assert high["in_reset_ssw"] is False
    assert high["in_reset_sm"] is False
    assert high["running_ssw"] is False and high["running_sm"] is False


def test_dac_test_mode_puts_the_code_on_the_trees(tmp_path):
    high = run(tmp_path, test_mode=True)
    code = sum(1 << (bit + 3) for bit in range(7) if high[f"running_vm{bit}"])
    code += sum(1 << bit for bit in range(3) if high[f"running_vl{bit}"])
    assert code == CODE
    assert high["running_ssw"] is False and high["running_sm"] is True
