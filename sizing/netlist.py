import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "laibex.toml"
OTA = "laibex_ota"
SIZE_KEYS = ("w", "l", "nf")
DIFFUSION_END = 0.29


# LEAF CELLS
def leaf_cells(configuration=CONFIGURATION):
    """{cell: schematic path} of the [library] cells of a sign-off configuration, in its order."""
    with open(configuration, "rb") as handle:
        library = tomllib.load(handle).get("library", {})
    cells, pattern = library.get("cells"), library.get("schematic")
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise ValueError(f"{configuration} lists no [library] cells")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise ValueError(f"{configuration} has no [library] schematic with {{cell}} in it")
    if OTA not in cells:
        raise ValueError(f"{configuration} does not list {OTA} among its [library] cells")
    return {cell: ROOT / pattern.replace("{cell}", cell) for cell in cells}


# CANDIDATES
def load_candidates(path):
    """Candidates in file order, as {name: {instance: {param: value}}}."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("candidate", [])
    candidates = {}
    for entry in entries:
        name = entry.get("name")
        if not name or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise ValueError(f"{path}: candidate name {name!r} must be letters, digits and underscores")
        if name in candidates:
            raise ValueError(f"{path}: candidate {name} appears twice")
        devices = entry.get("devices", {})
        for instance, params in devices.items():
            for key, value in params.items():
                if key not in SIZE_KEYS:
                    raise ValueError(f"{path}: candidate {name}, {instance}: {key} is not one of {', '.join(SIZE_KEYS)}")
                if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                    raise ValueError(f"{path}: candidate {name}, {instance}: {key} = {value!r} is not a positive number")
        candidates[name] = {instance.lower(): dict(params) for instance, params in devices.items()}
    if not candidates:
        raise ValueError(f"{path} lists no candidate")
    return candidates


def number(value):
    return format(float(value), ".6g")


def junctions(width, fingers):
    """ad, as, pd, ps of a MOS of total width W and nf fingers with 0.29 um diffusion ends."""
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width / fingers
    return {"ad": drains * finger * DIFFUSION_END, "as": sources * finger * DIFFUSION_END,
            "pd": 2 * drains * (finger + DIFFUSION_END), "ps": 2 * sources * (finger + DIFFUSION_END)}


def _split_comment(line):
    match = re.search(r"\s+[;$]\s", line)
    return (line[:match.start()], line[match.start():]) if match else (line, "")


def render(text, devices):
    """The OTA text with the candidate's sizes set on the named instances."""
    pending = dict(devices)
    lines = []
    for line in text.split("\n"):
        body, comment = _split_comment(line)
        words = body.split()
        name = words[0].lower() if words else ""
        if name not in pending:
            lines.append(line)
            continue
        params = pending.pop(name)
        head = [word for word in words if "=" not in word]
        values = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        if "m" in values:
            raise ValueError(f"instance {name} carries m=, which the project does not allow")
        for key, value in params.items():
            values[key] = number(value)
        if head[-1].lower().startswith("sky130_fd_pr__") and "fet" in head[-1].lower() and {"w", "nf"} & params.keys():
            values |= {key: number(value) for key, value in junctions(float(values["w"]), int(float(values.get("nf", 1)))).items()}
        lines.append(" ".join(head + [f"{key}={value}" for key, value in values.items()]) + comment)
    if pending:
        raise ValueError(f"no instance named {', '.join(sorted(pending))} in the OTA netlist")
    return "\n".join(lines)


def candidate_netlist(devices, configuration=CONFIGURATION):
    """The rendered OTA followed by the other leaf cells of the configuration, as one netlist."""
    cells = leaf_cells(configuration)
    missing = [str(path) for path in cells.values() if not path.exists()]
    if missing:
        raise ValueError(f"no schematic {', '.join(missing)} for the leaf cells of {configuration}")
    parts = [render(cells[OTA].read_text(), devices)]
    parts += [path.read_text() for cell, path in cells.items() if cell != OTA]
    return "\n".join(part.rstrip("\n") for part in parts) + "\n"


def sizes_in(text, instances):
    """{instance: {param: float}} of the named instances in a netlist text."""
    found = {}
    for line in text.split("\n"):
        words = _split_comment(line)[0].split()
        if words and words[0].lower() in instances:
            found[words[0].lower()] = {key.lower(): float(value) for key, _, value in
                                       (word.partition("=") for word in words if "=" in word) if key.lower() in SIZE_KEYS}
    return found
