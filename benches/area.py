import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("laibex_ota", "laibex_bias", "laibex_pseudores", "laibex_input_cap", "laibex_feedback",
          "laibex_settle_switch", "laibex_output_switch")

# Layout factors over the drawn device area, until the blocks are drawn:
# MIM units sit on a 12 um pitch for 10 um plates, and transistors and
# resistors take about twice their area with wells, guard rings and wiring.
MIM_FACTOR = 1.44
DEVICE_FACTOR = 2.0
DIFFUSION_END = 0.29


def devices(text):
    """(instance, model, params) of every kit device in a netlist text."""
    for line in text.split("\n"):
        words = line.split("*")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        params = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    raise ValueError(f"{words[0]}: {key} = {value} is not a number") from None
        yield words[0], models[0], params


def device_area(model, params):
    """Drawn area of one device in um2, and whether it is a MIM."""
    if "cap_mim" in model:
        return params["w"] * params["l"], True
    if "res_" in model:
        return params.get("w", 0.35) * params["l"], False
    if "fet" in model:
        fingers = params.get("nf", 1)
        return params["w"] * (params["l"] + 2 * DIFFUSION_END * (fingers + 1) / fingers), False
    if "diode" in model:
        return 0.0, False
    raise ValueError(f"no area rule for {model}")


def block_area(path):
    mim = other = 0.0
    for name, model, params in devices(Path(path).read_text()):
        try:
            area, is_mim = device_area(model, params)
        except KeyError as missing:
            raise ValueError(f"{path}: {name} has no {missing}") from None
        if is_mim:
            mim += area
        else:
            other += area
    return mim, other


def main():
    total = 0.0
    print("| block | MIM, um2 | other devices, um2 | estimate, um2 |")
    print("|---|---|---|---|")
    counts = {"laibex_input_cap": 2, "laibex_pseudores": 2, "laibex_settle_switch": 2}
    for block in BLOCKS:
        mim, other = block_area(ROOT / "circuits" / f"{block}.spice")
        estimate = MIM_FACTOR * mim + DEVICE_FACTOR * other
        copies = counts.get(block, 1)
        total += copies * estimate
        label = f"{block} (x{copies})" if copies > 1 else block
        print(f"| {label} | {mim:.0f} | {other:.0f} | {estimate:.0f} |")
    print(f"| channel | | | {total:.0f} |")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"area.py: {error}")
