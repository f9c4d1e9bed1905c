#!/usr/bin/env python3
"""Run one ngspice deck of this project at one corner, outside sign-off, for design work.

    python3 tools/sim.py DECK [--corner tt] [--seed N] [--dir RUNDIR]

It writes RUNDIR/run.sp: the kit's model sections for the corner (the mismatch sections with
.option seed=N when --seed is given), .temp and .param vdd, every cell file in cells/ that
exists, then the deck with $ROOT replaced by the project's folder; and RUNDIR/.spiceinit with
the kit's compact models. It runs ngspice there on one thread and prints the "name = number"
lines. It is no sign-off: `signoff sim` and `signoff run` are.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(os.path.dirname(MODELS), "osdi")
CELLS = ["lmv", "bank", "vgamp", "bias", "startup"]
LIMITS = os.path.join(ROOT, "signoff", "ramlmv.limits.toml")


def corners_from_limits(path=LIMITS):
    """The corners of a configuration (by default the specification's, from the locked limits):
    name -> dict(process, vdd, temp, res, cap, hbt); passives are typical where a corner names
    none."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        out[c["name"]] = dict(process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                              res=c.get("res", "typ"), cap=c.get("cap", "typ"), hbt=c.get("hbt", "typ"))
    if not out:
        raise SystemExit(f"sim: no [[corner]] in {path}")
    return out


CORNERS = corners_from_limits()


def spice_options(path=os.path.join(ROOT, "signoff", "ramlmv.toml")):
    """The simulator options that sign-off gives every run ([spice] options), so that design
    runs integrate as sign-off does."""
    with open(path, "rb") as f:
        return tomllib.load(f)["spice"]["options"]


# The crossings that the specification's ranges allow beyond its four corners, for `make
# crossed` (crossed/ramlmv_crossed.toml, outside sign-off)
CROSSED = corners_from_limits(os.path.join(ROOT, "crossed", "ramlmv_crossed.toml"))
ALL_CORNERS = {**CORNERS, **CROSSED}


def header(corner, seed=None, temp=None):
    c = ALL_CORNERS[corner]
    mm = "_mismatch" if seed is not None else ""
    dio = c["process"] if c["process"] in ("tt", "ss", "ff") else "tt"   # the kit has no sf/fs diode corner
    lines = [f"* run at {corner}" + (f", mismatch seed {seed}" if seed is not None else ""),
             f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{mm}",
             f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{mm}",
             f".lib {MODELS}/cornerRES.lib res_{c['res']}{mm}",
             f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{mm}",
             f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}{mm}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".option seed={seed if seed is not None else 1}",
             f".temp {c['temp'] if temp is None else temp}",
             f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def write_spiceinit(rundir):
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        for name in sorted(os.listdir(OSDI)):
            if name.endswith(".osdi"):
                f.write(f"osdi '{os.path.join(OSDI, name)}'\n")
        f.write("set num_threads=1\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=ALL_CORNERS)
    ap.add_argument("--seed", type=int)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--dir")
    a = ap.parse_args()
    rundir = os.path.abspath(a.dir or os.path.join(ROOT, "build", "run", os.path.basename(a.deck) + "." + a.corner))
    os.makedirs(rundir, exist_ok=True)
    with open(a.deck) as f:
        lines = f.read().replace("$ROOT", ROOT).splitlines()
    # the cells that the deck instantiates (all five when it includes the top cell), so that a
    # cell being edited elsewhere does not break a run that does not use it
    text = "\n".join(lines).lower()
    used = [c for c in CELLS if "ramlmv.sp" in text or re.search(rf"^x\S*\s.*\s{c}(\s|$)", text, re.M)]
    missing = [c for c in used if not os.path.exists(os.path.join(ROOT, "cells", c + ".sp"))]
    if missing:
        sys.exit(f"sim: the deck uses cells that do not exist yet: {missing}")
    cells = "".join(f".include {os.path.join(ROOT, 'cells', c + '.sp')}\n" for c in used)
    with open(os.path.join(rundir, "run.sp"), "w") as f:
        f.write(lines[0] + "\n" + header(a.corner, a.seed, a.temp) + cells + "\n".join(lines[1:]) + "\n")
    write_spiceinit(rundir)
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rundir, capture_output=True, text=True)
    with open(os.path.join(rundir, "run.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    for line in res.stdout.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    bad = res.returncode != 0 or re.search(r"(?i)\berror\b", res.stdout + res.stderr)
    if bad:
        print(f"sim: ngspice failed or reported an error; see {rundir}/run.log", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
