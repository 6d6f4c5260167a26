"""Loop gains of the drawn core in amplify."""

import os
import re
import sys
from pathlib import Path

from . import model
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["power_mw", "cm_offset_mv", "pm_deg", "ugf_mhz", "cm_pm_deg", "cm_ugf_mhz", "cm_gain_db", "dc_gain_db"]

# Gates moved to ports of their own: (new port, gate net, the two channel nets) of the extracted core.
# The driving nets come out as ports too, so the bench puts its injection sources between the two, and
# so does the refresh level, which the bench's DC tie of ctl reads.
BREAKS = [("gate_p", "top_p", {"xota_dp", "xota_tail"}),
          ("gate_n", "top_n", {"xota_dn", "xota_tail"}),
          ("gate_cm", "xota_ctl", {"xota_vpl", "vss"})]
DRIVERS = ["xota_ctl", "top_p", "top_n", "xota_vref"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*$", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return match.group(0).splitlines()


def broken_core(text):
    """The flat extracted core as mdac_core_loop, with the gates of the input pair and of the CMFB device on
    ports of their own, and the nets that drove them on ports beside them."""
    lines = subcircuit(text, "mdac_core")
    nets = set(" ".join(lines[1:]).split())
    missing = [net for net in DRIVERS if net not in nets]
    if missing:
        raise MeasureError(f"the core has no net {' '.join(missing)}: it is not the flat extracted core")
    found = {port: 0 for port, _, _ in BREAKS}
    out = [lines[0].replace("mdac_core", "mdac_core_loop", 1) + " " + " ".join(DRIVERS + [p for p, _, _ in BREAKS])]
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MOS:
            drain, gate, source = fields[1:4]
            for port, net, channel in BREAKS:
                if gate == net and {drain, source} == channel and fields[5].endswith("nmos"):
                    fields[2] = port
                    found[port] += 1
            line = " ".join(fields)
        out.append(line)
    absent = [port for port, count in found.items() if count == 0]
    if absent:
        raise MeasureError(f"no device of the core drives {' '.join(absent)}")
    return "\n".join(out) + "\n"


def main():
    folder, header, netlist = model.signoff_run()
    idle = os.environ.get("SIGNOFF_IDLE")
    if idle not in ("0", "1"):
        raise MeasureError(f"SIGNOFF_IDLE is {idle!r}, not 0 or 1")

    # break the loops in a copy of the core
    core = folder / "core_loop.spice"
    core.write_text(broken_core(Path(netlist).read_text()))
    print(f"wrote {core.name} with the loops broken at the input pair and the CMFB device", flush=True)

    # both loops and the gain
    mode = "5 MS/s" if idle == "1" else "20 MS/s"
    body = model.includes(header, netlist, core, ROOT / "benches" / "ota_loop.sp")
    log = model.simulate(folder, "loop", f"loops of the drawn core in amplify at {mode}", body)
    found = model.figures(log, NAMES)
    for name in NAMES:
        print(f"{name} = {found[name]:.6g}")
    swing = re.search(r"^dc_gain_swing_db\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if swing:
        print(f"dc_gain_swing_db = {float(swing.group(1)):.6g}")
    else:
        print("no dc_gain_swing_db: the operating point with the outputs at 0.3 and 0.9 V did not converge")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
