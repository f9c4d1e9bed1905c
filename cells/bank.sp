* bank: the LO tank's 7-bit capacitor bank, its fixed centring MIM and the PLL varactor.
* TP and TN sit at VDD through the tank inductors. D0..D6 (D6 MSB) are static, 0 V or VDD; a bit
* on adds its weight to each tank node. LO falls as VTUNE rises. Supply 19-59 uA (ss_cold to
* ff_hot), the VM rail's and the VG0 divider's. Simulate it extracted: the wiring's capacitance
* is not estimated here. Junction areas are left to the kit, which computes them from w and ng.

* unit MIM of the bit array: 2.26 um square, 8.02 fF (1.5 fF/um2 plus 40 aF/um of edge), set for
* the LSB of the totals (6.39 fF at tt) on the extraction with the devices' capacitance. Top plate on the tank node (one TopMetal1 sheet per side),
* bottom plate on the bit node, where its parasitic (about 1% of Cu) adds to Cn.
.subckt bank_cu top bot VSS
XC top bot cap_cmim w=2.26u l=2.26u
.ends bank_cu

* trim MIM, one per bit and side, square of side w, drawn as the unit is: sets the bit's weight,
* since the small bits' switch and resistor capacitances do not scale with weight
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

* fixed MIM, the centring knob: 9.7 um square, 143 fF, for a bank-alone C0 of 742 fF at tt (design
* notes, bank layout 14). Each side to VSS, not TP to TN: the 2 f_LO common mode sees it,
* which keeps the common-mode resonance with the 5 nH inductors well below 2 f_LO (bank 9).
XCF1 TP VSS cap_cmim w=9.700u l=9.700u
XCF2 TN VSS cap_cmim w=9.700u l=9.700u

* VM rail, a flipped voltage follower: VM = VIN + |Vgs(M1)| follows the PMOS threshold that each
* bit's rail PMOS needs to conduct, 0.72-0.77 V; loop VM -> M1 -> X -> M3 -> G2 -> M2 -> VM
* VIN = VDD / 4 from two rhigh resistors (64.8 um of rhigh, about 190 kOhm, 6 uA)
XRV1 VDD VIN VSS rhigh w=0.5u l=48.6u
XRV2 VIN VSS VSS rhigh w=0.5u l=16.2u
* VIN's 0.2 pF MIM (11.5 um square): M1's gate pole near 70 MHz becomes a pole-zero pair at 17 and
* 22 MHz; no larger, since VIN following VM for a few ns after a code step lifts VM back (design
* notes, bank 23). A MIM: an NMOS at 0.29-0.32 V would sit in depletion, a PMOS to VDD would couple
* the supply in.
XCV VIN VSS cap_cmim w=11.5u l=11.5u
* M1: senses VM at its source; 22/0.5 um at about 18 uA at tt, 0.8 uA/um, moderate inversion (gmid
* tt pmos L=0.5 gm/ID=15: 0.9 uA/um); well on VM, no body effect: VM 0.74 V at tt
XM1 X VIN VM VM sg13_lv_pmos w=22u l=0.5u ng=4
* R_B: M1's load, about 24 kOhm; X at 0.23-0.68 V, below VM (0.1 V below at ff_hot, where M1 is at
* the edge of saturation)
XRB X VSS VSS rhigh w=0.5u l=8u
* M3: PMOS follower, level shift from X up to G2 (well on its source), since with M2's gate on X, X
* would sit at or above VM. L = 1 um for its low threshold: G2 falls to 0.55 V at ss_cold in a step
* 127 -> 0, so M2 still sources 340 uA there (525 uA at tt). R_G: M3's bias from VDD, about 90 kOhm.
XM3 VSS X G2 G2 sg13_lv_pmos w=12u l=1u ng=2
XRG VDD G2 VSS rhigh w=0.5u l=30u
* M2: the rail's source, 100/0.13 um (20 fingers): several hundred uA into the bit nodes that turn
* off; L = 0.13 um for the least gate capacitance on G2, the loop's inner node
XM2 VM G2 VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
* decoupling: NMOS 40/10 um, about 2.7 pF in inversion at VM, holds VM through a code step's first
* ns; 300 ohm of rppd in series, a zero that steadies the loop: 82 deg at tt, |Z(VM)| 0.38-0.86 kOhm
* at low frequency, at most 1.5x near 30 MHz. 40 um, not 60: bit nodes at ff_hot 3.7 ns, not 4.9.
XMC VSS VMC VSS VSS sg13_lv_nmos w=40u l=10u ng=8
XRC VM VMC VSS rppd w=2u l=2.3u

* Bits: MIMs from TP to Ak and from TN to Bk, one NMOS switch from Ak to Bk; off, each side sees Cu
* in series with the node's Cn: weight W = s Cu, s = Cu / (Cu + Cn). Off nodes at VM, on nodes at
* 0 V, through Rk from Nk: only MIMs touch the tank nodes, every MOS stays under 1.6 V (design
* notes, bank 13). Per bit: one tau = Rk (Cu + Cn), so the bias loss W / tau keeps to weight; one
* on-state loss per fF (Ron x W = 630 ohm um at Vgs = 1.2 V, an AC run of the kit device); Rk rhigh
* (1360 ohm/sq) under 40 kOhm, padded where needed (bank 14); rail devices from bank_ac's settling.
* bit 0: 2 units and a 1.993 um trim: Cu 28 fF, 6 fF of it wiring to TP; 6.86 fF, 1.07 LSB of the
* totals at tt. Pad 5.2 um (42 fF; the node carries 32 fF of wiring to VSS): Cn 89 fF, s = 0.24.
XC0A0 TP A0 VSS bank_c2
XC0AT TP A0 VSS bank_ct w=1.993u
XC0AP A0 VSS cap_cmim w=5.200u l=5.200u
XC0B0 TN B0 VSS bank_c2
XC0BT TN B0 VSS bank_ct w=1.993u
XC0BP B0 VSS cap_cmim w=5.200u l=5.200u
* switch 20 x 1.188 um, 27 ohm (on-state loss per fF of weight, g/c, -0.015 uS/fF at tt)
XS0  A0 D0 B0 VSS sg13_lv_nmos w=23.760u l=0.13u ng=20
* Rk rhigh 0.5/12.14 um, about 33 kOhm: tau 5.21 ns at tt
XR0A N0 A0 VSS rhigh w=0.5u l=12.14u
XR0B N0 B0 VSS rhigh w=0.5u l=12.14u
* PMOS 4/0.13 um from VM (about 1.3 kOhm; both nodes charge through it), NMOS 1.5/0.13 um to VSS
XP0 N0 D0 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN0 N0 D0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 1: 4 units and a 2.088 um trim: Cu 45 fF. Pad 5.05 um (39 fF; wiring to VSS 41 fF): Cn 108 fF,
* s = 0.29.
XC1A0 TP A1 VSS bank_c4
XC1AT TP A1 VSS bank_ct w=2.088u
XC1AP A1 VSS cap_cmim w=5.050u l=5.050u
XC1B0 TN B1 VSS bank_c4
XC1BT TN B1 VSS bank_ct w=2.088u
XC1BP B1 VSS cap_cmim w=5.050u l=5.050u
* switch 24 fingers, 22 ohm (g/c -0.011 uS/fF)
XS1  A1 D1 B1 VSS sg13_lv_nmos w=28.512u l=0.13u ng=24
* Rk 0.5/9.81 um, 27 kOhm: tau 5.15 ns
XR1A N1 A1 VSS rhigh w=0.5u l=9.81u
XR1B N1 B1 VSS rhigh w=0.5u l=9.81u
* rail devices as bit 0
XP1 N1 D1 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN1 N1 D1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 2: 5 units and a 2.916 um trim: Cu 61 fF. Pad 2.6 um (11 fF; wiring to VSS 39 fF), the least
* that the pad's TopMetal1 exit leaves room for: Cn 82 fF, s = 0.43.
XC2A0 TP A2 VSS bank_c4
XC2A1 TP A2 VSS bank_cu
XC2AT TP A2 VSS bank_ct w=2.916u
XC2AP A2 VSS cap_cmim w=2.600u l=2.600u
XC2B0 TN B2 VSS bank_c4
XC2B1 TN B2 VSS bank_cu
XC2BT TN B2 VSS bank_ct w=2.916u
XC2BP B2 VSS cap_cmim w=2.600u l=2.600u
* switch 23 fingers, 23 ohm (g/c -0.012 uS/fF)
XS2  A2 D2 B2 VSS sg13_lv_nmos w=27.324u l=0.13u ng=23
* Rk 0.5/11.04 um, 30 kOhm: tau 5.20 ns
XR2A N2 A2 VSS rhigh w=0.5u l=11.04u
XR2B N2 B2 VSS rhigh w=0.5u l=11.04u
* rail devices as bit 0
XP2 N2 D2 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN2 N2 D2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 3: 8 units and a 3.487 um trim: Cu 99 fF with 16 fF of wiring to TP (7 fF of it the tank-node
* shields beside its row). Pad 2.6 um (11 fF): Cn 90 fF, s = 0.52.
XC3A0 TP A3 VSS bank_c8
XC3AT TP A3 VSS bank_ct w=3.487u
XC3AP A3 VSS cap_cmim w=2.600u l=2.600u
XC3B0 TN B3 VSS bank_c8
XC3BT TN B3 VSS bank_ct w=3.487u
XC3BP B3 VSS cap_cmim w=2.600u l=2.600u
* switch 30 fingers, 18 ohm (g/c -0.012 uS/fF)
XS3  A3 D3 B3 VSS sg13_lv_nmos w=35.640u l=0.13u ng=30
* Rk 0.5/8.42 um, 23 kOhm: tau 5.23 ns
XR3A N3 A3 VSS rhigh w=0.5u l=8.42u
XR3B N3 B3 VSS rhigh w=0.5u l=8.42u
* rail devices as bit 0
XP3 N3 D3 VM VM sg13_lv_pmos w=4u l=0.13u ng=2
XN3 N3 D3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* bit 4: 15 units and a 5.179 um trim: Cu 191 fF with 30 fF of wiring to TP (15 fF of it the
* tank-node shields beside its two rows). Pad 4.7 um (34 fF): part of Cn is a MIM, so the weight
* follows the MIM's corner spread as the MSB's does. Cn 163 fF, s = 0.54.
XC4A0 TP A4 VSS bank_cu
XC4A1 TP A4 VSS bank_c2
XC4A2 TP A4 VSS bank_c4
XC4A3 TP A4 VSS bank_c8
XC4AT TP A4 VSS bank_ct w=5.179u
XC4AP A4 VSS cap_cmim w=4.700u l=4.700u
XC4B0 TN B4 VSS bank_cu
XC4B1 TN B4 VSS bank_c2
XC4B2 TN B4 VSS bank_c4
XC4B3 TN B4 VSS bank_c8
XC4BT TN B4 VSS bank_ct w=5.179u
XC4BP B4 VSS cap_cmim w=4.700u l=4.700u
* switch 56 x 1.188 um, 9.5 ohm, two rows of 28
XS4  A4 D4 B4 VSS sg13_lv_nmos w=66.528u l=0.13u ng=56
* Rk rhigh 0.5/4.41 um, about 12 kOhm: tau 5.21 ns
XR4A N4 A4 VSS rhigh w=0.5u l=4.41u
XR4B N4 B4 VSS rhigh w=0.5u l=4.41u
* PMOS 7/0.13 um, NMOS 2.5/0.13 um
XP4 N4 D4 VM VM sg13_lv_pmos w=7u l=0.13u ng=2
XN4 N4 D4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
* bit 5: 31 units and a 5.868 um trim: Cu 345 fF with 44 fF of wiring to TP (19 fF of it the
* tank-node shields beside its rows). Pad 6.2 um (59 fF), as bit 4: Cn 235 fF, s = 0.60.
XC5A0 TP A5 VSS bank_cu
XC5A1 TP A5 VSS bank_c2
XC5A2 TP A5 VSS bank_c4
XC5A3 TP A5 VSS bank_c8
XC5A4 TP A5 VSS bank_c16
XC5AT TP A5 VSS bank_ct w=5.868u
XC5AP A5 VSS cap_cmim w=6.200u l=6.200u
XC5B0 TN B5 VSS bank_cu
XC5B1 TN B5 VSS bank_c2
XC5B2 TN B5 VSS bank_c4
XC5B3 TN B5 VSS bank_c8
XC5B4 TN B5 VSS bank_c16
XC5BT TN B5 VSS bank_ct w=5.868u
XC5BP B5 VSS cap_cmim w=6.200u l=6.200u
* switch 92 x 1.188 um, 5.8 ohm, two rows
XS5  A5 D5 B5 VSS sg13_lv_nmos w=109.296u l=0.13u ng=92
* Rk rhigh 0.5/2.70 um, about 7.3 kOhm: tau 5.25 ns
XR5A N5 A5 VSS rhigh w=0.5u l=2.70u
XR5B N5 B5 VSS rhigh w=0.5u l=2.70u
* PMOS 14/0.13 um, NMOS 5/0.13 um
XP5 N5 D5 VM VM sg13_lv_pmos w=14u l=0.13u ng=4
XN5 N5 D5 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
* bit 6: 61 units and a 3.993 um trim, which sets the bank's DNL at the carry 63-64 from its totals
* to -0.03 LSB at tt (-0.04 at ss_cold and ss_hot, -0.06 at ff_hot). Cu 569 fF with 55 fF of wiring
* to TP, Cn 221 fF, s = 0.72.
XC6A0 TP A6 VSS bank_cu
XC6A2 TP A6 VSS bank_c4
XC6A3 TP A6 VSS bank_c8
XC6A4 TP A6 VSS bank_c16
XC6A5 TP A6 VSS bank_c32
XC6AT TP A6 VSS bank_ct w=3.993u
XC6B0 TN B6 VSS bank_cu
XC6B2 TN B6 VSS bank_c4
XC6B3 TN B6 VSS bank_c8
XC6B4 TN B6 VSS bank_c16
XC6B5 TN B6 VSS bank_c32
XC6BT TN B6 VSS bank_ct w=3.993u
* switch 125 x 1.188 um, 4.2 ohm, three rows of 41-42 (g/c -0.005 uS/fF)
XS6  A6 D6 B6 VSS sg13_lv_nmos w=148.500u l=0.13u ng=125
* Rk rhigh 1/4.47 um, about 6 kOhm: tau 5.29 ns
XR6A N6 A6 VSS rhigh w=1u l=4.47u
XR6B N6 B6 VSS rhigh w=1u l=4.47u
* PMOS 26/0.13 um (about 0.2 kOhm), NMOS 9/0.13 um
XP6 N6 D6 VM VM sg13_lv_pmos w=26u l=0.13u ng=8
XN6 N6 D6 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=4

* varactor pair: sg13_lv_pmos in inversion, 12 um x 0.5 um (6 fingers of 2 um), about 14-53 fF;
* L = 0.5 um keeps its Q well above the tank's 13. S/D on VTUNE, a differential virtual ground;
* n-well on VDD, above the gate (no accumulation). Small-signal C at tt rises 36 fF from VTUNE
* 0.2 V to 1.0 V, most of it above 0.6 V; at amplitude the gate's swing spreads it over 0.2-1.0 V.
* 12 um, not 10: the LO's shift toward VTUNE 0.2 V at ss_cold is the smaller one, 2.45-2.50 MHz
* (design notes, bank layout 15).
XMVP VTUNE GVP VTUNE VDD sg13_lv_pmos w=12u l=0.5u ng=6
XMVN VTUNE GVN VTUNE VDD sg13_lv_pmos w=12u l=0.5u ng=6
* coupling MIMs 0.3 pF (14.1 um square), about 5.6x the varactor's largest C; top plate on the gate,
* bottom plate on the tank node, where its parasitic is fixed capacitance, not a divider loss
XCVP GVP TP cap_cmim w=14.1u l=14.1u
XCVN GVN TN cap_cmim w=14.1u l=14.1u
* gate DC from VG0 through 42 kOhm rppd (162 squares): about 35 ns with the coupling MIM and the
* varactor, which sets the tank bench's VTUNE hold; loads each tank node by about 17 uS
XRVP GVP VG0 VSS rppd w=0.5u l=81u
XRVN GVN VG0 VSS rppd w=0.5u l=81u
* VG0 = VDD / 5 (160 of 800 squares of rppd: 42 kOhm + 166 kOhm, 5.8 uA at tt). The gate swings
* about 0.9 A, so |Vgb| = VDD - VG0 + 0.72 A at the trough: 1.37-1.44 V at A = 0.65 V (bound 1.6 V).
* A differential virtual ground of the gate pair: no decoupling.
XRDB VG0 VSS VSS rppd w=0.5u l=80u
XRDT VDD VG0 VSS rppd w=0.5u l=320u
.ends bank
