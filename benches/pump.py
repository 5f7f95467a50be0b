import argparse
import importlib.util
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import fit  # noqa: E402
import measure  # noqa: E402
import monitor  # noqa: E402
import spur  # noqa: E402
from spicerun import Sim, SimulationError, figure, own_sim, read_wrdata  # noqa: E402

# The loop bench's deck pieces, under a name of their own: model/loop.py is the module "loop"
# that the model's plant imports.
_spec = importlib.util.spec_from_file_location("loop_bench", HERE / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

from monitor import ANCHOR_CODE, CODE_BITS, PERIOD, PHASES, SIGN_WAIT, STATIC_OHMS, WARMUP_CYCLES  # noqa: E402

TOP_CODE = 2 ** CODE_BITS - 1
STEP = 20e-12
STROBE_LATE = 2e-9

# The phase that the logic trims on each pair, and the sign that keeps a trial bit there
# (seq: phase 2 is the anchor; 1 against 2 keeps on sign, 3 against 2 and 4 against 3 on
# its inverse).
TRIMMED = {2: 1, 3: 3, 4: 4}
KEEP_SIGN = {2: 1, 3: 0, 4: 0}
PAIRS = tuple(TRIMMED)
# Pairs whose code the second round confirms unless told otherwise. Pair 2's run also gives
# the spur after trim; pairs 3 and 4 take a run each, a third of a sample's CPU between them,
# so sign-off confirms pair 2 alone and design runs take --confirm-all.
CONFIRMED = (2,)


# PASSES
def schedule(warmup=None, package=None):
    """Reference edges of two trim passes, as seq spaces them: the first as the monitor deck's
    (monitor.trim_events), the second TRIM_SETTLE_CYCLES of rst after the first strobe falls,
    when its codes are set."""
    warmup = WARMUP_CYCLES if warmup is None else warmup
    first = monitor.trim_events(package, warmup)
    settle = first["rst_fall"] - int(warmup)
    shift = first["strobe_fall"] + settle - first["rst_fall"]
    first = {name: edge for name, edge in first.items() if name != "integrate"}
    return [first, {name: edge + shift for name, edge in first.items()}]


def control_steps(passes):
    """Levels of mon_rst, mon_swap and mon_strobe as [(edge, level)] over the passes."""
    steps = {"mon_rst": [(0, 1)], "mon_swap": [(0, 0)], "mon_strobe": [(0, 0)]}
    for one in passes:
        steps["mon_rst"] += [(one["rst_fall"], 0), (one["strobe_fall"], 1)]
        steps["mon_swap"] += [(one["swap_rise"], 1), (one["strobe_fall"], 0)]
        steps["mon_strobe"] += [(one["strobe_rise"], 1), (one["strobe_fall"], 0)]
    return steps


def edge_time(edge):
    """Reference edge `edge` at the source, counted from the first (s)."""
    return monitor.FIRST_REF + edge * PERIOD


def code_bits(codes):
    """{phase: code} for every slave phase (16 where absent), each checked to be a trim code."""
    full = {phase: codes.get(phase, ANCHOR_CODE) for phase in range(1, PHASES + 1)}
    for phase, code in full.items():
        if int(code) != code or not 0 <= code <= TOP_CODE:
            raise ValueError(f"trim code {code!r} of phase {phase} outside 0 to {TOP_CODE}")
    return full


# DECK
def deck(sim, presets, pair, first_codes, second_codes, passes, name, probes, step=STEP, tight=False, extra=(),
         sign_preset=0):
    """`ribspur_loop` on transistors closed by the behavioural VCO, with the monitor on `pair`
    through two trim passes: first_codes until the first strobe falls, then second_codes.

    Every run of a sample is this deck with other sources only, so all of them draw one die.
    step is the largest time step; tight takes every tolerance to a tenth of ngspice's default
    and the step to half. extra holds lines placed after every other device; sign_preset is
    where the monitor's sign starts.
    """
    vdd = sim.vdd
    first, second = code_bits(first_codes), code_bits(second_codes)
    change = edge_time(passes[0]["strobe_fall"])
    tap = monitor.control_tap(pair)
    sel = pair - 1
    lines = [*loop.supplies(loop.LOOP_SUPPLIES),
             "* REFERENCE, 50 ohm source with 50 ps edges",
             f"vref ref_src 0 pulse(0 {{vdd}} {monitor.FIRST_REF:.6e} 50p 50p 4.95n 10n)",
             "rref ref_src ref 50",
             "* STATIC CONTROLS THROUGH 1k"]
    static = {"en": 1, "pump_en": 1, "force": 0, "dll_rst": 0, "mon_sel1": sel >> 1, "mon_sel0": sel & 1}
    lines += [f"r_{port} {'hi' if value else 'lo'} {port} {STATIC_OHMS:g}" for port, value in static.items()]
    lines += monitor.pfd_releases()

    lines += ["* TRIM CODES FROM THE REGISTERS, changed as the first strobe falls"]
    for phase in range(1, PHASES + 1):
        for bit in range(CODE_BITS):
            before, after = (first[phase] >> bit) & 1, (second[phase] >> bit) & 1
            points = [(0, before)] + ([(change, after)] if after != before else [])
            lines += [f"vt{phase}_{bit} t{phase}_{bit}_src 0 {monitor.pwl(points, vdd)}",
                      f"r_t{phase}_{bit} t{phase}_{bit}_src t{phase}_{bit} {STATIC_OHMS:g}"]
    lines += monitor.control_flops(tap, control_steps(passes), vdd, "hi")

    lines += ["* DEVICE UNDER TEST",
              loop.instance("xloop", "ribspur_loop"),
              *loop.tap_buffers(),
              "* sign into the logic's synchroniser, its first flop on a tap pin, over 150 um of route",
              f"xsync tap_r1 mon_sign 0 0 hi hi sync1 {monitor.FLOP}", "cw_sign mon_sign 0 30f",
              *loop.behavioural_closing(presets, loop.fb_phase_for(monitor.FIRST_REF)), *extra]

    ic = loop.loop_ic("xloop.", presets["vctrl"], 0.0, presets["vdl"], vdd)
    ic.update({"xe": 0.0, "mon_rst": vdd, "mon_swap": 0.0, "mon_strobe": 0.0, "mon_sign": vdd * sign_preset})
    # the strobe reaches the monitor a buffer and a flop later than the nominal tap time
    t_stop = monitor.tap_time(tap, passes[-1]["strobe_rise"]) + SIGN_WAIT + STROBE_LATE
    if tight:
        lines.append(".options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15")
    return "\n".join(lines + loop.transient(ic, probes, t_stop, step / 2 if tight else step, name, [])), t_stop


def probes():
    nodes = ["ref", "fb", "vctrl", "vmon", "xloop.mon_vmb", "mon_rst", "mon_swap", "mon_strobe", "mon_sign",
             "xloop.vdl"]
    nodes += [f"{side}{k}" for side in ("r", "f") for k in range(1, PHASES + 1)]
    nodes += [f"xloop.{side}{k}" for side in ("up", "dn") for k in range(1, PHASES + 1)]
    return [f"v({node})" for node in nodes]


# READING
def split(data, at):
    """The run's data before and after time `at` (s)."""
    t = data["time"]
    if not t[0] < at < t[-1]:
        raise ValueError(f"split at {at:.4g} s lies outside the run")
    early = t <= at
    return ({name: values[early] for name, values in data.items()},
            {name: values[~early] for name, values in data.items()})


def read_pass(data, vdd, pair, cycles):
    """vmon - vmb at the strobe (V), the sign after it, and the pair's skew at the PFDs' outputs (s)."""
    t = data["time"]
    j = monitor.other(pair)
    start, stop = monitor.integration_window(t, data["v(mon_rst)"], data["v(mon_strobe)"], vdd, cycles)
    difference, _ = monitor.monitor_reading(t, data["v(vmon)"], data["v(xloop.mon_vmb)"], data["v(mon_strobe)"], vdd)
    sign = monitor.sign_level(t, data["v(mon_sign)"], vdd, stop + SIGN_WAIT)
    pulses = [data[f"v(xloop.{node})"] for node in (f"up{pair}", f"dn{pair}", f"up{j}", f"dn{j}")]
    skew = monitor.pulse_skew(t, pulses, vdd, start, stop)
    return {"difference": difference, "sign": sign, "pulse_skew": skew, "window": (start, stop)}


def pfd_skews(data, vdd, t0, t1):
    """Mean f_k - r_k (s) of each PFD over the master edges in t0..t1."""
    t = data["time"]
    skews = []
    for k in range(1, PHASES + 1):
        r = measure.crossings(t, data[f"v(r{k})"], 0.5 * vdd, "rise")
        f = measure.crossings(t, data[f"v(f{k})"], 0.5 * vdd, "rise")
        times, values = measure.pair_skews(r[(r >= t0) & (r <= t1)], f, PERIOD)
        if times.size == 0:
            raise ValueError(f"PFD {k}: no compare within {t0:.4g} to {t1:.4g} s")
        skews.append(float(values.mean()))
    return skews


def pair_residuals(data, vdd, t0, t1):
    """Each pair's skew (s) at the PFDs' outputs over t0..t1: (up_k - dn_k) - (up_j - dn_j) a period."""
    t = data["time"]
    residuals = {}
    for pair in PAIRS:
        j = monitor.other(pair)
        pulses = [data[f"v(xloop.{node})"] for node in (f"up{pair}", f"dn{pair}", f"up{j}", f"dn{j}")]
        residuals[pair] = monitor.pulse_skew(t, pulses, vdd, t0, t1)
    return residuals


def read_window(data, vdd, kvco, first_edge, cycles):
    """Spur, ripple, skews and static error over `cycles` whole reference cycles from reference
    edge `first_edge`, as the loop runs during the first pass."""
    t0 = edge_time(first_edge)
    t1 = t0 + cycles * PERIOD
    parts = spur.components(data["time"], data["v(vctrl)"], t0, cycles, PERIOD)
    skews = pfd_skews(data, vdd, t0, t1)
    ref = measure.crossings(data["time"], data["v(ref)"], 0.5 * vdd, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], 0.5 * vdd, "rise")
    _, pins = measure.pair_skews(ref[(ref >= t0) & (ref < t1)], fb, PERIOD)
    if pins.size == 0:
        raise ValueError("no feedback edge near a reference edge in the read window")
    return {"spur_dbc": spur.spur_dbc(kvco, parts["v100"], 1 / PERIOD), "v100": parts["v100"],
            "v400": parts["v400"], "amplitudes": parts["amplitudes"], "tones": parts["tones"], "skews": skews,
            "static_error": float(np.mean(skews)), "pins_error": float(pins.mean()),
            "residuals": pair_residuals(data, vdd, t0, t1)}


def run(sim, presets, pair, first_codes, second_codes, passes, name, step=STEP, tight=False):
    """One closed run: the read window over the first pass, and both passes' readings."""
    out = sim.path(f"{name}.txt")
    out.unlink(missing_ok=True)
    text, t_stop = deck(sim, presets, pair, first_codes, second_codes, passes, name, probes(), step, tight)
    sim.run(name, f"ribspur reference side closed by a behavioural VCO, monitor on pair {pair}", text, top=True)
    data = read_wrdata(out)
    if data["time"][-1] < t_stop - 1e-12:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")
    cycles = passes[0]["strobe_rise"] - passes[0]["rst_fall"]
    # the controls change at the control tap's edges, up to a period after the reference's
    first, second = split(data, monitor.tap_time(monitor.control_tap(pair), passes[0]["strobe_fall"]) + PERIOD / 2)
    window = read_window(data, sim.vdd, presets["kvco"], passes[0]["rst_fall"], cycles)
    return {"window": window, "passes": [read_pass(part, sim.vdd, pair, cycles) for part in (first, second)]}


# TRIM
def sar(reading, keep_sign, bits=CODE_BITS):
    """The code that seq's successive approximation ends on, given the monitor's reading (V) at each code.

    Each trial sets the next bit below the one decided; the bit stays where the sign (1 for a
    positive reading) is keep_sign.
    """
    code = 1 << (bits - 1)
    for bit in range(bits - 1, -1, -1):
        sign = int(reading(code) > 0)
        if sign != keep_sign:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def predicted_codes(anchor, step_up):
    """Each trimmed phase's code from vmon - vmb (V) at the anchor code and one code up, by pair.

    The reading is taken as a line through the two, and the code is where seq's search ends on
    it. Phase 4's pair also moves with phase 3's code, by the inverse of what one code of
    phase 3 reads on pair 3.
    """
    codes = {}
    for pair in PAIRS:
        gain = step_up[pair] - anchor[pair]
        if not np.isfinite(gain) or gain == 0:
            raise ValueError(f"pair {pair}: one code up moved vmon - vmb by {gain!r} V")
        offset = anchor[pair]
        if pair == 4:
            offset -= (step_up[3] - anchor[3]) * (codes[3] - ANCHOR_CODE)
        codes[TRIMMED[pair]] = sar(lambda code: offset + gain * (code - ANCHOR_CODE), KEEP_SIGN[pair])
    return codes


def neighbour(code):
    """The code whose sign must differ from `code`'s at the SAR's end point: one up, or one down at the top."""
    return code + 1 if code < TOP_CODE else code - 1


def confirm(pair, code, signs):
    """(confirmed, railed) from the monitor's signs at the code and its neighbour.

    At the SAR's end point the code reads the keep sign and the code above it the other; a
    code at the top, or one at 0 that reads the other sign, is the trim's rail.
    """
    at_code, at_next = signs
    keep = KEEP_SIGN[pair]
    if code == TOP_CODE:
        return False, True
    confirmed = at_code == keep and at_next != keep
    railed = code == 0 and at_code != keep
    return confirmed, railed


# ROUNDS
def bench_presets(sim, log):
    """Band, vctrl at 3.2 GHz and Kvco from a short VCO run of this corner and sample, the VCO's
    load on vctrl, and the DLL's lock point as the monitor deck presets it."""
    steps = fit.Steps(log)
    band, vctrl, kvco, _, _ = steps.run("vco bands", fit.vco_bands, sim)
    _, c_vco = steps.run("filter loads", fit.filter_loads, sim, band, vctrl)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "c_vco": c_vco, "vdl": monitor.VDL_LOCK[sim.corner]}


def trim_round(sim, presets, passes, first, second, name, jobs, step=STEP, pairs=PAIRS):
    """One closed run a pair, `jobs` at once: first codes through the first pass, second(pair) after."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(run, sim, presets, pair, first, second(pair), passes, f"{name}_pair{pair}", step)
                   for pair in pairs}
    return {pair: future.result() for pair, future in futures.items()}


def die_spread(windows):
    """Largest spread (s) of one PFD's skew over runs that should hold one die in one state."""
    skews = np.array([window["skews"] for window in windows])
    return float(np.max(skews.max(axis=0) - skews.min(axis=0)))


def trim_and_read(sim, presets, passes, log, jobs=3, step=STEP, confirmed=CONFIRMED):
    """Readings at the anchor code and one code up, the codes, their confirmation on the pairs
    `confirmed` (which must hold pair 2, whose run gives the spur after trim) and the spur before and after."""
    if 2 not in confirmed or not set(confirmed) <= set(PAIRS):
        raise ValueError(f"pairs to confirm {confirmed}: need pair 2 and pairs of {PAIRS} only")
    start = time.time()
    anchor_runs = trim_round(sim, presets, passes, {}, lambda pair: {TRIMMED[pair]: ANCHOR_CODE + 1},
                             "pump_anchor", jobs, step)
    anchor = {pair: result["passes"][0]["difference"] for pair, result in anchor_runs.items()}
    step_up = {pair: result["passes"][1]["difference"] for pair, result in anchor_runs.items()}
    codes = predicted_codes(anchor, step_up)
    print(f"anchor readings {fmt_mv(anchor)}, one code up {fmt_mv(step_up)}, codes {codes}", file=log, flush=True)
    middle = time.time()

    trimmed_runs = trim_round(sim, presets, passes, codes,
                              lambda pair: {**codes, TRIMMED[pair]: neighbour(codes[TRIMMED[pair]])},
                              "pump_trimmed", jobs, step, tuple(confirmed))
    checks = {}
    for pair, result in trimmed_runs.items():
        signs = tuple(one["sign"] for one in result["passes"])
        checks[pair] = confirm(pair, codes[TRIMMED[pair]], signs)
        readings = ", ".join(f"{one['difference'] * 1e3:+.3f} mV" for one in result["passes"])
        print(f"pair {pair}: phase {TRIMMED[pair]} at {codes[TRIMMED[pair]]} and "
              f"{neighbour(codes[TRIMMED[pair]])} reads signs {signs}, {readings}; "
              f"confirmed {checks[pair][0]}, railed {checks[pair][1]}", file=log, flush=True)
    return {"anchor": anchor, "step_up": step_up, "codes": codes, "checks": checks,
            "before": anchor_runs[2], "after": trimmed_runs[2],
            "die_spread": die_spread([result["window"] for result in anchor_runs.values()]),
            "minutes": ((middle - start) / 60, (time.time() - middle) / 60)}


def fmt_mv(readings):
    return ", ".join(f"pair {pair} {value * 1e3:+.3f} mV" for pair, value in readings.items())


def report(result, presets):
    before, after = result["before"]["window"], result["after"]["window"]
    figure("spur100_dbc", after["spur_dbc"])
    figure("spur100_before_dbc", before["spur_dbc"])
    figure("spur_change_db", after["spur_dbc"] - before["spur_dbc"])
    figure("v100_mv", after["v100"] * 1e3)
    figure("v100_before_mv", before["v100"] * 1e3)
    figure("v400_mv", after["v400"] * 1e3)
    figure("v400_before_mv", before["v400"] * 1e3)
    figure("static_error_ps", after["static_error"] * 1e12)
    figure("static_error_before_ps", before["static_error"] * 1e12)
    figure("pins_error_ps", after["pins_error"] * 1e12)
    for phase in range(1, PHASES + 1):
        code = result["codes"].get(phase, ANCHOR_CODE)
        figure(f"code{phase}", code)
        figure(f"trim_steps{phase}", code - ANCHOR_CODE)
    for pair in PAIRS:
        figure(f"anchor_pair{pair}_mv", result["anchor"][pair] * 1e3)
        figure(f"step_pair{pair}_mv", (result["step_up"][pair] - result["anchor"][pair]) * 1e3)
        figure(f"residual_before_pair{pair}_ps", before["residuals"][pair] * 1e12)
        figure(f"residual_pair{pair}_ps", after["residuals"][pair] * 1e12)
    for k in range(1, PHASES + 1):
        figure(f"pfd{k}_skew_ps", after["skews"][k - 1] * 1e12)
    checks = result["checks"]
    figure("trim_confirmed", int(all(confirmed for confirmed, _ in checks.values())))
    figure("trim_confirmed_pairs", sum(int(confirmed) for confirmed, _ in checks.values()))
    figure("trim_checked_pairs", len(checks))
    figure("trim_railed", int(any(railed for _, railed in checks.values())))
    figure("die_skew_spread_ps", result["die_spread"] * 1e12)
    figure("kvco_mhz_per_v", presets["kvco"] / 1e6)
    figure("preset_vctrl_v", presets["vctrl"])
    figure("preset_band", presets["band"])
    figure("anchor_minutes", round(result["minutes"][0], 2))
    figure("trimmed_minutes", round(result["minutes"][1], 2))


# FLOOR
def floor(sim, presets, passes, log, tight, step=STEP):
    """The spur with equal codes on a deck without mismatch, at default or tightened tolerances."""
    name = "pump_floor_tight" if tight else "pump_floor"
    result = run(sim, presets, 2, {}, {}, passes, name, step, tight)
    window = result["window"]
    print(f"{name}: spur {window['spur_dbc']:.2f} dBc, v100 {window['v100'] * 1e6:.2f} uV, "
          f"v400 {window['v400'] * 1e3:.3f} mV, skews {np.round(np.array(window['skews']) * 1e12, 2)} ps",
          file=log, flush=True)
    return window


# PLOT
def plot(result, png, corner, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (wave, bars) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for label, key, style in (("before trim", "before", "-"), ("after trim", "after", "--")):
        window = result[key]["window"]
        amplitudes = window["amplitudes"]
        one = np.linspace(0, PERIOD, 200)
        cycle = sum(window["tones"][n - 1][0] * np.cos(2 * np.pi * n * one / PERIOD)
                    + window["tones"][n - 1][1] * np.sin(2 * np.pi * n * one / PERIOD) for n in (1, 4))
        wave.plot(one * 1e9, cycle * 1e3, style, label=label)
        bars.semilogy(np.arange(1, 9) * 100, amplitudes[:8] * 1e3, style + "o", ms=4, label=label)
    wave.set_xlabel("time in the reference cycle (ns)")
    wave.set_ylabel("vctrl, 100 + 400 MHz parts (mV)")
    wave.legend(fontsize=8)
    wave.grid(alpha=0.3)
    bars.set_xlabel("frequency (MHz)")
    bars.set_ylabel("vctrl amplitude (mV)")
    bars.grid(alpha=0.3, which="both")
    fig.suptitle(f"vctrl before and after trim at {corner}, mismatch seed {seed} (schematic, benches/pump.py)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# MAIN
def children_cpu():
    """CPU seconds of every ngspice run this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump bench: the 100 MHz spur before and after trim")
    parser.add_argument("--corner", default=None, choices=("tt", "ss", "ff"))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--floor", action="store_true",
                        help="the bench's floor: equal codes, no mismatch, default and tightened tolerances")
    parser.add_argument("--warmup", type=int, default=WARMUP_CYCLES,
                        help="reference cycles of reset ahead of the first pass, beyond TRIM_SETTLE_CYCLES")
    parser.add_argument("--step", type=float, help="largest time step (ps), for design runs; STEP unless given")
    parser.add_argument("--seed", type=int, help="a mismatch seed of our own, for design runs outside sign-off")
    parser.add_argument("--plot", help="write vctrl's 100 and 400 MHz parts before and after trim to this PNG")
    parser.add_argument("--confirm-all", action="store_true",
                        help="confirm the codes of pairs 3 and 4 as well as pair 2's, a run each")
    args = parser.parse_args(argv)
    step = STEP if args.step is None else args.step * 1e-12
    bench = "pump_floor" if args.floor else "pump"
    sim = Sim(bench, args.corner)
    folder = sim.dir
    if args.step is not None:
        folder = folder / f"step{args.step:g}"
    if args.warmup != WARMUP_CYCLES:
        folder = folder / f"warmup{args.warmup}"
    if args.seed is None:
        sim.dir = folder
        sim.dir.mkdir(parents=True, exist_ok=True)
    else:
        sim = own_sim(bench, sim.corner, folder / f"seed{args.seed}", seed=args.seed)
    try:
        with open(sim.path("pump_bench.log"), "w") as log:
            print(f"corner {sim.corner}, vdd {sim.vdd} V, {sim.temp} C, seed {sim.seed}", file=log, flush=True)
            presets = bench_presets(sim, log)
            print(f"presets {presets}", file=log, flush=True)
            passes = schedule(args.warmup)
            if args.floor:
                with ThreadPoolExecutor(max_workers=2) as pool:
                    jobs = [pool.submit(floor, sim, presets, passes, log, tight, step) for tight in (False, True)]
                    default, tight = (job.result() for job in jobs)
                figure("floor_dbc", default["spur_dbc"])
                figure("floor_tight_dbc", tight["spur_dbc"])
                figure("floor_gap_db", abs(default["spur_dbc"] - tight["spur_dbc"]))
                return 0
            result = trim_and_read(sim, presets, passes, log, args.jobs, step, PAIRS if args.confirm_all else CONFIRMED)
            report(result, presets)
            figure("cpu_minutes", round(children_cpu() / 60, 2))
            if args.plot:
                plot(result, args.plot, sim.corner, sim.seed)
    except (SimulationError, ValueError, KeyError, FileNotFoundError, RuntimeError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
