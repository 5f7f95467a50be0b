"""Model headers for design runs outside sign-off, one per corner.

Sign-off hands each bench its own header in $SIGNOFF_HEADER; this writes the same
kit includes for the three corners of the specification so that a block deck can be
run by hand with `.include build/corners/tt.spice` (or ss, ff, and *_mm with mismatch).
"""
import math
import os
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", "high", "high", 1.71, 125),
    "ff": ("ff", "low", "low", "low", "low", 1.89, -40),
}


def supply(corner, vdd=None):
    """The supply (V) of a header: `vdd` where given, else the corner's."""
    if vdd is None:
        return CORNERS[corner][5]
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply of {vdd!r} V: need a positive number")
    return vdd


def header(corner, seed=None, vdd=None):
    """Kit includes, temperature and supply for a corner; a seed turns on mismatch, and `vdd`
    (V) sets the supply in place of the corner's."""
    process, res, cap, rescap_res, rescap_cap, _, temp = CORNERS[corner]
    volts = supply(corner, vdd)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    title = f"* {corner}" + (f" sample {seed}" if seed else "") + ("" if vdd is None else f" at {volts:g} V")
    lines = [title]
    lines += [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
                 f"rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice"]
    lines += [f".include {kit / name}" for name in includes]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={volts}"]
    return "\n".join(lines) + "\n"


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (out / f"{corner}.spice").write_text(header(corner))
        (out / f"{corner}_mm.spice").write_text(header(corner, seed=1))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/corners")
