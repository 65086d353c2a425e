#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_to_sch.py   place a SPICE leaf subcircuit into an xschem schematic
# ----------------------------------------------------------------------------
"""Drafting aid for new leaf cells.

A leaf is first written as one .subckt of kit devices, each line ending in a
';' comment that gives the reason for its size.  This script places every
device on a grid, ties each pin to a net label, adds the port pins and one
estimated wire load per port, and writes the schematic.  The schematic is the
source from then on; the script is kept so that a redraft is repeatable.

    spice_to_sch.py draft.sp xschem/NAME.sch

Draft conventions
    *.PININFO a:I b:O c:B        port directions, as xschem writes them
    *.WIRELOAD net=4f ...        estimated wire load of a port (default 3f)
    XM.. d g s b sky130_fd_pr__nfet_01v8 W=.. L=.. [nf=..]   ; reason
    XC.. top bottom sky130_fd_pr__cap_mim_m3_1 W=.. L=..      ; reason
    XR.. p m b sky130_fd_pr__res_high_po W=.. L=..            ; reason
"""

import re
import sys

SUPPLIES = {"vdd", "vss", "0"}
DEFAULT_WIRELOAD = "3f"
COLUMNS = 8
PITCH_X = 360
PITCH_Y = 220

# symbol, pin offsets (x, y) in pin order of the SPICE line
SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", [(0, -30), (0, 30)]),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", [(0, -30), (0, 30), (-20, 0)]),
}

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def fail(message):
    sys.stderr.write("spice_to_sch: %s\n" % message)
    sys.exit(1)


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse(path):
    with open(path) as handle:
        lines = join_continuations(handle.read())

    name, ports, pininfo, wireload, devices = None, [], {}, {}, []
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            words = stripped.split()
            name, ports = words[1], words[2:]
        elif lower.startswith("*.pininfo"):
            for item in stripped.split()[1:]:
                net, direction = item.split(":")
                pininfo[net] = direction.upper()
        elif lower.startswith("*.wireload"):
            for item in stripped.split()[1:]:
                net, value = item.split("=")
                wireload[net] = value
        elif lower.startswith("x") and name:
            body, _, reason = stripped.partition(";")
            words = body.split()
            model_index = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if model_index is None:
                fail("no kit model on line: %s" % stripped)
            model = words[model_index][len("sky130_fd_pr__"):]
            if model not in SYMBOLS:
                fail("model %s is not one of %s" % (model, ", ".join(SYMBOLS)))
            params = {}
            for word in words[model_index + 1:]:
                if "=" not in word:
                    fail("unreadable parameter %r on line: %s" % (word, stripped))
                key, value = word.split("=", 1)
                params[key.lower()] = value
            if not reason.strip():
                fail("device %s has no reason for its size" % words[0])
            devices.append((words[0], words[1:model_index], model, params, reason.strip()))
        elif lower.startswith(".ends"):
            break

    if not name:
        fail("no .subckt in %s" % path)
    missing = [p for p in ports if p not in pininfo]
    if missing:
        fail("ports without *.PININFO direction: %s" % " ".join(missing))
    return name, ports, pininfo, wireload, devices


def mos_attributes(params):
    width = float(params["w"])
    fingers = int(params.get("nf", "1"))
    finger_width = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    values = {
        "L": params["l"],
        "W": params["w"],
        "nf": str(fingers),
        "mult": "1",
        "ad": "%.4g" % (drains * finger_width * 0.29),
        "as": "%.4g" % (sources * finger_width * 0.29),
        "pd": "%.4g" % (2 * drains * (finger_width + 0.29)),
        "ps": "%.4g" % (2 * sources * (finger_width + 0.29)),
        "nrd": "%.4g" % (0.29 / width),
        "nrs": "%.4g" % (0.29 / width),
        "sa": "0", "sb": "0", "sd": "0",
    }
    for key in ("ad", "as", "pd", "ps"):
        if key in params:
            values[key] = params[key]
    return values


def device_text(label, nets, model, params, reason, x, y):
    symbol, offsets = SYMBOLS[model]
    if len(nets) != len(offsets):
        fail("%s has %d pins, %s needs %d" % (label, len(nets), model, len(offsets)))
    name = label[1:] if label[0] in "xX" else label
    if model in ("nfet_01v8", "pfet_01v8"):
        attributes = mos_attributes(params)
    elif model == "cap_mim_m3_1":
        attributes = {"W": params["w"], "L": params["l"], "MF": "1"}
    else:
        attributes = {"W": params["w"], "L": params["l"], "mult": "1"}
    attributes.update({"model": model, "spiceprefix": "X"})
    attribute_text = " ".join("%s=%s" % (k, v) for k, v in attributes.items())
    out = ["C {%s} %d %d 0 0 {name=%s %s}" % (symbol, x, y, name, attribute_text)]
    for index, (net, (dx, dy)) in enumerate(zip(nets, offsets)):
        flip = 1 if dx >= 0 else 0
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l_%s_%d sig_type=std_logic lab=%s}"
                   % (x + dx, y + dy, flip, name, index, net))
    safe_reason = reason.replace("{", "(").replace("}", ")")
    out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (safe_reason, x + 40, y + 40))
    return out


def write(path, name, ports, pininfo, wireload, devices):
    body = [HEADER.rstrip("\n")]
    body.append("T {%s} 0 -160 0 0 0.4 0.4 {}" % name)
    body.append("T {Placed by tools/spice_to_sch.py from a device list, edited as the source since} "
                "0 -120 0 0 0.2 0.2 {}")

    for index, (label, nets, model, params, reason) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        body.extend(device_text(label, nets, model, params, reason, x, y))

    base_y = ((len(devices) + COLUMNS - 1) // COLUMNS) * PITCH_Y + 200
    kinds = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}
    for index, port in enumerate(ports):
        y = base_y + index * 40
        body.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (kinds[pininfo[port]], y, index, port))

    loads = [p for p in ports if p.lower() not in SUPPLIES]
    for index, port in enumerate(loads):
        x = (index % COLUMNS) * PITCH_X
        y = base_y + (index // COLUMNS) * 120
        value = wireload.get(port, DEFAULT_WIRELOAD)
        body.append("C {capa.sym} %d %d 0 0 {name=Cw_%s m=1 value=%s device=\"wire load estimate\"}"
                    % (x, y, port, value))
        body.append("C {lab_pin.sym} %d %d 0 0 {name=lw_%s_p lab=%s}" % (x, y - 30, port, port))
        body.append("C {lab_pin.sym} %d %d 0 0 {name=lw_%s_m lab=vss}" % (x, y + 30, port))

    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")


def main():
    if len(sys.argv) != 3:
        fail("usage: spice_to_sch.py draft.sp out.sch")
    name, ports, pininfo, wireload, devices = parse(sys.argv[1])
    if not devices:
        fail("no devices in %s" % sys.argv[1])
    write(sys.argv[2], name, ports, pininfo, wireload, devices)


if __name__ == "__main__":
    main()
