lmv_bias: the whole channel oscillating on its own bias, start-up and amplifier, no RF tone
* Design bench for the LO amplitude and the stress of M0-M4 at each corner, not sign-off; a mismatch
* sample starts it: python3 tools/sim.py benches/lmv_bias.sp --corner ss_cold --seed 1
.include $ROOT/cells/ramlmv.sp
.options method=gear reltol=1e-4

* the top cell as the channel bench builds it, from a 100 ns supply ramp through 1 ohm
VSUP vsup 0 pwl(0 0 100n {vdd})
RSUP vsup vdd 1
* RF: 50 ohm at 0 V, DC-coupled, no tone
RRF rfin 0 50
* bank code (param code, 64 unless altered): each pin at 0 V or VDD through 1 kOhm;
* VTUNE = vdd/2 through 10 kOhm
.param code=64
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
ED0 d0s 0 vdd 0 {b0}
ED1 d1s 0 vdd 0 {b1}
ED2 d2s 0 vdd 0 {b2}
ED3 d3s 0 vdd 0 {b3}
ED4 d4s 0 vdd 0 {b4}
ED5 d5s 0 vdd 0 {b5}
ED6 d6s 0 vdd 0 {b6}
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RD5 d5s d5 1k
RD6 d6s d6 1k
EVT vth 0 vdd 0 0.5
RVT vth vtune 10k
* loads: outputs 1 pF each and 10 kOhm between them; prescaler 20 fF on each LO pin
COP outp 0 1p
CON outn 0 1p
ROD outp outn 10k
CLP lop 0 20f
CLN lon 0 20f
XDUT rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv
* R_S read-out at this corner: the bias's rppd (1 um x 23.3 um) at a known 10 uA
IRR 0 rr 10u
XRR rr 0 0 rppd w=1u l=23.3u

.save v(lop) v(lon) v(xdut.ifp) v(xdut.ifn) v(xdut.xlmv.x) v(xdut.xlmv.g) v(xdut.s0)
+ v(xdut.xlmv.g3) v(xdut.xlmv.g4) v(xdut.xls.m) v(xdut.xbias.rs) v(rr) i(vsup)
.control
set num_threads=1
tran 5p 400n 0 10p
* window 300-400 ns: the oscillation settles within 230 ns at every corner in the channel's runs
let tp = v(lop)
let tn = v(lon)
let ip = v(xdut.ifp)
let in = v(xdut.ifn)
let x = v(xdut.xlmv.x)
let g = v(xdut.xlmv.g)
let s0 = v(xdut.s0)
let g3 = v(xdut.xlmv.g3)
let g4 = v(xdut.xlmv.g4)
let vd = tp - tn
* M0's mean current: the mean voltage on lsrc's series resistance over that resistance (the
* inductor carries no mean voltage); that resistance is 2 pi 1.5754 GHz x 1.7 nH / 13
let rls = 2 * 3.14159265 * 1.5754e9 * 1.7e-9 / 13
let n = length(time)
let rref = v(rr)[n-1] / 10e-6
let ibias = v(xdut.xbias.rs)[n-1] / rref
meas tran t1 when vd=0 rise=1 from=300n
meas tran t2 when vd=0 rise=121 from=300n
meas tran tpmax max tp from=300n to=400n
meas tran tpmin min tp from=300n to=400n
meas tran tnmax max tn from=300n to=400n
meas tran tnmin min tn from=300n to=400n
meas tran cmp avg ip from=300n to=400n
meas tran cmn avg in from=300n to=400n
meas tran xav avg x from=300n to=400n
meas tran vls avg v(xdut.xls.m) from=300n to=400n
meas tran isup avg i(vsup) from=300n to=400n
meas tran d1max max vd from=300n to=350n
meas tran d1min min vd from=300n to=350n
meas tran d2max max vd from=350n to=400n
meas tran d2min min vd from=350n to=400n
* device voltages, M0-M4 (d g s): M0 (x g s0), M1 (tp tn ip), M2 (tn tp in), M3 (ip g3 x),
* M4 (in g4 x); each the largest of |Vgs|, |Vgd|, |Vds|
let a0 = abs(g - s0)
let b0 = abs(g - x)
let c0 = abs(x - s0)
let a1 = abs(tn - ip)
let b1 = abs(tn - tp)
let c1 = abs(tp - ip)
let a2 = abs(tp - in)
let c2 = abs(tn - in)
let a3 = abs(g3 - x)
let b3 = abs(g3 - ip)
let c3 = abs(ip - x)
let a4 = abs(g4 - x)
let b4 = abs(g4 - in)
let c4 = abs(in - x)
let m0v = (a0 + b0 + abs(a0 - b0)) / 2
let m0v = (m0v + c0 + abs(m0v - c0)) / 2
let m1v = (a1 + b1 + abs(a1 - b1)) / 2
let m1v = (m1v + c1 + abs(m1v - c1)) / 2
let m2v = (a2 + b1 + abs(a2 - b1)) / 2
let m2v = (m2v + c2 + abs(m2v - c2)) / 2
let m3v = (a3 + b3 + abs(a3 - b3)) / 2
let m3v = (m3v + c3 + abs(m3v - c3)) / 2
let m4v = (a4 + b4 + abs(a4 - b4)) / 2
let m4v = (m4v + c4 + abs(m4v - c4)) / 2
* gate and drain to body (VSS), M0-M4: the tank nodes carry M1-M2's gates and drains
let gb = (abs(tp) + abs(tn) + abs(abs(tp) - abs(tn))) / 2
meas tran vm0 max m0v from=300n to=400n
meas tran vm1 max m1v from=300n to=400n
meas tran vm2 max m2v from=300n to=400n
meas tran vm3 max m3v from=300n to=400n
meas tran vm4 max m4v from=300n to=400n
meas tran vgb max gb from=300n to=400n
meas tran vg3 max g3 from=300n to=400n
meas tran vg4 max g4 from=300n to=400n
let vgb = (vgb + vg3 + abs(vgb - vg3)) / 2
let vgb = (vgb + vg4 + abs(vgb - vg4)) / 2
let vmax = (vm0 + vm1 + abs(vm0 - vm1)) / 2
let vmax = (vmax + vm2 + abs(vmax - vm2)) / 2
let vmax = (vmax + vm3 + abs(vmax - vm3)) / 2
let vmax = (vmax + vm4 + abs(vmax - vm4)) / 2
let ampp = (tpmax - tpmin) / 2
let ampn = (tnmax - tnmin) / 2
let amax = (ampp + ampn + abs(ampp - ampn)) / 2
let amin = (ampp + ampn - abs(ampp - ampn)) / 2
let a1w = (d1max - d1min) / 2
let a2w = (d2max - d2min) / 2
let drift = (a2w - a1w) / a2w
* amplitude per side, half the peak-to-peak; drift, the differential amplitude's change between
* the window's halves (fraction)
* start: the first time the differential voltage reaches 90% of its final peak, after the
* ramp's end (0 when it was already there)
let thr = 0.9 * d2max
meas tran t90 when vd=$&thr rise=1
let tst = (t90 - 100e-9) * 1e9
let tst = (tst gt 0) * tst
* nothing under a figure's name unless both sides oscillate with at least 0.3 V and the bias
* reference runs (over 5 uA)
if (amin >= 0.3) & (t2 > t1) & (ibias > 5e-6)
  let lo = 120 / (t2 - t1) / 1e6
  let cm = (cmp + cmn) / 2
  let im = vls / rls * 1e3
  let idd = -isup * 1e3
  let ibu = ibias * 1e6
  echo "lo_mhz = $&lo"
  echo "i_m0_ma = $&im"
  echo "amp_v = $&amax"
  echo "amp_min_v = $&amin"
  echo "amp_tp_v = $&ampp"
  echo "amp_tn_v = $&ampn"
  echo "amp_drift = $&drift"
  echo "osc_settle_ns = $&tst"
  echo "vmax_dev_v = $&vmax"
  echo "vmax_dev_m0_v = $&vm0"
  echo "vmax_dev_m1_v = $&vm1"
  echo "vmax_dev_m2_v = $&vm2"
  echo "vmax_dev_m3_v = $&vm3"
  echo "vmax_dev_m4_v = $&vm4"
  echo "vmax_gb_v = $&vgb"
  echo "if_cm_v = $&cm"
  echo "x_v = $&xav"
  echo "idd_ma = $&idd"
  echo "i_bias_ua = $&ibu"
else
  echo "lmv_bias: fail: no oscillation of at least 0.3 V per side, or the bias is off (amplitude $&amin V, bias $&ibias A)"
end
.endc
.end
