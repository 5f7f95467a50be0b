import math

import numpy as np

from lpf_budget import C_PUMP, C_VCO

FREF = 100e6
N = 32
PHASES = 4
PERIOD = 1 / FREF


def cap_side(farads):
    """Side (um) of a square cap_mim_m3_1 of this value at tt: 2 fF/um^2 on (side + 0.15 um)^2."""
    return round(math.sqrt(farads / 2e-15) - 0.15, 2)


def distinct(data):
    """Drops samples whose printed time repeats the one before (event steps below numdgt)."""
    keep = np.concatenate([np.diff(data["time"]) > 0, [True]])
    return {name: column[keep] for name, column in data.items()}


# SOURCES

def sources():
    """Reference refa, and fb (fba) from the VCO phase xe in cycles, sliced to refd and fbd.

    The deck gives .param kvco and vlock, and presets v(xe).
    """
    return f"""bref refa 0 v=0.9+0.9*sin(2*pi*({FREF:g}*time-0.25))
cxe xe 0 1n
bxe 0 xe i=1n*kvco*(v(vctrl)-vlock)
bfb fba 0 v=0.9+0.9*sin(2*pi*({FREF:g}*time-0.25+v(xe)/{N}))
aref [refa fba] [refd fbd] slicer
.model slicer adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)"""


# LINES

def lines(skew=0.0):
    """Master taps r1..r4 from refd and slave taps f1..f4 from fbd, T/4 a stage.

    skew (s) is added to the last slave stage.
    """
    last = "skewed" if skew else "stage"
    taps = "\n".join(
        f"arm{k} {'refd' if k == 1 else f'r{k - 1}'} r{k} stage\n"
        f"asl{k} {'fbd' if k == 1 else f'f{k - 1}'} f{k} {last if k == PHASES else 'stage'}"
        for k in range(1, PHASES + 1))
    models = [f".model stage d_buffer(rise_delay={PERIOD / 4:g} fall_delay={PERIOD / 4:g})"]
    if skew:
        models.append(f".model skewed d_buffer(rise_delay={PERIOD / 4 + skew:g} "
                      f"fall_delay={PERIOD / 4 + skew:g})")
    return "\n".join([taps, *models])


# PFDS

def levels(low=False):
    """Constant logic nets: one, and zero if low."""
    text = "apull one logic1\n.model logic1 d_pullup"
    if low:
        text += "\nadown zero logic0\n.model logic0 d_pulldown"
    return text


def pfds(clears=None, preset=()):
    """Four tri-state PFDs on (r_k, f_k) with outputs up_k and dn_k, and their models.

    clears holds one net a PFD, ORed into its flops' reset, so the PFD stays cleared while
    that net is high. A PFD listed in preset starts with its up flop set.
    """
    if clears is not None and len(clears) != PHASES:
        raise ValueError(f"clears: one net a PFD, {PHASES} in all, got {clears!r}")
    text = []
    for k in range(1, PHASES + 1):
        up_model = "pending" if k in preset else "dff"
        if clears is None:
            text += [f"aup{k} one r{k} NULL rst{k} up{k} NULL {up_model}",
                     f"adn{k} one f{k} NULL rst{k} dn{k} NULL dff",
                     f"arst{k} [up{k} dn{k}] rst{k} resetgate"]
        else:
            text += [f"aup{k} one r{k} NULL clr{k} up{k} NULL {up_model}",
                     f"adn{k} one f{k} NULL clr{k} dn{k} NULL dff",
                     f"aboth{k} [up{k} dn{k}] both{k} resetgate",
                     f"aclr{k} [both{k} {clears[k - 1]}] clr{k} orgate"]

    text += ["* The flops' output delays default to 1 ns in XSPICE and would stretch the reset loop to",
             "* 2.2 ns, moving the wrap point by as much, so they are set here.",
             ".model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0)"]
    if preset:
        text.append(".model pending d_dff(clk_delay=20p set_delay=20p reset_delay=20p "
                    "rise_delay=10p fall_delay=10p ic=1)")
    text.append(".model resetgate d_and(rise_delay=150p fall_delay=20p)")
    if clears is not None:
        text.append(".model orgate d_or(rise_delay=5p fall_delay=5p)")
    return "\n".join(text)


# PUMP AND FILTER

def pump(icp):
    """Four switched currents of icp/4 (A) into node in, from up_k and dn_k.

    The same DAC bridge turns the taps into analog vr_k and vf_k for the waveforms.
    """
    digital = " ".join(f"up{k} dn{k} r{k} f{k}" for k in range(1, PHASES + 1))
    analog = " ".join(f"vup{k} vdn{k} vr{k} vf{k}" for k in range(1, PHASES + 1))
    total = " + ".join(f"v(vup{k}) - v(vdn{k})" for k in range(1, PHASES + 1))
    return f"""adac [{digital}] [{analog}] levels
.model levels dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
bcp 0 in i={icp / PHASES:g}*({total})"""


def lpf():
    """The lpf subcircuit from in to vctrl, with the pump's and the VCO's loads as kit capacitors."""
    side_pump, side_vco = cap_side(C_PUMP), cap_side(C_VCO)
    return f"""xlpf in vctrl vz 0 lpf

* LOADS AT THE FILTER'S ENDS
* Kit capacitors stand in for the pump's idle drains and the VCO's varactor wells.
xcpump in 0 sky130_fd_pr__cap_mim_m3_1 w={side_pump} l={side_pump} $ {C_PUMP * 1e12:.2f} pF
xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side_vco} l={side_vco} $ {C_VCO * 1e12:.2f} pF"""
