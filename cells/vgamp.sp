* vgamp: virtual-ground IF amplifier, fully differential two-stage Miller, NMOS long-channel input
* pair in weak inversion; rsil Rf = 1 kOhm with Cf = 6 pF and Rs = 100 Ohm in series across each,
* OUTP to INN and OUTN to INP.
* The inputs sit at the LMV's V_S (about 0.6 V at ss_cold, 0.9 V at ff_hot), which the amplifier
* does not set; a CMFB holds the output CM at a replica of V_S, so Rf and Cf carry no DC at the
* balanced point. Supply 1.91 mA at tt by design (VBN 20 uA); measured 2.02 mA at tt, 1.67-2.51 mA
* over the corners. While the LMV cell commutates it shows about 85 Ohm a side at the inputs, so
* the input noise voltage reaches the IF current as vn / R_LMV; the first stage is sized for a low
* vn: a wide pair at 2 x 260 uA, and loads that carry most of the pair's current from degenerated
* sources. W is the total width, ng the fingers; junction areas are left to the kit. Table points
* cite build/gmid (W = 10 um, |Vds| = 0.6 V): "gmid CORNER DEV L=.. gm/ID=..".

* core: the output stage drives OA/OB; Rf, Cf, the CMFB sense and the output pins hang on FBP/FBN,
* so that the stability bench can put a loop-gain probe between them
.subckt vgamp_core INP INN OA OB FBP FBN VBN VDD VSS
* bias: every current mirrors VBN (a 2 um / 1 um NMOS diode at 20 uA in the bias cell); MB1 copies
* 20 uA into the PMOS diode MB2, MB3 into the low-density diode MB4 that the tails mirror
* MB1: the VBN unit (2 um / 1 um, 10 uA/um, gmid tt nmos L=1.0 gm/ID=8: 9.4 uA/um), 20 uA
XMB1 NB1 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MB2, MB3: PMOS L=0.5, 20 uA in 12 um (gmid tt pmos L=0.5 gm/ID=12: 1.63 uA/um); L=0.5 for
* gm/gds near 100, so that MB3 copies MB2 within about 1% across its Vds
XMB2 NB1 NB1 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XMB3 NT  NB1 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
* MB4: tail reference diode, 4 fingers of 4 um / 0.5 um, 20 uA = 1.25 uA/um, W/L = 32, so that the
* input tail keeps its Vdsat near the weak-inversion floor with about 0.15 V across it (gmid ss_cold
* nmos L=0.5 near gm/ID=24: about 1 uA/um, Vdsat 0.10 V; L = 0.5 rather than 1 halves the tail's
* drain and gate capacitance on ST, which carries the pair's CM current at high frequency)
XMB4 NT NT VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4

* load reference: a scaled replica of the first stage's tail and pair sets the current of the
* quiet loads MQ, so that it follows the pair's current over corners, the input CM and the tail's
* Vds (the tail's own output conductance moves it by about 10%)
* MRT: 8 fingers of MT's finger (1/13 of MT), 40 uA; its drain SR sits at ST because MRPA/B match
* the pair's density
XMRT SR NT VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
* MRPA, MRPB: 8 fingers of M1's finger each, gates on INP and INN, drains together on NQ: the
* signal cancels there and their noise, common to both MQ, is CM only; 32 fF more on each input
XMRPA NQ INP SR VSS sg13_lv_nmos w=16u l=0.5u ng=8
XMRPB NQ INN SR VSS sg13_lv_nmos w=16u l=0.5u ng=8
* MB5: PMOS diode of the loads MQ, 8 fingers of 3 um / 0.75 um, 40 uA; RB5 degenerates it as RQ
* does MQ (rppd 2 um x 17 um, 2.25 kOhm, 0.1 V), so that MQ = 45/8 x MB5 at Vsd of MQ down to
* its Vdsat. NQ, about 0.55 V under VDD, keeps MRPA/B in saturation but at ff_hot (Vds 0.13 V
* against a weak-inversion Vdsat of 0.16 V). The pole at NQ, gm of MB5 (0.44 mS) over 1 + gm RB5
* on 1.6 pF of MQ and MB5 gates, about 20 MHz, sits above the CM crossover: below it the
* replica's CM current cancels the pair's (see CCM)
XMB5 NQ NQ SQ VDD sg13_lv_pmos w=24u l=0.75u ng=8
XRB5 VDD SQ VSS rppd w=2u l=17u

* V_S replica: one LMV switching finger at the LMV's current density
* MRP: sg13_lv_nmos 4 um / 0.13 um, gate and drain at VDD as M1-M2 (tank DC at VDD), body VSS
XMRP VDD VDD VREP VSS sg13_lv_nmos w=4u l=0.13u ng=1
* MRS: the VBN unit, 20 uA (the LMV runs 20.8 uA a finger: 1 mV of Vgs at gm/ID 12)
XMRS VREP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* first stage: each side's load is MQ, a degenerated source that carries 225 of the pair's 260 uA
* (design) from the replica, and M11 with M5, which take their gates from DCM (the resistive
* average of D1 and D2) or the other side and carry the rest. In CM M11 and M5 are diodes (output
* CM at VDD - Vsg11, whatever the input CM does); in DM DCM is still and M11 a current source.
* Signal path (side P): INP, M1, D1, M9A, OA, Rf/Cf, INN. Noise referred to the IF current at
* R_LMV 170 Ohm (differential), tt: pair 63%, MQ and RQ 21%, M11 10%, M5 3%, Rf 3%
* MT: input-pair tail, 104 fingers of the MB4 finger: 520 uA at 1.25 uA/um (measured 582 uA at
* tt, 394 uA at ss_cold, 825 uA at ff_hot), Vdsat 0.105 V at ss_cold, tail node 0.159 V there
XMT  ST NT VSS VSS sg13_lv_nmos w=416u l=0.5u ng=104
* M1, M2: input pair, L = 0.5 um (long channel, lowest Vth per unit Cgg), 260 uA each in
* 216 um = 1.2 uA/um, weak inversion (gmid tt nmos L=0.5 gm/ID=20.5: 1.25 uA/um; ss_cold
* gm/ID 23.6). gm 5.6 mS each at tt (measured), 4.9 mS at ss_cold: the pair's white noise,
* 4kT gamma / gm a side, sets most of the amplifier's vn; with the loads below the amplifier adds
* 18 pA/rtHz at the IF with R_LMV 170 Ohm (tt), 63% of it from the pair. 216 um holds the
* density at 1.2 uA/um, so that Vgs leaves the tail 50 mV of margin at ss_cold; its area keeps
* the pair's flicker at 4.42 MHz to 14% of the pair's noise at tt. Cgg 0.40 pF at tt
* (1.86 fF/um).
XM1  D1 INP ST VSS sg13_lv_nmos w=216u l=0.5u ng=108
XM2  D2 INN ST VSS sg13_lv_nmos w=216u l=0.5u ng=108
* MQ: quiet PMOS load, 45 fingers of MB5's finger, 225 uA (measured 246 uA at tt, gm/ID 9.9);
* RQ (rppd 11.25 um x 17 um, 0.4 kOhm, 0.1 V) degenerates it, gm R about 1: white current noise
* 4kT x 4.6 I against 4kT x 8.4 I for MQ alone at its density, flicker cut by (1 + gm R)^2.
* Vsd of MQ is what the second stage leaves, Vsg of M9 less 0.1 V: 0.37 V over a Vdsat of 0.19 V
* at tt, 0.30 over 0.23 V at ff_hot. L = 0.75 um lies between the flicker of 0.5 um (a quarter of
* MQ's noise) and the gate capacitance of 1 um on NQ, which slows the replica (see MB5)
XMQA D1 NQ SQA VDD sg13_lv_pmos w=135u l=0.75u ng=45
XRQA VDD SQA VSS rppd w=11.25u l=17u
XMQB D2 NQ SQB VDD sg13_lv_pmos w=135u l=0.75u ng=45
XRQB VDD SQB VSS rppd w=11.25u l=17u
* M11: CM load, 25 fingers of 1 um / 0.5 um, gate on DCM. With M5 it takes the difference between
* the pair and MQ, 35 uA by design (45 uA at tt, measured), whose density sets Vsg of M9 and so
* M9's current. The share, 13.5% of the pair's current, is set by mismatch: the replica's ratio
* to MT varies about 1% (sigma), which at a 6% share moved M9 by 19% (sigma of six samples at
* ff_hot) and put the output CM off its reference in two of them; at 13.5% M9 moves 12%. The 32
* fingers of M11 and M5 at L = 0.5 um (flicker a quarter of L = 0.25 um's at the same current)
* run at 0.7 of M9's current density (1.40 against 1.96 uA/um at tt), so that M9 takes 345 uA
* at tt. gm11 plus gm5, about 0.6 mS a side, sets the first-stage CM impedance (see CCM)
XM11A D1 DCM VDD VDD sg13_lv_pmos w=25u l=0.5u ng=25
XM11B D2 DCM VDD VDD sg13_lv_pmos w=25u l=0.5u ng=25
* M5: cross-coupled, 7 fingers of 1 um / 0.5 um (10 uA, gm5 about 0.13 mS) against about
* 0.34 mS of M1 (gds 0.29 mS), MQ, M11 and RC conductance at D1/D2: the loaded DC gain stays
* above 50 dB with the pair's gds
XM5A D1 D2 VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
XM5B D2 D1 VDD VDD sg13_lv_pmos w=7u l=0.5u ng=7
* RCA, RCB: CM sense of the first stage, 130 kOhm rppd each (0.5 um x 250 um), 7.7 uS at D1/D2
* in differential mode
XRCA D1 DCM VSS rppd w=0.5u l=250u
XRCB D2 DCM VSS rppd w=0.5u l=250u
* CRA, CRB: 96 fF each (8 um square) across RCA/RCB: DCM follows the D1/D2 mean above
* 1/(2 pi 65 kOhm 190 fF) = 13 MHz, so the local CM loop (M11 diode) has one pole, at D1/D2
XCRA D1 DCM cap_cmim w=8u l=8u
XCRB D2 DCM cap_cmim w=8u l=8u
* wire load of the first-stage outputs (about 40 um each)
XWD1 D1 VSS cparasitic c=5f
XWD2 D2 VSS cparasitic c=5f

* second stage
* M9: PMOS common source, 176 fingers of 1 um / 0.25 um at Vsg of M11 and M5: measured 345 uA
* at tt (1.96 uA/um, gm 5.0 mS), 200 uA at ss_cold, 560 uA at ff_hot, 650 uA in the highest of
* six mismatch samples there, below the sinks' 770 uA so that MPC keeps a share to control
XM9A OA D1 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
XM9B OB D2 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
* MS: sinks, the VBN unit x 32: 640 uA; Vds = output CM (0.6-0.9 V) against Vdsat 0.22 V
XMSA OA VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
XMSB OB VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
* Miller compensation: Cc 1.7 pF (33.7 um square) with Rz about 1.08 kOhm (rppd 2 um x 8 um,
* 260 Ohm/sq plus 2 x 17.5 Ohm of heads). GBW = gm1 / Cc, about 530 MHz at tt, an open-loop gain
* of about 120 at 4.42 MHz: input impedance 10-23 Ohm at the locked corners but ss at 85 C
* (33 Ohm). Cc 1.45 pF took that to 29-30 Ohm but left 61 deg of DM margin at ff_hot,
* -20 C (crossover 200 MHz); 1.7 pF gives 57.9 deg there with Rs (below). Rz above 1/gm9
* (160-260 Ohm) puts the zero in the left half plane near 1/(2 pi 1.7 pF 0.88 kOhm) = 110 MHz at
* tt; Rz from ss, 1.14 V, -20 C with bcs passives and ff_hot, -20 C (without Rs: 0.95 kOhm 60.7,
* 1.14 kOhm 64.0, 1.08 kOhm 63.9 and 65.2 deg): 1.08 kOhm gives 57.2 and 57.9 deg with Rs
XCCA D1 CZA cap_cmim w=33.7u l=33.7u
XRZA CZA OA VSS rppd w=2u l=8u
XCCB D2 CZB cap_cmim w=33.7u l=33.7u
XRZB CZB OB VSS rppd w=2u l=8u
* Cc bottom plate (on the Rz side) and output wiring
XWCA CZA VSS cparasitic c=15f
XWCB CZB VSS cparasitic c=15f

* CMFB, one stage: MCO/MCR compare the output CM (OCM) with VREP; CX drives MPCA/B beside M9. The
* loop (error amplifier, MPC, outputs; Miller-compensated by CCMA/B) passes neither the first stage
* nor Rf. VREP, the tails and the sinks are mirrored from VBN and do not depend on the input CM.
* MTC: error-amplifier tail, 2 fingers of the MB4 finger: 10 uA; the small gm of MCO sets the
* CM crossover (5-11 MHz) with CCM
XMTC SC NT VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
* MCO, MCR: 5 uA each in 10 um, L = 1 for gm/gds near 35 (gmid tt nmos L=1.0 gm/ID=18:
* 1.05 uA/um; at 0.5 uA/um gm/ID about 23, gm 0.11 mS); MCO's gate on the output CM, MCR's on
* VREP
XMCO CY OCM  SC VSS sg13_lv_nmos w=10u l=1u ng=5
XMCR CX VREP SC VSS sg13_lv_nmos w=10u l=1u ng=5
* MCP1 (diode), MCP2: PMOS mirror, 2 fingers of M9's finger at 5 uA (2.5 uA/um, gm/ID 13);
* error gain gm_MCO / (gds_MCR + gds_MCP2), about 0.11 mS / 4 uS = 28
XMCP1 CY CY VDD VDD sg13_lv_pmos w=2u l=0.25u ng=2
XMCP2 CX CY VDD VDD sg13_lv_pmos w=2u l=0.25u ng=2
* MPCA/B: CM sources, 80 fingers of the same finger, carry the sinks' current less M9's (300 uA
* at tt, 190-380 uA over the corners); up to several mA with CX near VSS, which out-sources the
* sinks: with the outputs low CX falls and MPC pulls them up; high, CX rises to VDD and the sinks
* (above M9's share at every corner) pull them down. No stable wrong state.
XMPCA OA CX VDD VDD sg13_lv_pmos w=80u l=0.25u ng=80
XMPCB OB CX VDD VDD sg13_lv_pmos w=80u l=0.25u ng=80
* CCMA/B: CM Miller compensation from the outputs to CX, 2.5 pF each (40.8 um square), each with
* RCM about 1 kOhm (rppd 1 um x 4 um) for a left-half-plane zero. CM crossover 2-5 MHz (bench),
* below two paths of the first stage: the tail-capacitance path (input CM -> ST -> pair -> D CM ->
* M9), positive CM feedback which the replica cancels below its NQ pole, and Cc with M9, which at
* the first stage's CM impedance (1/(gm11 + gm5)) loads the outputs in CM like a capacitor of
* Cc gm9 / (gm11 + gm5), about 14 pF at tt, and puts a CM pole at a few MHz. 1.18 pF left 66 deg
* at ff_hot, 85 C, 5 kOhm (trial with Cc 1.45 pF). In differential mode CX is still and each adds
* 2.5 pF (through RCM) to its output, which adds about 2 deg of DM margin
XCCMA CX CMA cap_cmim w=40.8u l=40.8u
XRCMA CMA OA VSS rppd w=1u l=4u
XCCMB CX CMB cap_cmim w=40.8u l=40.8u
XRCMB CMB OB VSS rppd w=1u l=4u
* output CM sense: 2 x 25 kOhm rppd (0.5 um x 49 um); 50 kOhm across the outputs, against
* the 10 kOhm load
XRSA FBP OCM VSS rppd w=0.5u l=49u
XRSB FBN OCM VSS rppd w=0.5u l=49u

* feedback: Rf rsil 1 kOhm (2 um x 287 um), Cf 6 pF (63.2 um square, IF pole 26.5 MHz,
* 0.12 dB at 4.42 MHz), Rs 100 Ohm in series with Cf. The MIM bottom plate (MINUS) is on the Rs
* side, away from the virtual ground, where it is about 60 fF of estimated parasitic.
XRFA FBP INN VSS rsil w=2u l=287u
XRFB FBN INP VSS rsil w=2u l=287u
XCFA INN CFA cap_cmim w=63.2u l=63.2u
XCFB INP CFB cap_cmim w=63.2u l=63.2u
XWFA CFA VSS cparasitic c=60f
XWFB CFB VSS cparasitic c=60f
* Rs: rsil 100 Ohm (2 um x 28.7 um). At f_LO Cf alone (17 Ohm) passes the output stage's RF
* noise current into the IF nodes, where the switches commutate it with the signal, and puts the
* output's capacitance on them, which lowers the cell's R_LMV; against Rs the output node's own
* capacitance keeps most of the noise current. Rs also takes Cf's lead at the DM crossover
* (150-175 MHz with the 5 kOhm load, Cf 156 Ohm there): 100 Ohm leaves 57 deg or more, 300 Ohm
* 48-54 deg. At 4.42 MHz Cf is 6 kOhm and Rs moves the feedback impedance by 0.3%
XRSFA CFA FBP VSS rsil w=2u l=28.7u
XRSFB CFB FBN VSS rsil w=2u l=28.7u
.ends vgamp_core

.subckt vgamp INP INN OUTP OUTN VBN VDD VSS
XCORE INP INN OUTP OUTN OUTP OUTN VBN VDD VSS vgamp_core
.ends vgamp
