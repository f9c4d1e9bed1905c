* bank: the LO tank's 7-bit binary capacitor bank, its fixed centring MIM and the PLL varactor.
* Ports: TP TN (tank nodes, DC at VDD through the tank inductors) VTUNE (PLL control)
*        D0..D6 (code, D6 MSB, 0 V or VDD) VDD VSS
*
* Each bit is a differential MIM-switch-MIM from TP to TN: MIMs from TP to node Ak and from TN
* to node Bk, one NMOS switch (one multi-finger device) from Ak to Bk. Switch on: Ak and Bk are
* a differential virtual ground and each side sees the bit's MIM Cu. Switch off: each side sees
* Cu in series with the off-node capacitance Cn. Weight per side Cu^2 / (Cu + Cn).
*
* Off-node bias (design review R6): a weak PMOS per bit node, gated by the bit's own code pin,
* from the tank node to the bit node (TP to Ak, TN to Bk), i.e. across the bit's own MIM. With
* the pin low it holds Ak and Bk at the tank's DC, VDD: the off switch sees Vgs = -VDD and its
* junctions stay reverse-biased through the swing. Across the MIM it carries only the small
* difference between the tank node and the bit node (Cn / (Cu + Cn), about 15%), so its loss
* is about (Cn / (Cu + Cn))^2 = 1/40 of that of a pull-up to VDD with the same settling time.
* With the pin high the switch is on (Vgs = VDD) and a minimum NMOS pull-down per node holds
* Ak and Bk at 0 V. Bias devices are per bit, never per unit.
*
* At the oscillation's amplitude (the tank bench at tt: 0.76 V fundamental plus 0.2 V of common
* mode at 2 f_LO, so the tank nodes run from 0.62 V to 2.15 V):
* - Each bias PMOS has its n-well on its own tank node (TP for the A side, TN for the B side),
*   not on VDD: with the well on VDD its tank-side p+ was 0.95 V forward-biased at every peak
*   and its bit-side p+ (the bit node follows the tank at 85%) 0.8 V at the off bit's peaks. On
*   the tank node the well sees only the MIM's small voltage. The bank's loss at code 0 at the
*   amplitude fell from 39 kOhm to 53 kOhm per side. The well's own capacitance to the substrate
*   lands on the tank node, code-independent (one well per side shared by the seven devices).
* - With the pin high the PMOS's gate is at VDD while its source (the tank node) rises 0.95 V
*   above it: it conducts at the peaks and loads the tank. This on-state loss is per device,
*   so the small bits had 5-10x the loss per fF of the MSB, and the channel turns loss into
*   capacitance (about 0.4 fF per uS at tt, measured on the tank bench): code 63 (six bits on)
*   was 20 uS lossier than code 64 and sat below it in frequency. The PMOS length now grows as
*   the bit shrinks (0.13 um at bits 5-6 to 2 um at bit 0), so that each bit's on-state loss is
*   about proportional to its weight (code 63 and code 64 now within 4 uS), and each node still
*   settles with tau at most 3.3 ns (benches/bank_ac.sp).
*
* Bit weights: the small bits' bias devices and each switch's end diffusions (the kit gives an
* even-finger device's source both end strips) do not scale with weight, so each bit is
* (2^k - 1) standard unit MIMs plus one trim MIM. Bits 1-5's trims are set with the bank alone
* driven at the oscillation's waveform (tt, 0.72 V plus 0.17 V at 2f), within 0.7% of 2^k
* units there. Bits 0 and 6 are then set on the tank bench at tt: the channel shows the MSB
* 0.5 LSB heavier than bits 0-5 together (code 63 to 64 was a 3.1 MHz step), so the MSB's trim
* MIM is 3 fF short of a standard unit; bit 0 is about 11% light, because the tank bench's
* weight fit adds the channel's curvature (its 1/f^2 is not linear in the bank's capacitance)
* to the smallest weights, and its step 0 -> 1 is the largest LO step the fit finds.
*
* Scale: the channel sees only 0.80-0.84 of the bank's own capacitance steps (the LMV cell's
* effective capacitance falls with the LO frequency and rises with the tank's loss), so the
* unit MIM and every switch are 1.188 x 0.977 = 1.161x the small-signal design (the 0.977 from the
* re-centring for the extracted lmv cell, below): the bank's own LSB is about 6.4 fF,
* which the tank bench reads as about 5.5 fF per side at tt.
*
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit computes them from w and ng.
* The switches and bias devices work in triode (switch, resistor), where the saturation gm/ID
* tables do not apply: switch from an AC run of the kit device at Vgs = 1.2 V (Ron x W = 630 ohm
* um), bias devices from the settling transient of the bench (benches/bank_ac.sp).
* Varactor: VTUNE up pushes the PMOS channels deeper into inversion, so C rises and LO falls
* (LO against VTUNE is negative).

* unit MIM of the bit array: 7.45 fF (2.176 um square, 1.5 fF/um2 plus 40 aF/um of edge; to be
* snapped to the 5 nm grid in the layout); its bottom plate (MINUS) on the tank side with about
* 1% of its value as cparasitic, so the plate's parasitic adds to the fixed capacitance, not to Cn
.subckt bank_cu top bot VSS
XC bot top cap_cmim w=2.176u l=2.176u
XP top VSS cparasitic c=0.07f
.ends bank_cu

* trim MIM: one per bit and side, square of side w (see the bits below)
.subckt bank_ct top bot VSS w=2.02u
XC bot top cap_cmim w={w} l={w}
XP top VSS cparasitic c=0.07f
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

* ---- fixed MIM, the centring knob: sets the tank bench's C0 (1.72-1.75 pF per side at tt, code
* 0 near 1710 MHz). One plate from each tank node to VSS (bottom plate on VSS), not one plate
* between TP and TN: the tank's common mode at 2 f_LO then sees 0.53 pF more per side, and the
* common-mode resonance with the 5 nH inductors moves from near 2 f_LO to well below it. With the
* plate between TP and TN the 2nd harmonic (0.2 V) pulled the LO by a code-dependent amount: the
* tank bench's 1/f^2 fit missed by 1.5 MHz; single-ended it misses by 0.5 MHz. The cost is area:
* 0.53 pF per side is 350 um2 per plate against 112 um2 per plate between the nodes.
* 22.85 um square each (787 fF), re-centred twice for the whole channel as it now is (tank bench
* at tt): +184 fF with the LSB scaled by 0.977 for the extracted lmv cell, whose merged netlist puts
* about 150 fF less on each tank node than its schematic did (design notes, lmv layout 7; code 0
* had moved to 1798.6-1805.7 MHz); then +74 fF for the lower amplitude of the summed bias (code 0
* at 1742.3 MHz, code 127 at 1461.8 MHz, sample 1), aiming code 0 at about 1705 MHz and code 127
* at about 1440 MHz.
XCF1 TP VSS cap_cmim w=22.85u l=22.85u
XCF2 TN VSS cap_cmim w=22.85u l=22.85u

* bit 0: 1 unit per side (its trim MIM alone, 2.361 um, 8.8 fF: its bias devices are a large part of its Cn); switch 2 x 1.16 um (Ron 272 ohm)
XC0AT TP A0 VSS bank_ct w=2.361u
XC0BT TN B0 VSS bank_ct w=2.361u
XS0  A0 D0 B0 VSS sg13_lv_nmos w=2.32u l=0.13u ng=2
* bias of bit 0: PMOS across each MIM 0.15/2.0 um (well on the tank node): about 200 kOhm, tau 1.7 ns; on-state loss at the peaks 1/7 of 0.15/0.3 um; NMOS pull-downs minimum (0.15/0.13 um)
XPA0 A0 D0 TP TP sg13_lv_pmos w=0.15u l=2.0u ng=1
XPB0 B0 D0 TN TN sg13_lv_pmos w=0.15u l=2.0u ng=1
XNA0 A0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB0 B0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 1: 2 units per side (1 standard + 1 trim MIM of 2.375 um); switch 4 x 1.16 um (Ron 136 ohm)
XC1A0 TP A1 VSS bank_cu
XC1AT TP A1 VSS bank_ct w=2.375u
XC1B0 TN B1 VSS bank_cu
XC1BT TN B1 VSS bank_ct w=2.375u
XS1  A1 D1 B1 VSS sg13_lv_nmos w=4.64u l=0.13u ng=4
* bias of bit 1: PMOS across each MIM 0.15/1.0 um (well on the tank node), tau 1.4 ns; NMOS pull-downs minimum (0.15/0.13 um)
XPA1 A1 D1 TP TP sg13_lv_pmos w=0.15u l=1.0u ng=1
XPB1 B1 D1 TN TN sg13_lv_pmos w=0.15u l=1.0u ng=1
XNA1 A1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB1 B1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 2: 4 units per side (3 standard + 1 trim MIM of 2.326 um); switch 8 x 1.16 um (Ron 68 ohm)
XC2A0 TP A2 VSS bank_cu
XC2A1 TP A2 VSS bank_c2
XC2AT TP A2 VSS bank_ct w=2.326u
XC2B0 TN B2 VSS bank_cu
XC2B1 TN B2 VSS bank_c2
XC2BT TN B2 VSS bank_ct w=2.326u
XS2  A2 D2 B2 VSS sg13_lv_nmos w=9.28u l=0.13u ng=8
* bias of bit 2: PMOS across each MIM 0.15/0.5 um (well on the tank node), tau 1.3 ns; NMOS pull-downs minimum (0.15/0.13 um)
XPA2 A2 D2 TP TP sg13_lv_pmos w=0.15u l=0.5u ng=1
XPB2 B2 D2 TN TN sg13_lv_pmos w=0.15u l=0.5u ng=1
XNA2 A2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB2 B2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 3: 8 units per side (7 standard + 1 trim MIM of 2.315 um); switch 16 x 1.16 um (Ron 34 ohm)
XC3A0 TP A3 VSS bank_cu
XC3A1 TP A3 VSS bank_c2
XC3A2 TP A3 VSS bank_c4
XC3AT TP A3 VSS bank_ct w=2.315u
XC3B0 TN B3 VSS bank_cu
XC3B1 TN B3 VSS bank_c2
XC3B2 TN B3 VSS bank_c4
XC3BT TN B3 VSS bank_ct w=2.315u
XS3  A3 D3 B3 VSS sg13_lv_nmos w=18.56u l=0.13u ng=16
* bias of bit 3: PMOS across each MIM 0.15/0.5 um (well on the tank node), tau 2.5 ns; NMOS pull-downs minimum (0.15/0.13 um)
XPA3 A3 D3 TP TP sg13_lv_pmos w=0.15u l=0.5u ng=1
XPB3 B3 D3 TN TN sg13_lv_pmos w=0.15u l=0.5u ng=1
XNA3 A3 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB3 B3 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 4: 16 units per side (15 standard + 1 trim MIM of 2.267 um); switch 32 x 1.16 um (Ron 17.0 ohm)
XC4A0 TP A4 VSS bank_cu
XC4A1 TP A4 VSS bank_c2
XC4A2 TP A4 VSS bank_c4
XC4A3 TP A4 VSS bank_c8
XC4AT TP A4 VSS bank_ct w=2.267u
XC4B0 TN B4 VSS bank_cu
XC4B1 TN B4 VSS bank_c2
XC4B2 TN B4 VSS bank_c4
XC4B3 TN B4 VSS bank_c8
XC4BT TN B4 VSS bank_ct w=2.267u
XS4  A4 D4 B4 VSS sg13_lv_nmos w=37.12u l=0.13u ng=32
* bias of bit 4: PMOS across each MIM 0.15/0.26 um (about 26 kOhm, well on the tank node), tau 2.5 ns; NMOS pull-downs minimum (0.15/0.13 um)
XPA4 A4 D4 TP TP sg13_lv_pmos w=0.15u l=0.26u ng=1
XPB4 B4 D4 TN TN sg13_lv_pmos w=0.15u l=0.26u ng=1
XNA4 A4 D4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB4 B4 D4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 5: 32 units per side (31 standard + 1 trim MIM of 2.208 um); switch 64 x 1.16 um (Ron 8.5 ohm)
XC5A0 TP A5 VSS bank_cu
XC5A1 TP A5 VSS bank_c2
XC5A2 TP A5 VSS bank_c4
XC5A3 TP A5 VSS bank_c8
XC5A4 TP A5 VSS bank_c16
XC5AT TP A5 VSS bank_ct w=2.208u
XC5B0 TN B5 VSS bank_cu
XC5B1 TN B5 VSS bank_c2
XC5B2 TN B5 VSS bank_c4
XC5B3 TN B5 VSS bank_c8
XC5B4 TN B5 VSS bank_c16
XC5BT TN B5 VSS bank_ct w=2.208u
XS5  A5 D5 B5 VSS sg13_lv_nmos w=74.24u l=0.13u ng=64
* bias of bit 5: PMOS across each MIM 0.15/0.13 um (about 12 kOhm, well on the tank node), tau 2.1 ns; NMOS pull-downs minimum (0.15/0.13 um)
XPA5 A5 D5 TP TP sg13_lv_pmos w=0.15u l=0.13u ng=1
XPB5 B5 D5 TN TN sg13_lv_pmos w=0.15u l=0.13u ng=1
XNA5 A5 D5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB5 B5 D5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 6: 64 units per side (63 standard + 1 trim MIM of 1.684 um, 4.5 fF: 3 fF short of a unit, see the header); switch 128 x 1.16 um (Ron 4.2 ohm)
XC6A0 TP A6 VSS bank_cu
XC6A1 TP A6 VSS bank_c2
XC6A2 TP A6 VSS bank_c4
XC6A3 TP A6 VSS bank_c8
XC6A4 TP A6 VSS bank_c16
XC6A5 TP A6 VSS bank_c32
XC6AT TP A6 VSS bank_ct w=1.684u
XC6B0 TN B6 VSS bank_cu
XC6B1 TN B6 VSS bank_c2
XC6B2 TN B6 VSS bank_c4
XC6B3 TN B6 VSS bank_c8
XC6B4 TN B6 VSS bank_c16
XC6B5 TN B6 VSS bank_c32
XC6BT TN B6 VSS bank_ct w=1.684u
XS6  A6 D6 B6 VSS sg13_lv_nmos w=148.48u l=0.13u ng=128
* bias of bit 6: PMOS across each MIM 0.3/0.13 um (about 6 kOhm, well on the tank node), tau 3.3 ns at tt; 1/(omega tau) below 0.05, so the bias barely shunts the MSB's MIM at 1.57 GHz; NMOS pull-downs minimum (0.15/0.13 um)
XPA6 A6 D6 TP TP sg13_lv_pmos w=0.3u l=0.13u ng=1
XPB6 B6 D6 TN TN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA6 A6 D6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB6 B6 D6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- varactor pair: AC-coupled sg13_lv_pmos in inversion. S/D on VTUNE (the pair's shared
* node is a differential virtual ground), n-well on VDD (no accumulation: the gate stays below
* the well), gate AC-coupled from the tank. Vsg = VTUNE - VG0: inversion (high C) sets in near
* VTUNE = VG0 + |Vth| with the well's reverse bias. With the gates at 0 V the small-signal
* transition sat at 0.42-0.55 V (ff_hot to ss_cold), below mid-rail; the gates now sit at
* VG0 = VDD / 10 (0.12 V at tt), which puts it at about 0.55-0.65 V, around VTUNE = vdd/2 at every
* corner, so the tank's swing on the gates (about 0.45 V) spreads it evenly over 0.2-1.0 V.
* PMOS 8 um x 0.5 um (4 fingers, 4 um2): about 10-35 fF from depletion to inversion; L = 0.5 um
* keeps the channel resistance low (Q of the varactor well above the tank's 13).
XMVP VTUNE GVP VTUNE VDD sg13_lv_pmos w=8u l=0.5u ng=4
XMVN VTUNE GVN VTUNE VDD sg13_lv_pmos w=8u l=0.5u ng=4
* coupling MIMs 0.2 pF (11.5 um square), about 5x the varactor's largest C; top plate (first
* terminal) on the varactor's gate, bottom plate on the tank node, where its plate parasitic
* (XPVP, XPVN) is one more fixed capacitance and not a divider loss before the varactor
XCVP GVP TP cap_cmim w=11.5u l=11.5u
XCVN GVN TN cap_cmim w=11.5u l=11.5u
XPVP TP VSS cparasitic c=2f
XPVN TN VSS cparasitic c=2f
* gate DC to VG0 through 60 kOhm rppd (w 0.5 um, l 116 um: 232 squares): tau 60k x 0.25 pF
* = 15 ns; loads each tank node by about 12 uS
XRVP GVP VG0 VSS rppd w=0.5u l=116u
XRVN GVN VG0 VSS rppd w=0.5u l=116u
* VG0 = VDD x 80 / 800 squares from an rppd divider: 21 kOhm + 187 kOhm, 5.8 uA at tt. VG0 is a
* differential virtual ground of the gate pair, so it needs no decoupling.
XRDB VG0 VSS VSS rppd w=0.5u l=40u
XRDT VDD VG0 VSS rppd w=0.5u l=360u

* ---- wiring inside the bank (estimates): tank rails across the array
XWTP TP VSS cparasitic c=10f
XWTN TN VSS cparasitic c=10f
.ends bank
