model_node: the assembled IF node and the block currents at the balanced point, for the model
* One of the model bench's block runs (benches/model.py). The whole channel with its fixture at DC
* (no ramp, no tone, no mismatch sample: the balanced point). The same AC current into IFP and
* IFN, so C_diff carries none: C_par per node at f_LO and 2 f_LO is what the commutated RF current
* sees (the LMV cell paper, equation 13; the extracted lmv cell, the top cell's wires, vgamp with
* Cf into its loaded outputs). A top-level source may name a node inside the top cell.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ramlmv.sp
.csparam flo=1571e6
.param code=64
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Rrf rfin 0 50
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
Clp lop 0 20f
Cln lon 0 20f
Vd0 ds0 0 {vdd*b0}
Vd1 ds1 0 {vdd*b1}
Vd2 ds2 0 {vdd*b2}
Vd3 ds3 0 {vdd*b3}
Vd4 ds4 0 {vdd*b4}
Vd5 ds5 0 {vdd*b5}
Vd6 ds6 0 {vdd*b6}
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv
Iip 0 xdut.ifp dc 0 ac 1
Iin 0 xdut.ifn dc 0 ac 1

.control
let f2 = 2 * flo
set flo = "$&flo"
set f2 = "$&f2"
op
* supply, M0 (the extracted device by its nets) and the amplifier (every vgamp_core device
* whose drain or source is on VDD or on a degeneration resistor from VDD)
let itot = -i(vsup)
let im0 = abs(@n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos[ids])
let ivg = abs(@n.xdut.xvg.xcore.xmb2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xmb3.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xm11a.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xm11b.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xm5a.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xm5b.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xm9a.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xm9b.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xmcp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xmcp2.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xmpca.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xmpcb.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xmrp.nsg13_lv_nmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xmqa.nsg13_lv_pmos[ids]) + abs(@n.xdut.xvg.xcore.xmqb.nsg13_lv_pmos[ids])
let ivg = ivg + abs(@n.xdut.xvg.xcore.xmb5.nsg13_lv_pmos[ids])
let vif = v(xdut.ifp)
echo "i_total_a = $&itot"
echo "i_m0_a = $&im0"
echo "i_vgamp_a = $&ivg"
echo "v_if_v = $&vif"
ac lin 1 $flo $flo
let cp = imag(1 / v(xdut.ifp)) / (2 * pi * $flo)
echo "c_par_lo_f = $&cp"
ac lin 1 $f2 $f2
let cp = imag(1 / v(xdut.ifp)) / (2 * pi * $f2)
echo "c_par_2lo_f = $&cp"
.endc
.end
