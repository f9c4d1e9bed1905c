* vgamp: virtual-ground IF amplifier, fully differential two-stage Miller, NMOS long-channel input
* pair in weak inversion; rsil Rf = 1 kOhm with Cf = 6 pF across each, OUTP to INN and OUTN to INP.
* The inputs sit at the LMV's V_S (about 0.6 V at ss_cold, 0.9 V at ff_hot), which the amplifier
* does not set; a CMFB holds the output CM at a replica of V_S, so Rf and Cf carry no DC at the
* balanced point. Supply 1.91 mA at tt by design (VBN 20 uA); measured 2.04 mA at tt, 1.67-2.57 mA
* over the corners. While the LMV cell commutates it shows 60-85 Ohm a side at the inputs, so the
* input noise voltage vn reaches the IF current as vn (2 / R_LMV + 1 / Z_f), whatever the loop gain
* (the input impedance divides the signal and the noise alike); the first stage is sized for a low
* vn: a short-channel pair in deep weak inversion at 2 x 260 uA, and loads that carry most of the
* pair's current from degenerated sources. W is the total width, ng the fingers; junction areas
* are left to the kit. Table points cite build/gmid (W = 10 um, |Vds| = 0.6 V): "gmid CORNER DEV
* L=.. gm/ID=..".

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
* MB4: tail reference diode, 6 fingers of 4 um / 0.5 um, 20 uA = 0.83 uA/um, so that the input
* tail keeps its Vdsat at the weak-inversion floor with about 0.14 V across it at ss_cold (gmid
* ss_cold nmos L=0.5 gm/ID=26: 0.83 uA/um, Vdsat 0.10 V; measured 0.101 V; 4 fingers at
* 1.25 uA/um left the headroom row 4 mV lower; L = 0.5 rather than 1 halves the tail's drain and
* gate capacitance on ST, which carries the pair's CM current at high frequency)
XMB4 NT NT VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6

* load reference: a scaled replica of the first stage's tail and pair sets the current of the
* quiet loads MQ, so that it follows the pair's current over corners, the input CM and the tail's
* Vds (the tail's own output conductance moves it by about 10%)
* MRT: 12 fingers of MT's finger (1/13 of MT), 40 uA; its drain SR sits at ST because MRPA/B
* match the pair's density
XMRT SR NT VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12
* MRPA, MRPB: 22 fingers of M1's finger each (0.45 uA/um), gates on INP and INN, drains together
* on NQ: the signal cancels there and their noise, common to both MQ, is CM only; 19 fF more on
* each input (tt)
XMRPA NQ INP SR VSS sg13_lv_nmos w=44u l=0.25u ng=22
XMRPB NQ INN SR VSS sg13_lv_nmos w=44u l=0.25u ng=22
* MB5: PMOS diode of the loads MQ, 8 fingers of 3 um / 0.75 um, 40 uA; RB5 degenerates it as RQ
* does MQ (rppd 2 um x 17 um, 2.25 kOhm, 0.1 V), so that MQ = 45/8 x MB5 at Vsd of MQ down to
* its Vdsat. NQ, about 0.55 V under VDD, keeps MRPA/B in saturation but at ff_hot (Vds 0.12 V
* against a weak-inversion Vdsat of 0.14 V). The pole at NQ, gm of MB5 (0.44 mS) over 1 + gm RB5
* on 1.6 pF of MQ and MB5 gates, about 22 MHz, sits above the CM crossover (1.7-4.9 MHz): below
* it the replica's CM current cancels the pair's (see CCM)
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
* R_LMV 149 Ohm (differential), tt: 15.6 pA/rtHz, pair 66%, MQ and RQ 19%, M11 10%, M5 3%; Rf
* 3.3 pA/rtHz beside it
* MT: input-pair tail, 156 fingers of the MB4 finger: 520 uA at 0.83 uA/um (measured 587 uA at
* tt, 380 uA at ss_cold, 861 uA at ff_hot, 85 C), Vdsat 0.101 V at ss_cold, tail node 0.139 V
* there
XMT  ST NT VSS VSS sg13_lv_nmos w=624u l=0.5u ng=156
* M1, M2: input pair, L = 0.25 um, 260 uA each in 578 um = 0.45 uA/um, deep weak inversion.
* At a given density L = 0.25 reaches a higher gm/ID than L = 0.5 at a third of the gate
* capacitance (gmid tt nmos L=0.25 gm/ID=25.8 and L=0.5 gm/ID=24.1 at 0.6 uA/um; Cgg 0.40
* against 1.28 fF/um), at 60 mV more Vth, which the lower density gives back: Vgs at ss_cold is
* that of L = 0.5 at 1.2 uA/um. gm 7.7 mS each at tt, gm/ID 26.1 (measured), 6.2 mS and 32.6 at
* ss_cold, 5.7 mS at ss, 85 C (L = 0.5 at 1.2 uA/um: 5.6 and 4.9 mS): the pair's white noise,
* 2 kT n / gm a side, sets most of the amplifier's vn. The gate area (145 um^2) holds the pair's
* flicker at 4.42 MHz to 10% of its noise at tt. Cgg 0.23 pF at tt, 0.21 pF at ss_cold (L = 0.5
* at 1.2 uA/um: 0.40 pF): the inputs' capacitance lowers the cell's IF resistance R_LMV while it
* commutates (1156 um at 2 x 520 uA: 123 against 141 Ohm at ff_hot) and spoils the tone fit that
* measures it (design notes)
XM1  D1 INP ST VSS sg13_lv_nmos w=578u l=0.25u ng=289
XM2  D2 INN ST VSS sg13_lv_nmos w=578u l=0.25u ng=289
* MQ: quiet PMOS load, 45 fingers of MB5's finger, 225 uA (measured 248 uA at tt, gm/ID 9.8);
* RQ (rppd 11.25 um x 17 um, 0.4 kOhm, 0.1 V) degenerates it, gm R about 1: white current noise
* 4kT x 4.6 I against 4kT x 8.4 I for MQ alone at its density, flicker cut by (1 + gm R)^2.
* Vsd of MQ is what the second stage leaves, Vsg of M9 less 0.1 V: 0.37 V over a Vdsat of 0.19 V
* at tt, 0.30 over 0.24 V at ff_hot, 85 C. L = 0.75 um lies between the flicker of 0.5 um (a
* quarter of MQ's noise) and the gate capacitance of 1 um on NQ, which slows the replica (see MB5)
XMQA D1 NQ SQA VDD sg13_lv_pmos w=135u l=0.75u ng=45
XRQA VDD SQA VSS rppd w=11.25u l=17u
XMQB D2 NQ SQB VDD sg13_lv_pmos w=135u l=0.75u ng=45
XRQB VDD SQB VSS rppd w=11.25u l=17u
* M11: CM load, 25 fingers of 1 um / 0.5 um, gate on DCM. With M5 it takes the difference between
* the pair and MQ, 35 uA by design (46 uA at tt, measured), whose density sets Vsg of M9 and so
* M9's current. The share, 13.5% of the pair's current, is set by mismatch: the replica's ratio
* to MT varies about 1% (sigma), which at a 6% share moved M9 by 19% (sigma of six samples at
* ff_hot) and put the output CM off its reference in two of them; at 13.5% M9 moves 12%. The 32
* fingers of M11 and M5 at L = 0.5 um (flicker a quarter of L = 0.25 um's at the same current)
* run at 0.7 of M9's current density (1.42 against 2.00 uA/um at tt), so that M9 takes 352 uA
* at tt. gm11 plus gm5, about 0.6 mS a side, sets the first-stage CM impedance (see CCM)
XM11A D1 DCM VDD VDD sg13_lv_pmos w=25u l=0.5u ng=25
XM11B D2 DCM VDD VDD sg13_lv_pmos w=25u l=0.5u ng=25
* M5: cross-coupled, 7 fingers of 1 um / 0.5 um (10 uA, gm5 0.13 mS) against 0.47 mS of M1's
* gds and the MQ, M11 and RC conductance at D1/D2: the loaded DC gain 48.8-52.1 dB over the
* corners with the short pair's gds (L = 0.5: 51.7-55.0 dB)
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
* M9: PMOS common source, 176 fingers of 1 um / 0.25 um at Vsg of M11 and M5: measured 352 uA
* at tt (2.00 uA/um, gm 5.05 mS), 192 uA at ss_cold, 598 uA at ff_hot, 85 C, below the sinks'
* 770 uA there so that MPC keeps a share to control
XM9A OA D1 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
XM9B OB D2 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
* MS: sinks, the VBN unit x 32: 640 uA; Vds = output CM (0.6-0.9 V) against Vdsat 0.22 V
XMSA OA VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
XMSB OB VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
* Miller compensation: Cc 5.1 pF (58.3 um square) with Rz about 0.82 kOhm (rppd 2 um x 6 um,
* 260 Ohm/sq plus 2 x 17.5 Ohm of heads). GBW = gm1 / Cc, about 240 MHz at tt; the DM loop at
* 5 kOhm crosses at 53-162 MHz, near the pole that Rs puts in the feedback network (see Rs).
* Above 1 / (2 pi Rz Cc) the first stage's gain flattens at gm1 Rz, so Rz falls as gm1 rises.
* Rz above 1/gm9 (155-265 Ohm) puts the zero in the left half plane near 1/(2 pi 5.1 pF
* 0.62 kOhm) = 50 MHz at tt; a longer Rz favours ss with bcs passives, -20 C, a shorter one
* ff_hot, -20 C: Rz 6 / 8 um gave 71.2 / 72.6 deg at the first and 69.9 / 59.5 deg at the second;
* with 6 um, Cc 3.4 and 4.25 pF left 59.7 and 66.0 deg at the first. The input impedance at
* 4.42 MHz, 17.5-61 Ohm over the corners, divides the IF signal and the amplifier's noise alike
* and does not move the noise figure
XCCA D1 CZA cap_cmim w=58.3u l=58.3u
XRZA CZA OA VSS rppd w=2u l=6u
XCCB D2 CZB cap_cmim w=58.3u l=58.3u
XRZB CZB OB VSS rppd w=2u l=6u
* Cc bottom plate (on the Rz side) and output wiring
XWCA CZA VSS cparasitic c=15f
XWCB CZB VSS cparasitic c=15f

* CMFB, one stage: MCO/MCR compare the output CM (OCM) with VREP; CX drives MPCA/B beside M9. The
* loop (error amplifier, MPC, outputs; Miller-compensated by CCMA/B) passes neither the first stage
* nor Rf. VREP, the tails and the sinks are mirrored from VBN and do not depend on the input CM.
* MTC: error-amplifier tail, 3 fingers of the MB4 finger: 10 uA; the small gm of MCO sets the
* CM crossover (1.7-4.9 MHz) with CCM
XMTC SC NT VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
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
* RCM about 6.4 kOhm (rppd 1 um x 24 um) for a left-half-plane zero near 10 MHz: 1 kOhm left 62
* deg at ff_hot, 85 C, 4 kOhm 69, 6.4 kOhm 73 deg; RCM's thermal noise reaches the output at f_LO
* and through Cf the IF nodes (0.18 of the noise factor at tt with 1 kOhm and Cf alone). CM
* crossover 1.7-4.9 MHz (bench),
* below two paths of the first stage: the tail-capacitance path (input CM -> ST -> pair -> D CM ->
* M9), positive CM feedback which the replica cancels below its NQ pole, and Cc with M9, which at
* the first stage's CM impedance (1/(gm11 + gm5)) loads the outputs in CM like a capacitor of
* Cc gm9 / (gm11 + gm5), about 43 pF at tt, and puts a CM pole at a few MHz. 1.18 pF left 66 deg
* at ff_hot, 85 C, 5 kOhm (trial with Cc 1.45 pF). In differential mode CX is still and each adds
* 2.5 pF (through RCM) to its output
XCCMA CX CMA cap_cmim w=40.8u l=40.8u
XRCMA CMA OA VSS rppd w=1u l=24u
XCCMB CX CMB cap_cmim w=40.8u l=40.8u
XRCMB CMB OB VSS rppd w=1u l=24u
* output CM sense: 2 x 25 kOhm rppd (0.5 um x 49 um); 50 kOhm across the outputs, against
* the 10 kOhm load
XRSA FBP OCM VSS rppd w=0.5u l=49u
XRSB FBN OCM VSS rppd w=0.5u l=49u

* feedback: Rf rsil 1 kOhm (2 um x 287 um), Cf 6 pF (63.2 um square, IF pole 26.5 MHz,
* 0.12 dB at 4.42 MHz), Rs 300 Ohm in series with Cf. The MIM bottom plate (MINUS) is on the Rs
* side, away from the virtual ground, where it is about 60 fF of estimated parasitic.
XRFA FBP INN VSS rsil w=2u l=287u
XRFB FBN INP VSS rsil w=2u l=287u
XCFA INN CFA cap_cmim w=63.2u l=63.2u
XCFB INP CFB cap_cmim w=63.2u l=63.2u
XWFA CFA VSS cparasitic c=60f
XWFB CFB VSS cparasitic c=60f
* Rs: rsil 300 Ohm (2 um x 86.1 um). At f_LO Cf alone (17 Ohm) passed the RF noise current of
* the output stage (M9, MPC, MS, RCM) and, through the pair, of the tail into the IF nodes, where
* the switches commutate it with the signal: 1.0 of the noise factor at tt from the output stage.
* Against Rs the output node's capacitance (about 110 Ohm at f_LO) keeps most of it: 0.13 at tt,
* and Rs adds 0.19 of its own. Rs also lifts the output's 1 pF off the IF nodes at f_LO and 2 f_LO
* (the assembled node 0.80 against 1.04 pF at f_LO), which raises the cell's R_LMV by a third. Rs
* with Cf and the inputs' capacitance C_n puts a pole near 1 / (2 pi Rs Cf C_n / (Cf + C_n)),
* 140 MHz at C_n 10 pF, in the feedback network (see Cc); at 4.42 MHz Cf is 6 kOhm and Rs moves
* the feedback impedance by 0.8%
XRSFA CFA FBP VSS rsil w=2u l=86.1u
XRSFB CFB FBN VSS rsil w=2u l=86.1u
.ends vgamp_core

.subckt vgamp INP INN OUTP OUTN VBN VDD VSS
XCORE INP INN OUTP OUTN OUTP OUTN VBN VDD VSS vgamp_core
.ends vgamp
