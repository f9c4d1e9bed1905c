#!/usr/bin/env python3
"""Agreement of a drawn cell's sign-off netlist with Magic's own netlist of the same layout (bench
'pex_agreement' of signoff/lmv.toml and signoff/bank.toml, a command):

    python3 benches/pex_agreement.py lmv|bank

The netlist that sign-off simulates ($SIGNOFF_NETLIST: the fingers merged by tools/pexmerge.py)
and Magic's finger-by-finger netlist (build/magic/CELL.spice, written by `make pex` beside it) run
the same AC deck at the cell's balanced point: the capacitance at 1.571 GHz at the tank nodes
(differential, per side), at the IF nodes (common mode) and at M0's gate (lmv), and at the tank
nodes at codes 0, 64 and 127 (bank). Prints each node's pair of figures and pex_error_pct, the
largest relative difference. A missing netlist or a failed run fails the bench.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramlmv.bench import env               # noqa: E402
from ramlmv.ngpipe import ERRORS            # noqa: E402

F = 1.571e9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the lmv cell at its balanced point (benches/lmv_cpar.sp's bias): tank nodes driven in
# antiphase, then the same AC current into both IF nodes, then into M0's gate net g
LMV = """\
.param vb0v=0.550 vb3v=1.000
VDD VDD 0 {vdd}
VTP TP 0 dc {vdd} ac 0.5
VTN TN 0 dc {vdd} ac -0.5
VG0 G0 0 0
VS0 S0 0 0
VB0 VB0 0 {vb0v}
VB3 VB3 0 {vb3v}
IIP 0 IFP dc 0 ac 0
IIN 0 IFN dc 0 ac 0
IG 0 xdut.g dc 0 ac 0
XDUT G0 S0 TP TN IFP IFN VB0 VB3 VDD 0 lmv
.control
op
ac lin 1 {f} {f}
let c = imag(-i(vtp) / 0.5) / (2 * pi * {f}) * 1e15
echo "c_tank_ff = $&c"
alter VTP ac = 0
alter VTN ac = 0
alter IIP ac = 1
alter IIN ac = 1
ac lin 1 {f} {f}
let c = imag(1 / v(ifp)) / (2 * pi * {f}) * 1e15
echo "c_if_ff = $&c"
alter IIP ac = 0
alter IIN ac = 0
alter IG ac = 1
ac lin 1 {f} {f}
let c = imag(1 / v(xdut.g)) / (2 * pi * {f}) * 1e15
echo "c_gate_ff = $&c"
.endc
.end
"""

# the bank alone (benches/bank_ac.sp's fixture): tank nodes at VDD driven in antiphase, per side
# C = Im((I(TN) - I(TP)) / 2) / omega, at codes 0, 64 and 127
BANK = """\
VDD VDD 0 {vdd}
VTP TP 0 dc {vdd} ac 1 0
VTN TN 0 dc {vdd} ac 1 180
VVT VT 0 {vdd/2}
RVT VT VTUNE 10k
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 0
VC4 C4 0 0
VC5 C5 0 0
VC6 C6 0 0
RD0 C0 D0 1k
RD1 C1 D1 1k
RD2 C2 D2 1k
RD3 C3 D3 1k
RD4 C4 D4 1k
RD5 C5 D5 1k
RD6 C6 D6 1k
XDUT TP TN VTUNE D0 D1 D2 D3 D4 D5 D6 VDD 0 bank
.control
op
let hi = v(vdd)
set hi = "$&hi"
ac lin 1 {f} {f}
let c = imag((i(vtn) - i(vtp)) / 2) / (2 * pi * {f}) * 1e15
echo "c_code0_ff = $&c"
alter vc6 dc = $hi
op
ac lin 1 {f} {f}
let c = imag((i(vtn) - i(vtp)) / 2) / (2 * pi * {f}) * 1e15
echo "c_code64_ff = $&c"
foreach src vc0 vc1 vc2 vc3 vc4 vc5
  alter $src dc = $hi
end
op
ac lin 1 {f} {f}
let c = imag((i(vtn) - i(vtp)) / 2) / (2 * pi * {f}) * 1e15
echo "c_code127_ff = $&c"
.endc
.end
"""

DECKS = {"lmv": (LMV, ["c_tank_ff", "c_if_ff", "c_gate_ff"]),
         "bank": (BANK, ["c_code0_ff", "c_code64_ff", "c_code127_ff"])}


def run(work, tag, header, netlist, body, names):
    """One AC run of `body` on `netlist`; its figures by name. A failed run or a missing figure
    raises RuntimeError."""
    deck = os.path.join(work, f"pex_{tag}.sp")
    with open(deck, "w") as f:
        f.write(f"pex_agreement {tag}\n.include {header}\n.include {netlist}\n"
                + body.replace("{f}", f"{F:.6g}"))
    res = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = res.stdout + res.stderr
    with open(os.path.join(work, f"pex_{tag}.log"), "w") as f:
        f.write(log)
    if res.returncode != 0 or ERRORS.search(log):
        raise RuntimeError(f"the run on {netlist} failed (exit {res.returncode}); see {work}/pex_{tag}.log")
    out = {}
    for n in names:
        found = re.findall(rf"^{n} = ({NUMBER})\s*$", log, re.M)
        if not found:
            raise RuntimeError(f"the run on {netlist} printed no {n}; see {work}/pex_{tag}.log")
        out[n] = float(found[-1])
    return out


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        sys.exit("usage: pex_agreement.py lmv|bank")
    cell = sys.argv[1]
    work = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    own = env("SIGNOFF_NETLIST")
    magic = os.path.join(ROOT, "build", "magic", f"{cell}.spice")
    if not os.path.exists(magic):
        sys.exit(f"pex_agreement: no {magic}: run `make pex`")
    body, names = DECKS[cell]
    try:
        a = run(work, "own", header, own, body, names)
        b = run(work, "magic", header, magic, body, names)
    except RuntimeError as e:
        sys.exit(f"pex_agreement: {e}")
    err = 0.0
    for n in names:
        print(f"{n[:-3]}_own_ff = {a[n]:.6g}")
        print(f"{n[:-3]}_magic_ff = {b[n]:.6g}")
        err = max(err, abs(a[n] - b[n]) / abs(b[n]) * 100)
    print(f"pex_error_pct = {err:.6g}")


if __name__ == "__main__":
    main()
