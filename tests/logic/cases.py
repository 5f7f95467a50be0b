import sys

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

import harness as hn
from harness import CTRL, STATUS, TRIM1, Harness, table

sys.path.insert(0, str(hn.ROOT))

from model import coldlock  # noqa: E402
from model.loop import LoopParams  # noqa: E402

pm = hn.plantmodel
T = pm.PERIOD_PS
COUNTS = hn.PACKAGE
COUNT_HZ = pm.F_TARGET / (4 * COUNTS["BAND_LAST_WINDOW_CYCLES"])
COLD_LOCK_CYCLES = 2000              # the specification's 20 us
UNTRIMMED = (60, -45, 110, -95)      # slave-side skews of the cold starts (ps)


# HELPERS
def expected_bands(vco):
    """The highest band below the target at vsearch, and each neighbour within a count of the target.

    A band less than one count from the target can read either side of it in the last
    window, so the search may keep the band above or fall to the one below.
    """
    below = [b for b in range(16) if vco.frequency(b, pm.VSEARCH) < pm.F_TARGET]
    if not below:
        return set()
    best = max(below)
    bands = {best}
    if best < 15 and vco.frequency(best + 1, pm.VSEARCH) - pm.F_TARGET < COUNT_HZ:
        bands.add(best + 1)
    if best > 0 and pm.F_TARGET - vco.frequency(best, pm.VSEARCH) < COUNT_HZ:
        bands.add(best - 1)
    return bands


def path_bound(vco, attempts=(), probe_zero=False):
    """Cycles from the release of rst_n to LOCKED of a path as cold_lock() bounds it, on the plant's
    own loop and VCO table; the harness sees a state a cycle after seq enters it, so one is added."""
    shift, vco.shift_hz = vco.shift_hz, 0.0
    params = LoopParams(kvco=vco.slope(7, pm.VSEARCH), n=pm.N, fref=pm.F_REF, delay=T * 1e-12, **pm.FILTER)
    steps = [vco.frequency(b + 1, pm.VSEARCH) - vco.frequency(b, pm.VSEARCH) for b in range(15)]
    vco.shift_hz = shift
    counts = coldlock.read_package()
    # the plant's taps are T/4 apart as soon as `en` rises, so its DLL locks at once
    times = coldlock.cold_lock(params, counts, T * 1e-12, max(steps))
    return sum(cycles for _, cycles in coldlock.path_cycles(counts, list(attempts), times["right_cycles"],
                                                            probe_zero)) + 1


def unshifted_floors(vco):
    shift, vco.shift_hz = vco.shift_hz, 0.0
    floors = [band_floor(vco, b) for b in range(16)]
    vco.shift_hz = shift
    return floors


async def run_to(h, names, limit):
    cycle = await h.wait_state(names + ["BAND_FAIL", "PLL_FAIL"], limit)
    return cycle, h.state_name


def check_releases(h, least_ps=2000):
    """Every PFD released at least `least_ps` from both its edges."""
    log = h.plant.release_log
    h.check(len(log) >= 4, f"four PFD releases seen ({len(log)})")
    if log:
        closest = min(min(r, f) for _, _, _, r, f, _ in log)
        h.check(closest >= least_ps, f"releases at least {least_ps} ps from both edges (closest {closest:.0f} ps)")


def check_locked_errors(h, trimmed=True):
    errors = h.plant.errors_ps(h.now)
    spread = errors.max() - errors.min()
    h.check(abs(errors.mean()) < 50, f"mean PFD error within 50 ps ({errors.mean():.1f} ps)")
    h.check(spread < T / 2, f"four PFDs on one cycle (spread {spread:.0f} ps)")
    if trimmed:
        # 1 against 2, 3 against 2, 4 against 3
        for k, anchor in ((1, 2), (3, 2), (4, 3)):
            residual = errors[k - 1] - errors[anchor - 1]
            h.check(abs(residual) <= pm.TRIM_LSB + 0.5,
                    f"PFD {k} trimmed within one LSB of PFD {anchor} ({residual:+.1f} ps)")


async def cold_start(dut, corner, skews=UNTRIMMED, **options):
    vco = table(corner)
    h = Harness(dut, vco, pm.Options(skews_ps=skews, **options))
    await h.start()
    start = h.cycle
    entered = {}
    for step in ("BAND", "PLL", "TRIM", "LOCKED"):
        cycle, name = await run_to(h, [step], COLD_LOCK_CYCLES + 500)
        if name != step:
            break
        entered[step] = cycle - start
    dut._log.info("%s: states entered at cycles %s", corner, entered)
    h.check(name == "LOCKED", f"{corner}: LOCKED reached (state {name})")
    if "LOCKED" in entered:
        lock = entered["LOCKED"]
        h.check(lock <= COLD_LOCK_CYCLES, f"{corner}: cold lock {lock / 100:.2f} us within 20 us")
    band = int(dut.band.value)
    h.check(band in expected_bands(vco), f"{corner}: band {band} in {sorted(expected_bands(vco))}")
    h.check(int(dut.u_seq.retries.value) == 0, f"{corner}: no band retry")
    check_releases(h)
    return h


# COLD STARTS
async def cold_case(dut, corner):
    # the filter discharged at power-up, so the force from reset has the whole swing to cover
    h = await cold_start(dut, corner, filter_start_v=0.0)
    await h.cycles(150)
    check_locked_errors(h)
    f_error = h.plant.frequency_error(int(dut.band.value))
    h.check(abs(f_error) < 0.5e6, f"VCO on target ({f_error / 1e6:.3f} MHz)")
    status = await h.read(STATUS)
    h.check(status == 0x10 | hn.STATES["LOCKED"], f"STATUS reads locked only (0x{status:02x})")
    h.finish()


@cocotb.test()
async def cold_tt(dut):
    """Cold start on the tt table, untrimmed skews."""
    await cold_case(dut, "tt")


@cocotb.test()
async def cold_ss(dut):
    """Cold start on the ss table, untrimmed skews."""
    await cold_case(dut, "ss")


@cocotb.test()
async def cold_ff(dut):
    """Cold start on the ff table, untrimmed skews."""
    await cold_case(dut, "ff")


# BAND SEARCH
def shifted(corner, target_at):
    """A corner's table shifted so that the target lands where `target_at` puts it unshifted."""
    vco = table(corner)
    vco.shift_hz = pm.F_TARGET - target_at(vco)
    return vco


async def shifted_case(dut, vco, text):
    h = Harness(dut, vco, pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    cycle, name = await run_to(h, ["LOCKED"], COLD_LOCK_CYCLES + 500)
    band = int(dut.band.value)
    h.check(name == "LOCKED", f"{text}: LOCKED reached (state {name})")
    h.check(band in expected_bands(vco), f"{text}: band {band} in {sorted(expected_bands(vco))}")
    h.check(int(dut.u_seq.retries.value) == 0, f"{text}: no band retry")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


@cocotb.test()
async def target_between_bands(dut):
    """Target half way between bands 7 and 8 at vsearch."""
    vco = shifted("tt", lambda v: 0.5 * (v.frequency(7, pm.VSEARCH) + v.frequency(8, pm.VSEARCH)))
    await shifted_case(dut, vco, "between 7 and 8")


@cocotb.test()
async def target_at_band(dut):
    """Target exactly at band 8's frequency at vsearch, the search's own threshold."""
    vco = shifted("tt", lambda v: v.frequency(8, pm.VSEARCH))
    await shifted_case(dut, vco, "at band 8")


@cocotb.test()
async def band_count_crossing(dut):
    """Band counts against the plant's own count, over feedback phase and crossing delay (S2)."""
    crossings = (-2000, -1000, 0, 1000, 2000, 2400)      # fb at the logic against the slave line input
    phases = (0, 2500, 5000, 7500)
    checks = []
    reference_band = None
    worst = 0.0
    windows = 0
    for crossing in crossings:
        for phase in phases:
            h = Harness(dut, table("tt"), pm.Options(crossing_ps=crossing, initial_phase_ps=phase), checks)
            await h.start()
            marks, errors = [], []
            last_mark = 0
            limit = h.cycle + 1200
            while h.cycle < limit and h.state_name in ("RESET", "BIAS", "DLL", "BAND"):
                await RisingEdge(dut.ref_clk)
                edge = (int(get_sim_time("ps")) // T - 1) * T      # values seen here were set there
                mark = int(dut.u_count.mark.value)
                if mark != last_mark:
                    marks.append(edge)
                    last_mark = mark
                if int(dut.u_count.done.value):
                    truth = 4 * (h.plant.fb_phase(marks[-1]) - h.plant.fb_phase(marks[-2]))
                    errors.append(int(dut.u_count.count.value) - truth)
            where = f"crossing {crossing} ps, phase {phase} ps"
            worst = max([worst] + [abs(e) for e in errors])
            windows += len(errors)
            band = int(dut.band.value)
            reference_band = band if reference_band is None else reference_band
            h.check(h.state_name == "PLL", f"{where}: search ended in PLL ({h.state_name})")
            h.check(len(errors) >= 4, f"{where}: {len(errors)} windows counted")
            h.check(all(abs(e) < 1.25 for e in errors),
                    f"{where}: counts within a quarter cycle (worst {max(map(abs, errors), default=0):.2f})")
            h.check(band == reference_band, f"{where}: band {band}")
            h.stop()
    dut._log.info("%d windows, worst count error %.2f quarter cycles", windows, worst)
    h.finish()


# PFD RELEASE
async def pairing_case(dut, direction):
    """Start PFD 3 a cycle away; the feedback phase at pump-on decides which side is possible."""
    checks = []
    for phase in (0, 2500, 5000, 7500):
        h = Harness(dut, table("tt"), pm.Options(skews_ps=UNTRIMMED, wrong_pairing=(3, direction),
                                                 initial_phase_ps=phase), checks)
        await h.start()
        await run_to(h, ["PLL"], 1500)
        await h.cycles(10)
        if h.plant.injected:
            break
        h.stop()
    h.check(h.plant.injected, f"PFD 3 started {direction:+d} cycle away")
    band = int(dut.band.value)
    errors = h.plant.errors_ps(h.now)
    dut._log.info("PFD errors after the first release %s ps", np.round(errors))
    cycle, name = await run_to(h, ["LOCKED"], 1500)
    h.check(name == "LOCKED", f"LOCKED reached (state {name})")
    h.check(int(dut.u_seq.pairings.value) >= 1, "pairing fault seen and the PFDs released again")
    h.check(int(dut.band.value) == band and int(dut.u_seq.retries.value) == 0, "band kept, no retry")
    h.check(len(h.plant.release_log) >= 8, f"released twice ({len(h.plant.release_log)} releases)")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


@cocotb.test()
async def pairing_fault_late(dut):
    """PFD 3 a cycle away at pump-on, fb late side (S1, T2)."""
    await pairing_case(dut, +1)


@cocotb.test()
async def pairing_fault_early(dut):
    """PFD 3 a cycle away at pump-on, fb early side (S1, T2)."""
    await pairing_case(dut, -1)


@cocotb.test()
async def release_sweep(dut):
    """Feedback phase over a period at residuals 0, +-0.02 % and +-0.2 %, skews +-200 ps (T3)."""
    checks = []
    bins = set()
    closest = T
    h = None
    for skews in ((200, -200, 200, -200), (-200, 200, -200, 200)):
        for residual in (0.0, 2e-4, -2e-4, 2e-3, -2e-3):
            for phase in range(0, T, T // 4):
                options = pm.Options(skews_ps=skews, initial_phase_ps=phase, release_residual=residual)
                h = Harness(dut, table("tt"), options, checks)
                await h.start()
                where = f"skews {skews[0]:+d}, residual {residual:+.2%}, phase {phase} ps"
                await run_to(h, ["PLL"], 1500)
                cycle, name = await run_to(h, ["TRIM"], 1000)
                log = h.plant.release_log[:4]
                h.check(name == "TRIM", f"{where}: lock declared ({name})")
                h.check(len(h.plant.release_log) == 4 and int(dut.u_seq.pairings.value) == 0
                        and int(dut.u_seq.retries.value) == 0, f"{where}: one release, no pairing fault or retry")
                if log:
                    distance = min(min(r, f) for _, _, _, r, f, _ in log)
                    errors = [e for *_, e in log]
                    closest = min(closest, distance)
                    bins.add(int(((errors[0] % T) // (T // 4))))
                    h.check(distance >= T / 4 - 250, f"{where}: released {distance:.0f} ps from the nearest edge")
                    h.check(max(errors) - min(errors) < T / 2, f"{where}: four PFDs on one cycle")
                h.stop()
    h.check(bins == {0, 1, 2, 3}, f"releases seen in every lateness bin ({sorted(bins)})")
    dut._log.info("closest release %.0f ps", closest)
    h.finish()


# LOCK SAMPLER
@cocotb.test()
async def late_glitch(dut):
    """Glitches on late across the capture edge, singly and in pairs (T1)."""
    h = await cold_start(dut, "tt", late_glitches=set())
    glitches = h.plant.options.late_glitches
    await h.write(CTRL, 0x01)                      # no relock, so a loss stays visible
    for n in range(3):
        glitches.add(h.cycle + 20 + 20 * n)
    await h.cycles(100)
    status = await h.read(STATUS)
    h.check(status == 0x10 | hn.STATES["LOCKED"], f"single glitches 20 cycles apart: still locked (0x{status:02x})")
    glitches.update({h.cycle + 20, h.cycle + 24})
    await h.cycles(40)
    status = await h.read(STATUS)
    h.check(status & 0x30 == 0x20, f"two glitches within 8 cycles: loss of lock flagged (0x{status:02x})")
    h.finish()


# BAND RETRY
def band_floor(vco, band):
    return vco.frequency(band, pm.SWING[0])


@cocotb.test()
async def wrong_band_retry(dut):
    """The VCO moves up after the search, past its band's reach; one step down locks (T4)."""
    vco = table("tt")
    h = Harness(dut, vco, pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    await run_to(h, ["PLL"], 1500)
    band = int(dut.band.value)
    step = band_floor(vco, band) - band_floor(vco, band - 1)
    vco.shift_hz = pm.F_TARGET - band_floor(vco, band) + 0.65 * step
    pump_on = h.cycle
    retried = None
    for _ in range(2000):
        await h.cycles(1)
        if int(dut.u_seq.retries.value) == 1 and retried is None:
            retried = h.cycle
        if h.state_name in ("LOCKED", "PLL_FAIL", "BAND_FAIL"):
            break
    h.check(h.state_name == "LOCKED", f"LOCKED after the retry ({h.state_name})")
    h.check(int(dut.band.value) == band - 1, f"band stepped down once ({band} to {int(dut.band.value)})")
    h.check(retried is not None and retried - pump_on < COUNTS["PLL_TIMEOUT_CYCLES"],
            f"wrong band found {(retried - pump_on) / 100 if retried else 0:.2f} us after pump-on, before the timeout")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


@cocotb.test()
async def pll_fail(dut):
    """The VCO moves far past every band's reach after the search: BAND_RETRIES retries, then PLL_FAIL."""
    vco = table("tt")
    h = Harness(dut, vco, pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    await run_to(h, ["PLL"], 1500)
    vco.shift_hz = 200e6
    cycle, name = await run_to(h, ["LOCKED"], 2500)
    h.check(name == "PLL_FAIL", f"PLL_FAIL ({name})")
    retries = int(dut.u_seq.retries.value)
    h.check(retries == COUNTS["BAND_RETRIES"], f"{retries} retries before it, BAND_RETRIES {COUNTS['BAND_RETRIES']}")
    h.check(int(dut.pump_en.value) == 0 and int(dut.force_vc.value) == 1, "pump off, vctrl held at vsearch")
    h.finish()


# PATHS OF THE COLD-LOCK BOUND
async def follow_retries(h, limit):
    """Cycles at which each retry was counted and the end state, polled every cycle."""
    retried = []
    for _ in range(limit):
        await h.cycles(1)
        retries = int(h.dut.u_seq.retries.value)
        if retries > len(retried):
            retried.append(h.cycle)
        if h.state_name in ("LOCKED", "PLL_FAIL", "BAND_FAIL"):
            break
    return retried, h.state_name


def quarter_step_fast(floors, band):
    """VCO shift that puts band's floor a quarter band step above the target (Hz)."""
    return pm.F_TARGET - floors[band] + 0.25 * (floors[band] - floors[band - 1])


async def slow_wrong_band(dut, vco):
    """A start that reaches PLL, then the band's floor a quarter band step above the target, too
    slow a drift for the check; returns the harness, the start cycle, the band and the floors."""
    h = Harness(dut, vco, pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    start = h.cycle
    await run_to(h, ["PLL"], 1500)
    band = int(dut.band.value)
    floors = unshifted_floors(vco)
    vco.shift_hz = quarter_step_fast(floors, band)
    return h, start, band, floors


@cocotb.test()
async def slow_wrong_band_timeout(dut):
    """The band's floor lies a quarter band step above the target, too slow a drift for the check:
    the band is left at the timeout and the next one down locks."""
    vco = table("tt")
    bound = path_bound(vco, [("timeout", None)])
    h, start, band, floors = await slow_wrong_band(dut, vco)
    entered = h.cycle
    retried, name = await follow_retries(h, 1500)
    lock = h.cycle - start
    h.check(name == "LOCKED", f"LOCKED after the retry ({name})")
    h.check(int(dut.band.value) == band - 1, f"band stepped down once ({band} to {int(dut.band.value)})")
    timeout = coldlock.timeout_retry_cycles(COUNTS) - COUNTS["FORCE_SETTLE_CYCLES"]
    h.check(len(retried) == 1 and timeout <= retried[0] - entered <= timeout + 2,
            f"band left {retried[0] - entered if retried else None} cycles after PLL, at the timeout ({timeout})")
    h.check(lock <= bound, f"LOCKED {lock} cycles after reset, within the path's bound of {bound}")
    h.check(lock <= COLD_LOCK_CYCLES, f"cold lock {lock / 100:.2f} us within 20 us")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


@cocotb.test()
async def band_zero_probe(dut):
    """Target half way between bands 0 and 1 at vsearch: band 0's own probe, lock in band 0."""
    vco = shifted("tt", lambda v: 0.5 * (v.frequency(0, pm.VSEARCH) + v.frequency(1, pm.VSEARCH)))
    bound = path_bound(vco, probe_zero=True)
    h = Harness(dut, vco, pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    start = h.cycle
    probed = False
    for _ in range(COLD_LOCK_CYCLES + 500):
        await h.cycles(1)
        probed = probed or bool(int(dut.u_seq.probe_zero.value))
        if h.state_name in ("LOCKED", "PLL_FAIL", "BAND_FAIL"):
            break
    lock = h.cycle - start
    h.check(h.state_name == "LOCKED", f"LOCKED reached ({h.state_name})")
    h.check(probed, "band 0 probed on its own")
    h.check(int(dut.band.value) == 0 and int(dut.u_seq.retries.value) == 0, f"band {int(dut.band.value)}, no retry")
    h.check(lock <= bound, f"LOCKED {lock} cycles after reset, within the path's bound of {bound}")
    h.check(lock <= COLD_LOCK_CYCLES, f"cold lock {lock / 100:.2f} us within 20 us")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


@cocotb.test()
async def two_timeouts(dut):
    """The band after a timeout step is too slow a wrong band as well: with BAND_RETRIES spent, its
    timeout ends in PLL_FAIL, so no path to LOCKED holds two timeouts."""
    vco = table("tt")
    h, start, band, floors = await slow_wrong_band(dut, vco)
    entered = h.cycle
    retried, name = await follow_retries(h, 400)
    if retried and name == "PLL":
        vco.shift_hz = quarter_step_fast(floors, band - 1)
        more, name = await follow_retries(h, 1000)
        retried += more
    failed = h.cycle - start
    timeout = coldlock.timeout_retry_cycles(COUNTS)
    bound = entered - start + timeout + timeout - COUNTS["FORCE_SETTLE_CYCLES"]
    h.check(len(retried) == COUNTS["BAND_RETRIES"], f"{len(retried)} band steps, BAND_RETRIES {COUNTS['BAND_RETRIES']}")
    h.check(name == "PLL_FAIL", f"the second timeout ends in PLL_FAIL ({name})")
    h.check(int(dut.pump_en.value) == 0 and int(dut.force_vc.value) == 1, "pump off, vctrl held at vsearch")
    h.check(failed <= bound + 2, f"PLL_FAIL {failed} cycles after reset, two timeouts from PLL ({bound})")
    h.check(failed <= COLD_LOCK_CYCLES, f"PLL_FAIL {failed / 100:.2f} us after reset, within 20 us")
    h.finish()


@cocotb.test()
async def relock_after_loss(dut):
    """A loss of lock with relock clear is held; setting relock afterwards restarts the search."""
    h = await cold_start(dut, "tt", late_glitches=set())
    bound = path_bound(h.plant.table)
    await h.write(CTRL, 0x01)
    glitches = h.plant.options.late_glitches
    glitches.update({h.cycle + 20, h.cycle + 24})
    await h.cycles(100)
    status = await h.read(STATUS)
    h.check(status == 0x20 | hn.STATES["LOCKED"], f"loss held in LOCKED with relock clear (0x{status:02x})")
    written = h.cycle
    await h.write(CTRL, 0x03)
    await h.wait_state(["BAND"], 10)
    h.check(h.state_name == "BAND", f"relock set later restarts the search ({h.cycle - written} cycles)")
    cycle, name = await run_to(h, ["LOCKED"], COLD_LOCK_CYCLES)
    h.check(name == "LOCKED", f"locked again ({name})")
    # from BAND on, the path of a cold start without reset, bias and DLL, its first probe waiting
    # for the force to bring the filter back from the lock point
    counts = COUNTS
    relock_bound = bound - (coldlock.RESET_SYNC_CYCLES + coldlock.RESET_STATE_CYCLES + counts["BIAS_CYCLES"]
                            + counts["DLL_CYCLES"]) + counts["FORCE_SETTLE_CYCLES"] - counts["BAND_SETTLE_CYCLES"] + 4
    took = h.cycle - written
    h.check(took <= relock_bound, f"LOCKED {took} cycles after relock was written, within {relock_bound}")
    h.check(took <= COLD_LOCK_CYCLES, f"relock {took / 100:.2f} us within 20 us")
    status = await h.read(STATUS)
    h.check(status == 0x30 | hn.STATES["LOCKED"], f"loss flag held after relock (0x{status:02x})")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


# CALIBRATION THAT CANNOT SUCCEED
@cocotb.test()
async def trim_rail(dut):
    """PFD 1 400 ps late against PFD 2, beyond the trim range: TRIM_RAIL and the sequence goes on."""
    h = await cold_start(dut, "tt", skews=(400, 0, 30, -20))
    trims = [await h.read(TRIM1 + k) for k in range(4)]
    status = await h.read(STATUS)
    h.check(trims[0] == 0, f"TRIM1 at the rail ({trims})")
    h.check(trims[1] == pm.TRIM_MID, "TRIM2 at the anchor code 16")
    h.check(status == 0x50 | hn.STATES["LOCKED"], f"STATUS locked with TRIM_RAIL (0x{status:02x})")
    await h.write(CTRL, 0x07)
    status = await h.read(STATUS)
    h.check(status == 0x10 | hn.STATES["LOCKED"], f"flags cleared by CTRL bit 2 (0x{status:02x})")
    h.finish()


async def band_fail_case(dut, shift, text):
    vco = table("tt")
    vco.shift_hz = shift(vco)
    h = Harness(dut, vco)
    await h.start()
    cycle, name = await run_to(h, ["PLL"], 1500)
    h.check(name == "BAND_FAIL", f"{text}: BAND_FAIL ({name})")
    h.check(int(dut.pump_en.value) == 0 and int(dut.force_vc.value) == 1, f"{text}: pump off, vctrl held")
    status = await h.read(STATUS)
    h.check(status == hn.STATES["BAND_FAIL"], f"{text}: STATUS 0x{status:02x}")
    h.finish()


@cocotb.test()
async def band_fail_low(dut):
    """Target below band 0 over the pump's swing."""
    await band_fail_case(dut, lambda v: pm.F_TARGET - band_floor(v, 0) + 10e6, "target below every band")


@cocotb.test()
async def band_fail_high(dut):
    """Target above band 15 over the pump's swing."""
    await band_fail_case(dut, lambda v: pm.F_TARGET - v.frequency(15, pm.SWING[1]) - 10e6, "target above every band")


# FEEDBACK STOPS
@cocotb.test()
async def fb_stop(dut):
    """Feedback stops in LOCKED: loss of lock, then the search times out to BAND_FAIL (R10)."""
    h = await cold_start(dut, "tt")
    await h.cycles(50)
    h.plant.stop_feedback()
    stopped = h.cycle
    await h.wait_state(["BAND"], 100)
    h.check(h.state_name == "BAND", f"loss of lock restarts the search ({h.state_name})")
    h.check(h.cycle - stopped <= 20, f"loss of lock {h.cycle - stopped} cycles after fb stopped")
    cycle, name = await run_to(h, ["PLL"], 1000)
    h.check(name == "BAND_FAIL", f"search without feedback ends in BAND_FAIL ({name})")
    status = await h.read(STATUS)
    h.check(status & 0xa0 == 0xa0, f"STATUS shows the loss and the feedback timeout (0x{status:02x})")
    h.finish()


@cocotb.test()
async def fb_stop_timeout(dut):
    """Feedback stops in LOCKED and late stays low: the handshake timeout alone flags it (R10)."""
    h = await cold_start(dut, "tt")
    await h.write(CTRL, 0x01)
    await h.cycles(50)
    h.plant.late_stuck_low = True
    h.plant.stop_feedback()
    stopped = h.cycle
    for _ in range(500):
        await h.cycles(1)
        if int(dut.u_lockdet.lost.value):
            break
    lost_after = h.cycle - stopped
    status = await h.read(STATUS)
    h.check(status & 0xa0 == 0xa0, f"loss of lock and feedback timeout flagged (0x{status:02x})")
    limit = COUNTS["FB_TIMEOUT_CYCLES"] + COUNTS["LOCK_WINDOW_CYCLES"] + 10
    h.check(lost_after <= limit, f"flagged {lost_after} cycles after fb stopped, within {limit}")
    h.finish()


# FREQUENCY STEP IN LOCK
@cocotb.test()
async def frequency_step(dut):
    """A small VCO step is followed; a step past the band's reach is a loss of lock and a new search (R9)."""
    h = await cold_start(dut, "tt")
    vco = h.plant.table
    band = int(dut.band.value)
    vco.shift_hz += 8e6
    await h.cycles(300)
    status = await h.read(STATUS)
    h.check(status == 0x10 | hn.STATES["LOCKED"], f"8 MHz step followed in lock (0x{status:02x})")
    vco.shift_hz += 60e6
    stepped = h.cycle
    await h.wait_state(["BAND"], 300)
    h.check(h.state_name == "BAND", f"loss of lock after a 60 MHz step ({h.cycle - stepped} cycles)")
    cycle, name = await run_to(h, ["LOCKED"], COLD_LOCK_CYCLES)
    h.check(name == "LOCKED", f"locked again ({name})")
    h.check(int(dut.band.value) < band, f"in a lower band ({band} to {int(dut.band.value)})")
    status = await h.read(STATUS)
    h.check(status == 0x30 | hn.STATES["LOCKED"], f"loss flag held after relock (0x{status:02x})")
    await h.cycles(100)
    check_locked_errors(h)
    h.finish()


# REGISTERS
@cocotb.test()
async def registers(dut):
    """Reset values, read-only registers, CTRL enable and relock, unused addresses, restart from LOCKED."""
    h = Harness(dut, table("tt"), pm.Options(skews_ps=UNTRIMMED))
    await h.start()
    await h.cycles(2)
    h.check(await h.read(CTRL) == 0x03, "CTRL resets to enable and relock")
    for addr in range(8, 16):
        await h.write(addr, 0xff)
        h.check(await h.read(addr) == 0, f"unused address {addr} reads 0")
    cycle, name = await run_to(h, ["LOCKED"], COLD_LOCK_CYCLES + 200)
    h.check(name == "LOCKED", f"locked ({name})")
    before = [await h.read(addr) for addr in range(1, 8)]
    for addr in range(1, 8):
        await h.write(addr, 0xa5)
    after = [await h.read(addr) for addr in range(1, 8)]
    h.check(before == after, f"writes to read-only registers ignored ({before} then {after})")
    band = after[1]
    h.check(band == int(dut.band.value), f"BAND reads the band ({band})")
    h.check(after[3] == pm.TRIM_MID, "TRIM2 reads 16")
    h.check(after[5] == int(dut.trim4.value), f"TRIM4 reads the code ({after[5]})")
    h.check(after[6] & 0x06 == 0x06, f"MON shows the last pair, 4 (0x{after[6]:02x})")

    # disabled while locked with the window mark high: the feedback side comes out of reset low
    while int(dut.u_count.mark.value) == 0:
        await h.cycles(1)
    await h.write(CTRL, 0x00)
    await h.cycles(3)
    outputs = {name: int(getattr(dut, name).value) for name in
               ("en", "pump_en", "force_vc", "dll_rst", "div_rstb", "pfd_rst1", "pfd_rst4", "mon_rst")}
    h.check(await h.read(STATUS) == hn.STATES["RESET"], "enable 0 holds RESET")
    h.check(outputs == {"en": 0, "pump_en": 0, "force_vc": 1, "dll_rst": 1, "div_rstb": 0, "pfd_rst1": 1,
                        "pfd_rst4": 1, "mon_rst": 1}, f"outputs in RESET {outputs}")
    await h.write(CTRL, 0x05)
    h.check(await h.read(CTRL) == 0x01, "CTRL reads enable without relock; bit 2 does not stay")
    cycle, name = await run_to(h, ["LOCKED"], COLD_LOCK_CYCLES + 200)
    h.check(name == "LOCKED", f"enable 1 starts the sequence again ({name})")
    status = await h.read(STATUS)
    h.check(status == 0x10 | hn.STATES["LOCKED"], f"STATUS locked again (0x{status:02x})")
    h.finish()
