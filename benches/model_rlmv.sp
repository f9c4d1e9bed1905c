ramlmv model_rlmv: the LMV cell's IF output admittance while it commutates
* The whole channel as model_osc runs it (RF source off, code from the caller), its amplifier's
* inputs reached through two test sources: a differential tone of vt peak at ft in series with
* INP and INN. Their currents are what the cell's IF nodes take, so the cell's IF admittance is
* their differential current over the IF nodes' differential voltage (ramlmv/modelruns.py).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$RAMLMV_IF

.param code=64 vt=2m ft=40e6
.csparam tend=70e-9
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
Vd0 ds0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 ds1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 ds2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 ds3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 ds4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 ds5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd6 ds6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ifp ifn vgp vgn ramlmv_if
* the tone, half on each side: v(vgp) - v(ifp) = vt/2 sin, v(vgn) - v(ifn) = -vt/2 sin; i(vtp),
* i(vtn) flow from the amplifier's input into the cell's IF node
VTP vgp ifp dc 0 sin(0 {vt/2} {ft})
VTN vgn ifn dc 0 sin(0 {-vt/2} {ft})
* v(xdut.xls.m): the voltage on lsrc's series resistance, M0's source current times it
.save v(lop) v(lon) v(ifp) v(ifn) v(vgp) v(vgn) v(outp) v(outn) i(vtp) i(vtn) v(xdut.xls.m)

.control
* the oscillator runs' step ceiling (model_osc)
set tmax = 8p
set tend = "$&tend"
tran $tmax $tend 0 $tmax
write model_rlmv.raw
let rls = @r.xdut.xls.r1[resistance]
echo "r_ls_ohm = $&rls"
let points = length(time)
echo "points_rlmv = $&points"
* ngspice's own count; its analysis time reads the wall clock (design notes, model 5)
echo "rusage of the run:"
rusage time tranpoints rejected
.endc
.end
