import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
CAP_ARRAY = CIRCUITS / "laibex_cap_array.spice"
UNIT = re.compile(r"^XC(1P|1N|2P|2N)\d{3} (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 w=10 l=10$")


def test_array_holds_100_input_units_and_one_feedback_unit_a_side():
    lines = CAP_ARRAY.read_text().splitlines()
    units = [UNIT.match(line) for line in lines if line[:1].upper() == "X"]
    assert all(units)
    terminals = Counter((unit.group(1), unit.group(2), unit.group(3)) for unit in units)
    assert terminals == {("1P", "sum_p", "inp"): 100, ("1N", "sum_n", "inn"): 100,
                         ("2P", "sum_p", "vcm"): 1, ("2N", "sum_n", "out"): 1}


def test_no_multiplier_in_any_circuit():
    netlists = sorted(CIRCUITS.glob("*.spice"))
    assert CAP_ARRAY in netlists
    for netlist in netlists:
        for line in netlist.read_text().splitlines():
            if line.startswith("*"):
                continue
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{netlist.name}: {line}"


def test_script_reproduces_the_committed_file(tmp_path):
    output = tmp_path / "laibex_cap_array.spice"
    subprocess.run([sys.executable, str(CIRCUITS / "cap_array.py"), str(output)], check=True)
    assert output.read_bytes() == CAP_ARRAY.read_bytes()
