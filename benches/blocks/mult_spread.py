"""Writes and runs the multiplier mismatch deck: 100 copies each of four forms of one NMOS unit.

Each kit FET instance is one mismatch draw, so the copies are written out one instance to a
line; this script writes them into build/blocks/mult_spread.sp and runs ngspice on it from the
project's root (tt with the kit's mismatch sections, build/corners/tt_mm.spice). Its findings
are in docs/notes/mult-spread.md.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "build" / "blocks" / "mult_spread.sp"
COPIES = 100
UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=0.5"
SIDES = "ad=0.29 as=0.29 pd=2.58 ps=2.58"
# (letter, heading, multiplier fields, bias current, reason shown on the first copy)
FORMS = (("u", "SINGLE UNITS", "", "2u", "the unit, 1/0.5 um"),
         ("a", "M=4 MULT=4", " m=4 mult=4", "8u", "four units, one draw scaled by mult"),
         ("b", "FOUR INSTANCES", "", "8u", "four units, four draws"),
         ("c", "M=4 ALONE", " m=4", "8u", "four units, one draw at a unit's sigma"))

HEAD = """* threshold spread of one device with m=4 mult=4 against four separate instances, tt, mismatch
.include build/corners/tt_mm.spice

* Each copy is a diode-connected NMOS at 2 uA a unit (near threshold), so the spread of its
* gate voltage is the spread of its threshold. Forms: a single unit (u), one device with
* m=4 mult=4 (a), four separate instances in parallel (b), and m=4 alone (c). The copies
* are written out one to a line, since each instance is one draw.
"""

CONTROL = """.control
set num_threads=1
op
foreach form u a b c
  let sum = 0
  let sq = 0
  let k = 0
  while k < 100
    let x = v(g$form$&k)
    let sum = sum + x
    let sq = sq + x*x
    let k = k + 1
  end
  let mv = sum/100
  let sv = 1000*sqrt(sq/100 - mv*mv)
  let s_$form = sv
  echo "form $form: mean gate voltage $&mv V, spread $&sv mV rms over 100 copies"
end
let ratio_a = s_u/s_a
let ratio_b = s_u/s_b
let ratio_c = s_u/s_c
echo "single-unit spread over each form's: m=4 mult=4 $&ratio_a, four instances $&ratio_b, m=4 alone $&ratio_c"
quit
.endc
.end
"""


def deck():
    lines = [HEAD]
    for letter, heading, multiplier, current, reason in FORMS:
        lines.append(f"* {heading}")
        for k in range(COPIES):
            node = f"g{letter}{k}"
            note = f" $ {reason}" if k == 0 else ""
            lines.append(f"i{letter}{k} 0 {node} {current}")
            if letter == "b":
                lines += [f"x{letter}{k}_{j} {node} {node} 0 0 {UNIT} {SIDES}" + (note if j == 0 else "")
                          for j in range(4)]
            else:
                lines.append(f"x{letter}{k} {node} {node} 0 0 {UNIT}{multiplier} {SIDES}{note}")
        lines.append("\n")
    return "\n".join(lines) + CONTROL


def main():
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(deck())
    if "--write-only" in sys.argv:
        print(DECK)
        return
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    if result.returncode != 0 or "form c:" not in result.stdout:
        print(result.stderr, file=sys.stderr)
        sys.exit(f"ngspice on {DECK} failed")


if __name__ == "__main__":
    main()
