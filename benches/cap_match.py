# ----------------------------------------------------------------------------
# cap_match.py   channel A against B sampling capacitance, extracted
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

CAPS = ["ap", "an", "bp", "bn"]
FREQ = 1e6

# ---------------------------------------------------------------- netlist
# The plate and summing nets are made ports of a copy of the extracted core,
# so each sampling capacitor can be driven and sensed on its own.
netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
head = re.search(r"^\.subckt\s+sha_core\s+(.*)$", netlist, re.M | re.I)
if not head:
    sys.exit("cap_match: no sha_core subcircuit in " + os.environ["SIGNOFF_NETLIST"])
ports = head.group(1).split()
inner = [f"{side}_{cap}" for cap in CAPS for side in ("plate", "sum")]
opened = netlist.replace(head.group(0), ".subckt sha_core " + " ".join(ports + inner), 1)
work = os.environ["SIGNOFF_DIR"]
with open(os.path.join(work, "sha_core_open.spice"), "w") as out:
    out.write(opened)

# ---------------------------------------------------------------- deck
vdd = float(os.environ["SIGNOFF_VDD"])
vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
lines = ["* sampling capacitance of the extracted sha_core",
         f".include {os.environ['SIGNOFF_HEADER']}",
         ".include sha_core_open.spice",
         f"vdd vdd 0 {vdd}",
         "vss vss 0 0",
         f"vcm cm 0 {vcm}"]
for cap in CAPS:
    tied = []
    for port in ports:
        if port == "vdd":
            tied.append("vdd")
        elif port in ("vinp", "vinn", "vsum", "inp", "inn", "outp", "outn"):
            tied.append("cm")
        else:
            tied.append("vss")
    sensed = []
    for other in CAPS:
        sensed += [f"p_{cap}_{other}", f"s_{cap}_{other}"]
        drive = "ac 1" if other == cap else ""
        lines.append(f"vp_{cap}_{other} p_{cap}_{other} cm dc 0 {drive}")
        lines.append(f"vs_{cap}_{other} s_{cap}_{other} cm dc 0")
    lines.append(f"x_{cap} " + " ".join(tied + sensed) + " sha_core")
lines += [".control",
          f"ac lin 1 {FREQ} {FREQ}"]
for cap in CAPS:
    lines.append(f"print mag(i(vs_{cap}_{cap}))")
lines += [".endc", ".end"]
deck = os.path.join(work, "cap_match.sp")
with open(deck, "w") as out:
    out.write("\n".join(lines) + "\n")

# ---------------------------------------------------------------- run
run = subprocess.run(["ngspice", "-b", "cap_match.sp"], cwd=work,
                     capture_output=True, text=True)
with open(os.path.join(work, "cap_match.log"), "w") as log:
    log.write(run.stdout + run.stderr)
if run.returncode != 0:
    sys.exit("cap_match: ngspice failed, see cap_match.log")
found = {}
for cap in CAPS:
    hit = re.search(rf"mag\(i\(vs_{cap}_{cap}\)\)\s*=\s*([-+0-9.eE]+)", run.stdout)
    if not hit:
        sys.exit(f"cap_match: no current for {cap} in the ngspice output")
    found[cap] = float(hit.group(1)) / (2 * math.pi * FREQ)

# ---------------------------------------------------------------- figures
for cap in CAPS:
    print(f"c_{cap}_ff = {found[cap] * 1e15:.4f}")
pair_p = 100 * (found["ap"] - found["bp"]) / found["bp"]
pair_n = 100 * (found["an"] - found["bn"]) / found["bn"]
print(f"mismatch_p_pct = {pair_p:.5f}")
print(f"mismatch_n_pct = {pair_n:.5f}")
print(f"mismatch_pct = {pair_p if abs(pair_p) >= abs(pair_n) else pair_n:.5f}")
