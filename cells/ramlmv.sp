* ramlmv: GPS L1 front-end macro, top cell (not a sign-off cell: decks .include it). The wire
* loads below stay after lmv and bank are extracted: an extracted cell carries only its own wiring.
.include inductors.sp

.subckt ramlmv RFIN OUTP OUTN LOP LON VTUNE D0 D1 D2 D3 D4 D5 D6 VDD VSS
* inductors, off layout (cells/inductors.sp)
XLG   RFIN G0  lgate l=14.5n q=30
XLS   S0   VSS lsrc  l=1.7n  q=13
* LOP, LON: the tank nodes, the LO outputs to the PLL's prescaler
XLTP  VDD  LOP ltank l=5n    q=13
XLTN  VDD  LON ltank l=5n    q=13

* the five cells
XLMV  G0 S0 LOP LON IFP IFN VB0 VB3 VDD VSS lmv
XBANK LOP LON VTUNE D0 D1 D2 D3 D4 D5 D6 VDD VSS bank
XVG   IFP IFN OUTP OUTN VBN VDD VSS vgamp
XBIAS VB0 VB3 VBN PG NG VDD VSS bias
XSU   PG NG VDD VSS startup

* supply decoupling: 20 pF of cap_cmim as four 5 pF plates (57.7 um square at 1.5 fF/um2)
XCD1 VDD VSS cap_cmim w=57.7u l=57.7u
XCD2 VDD VSS cap_cmim w=57.7u l=57.7u
XCD3 VDD VSS cap_cmim w=57.7u l=57.7u
XCD4 VDD VSS cap_cmim w=57.7u l=57.7u

* estimated loads of the wires between cells (about 0.13 fF/um for a 2 um wide upper metal
* over substrate, plus the pad landings of the off-layout inductors)
* TP, TN: lmv to bank to the tank-inductor pads, about 150 um each, plus the pad landing
XWTP LOP VSS cparasitic c=30f
XWTN LON VSS cparasitic c=30f
* IFP, IFN: lmv to vgamp, about 100 um each
XWIP IFP VSS cparasitic c=13f
XWIN IFN VSS cparasitic c=13f
* G0, S0: the gate- and source-inductor pads to M0, about 60 um each, plus the pad landing
XWG0 G0  VSS cparasitic c=20f
XWS0 S0  VSS cparasitic c=20f
.ends ramlmv
