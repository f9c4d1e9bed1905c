model_input: M0's stage and both switching pairs at the balanced point, for the model
* One of the model bench's block runs (benches/model.py): the top cell at DC, RF from 50 ohm at
* 0 V. Each IF node floats at DC (M1-M2 set it) and is shorted at RF and IF through an ammeter:
* ncm reads the common-mode RF current that M3-M4 deliver (the LMV cell paper's I(omega_RF)), nd
* the IF current (I_IFP - I_IFN) / 2 of its equation 7.
.include $SIGNOFF_HEADER
* ngspice refuses .noise under KLU
.options sparse
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ramlmv.sp
* RF, LO (the model bench sets the LO it measured), the pushing offset
.csparam frf=1575.42e6 flo=1571e6 fpush=1e6
* M0's mean current while the cell oscillates (im0osc, from the model's oscillating run; 0 keeps the
* operating point's): the oscillation raises it 10-18% at a fixed gate (design notes, model 11),
* and the stage converts at that bias. It is set by a current into M0's gate net, as model_osc does.
.csparam im0osc=0

* the top cell with its fixture at DC; its tank nodes held at VDD (AC grounds)
VDD vdd 0 {vdd}
Vrf rfs 0 dc 0 ac 1
Rrf rfs rfin 50
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
VTP lop 0 {vdd}
VTN lon 0 {vdd}
Vd6 ds6 0 {vdd}
Rd6 ds6 d6 1k
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 0 1k
Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv
Ik 0 xdut.xlmv.g dc 0
* IF nodes: DC free, AC short (0.04 ohm at 4.42 MHz, against the amplifier's input) through
* ammeters; a top-level element may name a node inside the top cell
VIP xdut.ifp ap 0
VIN xdut.ifn an 0
CAP ap 0 1u
CAN an 0 1u
* ncm = I_IFP + I_IFN, nd = (I_IFP - I_IFN) / 2, in volts per ampere
HCP hc 0 VIP 1
HCN ncm hc VIN 1
HDP hd 0 VIP 0.5
HDN nd hd VIN -0.5

.control
* the IF and the other sideband, on either side of the LO
let fif = abs(frf - flo)
let fimg = 2 * flo - frf
let f3a = 3 * flo + fif
let f3b = 3 * flo - fif
let f5a = 5 * flo + fif
let f5b = 5 * flo - fif
* as shell variables: each analysis makes a new plot, and vectors stay behind in theirs
set frf = "$&frf"
set fif = "$&fif"
set fimg = "$&fimg"
set f3a = "$&f3a"
set f3b = "$&f3b"
set f5a = "$&f5a"
set f5b = "$&f5b"
set fpush = "$&fpush"
set im0t = "$&im0osc"
op
* M0's current by lsrc's series resistance; with im0osc given, the gate current that takes it there
* from the response to 1 uA
let rls = @r.xdut.xls.r1[resistance]
set rlsv = "$&rls"
let ibal = v(xdut.xls.m)/rls
set ibalv = "$&ibal"
echo "i_m0_bal_a = $&ibal"
if $im0t > 0
  alter @ik[dc] = 1u
  op
  let gr = (v(xdut.xls.m)/$rlsv - $ibalv)/1u
  let ik = ($im0t - $ibalv)/gr
  set ikv = "$&ik"
  alter @ik[dc] = $ikv
  op
end
* operating point: M0's current, the pairs' gm (the extracted devices by their nets:
* M1 xm_tp_tn_ifp, M3 xm_ifp_g3_x, M0 xm_s0_g_x), the IF nodes' level
let im0 = abs(@n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos[ids])
let gm1 = @n.xdut.xlmv.xm_tp_tn_ifp.nsg13_lv_nmos[gm]
let gm3 = @n.xdut.xlmv.xm_ifp_g3_x.nsg13_lv_nmos[gm]
let gm0 = @n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos[gm]
let vif = v(xdut.ifp)
let vx = v(xdut.xlmv.x)
let vg3 = v(xdut.xlmv.g3)
let vb3v = v(xdut.vb3)
let vb0v = v(xdut.vb0)
echo "i_m0_a = $&im0"
echo "gm1_s = $&gm1"
echo "gm3_s = $&gm3"
echo "gm0_s = $&gm0"
echo "v_if_v = $&vif"
echo "v_x_v = $&vx"
echo "v_g3_v = $&vg3"
echo "v_b3_v = $&vb3v"
echo "v_b0_v = $&vb0v"
* input: RF current per pin volt, and the input impedance
ac lin 1 $frf $frf
let gin = abs(v(ncm) / v(rfin))
let zr = real(v(rfin) / (-i(vrf)))
let zi = imag(v(rfin) / (-i(vrf)))
let avgs = abs((v(xdut.xlmv.g) - v(xdut.s0)) / v(rfin))
echo "g_in_s = $&gin"
echo "a_gs = $&avgs"
echo "zin_re_ohm = $&zr"
echo "zin_im_ohm = $&zi"
* noise of every device: the common-mode RF current at each sideband of the LO and its odd
* harmonics, the IF current at the IF, M0's current at 1 MHz
noise v(ncm) vrf lin 1 $frf $frf 1
echo "@@noise rf"
print all
noise v(ncm) vrf lin 1 $fimg $fimg 1
echo "@@noise img"
print all
noise v(ncm) vrf lin 1 $f3a $f3a 1
echo "@@noise h3a"
print all
noise v(ncm) vrf lin 1 $f3b $f3b 1
echo "@@noise h3b"
print all
noise v(ncm) vrf lin 1 $f5a $f5a 1
echo "@@noise h5a"
print all
noise v(ncm) vrf lin 1 $f5b $f5b 1
echo "@@noise h5b"
print all
noise v(nd) vrf lin 1 $fif $fif 1
echo "@@noise if"
print all
noise v(ncm) vrf lin 1 $fpush $fpush 1
echo "@@noise push"
print all
echo "@@end"
.endc
.end
