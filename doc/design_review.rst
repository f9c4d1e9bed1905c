ramlmv review table
===================

Every finding of the reviews of ramlmv, with its failing case, its severity, what the design does
about it and the test or run that covers it. The findings are those of "ramlmv design review of
the plan" (R1-R12), of a second reading of the plan (S1-S2; S3 is a case found while building the bank) and of
"Review of the first cut" (C1-C8, in the same document), the cases found at the crossed corners (X1-X4), and
"Review of the drawn cells" (D1-D6, same document), and one found since (N1). Severity:
*binding* where a row of the specification fails without the fix, *open item* where a part or a
figure of the project is wrong or missing but no binding row is at stake, *process* where the
finding is about the sign-off itself.

Unless another run is named, the figures below are from the clean-clone CI run of commit ec6009e, started 2026-12-20 06:57 UTC (a second clean-clone run, of 40df2dc at 07:26 UTC, gave the same figures and 187.0 CPU-minutes) (`.ci/run`: `signoff run` on signoff/lmv.toml and signoff/ramlmv.toml; lmv extracted, the other cells schematics; two mismatch samples a corner where a row asks for them). The
design notes (doc/design-notes.md) hold each design failure met on the way, with its own run.

Findings of the review of the plan
----------------------------------

R1. RFIN has no DC block (binding)
   Failing case: M0's gate tied to the grounded source through lgate: no current, no row met.
   Fix: C_b (cap_cmim, 3 pF) between G0 and M0's gate, R_b (rppd, 6.2 kOhm) from VB0; benches
   drive RFIN DC-coupled at 0 V from 50 ohm. C_b's bottom plate is on G0 (C5).
   Covered by: every channel run (ramlmv/bench.py fixture); the startup bench prints M0's gate
   and current settling. Status: handled: all eight channel runs (four corners, two samples) convert with the source at 0 V; S11 -12.6 to -20.3 dB; M0's gate and current settle 69-173 ns after the ramp (startup bench, -20 and 85 C, signoff sim of 2026-12-20, build/so/small).

R2. C_diff left out of the stability load (binding)
   Failing case: 5 pF across the amplifier's inputs, phase margin 14-44 deg in a bench loaded
   without it. Fix: Cf across each Rf; vgstab loads the inputs with C_diff 4.5/5.5 pF, C_par
   0.1/0.5 pF and 60 ohm/300 ohm/5 kOhm (60 ohm: the commutating cell's 1/gm, about 85 ohm a side
   at tt). Covered by: vgstab at every corner, -20 and 85 C (rows vg_phase_margin,
   cmfb_phase_margin). Status: handled on the schematic: DM 65.2-76.4 deg and CM 76.1-85.2 deg over the corners at -20 and 85 C (clean-clone CI run of 3020411, 2026-12-21 22:47 UTC).

R3. No tail headroom for the amplifier's input pair (binding)
   Fix: NMOS long-channel pair; the headroom deck includes the tail; the channel bench prints
   the IF-node common mode and the tail's margin over the fit window. Covered by: headroom
   (ss_cold), channel's tail_margin_mv and if_cm_v. Status: handled on the schematic: headroom row 50.97 mV at ss_cold; the tail keeps 116-345 mV over the fit window while oscillating (channel's tail_margin_mv, IF-node mean 0.64-0.82 V; clean-clone CI run of 3020411, 2026-12-21 22:47 UTC).

R4. Fits with no DC term and a fixed window (binding)
   Fix: least-squares fit of DC, drift and cos/sin at LO (refined, with its harmonics), RF and
   IF over one period of the measured IF; a residual over 10% of the IF fails. Covered by:
   tests/test_measure.py (IF at 2.5 and 6.3 MHz under a DC 10x the tone plus a ramp, a tone
   20 dB larger 4.42 MHz away, each within 0.1 dB). Status: handled; the tests pass.

R5. The trim picks the wrong side (binding)
   Fix: LO by zero crossings; the second code chosen from the first to land 8 MHz below 1571
   MHz; the side from the IF change, cross-checked; a failure writes no code. Covered by:
   tests/test_measure.py (straddling codes, IF under 2 MHz, the 1579.84 MHz image, a wrong
   side); every channel run. Status: handled: the trim wrote codes 42-74 with the LO 0.04-1.23 MHz from 1571 MHz in all eight channel runs, after the check at the solved code.

R6. Tank bench shorter than the bank's settling (binding)
   Fix: each code measured over the last 40 ns of its hold, its two 20 ns halves agreeing within
   20 kHz, which bounds what is left of a step by itself (1 kHz for a 7 ns settling, 26 kHz for
   35 ns); the hold first ends 51 ns after the step (the edge, two time constants of the bank's
   bit nodes, the window) and is extended in 10 ns steps (at most sixteen) until the halves agree;
   0.3 V floor. The slowest node was the lmv cell's M3-M4 gate feed (20 kOhm, 28 ns), now 5 kOhm
   (7 ns); after large code steps the IF nodes' common mode leaves a tail of about 35 ns (design
   notes, CPU time 1). Covered by: benches/tank.py; tests/test_measure.py (halves that disagree
   fail). Status: handled in the bench; on the drawn bank's extraction before the MIM units were
   merged, sample 2's code 63 at tt crept for 400 ns and was not measured (design notes, bank
   layout 11 and 12); the CI run's extensions are in its tank logs.

R7. A dead oscillator must never pass (binding)
   Fix: every oscillator measurement needs 0.3 V per side. Covered by: tests/test_measure.py
   (a decaying ring and a flat trace fail). Status: handled; the tests pass.

R8. Bank budget without tolerance (binding)
   Fix: fixed MIM as the centring knob; C0, LSB and DNL at each carry printed by the tank
   bench. Covered by: tank bench (c0_ff, lsb_ff, dnl_*; rows tank_top, tank_bottom,
   tank_step). Status: partly: tank_top and tank_bottom met at tt (code 0 at 1711.1-1716.0 MHz, code 127 at 1436.7-1439.4 MHz); the step over 3 MHz at ss_hot (signoff/pending, tank_step).

R9. Start-up budget missed the gate network (binding)
   Fix: bias within 5% by 100 ns; tau of the G0 network 23.6 ns. Covered by: startup bench
   (bias_settle_ns, vb0_settle_ns, m0_settle_ns); channel's osc_settle_ns. Status: handled on the schematic: bias_startup 0 ns at every corner and both temperatures (the bias within 5% by the ramp's end); osc_settle 42-125 ns; M0's gate network itself settles 69-173 ns after the ramp (startup bench, same run), over the plan's 100 ns, and holds the LO for about 200 ns (design notes, channel 6).

R10. CI time did not fit (process)
   Fix: see C6. Status: see C6.

R11. M0's replica at another Vds (binding)
   Fix: a stack replica of M0 under a copy of M3 (cells/bias.sp), now fed from the summed
   constant-gm and threshold-referenced current. Covered by: startup bench (m0_ma, x_v) and
   benches/lmv_bias.sp. Status: handled: the stack replica is fed from the summed current; M0 at 1.40-1.67 mA while oscillating at the four corners (benches/lmv_bias.sp, design notes, bias 7-11).

R12. Device voltages from the tank swing (open item)
   Fix: see C1. Status: see C1.

Second reading of the plan
--------------------------

S1. No bench moved VTUNE (binding for the PLL)
   Failing case: a one-sided or dead varactor passed every row. Fix: the tank bench steps
   VTUNE to 0.2 V and 1.0 V at code 63; the project's own row vtune_range holds the smaller
   shift in the tuning direction to at least 2 MHz. Covered by: tank bench at every corner, two
   samples. Status: mended (design notes, bank 20 and 22): it missed at ss_cold at 1.85-1.87
   MHz with the 8 um varactor; with 10 um the clean-clone CI run of a7fdb65 (2026-12-20 13:19
   UTC) gives 2.20-2.30 MHz at ss_cold, 2.71-2.76 at ss_hot, 3.48-3.50 at tt and 5.07-5.19 at
   ff_hot (a tank run at ss_cold before the VM rail and lmv layout changes gave 2.34-2.39).

S2. Wiring between cells in no netlist once cells are extracted (binding)
   Fix: cparasitic estimates on LOP, LON, IFP, IFN, G0 and S0 in the top cell, kept after
   extraction. Covered by: tests/test_top.py. Status: handled; the test passes.

S3. No bench showed the bank's mid rail VM stable (a feedback regulator on every off bit)
   Failing case: benches/bank_vm.sp (loop gain broken at M2's gate, output impedance, a 2 uA
   load step at codes 0 and 127) gave 57.4 deg at tt, 67.1 at ss_cold, 66.6 at ss_hot, and a
   load step that overshot 61% and rang at tt. Fix: 0.2 pF on VIN and the decoupling 40/10 um
   (design notes, bank 23): 82.2 / 86.1 / 85.0 / 94.5 deg. Covered by: the project's row
   vm_phase_margin (at least 75 deg, every corner) in signoff/ramlmv.toml. Status: mended; the
   row is met at the four corners in the clean-clone CI run of a7fdb65 (82.2-94.5 deg).

Findings of the review of the first cut
---------------------------------------

C1. Tank-coupled devices beyond the kit's voltage bounds (open item, the project's rows)
   Failing case: the tank nodes peak at VDD + A (1.77-2.27 V in the first cut); an off bit's
   bias PMOS has that across its oxide. Fix: the amplitude's spread mended at its cause (M0's
   current from the sum of a constant-gm and a threshold-referenced current, cells/bias.sp:
   0.53-0.58 V per side in the block bench at the four corners, against 0.55-0.82 V); the
   project's rows device_voltage (channel) and device_voltage_codes (tank) watch every MOS of
   lmv and bank, read from their netlists (ramlmv/devices.py); the bank's off bits sit at a mid
   rail through rhigh resistors, with no MOS or well on a tank node (every MOS of the bank within
   1.37-1.44 V at 0.65 V per side in benches/bank_swing.sp; design notes, bank 13). Not in the
   row: M1-M2's gate and drain to body reach VDD + A (1.71-1.90 V), over the kit's VGB_MAX and
   VDB_MAX of 1.6 V, which no amplitude of 0.4 V or more meets at 1.26 V with the tank's DC at
   VDD (design notes, bias 13); printed by both benches as vmax_bulk_v. Covered by: those two
   rows at every corner, two samples. Status: met in this run: channel 1.18-1.31 V (the bank's switches and bias NMOS), tank 1.22-1.31 V; to the bulk 1.68-1.86 V (lmv's M1), beyond VGB_MAX and VDB_MAX, not in the row.

C2. The M3-M4 gate feed's noise left out of the noise plan (binding for noise_figure)
   Fix: the feed from 20 to 5 kOhm (4x less noise power; 140 uS more tank loss per side;
   settling 7 ns); the model carries the term when it is built. Covered by: the noise model
   (not built: signoff/pending, model). Status: circuit changed; the noise estimate is open.

C3. No n-well junction on the bank's tank-node wells (binding for the tank rows)
   Failing case: seven bias-PMOS wells per side on the tank nodes with no well-to-substrate
   junction in any netlist. Fix: the bank no longer has any well on a tank node (its off-bit
   bias is resistors from a mid rail; the varactor's well is on VDD), so there is no such
   junction to model; the fixed MIM re-centred. Covered by: cells/bank.sp (design notes, bank
   18); the drawn bank (layout/bank.py, signoff/bank.toml: LVS matched, extracted) has no well on
   a tank node either, and the tank and channel rows run on its extraction. Status: handled.

C4. The stability bench biased the amplifier from an ideal 20 uA (binding)
   Fix: vgstab takes VBN from the bias cell and its start-up, and prints the bias current.
   Covered by: vgstab at every corner, -20 and 85 C. Status: handled: VBN 18.2-22.5 uA over the corners from the real bias; margins above.

C5. Two MIMs with their bottom plate on the sensitive node (binding)
   Fix: C_b's and the varactor's coupling MIMs' terminals swapped, bottom plates on G0 and on
   the tank nodes. Covered by: cells/lmv.sp, cells/bank.sp; the lmv and bank layouts match
   these netlists (LVS, signoff/lmv.toml and signoff/bank.toml). Status: handled.

C6. Sign-off costs more than a small machine holds (process)
   Fix: the tank bench in one run with each code switched in once the one before is measured,
   first measured 51 ns after its step and extended in 10 ns steps while its halves disagree
   (design notes, CPU time 1); every run goes on until its LO has settled rather than waiting a
   fixed 350-500 ns; the extracted cells keep the schematic's device count, their MIM units
   merged and floating nets removed (tools/pexmerge.py); KLU for the extracted netlists'
   factoring (CPU time 3); each run prints its simulated ns, time points and CPU, and .ci/run its
   CPU total. Covered by: the CI run's figures. Status: the clean-clone CI run of 0d3a104
   (2026-12-20 19:56 UTC, nothing else on the machine, the drawn bank extracted in every tank and
   channel run) took (running when this was written; the run of aff50d8 just before it took 235.2 CPU-minutes and 34 minutes on eight cores) (the first cut's 406;
   199.2-230.2 on the bank's schematic in the runs of 4b9a48c and ff67a74); in the run of aff50d8
   just before it each tank run took 743-999 CPU-s and each channel run 752-880 CPU-s, sixteen
   runs sharing the eight cores. Over the 200 CPU-minute bound (signoff/pending, ci-cpu) and one
   channel run over its 10 CPU-minutes (channel-cpu): the start-ups, held by four slow nodes
   together (CPU time 2), and the extracted bank's dearer time point are what is left. Status: open.

C7. The review table misstated three findings (process)
   Fix: this table, in one documentation folder (doc/), each status from a named run.
   Status: handled.

C8. The simulator read the LO about 1.8 MHz low (binding for lo_error and the tank rows)
   Fix: trapezoidal integration with a 4 ps step ceiling: 0.10-0.14 MHz from trap at reltol
   3e-6 at each corner, which itself lies about 0.05 MHz from its limit (design notes,
   channel 5). Covered by: scratch runs recorded in the design notes. Status: handled.

Crossed corners
---------------

Each block's shortest bench at the crossings that the specification's ranges allow beyond its
four corners (crossed/ramlmv_crossed.toml, `make crossed`), two mismatch samples each, outside
sign-off; the worst figure of each:

======================  ==================  ========================  ===================  ======================================  =========================
crossing                vgstab DM/CM (deg)  bias_settle_ns (row 150)  headroom mV (row 0)  channel: lo_error MHz, gain dB, s11 dB  tank: step MHz (row 3)
======================  ==================  ========================  ===================  ======================================  =========================
ss, 1.26 V, -20 C       74.6 / 78.6         0                         87.1                 0.98, 31.5, -13.0                       2.98
ff, 1.14 V, 85 C        68.6 / 69.9         0                         36.3                 0.85, 33.0, -17.4                       2.81
ff, 1.14 V, -20 C       66.3 / 73.2         0                         61.7                 0.76, 31.7, -20.0                       2.72
ss, bcs, 1.14 V, -20 C  61.8 / 78.7         0                         43.2                 0.78, 31.8, -22.8                       2.77
ff, wcs, 1.26 V, 85 C   78.8 / 62.4         0                         51.4                 0.61, 32.1, -11.1                       3.02 (missed, X3)
sf, 1.2 V, 27 C         71.2 / 75.9         0                         65.6                 1.05, 32.5, -18.6                       2.88
fs, 1.2 V, 27 C         71.7 / 74.3         0                         58.2                 0.60, 32.3, -16.2                       2.93
======================  ==================  ========================  ===================  ======================================  =========================

The run: `make crossed JOBS=3` (every bench: vgstab, startup, headroom, tank, channel) on a
clean clone of fa94bb9, 2026-12-20 15:59-18:20 UTC, two samples each, the lmv cell extracted and
the bank's schematic (the varactor of 10 um, the VM rail with its 0.2 pF and 40 um decoupling,
fixed MIMs of 22.15 um; the drawn bank landed after this run and the crossed runs were not
repeated on it). Every channel row is met at every crossing (lo_error at most 1.05 MHz,
conv_gain at least 31.5 dB, s11 at most -11.1 dB, osc_settle at most 114 ns, power at most
4.23 mW, largest device voltage at most 1.33 V), the worst of the two samples in the table; the
tank rows judged at every corner are met except tank_step at ff, wcs, 1.26 V, 85 C on one sample
(X3); vtune_range 2.64-4.73 MHz, device voltage over the codes at most 1.37 V, the amplifier's
margins at least 61.8 deg (DM) and 62.4 deg (CM). The first crossed runs (clean clone of 9b387eb,
10:34-12:30 UTC, the 8 um varactor and the first VM rail) gave the same picture: tank_step 3.04
MHz at that crossing, lo_error at most 0.89 MHz. With the amplifier's low-noise first stage (design notes,
virtual-ground amplifier 15-20), vgstab alone at the seven crossings on the cell of f66cfd7, nominal
sample, the load range from 60 ohm (/work/runs/vgamp/v10_crossed, 2026-12-21 15:54 UTC): DM
63.9-73.4 deg, CM 77.0-84.3 deg, DC gain 51.5-55.8 dB; the other benches were not rerun there.

X1. The amplifier's differential margin at slow transistors with fast passives, cold
   Failing case: vgstab at ss, 1.14 V, -20 C, rppd and MIM at bcs: 54.5-55.0 deg against the
   55 deg row (make crossed, 2026-12-20). Cause: rsil, rppd and MIM at their low ends move the
   feedback network's zero (21 to 34 MHz) and the Miller zero (about 200 to 300 MHz) up and the
   crossover from 46 to 61 MHz. Fix: Rz from 0.95 to 1.59 kOhm and Cc 1.7% smaller (design
   notes, virtual-ground amplifier 14): 61.8-62.4 deg there (make crossed) and 69.6-73.7 deg at
   the locked corners. Kept as the project's row vg_phase_margin_x_ss_bcs_cold on a corner of
   its own in signoff/ramlmv.toml. Status: mended; the row is met at 63.9 deg with the amplifier's
   low-noise first stage (clean-clone CI run of 3020411, 2026-12-21 22:47 UTC; design notes, virtual-ground amplifier 20).

X2. The amplifier's input pair while the IF nodes' mean is 0.2 V up, at the fast corners
   Seen: vgstab's pair_osc_sat_mv -16.8 to -3.4 mV at ff, 1.14 V, 85 C and -3.0 mV at ff_hot,
   85 C (the pair enters triode by a few mV in that stand-in case; make crossed and signoff sim
   of vgstab, 2026-12-20, before the amplifier's Rz change). No row rests on it; the
   channel bench's tail_margin_mv and gain show the oscillating case. Status: recorded. With the
   amplifier's low-noise first stage: +13.4 mV at ff_hot, 85 C (clean-clone CI run of 3020411, 2026-12-21 22:47 UTC) and -2.3 mV at ff, 1.14 V,
   85 C (f66cfd7, vgstab alone, nominal sample, 2026-12-21 15:54-16:01 UTC).

X3. The largest LO step with slow MIMs at the hot, fast, high-supply crossing
   Failing case: tank bench at ff, wcs passives, 1.26 V, 85 C: tank_step 3.00-3.04 MHz against
   3 MHz (make crossed on 9b387eb, 2026-12-20, two samples); 2.95-3.02 MHz in the run of fa94bb9. Cause, as at ss_hot (design notes, bank 21):
   at wcs the bank's MIM LSB reads 10% larger (6.21-6.23 fF against 5.68 at tt) while C0 grows
   only 4% (the lmv cell's share does not follow the MIM corner), so the step at the top of the
   range is 4-6% over tt's 2.85-2.91 MHz (clean-clone CI run of a7fdb65). Status: listed with the row tank_step in
   signoff/pending (three attempts recorded there), not mended.

X4. Amplitude over the architecture's 0.6 V at slow transistors with fast passives, cold
   Seen: the channel's long run at ss, bcs, 1.14 V, -20 C: 0.64-0.65 V per side (make crossed on
   9b387eb, 2026-12-20), 0.60-0.63 V in the run of fa94bb9; the largest device voltage there is
   1.29-1.35 V, under the 1.6 V row, and every channel row is met. Status: recorded; no row rests on the amplitude budget itself.

Findings of the review of the drawn cells
-----------------------------------------

D1-D6 of "Review of the drawn cells" (lmv and bank extracted, held on 67bf458).

D1. The sign-off netlist leaves out a large part of the devices' capacitance (binding for the tank rows, lo_error and the trim)
   Fix: fingers merged as m copies of one finger, equal to Magic's netlist;
   bank re-centred on it (design notes, lmv layout 10, bank layout 14). Status: handled, CI run of
   3020411: pex_agreement 0.0%, lo_error 0.19-0.78 MHz, lo_error_x_ss_hv_cold 0.59-0.77 MHz.

D2. The IF-node capacitance row measures a third of the node (binding for model_agreement)
   Failing case: lmv_cpar simulates the lmv cell alone (271-280 fF), while the assembled IF node
   (extracted lmv, the top cell's wires, vgamp with Cf into its loaded outputs) carries 845 fF at
   f_LO and 1568 fF at 2 f_LO at tt. Fix: the model reads the assembled node at both frequencies in
   every run (benches/model_node.sp; printed as c_par_lo_ff and c_par_2lo_ff) and uses the 2 f_LO
   figure in the switched-capacitor loss (Appendix I). Equation 13 with the assembled node's f_LO
   figure read the gain 2.0-3.0 dB under the channel's; 500 fF added to ground on each IF node
   cost the channel 2.58 dB at tt, as equation 13 predicts for about 263 fF, not for 845 fF
   (design notes, model 1). So equation 13 takes the cell's side of the node (lmv_cpar at the
   channel's bias plus the top cell's wire); the row c_par_ifp stays as it is, with its attempts.
   Covered by: the channel's gain_model_error_db at every corner and sample; the model bench.
   Status: met in the clean-clone CI run of deaa39a (2026-12-21, started 04:04 UTC): |model - channel| 0.15-1.42 dB over the four corners and two
   samples (the model 1.07 dB under the channel at ff_hot, 1.42 dB over it at ss_hot, sample 2).

D3. The LO's spread between mismatch samples, probably from M0's current (binding for tank_step)
   Failing case: M0 a 12:1 copy of three minimum-length fingers (about 4% of its current in
   mismatch), the two samples 10.6 MHz apart at code 0 at tt, so the range is centred with that
   guard band (range ratio 1.188-1.190 against 1.174). Fix: none in this tree yet (M0's current
   matched at its source, the range re-centred). Status: open (signoff/pending, lo-spread; and
   tank_step).

D4. The tank bench's settling test lets a slow tail through, in the passing direction of vtune_range (binding for vtune_range)
   Failing case: after 127 -> 63 the LO creeps up about 0.85 MHz with a time constant near
   100 ns; the halves test passes with about 90 kHz of it left, so the VTUNE = 0.2 V shift reads
   about 0.08 MHz high against vtune_range's 2.04 MHz at ss_cold. Fix: none in this tree yet (the
   VTUNE steps bracketed by a second vdd/2 reading). Status: open (signoff/pending,
   tank-vtune-reference).

D5. The phase-noise plan left out the LO's pushing by M0's current noise (stretch row phase_noise)
   Fix: the model carries it: K_I from two short oscillator runs at M0 currents 2% apart
   (benches/model_osc.sp) and M0's current noise at 1 MHz from .noise of M0 with R_b and the bias
   (benches/model_input.sp), L = K_I^2 S_i / (2 df^2), summed with Leeson's term. Covered by: the
   model bench at every corner (pn_push_dbc_hz, pn_leeson_dbc_hz, pn_1mhz_dbc_hz). Status:
   printed in the clean-clone CI run of deaa39a (2026-12-21, started 04:04 UTC): pushing -97.5 to -94.4 dBc/Hz (K_I -46.6 to -52.4 MHz/mA; M0's current
   noise about 0.46 nA/rtHz at 1 MHz at tt, most of it the bias cell's PMOS mirrors' flicker
   through R_b) against Leeson's -130.5 to -128.2 dBc/Hz: the stretch row phase_noise is missed
   and listed (signoff/pending, phase-noise-stretch); no filter on VB0 is built.

D6. The device-voltage rows leave out the kit's bounds to the bulk (open item, the project's rows)
   Failing case: the benches' vmax_bulk_v, 1.66-1.86 V in the channel and 1.71-1.90 V in the tank
   bench at every corner (CI of 67bf458), against the kit's VGB, VDB and VSB bounds of 1.6 V:
   M1-M2's drains and gates on the tank at VDD + A, bulk at VSS. Fix in this tree: the README and
   the datasheet state the bulk figures beside the other three bounds; the rows for the bulk
   bounds are not written yet. Status: open (signoff/pending, device-voltage-bulk); in
   the clean-clone CI run of deaa39a (2026-12-21, started 04:04 UTC): channel 1.66-1.86 V, tank bench 1.71-1.90 V, M1 (lmv.xm1, |Vsb| and
   the tank-side terminals) the largest at ff_hot.

Findings since the review of the drawn cells
--------------------------------------------

N1. The model's R_LMV was an upper bound, not the commutating cell's (binding, noise_figure)
   Fix: R_LMV measured; Rs in series with Cf; model_vg on the channel's mismatch (design notes,
   model 7-13, virtual-ground amplifier 15-25). Status: met (CI of cde78c0, 6.06-7.53 dB).
