* bank: the LO tank's 7-bit binary capacitor bank, its fixed centring MIM and the PLL varactor.
* Ports: TP TN (tank nodes, DC at VDD through the tank inductors) VTUNE (PLL control)
*        D0..D6 (code, D6 MSB, 0 V or VDD) VDD VSS
*
* Each bit is a differential MIM-switch-MIM from TP to TN: MIMs from TP to node Ak and from TN
* to node Bk, one NMOS switch (one multi-finger device) from Ak to Bk. Switch on: Ak and Bk are
* a differential virtual ground and each side sees the bit's MIM Cu. Switch off: each side sees
* Cu in series with the node's capacitance to ground Cn. Weight per side W = s Cu, with
* s = Cu / (Cu + Cn) the share of the tank's swing that the off node follows.
*
* Device voltages (ramlmv architecture, Budgets, "amplitude"; design review C1). The tank nodes
* run from VDD - 0.8 A to VDD + 1.2 A (fundamental A per side plus 0.2 A of common mode at
* 2 f_LO), designed for A up to 0.65 V: 0.74-2.04 V at ff_hot. No MOS terminal and no n-well
* touches a tank node: only MIMs do. Each off node sits at a mid level VM (0.72-0.77 V over
* the corners) and swings s x (-0.8 A .. +1.2 A) about it, so the off switch (gate at 0 V)
* sees at most about VM + 0.68 V across its gate and its junctions stay reverse-biased; each
* on node sits at 0 V (gate at VDD). benches/bank_swing.sp drives the bank at A = 0.65 V and
* reads every MOS: largest |Vgs|, |Vgd|, |Vds|, |Vgb| 1.37-1.44 V over the four corners and
* codes 0, 85 and 127 (bound 1.6 V; the first cut: 1.92-2.04 V, on its bias PMOS).
*
* Off-node bias: per bit a node Nk, driven to VM (bit off: PMOS from the VM rail, gate on Dk)
* or to 0 V (bit on: NMOS to VSS, gate on Dk), and one rhigh resistor Rk from Nk to Ak and one
* to Bk. These devices sit on DC nodes; only the resistors see the swing. Nk is a differential
* virtual ground, so each off node swings s A across its resistor: the bias loses, per side and
* referred to the tank node, s^2 / Rk = W / tau with tau = Rk (Cu + Cn) the node's settling
* time constant. So every bit has the same tau (about 5 ns at tt, 7.4 ns at ss_cold, 3.6 ns at
* ff_hot; benches/bank_ac.sp), and the off-state loss is proportional to each bit's weight: the
* channel turns tank loss into capacitance (bank notes 6 and 7), so a loss out of proportion
* would show as DNL. The on switch's loss omega^2 Cu^2 Ron / 2 is made proportional to weight too
* (switch widths below). Net loss change per fF of weight when a bit turns on, g_bitK_us over
* c_bitK_ff in benches/bank_ac.sp: -0.107 to -0.115 uS/fF over the seven bits at tt, -0.267
* to -0.280 at ff_hot, -0.006 to -0.014 at ss_cold. The cost: at code 0 the bank loses about
* 211 uS per side at tt (4.7 kOhm), 159 uS at ss_cold and 303 uS at ff_hot, against the tank's
* own 1.56 mS (the first cut: 23 uS); about 118 uS at code 127 (the on switches), as before.
*
* Resistor material: rhigh (1360 ohm/sq) and not rppd. A poly resistor is an RC line to the
* substrate (about 95 aF per um at w = 0.5 um, the kit's ca and cp); above omega R C of about
* 1 it no longer looks like a resistor at 1.57 GHz but like a line of fixed admittance, about
* 13 uS for rhigh and 30 uS for rppd at w = 0.5 um, however long it is. With tau 5 ns bits 0-3
* would need 70-450 kOhm: 9-20 uS of loss each, out of all proportion to their weight. rhigh
* carries 5 times less capacitance per ohm than rppd, so every Rk here is at most 40 kOhm
* (omega R C at most 0.5, where the kit's lumped model holds); the price is rhigh's spread
* (+-25% at the res corners, -2300 ppm/K), which sets the tau window above.
* Bits 0-3: with so small a Cu, 40 kOhm needs a node of about 100 fF, so each of their nodes
* carries a pad MIM to VSS (bottom plate on VSS) and a larger Cu (s 0.26-0.71 instead of 0.85):
* same weight, same tau, a resistor short enough to be a resistor. Their switches are sized for
* an on-state loss in proportion to weight at that Cu (all four at about 24 ohm on the schematic;
* drawn, bits 4 and 5 carry pads too and every switch is re-set: see "Drawn" below).
*
* VM rail: a flipped voltage follower, VM = VIN + |Vgs(M1)|: M1 senses VM at its source, its
* drain X (R_B to VSS) drives M2's gate through the level-shifting follower M3, and M2 sources
* the charge of the bit nodes that turn off (several hundred uA for a step 127 -> 0). VM
* follows the PMOS threshold, which is what each bit's PMOS from the rail needs to conduct
* (gate at 0 V, source at VM), and stays in 0.72-0.77 V. About 2.7 pF of MOS capacitance with 300
* ohm in series (a zero that steadies the loop) holds VM through the first nanoseconds of a
* code step. 0.2 pF of MIM from VIN to VSS steadies the loop (bank note 23): M1's gate
* capacitance to VM against the divider's 36 kOhm let M1's gate follow its source near the
* loop's crossover, and the rail rang (phase margin 57-67 deg over the corners without it, 82-95
* with it; benches/bank_vm.sp). Supply current of the bank 19-59 uA (ss_cold to ff_hot), all of
* it the rail's and the VG0 divider's; the bit bias draws none.
*
* Wells: no n-well sits on a tank node. The varactor's well is on VDD; the rail's PMOS wells on
* VDD, VM (M1 and the bits' PMOS) and G2 (M3): DC nodes whose junctions to the substrate load
* only the rail. So no well junction belongs in the tank's capacitance (design review C3); the
* first cut's bias PMOS wells on TP/TN, seven per side, are gone.
*
* Bit weights and scale: the small bits' switch and resistor capacitances do not scale with
* weight, so each bit's MIMs end in one trim MIM per side. With this bias the channel reads the
* bank's own weights (the first cut's trims undid what its bias PMOS did at the tank's peaks:
* bank note 16), so the trims, the unit and the fixed MIM were set on the tank bench at tt:
* unit MIM 7.39 fF, the bank's own LSB 6.36 fF and C0 743 fF per side (benches/bank_ac.sp at
* tt), which the tank bench reads as 5.61 fF and 1728-1742 fF; the bank's own DNL at the
* carries -0.011, -0.032, -0.043, -0.037, -0.075, -0.162 LSB (bit 0 at 1.03 LSB), offsets the
* channel adds back (tank bench DNL -0.017 to +0.061 below the MSB, -0.09 to +0.07 at 63-64).
* The channel reads 0.88 of the bank's capacitance steps (the LMV cell's effective capacitance
* falls with the LO frequency).
* Drawn (layout/bank.py), second cut: the extracted bank adds to every bit node 30-43 fF of wiring to
* VSS (buses, their VSS shields, the switch feeds), 6-43 fF across each switch (Cn grows by twice
* that) and 6-55 fF to its tank node (the TopMetal1 sheet over the plates). So every size below
* the unit was re-set on the extracted bank alone (benches/bank_ac.sp at tt) for the same three
* rules as the schematic: the schematic's weights (C0 963.5 fF, LSB 6.36 fF, DNL -0.01 to -0.06
* below the MSB), one tau (4.94-4.98 ns) and one net loss change per fF of weight (-0.029 to
* -0.036 uS/fF; the schematic's -0.11 needs on switches about twice as wide, since the wiring
* raises each bit's Cu / s). Per bit: the pad MIM sets Cn, the trim the weight, Rk the tau and the
* switch the on-state loss. Bits 4 and 5 carry pad MIMs too: their nodes had the most fixed wiring
* per fF of plate, so their weights grew faster with the MIM's corner spread than the MSB's (the
* bank alone's DNL at 63-64 was -0.53 LSB at ss_cold); with the pads it is -0.32 to +0.29 over
* the corners (design notes, bank layout 3). Only capacitance is extracted: the wiring's
* resistance in series with each switch (about 0.2 of Ron for bits 0-2, 0.5-0.8 for bits 4-6, an
* estimate from the drawn geometry) is not in any simulation (bank layout 7).
* Third cut: the bits interacted. Two bit nodes coupled by C on one side give about 2 C s_j s_k
* less capacitance with both bits on than the two one-hot weights add up to, so each carry
* 2^K - 1 -> 2^K lost every such pair below K (+1.80 LSB at 63-64 in the bank's totals, the tank's
* largest step 5.6 MHz). The layout now keeps neighbouring bits' nodes apart (shields on the tank
* node between rows of different bits, VSS shields between the trims and between the slices, no
* two neighbouring bits' pads side by side, narrow crossings where a line passes another bit's
* bus): the same-side couplings between neighbouring bits are 0.3-1.3 fF instead of 2.6-6.9 fF,
* the interaction at 63-64 about 0.55 LSB instead of 1.8, and the trims, switches, Rk and the
* fixed MIM were re-set on the totals (bank_ac.dnl_carry_K: -0.06 to +0.02 LSB at tt; tau
* 4.93-5.00 ns; g/c -0.028 to -0.032 uS/fF; design notes, bank layout 8-10).

* MOS junction areas: as/ad/ps/pd are left at 0, so the kit computes them from w and ng.
* The switches and the bits' rail devices work in triode, where the saturation gm/ID tables do
* not apply: switch from an AC run of the kit device at Vgs = 1.2 V (Ron x W = 630 ohm um),
* the bits' rail devices from the settling transient of benches/bank_ac.sp.
* Varactor: VTUNE up pushes the PMOS channels deeper into inversion, so C rises and LO falls
* (LO against VTUNE is negative).

* unit MIM of the bit array: 7.71 fF (2.215 um square, 1.5 fF/um2 plus 40 aF/um of edge). It
* was 2.167 um (7.39 fF) on the schematic with estimated parasitics; 2.215 um gives back the MSB's
* weight on the extracted bank, where each bit node carries 30-43 fF more (see the header).
* Top plate (PLUS, TopMetal1) on the tank node, bottom
* plate (MINUS, Metal5) on the bit node: in the layout one TopMetal1 sheet per tank node covers its
* whole half-array and the bit nodes run on Metal5 and Metal4 under it (the schematic first had
* the bottom plate on the tank side, which needs each unit's top plate routed out on TopMetal1,
* 1.64 um wide and spaced). The bottom plate's parasitic (about 1% of Cu) now adds to Cn, and
* comes from extraction, as do the plates' and wires' other parasitics.
.subckt bank_cu top bot VSS
XC top bot cap_cmim w=2.215u l=2.215u
.ends bank_cu

* trim MIM: one per bit and side, square of side w (see the bits below); drawn as the unit is.
* The trims are set on the extracted bank alone, for the schematic bank's own weights (each with
* its bit's pad, switch and Rk: see the header's "Drawn")
.subckt bank_ct top bot VSS w=2.02u
XC top bot cap_cmim w={w} l={w}
.ends bank_ct

* 2^j unit MIMs as two groups of 2^(j-1) (each unit a separate instance, as drawn)
.subckt bank_c2 top bot VSS
XA top bot VSS bank_cu
XB top bot VSS bank_cu
.ends bank_c2
.subckt bank_c4 top bot VSS
XA top bot VSS bank_c2
XB top bot VSS bank_c2
.ends bank_c4
.subckt bank_c8 top bot VSS
XA top bot VSS bank_c4
XB top bot VSS bank_c4
.ends bank_c8
.subckt bank_c16 top bot VSS
XA top bot VSS bank_c8
XB top bot VSS bank_c8
.ends bank_c16
.subckt bank_c32 top bot VSS
XA top bot VSS bank_c16
XB top bot VSS bank_c16
.ends bank_c32


.subckt bank TP TN VTUNE D0 D1 D2 D3 D4 D5 D6 VDD VSS

* ---- fixed MIM, the centring knob: 16.857 um square, 429 fF (third cut; 17.38 um, 456 fF, in
* the second). On the third cut's extraction the bank alone reads C0 985 fF with it (benches/
* bank_ac.sp at tt), 8.5 fF under the second cut's 993 fF: the second cut's tank run put code 0 at
* 1702.8-1710.8 MHz, and 8.5 fF less per side moves it to about 1711 MHz. The tank bench at tt on
* the third cut reads code 0 at 1706.4-1715.2 MHz and code 127 at 1435.6-1441.1 MHz (design
* notes, bank layout 11), so it stays. Before the drawing: 21.78 um on the schematic (C0 963.5
* fF; the drawn bank's wiring, plates and pads add about 290 fF per side at code 0), set first at
* 18.1 um (495 fF) on the tank bench at tt with the lmv schematic and the constant-gm bias: code 0
* at 1705-1712 MHz, C0 1728-1742 fF (budget 1.72-1.75 pF); at ff_hot code 0 at 1687-1693 MHz
* (bank notes 16, 17). The extracted lmv cell and the summed bias take about 220 fF from each tank
* node (the first cut's bank moved from 1718.6 to 1742.3 MHz at code 0 with 184 fF added: bank
* note 19). One plate from each tank node to VSS (bottom plate on VSS), not one plate between TP
* and TN: the tank's common mode at 2 f_LO sees it, which keeps the common-mode resonance with
* the 5 nH inductors well below 2 f_LO (bank note 9).
XCF1 TP VSS cap_cmim w=16.857u l=16.857u
XCF2 TN VSS cap_cmim w=16.857u l=16.857u

* ---- mid rail VM (flipped voltage follower, see the header). VIN = VDD / 4 from two rhigh
* resistors (64.8 um of rhigh, about 190 kOhm, 6 uA).
XRV1 VDD VIN VSS rhigh w=0.5u l=48.6u
XRV2 VIN VSS VSS rhigh w=0.5u l=16.2u
* VIN's capacitor: 0.2 pF MIM (11.5 um square), bottom plate on VSS. M1's gate capacitance to
* VM (its source and well: 64 fF at tt) against the divider's 36 kOhm was a pole near 70 MHz
* inside the loop (57 deg of margin at tt); with this MIM it is a pole-zero pair at 17 and 22
* MHz. Not larger: the bit nodes settle as fast as they do because VIN still follows VM for a
* few ns after a code step and lifts VM back (bank note 23). With the 60 um decoupling, 1 pF gave
* 95 deg but slowed the bit nodes to 9.5 ns at ss_cold and 6.9 ns at ff_hot, and 50 fF left 71
* deg at tt. A MIM, not a MOS: VIN at 0.29-0.32 V would hold an NMOS in depletion, and a PMOS to
* VDD would couple the supply in.
XCV VIN VSS cap_cmim w=11.5u l=11.5u
* M1: senses VM at its source; 22/0.5 um at about 18 uA at tt (0.8 uA/um: moderate inversion,
* gmid tt pmos L=0.5 gm/ID=15 gives 0.9 uA/um). Well on VM (no body effect), so VM = VIN + |Vgs|
* tracks the PMOS threshold of the bits' rail devices: VM 0.74 V at tt, 0.72-0.77 V over the
* corners.
XM1 X VIN VM VM sg13_lv_pmos w=22u l=0.5u ng=4
* R_B: M1's load, about 24 kOhm; X sits at 0.23-0.68 V, below VM (0.1 V below at ff_hot, where
* M1 is at the edge of saturation; with M2's gate on X directly, X would sit at VDD - |Vgs(M2)|,
* at or above VM).
XRB X VSS VSS rhigh w=0.5u l=8u
* M3: level shift from X up to M2's gate G2 (PMOS follower, well on its source); 12/1 um, the
* long channel for its low threshold: G2 falls to 0.55 V at ss_cold in a step 127 -> 0, so M2
* still sources 340 uA there (525 uA at tt). R_G: M3's bias from VDD, about 90 kOhm.
XM3 VSS X G2 G2 sg13_lv_pmos w=12u l=1u ng=2
XRG VDD G2 VSS rhigh w=0.5u l=30u
* M2: the rail's source, 100/0.13 um (20 fingers): sources the bit nodes' charge when bits turn
* off (0.13 um: the least gate capacitance for its current, G2 is the loop's inner node).
XM2 VM G2 VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
* decoupling: NMOS capacitor 40/10 um (about 2.7 pF in inversion at VM) behind 300 ohm of rppd:
* the series resistor's zero raises the loop's phase margin. 40 um and not the 60 um it had
* before VIN got its capacitor: the loop then lifts VM faster after a code step (bit nodes at
* ff_hot 3.7 ns, against 4.9 ns with 60 um) and keeps 82 deg at tt (bank note 23). The rail's
* output impedance is 0.38-0.86 kOhm at low frequency over the corners, rising at most 1.5x near
* 30 MHz (tt, every bit on: the pole-zero pair's, no ringing); it peaked 2x at 38 MHz and rang
* before (bank notes 15, 23).
XMC VSS VMC VSS VSS sg13_lv_nmos w=40u l=10u ng=8
XRC VM VMC VSS rppd w=2u l=2.3u

* bit 0: 2 units plus a trim MIM of 1.993 um per side (third cut; 1.656 um in the second, 2.085 um
* in the first drawing): Cu 28 fF with 6 fF of wiring to TP. Pad MIM 5.2 um (42 fF, 6.17 um in the
* first drawing: the drawn node carries 32 fF of wiring to VSS, so less pad gives the schematic's
* node of about 100 fF): Cn 88 fF, s = 0.24. The trim is 0.34 um larger than in the second cut: the
* VSS shields between the trims and the slices load the node a little more, so the trim gives
* back the weight (bank_ac at tt, third cut: 6.77 fF, 1.05 LSB of the totals). Switch 20 x 1.188 um
* (27 ohm; 18 fingers in the second cut): with Cu and s as drawn, 20 fingers give the on-state loss
* per fF of the other bits (g/c -0.032 uS/fF). Bias: Rk rhigh 0.5/12.14 um (about 33 kOhm, tau
* 5.00 ns at tt; 12.66 um before, for the node's new Cn); PMOS 4/0.13 um from VM (about 1.3 kOhm;
* both nodes of the bit charge through it), NMOS 1.5/0.13 um to VSS.
XC0A0 TP A0 VSS bank_c2
XC0AT TP A0 VSS bank_ct w=1.993u
XC0AP A0 VSS cap_cmim w=5.200u l=5.200u
XC0B0 TN B0 VSS bank_c2
XC0BT TN B0 VSS bank_ct w=1.993u
XC0BP B0 VSS cap_cmim w=5.200u l=5.200u
XS0  A0 D0 B0 VSS sg13_lv_nmos w=23.760u l=0.13u ng=20
XR0A N0 A0 VSS rhigh w=0.5u l=12.14u
XR0B N0 B0 VSS rhigh w=0.5u l=12.14u
XP0 N0 D0 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN0 N0 D0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 1: 4 units plus a trim MIM of 2.170 um (third cut; 1.619 um in the second, 2.175 um in the
* first drawing; Cu 44 fF), pad 5.05 um (39 fF, 5.55 um in the first drawing: wiring to VSS 41 fF):
* Cn 101 fF, s = 0.30. The trim grew for the weight that the added VSS shields took (as bit 0).
* Switch 24 fingers (22 ohm; as before, g/c -0.028 uS/fF). Rk 0.5/9.81 um (27 kOhm, tau 4.95 ns;
* 10.29 um before).
XC1A0 TP A1 VSS bank_c4
XC1AT TP A1 VSS bank_ct w=2.170u
XC1AP A1 VSS cap_cmim w=5.050u l=5.050u
XC1B0 TN B1 VSS bank_c4
XC1BT TN B1 VSS bank_ct w=2.170u
XC1BP B1 VSS cap_cmim w=5.050u l=5.050u
XS1  A1 D1 B1 VSS sg13_lv_nmos w=28.512u l=0.13u ng=24
XR1A N1 A1 VSS rhigh w=0.5u l=9.81u
XR1B N1 B1 VSS rhigh w=0.5u l=9.81u
XP1 N1 D1 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN1 N1 D1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 2: 5 units plus a trim MIM of 2.949 um (third cut; 2.562 um in the second, 3.64 um in the
* first drawing; Cu 60 fF), pad 2.6 um (11 fF, 4.63 um in the first drawing: wiring to VSS 39 fF;
* 2.6 um is the least that the pad's TopMetal1 exit leaves room for): Cn 76 fF, s = 0.44. The
* trim grew for the weight that the added VSS shields took. Switch 23 fingers (23 ohm; 21 before:
* g/c -0.031 uS/fF at the new Cu and s). Rk 0.5/11.04 um (30 kOhm, tau 4.95 ns; 12.15 um before).
XC2A0 TP A2 VSS bank_c4
XC2A1 TP A2 VSS bank_cu
XC2AT TP A2 VSS bank_ct w=2.949u
XC2AP A2 VSS cap_cmim w=2.600u l=2.600u
XC2B0 TN B2 VSS bank_c4
XC2B1 TN B2 VSS bank_cu
XC2BT TN B2 VSS bank_ct w=2.949u
XC2BP B2 VSS cap_cmim w=2.600u l=2.600u
XS2  A2 D2 B2 VSS sg13_lv_nmos w=27.324u l=0.13u ng=23
XR2A N2 A2 VSS rhigh w=0.5u l=11.04u
XR2B N2 B2 VSS rhigh w=0.5u l=11.04u
XP2 N2 D2 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN2 N2 D2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 3: 8 units plus a trim MIM of 3.508 um (third cut; 3.722 um in the second, 4.225 um in the
* first drawing; Cu 96 fF with 16 fF of wiring to TP, 7 fF of it the tank-node shields beside its
* row), pad 2.6 um (11 fF): Cn 82 fF, s = 0.54. The trim is smaller by what the row's shield adds
* to Cu. Switch 30 fingers (18 ohm; 28 before), so that its on-state loss per fF of weight matches
* the other bits at this Cu and s (g/c -0.032 uS/fF). Rk 0.5/8.42 um (23 kOhm, tau 4.95 ns; 8.98 um
* before).
XC3A0 TP A3 VSS bank_c8
XC3AT TP A3 VSS bank_ct w=3.508u
XC3AP A3 VSS cap_cmim w=2.600u l=2.600u
XC3B0 TN B3 VSS bank_c8
XC3BT TN B3 VSS bank_ct w=3.508u
XC3BP B3 VSS cap_cmim w=2.600u l=2.600u
XS3  A3 D3 B3 VSS sg13_lv_nmos w=35.640u l=0.13u ng=30
XR3A N3 A3 VSS rhigh w=0.5u l=8.42u
XR3B N3 B3 VSS rhigh w=0.5u l=8.42u
XP3 N3 D3 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN3 N3 D3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 4: 15 units plus a trim MIM of 5.195 um (third cut; 5.399 um in the second, 4.18 um in the
* first drawing) and a pad MIM of 4.7 um (34 fF) to VSS: the pad makes part of Cn a MIM, so the
* weight follows the MIM's corner spread as the MSB's does (without it the bank's DNL at 63-64
* moved -0.36 LSB from tt to ss_cold); Cu 187 fF with 30 fF of wiring to TP (15 fF of it the
* tank-node shields beside its two rows, so the trim is smaller), Cn 150 fF, s = 0.55. Switch
* 56 x 1.188 um (9.5 ohm; 52 before: the shields raised Cu, and the on-state loss per fF with it),
* two rows of 28. Rk rhigh 0.5/4.41 um (about 12 kOhm, tau 4.93 ns; 4.84 um before); PMOS
* 7/0.13 um, NMOS 2.5/0.13 um.
XC4A0 TP A4 VSS bank_cu
XC4A1 TP A4 VSS bank_c2
XC4A2 TP A4 VSS bank_c4
XC4A3 TP A4 VSS bank_c8
XC4AT TP A4 VSS bank_ct w=5.195u
XC4AP A4 VSS cap_cmim w=4.700u l=4.700u
XC4B0 TN B4 VSS bank_cu
XC4B1 TN B4 VSS bank_c2
XC4B2 TN B4 VSS bank_c4
XC4B3 TN B4 VSS bank_c8
XC4BT TN B4 VSS bank_ct w=5.195u
XC4BP B4 VSS cap_cmim w=4.700u l=4.700u
XS4  A4 D4 B4 VSS sg13_lv_nmos w=66.528u l=0.13u ng=56
XR4A N4 A4 VSS rhigh w=0.5u l=4.41u
XR4B N4 B4 VSS rhigh w=0.5u l=4.41u
XP4 N4 D4 VM VM sg13_lv_pmos w=7u l=0.13u ng=2
XN4 N4 D4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
* bit 5: 31 units plus a trim MIM of 5.911 um (third cut; 6.432 um in the second, 4.17 um in the
* first drawing) and a pad MIM of 6.2 um (59 fF), as bit 4; Cu 336 fF with 44 fF of wiring to TP
* (19 fF of it the tank-node shields beside its rows, nearer to them than to the MSB's rows: its
* trim has the room to give it back), Cn 213 fF, s = 0.61. Switch 92 x 1.188 um (5.8 ohm; 89
* before), two rows. Rk rhigh 0.5/2.70 um (about 7.3 kOhm, tau 4.95 ns; 2.76 um before); PMOS
* 14/0.13 um, NMOS 5/0.13 um.
XC5A0 TP A5 VSS bank_cu
XC5A1 TP A5 VSS bank_c2
XC5A2 TP A5 VSS bank_c4
XC5A3 TP A5 VSS bank_c8
XC5A4 TP A5 VSS bank_c16
XC5AT TP A5 VSS bank_ct w=5.911u
XC5AP A5 VSS cap_cmim w=6.200u l=6.200u
XC5B0 TN B5 VSS bank_cu
XC5B1 TN B5 VSS bank_c2
XC5B2 TN B5 VSS bank_c4
XC5B3 TN B5 VSS bank_c8
XC5B4 TN B5 VSS bank_c16
XC5BT TN B5 VSS bank_ct w=5.911u
XC5BP B5 VSS cap_cmim w=6.200u l=6.200u
XS5  A5 D5 B5 VSS sg13_lv_nmos w=109.296u l=0.13u ng=92
XR5A N5 A5 VSS rhigh w=0.5u l=2.70u
XR5B N5 B5 VSS rhigh w=0.5u l=2.70u
XP5 N5 D5 VM VM sg13_lv_pmos w=14u l=0.13u ng=4
XN5 N5 D5 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
* bit 6: 61 units plus a trim MIM of 4.215 um (third cut: 63 units and 2.586 um in the second,
* 2.33 um in the first drawing). Two units fewer: with the couplings cut, the bits below the MSB
* lose less capacitance at code 63, and the MSB, which gained 8 fF from the shields beside its rows
* and the VSS wiring it lost, was 20 fF heavier than the carry 63-64 wants, more than its trim could
* give back. The trim sets the bank's DNL at the carry 63-64 from its totals to -0.01 LSB at tt
* (-0.02 at ss_cold, ss_hot and ff_hot: bank_ac.dnl_carry_6, design notes, bank layout 10).
* Cu 552 fF with 55 fF of wiring to TP, Cn 192 fF, s = 0.74. Switch 125 x 1.188 um (4.2 ohm; 127
* before: g/c -0.030 uS/fF), three rows of 41-42. Rk rhigh 1/4.47 um (about 6 kOhm, tau 4.96 ns;
* 4.41 um before); PMOS 26/0.13 um (about 0.2 kOhm), NMOS 9/0.13 um.
XC6A0 TP A6 VSS bank_cu
XC6A2 TP A6 VSS bank_c4
XC6A3 TP A6 VSS bank_c8
XC6A4 TP A6 VSS bank_c16
XC6A5 TP A6 VSS bank_c32
XC6AT TP A6 VSS bank_ct w=4.215u
XC6B0 TN B6 VSS bank_cu
XC6B2 TN B6 VSS bank_c4
XC6B3 TN B6 VSS bank_c8
XC6B4 TN B6 VSS bank_c16
XC6B5 TN B6 VSS bank_c32
XC6BT TN B6 VSS bank_ct w=4.215u
XS6  A6 D6 B6 VSS sg13_lv_nmos w=148.500u l=0.13u ng=125
XR6A N6 A6 VSS rhigh w=1u l=4.47u
XR6B N6 B6 VSS rhigh w=1u l=4.47u
XP6 N6 D6 VM VM sg13_lv_pmos w=26u l=0.13u ng=8
XN6 N6 D6 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=4

* ---- varactor pair: AC-coupled sg13_lv_pmos in inversion. S/D on VTUNE (the pair's shared
* node is a differential virtual ground), n-well on VDD (no accumulation: the gate stays below
* the well), gate AC-coupled from the tank. The gate swings about 0.9 A around its DC VG0, so
* |Vgb| reaches VDD - VG0 + 0.72 A at the tank's trough: VG0 is VDD / 5 (it was VDD / 10, where
* |Vgb| reached about 1.56 V at ff_hot, A = 0.65 V), 1.37-1.44 V in benches/bank_swing.sp.
* The small-signal transition moves up with VG0 (inversion sets in near VTUNE = VG0 + |Vth|):
* at tt the small-signal C rises 26 fF from VTUNE 0.2 V to 1.0 V, most of it above 0.6 V; at
* the oscillation's amplitude the gate's swing spreads it over 0.2-1.0 V.
* PMOS 10 um x 0.5 um (5 fingers of 2 um, 5 um2): about 12-44 fF from depletion to inversion;
* L = 0.5 um keeps the channel resistance low (Q of the varactor well above the tank's 13). It
* was 8 um: at ss_cold the mid-rail VTUNE sits at the depleted foot of the C-V curve, and the
* LO moved only 1.85 MHz toward VTUNE = 0.2 V (bank notes 20, 22); 10 um scales both shifts by
* 1.25.
XMVP VTUNE GVP VTUNE VDD sg13_lv_pmos w=10u l=0.5u ng=5
XMVN VTUNE GVN VTUNE VDD sg13_lv_pmos w=10u l=0.5u ng=5
* coupling MIMs 0.25 pF (12.9 um square), about 5x the varactor's largest C; top plate (first
* terminal) on the varactor's gate, bottom plate on the tank node, where its plate parasitic
* is one more fixed capacitance and not a divider loss before the varactor (from extraction)
XCVP GVP TP cap_cmim w=12.9u l=12.9u
XCVN GVN TN cap_cmim w=12.9u l=12.9u
* gate DC to VG0 through 50 kOhm rppd (w 0.5 um, l 96.5 um: 193 squares): the gate node holds
* the coupling MIM's 0.25 pF and the varactor, so it settles with about 35 ns after a VTUNE step
* (tank bench at tt, design notes, CPU time 1), which sets the tank bench's VTUNE hold; loads
* each tank node by about 14 uS
XRVP GVP VG0 VSS rppd w=0.5u l=96.5u
XRVN GVN VG0 VSS rppd w=0.5u l=96.5u
* VG0 = VDD x 160 / 800 squares from an rppd divider: 42 kOhm + 166 kOhm, 5.8 uA at tt. VG0 is a
* differential virtual ground of the gate pair, so it needs no decoupling.
XRDB VG0 VSS VSS rppd w=0.5u l=80u
XRDT VDD VG0 VSS rppd w=0.5u l=320u

* The wiring's capacitance (tank sheets, bit buses, plates) comes from extraction of the drawn
* bank (layout/bank.py); the schematic's estimates (10 fF per tank node, 2 fF per coupling plate,
* 70 aF per unit plate) left with the layout.
.ends bank
