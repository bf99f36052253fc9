"""Bench netlists around the whole oscillator."""

import math
import os
from pathlib import Path

from . import spice

FREQUENCY = 24e6
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parent.parent


def stdcells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT unset")
    path = Path(pdk) / STDCELLS
    if not path.exists():
        raise spice.SimulationError("missing %s" % path)
    return path


def alter(code, trim, vddd):
    """Control lines that move the bench to another bias and trim code in place."""
    levels = [("b%d" % i, b) for i, b in enumerate(bits(code, 5))]
    levels += [("t%d" % i, b) for i, b in enumerate(bits(trim, 6))]
    return "\n".join("alter v%s dc=%g" % (name, vddd * level) for name, level in levels)


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError("code %d does not fit %d bits" % (value, width))
    return [(value >> index) & 1 for index in range(width)]


def oscillator(code, trim, enable="dc", motional=None, extra=""):
    """Deck lines of xtal_osc with its supplies, sources, loads and board.

    code is the bias code B, trim the capacitor code T. enable is "dc" (held high),
    or a PWL list of (time, level) pairs for EN. motional is None (arm open) or a
    dict with rm and the kick that preloads the arm.
    """
    lines = [
        "* the npn at zero bias, cold, needs more Newton steps in the operating point",
        ".options itl1=500",
        "* In one mismatch sample at fast the operating point failed on the gain npn's",
        "* thermal node through gmin and source stepping, and solved with 1 Tohm from",
        "* every node to ground, a thousandth of the leakage that sets the plates there.",
        ".options rshunt=1e12",
        ".include %s" % stdcells(),
        ".include %s" % (ROOT / "ip" / "xtal_osc.spice"),
        ".include %s" % (ROOT / "benches" / "crystal.spice"),
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "* reference current sunk by the bench, 10 Mohm source resistance",
        "Iref ibias 0 {ibias}",
        "Rref ibias 0 10meg",
    ]

    # digital inputs through a logic output's resistance, levels as parameters
    lines.append(".param " + " ".join(
        "b%d=%d" % (i, b) for i, b in enumerate(bits(code, 5))) + " " + " ".join(
        "t%d=%d" % (i, b) for i, b in enumerate(bits(trim, 6))))
    for name in ["b%d" % i for i in range(5)] + ["t%d" % i for i in range(6)]:
        lines.append("V%s %s_src 0 {vddd*%s}" % (name, name, name))
        lines.append("R%s %s_src %s 1k" % (name, name, name))
    if enable == "dc":
        lines.append("Ven en_src 0 {vddd}")
    else:
        points = " ".join("%.12g %s" % (time, "{vddd}" if level else "0")
                          for time, level in enable)
        lines.append("Ven en_src 0 PWL(%s)" % points)
    lines.append("Ren en_src en 1k")

    lines += [
        "Xosc vdda vddd 0 xin xout ibias en t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 b4 "
        "amphi clkout xtal_osc",
        "Xboard xin xout xtal_board",
        "* search logic input and four clock loads",
        "Xamp amphi_b amphi vddd 0 sg13g2_inv_1",
    ]
    lines += ["Xclk%d clk_b%d clkout vddd 0 sg13g2_inv_1" % (i, i) for i in range(4)]
    if motional is not None:
        lines += ["* crystal arm with a current sense and the preload source",
                  "Xarm xin arm_sense xtal_motional rm=%g" % motional["rm"],
                  "Vsense arm_sense arm_kick 0"]
        volts, until = motional.get("kick", (0, 0))
        lines.append("Bkick arm_kick xout V = %.6g*sin(%.12g*time)*(time < %.6g ? 1 : 0)"
                     % (volts, 2 * math.pi * FREQUENCY, until))
    lines.append(extra)
    return "\n".join(lines)
