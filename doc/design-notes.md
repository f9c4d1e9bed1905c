# ramlmv design notes

Each design failure met while building the circuit: what failed, its cause, its fix. The runs
named are schematic runs (tools/sim.py or `signoff sim`) at the corner given, except where the
section "lmv layout" names an extracted one.

## lmv

1. **LO at 1452.9 MHz at code 64 on the first oscillating run** (target about 1554 MHz;
   benches/lmv_block.sp, tt, seed 1). Cause: the M3-M4 coupling network and M1-M2 put more
   capacitance on the tank than estimated. Fix: the bank's fixed MIM from 2 x 235 fF to
   2 x 168 fF: 1555.7 MHz.
2. **0.71 V per side at 2.5 mA** (same bench, VB0 = 0.57 V from an ideal source). Cause: VB0 too
   high. Fix: VB0 = 0.55 V, 2.05 mA mean while oscillating (1.8 mA at the balanced point).
3. **Amplitude over its budget, not fixed.** 0.64-0.66 V per side in the block bench and
   0.67-0.75 V in the whole channel at tt (budget 0.4-0.6 V); the channel bench's largest
   device voltage is 1.33-1.49 V (M2's Vgs or Vds) against the 1.2 V rating (design review R12).
   Cause: the current-limited swing (2/pi) I R_T with R_T about 600 ohm per side at 2 mA, and
   the oscillating mean current about 15% above the balanced point's. The constant-gm bias moves
   M0's current from 1.3 mA (ss_cold) to 3.1 mA (ff_hot), so the swing spreads with it. Open:
   a lower M0 current at the same gm (wider M0) or an amplitude-setting bias.
4. **C_diff at 3.5 gm1, not 5 gm1, not fixed.** 5 pF is 49 mS at 1.571 GHz against gm1 of about
   14-16 mS; 7.2 pF would meet the paper's condition (its equation 1) but moves the amplifier's
   stability load (design review R2). Kept at 5 pF; the channel's gain at tt is 37 dB.

## lmv layout

layout/lmv.py draws cells/lmv.sp with the kit's PCells (`make layout`, build/gds/lmv.gds);
signoff/lmv.toml judges it alone (DRC, LVS, extraction and the row c_par_ifp). The runs named
are `signoff extract signoff/lmv.toml lmv` and `signoff run signoff/lmv.toml` in this tree, the
latter also on a scratch copy with the schematic's cparasitic lines removed (build/nocpar).

1. **LVS: 7 MOS in the layout against 5, and one net too many** (first `signoff extract`). Cause:
   the right column's TN trunk took the y range of the left column's TP trunk by mirroring, and
   stopped at 88.0 um, under the TN bar at 88.6-89.6 um; M1b's gate and M2a's drain formed a
   net of their own. Fix: both tank trunks run to 89.6 um. Then 14 devices and 10 ports match.
2. **DRC: V1.b1-V4.b1 and V3.a, V3.b.** Cause: the 2.2 um via stacks held 5 x 5 cut arrays, and
   arrays over 3 x 3 need a wider spacing; where one of M0's X trunks overlaps a quad's X trunk
   on the X bar, two offset Via3 arrays merged into odd cuts. Fix: at most three rows where both
   directions hold more than three cuts; M0's trunk gets no Via3 where a quad trunk lands. DRC
   clean since.
3. **C_par at IFP is 361 fF at tt, extracted, against 250 fF; not fixed.** benches/lmv_cpar.sp,
   the cell alone at its balanced point, common-mode AC current into IFP and IFN: 356-365 fF over
   tt, ss_cold, ss_hot and ff_hot (ideal VB0 = 0.55 V, so M0 runs 0.54-4.5 mA). The schematic
   gives 315 fF at tt with its 40 fF of plate and wiring estimates, so the devices alone (M1's
   source, M3's drain, 192 um each) take about 275 fF and the budget is missed before any wire;
   the extracted wiring on IFP is 112 fF to all nets (x 27.7, TP 27.3, VSS 25.8, IFN 16.1, G3 7.9
   fF), most of it the Metal1 fingers of M1 and M3 side by side, which no device model holds.
   Open (signoff/pending, lmv:spec:c_par_ifp): narrower M1-M4 or a budget that names the devices.
4. **LVS refused by `signoff run`: the schematic holds ideal elements.** Cause: cells/lmv.sp keeps
   its 14 cparasitic estimates (XPCB ... XWG4) for the schematic runs; `signoff extract` matches
   around them, the whole run's lvs does not. Fix: they leave cells/lmv.sp with the integration
   into signoff/ramlmv.toml; on the scratch copy without them drc, lvs and the planted fault pass.
5. **Extracted loads above the schematic's estimates** (build/extracted/lmv.spice, all
   capacitors of each net summed; estimate in brackets): TP 67.2 and TN 67.4 fF (27, of which
   TP-TN 10.1), IFP 111.6 and IFN 111.2 (40), G0 23.2 (30), S0 35.6 (6), g 34.3 (5), X 94.8 (10),
   G3 38.4 and G4 38.0 fF (5). The two sides agree within 0.4 fF. About 40-50 fF more per tank
   node, and G3-G4's 33 fF over theirs (seen from the tank through the 1.2 pF coupling MIMs at
   about 0.7 of its value), move the tank: benches/lmv_block.sp at tt, seed 1, code 64 (tools/sim.py
   in a scratch copy whose cells/lmv.sp is build/extracted/lmv.spice) gives LO 1535.1 MHz against
   1564.5 MHz on the schematic, about 80 fF more per side (3.9% of 2.07 pF), and 0.674 V per side
   against 0.693 V. Fix, at the integration: the bank's fixed MIM re-centred (note 7; bank 19). g's 29 fF over its estimate is 4% of Cgs + Cex, a small shift of the input
   resonance.
6. **The extracted cell costs 5.7 times the schematic's CPU time.** The same block
   run (benches/lmv_block.sp, tt, seed 1, 500 ns): 532 CPU-s extracted against 94 CPU-s on the
   schematic, on a shared machine. Cause: Magic extracts every finger as its own device, 248
   sg13_lv_nmos instances (20 of them the dummies, every pin on VSS) against 5. Fix, at the
   integration: a netlist of merged fingers with Magic's capacitors, given to signoff as
   `extracted` (tools/pexmerge.py, `make pex`), keeps the schematic's device count (note 7).

7. **Integrated: the merged netlist runs the LO 80 MHz higher than the schematic, where Magic's
   netlist ran it 29 MHz lower** (tank bench at tt, two samples, 2026-12-20, build/so/tank_tt_x:
   code 0 at 1798.6-1805.7 MHz against 1718.6-1724.6 on the schematic; code 127 at
   1490.2-1494.1 against 1446.9-1450.3; C0 1554-1566 fF against 1703-1715 fF per side). The 14
   estimates left cells/lmv.sp (LVS matches, the planted fault is caught) and the channel runs
   build/pex/lmv.spice: Magic's netlist with each MOS's fingers merged back into one device of
   the schematic's w and ng (tools/pexmerge.py, `make pex`), so that it keeps the schematic's
   cost (tank run at tt: 437 CPU-s against 441-457 s on the schematic, where Magic's 248
   instances would cost about four times that). Cause of the difference: the kit's sg13_lv
   parameters divide the outer fringe capacitance by ng and shorten the overlap for
   pre_layout=0 (its moslv parameter library: cfrw '.../ng', lov and dlq less (1-pre_layout)
   x 9 and 20 nm). A device of 48 fingers in one instance (pre_layout=0) has Cgg 171 fF and Cdd
   95 fF at M1's operating point; Magic's 48 separate fingers 246 and 134 fF (each finger keeps
   a whole device's fringe); the schematic (pre_layout=1, the kit's own diffusions) 251 and
   122 fF (scratch runs of one device at tt, Vgs 0.7 V, Vds 0.36 V, 1.571 GHz). The merged netlist
   is the kit's own reading of a multi-finger device after layout; which of the two is nearer
   the silicon is not known here (settled for the sign-off netlist by Magic's own reading, lmv layout 10). Fix: the bank's fixed MIM
   re-centred for the merged netlist (bank notes).

8. **C_par at IFP 271.1-280.1 fF after a second, layout-only attempt; still over 250 fF**
   (`signoff run signoff/lmv.toml`, 2026-12-20 10:40 UTC: 276.2 at tt, 271.1 at ss_cold, 278.5
   at ss_hot, 280.1 at ff_hot; IFP and IFN within 0.05 fF, their summed extracted wiring 100.5 and
   100.2 fF; DRC clean, LVS matched, the planted fault caught). Where the 285.5 fF at tt sat
   (benches/lmv_cpar.sp on the merged extraction, with capacitors left out one class at a time,
   and .op of the merged devices): the devices alone give 214.9 fF, M1 about 110 (source
   junction 36.8, gate overlap 58.1, intrinsic 15.5) and M3 about 92 (drain junction 34.6, gate
   overlap 57.1) plus the gate network; of the 111.6 fF of extracted wiring on IFP, 70.6 fF is
   seen: to TP 27.3 (25.7 of it M1's own finger straps; the PCell's Metal1 strips alone, 0.41 fF
   a pair of strips, give 9.8 fF a 24-finger half), to VSS 25.9 (about 23 of it C_diff's plates:
   a 40.8 um MIM alone has 17.2 fF from its bottom plate and 5.8 fF from its top plate to the
   substrate, and IFP carries CD2's bottom and CD1's top), to G3 7.3, to TN 4.1, to G4 1.7; X's
   27.7 fF is seen as 1.4 fF (X returns the current into IFP through M3) and IFN's 16.1 fF not at
   all (common mode). Fix, layout only: M1-M2 have the IF node on their inner, shared strips and
   the tank node on the outer ones (M3-M4 had it already), 2.3 fF less junction; every M1-M4
   finger has one Via1 on a 0.29 um pad and the Metal2 bars are 0.5 um, the IF bar low in the
   fingers and away from the gate bar (12.8 to 11.4 fF a half between the bars' nets); the gate
   trunks G3-G4 moved to the outer slots, so that each IF trunk has X or a tank trunk beside it
   (IFP to G3 7.9 to 4.3 fF); the IF Metal4 bars 0.6 um wide and off the middle tap row's Metal1.
   The tank nodes lose 1.2 fF (small-signal, at the balanced point). Cause of the miss: the
   devices (212.6 fF after the fix), C_diff's plates (about 23 fF, one bottom plate on each IF
   node as the schematic has it) and M1's PCell strips (19.6 fF) add to about 255 fF before any
   strap or route, so no drawing of these devices reaches 250 fF. Open: a device change (note 9).

9. **C_par at IFP 238.6-247.7 fF with M3-M4 at 132 um, but the channel moves: LO 14 MHz higher
   at code 64; held back for the bank** (third attempt, a device change). M3-M4 from 48 fingers
   of 4 um to 48 of 2.75 um (192 to 132 um, cells/lmv.sp), drawn in the same rows, columns and
   trunks with shorter fingers; DRC clean, LVS matched (`signoff run signoff/lmv.toml --only
   drc,lvs,pex`). benches/lmv_cpar.sp on the merged extraction: 243.6 fF at tt, 238.6 at ss_cold,
   244.3 at ss_hot, 247.7 at ff_hot, IFP and IFN within 0.04 fF. Why M3-M4 and not M1-M2 (AC of
   the merged netlist at the balanced point, widths scaled): a quarter off M3-M4 takes 25.2 fF off
   IFP and 13.5 fF off each tank node, a quarter off M1-M2 23.9 and 43 fF. At tt with VB3 = 1.0 V
   X falls from 0.452 to 0.426 V; M3's Vds - Vdsat rises from 64 to 83 mV. The whole channel
   (`signoff sim signoff/ramlmv.toml channel --samples 2`, two samples each) meets its rows: at tt
   lo_error 0.30-1.00 MHz, conv_gain 32.36-32.98 dB, osc_settle 78.7-84.5 ns, s11 -19.2 and -17.1
   dB, power 3.77-4.14 mW, largest device voltage 1.23-1.25 V (the second attempt's cell in the
   same bench: 0.54-0.93, 32.69-32.86, 78.3-83.8, -20.1 and -17.8, 3.79-4.16, 1.23-1.25); at
   ss_hot 0.67-0.94 MHz, 31.60-31.63 dB, 106.8-108.7 ns, -12.7 and -11.9 dB, 3.24-3.56 mW,
   1.16-1.20 V. The startup bench at tt and ss_hot (its -20 and 85 C runs) meets its row
   (bias_settle 0 ns; VB0 within 4 mV after 109-173 ns; X at the end 0.416-0.469 V at tt,
   0.333-0.382 V at ss_hot). What
   failed: the trim wrote codes 62 and 68 against 56 and 61, and LO at code 64 (the trim's first
   read) is 1567.0 and 1578.5 MHz against 1553.0 and 1564.6 MHz: 14 MHz up, about 37 fF less tank
   capacitance per side at amplitude (2 x 14 / 1571 of about 2.07 pF), twice the 18 fF of the
   small-signal AC. Probable cause, not separated: M3-M4's gates take 0.84-0.88 of the tank swing
   through CC3-CC4 and are in strong inversion for part of each cycle, where their gate
   capacitance is largest, which the balanced point does not show. The tank bench at tt (two samples,
   2026-12-20 11:31 UTC) confirms it: code 0 at 1727.0-1743.2 MHz and code 127 at 1445.5-1454.8
   MHz, against 1711.1-1716.0 and 1436.7-1439.4 MHz in the last clean-clone CI run (first drawing,
   1.2 fF more per tank node than the second attempt's), so tank_bottom
   (at most 1445.32 MHz) is missed on both samples and the largest step is 2.96-3.06 MHz (at most
   3). Not fixed here: the bank's fixed MIM has to take about 37 fF more per side, a re-centring
   that belongs to the bank now being drawn. The device change is kept in the history (the commit
   "lmv, third attempt at C_par") and reverted at once, so the cell stays at the second attempt
   (192 um, 271.1-280.1 fF) and the row stays open until both land together.

10. **The merged netlist left out device capacitance that Magic's own netlist of the same layout
   carries** (design review D1; AC at 1.571 GHz of each cell alone at its balanced point, tt,
   run folder /work/runs/pex, 2026-12-21 14:52-15:05 UTC). What failed: tools/pexmerge.py wrote
   each device's fingers as one instance of ng fingers (pre_layout=0, as Magic writes it), for
   which the kit's sg13_lv parameters divide the outer fringe capacitance by ng, where each of
   Magic's single fingers keeps a whole one. Per tank node of the lmv cell 156.6 fF merged against
   412.0 fF on Magic's netlist, at IF 276.2 against 351.7 fF, at M0's gate net 3812 against
   3889 fF; the bank alone C0 985.0 against 1016.6 fF and LSB 6.43 against 6.19 fF. The tank bench
   at tt on the two cells' netlists with the capacitance (/work/runs/base/tank_tt, 15:00-15:16 UTC)
   put code 0 at 1592.86 and 1601.61 MHz and code 127 at 1372.79 and 1378.42 MHz (samples 1, 2),
   the bank 100 MHz under its +-8% range, where sign-off had read 1703.9-1714.5 MHz. Fix: each
   group of fingers written as m copies of one finger, pre_layout=0, their mean junction areas
   per copy: the lmv cell's tank, IF and gate nodes read 412.016, 351.693 and 3888.56 fF, equal to
   Magic's netlist to the printed digits, the bank alone 1016.63 fF and LSB 6.19307 fF (Magic's
   6.19319), at the merged netlist's cost (bank_ac 12.8 s, Magic's netlist 118 s). The row
   pex_agreement (signoff/lmv.toml and signoff/bank.toml, benches/pex_agreement.py) holds the two
   readings within 0.5% at every corner. pre_layout=1 on devices of ng fingers was not taken: it
   lengthens the overlap where Magic's netlist keeps the kit's pre_layout=0 overlap, and still
   divides the fringe by ng (357.7 fF per tank node against 412.0, design review D1). With the
   capacitance c_par_ifp reads 351.7 fF at tt (the row stays open). The bank was re-centred on
   this netlist (bank layout 14).

## bank

1. **LSB 6.09 fF with 7.0 fF units** (bank_ac, tt). Cause: the off node's capacitance
   (Cn/Cu about 0.15) was estimated low. Fix: the unit MIM at 6.44-6.53 fF.
2. **Small bits weak (bit 0 at 0.81 LSB, DNL +0.69 at 63-64) and 4.6 kOhm of loss per side at
   code 0** (bank_ac, tt). Cause: pull-ups to VDD carried the whole node swing, and the small
   bits' pull-ups were strong enough (tau 0.2-0.5 ns) to shunt their off nodes at RF, on top of
   bias devices and switch end diffusions that do not scale with bit weight. Fix: each off node
   biased from its tank node across its own MIM by a weak PMOS gated by the bit's pin (it
   carries only the 15% of swing left across the MIM), and one trim MIM per bit. Loss now
   37-49 kOhm per side at code 0; DNL at ff_hot at most 0.024 LSB (small-signal).
3. **Scaling each bit's bias devices with its weight, tried and dropped.** Cause: the LSB fell
   15-40% and the loss rose to about 7 kOhm, from gate capacitance charged through the channel.
   Fix: minimum devices per bit plus the trim MIM.
4. **Varactor transition below mid-rail (0.42-0.55 V).** Cause: with the gates at 0 V
   inversion starts at |Vth| with body effect; a shorter L lost span without moving it. Fix: the
   gates' DC at VDD/10 from an rppd divider (5.8 uA at tt): the transition at 0.55-0.65 V.
5. **Trimming every bit exactly at ff_hot pushed the ss step to 3.02 MHz.** Cause: bit 0 is 3%
   heavier at ss (MIM +10% against its larger Cn/Cu). Fix: bit 0 1.5% light, LSB 5.57 fF at tt.
6. **LSB 4.94 fF at amplitude against 5.57 fF small-signal; code 127 at 1471 MHz** (tank bench,
   tt, sample 1, whole sign-off run of 2026-12-19 20:29 UTC). Cause: the channel, not the bank:
   the lmv cell's large-signal capacitance falls about 0.56 fF per MHz of LO and rises about
   0.39 fF per uS of tank loss (fitted on tank-bench runs at tt), so the tank shows 0.80-0.84
   of the bank's own steps. Fix: units and switches 1.188 times larger: 5.56 fF at amplitude.
7. **Code 63 below code 64 (the MSB carry not monotonic)** (tank bench at tt; the trim at
   ss_cold). Cause: fixed-size bias PMOS devices conducting at the tank's peaks while their bit is
   on, so the six small bits were 20 uS lossier than the MSB, and the channel turns loss into
   capacitance. Fix: bias PMOS lengths growing as the bit shrinks (loss in proportion to weight)
   and the MSB's trim MIM 3 fF short: code 63 now 2.4 MHz above code 64 at tt.
8. **Bias PMOS wells on VDD forward-biased by 0.95 V at the tank's peaks.** Fix: each well on
   its own tank node; loss at code 0 and amplitude from 39 to 53 kOhm per side.
9. **The bank fit missed by 1.5 MHz with the fixed MIM between TP and TN.** Cause: the tank's
   common mode resonated near 2 f_LO (0.2 V of second harmonic) and pulled the LO by a
   code-dependent amount. Fix: the fixed MIM single-ended, TP to VSS and TN to VSS.
10. **LO halves disagreeing by 30-140 kHz after large code steps (64, 127, 63).** Cause: not the
   bank (its nodes settle to 0.1 mV within 30 ns) but the lmv cell's M3-M4 gate feed (20 kOhm
   into 1.4 pF, 28 ns) re-settling after the amplitude changes; at ss_cold even the steps to
   codes 8 and 16 still drifted 15-30 kHz in 20 ns after 5 x 8 ns (whole sign-off run of
   2026-12-19, 22:07 UTC). Fix: the tank bench holds every code 5 x 24 ns plus its window, and
   the first code until 500 ns after the ramp, and each VTUNE level 5 x 30 ns plus its window
   (at tt, sample 2, the step to 1.0 V still drifted 21 kHz after 5 x 15 ns). Not enough at
   ss_cold: after 127 and 63 the LO still moves 26-40 kHz between halves after 160 ns, so those
   figures are not measured there (signoff/pending). The tank bench now prints each figure only
   from the measurements it rests on, so such a code fails its own rows and not the others. A
   faster gate feed in the lmv cell is the fix to try next (it would also shorten the runs).
11. **Fitted DNL over its budgets (down to -0.4 LSB) with a linear fit.** Cause: the channel's
   1/f^2 is curved in the bank's capacitance (codes 63 and 127 are 1.3% heavier than the sum of
   their bits). Fix: the fit carries a curvature term (ramlmv/tankfit.py); on the tt run of the
   bank's last round the misfit fell from 590 to 147 kHz, the largest step from 2.93 to 2.86 MHz,
   and the DNL at the carries to 0.067, 0.023, 0.031, -0.010, 0.063, 0.226 LSB (1-2 over its
   0.04 budget, the rest within).
12. **Step over 3 MHz at ss_cold (about 3.3 MHz, 1 -> 2), not fixed.** Cause: the channel's
   pull-down of the bank's steps differs by corner (0.80-0.84 at tt, about 15% less at
   ss_cold), so the scale that reaches 1440 MHz at tt gives about 3 MHz per LSB at ss_cold. Open:
   the lmv cell's large-signal capacitance or amplitude.
13. **Devices on the tank over the kit's 1.6 V bound** (design review C1; benches/bank_swing.sp on
   the first cut, A = 0.65 V, 2 f_LO common mode 0.2 A, run with the first cut's device list: |Vgs|
   = |Vgb| 1.92-2.04 V on the off bits' bias PMOS, |Vgd| 1.85-1.94 V on the off switches, |Vds|
   1.86-2.02 V on the NMOS pull-downs, over the four corners). Cause: the off bits' bias PMOS had
   source and well on the tank node and gate at 0 V, and the off nodes sat at VDD, following the
   tank at about 85%: the off switch's gate saw VDD + 0.85 x 1.2 A. The varactor's gate (DC VDD /
   10, swing about 0.9 A) dipped below 0 V under a well on VDD: |Vgb| 1.47-1.55 V, inside the bound
   by 50 mV at ff_hot. Fix: every off node at a mid level VM (0.72-0.77 V) through an rhigh resistor
   from a per-bit node that a PMOS (from a VM rail) or an NMOS (to VSS), gated by the bit's pin,
   drives; on nodes at 0 V. Only MIMs touch the tank nodes, only resistors, MIMs and the switch
   touch the bit nodes. The tank nodes run from VDD - 0.8 A to VDD + 1.2 A, 0.74-2.04 V at ff_hot
   for A = 0.65 V; an off node swings s x (-0.8 A .. +1.2 A) about VM, so the off switch (gate at
   0 V) sees at most about VM + 0.68 V across its gate and its junctions stay reverse-biased. The
   varactor's gate DC at VDD / 5. Largest device voltage 1.37-1.44 V over the four corners and
   codes 0, 85, 127 (bank_swing, A = 0.65 V).
14. **rppd bias resistors would have been lines, not resistors.** The bias conductance of a bit
   node is C_node / tau, so with one tau for all bits (which keeps the bias loss in proportion to
   weight: loss per side s^2 / R = W / tau) bits 0-3 need 70-450 kOhm. A poly resistor carries
   about 95 aF/um to the substrate (the kit's ca, cp at w = 0.5 um); past omega R C of about 1 its
   input at 1.57 GHz is that of an RC line, about 13 uS (rhigh) or 30 uS (rppd) of conductance
   whatever its length (checked with a 10-segment rhigh line against the formula). That is 9-20 uS
   of loss per small bit, out of all proportion to its weight. Fix: rhigh (5x less capacitance per
   ohm), every R at most 40 kOhm (omega R C at most 0.5), and bits 0-3 padded with a MIM to VSS to
   a node of about 100 fF (larger Cu, s 0.26-0.71 instead of 0.85, same weight); their switches
   sized for an on-state loss in proportion to weight (about 24 ohm). The price of rhigh is its
   spread (+-25% at the res corners, -2300 ppm/K): tau 5.0 ns at tt, 7.4 ns at ss_cold, 6.0 ns at
   ss_hot, 3.6 ns at ff_hot (bank_ac).
15. **The VM rail: its output impedance set the nodes' tails** (benches/bank_ac.sp, every bit
   switched at once, 127 -> 0). A flipped voltage follower with M2's gate on M1's drain had M1 in
   triode (its drain sits at VDD - |Vgs2|, at or above VM): tau 25 ns at tt. A PMOS follower
   between them (level shift) fixed tt and ff_hot but left M2 weak at ss_cold (its gate cannot fall
   below |Vgs| of the follower): tau 13.6 ns. A long-channel, wider follower, a wider M2 and more
   decoupling brought every corner to the bank's own tau, but the loop rang (output impedance
   peaking 3x, tau jumping between 6 and 17 ns for small changes). 300 ohm in series with the MOS
   capacitance steadies it: the bank's tau at every corner equals that with an ideal rail to 0.2
   ns, except ff_hot (3.6 against 3.1 ns). The decoupling grew from 20 x 10 um to 60 x 10 um of
   NMOS (about 4 pF). Open: the rail's output impedance is 0.4-0.9 kOhm at low frequency and peaks
   up to 2x near 35 MHz at tt with every bit on.
16. **The channel saw the new bank's own weights, not the first cut's** (tank bench at tt, samples
   1-2, with the bank-alone C0, LSB and weights of the first cut kept: C0 1706-1720 fF, LSB 5.78
   fF, largest step 3.45-3.61 MHz, DNL 0.17-0.24 at carries 1-2 to 31-32 and -0.14 to -0.23 at
   63-64). Cause: the first cut's trims (bit 0 11% light, the MSB 3 fF short) undid what its bias
   PMOS did at the tank's peaks; with resistors alone the channel reads the bank's weights within
   0.01-0.08 LSB at the carries below the MSB (0.16 at 63-64), and it reads 0.88 of the bank's
   capacitance steps instead of 0.84. Fix: unit MIM 7.39 fF (2.167 um; LSB 6.36 fF in the bank
   alone), trims set for the bank's own DNL at -0.011, -0.032, -0.043, -0.037, -0.075, -0.162 (the
   offsets the channel added), bit 0 at 1.03 LSB, the fixed MIM for a bank C0 of 743 fF (+22 fF;
   18.1 um square, 495 fF).
   Tank bench at tt after it (samples 1-2): code 0 at 1705.5-1712.4 MHz, code 127 at 1435.0-1438.7
   MHz, C0 1728-1742 fF, LSB 5.61 fF, largest step 2.77-2.88 MHz, DNL -0.017 to -0.012 (1-2),
   0.024-0.055 (3-4), 0.015-0.018 (7-8), 0.058-0.061 (15-16), -0.015 to 0.035 (31-32), -0.091 to
   0.067 (63-64), VTUNE shift 2.86-2.92 MHz. At ff_hot (samples 1-2) the range falls short: code 0
   at 1686.8-1693.3 MHz (row tank_top at least 1696.68, missed), code 127 at 1442.2-1445.9 MHz (row
   tank_bottom at most 1445.32, missed by 0.6 MHz on sample 2), C0 1767-1781 fF, LSB 5.16 fF,
   largest step 2.53 MHz, DNL -0.011 to 0.007, -0.046 to -0.035, -0.074 to -0.066 (budget 0.07),
   -0.086 to -0.080, -0.183, 0.013 to 0.119, VTUNE shift 3.30-3.34 MHz; the first cut met both rows
   at ff_hot (CI run of 2026-12-19 23:08 UTC). Probable cause, not separated: the bias's loss at
   code 0 at ff_hot (303 uS per side, note 17) lowers the amplitude and raises the lmv cell's
   capacitance there (note 6), which squeezes the range from the top; open with note 17. At ss_hot
   (samples 1-2) code 0 is at 1682.4-1688.4 MHz, also under tank_top, and code 127 at 1401.9-1405.0
   MHz; sample 2 printed no steps, DNL or VTUNE figures (a code failed the halves test). So the
   channel's C0 now moves 40-50 fF up from tt at ss_hot and ff_hot, where the first cut's stayed
   put (its code 0 was at 1708-1714 MHz at every corner): open. Re-centring cannot mend it
   (ff_hot's code 127 is already at the tank_bottom row); the range at the slow and fast corners
   has to grow, or the bias's corner-dependent loss (note 17) shrink. (These runs: the bank's own
   worktree, lmv schematic, constant-gm bias; the tank rows tank_top and tank_bottom are judged at
   tt alone.)
17. **The bias loses more than the first cut's.** Per side at code 0: 4.7 kOhm (211 uS) at tt, 6.3
   kOhm (159 uS) at ss_cold, 3.3 kOhm (303 uS) at ff_hot, against 44 kOhm (23 uS) at tt before (the
   tank's own loss is 1.56 mS); code 127 is as before (8.5 kOhm, about 118 uS, the on switches).
   Cause: W / tau per bit with tau about 5 ns at tt, which rhigh's spread and the 8 ns ceiling at
   ss_cold impose. Not fixed; a longer tau (the tank bench holds each code 5 x 24 ns anyway) or a
   resistor with a tighter spread would halve it. The net loss per fF of weight (g_bitK_us /
   c_bitK_ff) is the same for every bit within 0.01 uS/fF at each corner (-0.107 to -0.115 over the
   seven bits at tt, -0.267 to -0.280 at ff_hot, -0.006 to -0.014 at ss_cold), so it does not show
   as DNL.
18. **No well on a tank node** (design review C3). The first cut's fourteen bias PMOS wells on
   TP/TN are gone with the devices; the varactor's well stays on VDD; the new PMOS wells sit on
   VDD, VM and the rail's G2, DC nodes. No well-to-substrate junction is on the tank, so none is
   added to bank.sp; the fixed MIM is re-centred for the bank's other changes (note 16).


19. **The range moved up about 45 MHz on the extracted lmv cell and the summed bias** (tank bench,
   every corner, two samples, the first cut's bank with +184 fF and the LSB scaled 0.977,
   2026-12-20, build/so/all1): code 0 at 1738.2-1742.3 MHz at tt (1710.9-1763.7 over the corners;
   the first cut's bank moved from 1718.6 to 1742.3 MHz at code 0 with the 184 fF added), code 127
   at 1459.6-1461.8 (1422.9-1497.8); largest step 3.11-3.17 MHz at tt, 3.27-3.38 at ss_cold and
   ss_hot, 2.96 at ff_hot; VTUNE shift 3.08-4.23 MHz, now measured at ss_cold too. Cause: the merged
   extraction's smaller device capacitance (lmv layout 7) and the lower amplitude of the summed bias
   (bias 15). Fix: the new bank's fixed MIM +220 fF per side, the environment's share of both moves
   (about -0.22 pF at code 0 and at code 127): 21.78 um square, a bank-alone C0 of 963.5 fF.

20. **VTUNE range 1.85-1.87 MHz at ss_cold, under the project's 2 MHz row; not fixed** (tank
   bench, clean-clone CI run of ec6009e, 2026-12-20 06:57 UTC; 2.23 MHz at ss_hot, 2.80-2.81 at
   tt, 4.02-4.06 at ff_hot; the first cut gave 3.02-3.73 MHz where it was measured). Cause, not
   separated: the varactor gates' DC moved from VDD/10 to VDD/5 (note 13) moves the C-V
   transition toward the 0.2 V end where the slow, cold threshold already sits, and the new bank's
   bias loss lowers the amplitude that spreads the transition. Open (signoff/pending,
   vtune_range): a gate DC per corner from a threshold replica, or a larger varactor.
21. **Largest step 3.05-3.08 MHz at ss_hot; not fixed** (same run; 2.87-2.90 at tt, 2.95-2.98 at
   ss_cold, 2.78-2.84 at ff_hot). The new bank's DNL is within its budgets at tt (note 16); the
   step at ss_hot is the range's shape there (code 0 at 1690.5-1695.0 MHz, code 127 at
   1404.8-1407.0 MHz: 288 MHz of range against 275 at tt). Open (signoff/pending, tank_step).
22. **VTUNE range at ss_cold, second attempt: met with a larger varactor** (tank bench at ss_cold,
   two samples, 2026-12-20 10:34 UTC, `signoff sim signoff/ramlmv.toml tank --corner ss_cold
   --samples 2`, schematic bank with the extracted lmv: 2.34-2.39 MHz against 1.85-1.87). Cause
   of the miss, from benches/bank_ac.sp at ss_cold: with the gates at VDD/5 the mid-rail VTUNE
   (0.57 V) sits at the depleted foot of the C-V curve, where 0.2 V moves the small-signal C by
   only -0.36 fF against +25.7 fF at 1.0 V; the oscillation's swing spreads the transition, and
   the LO's shift toward 0.2 V is the smaller one. A gate DC nearer VDD/10 would centre it but
   brings the gate-to-bulk voltage back to the kit's bound at ff_hot (note 13; at VDD/10 |Vgb|
   reached about 1.56 V at ff_hot, A = 0.65 V). Fix: the varactor 10 um instead of 8 um (5 fingers
   of 2 um), which scales both shifts by 1.25, its coupling MIMs 0.25 pF (12.9 um square) to stay
   about 5x its largest C, and its gate feed 50 kOhm so that the gate's time constant stays 15 ns
   (the tank bench's VTUNE hold). The same run: tank_step 2.94-2.97 MHz at ss_cold (2.95-2.98
   before), code 0 at 1677.7-1682.6 MHz; the largest device voltages 1.29-1.31 V;
   benches/bank_swing.sp at ff_hot, A = 0.65 V: |Vgb| at most 1.44 V, as before.
23. **The VM rail rang: phase margin 57-67 deg, under the project's 75 deg row** (benches/bank_vm.sp,
   the rail alone at codes 0 and 127, `signoff sim signoff/ramlmv.toml bank_vm --corner X`, run
   folders tt_2, ss_cold_2, ss_hot_2, ff_hot_2, 2026-12-20). Worst margin 57.4 deg at tt (code 127;
   64.2 at code 0; Tian's method with a probe in series with M2's gate, in a scratch copy of the
   cell, gave 55.9 deg, unity gain at 33.4 MHz in both: M2's gate-drain capacitance falls on the
   other side of the bench's break), 67.1 at ss_cold, 66.6 at ss_hot, 92.0 at ff_hot (where the
   bench's cross-check, the loop broken at X, reads only 2.4 dB: M1 at the edge of triode feeds its
   drain back to its source); crossover 14-33 MHz; loop gain 16-19 dB; |Z(VM)| 0.38-0.86 kOhm at
   1 kHz, peaking 2.04x at 38 MHz at tt (1.37x and 1.45x at ss_cold and ss_hot); a 2 uA load step
   overshot 61% at tt and 31-32% at ss_cold and ss_hot, and rang with a 28 ns period. Cause: VIN was
   no reference at the loop's crossover. M1's gate capacitance to VM (cgs plus cgb, well on VM:
   64 fF at tt) against the divider's 36 kOhm made its gate follow its source by 30-45% at 20-35
   MHz, a pole near 70 MHz inside the loop: with VIN held by an ideal 1 pF (scratch run) the margin
   at tt rose from 57 to 95 deg.
   Fix: a 0.2 pF MIM (11.5 um square) from VIN to VSS, which turns that pole into a pole-zero
   pair at 17 and 22 MHz, and the decoupling NMOS from 60/10 to 40/10 um (runs tt_4, ss_cold_4,
   ss_hot_4, ff_hot_4; benches/bank_ac.sp through tools/sim.py at the four corners). Margin 82.2 /
   86.1 / 85.0 / 94.5 deg (tt / ss_cold / ss_hot / ff_hot; Tian's method in a scratch copy with a
   probe at M2's gate: 79.7 deg at tt, code 127), crossover 16-47 MHz; |Z| rises at most 1.48x,
   broadly, near 30 MHz (1.27x, 1.31x, 1.06x); the 2 uA step now makes one hump, 39% at tt, 22-25%
   at ss_cold and ss_hot, 7% at ff_hot, with no undershoot at tt, and is within 10% after 22, 29,
   24 and 10 ns. The bit nodes' tau (bank_ac) is 4.98 / 7.36 / 5.83 / 3.70 ns against 4.98 / 7.36
   / 6.02 / 3.64 before; VM (0.720-0.772 V), the bank's current (18.6-59.2 uA) and every other
   bank_ac figure as before (DNL within 0.0003 LSB).
   Why not more capacitance: with an ideal rail the bit nodes' tau is 4.98 ns at tt and 3.09 ns
   at ff_hot (scratch); their tails ride on VM's recovery from the charge they draw, and the first
   cut matched the ideal rail through the same bootstrap that made it ring: in a 127 -> 0 step at
   tt VM falls to about 0.60 V at 12 ns while VIN is dragged from 0.301 to about 0.21 V, and VIN's
   own 2 ns recovery lifts VM to 0.750 V at 15 ns. A small capacitor keeps that; a large one makes
   VM recover on the loop's own time, 20-30 ns. (Probably also why the match holds over the
   corners: the rail's output impedance has a zero at its forward path's pole, and that pole, rhigh
   divider against M1's gate, moves with rhigh's spread as the bit nodes' tau does.) Tried, at the
   four corners with both benches (scratch runs), and dropped:
   - 1 pF on VIN, 60 um decoupling: 95-104 deg, peak 1.10x, step overshoot 7%; tau 5.37 / 9.46 /
     7.44 / 6.93 ns. 0.5 pF: 14% overshoot at tt. 0.3 and 0.2 pF: 94 and 90.5 deg, tau at ff_hot 5.42
     and 4.88 ns. 0.1 pF: 80 deg, 4.18 ns. 50 fF: 71 deg.
   - M1 11/0.25 um (a quarter of its gate area) with the divider re-centred (rhigh 49.9 and 14.9
     um): VM within 2.6 mV, 79-101 deg; tau 5.33 / 9.24 / 7.37 / 6.77 ns.
   - decoupling doubled (120/10 um): 80-100 deg; tau 4.98 / 8.75 / 7.06 / 9.66 ns. R_C 455 ohm: 66
     deg at tt, 62% overshoot. R_G shortened (M3 at 7-11 uA): 64-68 deg at tt, VM 6-11 mV lower.
   - twice M1's current (R_B 0.5/4 um, M1 44/0.5 um) with 1 pF: 101-108 deg, tau 4.98 / 8.06 /
     6.21 / 3.67 ns, but 5-34 uA more and VM 0.714 V at ss_hot.
   - 0.1 pF with the 40 um decoupling: 74 deg at tt, tau at ff_hot 3.12 ns; 0.15 pF: 79 deg, 3.41
     ns; 0.2 pF (kept): 82 deg, 3.70 ns, the margin's side of the trade.
   Open: the load step's hump settles within 10% in 22-29 ns at tt and the slow corners, not in a
   few ns (the pole-zero pair's time, not ringing); M1 sits 109 mV inside triode at ff_hot (X
   0.676 V, VM 0.772 V), where the loop's gain still holds (18 dB).

24. **tank_bottom missed at tt on sample 2 after the varactor, VM rail and lmv layout changes**
   (tank bench at tt, ss_hot and ff_hot, two samples, 2026-12-20 12:11 UTC: code 127 at
   1439.0 and 1446.3 MHz at tt, against 1436.7-1439.4 MHz in the clean-clone CI run of 9b387eb;
   code 0 at 1716.0 and 1728.3 MHz). Sample 1 stayed where it was; sample 2 moved 12 MHz up at
   code 0 and 7 MHz at code 127, so the two samples now spread as far apart as the channel's
   trim shows at code 64 (1553.0 against 1564.6 MHz in the lmv layout's second attempt, lmv
   layout 9). Probable cause, not separated: the mismatch draws fall on other devices once the
   netlist's devices change (the varactor's fingers, the rail's new MIM and decoupling, the lmv
   extraction's device order), and the LO depends on the oscillation's amplitude (lmv notes;
   bias and startup 15), which mismatch in the bias and M0 moves by about 10% between samples.
   So the range must hold about 12 MHz of mismatch at code 0 and 7 MHz at code 127. Fix: the
   fixed MIMs from 21.78 to 22.15 um (about 24 fF more per side). Tank bench at tt, two
   samples, 2026-12-20 12:48 UTC: code 0 at 1704.9-1717.1 MHz (row at least 1696.68), code 127
   at 1432.4-1439.7 MHz (at most 1445.32), largest step 2.85-2.91 MHz, VTUNE range 3.48-3.50 MHz;
   22.0 um (12:32 UTC) left code 127 at 1442.4 MHz, 3 MHz from the row. The channel at tt on the
   same tree (two samples, 12:48 UTC): lo_error 0.59-0.65 MHz, conv_gain 32.4-32.8 dB, s11
   -18.8 and -17.2 dB, osc_settle 78.5-80.1 ns, power 3.85-3.96 mW, largest device voltage
   1.23-1.24 V.
25. **The unit MIMs' bottom plates on the tank side did not suit the drawn array.** What failed:
   the schematic first had each unit's bottom plate (MINUS) on the tank node, which needs each
   unit's top plate routed out on TopMetal1, 1.64 um wide and spaced. Fix: the top plate (PLUS,
   TopMetal1) on the tank node and the bottom plate (MINUS, Metal5) on the bit node: one TopMetal1
   sheet per tank node covers its whole half-array, and the bit nodes run on Metal5 and Metal4
   under it. The bottom plate's parasitic (about 1% of Cu) now adds to Cn, and comes from
   extraction, as do the plates' and wires' other parasitics.

## bank layout

The bank is drawn: layout/bank.py (a KLayout script with the kit's PCells: two mirrored unit
arrays of 8 x 18 units with dummy rings, one multi-finger switch a bit, each bit's bus shielded,
the rail, the varactor and the fixed MIMs beside them), `make layout pex`, and signoff/bank.toml
(kind analog: DRC, LVS, extraction and the row bank_dnl_msb, the bank alone's DNL at 63-64 within
the architecture's 0.37 LSB). Its first and second cuts were made and judged on 2026-12-20
between 10:40 and 13:40 UTC (notes 1-7; their detailed notes are in the project's history); the
third cut (notes 8-11) keeps the bit nodes apart. Runs of the third cut are in the run folder
named with each note: `make layout pex`, `signoff run signoff/bank.toml`, the bank alone
(`signoff sim signoff/bank.toml bank_ac --corner X --out FOLDER`) and the tank bench on the
extracted bank (`signoff sim signoff/ramlmv.toml tank --corner tt --samples 2 -j 2 --out FOLDER`).
What the first two cuts showed:

1. **DRC clean and LVS matched (332 devices, 12 ports) after three kinds of fault**: MOS PCells
   whose repeated strip shapes put straps on the wrong strips (every PMOS shorted to its well);
   no gate contact at L = 0.13 um; rule faults at gate-bar ends, well spacings and via arrays.
2. **Extraction adds about 285 fF to each tank node** (TopMetal1 sheets over the arrays, the
   buses, the fixed MIMs' surroundings): the fixed MIMs went from 22.15 to 17.38 um square
   (456 fF) to keep the range centred at tt (tank bench at tt, two samples, 13:01-13:40 UTC: code 0
   at 1702.8-1710.8 MHz, code 127 at 1439.7-1445.2 MHz). Against the schematic bank's C0 of 963.5
   fF the drawn bank's wiring, plates and pads add about 290 fF per side at code 0. The schematic's
   wiring estimates (10 fF per tank node, 2 fF per coupling plate, 70 aF per unit plate) left the
   netlist with the layout, whose extraction carries the wiring.
3. **Unequal settling and loss per fF on the bit nodes** (benches/bank_ac.sp on the extracted
   bank at tt): the wiring on each bit node raised tau from 4.8-5.0 ns to 5.4-8.1 ns and turned
   the loss change per fF of weight from -0.11 uS/fF on every bit into +0.022 to +0.112. Cause:
   the extracted bank adds to every bit node 30-43 fF of wiring to VSS (buses, their VSS shields,
   the switch feeds), 6-43 fF across each switch (Cn grows by twice that) and 6-55 fF to its tank
   node (the TopMetal1 sheet over the plates). Fixed in a second cut (each bus only as long as its
   taps, pads on bits 4-5, trims, switch widths and the bias resistors re-set on the extraction):
   tau 4.94-4.99 ns, -0.029 to -0.036 uS/fF, the bank alone's DNL at 63-64 -0.32 to +0.30 LSB over
   the four corners (-0.63 to +0.33 before). The sizes were set on the extracted bank alone
   (benches/bank_ac.sp at tt) for the schematic's three rules: its weights (C0 963.5 fF, LSB
   6.36 fF, DNL -0.01 to -0.06 below the MSB), one tau and one net loss change per fF of weight (the
   schematic's -0.11 uS/fF would need on switches about twice as wide, since the wiring raises each
   bit's Cu / s). Per bit the pad sets Cn, the trim the weight, Rk the tau and the switch the
   on-state loss. The unit MIM went from 2.167 um (7.39 fF) to 2.215 um (7.71 fF), which gives back
   the MSB's weight. Bits 4 and 5 got pads because their nodes had the most fixed wiring per fF of
   plate, so their weights grew faster with the MIM's corner spread than the MSB's: without the
   pads the bank alone's DNL at 63-64 was -0.53 LSB at ss_cold (without bit 4's, it moved -0.36 LSB
   from tt to ss_cold).
4. **The oscillating tank still reads a DNL that grows with the bit: the largest step 5.6-6.2
   MHz at tt against 3 MHz** (tank bench at tt: -0.01, 0.17, 0.44, 0.60, 1.01, 1.74 LSB at the
   carries on sample 1 of the second cut, 5.56 MHz; the first cut 6.18-6.24 MHz; on sample 2 code
   63 did not settle within 20 kHz in either run). Cause: the bits interact. Two bit nodes j, k
   coupled by C on the same side give, per side, 2 C s_j s_k less capacitance with both on than
   the sum of each alone, so each carry 2^k - 1 -> 2^k loses every such pair below k; the
   extracted couplings between neighbouring bits (A5-A6 6.9 fF, A4-A5 6.2, A3-A4 4.6, A2-A3 3.4,
   A1-A2 3.1) predict +0.00 to +1.97 LSB at the carries, which with the bank's own DNL matches
   both tank runs. benches/bank_ac.sp reads one bit at a time and cannot see it. Fix, not made:
   each neighbouring pair's same-side coupling under about 1.5 fF (rows of different bits 2.4 um
   apart took A5-A6 from 6.9 to 5.2 fF in a trial extraction; the rest sits in the buses beside
   their shields and the switch feeds), checked first on the bank alone at the codes 2^k - 1 and
   2^k, in seconds, before the tank bench.
5. **A tank run on the extracted bank cost 1570-1978 CPU-s at tt against 650-690 s on the
   schematic** (two runs at once on a shared machine); eight such runs in CI would take the
   whole `.ci/run` past its 200 CPU-minutes. Not separated: the netlist's size against the
   codes that settle slowly (hold extensions).
6. **Area 150 x 153.7 um against the architecture's 150 x 100 um**: the two arrays (81 um), 632
   um of rppd in the varactor feed and the VG0 divider, and the rail's decoupling.
7. **Wiring resistance is not simulated** (the extraction is capacitance only): estimated from
   the geometry at 0.2-0.35 of half the switch resistance for bits 0-3 and 0.5-0.8 for bits 4-6,
   which would spread the loss per fF in silicon by about 0.1 uS/fF; an RC extraction of the
   bank is needed to see it.

Third cut (2026-12-20, run folder /work/runs/bank2; `bank_ac` runs named ac_NAME, the layout
variants and the split extractions in its scratch folder):

8. **The bank alone did not read the bits' interaction; now it does** (15:37 UTC, ac_base_tt:
   bank_ac at tt on the second cut). What failed: bank_ac read one bit at a time, so its DNL (-0.01
   to -0.05 LSB at every carry) could not show what the tank bench read (note 4). Cause: a coupling
   between two bit nodes on one side loads each node differently when the other bit is on (its node
   an AC ground) than when it is off, so the bank's C at a code is not the sum of its bits' one-hot
   weights, and codes with two bits on are never read one bit at a time. Fix: benches/bank_ac.sp
   also reads the per-side C at the codes 2^K - 1 (bits 0..K-1 on) and prints dnl_carry_K from the
   totals at 2^K - 1 and 2^K, over the LSB of the totals (C(127) - C(0)) / 127, and step_carry_mhz
   from them. On the second cut: +0.01, +0.03, +0.17, +0.42, +0.98, +1.80 LSB at K = 1..6
   (predicted from the couplings +0.00 to +1.97; the tank read -0.01 to +1.74), LSB of the totals
   6.195 fF against 6.358 fF from the one-hot weights, step_carry_mhz 4.80 MHz (the tank read
   5.56-5.72). About 25 s a run.
9. **Where the couplings sat, and the third cut that keeps the bit nodes apart** (15:38-15:56 UTC).
   How it was found: `make layout pex` on variants of layout/bank.py (rows, trims, pads and slices
   moved apart one at a time), then a split extraction: Magic on the flattened GDS with the A
   side's Via2 and Via3 joints in the bus region cut and the buses labelled, so that every row,
   trim, pad, feed and bus is its own net and each coupling between two bits is split by piece. Of
   the 2.6-6.9 fF between neighbouring bits: the rows of different bits 1.2 um apart (their Metal5
   plates and the Metal4 strips under them) 0.6-1.3 fF a boundary, two boundaries for the pairs 4-5
   and 5-6; the trims stacked 1.8 um apart (Metal5 plates 0.6 um apart) 0.5-0.7 fF; the pads'
   TopMetal1 plates and strips 2 um apart 0.4-0.7 fF; each switch feed (1.7 um of Metal2) under
   another bit's bus 0.1-0.2 fF, 0.54 fF under the MSB's 1.6 um bus (its Metal3 0.3 um beside that
   bus 0.25 of it); neighbouring slices 0.2-0.35 fF; each Metal4 line over another bit's bus
   0.06-0.12 fF. The VSS shields between the buses hold (without them 3.5-4 fF more). Fix
   (layout/bank.py; DRC clean and LVS matched, `signoff run signoff/bank.toml --only drc,lvs`,
   15:55; with the final sizes in signoff_bank_final, 16:45): shields on the tank node in the 1.2
   um between rows of different bits (Metal5 0.3 um wide, 0.3 um from the row of the bit with the
   larger trim, and a Metal4 strip under it: Metal5 alone still let 0.4-0.6 fF through the Metal4
   lines), between bits 2-3, 3-4, 0-4, 4-5 and 5-6; the rows of one bit bridged on Metal5 with one
   exit per group (the MSB crosses the other buses twice per side instead of eight times); the
   switch feeds 0.5 um tall under other bits' buses and their Metal3 1 um clear of the MSB's bus;
   each bus 0.4 um wide where another bit's line crosses it; a VSS strip (Metal1-Metal3) on each
   tie row between slices; the trims 2.0 um apart with a VSS shield (Metal5 between the plates,
   Metal4 under it out to the bus region); the pads stacked so that no two bits next to each other
   in weight are neighbours (the script takes, of those orders, the one whose lines lie farthest
   from the trims' lines). Same-side couplings between neighbouring bits on the final extraction (A
   side; B within 0.1 fF): 0-1 2.62 -> 0.94, 1-2 3.14 -> 1.34, 2-3 3.38 -> 0.31, 3-4 4.56 -> 0.72,
   4-5 6.18 -> 0.77, 5-6 6.93 -> 0.79 fF; between any two bits at most 1.34 fF (the rows of bits
   0-1 and 1-2 are not shielded: their units and s are small). The price: the shields add to the
   bit nodes' capacitance to the tank node (bits 3, 4, 5: +8, +15, +19 fF) and to VSS (+2 to +8
   fF), so every size was re-set (note 10); and the narrow feeds (up to 9 um at 0.5 um: about 1.6
   ohm for bit 0, 0.4 ohm for bit 5) and the bus necks add wiring resistance in series with the
   switches, which no simulation holds (note 7). Area unchanged, 150 x 153.7 um.
10. **Sizes re-set on the totals; the MSB two units lighter; the row reads the totals**
   (15:57-16:06 UTC, ac_r0 to ac_r8 at tt; ac_r8_ss_cold, ac_r8_ss_hot, ac_r8_ff_hot). What failed
   first: on the third cut with the second cut's sizes the carries read -0.14 to +1.32 LSB, and the
   MSB was about 20 fF heavier than the carry 63-64 wants (about 5 fF from the shields beside its
   rows, 3 fF from the VSS wiring it lost, and the bits below it lose less at code 63 now), more
   than its 10 fF trim could give back. Fix: the MSB 61 units (63 before; a dummy at the end of two
   of its rows); each trim set for its carry's DNL on the totals (aimed at the schematic's -0.011,
   -0.032, -0.043, -0.037, -0.075 below the MSB and -0.03 at 63-64), each Rk for tau 4.95 ns, each
   switch for -0.031 uS/fF, the fixed MIM for C0 985 fF (16.857 um square, 429 fF; the second cut's
   17.38 um, 456 fF, gave 993 fF, and its tank run put code 0 at 1702.8-1710.8 MHz: 8.5 fF less for
   1711 MHz) and the LSB of the totals near 6.4 fF (the second cut's 6.195 fF gave 264 MHz of range;
   1711 to 1436 MHz needs about 6.45, and the largest step near code 0 grows with it). Eight steps
   of the bank alone; the sizes per side (a blank where no earlier size is recorded):

   | bit | trim (um): first drawing / second / third cut | pad (um): first drawing / third | switch fingers: second / third | Rk length (um): second / third |
   |---|---|---|---|---|
   | 0 | 2.085 / 1.656 / 1.993 | 6.17 / 5.2 | 18 / 20 | 12.66 / 12.14 |
   | 1 | 2.175 / 1.619 / 2.170 | 5.55 / 5.05 | 24 / 24 | 10.29 / 9.81 |
   | 2 | 3.64 / 2.562 / 2.949 | 4.63 / 2.6 | 21 / 23 | 12.15 / 11.04 |
   | 3 | 4.225 / 3.722 / 3.508 | / 2.6 | 28 / 30 | 8.98 / 8.42 |
   | 4 | 4.18 / 5.399 / 5.195 | / 4.7 | 52 / 56 | 4.84 / 4.41 |
   | 5 | 4.17 / 6.432 / 5.911 | / 6.2 | 89 / 92 | 2.76 / 2.70 |
   | 6 | 2.33 / 2.586 / 4.215 | no pad | 127 / 125 | 4.41 / 4.47 (1 um wide) |

   The trims of bits 0-2 grew to give back the weight that the added VSS shields between the trims
   and the slices took from their nodes (bit 0 by 0.34 um); those of bits 3-5 shrank by what the
   tank-node shields beside their rows add to Cu (the shields between bits 5 and 6 sit nearer to bit
   5's rows than to the MSB's, since bit 5's trim has the room to give back their 19 fF); each
   switch was re-set for the other bits' on-state loss per fF at its new Cu and s, and each Rk for
   its node's new Cn. Result (ac_r8, tt): dnl_carry +0.016, -0.003, -0.017, -0.011, -0.055, -0.009
   LSB; C0 985.0 fF; LSB of the totals 6.391 fF; tau 4.93-5.00 ns; g/c -0.028 to -0.032 uS/fF (the
   second cut 4.94-4.99 ns and -0.029 to -0.036).
   Over the corners: dnl_carry_6 -0.020, -0.020, -0.021 LSB at ss_cold, ss_hot, ff_hot; dnl_carry_5
   -0.22 at both ss corners and +0.12 at ff_hot, dnl_carry_4 -0.12 and +0.11 (bits 4-5 still follow
   the MIM's corner spread less than the bits below them; within the step budget at ff_hot, 0.12
   and 0.2 LSB). The interaction left, about 3.5 fF (0.55 LSB) at 63-64, puts the one-hot figure
   dnl_63_64 at -0.55 to -0.61 LSB at every corner while the carry from the totals is -0.01 to
   -0.02, so no trim holds both within 0.37 LSB: the row bank_dnl_msb now reads
   bank_ac.dnl_carry_6, with the same limit. `signoff run -j 2 signoff/bank.toml`
   (signoff_bank_final, 16:44-16:45 UTC): SIGNOFF PASS, DRC clean, LVS matched, bank_dnl_msb
   -0.009, -0.020, -0.020, -0.021 LSB at tt, ss_cold, ss_hot, ff_hot. Device voltages with these
   sizes (benches/bank_swing.sp on the schematic, A = 0.65 V per side, codes 0, 85 and 127; a
   scratch configuration in the run folder, swing_sch, 17:15-17:16 UTC): every MOS within 1.37-1.44
   V at the four corners, as before (bound 1.6 V); the extracted bank is read only by the tank
   bench at tt (1.24 V, note 11).
11. **Tank bench on the third cut: steps and DNL back within the row on sample 1; sample 2's code
   63 still does not settle** (`signoff sim signoff/ramlmv.toml tank --corner tt --samples 2 -j 2`,
   tank_tt_1, 16:07-16:40 UTC). Sample 1: code 0 at 1706.4 MHz, code 127 at 1435.6 MHz, largest
   step 2.83 MHz (the second cut 5.56-5.72 MHz), C0 1740 fF, LSB 5.63 fF, DNL +0.015, +0.041,
   +0.043, -0.020, -0.176, +0.088 LSB at the carries (the second cut -0.01 to +1.77), the fit's
   misfit 174 kHz (761-771 kHz before), VTUNE +3.11 / -6.05 MHz, largest device voltage 1.24 V.
   Sample 2: code 0 at 1715.2 MHz, code 127 at 1441.1 MHz; code 63 did not pass (its LO halves 38.6
   kHz apart after 8 extensions), so its steps, DNL and VTUNE were not measured, as in both runs of
   the second cut. Rows: tank_top and tank_bottom met (1706.4 and 1441.1 MHz, centred within 0.2
   MHz of 1711 MHz at code 0 and 2.4 MHz of 1436 MHz at code 127 on the two samples' mean, so the
   fixed MIM stays), device_voltage_codes met; tank_step and vtune_range met on sample 1 and not
   measured on sample 2. What sample 2 shows (LO over 10 ns windows of its tank.raw): after 127 ->
   63 the LO dips to 1560.50 MHz and then creeps up 0.85 MHz with a time constant of about 100 ns,
   still 17-20 kHz per 10 ns 220 ns after the step, while the amplitude settles to within 3 mV in
   20 ns; on sample 1 the same creep has a time constant of about 30 ns and passes. The node behind
   it (each watched node's mean over windows of 32 LO periods, 41 ns, of the same tank.raw): the
   bank's nodes A6, B6, N6 and VM settle within the first window, the varactor's gates within about
   30 ns (+0.38, +0.11, +0.02 mV in the next windows); the IF nodes IFP and IFN creep -1.12, -0.64,
   -0.26 mV in the windows where the LO moves -0.31, -0.18, -0.08 MHz, and the lmv cell's X and G3
   with them. So the slow part is the channel's IF-node level (the virtual ground's common mode),
   not the bank; on sample 1 the IF nodes settle within the second window. Open: it belongs to the
   channel or to the bench's extension budget, not to this cut. Cost: sample 1 1430 ns, 360,426
   time points, 1555 CPU-s, 6 hold extensions; sample 2 1810 ns, 454,026 points, 1965 CPU-s, 20
   extensions (8 of them on code 63 and the rest spread). The same bench with the schematic bank at
   the same sizes, on the same machine with two runs at once as before (tank_tt_schbank,
   16:45-16:57 UTC: its range and steps mean nothing, the wiring is missing): 1450-1470 ns,
   363,740-368,160 points, 652-654 CPU-s. So the time points per simulated ns are the same
   (251-252), and the extracted bank's cost is a dearer time point: 4.31-4.33 ms against 1.78-1.79
   ms of CPU, 2.4 times; sample 2's unsettled code 63 adds 25% more simulated time on top. Why a
   time point costs more (the first 250 ns of sample 1's deck in plain ngspice, two runs at once,
   17:02-17:15 UTC, scratch/cost of the run folder): the extracted bank 210.6 s for 62,803 points
   (3.35 ms), 95 s of it factoring the matrix and 95 s loading it; without the shorted dummy MIMs
   203.6 s; with its 595 couplings under 0.1 fF (of 841 between two nodes other than VSS) moved to
   VSS at both ends 128.3 s (factoring 16.6 s); with the 755 under 1 fF moved 100.0 s (8.6 s); with
   all 841 moved 99.1 s (8.0 s); the schematic bank 76.8 s (5.5 s). So the cost is the matrix: the
   couplings tie the bank's 138 nodes together and the factorization fills in. Not changed here:
   moving the small couplings to VSS in tools/pexmerge.py would take most of it back, once a tank
   run shows that the LO and the steps do not move with it; open.
12. **The extracted bank in the channel: cost and sample 2's code 63 mended without touching a
   coupling** (signoff sim of the tank and the channel at tt, two samples each, 2026-12-20
   17:18-18:31 UTC, outside CI, four to seven runs on the machine). What failed: with KLU alone
   (CPU time 3) a tank run cost 767-977 CPU-s and sample 2's code 63 still did not settle (its LO
   halves 54.9 kHz apart after 16 extensions of 10 ns), and the channel's long run on sample 2
   settled its LO only 680 ns after the ramp (the LO dipped to 1571.22 MHz and crept 0.77 MHz up
   with the IF nodes' mean, 1.2 mV, over 400 ns); channel runs cost 887-1009 CPU-s. Cause, as far
   as it was separated: the extraction's 431 unit MIMs (148 of them dummies with both plates on
   one tank node), each a kit subcircuit with its own 55 mohm internal node, and 60 floating nets
   that only capacitors touch. Removing the floating nets alone (exactly, by their capacitive
   divider) left sample 2's code 63 unsettled as before (the same run on that netlist); merging the
   units of each pair of nets into one cap_cmim of the same area and perimeter and dropping the
   dummies as well settled it. Which of the two (the 400 stiff internal nodes, or the units'
   mismatch draws, which the merge changes) removed the creep was not separated. Fix:
   tools/pexmerge.py does both for every drawn cell (the bank: 283 units into 31 devices, 60
   floating nets; lmv: 3 floating nets, c_par_ifp unchanged at 271.1-280.1 fF, signoff sim of
   lmv_cpar at the four corners), and `signoff run signoff/bank.toml` still matches the
   extraction to the schematic (SIGNOFF PASS on the merged netlist). Result at tt (tank_tt_pm,
   chan_tt_pm): tank_top 1703.9 MHz, tank_bottom 1440.4 MHz, tank_step 2.816-2.827 MHz, DNL at
   the carries -0.147 to +0.046 LSB, vtune_range 3.133 MHz, device voltages 1.245 V, both samples
   settled (1279-1389 simulated ns, 769-819 CPU-s); channel: lo_error 0.53-1.00 MHz, conv_gain
   33.54-33.83 dB, s11 -17.39 dB at worst, power 4.15 mW, osc_settle 82.5 ns, every row met.
13. **Two faults of the first whole sign-off on the drawn bank** (clean-clone CI runs of 81e68af,
   18:47 UTC, and aff50d8, 19:21 UTC, both SIGNOFF FAIL). What failed: bank_vm found none of the
   rail's devices (it probed the schematic's names, xm1-xm3, which the extraction does not have),
   and then headroom found none of the lmv cell's devices once the merged devices were renamed;
   and at ff_hot, sample 2 the tank's code 63 crept past its 160 ns of extensions (its halves
   26.8 kHz apart), so tank_step and vtune_range had no figure there. Fix: tools/pexmerge.py
   names each merged MOS by its drain, gate and source nets, and the two decks probe those names
   (margins as |Vds| - |Vdsat|, since the extraction may swap drain and source); the tank's
   extensions go up to 300 ns (in aff50d8's run that sample settled with 54 extensions in all,
   tank_step 2.73 MHz, vtune_range 4.54 MHz).
14. **The bank 100 MHz under its range on the netlist with the devices' capacitance; re-centred**
   (lmv layout 10; run folders /work/runs/base and /work/runs/bank3, 2026-12-21 14:55-17:56 UTC).
   What failed: with each cell's fingers carrying their fringe as Magic's netlist does, the tank
   bench at tt read code 0 at 1592.86 and 1601.61 MHz and code 127 at 1372.79 and 1378.42 MHz
   (C0 1975-1997 fF per side, LSB 5.42 fF at amplitude), against tank_top's 1696.68 and
   tank_bottom's 1445.32 MHz; the channel's trim at tt stopped on its first code, whose 105 MHz IF
   lay above the IF search (channel 9). At slow transistors and passives, 1.26 V, -20 C (the new
   row lo_error_x_ss_hv_cold, two samples, base/ch_xhv, 15:14-15:37 UTC) the trim read code 64
   at 1444.2 and 1451.1 MHz and code 13 at 1543.4 MHz, wrote codes 1 and 5, and the long run met
   the row at 0.62 and 1.11 MHz: 1571 MHz lay 1-2 MHz under the bank's top there (code 0 read
   1572.1-1572.7 MHz in the trim's check window, about 770 ns after the ramp). A reading of the
   same crossing over a 150 ns run from the operating point had put code 0 at 1567.46 MHz; the
   bench reads after the start-up has settled (channel 6), and the two were not compared further.
   Cause: the bank had been centred on the merged netlist that left out about 255 fF of device
   capacitance per tank node of the lmv cell and 32 fF of the bank's own (lmv layout 10). Fix, on
   the bank alone (benches/bank_ac.sp at tt, then the tank bench at tt, two samples): the unit
   MIM from 2.215 to 2.26 um, which takes the bank's LSB of the totals from 6.15 back to 6.39 fF
   (its off-state bit nodes carry the switches' fringe too, so each bit's s fell); each trim moved
   by Newton on its carry's DNL from the totals (the MSB's 4.215 to 3.993 um, the others by
   -0.08 to 0 um: carries -0.011 to -0.035 LSB at tt); the fixed MIM from 16.857 to 9.7 um (429 to
   143 fF), for a bank-alone C0 of 742 fF. Steps of C0: 766 fF put code 0 at 1696.55 and 1706.11
   MHz (top missed on sample 1 by 0.13 MHz; tank_tt_i2, 15:22-15:42 UTC), 754 fF at 1702.18 and
   1711.85, code 127 at 1433.81 and 1439.38 MHz (tank_tt_i3, 15:47-16:06 UTC); the varactor's
   widening (note 15) lowered the top 5-7 MHz at amplitude at ss_cold though the bank alone's C0
   was held, so C0 742 fF: at tt code 0 at 1702.73 and 1711.00 MHz, code 127 at 1434.42 and
   1438.94 MHz, largest step 2.77-2.79 MHz, DNL at the carries -0.042 to +0.036 LSB, fit misfit
   167-175 kHz, VTUNE range 3.63 MHz, largest device voltage 1.25-1.26 V (v12c_tank_tt, 17:12-17:38
   UTC), about 6 MHz inside both rows on the worse sample. The channel and the tank bench at the
   other corners ran on the 754 fF bank with the 10 um varactor (i3_*, 16:13-17:55 UTC): tank at
   ss_cold 1689.9/1700.0 and 1407.7/1413.3 MHz, step 3.04/3.16 MHz; ss_hot 1698.4/1708.0 and
   1411.0/1416.1 MHz, 3.07/3.18 MHz; ff_hot 1709.7/1718.7 and 1458.1/1464.1 MHz, 2.68/2.62 MHz
   (tank_step stays open at the slow corners, 3.06-3.16 MHz before); channel lo_error 0.23-0.85
   MHz at tt, 0.27-0.79 at ss_cold, 0.30-0.60 at ss_hot, 0.02-0.90 at ff_hot and 0.19-1.29 at
   x_ss_hv_cold (codes 44 and 48), conv_gain 32.04-34.60 dB, power 3.87-4.14 mW at tt. What the
   capacitance moved beside the tank: M0's gate net carries 77 fF more, which lowered the input
   resonance, S11 -12.6 and -13.1 dB at tt (-17.4 to -18.9 before), -9.3 to -9.9 dB at ss_cold,
   ss_hot and x_ss_hv_cold, -17.6 and -18.8 at ff_hot, within the -8 dB row and the architecture's
   -12 dB at tt, so lgate stays; the model read the gain 1.5-2.2 dB under the channel at tt,
   ss_cold and ff_hot and 0.1-0.4 dB at ss_hot, through equation 13's C_par from lmv_cpar, which
   counts the fringe to the tank side (model 10). The bit nodes' tau went from 4.93-5.00 to
   5.15-5.29 ns and the on-state loss per fF of weight from -0.028 to -0.032 uS/fF to -0.005 to
   -0.015 (bank_ac at tt); the tank's DNL at the carries (above) shows no cost, so the switches
   and Rk stay. The unit's 0.045 um more pitch makes the bank 150 x 154.6 um. DRC clean, LVS
   matched, pex_agreement 0.0006% (`signoff run signoff/bank.toml --only drc,lvs`,
   `signoff sim signoff/bank.toml pex_agreement`).
15. **VTUNE range at ss_cold 1.996 MHz on sample 2, under the project's 2 MHz row** (i3_tank_ss_cold,
   16:13-16:33 UTC: 2.049 and 1.996 MHz; 2.04 MHz at least before, on the merged netlist without
   the capacitance). Cause, not separated: the shift toward VTUNE 0.2 V, the smaller one at the
   slow cold corner (bank 22), over a tank with more device capacitance at amplitude. Fix: the
   varactor 12 um (6 fingers of 2 um) for 10, its coupling MIMs 0.3 pF (14.1 um square) for
   0.25, its gate feed 42 kOhm (rppd 0.5 x 81 um) for 50, so that the gate's time constant stays
   about 35 ns (the tank bench's VTUNE hold); the bank alone's tuning from 0.2 to 1.0 V 35.6 fF
   against 29.5. Tank bench at ss_cold (v12_tank_ss_cold, 16:44-17:08 UTC): 2.50 and 2.45 MHz;
   at tt 3.63 MHz (note 14).
16. **The tank 4.6-6.6 MHz higher at tt with the amplifier of virtual-ground amplifier notes
   15-21.** The runs of notes 14 and 15 simulated the former amplifier; the tank bench's cells
   of v12c_tank_tt and of the clean-clone CI run of 3020411 (2026-12-21 22:47 UTC) differ in
   vgamp alone (the extractions are the same files). In that CI run: code 0 at 1709.31 and
   1715.56 MHz, code 127 at 1438.18 and 1441.60 MHz at tt (rows tank_top and tank_bottom met by
   12.6 and 3.7 MHz on the worse samples), largest step 2.79-2.82 MHz at tt, 3.01-3.04 at
   ss_cold, 3.09-3.10 at ss_hot, 2.65-2.87 at ff_hot; vtune_range 2.42-5.76 MHz. What in the
   amplifier moves the tank (its inputs' capacitance on the IF nodes, or the amplitude) is not
   separated.

## bias and startup

1. **VB0 replica with an NMOS follower.** What failed: an NMOS follower from the replica
   cascode's drain D to VB0 could not serve every corner: D - VB0 must be at most 0.35 V at
   ss_cold and at least 0.29 V at ff_hot, and the follower's Vgs moves 0.15 V between them;
   tying M0R's gate to D fails as well, since VB0 lies below X at ff_hot. Fix: a PMOS follower
   MQ (gate on the replica's X) diverting the surplus current into a diode MZ of 1/8 of M0R's
   width, whose gate-drain node is VB0 (loop gain about 8).
2. **Start-up stalled half-started.** What failed: the bias settled 82 ns after the ramp at tt;
   during the ramp NG sat at 0.2-0.25 V in a low-current state, and a low-threshold 2 um / 1 um
   detector (0.22 V) released the injector before the bias ran. Fix: a 0.5 um / 0.13 um
   detector (threshold about 0.42 V) and a 2 um injector: 9.8 ns at tt, 35 ns worst (ss_cold).
3. **Start-up leaker over its budget.** What failed: one 0.15 um / 5 um PMOS leaker drew
   1.15 uA at tt against 1 uA. Fix: two 0.15 um / 10 um devices in series: 0.18-0.44 uA.
4. **X 55 mV under the VB3 replica's plan.** What failed: with R3 at 36 squares X came out
   55 mV low; the diode-connected M3 replica runs at Vds about 0.55 V against M3's 0.25 V, and
   drain-induced barrier lowering moves its Vgs by about 20 mV. Fix: R3 trimmed to 26 squares.
5. **M0 3% low in the bias bench.** What failed: the stand-in M0 drew 1.94 mA; the source
   inductor's series resistance (1.29 ohm) puts 2.5 mV on M0's source. Fix: R_S trimmed from
   23.7 to 23.3 squares, and the VBN feed ratio set to 24/28.
6. **The bias starts without its start-up.** What was seen: with the kit's models the
   beta-multiplier leaves its zero-current state by itself through subthreshold conduction (loop
   gain 4 near zero current) on the 100 ns ramp, 33-382 ns after the ramp's end, except at
   ss_cold, where it stayed at zero through a 1 us run. The start-up is what meets the 150 ns
   row at every corner; the startup bench prints the run without it as zero_state_* and
   nostartup_settle_* figures. Not a fault of the circuit; recorded because a test that
   "the bias alone stays at zero" does not hold here.
7. **The tank amplitude spread with the constant-gm current (design review of the first cut,
   C1).** What failed: with M0 on the constant-gm current, M0 ran 1.31 / 1.98 / 2.03 / 3.11 mA
   at the balanced point (ss_cold / tt / ss_hot / ff_hot, .op) and the channel oscillated at
   0.554 / 0.656 / 0.664 / 0.822 V per side, M0-M4 up to 1.11 / 1.32 / 1.33 / 1.65 V
   (benches/lmv_bias.sp, code 64, seed 1, build/lmvb/base_CORNER). Cause: a constant-gm current
   rises with temperature (mobility) and at the fast corner (its 1/R_S^2 with the bcs resistor),
   and the amplitude follows M0's current, about 0.19 V per mA at each corner. Fix: the bias
   sums about 30% (tt) of the constant-gm current and 70% of a threshold-referenced current
   V_A / R_A (a 10 um / 1 um NMOS in weak inversion, 72 squares of rppd), whose temperature and
   slow-corner slopes oppose the constant-gm current's (V_A falls about 0.5 mV/K and is 0.254 V at
   ss_hot against 0.198 V at ff_hot, though R_A is 20% higher at ss_hot), into one output line PO
   that every replica and VBN mirror; M0's replica feed at 6.75 PMOS units (MP0, 27 fingers,
   against 9 units before). PO then carries u = 18.5 / 19.3 / 17.8 / 21.4 uA and M0 runs 1.21 /
   1.31 / 1.21 / 1.52 mA at the balanced point (.op). Now M0 oscillates at 1.43 / 1.51 / 1.40 /
   1.67 mA and the tank at 0.575 / 0.564 / 0.529 / 0.561 V per side, M0-M4 up to 1.15 / 1.13 /
   1.06 / 1.13 V (same bench and seed,
   build/lmvb/f27_ss_cold, f27b_tt, f27c_ss_hot, f27_ff_hot). At code 127 and ss_hot the channel
   starts and reaches 90% of its amplitude 110 ns after the ramp's end, 0.474 V per side
   (build/lmvb/c127_ss_hot).
8. **No weighting of the two currents flattens both slopes.** What was seen: the amplitude at a
   given current is about 0.05 V higher at ss_cold than at the hot corners, so the ideal current
   rises about 12% from ss_cold to ss_hot and stays flat from ss_hot to ff_hot; S11 (reactance
   about +21 ohm at the slow corners, so Re Zin must stay near 50 ohm) and the start margin want
   the same at ss_hot. The threshold-referenced current is only 1.05x higher at ss_hot than at
   ff_hot (12.3 against 11.7 uA, .op), against 1.48x the other way for the constant-gm current's
   1/R_S^2 (23.2 against 34.2 uA), so any weighting that gives ss_hot its 12% leaves ff_hot well
   above ss_hot. Kept: the weighting that puts
   the four amplitudes within 0.53-0.58 V; the cost is at ss_hot (below).
9. **The oscillating current above the balanced point.** What failed: the first summed bias,
   with M0's replica feed at 7.5 units (MP0, 30 fingers), still gave 0.599 V at ss_cold and
   0.590 V at ff_hot (build/lmvb/fin_CORNER, seed 1), 0.03 V above the estimate from the
   balanced-point current. Cause: while the cell oscillates X rises from 0.35-0.57 V to 0.56-0.80
   V and M0 (L = 0.13 um) draws 7-17% more than at the balanced point, more so the lower X
   sits (with the first cut's X, 4% at ss_cold). Fix: MP0 at 27 fingers (M0 10% lower).
10. **M3's headroom fell to 10 mV at ss_hot with the flatter current.** What failed: .op of the
   whole channel, summed bias with R3 at 26 squares: M3's Vds - Vdsat 28 / 24 / 10 / 19 mV.
   Cause: R3's drop u R3 no longer follows the reference's overdrive, and the M1/M3 replica
   branch carried less than u (its sink sized by the old 24/28 VBN ratio). Fix: VBN, the M3
   replica and the M1/M3 sink each whole PMOS or VBN units of PO, R3 at 32 squares: 75 / 68 /
   51 / 61 mV (.op), and the headroom row 60.5 mV at ss_cold (the amplifier's tail; M3 76 mV;
   `signoff sim signoff/ramlmv.toml headroom --corner ss_cold`,
   build/signoff-mine/headroom_ss_cold).
11. **What the flatter current costs, not fixed.** The small-signal S11 at the balanced point
   (an estimate beside the channel's large-signal figure) moves from -10.5 / -17.0 / -11.9 /
   -29.4 dB to -10.1 / -13.5 / -9.5 / -17.6 dB (ss_cold / tt / ss_hot / ff_hot), and gm1 x R_T
   per side at ss_hot, code 127 from 4.0 to 3.4 (AC at the balanced point: G_T from the tank's
   differential admittance plus gm1; scratch decks in build/scratch). The whole channel
   (`signoff sim signoff/ramlmv.toml channel --corner X --samples 2`,
   build/signoff-mine/channel_X) measured
   S11 -13.6 / -14.9 dB at tt (budget -12), -10.9 dB at ss_cold (sample 1; -11.2 dB was the
   first cut's worst) and -9.8 dB at ss_hot (sample 2): ss_hot keeps 0.8 dB on the -9 dB budget
   and 1.8 dB on the row. The other rows of those runs: conversion gain 32.8-34.1 dB (tt), 31.6
   (ss_cold), 33.2 (ss_hot); osc_settle 77-79, 124, 105 ns; lo_error 0.39-0.83, 0.77, 0.82 MHz;
   power 3.89-3.92 mW at tt; amplitude 0.539-0.556, 0.575, 0.513 V; M0-M4 at most 1.03-1.16 V.
   ff_hot: note 14.
12. **The bias now starts without its start-up at ss_cold too.** With the flatter reference the
   second bias of the start-up bench (no start-up) leaves its zero state 22 ns after the fast
   ramp at ss_cold, -20 C (it stayed at zero there before, note 6). The start-up still holds the
   row: the reference and the threshold-referenced current are both within 5% by the ramp's end
   at every corner and both temperatures (bias_settle_ns 0, which now takes the later of the two
   parts). M0's current settles 69-173 ns after the ramp's end (m0_settle_ns), as before the
   change (172 ns at ss_cold, -20 C): the G0 network, not the bias, sets it.
13. **M1-M2's gate and drain to body over 1.6 V, not fixed.** M1-M2 have their gates and drains
   on the tank nodes and their bodies at VSS, so |Vgb| and |Vdb| reach VDD + A: 1.71-1.90 V in
   the runs of note 7 (vmax_gb_v; 1.74-2.24 V before), against the kit's VGB_MAX and VDB_MAX of
   1.6 V for sg13_lv. At ff_hot (1.26 V) any amplitude over 0.34 V per side exceeds it, so the
   amplitude budget's 0.4 V floor and this bound cannot both hold; a bias cannot mend it.
14. **The channel's trim failed at ss_cold sample 2 and ss_hot sample 1 with the summed bias.**
   What failed: `channel: failed: strongest tone at the edge of 5.00-7.52 MHz: none inside`
   (same runs). Cause: the trim's first IF, at code 64, is searched within 1.5 MHz of |RF - LO|
   over 250-450 ns. In the two failed runs code 64's LO settled at 1569.35 and 1569.71 MHz, an
   IF of 5.7-6.1 MHz, one period in the 200 ns window, while the LO itself was still falling from
   about 1620 MHz at 150-200 ns to within 0.1 MHz of its final value only after about 350 ns (LO
   over 25 ns windows of trim1.raw), so the window holds no clean tone. With the lower amplitude
   the slow corners' LO at code 64 moved up near 1570 MHz (about 1533 MHz at ss_hot with the
   first cut's bias, benches/lmv_bias.sp); the runs whose first IF lay above 13 MHz or under
   5 MHz (no period, so not searched) passed. Not fixed here: the fix is in benches/channel.py,
   which this work does not edit (the first code's IF is optional to the trim; an IF that the
   window cannot resolve should count as absent). Tried on a copy of the project outside the work
   tree with that one change (the first code's if_freq call in a try, a MeasureError giving
   if1 = None, so that the sides come from the zero crossings and the second code's IF): both
   samples passed at ss_cold and ss_hot (`signoff sim ... channel --corner X --samples 2` there):
   S11 -10.9 / -10.0 dB (ss_cold) and -10.1 / -9.8 dB (ss_hot), gain 31.6-34.0 dB, osc_settle
   105-124 ns, lo_error 0.39-0.85 MHz, amplitude 0.513-0.575 V, M0-M4 at most 1.03-1.16 V.
   ff_hot, run on the same copy, measured its first IF (36.5 and 44.9 MHz), so that change does
   not act there: S11 -20.9 / -18.9 dB, gain 35.2 / 35.0 dB, osc_settle 42 / 40 ns, lo_error
   0.98 / 0.23 MHz, power 4.72 mW, amplitude 0.544 / 0.530 V, M0-M4 at most 1.09 / 1.07 V.
15. **The bank's range moved up with the lower amplitude, not fixed.** What failed: at tt the
   LO at code 127 is 1463.8 MHz with the summed bias against 1444.6 MHz with the first cut's
   (benches/lmv_bias.sp with .param code=127, seed 1, build/lmvb/c127_tt; the first cut's bias on
   a copy of the project), over tank_bottom's 1445.32 MHz; code 0 moves from 1717.3 to
   1751.6 MHz (build/lmvb/c0_tt), still over tank_top's 1696.68 MHz. Cause: the lmv cell's
   large-signal capacitance falls as the amplitude falls (0.595 to 0.511 V at code 127, 0.723 to
   0.623 V at code 0). Any bias that brings tt under 0.6 V at code 64 moves it the same way. Fix,
   not made here (the bank is not this work's): about 60 fF more fixed capacitance per side
   (1.26% down in LO at code 127 is 2.5% of its 2.36 pF), which puts code 127 near 1444 MHz and
   code 0 near 1720 MHz; the tank bench was not run. The amplitude at code 0 and tt is 0.623 V,
   over 0.6 V: the amplitude budget holds at the trimmed codes (60-88 in the channel runs above),
   not over the whole bank.

## virtual-ground amplifier

1. **Loaded DC gain under 50 dB at R_LMV 300 ohm (45.5 dB).** Cause: the kit's NMOS pair has
   gm/gds of only 20-35, and Rf + R_LMV load the second stage with 1.3 kOhm. Fix: a partial
   cross-coupled PMOS negative conductance at the first stage's outputs (58.9 dB at tt).
2. **DM phase margin 62.6 deg at R_LMV 5 kOhm with Cf 6 pF (first version).** Cause: with
   5 kOhm the feedback factor's lag puts the crossover near 55 MHz against a second pole near
   200 MHz. Fix: carried into the second round (Rz, Cc).
3. **CM loop turned to net positive feedback at high R_LMV, and a stable wrong state at
   ss_cold (outputs near 0 V).** Cause: through Rf the input CM follows the output CM (0.83 of it
   at 5 kOhm), so only 0.17 of an output CM error reached a CMFB comparing output with input CM,
   while an input CM rise raised the NMOS pair's current through the tail's output conductance,
   lowered the first stage's outputs, turned the PMOS second stage on and raised the output CM.
   At ss_cold the inputs fell, the pair and the CMFB switched off and the sinks held the outputs
   low. Fix: second round (below).
4. **Second round: the CM loop fixed.** The first stage's PMOS loads take their gates from the
   resistive average of its outputs (local CM control), so its output CM no longer follows the
   input CM; a separate one-stage CMFB drives part of the output sinks, referenced to a
   VBN-fed replica of V_S (one LMV switching finger with its gate at VDD), so the outputs cannot
   rest at 0 V. The CM loop is met at every corner and both ends of the load range (vgstab).
5. **CM phase margin fell to 49.5 deg when the pair and tail were widened.** Cause: the input CM
   drives current through the tail node's capacitance into the first stage's output CM and on
   to the second stage, positive feedback above about 20 MHz. Fix: the tail at L = 0.5 um and
   half the width, the CMFB tail at 10 uA, CCM 1.18 pF with RCM: CM crossover 3.7-11 MHz.
6. **CM phase margin 48 deg at ff_hot, 85 C, with CCM 0.6 pF.** Cause: the CM crossover near
   that positive path. Fix: CCM 1.18 pF: 62.6 deg.
7. **Tail headroom at ss_cold -7 mV** (pair 30 um at 2.3 uA/um). Cause: V_S at ss_cold is
   0.53-0.55 V, not 0.6 V, and the pair's threshold with body bias is 0.38 V. Fix, partial: the
   pair at 80 um (0.875 uA/um) and the tail at L = 0.5 um: 41.8 mV in vgstab, 72 mV in the
   headroom deck (against a 50 mV design aim).
8. **Differential phase margin 56 deg at 5 kOhm, tt.** Cause: gain-bandwidth raised for the
   input impedance, with the 290 ohm Rz leaving the zero near 1 GHz. Fix: Rz about 0.95 kOhm
   (zero near 240 MHz): 62-65 deg.
9. **What the replica reference costs, not fixed.** The CMFB holds the output CM at the V_S
   replica, not at the input CM: when the IF nodes' mean rises 0.05-0.2 V while the cell
   oscillates, each Rf carries up to about 0.2 mA of DC. The architecture's "output CM at the
   input CM within 20 mV" holds at the balanced point only.
10. **The stability bench biased the amplifier from an ideal 20 uA (design review of the first
   cut, C4).** What failed: the bench never applied the VBN current the bias gives at each
   corner (with the constant-gm bias 13-31 uA). Fix: benches/vgstab.sp instantiates the bias
   and its start-up from the amplifiers' supply, takes VBN from it and the IF-node CM from the
   bias's own V_S replica, prints the reference's and the VBN line's currents at every .op and
   withholds every figure when the reference sits under 5 uA (checked on a scratch copy of the
   deck with NG held at VSS and no start-up: the three .op lines report the zero state and no
   figure is printed, ss_cold, -20 C, build/scratch/vg_dead; with the start-up merely removed
   the reference still started by itself, bias note 6). With the summed bias (bias note 7)
   VBN runs 18.2-22.5 uA; DM phase margin 63.3 / 65.7 (ss_cold and ss_hot, -20 / 85 C), 62.8 /
   64.9 (tt), 61.4 / 63.4 deg (ff_hot), CM 80.0 / 78.0, 75.5 / 73.0, 68.5 / 64.7 deg; the worst,
   61.4 (DM) and 64.7 deg (CM) at ff_hot, above the 60.0 and 62.6 deg that the ideal source gave
   in the whole sign-off run behind the README's results (`signoff sim signoff/ramlmv.toml vgstab
   --corner X`, build/signoff-mine/vgstab_X). The DM loop still misses the 65 deg design aim at
   its 5 kOhm load everywhere but ss at 85 C (61.4-64.9 deg), as it did before; the margin did not
   drop, so the amplifier was not changed.
11. **Input impedance over 30 ohm at 85 C, not fixed.** With the real VBN the 4.42 MHz input
   impedance is 13.9 (ff), 20.4 (tt) and 30.6 ohm (ss) at -20 C but 23.4, 33.5 and 48.6 ohm
   at 85 C (same runs): the weak-inversion pair's gm falls as kT/q rises at nearly the same
   current. The
   architecture's 30 ohm budget holds at -20 C only; no row holds it.
12. **Pair in triode with the IF mean 0.2 V up at ff_hot, 85 C** (pair_osc_sat_mv -3 mV, same
   run). Cause: the bench's IF-node CM now comes from the bias's V_S replica (0.80 V there, not
   the 1 mA replica's), and the 0.2 V rise is the architecture's worst case; in the block bench
   the IF mean at ff_hot while oscillating stays at 0.80 V (benches/lmv_bias.sp, seed 1,
   build/lmvb/f27_ff_hot). Not fixed; no row holds it.
13. **Planted fault: the Miller zero resistors drawn 0.7 um long**
   (tests/faults/vgamp_rz_short.patch, the [[fault]] vgamp_rz_short for row vg_phase_margin).
   Applied with `patch -p1` to a copy of the project outside the work tree and run with `signoff
   sim signoff/ramlmv.toml vgstab --corner X` there: DM phase margin 49.0 / 53.1 (tt, -20 / 85
   C), 50.0 / 54.1 (ss_cold and ss_hot), 47.6 / 51.7 deg (ff_hot), every one under the row's 55
   deg, against 61.4-65.7 deg without the fault.
   With the Rz of note 14 (12 um, the slip now 1.2 um, about 0.19 kOhm) the patch was regenerated
   and run the same way (scratch copy build/exp/fault): 50.0 / 53.9 (tt), 50.9 / 54.9 (ss_cold
   and ss_hot), 48.6 / 52.5 deg (ff_hot), and 45.3 deg at x_ss_bcs_cold; every one under 55 deg.
14. **DM phase margin 54.5-55.0 deg at slow transistors with fast passives, cold** (`make crossed`:
   ss, 1.14 V, -20 C, res and cap bcs, two mismatch samples; the row vg_phase_margin_x_ss_bcs_cold).
   The worst case is the 5 kOhm, 5.5 pF end of the load box. Cause, measured by putting one passive
   group back at its wcs value in a scratch copy at that corner (vgstab, 2 samples, build/exp): rsil
   Rf +3.7 deg, MIM Cc +2.9, rppd Rz +2.5, MIM Cf +1.5, CCM/RCM +0.3 (ss_cold with wcs passives
   gives 63.3 deg). With rsil and MIM both low the feedback network's zero 1/(2 pi Rf Cf) rises from
   21 to 34 MHz, so its lag at the 57-79 MHz DM crossover grows; the Miller zero 1/(2 pi Cc (Rz -
   1/gm9)) rises from about 200 to 300 MHz (Rz 0.85 against 1.03 kOhm, Cc 0.78 against 0.95 pF,
   1/gm9 163 against 185 Ohm) and gives less lead; and the crossover itself rises from 46 to 61 MHz,
   Cc being low and the constant-gm bias giving the slow devices more current with rppd low (VBN
   23.7 against 18.8 uA, gm1 1.64 against 1.41 mS; .op on the bench's decks). The slow, cold devices
   alone cost little (ss_cold 63.3 deg against 62.8 at tt); the fast passives with them cost 8 deg.
   Fix: Rz at 1.59 kOhm (rppd 2 um x 12 um), zero near 130 MHz at tt and 160 MHz at that corner, and
   Cc 23.8 um square (0.85 pF, 1.7% less) so that the 4.42 MHz input impedance does not rise (Rz
   alone, at 1.6 times, raised it by about 0.3%). Runs in the work tree, seed 1: `signoff sim
   signoff/ramlmv.toml vgstab` (build/so/vgstab) DM 69.6-73.7 deg (was 61.4-65.7), CM 65.0-80.1 deg
   (was 64.7-80.0), DC gain unchanged (50.68-53.67 dB) and zin_ohm lower at every locked corner
   (13.87-48.22 against 13.93-48.58 ohm); x_ss_bcs_cold 62.8 deg (was 55.3, build/so/vx); `make
   crossed`'s vgstab corners, 2 samples (build/crossed/vgstab): DM 61.8-62.4 deg at x_ss_bcs_cold,
   66.3-78.9 deg at the other six (were 58.4-70.1), CM 62.4-78.7 deg; the headroom row unchanged at
   60.5 mV (build/so/headroom). Transient and channel benches were not rerun: the change moves no DC
   point and the loop gain at 4.42 MHz only slightly.

15. **The amplifier's noise at the commutating cell's IF resistance: 43.9 pA/rtHz at tt.** While
   the LMV cell commutates it shows about 85 ohm a side at IFP/IFN (the conducting switch's
   1/gm), not the model's 1 kOhm differential, and the amplifier's input noise voltage reaches the
   IF current as vn / R_LMV. What was seen: benches/model_vg.sp with rlmv set to 170 ohm
   (differential) by hand, sqrt(S_out - S_Rf) / z_t at 4.42 MHz, the model bench's own v_if_v at
   each corner (scratch runs /work/runs/vgamp/nz/base_CORNER, 2026-12-21 15:16-15:24 UTC, deck
   and cells of e015a5e): 43.85 (tt), 42.02 (ss_cold), 54.53 (ss_hot), 46.99 pA/rtHz (ff_hot).
   At tt the loads M11 gave 34.7 pA/rtHz of it (62% of the power, half of that flicker: 27
   fingers of 1 um / 0.25 um at gm/ID 13, gm11 0.96 mS against gm1 1.67 mS), the pair 25.8
   (34%; 12% of it flicker), M5 6.7 pA/rtHz. Cause: a first stage sized for the 30 ohm input
   impedance at 70 uA a side, with loads as noisy as the pair. Fix (cells/vgamp.sp): the pair at
   260 uA a side by design (tail 104 fingers, 520 uA; W 216 um at 1.2 uA/um, so that Vgs and the
   tail's margin stay); each load split into MQ, a PMOS source degenerated by RQ (gm R about 1)
   that carries 87% of the pair's current from a replica of the tail and pair (MRT, MRPA/B into the
   diode MB5, whose noise is common to both sides), and M11 with M5, the CM diodes, at L = 0.5 um,
   which carry the rest (notes 16-19); Cc 1.7 pF, Rz 1.08 kOhm and CCM 2.5 pF for the loops
   (notes 18 and 20). After (scratch runs /work/runs/vgamp/nz/final_CORNER, 2026-12-21 16:01 UTC,
   cells of f66cfd7): 17.95, 17.44, 22.59, 18.95 pA/rtHz, 2.44, 2.41, 2.41 and 2.48 times lower
   in amplitude. At tt, in pA/rtHz: pair 14.4 (flicker 5.4), MQ 6.1, RQ 5.6, M11 5.8, M5 3.1,
   Rf 3.1, M9 0.9, sinks 0.6, CMFB 0.9; the tail and the replica add none (common mode). Costs:
   the supply 2.02 against 1.57 mA at tt (vgstab, 27 C; the tail's extra 420 uA, the replica's
   44 uA), the inputs' gate capacitance 0.43 against 0.13 pF a side (pair and replica, .op at tt),
   and the assembled IF node at f_LO 1075 against 879 fF (model bench, c_par_lo_ff, tt). In the
   model bench at its own R_LMV (about 1 kOhm; /work/runs/vgamp/final_model_CORNER against
   base_model_CORNER, 16:01-16:04 UTC) nf_term_vgamp falls from 0.78-1.50 to 0.13-0.26 and the
   noise figure from 6.29-7.80 to 5.67-7.09 dB, while nf_term_vgamp_rf (the output stage's RF
   noise through Cf, an upper bound, model 2) rises from 1.22-1.60 to 1.31-1.81: the tail at
   520 uA and MPC carry more current. The stability bench's load range now starts at 60 ohm a
   side (benches/vgstab.sp: 60 ohm, 300 ohm and 5 kOhm), where the DM loop crosses at 9-53 MHz
   with 119-131 deg and the CM loop keeps 86-89 deg.
16. **Quiet loads beside a small M11: M9's current followed the share's error.** First trial:
   MQ fixed from a VBN-fed PMOS diode, M11 at about 25% of the pair's current. What failed: at tt,
   85 C, M9 drew 721 uA against the sinks' 668 uA, MPC was off, the output CM sat 55-76 mV above
   the input CM and vgstab printed no figure (/work/runs/vgamp/v1_vgstab_tt, 15:20 UTC). Cause: M9
   mirrors the density of M11, whose current is the difference between the pair's and MQ's; the
   tail's output conductance moved the pair's current 9% with the input CM and temperature while
   MQ stayed, so M11's share moved 38%. Fix: MQ mirrors a replica of the tail and the pair
   (MRT, MRPA/B), gates on the inputs, so that both follow the same Vds and CM.
17. **An error amplifier for the first stage's CM failed at ff_hot.** Second trial: an NMOS pair
   comparing DCM with a replica of M9's Vsg, driving the loads' gate line. What failed: the pair's
   drain (the loads' diode node, 0.64 V under VDD) sat 54 mV above its source at ff_hot, in
   triode, and M9 drew 759 uA (/work/runs/vgamp/nz/v4_ff_hot, 15:26 UTC); folded through a PMOS
   mirror, the balance rested on the difference of two mirrored currents and D1 sat 41-78 mV off
   the replica (M9 134 uA at ss_cold, 261 uA at tt; nz/v5_CORNER, 15:28 UTC). Cause: the error
   pair's inputs sit 0.39-0.57 V under VDD, too high for an NMOS pair under a diode, and a loop
   strong enough to hold D1 within 10 mV against a 10% current error (about 3 mS a side) puts a
   second pole beside the first stage's CM pole. Fix: none; the replica of note 16 removes the
   current error instead.
18. **CM phase margin 35 deg at ff_hot, 85 C, 5 kOhm, with the replica.** What was seen: the
   stability bench's deck at that corner, 5 kOhm only (scratch copies of vgstab's run.sp,
   /work/runs/vgamp/stab/run_*, 15:30-15:42 UTC). Cause: two paths of the first stage. The CM
   impedance at D1, 1/(gm11 + gm5), was three times the former 1/gm11, and Cc with M9 loads the
   outputs in CM like Cc gm9 / (gm11 + gm5), which put a CM pole at a few MHz; and the tail
   capacitance path (note 5) grew with the tail. The replica cancels the second below its NQ pole:
   with its gates on VREP instead of the inputs the margin fell to 13.8 deg, with 5 pF more on NQ
   to 4.4 deg. Fix: the replica twice as large (50.7 deg), MQ at L = 0.5 um (52.2), Cc 1.7 pF
   (54.6), CCM 2.5 pF (61.0), more fingers of M11 (67.0), M11 and M5 carrying 13.5% of the
   pair's current (note 19; 77.5 deg); the replica was then halved again at no cost (76.1 deg in
   the final cell, 76.1-85.2 deg over the corners). MQ at L = 0.75 um between the two.
19. **Mismatch moved M9 by 19% with M11 and M5 at 6% of the pair's current.** What failed: six
   mismatch samples of vgstab at ff_hot (/work/runs/vgamp/n6_mc_ff_hot, 15:38 UTC): M9 482-835 uA,
   in two samples the output CM off its reference (the bench withheld their figures), in one the
   CM margin 48.7 deg. Cause: the replica's ratio to MT varies about 1% (sigma; weak inversion,
   gm/ID about 20), and M11's current is 6% of the pair's. Fix: the share at 13.5% (MQ 45 fingers
   on MB5's 8, M11 at 25 fingers): M9 469-652 uA over six samples at ff_hot, every figure printed,
   DM 72.1-73.2 and CM 69.3-78.9 deg, DC gain 51.1-53.5 dB; at ss_cold DM 66.9-72.1 and CM
   83.6-86.5 deg (/work/runs/vgamp/v10_mc, 15:51 UTC). The noise cost is M11's: 10% of the power.
20. **DM margin against input impedance.** Cc 1.45 pF held the 4.42 MHz input impedance at or
   under 30 ohm at every corner (30.05 ohm at ss, 85 C) but left 61.3 deg of DM margin at ff_hot,
   -20 C, 5 kOhm, where the crossover reaches 200 MHz (stab/run_v8f and run_b4, 15:41-15:43 UTC);
   Cc 1.7 pF gives 65.2 deg there and 32.9 ohm at ss, 85 C. Kept at 1.7 pF: the margin's design
   aim over the input impedance at the one corner where neither held before (48.2 ohm, note 11).
   Rz then from the crossed corner and ff_hot, -20 C: 0.95 kOhm gave 60.7 and 66.8 deg, 1.14 kOhm
   65.0 and 64.0 deg, 1.08 kOhm (rppd 2 um x 8 um) 63.9 and 65.2 deg. Final cell, `signoff sim
   signoff/ramlmv.toml vgstab` at each corner (/work/runs/vgamp/final_vgstab_CORNER, 15:59-16:01
   UTC): DM 65.2-76.4 deg, CM 76.1-85.2 deg, DC gain 51.7-55.0 dB, input impedance 10.0-32.9 ohm;
   x_ss_bcs_cold (crossed/ramlmv_crossed.toml) DM 63.9, CM 84.3 deg; the headroom row 50.97 mV at
   ss_cold (was 60.5 mV; final_headroom_ss_cold). The planted fault was redrawn for the new Rz
   (0.8 um instead of 8 um, 0.14 kOhm) and run the same way on a patched copy
   (/work/runs/vgamp/fault_vgstab, 15:57 UTC): DM 38.5-45.9 deg at the corners, 35.5 deg at
   x_ss_bcs_cold, every one under 55 deg.

21. **The whole channel at tt with this amplifier.** `signoff sim signoff/ramlmv.toml channel
   --corner tt --samples 2 -j 2` in the work tree at f779891 (/work/runs/vgamp/channel_tt,
   2026-12-21 16:04-16:10 UTC) failed in the trim on both samples, before any figure: the LO at
   the first code (64) read 1469.7 MHz, so the IF search band around |RF - LO| (105.7 MHz) lay
   above the 80 MHz cap and the search's bounds crossed ("The lower bound exceeds the upper
   bound"). Cause: the extraction of e015a5e (tools/pexmerge.py, the fingers' fringe capacitance
   restored) lowers the tank by about 100 MHz and the bank is not re-centred on it (design review
   D1); the amplifier does not move it: model_osc at code 64 reads 1470.16 MHz with the former
   amplifier and 1469.29 MHz with this one (model bench, base_model_tt and final_model_tt). Run
   instead on a copy of the tree with the extraction of tools/pexmerge.py at cd7e5bb, the one of
   the clean-clone CI run of deaa39a (/work/runs/vgamp/channel_tt_prevpex, 16:11-16:32 UTC),
   samples 1 / 2, against that CI run's: conv_gain 33.01 / 32.84 dB (33.83 / 33.54), s11 -19.38
   / -18.28 dB (-18.87 / -17.39), power 4.550 / 4.542 mW (4.146 / 3.874), model_agreement 0.010
   / 0.115 dB (0.763 / 0.611), lo_error 0.59 / 0.44 MHz, osc_settle 75.7 / 75.5 ns, tail margin
   227 / 233 mV, largest device voltage 1.231 V. The gain falls 0.7-0.8 dB with the inputs' 0.3 pF
   more on each IF node while the model, which takes the cell's side of the node (model 1), stays.
   The headroom bench at the crossing ss, bcs, 1.14 V, -20 C gives 29.9 mV (39.9 mV with the
   former amplifier, same extraction; /work/runs/vgamp/final_headroom_xbcs and base_headroom_xbcs).

22. **The amplifier's input noise against the measured R_LMV, noise figure 8.2-10.0 dB** (noise
   figure, first attempt: notes 15-21 with the model's R_LMV from model_rlmv, model notes 7-9;
   model bench at the four corners, /work/runs/int/model1, 2026-12-21 19:00 UTC: 8.44 dB at tt,
   8.20 at ss_cold, 10.01 at ss_hot, 8.71 at ff_hot; 7.95, 7.63, 9.39 and 8.37 dB with M0 at its
   oscillating current, model note 11, /work/runs/int/model2). What failed: nf_term_vgamp 2.9-4.9
   and nf_term_vgamp_rf 1.1-1.5 of the noise factor. Causes: the pair at L = 0.5 um and
   1.2 uA/um reaches gm/ID 20.5 at tt and only 5.6 mS a side at ss, 85 C; and at f_LO Cf (17 ohm)
   passes the output stage's RF noise current into the IF nodes, where the switches commutate it
   with the signal. Fix: note 23.
23. **Second attempt: a short pair in deep weak inversion, and Rs in series with Cf; not kept.**
   Trial A (work branch, 31a4178): the pair at L = 0.25 um, 2 x 520 uA in 1156 um (0.45 uA/um),
   Rs 300 ohm (rsil) in series with each Cf, Cc 7 pF, Rz 0.63 kOhm, RCM 6.4 kOhm, the tail at
   0.83 uA/um. What failed: the pair's gate capacitance, 0.46 pF a side, lowered the cell's R_LMV
   (123 against 141 ohm at ff_hot), and the model's tone fit at ff_hot left a residual of 0.34 of
   the tone, over the 0.3 that model_rlmv accepts, so the model bench printed no noise figure
   there (/work/runs/vgamp2/model_b, 2026-12-21 19:16 UTC; 5.16 dB at tt and 6.34 at ss_hot,
   model_a). Trial B (0f24012): the pair at 2 x 260 uA, 578 um at L = 0.25 um (gm 7.7 mS a side
   at tt, 5.7 mS at ss, 85 C; Cgg 0.23 pF a side), Cc 5.1 pF, Rz 0.82 kOhm, the replica at the
   pair's density. Rs lifts the output's capacitance off the IF nodes at f_LO (the assembled node
   0.39-0.43 against 1.05-1.11 pF at tt) and cuts the output stage's RF term from 1.0 to 0.13 of
   the noise factor at tt, adding 0.19 of its own; R_LMV rises by about a third (145-154 against
   105-110 ohm at tt). On the work branch (/work/runs/vgamp2/model2_a and model2_b, 19:36-19:41
   UTC, the model before model note 11): noise_figure 5.35 dB at tt, 5.18 at ss_cold, 6.65 at
   ss_hot, 5.60 at ff_hot; vgstab (vgstab2, 19:31 UTC) DM 69.9-78.6 deg, CM 73.1-92.6 deg, input
   impedance 17.5-61.3 ohm; headroom 50.83 mV. Merged with model note 11 (/work/runs/s3,
   2026-12-21 21:13-22:25 UTC): noise_figure 6.17 dB at ss_hot (model bench there alone); the
   planted faults on patched copies still caught (vgamp_rz_short 29.0 and 33.8 deg at ff_hot,
   -20 and 85 C; lsrc_decade 13.16 dB at tt). What failed: the whole channel at tt. First the trim
   (channel note 10, note 24); then, with that mended (/work/runs/s3/channel_tt2, 22:00-22:23 UTC),
   conv_gain 34.17 / 34.15 dB, s11 -12.45 / -12.11 dB, power 4.62 / 4.63 mW, lo_error 0.90 /
   0.29 MHz, but model_agreement 2.02 / 1.77 dB against the row's 1.5 dB (samples 1 / 2), where
   it held with the amplifier of notes 15-21 (0.94 / 0.95 dB at tt, model note 11). The channel
   gained 0.45-0.74 dB while the model's z_t fell 0.3 dB: the input impedance at the IF doubled
   (33 against 15 ohm at tt), so the IF current's division and the loop gain at the IF weigh
   more. z_t at the channel's own IF (model note 12) takes 0.36 dB of it at sample 1 (1.66 / 1.66
   dB); the amplifier's gain from its input node to its output reads 32.0 at -61 deg in the
   channel and 29.8 at -54 deg in model_vg at the same IF, 0.6 dB, and the model's RF current into
   the IF port about 1 dB under the channel's, as before. Not separated further in this tree.
   Trial C (/work/runs/s3/cmx and modelN2_ss_hot, 22:57-23:06 UTC): trial B without Rs, Cc 2.9
   pF, Rz 0.82-1.08 kOhm: DM 60.4-82.3 deg, input impedance 13.4-42.0 ohm, but noise_figure 8.20
   dB at ss_hot (nf_term_vgamp 2.89 against 1.52, nf_term_vgamp_rf 1.34 against 0.51): without
   Rs the output's capacitance returns to the IF nodes and R_LMV falls with it. The amplifier
   stays that of notes 15-21; the noise figure is not met (signoff/pending, noise_figure).
24. **The output CM settled for 300 ns after the start-up with Cc 5.1 pF (trial B of note 23).**
   In the channel the output CM stood at 0.86 V 50 ns after the ramp, fell through its reference
   to 0.631 V at 190 ns and crept back, 28 mV over the next 180 ns; the IF nodes' CM and the
   amplitude followed it through Rf, and the LO with them, 2.3 MHz. The amplifier of notes 15-21
   started at 0.72 V and had settled 110 ns after the ramp. The amplifier alone (the stability
   bench's loads at 60 ohm, the supply ramped over 100 ns, tt; /work/runs/s3/cmstep and cmx,
   21:40-22:05 UTC): the output CM 43 mV under its end value 100 ns after the ramp, 4.6 mV at
   250 ns. Cause: the CM loop's crossover (2.2-4.9 MHz) sets a tail of 60-100 ns, and Cc 5.1 pF,
   through M9 about 130 pF on the outputs in CM, makes the start-up excursion larger. Tried: the
   CMFB's error amplifier at four times its current and width (40 uA): CM crossover 8.0-17.9 MHz,
   CM margin 73.8-110.5 deg, the output CM within 0.4 mV 200 ns after the ramp; in the channel
   at tt, sample 2, the LO settled 270 ns after the ramp (/work/runs/s3/trimA2_s2). Not kept,
   with trial B.

25. **Third attempt: Rs in series with Cf on the amplifier of notes 15-21; kept at 100 Ohm.**
   Rs 300 Ohm (rsil 2 um x 86.1 um, as trial B of note 23) on this amplifier: noise_figure 6.80 dB
   at ss_hot (model bench, /work/runs/a3/model_ss_hot, 2026-12-22 02:23 UTC), but the DM margin
   48.0-54.0 deg over tt, ff_hot at -20 and 85 C, ss_cold at -20 C, ss_hot at 85 C and x_ss_bcs_cold
   at -20 C (vgstab's decks on a scratch netlist, /work/runs/a3/sw/rs300, 02:30 UTC; 49.9 deg in
   `signoff sim ... vgstab --corner ff_hot`, /work/runs/a3/vgstab_ff_hot). Cause: the worst load is
   5 kOhm, where the DM crossover reaches 150-175 MHz; Cf is 156 Ohm there, and its lead, which
   made up the loop's lag, goes to Rs. Rs 200 Ohm: 53.3 deg at ff_hot, -20 C; 150 Ohm: 55.4 deg;
   150 Ohm with Cc 2.1 pF: 60.3-68.3 deg and noise_figure 7.19 dB at ss_hot, but the input
   impedance at 4.42 MHz 11.0-37.5 Ohm against 10.0-32.8 (sw/rs150cc21, modelC_ss_hot). Kept:
   Rs 100 Ohm (2 um x 28.7 um) with Cc 1.7 pF: DM 57.2-66.1 deg, CM 76.1-85.2 deg, the input
   impedance as before (sw/rs100, 02:33 UTC); noise_figure 7.53 dB at ss_hot, 6.80 dB at ff_hot
   (modelB_ss_hot and modelB_ff_hot, 02:40-02:46 UTC), where nf_term_vgamp falls from 4.90 to
   2.41 and nf_term_vgamp_rf from 1.54 to 1.03 at ss_hot: Rs lifts the output's capacitance off
   the IF nodes at f_LO, and the model bench's R_LMV reads 170.5 Ohm at ss_hot and 138.4 at ff_hot
   against 117.1 and 97.5 (clean-clone CI run of 0463df5). The whole channel at tt, ss_cold and ff_hot, samples 1
   and 2 (`signoff sim signoff/ramlmv.toml channel`, /work/runs/a3/channelB_CORNER, 02:40-03:12
   UTC): conv_gain 34.31 / 34.77, 33.26 / 33.27 and 35.27 / 35.35 dB, s11 at worst -9.56 dB
   (ss_cold), power 4.55 mW at tt, lo_error 0.04-1.16 MHz, but model_agreement 1.41 / 1.50 dB at
   ff_hot (1.503 at sample 1, against 1.5), 1.18 / 1.20 at tt and 1.13 / 1.21 at ss_cold: the
   model's amplifier was not the channel's (model note 13). With that mended, the same six runs'
   model read 0.34-1.13 dB under the channel; the channel at ff_hot and ss_hot with it
   (/work/runs/a3/channelT_ff_hot and channelT_ss_hot, 03:21-03:48 UTC): model_agreement 1.13 /
   0.90 and 0.37 / 0.16 dB; at ss_hot conv_gain 34.13 / 34.81 dB, lo_error 0.15 / 1.14 MHz. The
   cost is in S11: Rs moves the IF nodes' load at f_LO, and the match reads about 0.5 dB worse
   than in the clean-clone CI run of 0463df5 (-8.98 against -9.46 dB at ss_hot, -9.56 against
   -9.81 at ss_cold, -12.46 against -12.91 at tt, against the row's -8 dB).

## channel

1. **The trim's LO halves disagreed by 20-56 kHz** (channel at tt, seeds 1 and 2, scratch runs).
   Cause: the -70 dBm RF tone pulls the LO at the IF rate; its injected current (about 2 uA
   against 2 mA) gives tens of kHz of FM. Not a settling fault. Fix: the trim measures the LO
   over about two IF periods with no halves test; the tank bench, which has no tone, keeps the
   20 kHz halves test (design review R6).
2. **The output fit's residual was 37-58% of the IF** (same runs). Cause: the LO and its odd
   harmonics reach the differential output through Cf (43 mV at LO, 8 mV at 3 LO, about 3 mV at
   5 LO against 7 mV of IF). Fix: the fit carries the LO's harmonics up to the 11th, refined
   with it: residual 4-8% of the IF, and the IF amplitude moves by 0.01%.
3. **The trim landed a code at 1569.26 MHz (1.74 MHz off) at ss_hot, and failed at other
   corners** (whole sign-off run of 2026-12-19, 20:29 UTC, before the fix below). Causes: the second code was one code from the first and the solve
   extrapolated across the bank's MSB carry, whose step at amplitude is not one LSB; at ff_hot
   the second code landed 0.7 MHz under 1571 MHz, leaving an IF too low for its window; the IF
   search over 3-80 MHz picked the settling baseline at its lower edge. Fix: the second code
   aims 8 MHz under 1571 MHz over the smallest unit step seen at amplitude (4.4 fF), at least
   three codes from the first; the IF is searched within 1.5 MHz of |RF - LO| with a curvature
   term for the settling baseline; a third measurement at the solved code moves the written code
   by up to two codes where the LO misses by more than half a step. At ss_cold and ff_hot,
   sample 1 (scratch runs of benches/channel.py with signoff's header): codes 59 and 83, LO
   0.60 and 0.69 MHz from 1571 MHz.
4. **A looser integration tolerance moves the LO by 3 MHz.** reltol 1e-3 against 1e-4 at tt,
   code 66, sample 1: 1576.5 MHz against 1579.5 MHz, at half the CPU time. Kept at 1e-4; the trim
   and the long run use the same settings, so the written code is consistent with the run that
   measures it.

5. **The simulator read the LO 1.8-2.1 MHz low (design review C8).** Scratch runs of the
   whole channel at code 58, sample 1, 300 ns from the ramp, LO over 200-300 ns (the lmv cell
   with its 5 kOhm gate feed; 2026-12-20, build/exp, not committed), against trap at reltol
   3e-6 as the reference:

   | setting | tt | ss_cold | ss_hot | ff_hot | time points per 300 ns |
   |---|---|---|---|---|---|
   | gear, reltol 1e-4, 10 ps ceiling (the first cut's) | -2.09 | | | | 54,299 (11,394 rejected) |
   | gear, reltol 1e-5 | -0.37 | | | | 99,952 |
   | trap, reltol 3e-5 | -0.41 | | | | 57,084 |
   | trap, reltol 1e-5 | -0.14 | -0.16 | | | 76,031 (17,018 rejected) |
   | trap, reltol 1e-4, 5 ps ceiling | -0.27 | | | | 60,235 |
   | trap, reltol 1e-4, 4 ps ceiling (taken) | -0.139 | -0.099 | -0.122 | -0.132 | 75,068 (41 rejected) |
   | reference: trap, reltol 3e-6 (MHz) | 1579.369 | 1594.062 | 1553.540 | 1571.818 | 102,434 |

   Figures in MHz from the reference. Cause: the integration's own phase error; the trapezoidal
   rule runs an LC oscillator slow by (omega h)^2/12 for a step h, gear by more. Fix: trap with
   a 4 ps step ceiling (ramlmv/bench.py, TSTEP_MAX; signoff/ramlmv.toml [spice]), where the
   ceiling, not the error control, sets the steps, so the error is the same at every corner:
   about 0.1-0.14 MHz from the reference, which itself sits about 0.05 MHz low (its distance
   from the reltol 1e-5 run scales with the tolerance), so at most about 0.2 MHz from a
   converged run, within the 0.3 MHz that the architecture allows. It costs about 40% more time
   points per simulated ns than the first cut's gear; the cost is taken back in the simulated
   ns (notes 6 and 7). KLU (`.options klu`) changed nothing (101 s against 96 s for the same
   run): 88% of the run's time is the devices' evaluation (the PSP MOS, about 6 us each per
   iteration against under 1 us for an rppd and 0.03 us for a MIM), not the matrix.
6. **The LO still moved 0.7 MHz per 25 ns 150 ns after the ramp at tt, 2 MHz at ss_cold.**
   Same scratch runs, LO in 25 ns windows: at tt 1611, 1588, 1581, 1579, 1578.3 MHz from 150 to
   275 ns, settled (within 10 kHz) from about 300 ns; at ss_cold the oscillation starts about
   60 ns after the ramp and the LO settles from about 350 ns. Cause: M0's gate network (R_b into
   C_b + Cgs + Cex, 24 ns), which starts from 0.06 V (ss_cold) to 0.32 V (tt) at the ramp's end
   against 0.55-0.60 V and carries M0's current, the amplitude and with it the LMV cell's
   capacitance. Not changed: R_b is set by its noise (at least 20x the source impedance seen at
   the gate) and C_b by the match. Fix in the benches: no fixed start-up wait; each run goes on
   in 20 ns steps until the LO has settled (channel: halves within 100 kHz over 40 ns, since
   the tone pulls the LO; tank: the R6 test, 20 kHz), with a bounded count of steps.
7. **IF windows of 100 ns found no IF** (trim, scratch runs at tt and ss_hot, sample 1). Cause:
   at code 64 the tt IF (10.1 MHz) had one period in the window and its fit with a settling
   baseline landed at the search band's edge; a first code 45 MHz above 1571 MHz (code 40) put
   the ss_hot IF at 34 MHz, above the amplifier's IF pole (Rf Cf), under the LO's leakage; two
   codes both below 1571 MHz (IFs of 14 and 23 MHz) still failed in 100 ns after a code switch,
   where the LO and the IF nodes' common mode re-settle for the first 40-100 ns. Fix: back to
   200 ns windows at code 64 and at the second code (8 MHz below 1571 MHz), which found both
   IFs at tt and ss_hot; the trim saves its time in the start-up (note 6) and in the holds
   after each code switch (40 ns, five time constants of the 5 kOhm gate feed, not 60 ns).

8. **The long run's fit residual at 11% of the IF at two samples** (clean-clone CI run of
   2026-12-20 06:25 UTC, channel at tt sample 2 and ff_hot sample 2: 0.482 and 0.487 mV rms
   against 4.20 and 4.62 mV of IF, the run failed by R4's 10% test). Cause: the LO was not
   settled where the fit began: at tt sample 2 it paused at 1571.61 MHz over 250-290 ns, which
   passed the two-window test (100 kHz), then rose to 1572.10 MHz by 450 ns; 0.27 MHz of drift
   within the fit window is 8% of a 3.3 MHz IF. Fix: the long run's start waits until four
   consecutive 20 ns windows of LO (80 ns) lie within 60 kHz; on the same run's traces that is
   at 450 ns, with 15 kHz of drift left over the fit window.

9. **The trim stopped on scipy's bound error when its first code's IF lay above the IF search**
   (channel at tt and at x_ss_hv_cold, two samples each, on the netlist with the devices'
   capacitance before the bank's re-centring, /work/runs/base, 14:55-15:10 UTC). Cause: code 64
   read 1444-1477 MHz, an IF of 98-131 MHz, so the search band (1.5 MHz about the IF, capped at
   80 MHz) had its lower end above its upper. Fix: benches/channel.py's if_freq gives no IF when
   the band lies above its 80 MHz top, as it does when the window holds no period, and the trim
   takes that code's side from its zero crossings and its second code from the LO alone (test:
   an LO 105 MHz under RF). The same crossing now stands as a row of its own,
   lo_error_x_ss_hv_cold (two samples): slow transistors and passives at 1.26 V and -20 C put
   the bank's top lowest (bank layout 14).

10. **The trim's first code read before the LO had settled: code 57 missed 1571 MHz by 4.35 MHz**
   (channel at tt, two samples, with the amplifier of virtual-ground amplifier note 23,
   /work/runs/s3/channel_tt, 2026-12-21 21:12-21:35 UTC; sample 2 failed in the trim, sample 1
   trimmed to code 56, 0.84 MHz). What failed: the LO at code 64 dipped to 1558.0 MHz 190-210 ns
   after the ramp and rose 2.3 MHz over the next 200 ns, and the trim's two-window test (100 kHz)
   passed at the bottom of the dip; the IF window's mean, 1559.20 MHz, against 1554.17 MHz at
   code 67 made the step 1.68 MHz a code, the solve chose code 57, which read 1575.35 MHz, more
   than two of the true steps (about 2.3 MHz) away, and the check refused it. Causes: the output
   CM of that amplifier started 0.2 V high and settled through its CM loop (crossover 2-5 MHz)
   for 300 ns after an undershoot, and through Rf the IF nodes' CM and the amplitude followed it
   (the former amplifier's output CM had settled 110 ns after the ramp in the same bench); and a
   two-window test, as in note 8, passes where the LO turns. Fix in the bench: the trim's first
   code waits until three consecutive 20 ns windows lie within 100 kHz (benches/channel.py,
   TRIM_WINDOWS); with it and a faster CMFB both samples trimmed, to codes 56 and 59 (0.90 and
   0.29 MHz; /work/runs/s3/channel_tt2). That amplifier was not kept (virtual-ground amplifier
   notes 23 and 24); the three-window test stays, since a dip can meet two windows with any
   amplifier.

## model

ramlmv/model.py is the LMV cell paper's equations; benches/model.py and the channel bench take
its parameters from the block runs benches/model_*.sp (and lmv_cpar.sp) at their own corner and
sample. The runs named are scratch runs in build/ of this tree with the headers and netlists of the
channel runs of `signoff sim signoff/ramlmv.toml channel --corner tt,ss_cold --samples 2` at commit
e05bb7a (started 2026-12-21 02:03 UTC, build/ref/channel; lmv and bank extracted).

1. **Equation 13 with the assembled IF node's C_par read the gain 2-3 dB low** (first model,
   the review's plan, design review D2). Block runs at the channel runs' codes and LO: 30.88 dB at
   tt, sample 1 (code 54) against the channel's 33.83 dB; 30.10 against 32.09 dB at ss_cold,
   sample 1 (code 43). C_par at f_LO 845 fF (model_node: common-mode injection into the whole
   channel at its balanced point; 1568 fF at 2 f_LO), R_T 558 ohm (model_tank: the passive tank,
   Q 10.8), so w C_par R_T = 4.7 and k_c = 1.07/pi; M0's stage gives 54.3 mS of RF current per pin
   volt and the amplifier 1903 ohm (z_t) with the cell's 1.09 kOhm at its inputs. The channel's
   figure needs k_c = 1.50/pi. A test of equation 13 itself: 500 fF more to ground on each IF node
   (a scratch copy of cells/ramlmv.sp, the long run at code 54, tt, sample 1): 31.25 dB, 2.58 dB
   down, where equation 13 with the assembled node predicts 0.31 dB and with C_par = 263 fF and
   R_T = 465 ohm predicts 2.58 dB. In the same channel's long run (fit window, tt, sample 1) the IF
   nodes carry 2.50 times the pin's RF voltage, in common mode, and the outputs 2.07 times, in
   phase: Cf does carry RF current into the outputs' loads (about 1 pF a node, as the AC run says),
   yet the gain does not fall with it as with a capacitor to ground. Cause: not separated (the
   amplifier's feedback path returns RF current that the cell's switches still commutate, or a
   second conversion path through the tank's common mode; neither was isolated by a run). Fix:
   equation 13 takes C_par from the cell's side of the node: the lmv cell alone at the channel's
   bias (the deck of its own row, lmv_cpar: 270 fF) and the top cell's 13 fF wire; the assembled
   node's C at 2 f_LO stays in Appendix I's loss. Model against channel: 33.07 / 33.83 dB (tt,
   sample 1), 32.93 / 33.54 (tt, sample 2), 32.24 / 32.09 (ss_cold, sample 1), 30.93 / 31.25 dB
   with the 500 fF added: within 0.8 dB.
2. **The amplifier's output stage reaches the IF nodes at RF.** Seen in model_input's .noise of the
   IF nodes' common-mode current at f_RF and at 3 and 5 f_LO +- f_IF (tt, no mismatch sample): the
   output devices M9A/B, MSA/B, MPCA/B and the tail MT give 1.2 of the noise factor at the
   fundamental and most of the harmonics' term, through Cf (17 ohm at 1.571 GHz) into the IF nodes,
   where the switches commutate it with the signal. The run shorts the IF nodes, so the term is an
   upper bound. Kept as its own term (nf_term_vgamp_rf); not mended.
6. **Phase noise at 1 MHz -94.4 to -97.5 dBc/Hz against the stretch row's -105** (model bench,
   clean-clone CI run of deaa39a, 2026-12-21, every corner). Cause: the LO's pushing by M0's
   current noise (design review D5): K_I -46.6 to -52.4 MHz/mA from the oscillator runs, and M0's
   current noise at 1 MHz about 0.46 nA/rtHz at tt (model_input's .noise), of which R_b alone gives
   0.16 nA/rtHz and the bias cell's PMOS mirrors (MPO, MP1, MP2) with their flicker most of the
   rest, through R_b into M0's gate; Leeson's own term, with the passive tank's Q of 10.4-10.7 and
   0.50-0.55 V per side, is -128.2 to -130.5 dBc/Hz. Fix: none built. A low-pass on VB0 ahead of
   R_b (the LMV cell paper's Section VI names a low-frequency degeneration for the same purpose)
   or a smaller K_I (design review D3) would take the pushing down; the row is a stretch row and
   is listed (signoff/pending, phase-noise-stretch).

Notes 3-5 name runs of benches/model_osc.sp in plain ngspice with the header and netlist of
`signoff sim ... headroom --samples 2` (sample 1), code 64, outside sign-off.

3. **K_I 5-6% high from a window soon after the start-up.** What was seen: windows of 10-20 ns
   starting 20-30 ns after the operating point read K_I 5.4-6.5% above its value over 200-300 ns
   at tt (against -46.90 to -46.93 MHz/mA, 4 ps ceiling, deck and raw file) and 5.4-6.1% above it over 180-200 ns at ss_cold;
   the LO difference between the two runs was -1.38 MHz at 30-40 ns against -1.30 MHz settled
   (tt). Cause: the start-up moves M0's gate (1.6 mV up by 15 ns, back by about 100 ns at tt), and
   the two runs' LO difference relaxes with M0's gate network (R_b into C_b + Cgs + Cex, 24 ns).
   Fix: the window at 50-70 ns, K_I 2.2% high at tt (-47.94 against -46.90 MHz/mA) and 2.5-2.8%
   at ss_cold (-46.75 against -45.50 over 180-200 ns from the deck, -45.60 from the raw file's
   exact crossings; note 4), at 11,800 time points a run under the 6 ps ceiling; the 6 ps
   ceiling itself moves K_I by 0.01% against 4 ps over the same window (tt).
4. **The LO read 3 kHz off the raw file's own crossings in a window at 180-200 ns, and K_I 0.24%**
   (ss_cold). Cause: `meas` returns its times to 7 digits, 0.1 ps at 180 ns, and over 20 ns that
   moves each LO by up to 8 kHz and K_I by up to 1.3%. Fix: the window at 50-70 ns, where the
   digits hold 0.01 ps; there the deck's K_I agrees with the raw file's exact crossings and
   integral within 0.02% (ss_cold).
5. **rusage's analysis time is no CPU time.** What was seen: a run sharing its core with a busy
   loop printed 44.7 s of analysis time for 9.2 s of user time (ngspice 45). Cause: the count
   reads the wall clock. Fix: none in the deck; it prints rusage's counts for each run, which
   equal the CPU time only on a free core, and the process's own CPU time is the caller's to take.

Notes 7-9 name runs in /work/runs/rlmv of this tree's branch: `signoff sim signoff/ramlmv.toml
model --corner C --out /work/runs/rlmv/model_C` (and `channel --corner tt --samples 2`), and
scratch runs of benches/model_rlmv.sp in plain ngspice with the header and netlist of the model
bench's run at tt (/work/runs/rlmv/scr), all on 2026-12-21.

7. **The model's R_LMV was eight times the cell's while it commutates; measured, the noise figure
   misses 8 dB at every corner.** What failed: noise_figure 14.89 dB at tt, 14.31 at ss_cold,
   16.64 at ss_hot and 15.64 at ff_hot against the row's 8 dB (model_C, started 16:07, 16:08,
   16:10 and 16:12 UTC; the same figures in model_C_first, 15:41-15:45 UTC), where the model with
   its former R_LMV read 6.49 dB at tt (base_tt, 15:15 UTC). Cause: the model
   took R_LMV from the LMV cell paper's equation 5 in parallel with Appendix I's A.6 at R_T,
   954-1021 ohm differential, which the paper gives as an upper bound for a complete LC tank;
   while the cell commutates, each IF node sees the source of the conducting M1 or M2, and the
   oscillating channel reads 109-139 ohm differential (55-69 ohm a side, note 8). The amplifier's
   input noise reaches the output with its noise gain (ramlmv/model.py, noise_gain),
   G_n = (1 + 2 Z_f / R_LMV) / (1 + (1 + 2 Z_f / R_LMV) / A), Z_f = Rf || Cf (986 ohm at f_IF):
   12.2-14.4 at f_IF against 2.87-3.52 with equation 5 || A.6, so nf_term_vgamp rises from 0.80
   (tt) to 23.6-41.6. The lower R_LMV also takes part of the IF current from the amplifier: z_t
   1467-1711 ohm (1897 ohm at tt before), gain_model_db 2.06 dB lower at tt. Fix in the model:
   R_LMV from model_rlmv (note 8), in model_vg and so in z_t, nf_term_vgamp, gain_model_db and
   nf_dsb_db. The circuit is not mended in this tree: the amplifier's input noise (cells/vgamp.sp)
   is being redesigned; the row is listed as open (signoff/pending).

   | corner | R_LMV (ohm) | eq. 5 \|\| A.6 (ohm) | G_n at f_IF | G_n, eq. 5 \|\| A.6 | z_t (ohm) | nf_term_vgamp | noise figure (dB) | gain_model_db |
   |---|---|---|---|---|---|---|---|---|
   | tt | 119.8 | 997.9 | 13.25 | 2.88 | 1497 | 27.1 | 14.89 | 30.16 |
   | ss_cold | 128.2 | 964.8 | 12.20 | 2.90 | 1467 | 23.6 | 14.31 | 28.99 |
   | ss_hot | 138.8 | 953.6 | 12.97 | 3.52 | 1711 | 41.6 | 16.64 | 29.84 |
   | ff_hot | 109.0 | 1020.6 | 14.36 | 2.87 | 1485 | 32.7 | 15.64 | 30.58 |

8. **How model_rlmv reads R_LMV, and what its tone costs.** The deck runs the whole channel as
   model_osc does (RF source off, code 64, from the operating point, 8 ps step ceiling), the top
   cell split at the amplifier's inputs (modelruns.top_split: cells/ramlmv.sp with XVG on ports of
   its own), and a differential tone of 2 mV in series with INP and INN. R_LMV = 1 / Re(i_d / v_ifd),
   i_d the sources' differential current, v_ifd the IF nodes' voltage. What was seen (scratch runs
   at tt):
   - The IF nodes carry 35 mV of LO differentially and its odd harmonics to about the 21st, and
     the sources pass 175 uA of LO current against 6 uA of tone. Fitted with a DC and a drift
     alone, R_LMV read 115-124 ohm from one 25 ns window to the next; with the LO's first 25
     harmonics and the tone's sidebands k f_LO +- f_t (k up to 3), 119.6-119.9 ohm over windows
     from 20 to 195 ns, the residual 11% of the tone. Refining the LO beyond its zero crossings
     moved R_LMV by 1e-7.
   - At the 4.42 MHz IF, one period from 190 ns (53,460 time points, 249 CPU-s with a second run
     on the machine): R_LMV 121.03 ohm, the tone's gain to OUTP-OUTN 12.65, the noise gain 13.42
     (model_vg with the 40 MHz tone's R_LMV at f_IF: 13.25). At 40 MHz, one period from 30 ns
     (7,061 time points, 20.8 CPU-s): 119.83 ohm, 1.0% under. The model bench runs the 40 MHz
     tone. An 8 mV tone read 119.91 ohm (0.07% apart).
   - R_LMV rises with the LO: at tt 119.83 ohm at code 64 (1470.2 MHz), 120.84 at code 54
     (1487.3 MHz), 133.19 at code 10 (1571.5 MHz); with the channel's sample 1 at tt, 125.32 at
     code 30 (1530.8 MHz), 126.65 at code 24 (1542.5 MHz), 132.76 at code 10 (1570.8 MHz). The
     model bench runs the bank's middle, code 64, which lies 80-125 MHz under 1571 MHz in this tree
     (lo_code64_mhz 1446-1491) while the bank is re-centred: its R_LMV reads about 10% under the
     one at 1571 MHz. model_vg at tt with 133.19 ohm: nf_term_vgamp 0.82 times, z_t 1537 ohm, the
     noise figure about 14.1 dB against 14.89 (scratch runs of model_vg, 16:24 UTC).
   - model_vg with the measured R_LMV gives the oscillating channel's loop at the tone: the noise
     gain 3.65 against 3.57 at tt, 3.01 / 3.03 at ss_cold, 2.66 / 2.66 at ss_hot, 4.35 / 4.18 at
     ff_hot (g_noise_tone_model / g_noise_tone_measured). The cell's differential capacitance at
     the tone reads 1.05-2.80 pF over the corners (3.6 pF at 4.42 MHz, where it is 0.7 deg of
     phase) against model_vg's 5.14 pF (C_diff and C_par); it is not taken into the model: at
     f_IF it is over 7 kOhm beside R_LMV.
   - Cost: 7,043-7,099 time points and 20.2-27.9 CPU-s a corner (rlmv_points, rlmv_cpu_s, with
     up to two other designers' runs on the machine); the model bench took 77.8-99.1 CPU-s a
     corner against 78.7 CPU-s at tt before (base_tt).

9. **The channel's model agreement misses by 2.75 dB with the measured R_LMV (a design run).**
   The channel's model gain (modelruns.gain_blocks) takes R_LMV from model_rlmv at the channel's
   corner, sample and written code. Its long run cannot give it: the long run's one excitation,
   the RF tone, yields the IF nodes' and the outputs' voltages, one complex equation in two
   unknowns, the cell's IF current and its IF admittance. The cost is one more short oscillating
   run a channel run: 7,301 time points and 37.2 CPU-s (the channel's model runs 48.1 CPU-s
   against 3-11 before). What was seen: `signoff sim ... channel --corner tt --samples 2`
   (/work/runs/rlmv/channel_tt, 15:50 UTC) failed at both samples in the trim before any model
   run: code 64 oscillates at 1469.9 MHz there, and the trim's IF search (within 1.5 MHz of
   |RF - LO|, under 80 MHz) has no band at a 105 MHz IF; the bank is being re-centred. A design
   run of the long run at code 10 instead (`benches/channel.py --code 10` with the header and
   netlist of tt sample 1, /work/runs/rlmv/ch_code10_s1, 16:07 UTC): LO 1571.37 MHz, IF 4.05 MHz,
   conversion gain 32.79 dB, the model's 30.04 dB with R_LMV 132.76 ohm: gain_model_error_db
   2.75 against the row's 1.5 dB. With equation 5 || A.6 the model reads about 1.8 dB more (z_t
   about 1900 ohm against 1537 at tt), 0.9 dB from the channel, which is how it met the row
   before: its gain rested on an R_LMV eight times too large, which left the amplifier nearly all
   of the IF current. Not mended here: the model's other gain terms (equation 13's k_c with the
   cell's C_par, model 1) now carry the gap.
10. **Equation 13's C_par counted the cell's capacitance to the tank side** (the channel at the four
   corners on the netlist with the devices' capacitance, /work/runs/bank3/ch_tt_i3 and i3_channel_*,
   2026-12-21 15:47-17:27 UTC). What failed: with each finger's fringe carried (lmv layout 10),
   lmv_cpar's IF-node capacitance rose from 276 to 352 fF at tt, and the model read the gain 1.49
   and 1.92 dB under the channel at tt, 1.72 and 2.17 at ss_cold, 1.74 and 2.07 at ff_hot (0.07 and
   0.42 at ss_hot) against the row's 1.5 dB, while the channel's gain hardly moved (33.24-33.90 dB
   at tt against 33.54-33.83). Cause: the lmv cell alone at its balanced point with its tank nodes
   held (AC at 1.571 GHz, tt, /work/runs/pex): of the IF node's 351.7 fF, 237 fF returns through
   the tank nodes (M1-M2's gate-source and drain-source capacitance, M3-M4's gate-drain through the
   coupling MIMs) and 114 fF goes to ground (on the former netlist 166 and 110 fF). In the LMV cell
   paper's equation 10 the RF current divides between C_par to ground and the switching pair's
   path into the tank; current through the first kind reaches the tank as the switches' current
   does. Fix: lmv_cpar prints c_par_shunt_ifp_ff, the IF node's current less what the tank nodes'
   sources take back, over its voltage, and equation 13 takes it with the top cell's wire (126.7 fF
   at tt, k_c pi 1.744 against 1.268); the row c_par_ifp still reads the whole node. With the R_LMV
   of equation 5 || A.6 the same i3 runs would have read 0.5-2.5 dB over the channel (ss_hot, where
   that R_LMV gave z_t 2466 ohm); with the measured R_LMV (notes 7-9) and the amplifier of
   virtual-ground amplifier notes 15-21 (/work/runs/int/ch1, 18:08-18:40 UTC): model 32.14 and
   32.41 dB against the channel's 33.43 and 33.72 at tt (1.29 and 1.31 dB under), 31.72 and 32.07
   against 32.56 and 32.71 at ss_hot (0.84 and 0.64 under). The model stays 0.6-1.3 dB under the
   channel; what carries the rest is not separated. ngspice's echo drops the spaces around '=' in a
   string that holds 'gnd', which the project's parsers need (hence the figure's name).
11. **The model's M0 stage ran at the balanced point's current, 10-18% under its mean while the cell
   oscillates** (the channel at the four corners with the measured R_LMV, equation 13's C_par to
   ground and the amplifier of virtual-ground amplifier notes 15-21, /work/runs/int/ch1 and ch2,
   2026-12-21 18:08-19:07 UTC). What failed: the model read the gain 1.29 and 1.31 dB under the
   channel at tt, 1.96 and 1.79 at ss_cold, 1.56 and 1.27 at ff_hot, 0.84 and 0.64 at ss_hot
   (row 1.5 dB). Cause, in part: M0's gate sits at the same DC while the cell oscillates, but its
   mean current rises (the drain X follows the IF nodes' mean up, 50-95 mV at tt and the slow
   corners): in model_rlmv's window (30-55 ns from the operating point) 1.38 mA against 1.16 mA at
   the balanced point at ss_cold, sample 1, and 1.36 mA from 100 to 200 ns (a scratch run of the
   deck to 200 ns); model_input's RF current per pin volt rises 3.5% for 10% more current (ss_cold,
   scratch runs with a current into M0's gate net). Fix: model_rlmv also reads M0's mean current
   over its window (lsrc's series-resistance voltage over that resistance,
   modelruns.mean_current), and model_input first brings M0 there through a current into its gate
   net, as model_osc does, then runs its AC and .noise; it prints the balanced point's current
   beside it. The same eight channel runs' model gains, run again on their own headers and
   netlists (/work/runs/int/regain, 19:10-19:15 UTC): 0.03 to 1.41 dB under the channel (tt 0.95
   and 0.94, ss_cold 1.41 and 1.21, ss_hot 0.28 and 0.03, ff_hot 1.38 and 1.07). The amplifier's
   input CM at the IF nodes' oscillating level instead of the balanced one moves z_t by 0.1 dB
   (model_vg at both levels, ss_cold and tt). The model bench (/work/runs/int/model2, 19:17-19:22
   UTC): noise_figure 7.95 dB at tt, 7.63 at ss_cold, 9.39 at ss_hot, 8.37 at ff_hot (8.44, 8.20,
   10.01, 8.71 at the balanced point's current), the RF terms now over a larger source term.


12. **z_t was taken at 4.42 MHz whatever the channel's IF** (the channel at tt with trial B of
   virtual-ground amplifier note 23, /work/runs/s3/channel_tt2 and regain, 2026-12-21 22:23-22:45
   UTC). The channel converts at F_RF - LO, 3.5-5.1 MHz after the trim, while model_vg ran at
   4.42 MHz. The amplifier's input node carries the loop's error, which grows as f over its
   dominant pole, so the IF divides between the cell's R_LMV and the amplifier's input impedance
   differently at each IF. Fix: gain_blocks passes the channel's IF to model_vg (f_if_hz). At tt
   with that amplifier, sample 1 at 3.52 MHz: z_t 1431.5 against 1372.2 ohm at 4.42 MHz, the
   model's gain 0.37 dB nearer the channel (1.66 against 2.02 dB under it); sample 2 at 4.13 MHz:
   1.66 against 1.77 dB. With the amplifier of virtual-ground amplifier notes 15-21, the eight
   channel runs of model note 11 run again on their own headers, netlists, codes and LOs
   (/work/runs/s3/regain/old, 23:10 UTC): the model 0.35-1.34 dB under the channel (tt 1.11 and
   0.99, ss_cold 1.25 and 1.13, ss_hot 0.40 and 0.35, ff_hot 1.34 and 1.22; 0.03-1.41 at
   4.42 MHz). The model bench, at 1571 MHz, is unchanged.

13. **model_vg's amplifier and bias cell took other mismatch values than the channel's at the same
   seed** (the channel at tt, ss_cold and ff_hot with the amplifier of virtual-ground amplifier
   note 25, /work/runs/a3/channelB_CORNER, 2026-12-22 02:40-03:12 UTC). What failed:
   model_agreement 1.503 dB at ff_hot, sample 1, against 1.5; the model under the channel at all
   six runs. Split of the gap (each long run's IF nodes and outputs at the IF, the feedback Z_f
   from model_vg): the amplifier's transimpedance in the channel, V_od over the cell's IF current
   J, 0.4-0.7 dB over model_vg's z_t, and J per pin volt 0.4-1.1 dB over g_in k_c. At model_rlmv's
   40 MHz tone the amplifier's gain in the oscillating channel read 8.54 at -91 deg against
   model_vg's 6.44 at -95 deg (tt, sample 2), and the operating points differed: M9 466 against
   274 uA, VBN 496.6 against 491.1 mV. With the kit's models without mismatch the same decks
   agree: M9 343 against 344 uA, VBN 495.0 against 495.2 mV, the tone's gain 7.25 against 7.17
   (/work/runs/a3/dbg, 03:19 UTC). Cause: the kit's mismatch library gives each device instance
   its own agauss draws, which ngspice takes from the seed's sequence as it expands the netlist,
   so model_vg's deck (the bias cell, start-up and amplifier alone) drew other values than the
   whole channel at the same seed. Fix: model_vg instantiates the whole top cell split at the
   amplifier's inputs (ramlmv_if, as model_rlmv), the lmv cell's IF nodes held at the IF level;
   model_input, model_node and model_rlmv already instantiate the top cell. model_vg run again on
   the six channel runs' headers and netlists (/work/runs/a3/vgt, 03:21 UTC): z_t rises 0.37-0.79
   dB and lies within 0.1 dB of the channel's V_od / J (1613-1754 against 1608-1749 Ohm), the
   tone's gain within 7% of the oscillating channel's, and the model 0.34-1.13 dB under the
   channel (tt 0.75 and 0.60, ss_cold 0.56 and 0.34, ff_hot 1.13 and 0.90). The model bench at
   nominal reads the same (noise_figure 7.5263 dB at ss_hot before and after,
   /work/runs/a3/modelB_ss_hot and modelT_ss_hot). Not done: model_tank and lmv_cpar still build
   their cells in their own order and draw their own values; J's 0.4-1.1 dB is not separated. It
   stands without mismatch too: the long run at code 59 with the kit's nominal models (tt, a design
   run, /work/runs/a3/nomch, 03:20 UTC; LO 1566.4 MHz) reads 33.28 dB against the model's 32.63,
   z_t within 1% of V_od / J and J 0.74 dB over g_in k_c.

## CPU time of the benches (design review R10, C6)

From the clean-clone CI run of commit ec6009e (2026-12-20, started 06:57 UTC), sixteen
channel and tank runs sharing eight cores; each run prints its simulated ns, ngspice time points
and CPU seconds (user + system of its ngspice runs).

| bench, run | simulated | time points | CPU | budget |
|---|---|---|---|---|
| channel, trim | 752-892 ns | 188,022-223,245 | 361-410 s | - |
| channel, long run | 479-751 ns | 119,788-187,828 | 190-318 s | - |
| channel, both | | | 551-714 s | 600 s (architecture) |
| tank, one run | 1350-1670 ns | 342,108-422,995 | 654-803 s | - |
| whole `.ci/run` | | | 190.8 CPU-min | 200 CPU-min, aim 150 |

The first cut's figures were 416-441 s for the trim alone, 9-15 CPU-min for each of the tank's
two runs, and 406 CPU-min for the whole CI. What went: the tank's second start-up and its fixed
160 ns holds (now 80 ns, extended only while the LO's halves disagree), the fixed 350-500 ns
start-up waits (now until the LO settles), and the extracted lmv's 248 finger devices (merged
back to 5). What it costs now: 250 time points per simulated ns under the 4 ps ceiling that the
LO's accuracy needs (channel 5), about 1.9 ms of CPU each with sixteen runs on eight cores
(1.48 ms on a quieter machine), nearly all of it in the PSP devices' evaluation. The trim is
the largest part of a channel run: its start-up (the LO holds for about 200 ns, channel 6) and
its two 200 ns IF windows (channel 7). The vgstab, startup and headroom decks take seconds.

1. **The tank's fixed holds waited out settling that the halves test already judges.** What was
   seen: the LO in 10 ns windows along the tank run of the clean-clone CI run of 4b9a48c (tt,
   sample 1, 2026-12-20 14:35 UTC, read from its raw file): the one-hot codes come within 5 kHz
   20-30 ns after their step (the bank's bit nodes, about 5 ns, and the M3-M4 gate feed, 7 ns),
   yet each was held 80 ns (5 x 8 ns, then the 40 ns window); where many bits switch (64 -> 127,
   127 -> 63) a tail of about 35 ns and 0.3-0.7 MHz follows, with the IF nodes' common mode
   re-settling through the amplifier's common-mode loop (the only node whose period average still
   moved: 0.7353 to 0.7362 V), and after each VTUNE step the varactor's gate nodes settle with
   about 35 ns (50 kOhm into the gate's 0.25 pF coupling MIM and the varactor), not the 15 ns that
   the hold assumed; seven to sixteen 20 ns extensions a run covered both. Cause: a fixed wait
   sized for the slowest node where the halves test (two 20 ns halves within 20 kHz) already
   bounds what is left of a step by itself: for a time constant tau, about
   20 kHz x exp(-20 ns/tau) / (1 - exp(-20 ns/tau)), 1 kHz at 7 ns and 26 kHz (0.01 LSB) at 35 ns.
   Fix: each code is first measured 51 ns after its step (the edge, two bit-node time constants,
   the window), each VTUNE level 110 ns after its step (two of the gate's 35 ns, the window),
   extensions of 10 ns. Runs (signoff sim of the tank bench, two samples, 2026-12-20): at tt
   1279-1339 simulated ns against 1430-1470 in that CI run, every figure within 18 kHz of it
   (tank_step 2.8566 / 2.9241 MHz against 2.8541 / 2.9061: the largest step moved by 18 kHz on
   sample 2, under the fit's own misfit of 87 kHz there), 572-608 CPU-s with two runs on the
   machine; at ss_cold 1399-1419 ns against 1510-1530, tank_step 2.9287 / 2.9763 against
   2.9306 / 2.9776 MHz, vtune_range 2.2014 / 2.2936 against 2.1957 / 2.2954 MHz.
2. **What holds the start-up, which every channel and tank run pays once (not mended).** The long
   run at tt, sample 1 (signoff sim of the channel at tt, two samples, 2026-12-20 15:51 UTC, outside
   CI; its raw file read in 20 ns windows of whole LO periods, times from the ramp's end): the LO reads 1575.71 MHz 100 ns after the ramp's end,
   1571.64 at 200 ns and 1571.63-1571.66 from 220 ns on, the last 30 kHz over 220-400 ns. What
   still moves then: M0's gate (0.516 V at 100 ns, 0.522 V from 200 ns: R_b into C_b + Cgs + Cex,
   24 ns), the varactor's gate nodes (0.331 V at 20 ns, 0.252 V at 100 ns, 0.2404 V from 280 ns:
   about 40 ns, the 50 kOhm feed from VG0), M3-M4's gates with VB3 (1.0086 V at 100 ns, 1.0025 V
   from 280 ns) and the IF nodes' common mode (0.7408 V at 100 ns, 0.7331 V from 200 ns). No one
   node sets it: a faster M0 gate network alone (R_b is set by its noise, design review C2)
   would leave the varactor's and VB3's 40 ns. So the channel's cost stays in its start-ups
   (the trim's first LO at 210 ns, the long run's fit from 370-430 ns after the ramp at tt) and
   its windows (two IF windows of 200 ns, one IF period of fit): 607-618 CPU-s a channel run at
   tt with four runs on the machine, 710-903 under CI's load (signoff/pending, channel-cpu).
3. **A drawn bank's extraction made each time point 2.4 times dearer, in the matrix's
   factoring (ngspice's default sparse solver), not in its devices.** What was seen: 200 ns of the
   tank bench's deck at tt with the drawn bank's third cut extracted, in plain ngspice (2026-12-20
   17:00 UTC, outside CI, scratch): 171.8 s for 50,052 time points, of which 78.7 s loading the
   matrix and 75.6 s factoring it (1280 equations, 7,179 non-zeroes and 6,824 fill-ins, where the
   schematic's 850 equations take 685 fill-ins); merging the bank's parallel unit MIMs and dropping
   its shorted dummies took it only to 159.4 s. Cause: the extraction's couplings tie the bank's
   nodes together and the default solver's ordering fills the factor in. Fix: KLU
   (`.options klu`, in signoff/ramlmv.toml's [spice] options): the same deck 76.5 s (load 57.4 s,
   factor 9.6 s, 2,269 fill-ins). On the schematic bank the tank bench at tt reads the same
   figures with and without it (two samples: every figure within the fit's noise, tank_step
   2.8566 / 2.9241 MHz both ways) at 534-557 CPU-s against 572-608 (signoff sim, 17:00 UTC).
