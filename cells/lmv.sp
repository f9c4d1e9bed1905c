* lmv: the current-mode LNA-mixer-VCO cell (double switching pair self-oscillating mixer), after
* "Single-Stage Low-Power Quadrature RF Receiver Front-End: The LMV Cell", Sections II-V.
* Drawn and simulated extracted: its MIM plates' and wiring's capacitance come from extraction,
* so this netlist holds only the devices that LVS matches. Sizes from the project's gm/ID tables
* (W = 10 um, Vds 0.6 V) and, for gate capacitance, from AC runs of the kit devices (about four
* times the tables' op-point cgg). Junction areas are left to the kit, which computes them from
* w and ng.

.subckt lmv G0 S0 TP TN IFP IFN VB0 VB3 VDD VSS

* input: C_b, R_b, M0, Cex. M0, inductively degenerated (lgate on G0, lsrc on S0, outside the
* cell), is the LNA and the oscillator's tail; its drain is X.
* C_b: DC block between the RF pad and M0's gate (design review R1), 3.0 pF = 44.7 um square
* at 1.5 fF/um2; with Cgs + Cex (0.8 pF) it sets lgate = 14.5 nH. Top plate (first terminal) on
* the gate, bottom plate (MINUS) on the pad side, so that its plate parasitic loads the 50 ohm
* side and not the gate, and the substrate under it does not couple into M0's gate.
XCB  g G0 cap_cmim w=44.7u l=44.7u
* R_b: 6.2 kOhm rppd from VB0 (260 ohm/sq, 23.7 squares plus two 35 ohm heads);
* tau_G0 = R_b (C_b + Cgs + Cex) = 6.2k x 3.8 pF = 23.6 ns, under the 25 ns budget; 6.2 kOhm is
* over 20x the source impedance seen at the gate, so its noise stays within 0.2 dB.
XRB  VB0 g VSS rppd w=1u l=23.7u
* M0: 36 fingers of 4 um at L = 0.13 um (shared size): 2.0 mA is 13.9 uA/um, the table point
* "gmid tt nmos L=0.13 gm/ID=12: 13.7 uA/um, vdsat 0.165 V", so gm is about 24 mS; Cgs from an
* AC run at 2 mA is 0.175 pF. Short L for ft (80 GHz at this point): low input loss and NF.
XM0  X g S0 VSS sg13_lv_nmos w=144u l=0.13u ng=36
* Cex: g to S0, tops Cgs up to Cgs + Cex = 0.8 pF: 0.62 pF = 20.3 um square. With gm 24 mS
* Re Zin = gm lsrc / (Cgs + Cex) = 50 ohm at lsrc = 1.7 nH. Bottom plate on S0 (low impedance).
XCEX g S0 cap_cmim w=20.3u l=20.3u

* steering pair M3-M4, gates AC-coupled from the tank: M3 conducts while M1 is off, so M0's whole RF
* current is commutated into the virtual ground (gain 2/pi, at least 1/pi whatever C_par is: the
* paper's equation 13).
* 48 fingers of 4 um (shared size): 1.0 mA each at the balanced point is 5.2 uA/um, near
* "gmid tt nmos L=0.13 gm/ID=15: 6.4 uA/um, vdsat 0.144 V", so Vdsat3 is about 0.14 V and X can
* sit at V_S - Vdsat3 - 50 mV with room left for M0's 0.17 V.
XM3  IFP G3 X VSS sg13_lv_nmos w=192u l=0.13u ng=48
XM4  IFN G4 X VSS sg13_lv_nmos w=192u l=0.13u ng=48
* coupling MIMs: 1.2 pF (28.3 um square), over 5x M3's gate capacitance (0.23 pF from an AC run),
* so the gate sees 84% of the tank swing. Bottom plate on the tank node.
XCC3 G3 TP cap_cmim w=28.3u l=28.3u
XCC4 G4 TN cap_cmim w=28.3u l=28.3u
* gate bias from VB3: 5 kOhm rppd (w 0.5 um, 19 squares plus two 35 ohm heads), a three-way trade:
* settling after an amplitude step, 5k x 1.4 pF = 7 ns; its 4kTR noise on the switching instants
* (design review C2); its loss, 0.84^2/5k = 140 uS per side against the tank's own 1.56 mS, which
* also trims the amplitude that the constant-gm bias spreads over the corners.
* At the balanced point (tt) VB3 = 1.0 V puts X at 0.454 V: M3's Vds - Vdsat is 60 mV.
XR3  VB3 G3 VSS rppd w=0.5u l=9.5u
XR4  VB3 G4 VSS rppd w=0.5u l=9.5u

* cross-coupled pair M1-M2: sources at IFP/IFN, drains at TP/TN, gates on the other node.
* 48 fingers of 4 um (shared size): 1.0 mA each is 5.2 uA/um, near weak inversion
* ("gmid tt nmos L=0.13 gm/ID=15: 6.4 uA/um"); gm1 is 14 mS at the balanced point at tt
* (6.0-6.7 mS at ss_cold with 0.5 mA), so gm1 x R_T is about 7 per side at tt (R_T about 560 ohm
* with the bank's loss), and the gates at VDD put V_S at VDD - Vgs1: 0.66 V at tt, 0.59 V at
* ss_cold (balanced point). Even ng: the shared (smaller) diffusion, listed first, is on the IF
* node, where C_par is budgeted, and the end diffusions on the tank, as the layout draws them.
XM1  IFP TN TP VSS sg13_lv_nmos w=192u l=0.13u ng=48
XM2  IFN TP TN VSS sg13_lv_nmos w=192u l=0.13u ng=48

* C_diff: closes the RF loop between the sources of M1-M2 (the paper's equation 1). 5 pF as two
* 2.5 pF plates (40.8 um square) laid in opposite directions, so each IF node carries one bottom
* plate (25 fF) and C_par stays symmetric.
* 2 pi f_LO C_diff = 49 mS at 1.571 GHz: 3.5 gm1 at tt (gm1 = 14 mS at the balanced point), short
* of the 5 gm1 of the budget; 7.2 pF would meet it but moves the virtual ground's load.
XCD1 IFP IFN cap_cmim w=40.8u l=40.8u
XCD2 IFN IFP cap_cmim w=40.8u l=40.8u

.ends lmv
