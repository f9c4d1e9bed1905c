* ramlmv lumped inductor models (off layout). The kit has no inductor model, so each inductor is
* an L with the series R that gives its quality factor at 1.5754 GHz: R = 2 pi f L / Q.
* Values from the ramlmv architecture, Budgets: the 5 nH tank at Q 13, the gate inductor at Q 30
* and the source inductor at Q 13.

* tank inductor, one per side, VDD to TP and VDD to TN
.subckt ltank a b l=5n q=13
L1 a m {l}
R1 m b {2*3.14159265*1.5754e9*l/q}
.ends ltank

* gate inductor, RFIN pad to G0: with C_b (about 3 pF) and Cgs + Cex it tunes the input to
* 1575.42 MHz; the value is re-solved with C_b in the top cell
.subckt lgate a b l=14.5n q=30
L1 a m {l}
R1 m b {2*3.14159265*1.5754e9*l/q}
.ends lgate

* source inductor, S0 to VSS: Re Zin = gm lsrc / (Cgs + Cex) = 50 ohm
.subckt lsrc a b l=1.7n q=13
L1 a m {l}
R1 m b {2*3.14159265*1.5754e9*l/q}
.ends lsrc
