import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from riceye import spice  # noqa: E402

FOLDER = Path(os.environ.get("RDAC_BUILD", ROOT / "build" / "idac"))
LSB = 1e-3
CODES = 128


def corner_header(corner, **overrides):
    """The corner's header, taking rscale and wire_scale from signoff when it sets them."""
    if "SIGNOFF_WIRE_SCALE" in os.environ:
        overrides.setdefault("wire_scale", float(os.environ["SIGNOFF_WIRE_SCALE"]))
    return spice.header(corner, **overrides)


def bit_sources(prefix, control, count, ground="0"):
    """B-sources that turn the voltage on `control` into CMOS bits prefix{count-1}..prefix0."""
    lines = []
    for bit in range(count):
        weight = 2 ** bit
        lines.append(f"B{prefix}{bit} {prefix}{bit} {ground} v = vdd * (floor((v({control}) + 0.5) / {weight})"
                     f" - 2 * floor((v({control}) + 0.5) / {2 * weight}))")
    return "\n".join(lines)


VMID = 0.53


def bench_references(vmid=VMID):
    """Supply, bias_gen for IREF's reference stack, and vmid as the lane's network presents it."""
    return f"""Vdd vdd 0 {{vdd}}
{spice.leaf_netlist(["bias_gen"])}
* bias_gen has its own supply, so i(vdd) holds the cells under test and IREF alone
Vbias_vdd bias_vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias nref bias_vmid bias_vdd 0 bias_gen
* the lane's two 50 kohm sense resistors and 1 pF, seen from the RDAC
Vmidsource vmidsource 0 {vmid}
Rmid vmidsource vmid {{25k*rscale}}
Cmid vmid 0 {{1p*cscale}}
"""

OUTPUT_LOADS = """Cauxp refp 0 2f
Cauxn refn 0 2f
Croutep refp 0 {5f*wire_scale*cscale}
Crouten refn 0 {5f*wire_scale*cscale}
"""


def output_capacitors(netlist, hold=None, differential=None):
    """The RDAC netlist with other hold capacitors on refp and refn, or a capacitor between them."""
    lines = ["Choldp refp vss {6f*cscale}", "Choldn refn vss {6f*cscale}"]
    for line in lines:
        if line not in netlist:
            raise ValueError(f"the RDAC no longer holds '{line}'")
    if hold is not None:
        netlist = netlist.replace(lines[0], f"Choldp refp vss {{{hold}*cscale}}")
        netlist = netlist.replace(lines[1], f"Choldn refn vss {{{hold}*cscale}}")
    if differential is not None:
        netlist = netlist.replace(lines[1], f"{lines[1]}\nCdiff refp refn {{{differential}*cscale}}")
    return netlist


def capacitor_tag(hold, differential):
    return (f"_hold{hold}" if hold else "") + (f"_diff{differential}" if differential else "")
