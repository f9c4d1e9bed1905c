| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation reaches 90% of its final amplitude after the supply ramp's end; whole channel, extracted | at most 300 |  | ns |  |  |  | not measured |
| \|LO - 1571 MHz\| at the code that the trim wrote, varactor at mid-rail; whole channel, extracted | at most 2 |  | MHz |  |  |  | not measured |
| differential IF voltage over input-pin RF voltage, 1575.42 MHz to 4.42 MHz; whole channel, extracted | at least 24 | 32 | dB | tt sample 2 | 32 | 32.5 | met on the schematic |
| the main function at the typical corner alone; whole channel, transistors | at least 24 |  | dB |  |  |  | not measured |
| input reflection at 1575.42 MHz from incident and reflected waves while oscillating; whole channel, extracted | at most -8 | -14 | dB | tt sample 2 | -15 | -14 | met on the schematic |
| supply power while oscillating and converting, averaged over the fit window; whole channel, transistors | at most 6 |  | mW |  |  |  | not measured |
| LO at code 0, varactor at mid-rail: top of the bank's +8% range around 1571 MHz | at least 1696.68 |  | MHz |  |  |  | not measured |
| LO at code 127, varactor at mid-rail: bottom of the bank's -8% range around 1571 MHz | at most 1445.32 |  | MHz |  |  |  | not measured |
| largest LO step between adjacent codes over all 127 steps, from measured bit weights | at most 3 |  | MHz |  |  |  | not measured |
| differential loop, loaded by the LMV output impedance and LO-filter capacitance; worst over that load's range; schematic | at least 55 | 71.5 | deg | tt temp=-20 | 71.5 | 71.5 | met on the schematic |
| common-mode feedback loop of the same amplifier, same load range; schematic | at least 55 |  | deg |  |  |  | not measured |
| the constant-gm bias reaches and stays within 5% of its final current after the supply ramp's end, for a 100 ns and a 100 us ramp; half of the oscillation budget | at most 150 |  | ns |  |  |  | not measured |
| least Vds - Vdsat over M1-M4, the amplifier's input pair and its tail at the balanced operating point | at least 0 |  | mV |  |  |  | not measured |
| DSB noise figure, model: .noise of the steered M0 stage, the amplifier's input noise and the commutation factor; an estimate | at most 8 |  | dB |  |  |  | not measured |
| \|model conversion gain - transistor conversion gain\| at the same corner and sample, extracted | at most 1.5 |  | dB |  |  |  | not measured |
| input third-order intercept, model: cubic terms from DC sweeps of M0 and the pair transconductance | at least -22 |  | dBm |  |  |  | not measured (stretch) |
| LO phase noise at 1 MHz offset, model: Leeson with fitted tank Q and simulated device noise | at most -105 |  | dBc/Hz |  |  |  | not measured (stretch) |
| LO shift from its VTUNE = vdd/2 value at VTUNE 0.2 V and at 1.0 V, the smaller of the two, each in the tuning direction | at least 2 |  | MHz |  |  |  | not measured |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of every MOS of lmv and bank while oscillating and converting at the trimmed code | at most 1.6 | 1.25 | V | tt sample 1 | 1.2 | 1.25 | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of every MOS of lmv and bank over the tank bench's codes (every bit on and off) and VTUNE levels | at most 1.6 |  | V |  |  |  | not measured |
| phase margin of the bank's VM rail loop (broken at M2's gate), worst of code 0 and code 127; bank extracted | at least 75 |  | deg |  |  |  | not measured |
| differential loop of the virtual-ground amplifier at the crossing of slow transistors and fast passives, cold; worst over its load range; schematic | at least 55 |  | deg |  |  |  | not measured |
| \|LO - 1571 MHz\| at the code that the trim wrote, varactor at mid-rail, at slow transistors and passives, 1.26 V, -20 C; whole channel, extracted | at most 2 |  | MHz |  |  |  | not measured |
