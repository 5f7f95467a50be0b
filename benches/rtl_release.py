import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure
from model.coldlock import HOLD_EXTRA_CYCLES, PACKAGE, read_package

HERE = Path(__file__).resolve().parent
RTL = HERE.parent / "rtl"
WRAPPER = HERE / "cosim" / "loop_release.sv"
RTL_SOURCES = ("ribspur_pkg.sv", "sync.sv", "fbcount.sv", "tapctl.sv")
IMAGE = "loop_release.vvp"
PERIOD = 10e-9
PHASES = 4

# wrapper ports, in the order of its input and output vectors
INPUTS = ("rst_n", "ref", "fb", "r1", "r2", "r3", "r4", "f1", "f2", "f3", "f4", "late", "judge")
OUTPUTS = ("pfd_run1", "pfd_run2", "pfd_run3", "pfd_run4", "release_pfd", "offset1", "offset0", "late_seen",
           "pump_en")

# PFD RESET DRIVE
# sky130_fd_sc_hd__inv_2 at tt, 1.8 V, 25 C (Liberty, input transition 53 ps): 12 to 18 ps
# of 20-80 % transition unloaded, taken as a 0-100 % ramp of 30 ps, and the falling edge's
# output resistance from the slope of fall_transition over load (2.13 ns/pF at 20-80 %),
# 1.5 kohm. The release is the falling edge; the rise, the cell's at 3.2 kohm, is not timed.
EDGE = 30e-12
DRIVE = 1.5e3
# pump_en's timed edge is the rise, so it is driven through the cell's pull-up.
PUMP_DRIVE = 3.2e3
RESET_RELEASE = 50e-12          # bench reset pin, rises from t = 0


def hold_cycles(package=PACKAGE):
    """seq's P_HOLD count in reference edges, RELEASE_CYCLES + 2, from the package."""
    return read_package(package)["RELEASE_CYCLES"] + HOLD_EXTRA_CYCLES


def compare_edge():
    """Reference edge, counted from the first, whose tap edges make the four PFDs' first compare.

    Two edges of the reset synchroniser, the hold, then the chain's quarter-period stages,
    which release PFD k before r_k of the next edge for any offset.
    """
    return 2 + hold_cycles()


def compile_release(folder):
    """The wrapper and the RTL it instantiates, compiled by Icarus into `folder`."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog not found: the PFD release is compiled from rtl/")
    sources = [RTL / name for name in RTL_SOURCES] + [WRAPPER]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise FileNotFoundError(f"release sources missing: {', '.join(missing)}")
    folder = Path(folder)
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_release", *map(str, sources)],
                          capture_output=True, text=True)
    (folder / "loop_release_compile.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed on the release wrapper: {proc.stderr.strip()[:400]}")
    return image


def release_lines(nodes, judge_from, image=IMAGE):
    """Deck lines of the RTL release: bridges at VDD/2, d_cosim, and the PFD reset and pump drives.

    `nodes` maps the wrapper's inputs (but rst_n and judge, which the lines drive) to bench
    nodes; the outputs go to pfd_rst1..4, pump_en and, for the log, release_pfd, offset1,
    offset0 and late_seen. judge rises at `judge_from` (s), which should fall between
    reference edges.
    """
    missing = [name for name in INPUTS if name not in ("rst_n", "judge") and name not in nodes]
    if missing:
        raise ValueError(f"release inputs without a node: {missing}")
    bench = dict(nodes, rst_n="rst_n", judge="judge")
    analog = " ".join(bench[name] for name in INPUTS)
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    return [
        "* PFD RELEASE FROM THE RTL, BENCH AID",
        "* rtl/tapctl.sv, rstsync, fbcount and ribspur_logic's late flop run in Icarus. The hold",
        "* count in benches/cosim/loop_release.sv stands for seq's P_HOLD; seq itself does not run.",
        f"v_rst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} {{vdd}})",
        f"v_judge judge 0 pwl(0 0 {judge_from:.6e} 0 {judge_from + 50e-12:.6e} {{vdd}})",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        "* The resets leave the logic inverted, and the bridge stands for the output inverter.",
        f".model logic_out dac_bridge(out_low={{vdd}} out_high=0 out_undef={{vdd}} t_rise={EDGE:.3e} t_fall={EDGE:.3e})",
        f".model logic_pump dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={EDGE:.3e} t_fall={EDGE:.3e})",
        ".model logic_seen dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)",
        f".model release_logic d_cosim(simulation=\"ivlng\" sim_args=[\"{image}\"] delay=1e-12)",
        f"a_logic_in [{analog}] [{digital_in}] logic_in",
        f"a_release [{digital_in}] [{digital_out}] release_logic",
        f"a_pfd_rst [{' '.join(f'd_pfd_run{k}' for k in range(1, PHASES + 1))}] "
        f"[{' '.join(f'pfd_drive{k}' for k in range(1, PHASES + 1))}] logic_out",
        *[f"r_pfd_rst{k} pfd_drive{k} pfd_rst{k} {DRIVE:g}" for k in range(1, PHASES + 1)],
        "a_pump_en [d_pump_en] [pump_drive] logic_pump",
        f"r_pump_en pump_drive pump_en {PUMP_DRIVE:g}",
        "a_seen [d_release_pfd d_offset1 d_offset0 d_late_seen] [release_pfd offset1 offset0 late_seen] logic_seen",
    ]


PROBES = [f"v(pfd_rst{k})" for k in range(1, PHASES + 1)] + ["v(release_pfd)", "v(offset1)", "v(offset0)",
                                                             "v(late_seen)", "v(pump_en)"]


def read_releases(data, vdd):
    """The time (s) each PFD's reset first falls through VDD/2; a reset that never falls fails."""
    t = np.asarray(data["time"], dtype=float)
    releases = []
    for k in range(1, PHASES + 1):
        values = np.asarray(data[f"v(pfd_rst{k})"], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"pfd_rst{k}: garbled waveform")
        if values[0] < 0.5 * vdd:
            raise ValueError(f"pfd_rst{k}: not in reset at the start")
        edges = measure.crossings(t, values, 0.5 * vdd, "fall")
        if edges.size == 0:
            raise RuntimeError(f"PFD {k} was never released")
        releases.append(float(edges[0]))
    return np.array(releases)


def read_pump_on(data, vdd):
    """The time (s) pump_en first rises through VDD/2; a pump on from the start, or never, fails."""
    t = np.asarray(data["time"], dtype=float)
    values = np.asarray(data["v(pump_en)"], dtype=float)
    if values.shape != t.shape or not np.all(np.isfinite(values)):
        raise ValueError("pump_en: garbled waveform")
    if values[0] > 0.5 * vdd:
        raise ValueError("pump_en: on at the start")
    edges = measure.crossings(t, values, 0.5 * vdd, "rise")
    if edges.size == 0:
        raise RuntimeError("the pump was never enabled")
    return float(edges[0])


def release_state(data, vdd):
    """(offset, late_seen) at the end of the run, as the wrapper drove them."""
    bits = {}
    for name in ("offset1", "offset0", "late_seen"):
        level = float(data[f"v({name})"][-1])
        if not (abs(level) < 0.1 * vdd or abs(level - vdd) < 0.1 * vdd):
            raise ValueError(f"{name}: {level:.3f} V at the end is not a logic level")
        bits[name] = int(level > 0.5 * vdd)
    return 2 * bits["offset1"] + bits["offset0"], bits["late_seen"]


def first_compare(releases, ref_edges, tap_edges, period=PERIOD):
    """The reference edge of the first cycle in which all four PFDs compare after their release.

    tap_edges[k-1] are r_k's rising edges. r_k belongs to the reference edge nearest
    k quarter periods before it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(releases) != PHASES or len(tap_edges) != PHASES or ref_edges.size == 0:
        raise ValueError("releases, tap edges: expected four of each, and reference edges")
    owners = []
    for k, (release, edges) in enumerate(zip(releases, tap_edges), start=1):
        edges = np.asarray(edges, dtype=float)
        after = edges[edges > release]
        if after.size == 0:
            raise RuntimeError(f"PFD {k}: no r{k} edge after its release")
        owners.append(ref_edges[np.argmin(np.abs(ref_edges - (after[0] - k * period / PHASES)))])
    return float(max(owners))
