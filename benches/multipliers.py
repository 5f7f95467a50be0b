import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("spice", "benches")
SUFFIXES = {".spice", ".sp", ".py"}

# The multiplier that each kit device family reads in libs.tech/combined, which sign-off loads.
# Its MIM is the continuous model, whose mismatch divides by sqrt(mult); the libs.ref model's
# mf is not a parameter there and is taken without effect.
MULTIPLIER = (("cap_var", "vm"), ("cap_mim", "mult"), ("fet", "mult"), ("res_", "mult"))
KIT_FILES = {"cap_mim": "continuous/models_capacitors.spice",
             "cap_var": "../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice"}

DEVICE = re.compile(r"\bsky130_fd_pr__(\w+)")
FIELD = re.compile(r"(?<![\w.])(\w+)\s*=\s*(\{[^}]*\}|[^\s$;\"']+)")


def logical_lines(text):
    """SPICE lines with their + continuations joined, and the line number of each start."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def fields(line):
    """Instance parameters of a device line, ahead of its `$` comment."""
    return dict(FIELD.findall(line.split("$", 1)[0]))


def family_multiplier(device):
    for family, multiplier in MULTIPLIER:
        if family in device:
            return multiplier
    return None


def faults(text, where="text"):
    """Kit device instances whose copies would share one mismatch draw."""
    found = []
    for number, line in logical_lines(text):
        match = DEVICE.search(line)
        if not match or line.lstrip().startswith(("*", "#", ".subckt", ".model")):
            continue
        device = match.group(1)
        values = fields(line[match.end():])
        multiplier = family_multiplier(device)
        if multiplier == "vm":
            if "m" in values:
                found.append(f"{where}:{number}: {device} takes vm= in place of m=")
            continue
        if "m" not in values:
            continue
        if multiplier is None:
            found.append(f"{where}:{number}: {device} with m= has no known kit multiplier")
        elif values.get(multiplier) != values["m"]:
            found.append(f"{where}:{number}: {device} m={values['m']} without {multiplier}={values['m']}")
    return found


def tree_faults(root=ROOT):
    found = []
    for folder in FOLDERS:
        files = sorted(path for path in (Path(root) / folder).rglob("*") if path.suffix in SUFFIXES)
        if not files:
            raise FileNotFoundError(f"no netlists or benches under {Path(root) / folder}")
        for path in files:
            found += faults(path.read_text(), str(path.relative_to(root)))
    return found


def kit_parameters(kit_root, family):
    """Parameters on the .subckt line of a kit device family's model, as the kit writes them."""
    path = Path(kit_root) / "sky130A/libs.tech/combined" / KIT_FILES[family]
    text = path.read_text()
    for number, line in logical_lines(text):
        if re.match(rf"\s*\.subckt\s+sky130_fd_pr__{family}\w*\s", line):
            return set(fields(line))
    raise ValueError(f"{path}: no .subckt line for {family}")


if __name__ == "__main__":
    problems = tree_faults()
    print("\n".join(problems) or "every kit device with m= carries its multiplier")
    sys.exit(1 if problems else 0)
