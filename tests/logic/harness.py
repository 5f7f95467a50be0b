import re
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import plant as plantmodel  # noqa: E402

PERIOD_PS = plantmodel.PERIOD_PS
STATES = {"RESET": 0, "BIAS": 1, "DLL": 2, "BAND": 3, "PLL": 4, "TRIM": 5, "LOCKED": 6,
          "BAND_FAIL": 7, "PLL_FAIL": 8}
NAMES = {value: name for name, value in STATES.items()}
CTRL, STATUS, BAND, TRIM1, TRIM2, TRIM3, TRIM4, MON = range(8)
TAP_OUTPUTS = ("pfd_rst1", "pfd_rst2", "pfd_rst3", "pfd_rst4", "mon_rst", "mon_swap", "mon_strobe",
               "mon_sel1", "mon_sel0")
REF_OUTPUTS = ("en", "pump_en", "force_vc", "dll_rst", "div_rstb", "band", "trim1", "trim2", "trim3",
               "trim4")


def table(corner):
    return plantmodel.VcoTable(ROOT / "tests" / "cases" / f"vco_{corner}.csv")


def package():
    """The logic's counts by name, from rtl/ribspur_pkg.sv."""
    text = (ROOT / "rtl" / "ribspur_pkg.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (\d+);", text)}


PACKAGE = package()


class CheckFailed(AssertionError):
    pass


class Harness:
    """Drives the logic's clocks and analog inputs from the plant and reads its outputs."""

    def __init__(self, dut, vco_table, options=None, checks=None):
        self.dut = dut
        self.now = int(get_sim_time("ps"))
        self.plant = plantmodel.Plant(vco_table, options, start_cycle=self.now // PERIOD_PS + 1)
        self.tap_handles = {name: getattr(dut, name) for name in TAP_OUTPUTS}
        self.ref_handles = {name: getattr(dut, name) for name in REF_OUTPUTS}
        self.outputs = {name: 0 for name in TAP_OUTPUTS + REF_OUTPUTS}
        self.outputs.update({"pfd_rst1": 1, "pfd_rst2": 1, "pfd_rst3": 1, "pfd_rst4": 1, "mon_rst": 1})
        self.inputs = {name: getattr(dut, name) for name in
                       ("ref_clk", "fb", "r1", "r2", "r3", "r4", "f1", "f2", "f3", "f4", "late", "mon_sign")}
        self.late_level = 0
        self.checks = [] if checks is None else checks
        self.running = True
        self.forced = []                  # (cycle, moment, filter's distance from vsearch V)
        self.count_run_seen = 0
        self.force_seen = 1

    # START
    async def start(self):
        """Reset the logic and start the plant at the next reference cycle."""
        dut = self.dut
        for handle in self.inputs.values():
            handle.value = 0
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        await Timer(1, "ps")
        self.now += 1
        self.read_ref()
        self.read_taps()
        self.plant.plan_cycle(self.outputs)
        cocotb.start_soon(self.drive())
        await Timer(3 * PERIOD_PS + 2000, "ps")
        dut.rst_n.value = 1

    def read_ref(self):
        for name, handle in self.ref_handles.items():
            self.outputs[name] = int(handle.value)

    def read_taps(self):
        changed = {}
        for name, handle in self.tap_handles.items():
            value = int(handle.value)
            if value != self.outputs[name]:
                changed[name] = value
            self.outputs[name] = value
        return changed

    # DRIVER
    async def drive(self):
        plant = self.plant
        last = self.now
        while self.running:
            time = plant.events[0][0]
            if time > self.now:
                await Timer(time - self.now, "ps")
                self.now = time
                if not self.running:
                    break
            batch = plant.pop_until(time + 1)

            # whatever changed came from the last batch of edges
            for name, level in self.read_taps().items():
                if name.startswith("pfd_rst"):
                    k = int(name[-1])
                    if level == 0:
                        plant.observe_release(k, last)
                    else:
                        plant.observe_reset(k)
                elif name == "mon_strobe" and level == 1:
                    plant.observe_strobe(last)

            for _, _, signal, value in batch:
                if signal == "ref" and value == 1:
                    self.read_ref()
                    self.watch_force()
                    plant.plan_cycle(self.outputs)
                if signal in ("r1", "r2", "r3", "r4") and value == 1:
                    plant.observe_monitor(int(signal[1]), self.outputs, time)
                if signal == "late":
                    self.late_level = value
                    self.inputs["late"].value = value
                elif signal == "late_glitch":
                    self.inputs["late"].value = 1
                elif signal == "late_restore":
                    self.inputs["late"].value = self.late_level
                elif signal == "ref":
                    self.inputs["ref_clk"].value = value
                else:
                    self.inputs[signal].value = value
            last = time

    def stop(self):
        self.running = False

    # FORCED FILTER
    def watch_force(self):
        """The plant's filter against vsearch where the logic relies on the force: as a band
        window opens and as the force is released."""
        run = int(self.dut.u_seq.count_run.value)
        force = self.outputs["force_vc"]
        if force and run and not self.count_run_seen and self.state == STATES["BAND"]:
            self.forced.append((self.cycle, "band window", self.plant.forced_error()))
        if self.force_seen and not force:
            self.forced.append((self.cycle, "release", self.plant.forced_error()))
        self.count_run_seen = run
        self.force_seen = force

    # TIME AND STATE
    @property
    def cycle(self):
        return self.now // PERIOD_PS

    @property
    def state(self):
        return int(self.dut.u_seq.state.value)

    @property
    def state_name(self):
        return NAMES.get(self.state, str(self.state))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_state(self, names, limit_cycles):
        """Wait until the sequencer is in one of `names`; the cycle it got there, or None."""
        wanted = {STATES[name] for name in ([names] if isinstance(names, str) else names)}
        for _ in range(limit_cycles):
            await RisingEdge(self.dut.ref_clk)
            if self.state in wanted:
                return self.cycle
        return None

    # REGISTERS
    async def write(self, addr, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await RisingEdge(self.dut.ref_clk)
        await Timer(100, "ps")
        self.dut.we.value = 0
        # CTRL's clear acts a cycle after the write
        await RisingEdge(self.dut.ref_clk)
        await RisingEdge(self.dut.ref_clk)

    async def read(self, addr):
        await FallingEdge(self.dut.ref_clk)
        self.dut.addr.value = addr
        await Timer(100, "ps")
        return int(self.dut.rdata.value)

    # CHECKS
    def check(self, condition, text):
        self.checks.append((bool(condition), text))
        self.dut._log.info("%s: %s", "pass" if condition else "FAIL", text)

    def finish(self):
        self.stop()
        if self.forced:
            cycle, moment, worst = max(self.forced, key=lambda one: one[2])
            limit = plantmodel.FORCE_LIMIT
            self.check(worst <= limit,
                       f"forced filter within {limit * 1e3:g} mV of vsearch at {len(self.forced)} band windows "
                       f"and releases (worst {worst * 1e3:.2f} mV, {moment} at cycle {cycle})")
        failed = [text for ok, text in self.checks if not ok]
        if not self.checks:
            raise CheckFailed("the case made no check")
        if failed:
            raise CheckFailed(f"{len(failed)} of {len(self.checks)} checks failed: " + "; ".join(failed))
