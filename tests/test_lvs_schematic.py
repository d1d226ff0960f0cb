import subprocess
import sys
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
sys.path.insert(0, str(CIRCUITS))
import lvs_schematic  # noqa: E402

LVS = CIRCUITS / "lvs" / "laibex_channel.spice"


def blocks(lines):
    """Each subcircuit's header and its set of device and instance cards."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"header": line, "cards": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["cards"].append(line)
    return found


def test_script_reproduces_the_committed_file(tmp_path):
    output = tmp_path / "laibex_channel.spice"
    subprocess.run([sys.executable, str(CIRCUITS / "lvs_schematic.py"), str(output)], check=True)
    assert output.read_bytes() == LVS.read_bytes()


def test_netlists_agree_but_for_estimates_and_well_diodes():
    simulation = blocks(lvs_schematic.cards(CIRCUITS / "laibex_channel.spice"))
    schematic = blocks(LVS.read_text().splitlines())
    assert list(schematic) == list(simulation)
    for name, block in simulation.items():
        assert schematic[name]["header"] == block["header"]
        kept = [card for card in block["cards"] if not lvs_schematic.dropped(card)]
        assert schematic[name]["cards"] == kept
        for card in block["cards"]:
            if lvs_schematic.dropped(card):
                words = card.split()
                assert words[0][0] in "CRcr" or words[-3] == lvs_schematic.WELL_DIODE


def test_schematic_holds_kit_devices_and_subcircuits_alone():
    schematic = blocks(LVS.read_text().splitlines())
    for block in schematic.values():
        for card in block["cards"]:
            words = card.split()
            assert words[0][0] in "Xx", card
            assert any(word.startswith("sky130_fd_pr__") or word in schematic for word in words[1:]), card
            assert lvs_schematic.WELL_DIODE not in words, card


def test_well_diode_stand_ins_sit_in_the_feedback_parent():
    simulation = blocks(lvs_schematic.cards(CIRCUITS / "laibex_channel.spice"))
    holders = {name for name, block in simulation.items()
               if any(lvs_schematic.WELL_DIODE in card for card in block["cards"])}
    assert holders == {"laibex_feedback"}
