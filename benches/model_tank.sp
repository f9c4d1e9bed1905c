model_tank: the tank's differential admittance around the LO with the LMV cell's current off
* One of the model bench's block runs (benches/model.py). ltank on each side, the bank at the
* code, the lmv cell with M0 off (VB0 at 0 V: no current, so the cross-coupled pair adds no
* negative conductance), VB3 at its value in the channel (vb3v), the prescaler's 20 fF and the
* top cell's 30 fF wire estimate on each tank node. The passive tank's loss (inductors, the bank's
* switches and bias, the M3-M4 gate feed through its coupling MIMs) sets R_T = omega L_T Q of the
* LMV cell paper, Section V. Also the share of the tank's swing that reaches M3-M4's gates.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/inductors.sp
.param code=64 vb3v=1.0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.csparam fstart=1.30e9 fstop=1.85e9

VDD vdd 0 {vdd}
XLTP vdd tp ltank l=5n q=13
XLTN vdd tn ltank l=5n q=13
XWTP tp 0 cparasitic c=30f
XWTN tn 0 cparasitic c=30f
Clp tp 0 20f
Cln tn 0 20f
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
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
XBANK tp tn vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 bank
VB0 vb0 0 0
VB3 vb3 0 {vb3v}
XL g0 0 tp tn ifp ifn vb0 vb3 vdd 0 lmv
RG0 g0 0 50
* differential test current into TP, out of TN
Itk tn tp dc 0 ac 1

.control
set fstart = "$&fstart"
set fstop = "$&fstop"
ac lin 56 $fstart $fstop
let zd = v(tp) - v(tn)
let yre = real(1 / zd)
let yim = imag(1 / zd)
let kg = abs((v(xl.g3) - v(xl.g4)) / zd)
set width=200
set height=10000
echo "@@table"
print yre yim kg
echo "@@end"
.endc
.end
