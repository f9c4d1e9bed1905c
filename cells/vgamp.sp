* vgamp: virtual-ground IF amplifier, fully differential two-stage Miller, NMOS long-channel input
* pair in weak inversion; rsil Rf = 1 kOhm with Cf = 6 pF across each, OUTP to INN and OUTN to INP.
* The inputs sit at the LMV's V_S (about 0.6 V at ss_cold, 0.9 V at ff_hot), which the amplifier
* does not set; a CMFB holds the output CM at a replica of V_S, so Rf and Cf carry no DC at the
* balanced point. Supply 1.49 mA at tt by design (VBN 20 uA); measured 1.54-1.57 mA at tt,
* 1.46-1.67 mA over the corners. W is the total width, ng the fingers; junction areas are left to
* the kit. Table points cite build/gmid (W = 10 um, |Vds| = 0.6 V): "gmid CORNER DEV L=.. gm/ID=..".

* core: the output stage drives OA/OB; Rf, Cf, the CMFB sense and the output pins hang on FBP/FBN,
* so that the stability bench can put a loop-gain probe between them
.subckt vgamp_core INP INN OA OB FBP FBN VBN VDD VSS
* bias: every current mirrors VBN (a 2 um / 1 um NMOS diode at 20 uA in the bias cell); MB1 copies
* 20 uA into the PMOS diode MB2, MB3 into the low-density diode MB4 that the two tails mirror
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

* V_S replica: one LMV switching finger at the LMV's current density
* MRP: sg13_lv_nmos 4 um / 0.13 um, gate and drain at VDD as M1-M2 (tank DC at VDD), body VSS
XMRP VDD VDD VREP VSS sg13_lv_nmos w=4u l=0.13u ng=1
* MRS: the VBN unit, 20 uA (the LMV runs 20.8 uA a finger: 1 mV of Vgs at gm/ID 12)
XMRS VREP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* first stage: the loads M11 take their gates from DCM, the resistive average of D1 and D2. In CM
* M11 is a diode (output CM at VDD - Vsg11, 1/gm11 about 1 kOhm, whatever the input CM does); in DM
* DCM is still and M11 a current source. Signal path (side P): INP, M1, D1, M9A, OA, Rf/Cf, INN.
* MT: input-pair tail, 28 fingers of the MB4 finger: 140 uA at 1.25 uA/um, Vdsat 0.106 V at
* ss_cold (measured), tail node 0.148 V there
XMT  ST NT VSS VSS sg13_lv_nmos w=112u l=0.5u ng=28
* M1, M2: input pair, L = 0.5 um (long channel, lowest Vth per unit Cgg), 70 uA each in
* 80 um = 0.875 uA/um, deep weak inversion (gmid ss_cold nmos L=0.5 at Vgs 0.34 V: 0.96 uA/um,
* gm/ID 25; tt gm/ID about 22). gm about 1.5 mS each at ss_cold (measured 1.47 mS), for the
* 30 Ohm input impedance; Cgg about 120 fF (15.7 fF per 10 um), half of the C_par budget of one
* IF node. The width is set by the tail: V_S is 0.53 V at ss_cold, and Vgs = Vth(body) + 4 mV
* = 0.384 V leaves the tail node at 0.148 V.
XM1  D1 INP ST VSS sg13_lv_nmos w=80u l=0.5u ng=40
XM2  D2 INN ST VSS sg13_lv_nmos w=80u l=0.5u ng=40
* M11: PMOS load, 27 fingers of 1 um / 0.25 um (M9's finger), gate on DCM: with M5 it carries
* the 70 uA of one side at 2.5 uA/um (gmid tt pmos L=0.25 gm/ID=13: 2.45 uA/um, Vsg 0.49 V;
* ss_cold 0.57 V, ff_hot 0.39 V); gm11 about 0.85 mS sets the first-stage CM impedance
XM11A D1 DCM VDD VDD sg13_lv_pmos w=27u l=0.25u ng=27
XM11B D2 DCM VDD VDD sg13_lv_pmos w=27u l=0.25u ng=27
* M5: cross-coupled, one finger (2.5 uA, gm5 about 32 uS) against about 65 uS of M1, M11 and
* RC conductance at D1/D2 (a second finger would cancel all of it and latch the stage)
XM5A D1 D2 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM5B D2 D1 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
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
* M9: PMOS common source, 176 fingers of M11's finger: 176/28 x 70 uA = 440 uA at 2.5 uA/um
* (gmid tt pmos L=0.25 gm/ID=13), gm about 5.7 mS, Cgg about 0.23 pF; measured 477 uA at tt,
* 370 uA at ss_cold, always below the sinks' 640 uA so that MPC keeps a share to control
XM9A OA D1 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
XM9B OB D2 VDD VDD sg13_lv_pmos w=176u l=0.25u ng=176
* MS: sinks, the VBN unit x 32: 640 uA; Vds = output CM (0.6-0.9 V) against Vdsat 0.22 V
XMSA OA VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
XMSB OB VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=32
* Miller compensation: Cc 0.85 pF (23.8 um square) with Rz about 1.59 kOhm (rppd 2 um x 12 um,
* 260 Ohm/sq plus 2 x 17.5 Ohm of heads). GBW = gm1 / Cc, about 270 MHz, for at least 33 of
* open-loop gain at 4.42 MHz (input impedance 30 Ohm). Rz well above 1/gm9 (126-185 Ohm over the
* corners, -20 C) puts the zero in the left half plane near 1/(2 pi 0.85 pF 1.44 kOhm) = 130 MHz
* at tt, 160 MHz with slow devices and fast passives (rppd and MIM low, 1/gm9 high). Its lead
* at the DM crossover (55-100 MHz at the 5 kOhm load) makes up the lag of the feedback network,
* largest when its zero 1/(2 pi Rf Cf) is highest (34 MHz with rsil and MIM low, 21 MHz high).
* Rz at 0.95 kOhm left 54.5-55.0 deg at ss, 1.14 V, -20 C with bcs passives; 1.59 kOhm gives
* 61.8-62.4 deg there and 69.6-73.7 deg at the locked corners. Cc 1.7% under the former 24 um
* square keeps the 4.42 MHz input impedance at or under its former value (a larger Rz alone
* raised it by 0.3%)
XCCA D1 CZA cap_cmim w=23.8u l=23.8u
XRZA CZA OA VSS rppd w=2u l=12u
XCCB D2 CZB cap_cmim w=23.8u l=23.8u
XRZB CZB OB VSS rppd w=2u l=12u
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
* MPCA/B: CM sources, 80 fingers of the same finger: at balance (CX = CY) 40 x 5 uA = 200 uA,
* the sinks' 640 uA less M9's 440 uA; up to several mA with CX near VSS, which out-sources the
* sinks: with the outputs low CX falls and MPC pulls them up; high, CX rises to VDD and the sinks
* (above M9's share at every corner) pull them down. No stable wrong state.
XMPCA OA CX VDD VDD sg13_lv_pmos w=80u l=0.25u ng=80
XMPCB OB CX VDD VDD sg13_lv_pmos w=80u l=0.25u ng=80
* CCMA/B: CM Miller compensation from the outputs to CX, 1.18 pF each (28 um square), each with
* RCM about 1 kOhm (rppd 1 um x 4 um) for a left-half-plane zero. CM crossover 3.7-11 MHz
* (bench), below the tail-capacitance path (input CM -> ST -> pair -> D CM -> M9) that adds
* positive CM feedback above about 20 MHz; in differential mode CX is still and each adds
* 1.18 pF (through RCM) to its output
XCCMA CX CMA cap_cmim w=28u l=28u
XRCMA CMA OA VSS rppd w=1u l=4u
XCCMB CX CMB cap_cmim w=28u l=28u
XRCMB CMB OB VSS rppd w=1u l=4u
* output CM sense: 2 x 25 kOhm rppd (0.5 um x 49 um); 50 kOhm across the outputs, against
* the 10 kOhm load
XRSA FBP OCM VSS rppd w=0.5u l=49u
XRSB FBN OCM VSS rppd w=0.5u l=49u

* feedback: Rf rsil 1 kOhm (2 um x 287 um), Cf 6 pF (63.2 um square, IF pole 26.5 MHz,
* 0.12 dB at 4.42 MHz). The MIM bottom plate (MINUS) is on the output side, away from the
* virtual ground, where it is about 60 fF of estimated parasitic.
XRFA FBP INN VSS rsil w=2u l=287u
XRFB FBN INP VSS rsil w=2u l=287u
XCFA INN FBP cap_cmim w=63.2u l=63.2u
XCFB INP FBN cap_cmim w=63.2u l=63.2u
XWFA FBP VSS cparasitic c=60f
XWFB FBN VSS cparasitic c=60f
.ends vgamp_core

.subckt vgamp INP INN OUTP OUTN VBN VDD VSS
XCORE INP INN OUTP OUTN OUTP OUTN VBN VDD VSS vgamp_core
.ends vgamp
