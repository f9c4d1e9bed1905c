# ramlmv design notes

Each design failure met while building the circuit: what failed, its cause, its fix. The runs
named are schematic runs (tools/sim.py or `signoff sim`) at the corner given; none is extracted.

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
   touch the bit nodes. The varactor's gate DC at VDD / 5. Largest device voltage 1.37-1.44 V over
   the four corners and codes 0, 85, 127 (bank_swing, A = 0.65 V).
14. **rppd bias resistors would have been lines, not resistors.** The bias conductance of a bit
   node is C_node / tau, so with one tau for all bits (which keeps the bias loss in proportion to
   weight: loss per side s^2 / R = W / tau) bits 0-3 need 70-450 kOhm. A poly resistor carries
   about 95 aF/um to the substrate (the kit's ca, cp at w = 0.5 um); past omega R C of about 1 its
   input at 1.57 GHz is that of an RC line, about 13 uS (rhigh) or 30 uS (rppd) of conductance
   whatever its length (checked with a 10-segment rhigh line against the formula). That is 9-20 uS
   of loss per small bit, out of all proportion to its weight. Fix: rhigh (5x less capacitance per
   ohm), every R at most 40 kOhm (omega R C at most 0.5), and bits 0-3 padded with a MIM to VSS to
   a node of about 100 fF (larger Cu, s 0.26-0.71, same weight); their switches sized for an
   on-state loss in proportion to weight (about 24 ohm). The price of rhigh is its spread: tau 5.0
   ns at tt, 7.4 ns at ss_cold, 6.0 ns at ss_hot, 3.6 ns at ff_hot (bank_ac).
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
   offsets the channel added), bit 0 at 1.03 LSB, the fixed MIM for a bank C0 of 743 fF (+22 fF).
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
   capacitance there (note 6), which squeezes the range from the top; open with note 17.
17. **The bias loses more than the first cut's.** Per side at code 0: 4.7 kOhm (211 uS) at tt, 6.3
   kOhm at ss_cold, 3.3 kOhm (303 uS) at ff_hot, against 44 kOhm at tt before (the tank's own loss
   is 1.56 mS); code 127 is as before (8.5 kOhm, the on switches). Cause: W / tau per bit with tau
   about 5 ns at tt, which rhigh's spread and the 8 ns ceiling at ss_cold impose. Not fixed; a
   longer tau (the tank bench holds each code 5 x 24 ns anyway) or a resistor with a tighter spread
   would halve it. The net loss per fF of weight (g_bitK_us / c_bitK_ff) is the same for every bit
   within 0.01 uS/fF at each corner (-0.11 at tt, -0.28 at ff_hot, -0.01 at ss_cold), so it does
   not show as DNL.
18. **No well on a tank node** (design review C3). The first cut's fourteen bias PMOS wells on
   TP/TN are gone with the devices; the varactor's well stays on VDD; the new PMOS wells sit on
   VDD, VM and the rail's G2, DC nodes. No well-to-substrate junction is on the tank, so none is
   added to bank.sp; the fixed MIM is re-centred for the bank's other changes (note 16).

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

## CPU time of the benches at ss_cold (design review R10)

| bench | CPU | budget | run |
|---|---|---|---|
| channel, trim run | 416 s, 421 s | 240 s | whole sign-off run of 2026-12-19 22:07 UTC, ss_cold, samples 1 and 2 (trim_cpu_s) |
| channel, long run | 237 s, 244 s | 360 s | same runs (long_cpu_s) |
| vgstab | 7.5 s | - | tools/sim.py benches/vgstab.sp --corner ss_cold (user + system) |
| startup | 15.3 s | - | tools/sim.py benches/startup.sp --corner ss_cold |
| headroom | 0.8 s | - | tools/sim.py benches/headroom.sp --corner ss_cold |
| tank, two runs | TANK_CPU | 360 s each | TANK_RUN |

The trim run is over its 4 CPU-min budget: three codes after one start-up over 875 ns of
simulated time, at 4-7 ps steps (the integration's own step at reltol 1e-4, not the 10 ps
ceiling). The tank's runs are over their 6 CPU-min each since every code is held 160 ns (the
lmv cell's gate feed, bank note 10). Neither is reduced yet (signoff/pending, bench-cpu). Eight
sign-off runs share the machine's eight cores, so each run's CPU time is also about its
wall time.
