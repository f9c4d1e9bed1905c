lmv_cpar: capacitance to ground at the lmv cell's IF nodes at the balanced point
* Row c_par_ifp, the lmv cell alone: signoff sim signoff/lmv.toml lmv_cpar --corner tt
* the balanced point: VB0 and VB3 as in the lmv_block bench (M0 at 1.8 mA at tt; 0.5-4.5 mA over
* the corners, which moves the figure by a few fF); tank nodes at VDD, G0 and S0 at 0 V
.param vb0v=0.550 vb3v=1.000
VDD VDD 0 {vdd}
VTP TP 0 {vdd}
VTN TN 0 {vdd}
VG0 G0 0 0
VS0 S0 0 0
VB0 VB0 0 {vb0v}
VB3 VB3 0 {vb3v}
* IFP and IFN float at DC, where M1-M2 set them; the same AC current into both, so C_diff carries
* none. The tank nodes, G0, S0 and the bias pins are AC ground; X and the M3-M4 gates keep their
* own networks.
IIP 0 IFP dc 0 ac 1
IIN 0 IFN dc 0 ac 1
XDUT G0 S0 TP TN IFP IFN VB0 VB3 VDD 0 lmv
.control
op
let vifp = v(ifp)
let vifn = v(ifn)
let im0 = i(vs0) * 1e3
echo "ifp_dc_v = $&vifp"
echo "ifn_dc_v = $&vifn"
echo "i_m0_ma = $&im0"
* C = Im(Y) / (2 pi f), Y = I / V, at the LO frequency: the capacitance that the commutated RF
* current sees at the sources of M1-M2 (the LMV cell paper, equation 13; ramlmv architecture,
* Budgets: 250 fF)
ac lin 1 1.571e9 1.571e9
let cp = imag(1 / v(ifp)) / (2 * pi * 1.571e9) * 1e15
let cn = imag(1 / v(ifn)) / (2 * pi * 1.571e9) * 1e15
let cdiff = cp - cn
echo "c_par_ifp_ff = $&cp"
echo "c_par_ifn_ff = $&cn"
echo "c_par_imbalance_ff = $&cdiff"
* the part of it to ground: the IF node's current less what returns through the tank nodes (M1-M2's
* channels and their gate and drain capacitance, M3-M4's gates through their coupling MIMs), which
* reaches the tank as the switches' current does; equation 13's C_par (ramlmv/model.py)
let itank = (i(vtp) + i(vtn)) / 2
let cshunt = imag((1 - itank) / v(ifp)) / (2 * pi * 1.571e9) * 1e15
echo "c_par_shunt_ifp_ff = $&cshunt"
.endc
.end
