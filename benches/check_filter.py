import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fit  # noqa: E402
from model.loop import LoopParams, bandwidth_hz  # noqa: E402
from spicerun import Sim, SimulationError  # noqa: E402

# TYPICAL PUMP, VCO AND LINE
# The model bench's figures at tt, `signoff sim signoff/ribspur.toml model --corner tt` on
# commit f0b2640 (icp_ua, kvco_mhz_per_v, line_delay_ns, c_pump_pf, c_vco_pf). Only the
# filter is simulated here.
ICP = 999.6e-6
KVCO = 71.85e6
DELAY = 9.991e-9
C_PUMP = 0.5554e-12
C_VCO = 0.5945e-12
BW_MIN = 3e6
BW_MAX = 5e6


def bandwidth(values, icp=ICP, kvco=KVCO, delay=DELAY):
    """Closed-loop -3 dB bandwidth (Hz) of the sampled loop with these filter values."""
    return bandwidth_hz(LoopParams(icp=icp, kvco=kvco, delay=delay, c_pump=C_PUMP, c_vco=C_VCO, **values))


def verdict(values, bw):
    """None when bw lies within the bandwidth rows' limits, else the failure message."""
    if BW_MIN <= bw <= BW_MAX:
        return None
    return (f"loop bandwidth {bw / 1e6:.3f} MHz outside 3 to 5 MHz with the filter as fitted at tt "
            f"(R {values['r'] / 1e3:.2f} kohm, C {values['c'] * 1e12:.1f} pF)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="lpf at tt in the sampled loop with the typical pump and VCO")
    parser.parse_args(argv)
    try:
        values = fit.filter_values(Sim("filter", "tt"))
        bw = bandwidth(values)
    except (SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"filter check failed: {error}", file=sys.stderr)
        return 1
    print(f"filter_bw_mhz = {bw / 1e6:.4g}")
    print(f"filter_r_kohm = {values['r'] / 1e3:.4g}")
    message = verdict(values, bw)
    if message:
        print(f"filter check failed: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
