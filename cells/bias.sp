* bias: the LMV core's bias. A constant-gm (beta-multiplier) reference with an rppd resistor and a
* threshold-referenced current are summed into one line PO, which every replica and the amplifier's
* unit mirror. PG and NG, the reference's gate lines, are shared with the start-up cell. Bias and
* start-up draw 0.22-0.31 mA over the corners at -20 and 85 C. Sizes cite the gm/ID tables
* (W = 10 um, |Vds| = 0.6 V) as "gmid CORNER DEV L=.. gm/ID=.."; junction areas are left to the kit.

.subckt bias VB0 VB3 VBN PG NG VDD VSS

* beta-multiplier reference: gm(MN1) = 2 (1 - 1/sqrt(K)) / R_S = 1 / R_S with K = 4
* MN1: 2 um / 1 um; at 20.8 uA it runs 10.4 uA/um, gmid tt nmos L=1.0 gm/ID=7.6 (strong inversion,
* where the square law behind 1/R_S holds; L = 1 um for output resistance: gm/gds 32)
XMN1 NG NG VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MN2: K = 4 fingers of MN1's unit (not m=, so that each finger draws its own mismatch)
XMN2 PG NG RS VSS sg13_lv_nmos w=8u l=1u ng=4
* R_S: 1/gm(MN1) = 1/(7.6 x 20.8 uA) = 6.3 kOhm; rppd 23.3 squares (about 264 ohm/sq). The
* reference runs 15.2 / 22.4 / 23.2 / 34.2 uA at ss_cold / tt / ss_hot / ff_hot (.op, MP2).
* V(RS) is the reference's current read-out for the start-up and stability benches, which hold a
* copy of this resistor: keep them alike.
XRS RS VSS VSS rppd w=1u l=23.3u
* PMOS unit (every mirror device below is a whole number of it, or a stated ratio): W = 28 um,
* L = 0.5 um, 4 fingers; gmid tt pmos L=0.5 gm/ID=16: 0.755 uA/um, so 27.6 um for 20.8 uA;
* vdsat 0.14 V, so the VB3 feed still saturates with the 0.17 V that VB3 leaves it at ss_cold.
XMP2 PG PG VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
XMP1 NG PG VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
* wire loads of the gate lines (about 80 um each across the block)
XWPG PG VSS cparasitic c=10f
XWNG NG VSS cparasitic c=10f

* the output line PO: u = (constant-gm share through MNC) + V_A / R_A (through MB), about 30% and
* 70% at tt. The constant-gm current rises with temperature and at the fast resistor corner; V_A,
* the gate voltage of a wide NMOS near weak inversion, falls with temperature and is higher at the
* slow corner. So M0, whose current sets the LO amplitude, holds the tank at 0.53-0.58 V per side
* (design notes, bias 7 and 8). u is one PMOS unit of PO; one M1/M3 finger at the balanced point
* carries I_M0 / 96, about 0.7 u.
* MNC: a quarter of MN1's unit on NG: 0.26 of the reference's current (3.4 / 5.8 / 5.5 / 9.7 uA)
XMNC PO NG VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
* MPA: a quarter of a PMOS unit from PG, about 5.7 uA at tt, into MA
XMPA B PG VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1
* MA: 10 um / 1 um in 2 fingers at 0.57 uA/um (tt), near weak inversion (gm/ID 28 / 21 / 18 / 16
* at the four corners, .op): V_A = 0.31 / 0.25 / 0.25 / 0.20 V. Its feed follows the reference,
* which moves V_A only by n UT ln(ratio), about 15 mV over the corners.
XMA B A VSS VSS sg13_lv_nmos w=10u l=1u ng=2
* MB: follower that closes MA's loop (B = A + Vgs(MB)) and carries V_A / R_A into PO
* (13.5 uA at tt); B sits at 0.48-0.78 V, so MPA keeps over 0.35 V at ss_cold. The loop
* (gm(MA) r_o at B, then MB's follower into R_A) has no compensation capacitor: on the start-up
* bench's fast ramp at ff_hot, B moves under 0.1 mV after 110 ns (a transient of its circuit).
XMB PO B A VSS sg13_lv_nmos w=4u l=0.5u ng=1
* R_A: 72 squares rppd, 18.7 kOhm at tt: V_A / R_A = 15.1 / 13.5 / 12.3 / 11.7 uA
XRA A VSS VSS rppd w=1u l=72u
* MPO: the PO diode, one PMOS unit
XMPO PO PO VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
XWPO PO VSS cparasitic c=10f

* VBN: 20 uA at tt (18.8 / 20.0 / 18.2 / 22.5 uA over the corners) for the amplifier's
* mirrors: one PMOS unit of PO into a 2 um / 1 um diode, the amplifier's unit device
XMPN VBN PO VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
XMNB VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* VB3: stack replica of M1 and M3 (one finger each, at u; their Vgs error, about 10 mV, is common to
* M1R and M3R and cancels in X)
* M1R: an M1 finger, gate and drain at VDD like M1 on the tank's DC, body at VSS: its source VSR
* is V_S = VDD - Vgs1 (gmid tt nmos L=0.13 at 5.2 uA/um: gm/ID 15.9, plus body effect)
XM1R VDD VDD VSR VSS sg13_lv_nmos w=4u l=0.13u ng=1
* R3: drops Vdsat3 + 50 mV (and margin) from V_S to the replica's X. 32 squares (8.4 kOhm at tt);
* M3's Vds - Vdsat at the balanced point comes out 76 / 70 / 52 / 62 mV (.op of the whole channel
* at ss_cold / tt / ss_hot / ff_hot; the headroom deck's 76 mV at ss_cold). The replicas run at u
* against the core's 0.7 u, which moves M1R's and M3R's Vgs alike, so X - V_S keeps u R3. The
* diode M3R (Vds = Vgs, about 0.55 V) sits about 0.05 V lower than M3 (Vds about 0.25 V) through
* DIBL: R3 includes it.
XR3 VSR XR VSS rppd w=1u l=32u
* M3R: an M3 finger as a diode on u from its own PMOS unit: VB3 = X + Vgs3 (Vsb = X, as M3's)
XM3R VB3 VB3 XR VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMP3 VB3 PO VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
* MS3: sinks M1R's and M3R's u each from XR: two fingers of the VBN unit (vdsat 0.23 V at tt under
* X of 0.35-0.55 V)
XMS3 XR VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* VB0: stack replica of M0 under M3, drain held at X (not a diode: M0 runs at Vds = X)
* MC: 8 M3 fingers with the gate on VB3; at M0R's current each carries about 0.7 u, as M3 does
* (a twelfth of M0's current over 8 of M3's 96 fingers), so its source Y sits at X (20 mV above
* at ss_cold, .op)
XMC D VB3 Y VSS sg13_lv_nmos w=32u l=0.13u ng=8
* M0R: 3 M0 fingers, a twelfth of M0 (114 uA at tt, 9.5 uA/um, gm/ID 13 at tt, .op): M0's
* density
XM0R Y VB0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
* MP0: 6.75 PMOS units (27 fingers of the unit's 7 um) into D, 126 uA at tt: the stack's 114 uA
* and MQ-MZ's 11 uA. This ratio sets M0's level: 1.31 mA at tt at the balanced point (1.21-1.52
* mA over the corners), 1.40-1.67 mA while oscillating, where the amplitude stays at 0.53-0.58 V
* per side (benches/lmv_bias.sp). 30 fingers gave 0.59-0.60 V at ss_cold, tt and ff_hot.
XMP0 D PO VDD VDD sg13_lv_pmos w=189u l=0.5u ng=27
* MQ: a PMOS follower from D that takes the current the stack does not, into MZ. Its gate on the
* replica's X sets D = X + Vsg(MQ), about 0.9 V at every corner: MC keeps Vsg(MQ) (0.3-0.5 V) over
* its vdsat of 0.15 V and MP0 keeps 0.2-0.35 V. A PMOS unit at about 0.7 u.
XMQ VB0 XR D VDD sg13_lv_pmos w=28u l=0.5u ng=4
* MZ: diode of 1/8 of M0R's width (1.5 um against 12 um), so it takes about a ninth of MP0's
* current at VB0 and M0R the rest; the loop VB0 -> M0R -> MC -> D -> MQ -> VB0 has a gain of 8
* (gm(M0R)/gm(MZ)) and holds VB0 at about 0.5 kOhm against the G0 network's R_b and C_b.
XMZ VB0 VB0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XWD D VSS cparasitic c=5f
.ends bias
