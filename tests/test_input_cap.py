import re
import subprocess
import sys
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
INPUT_CAP = CIRCUITS / "laibex_input_cap.spice"
UNIT = re.compile(r"^XC\d+ top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10$", re.IGNORECASE)


def test_input_cap_has_exactly_100_units():
    lines = INPUT_CAP.read_text().splitlines()
    units = [line for line in lines if UNIT.match(line)]
    assert len(units) == 100
    instances = [line for line in lines if line[:1].upper() == "X"]
    assert instances == units


def test_no_multiplier_in_any_circuit():
    netlists = sorted(CIRCUITS.glob("*.spice"))
    assert INPUT_CAP in netlists
    for netlist in netlists:
        for line in netlist.read_text().splitlines():
            if line.startswith("*"):
                continue
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{netlist.name}: {line}"


def test_script_reproduces_the_committed_file(tmp_path):
    output = tmp_path / "laibex_input_cap.spice"
    subprocess.run([sys.executable, str(CIRCUITS / "input_cap.py"), str(output)], check=True)
    assert output.read_bytes() == INPUT_CAP.read_bytes()
