* bank_swing: the tank bank alone at the oscillation's amplitude: every MOS's largest voltages, the
* loss and capacitance per side (python3 tools/sim.py benches/bank_swing.sp --corner tt)
.options method=gear reltol=1e-4
* A = 0.65 V per side, the top of the amplitude budget (ramlmv architecture, Budgets) with margin
.param amp=0.65 kcm=0.2 fo=1.571e9

VDD  VDD 0 {vdd}
VZ   ZERO 0 0
* tank nodes: VDD +- A sin(wt) - KCM A cos(2wt), peaks at VDD + 1.2 A and dips to VDD - 0.8 A,
* the shape of the tank bench at tt (the 2 f_LO common mode rises at both extremes); the envelope
* ramps over the first 5 ns. Codes through 1 kOhm, VTUNE = vdd/2 through 10 kOhm.
BTP  TPX 0 V = {vdd} + min(time/5e-9, 1)*{amp}*(sin(2*pi*{fo}*time) - {kcm}*cos(4*pi*{fo}*time))
BTN  TNX 0 V = {vdd} + min(time/5e-9, 1)*{amp}*(-sin(2*pi*{fo}*time) - {kcm}*cos(4*pi*{fo}*time))
VMP  TPX TP 0
VMN  TNX TN 0
VVT  VT  0 {vdd/2}
RVT  VT  VTUNE 10k
VC0 C0 0 0
VC1 C1 0 0
VC2 C2 0 0
VC3 C3 0 0
VC4 C4 0 0
VC5 C5 0 0
VC6 C6 0 0
RD0 C0 D0 1k
RD1 C1 D1 1k
RD2 C2 D2 1k
RD3 C3 D3 1k
RD4 C4 D4 1k
RD5 C5 D5 1k
RD6 C6 D6 1k
XDUT TP TN VTUNE D0 D1 D2 D3 D4 D5 D6 VDD 0 bank

.control
set num_threads=1
* name drain gate source bulk, for every MOS of the bank: a MOS added to the bank must be added
* here (the kit's MOS are subcircuits, so terminals are probed through their nodes)
set devs = ( xs0 xdut.a0 d0 xdut.b0 zero )
set devs = ( $devs xs1 xdut.a1 d1 xdut.b1 zero )
set devs = ( $devs xs2 xdut.a2 d2 xdut.b2 zero )
set devs = ( $devs xs3 xdut.a3 d3 xdut.b3 zero )
set devs = ( $devs xs4 xdut.a4 d4 xdut.b4 zero )
set devs = ( $devs xs5 xdut.a5 d5 xdut.b5 zero )
set devs = ( $devs xs6 xdut.a6 d6 xdut.b6 zero )
set devs = ( $devs xp0 xdut.n0 d0 xdut.vm xdut.vm )
set devs = ( $devs xp1 xdut.n1 d1 xdut.vm xdut.vm )
set devs = ( $devs xp2 xdut.n2 d2 xdut.vm xdut.vm )
set devs = ( $devs xp3 xdut.n3 d3 xdut.vm xdut.vm )
set devs = ( $devs xp4 xdut.n4 d4 xdut.vm xdut.vm )
set devs = ( $devs xp5 xdut.n5 d5 xdut.vm xdut.vm )
set devs = ( $devs xp6 xdut.n6 d6 xdut.vm xdut.vm )
set devs = ( $devs xn0 xdut.n0 d0 zero zero )
set devs = ( $devs xn1 xdut.n1 d1 zero zero )
set devs = ( $devs xn2 xdut.n2 d2 zero zero )
set devs = ( $devs xn3 xdut.n3 d3 zero zero )
set devs = ( $devs xn4 xdut.n4 d4 zero zero )
set devs = ( $devs xn5 xdut.n5 d5 zero zero )
set devs = ( $devs xn6 xdut.n6 d6 zero zero )
set devs = ( $devs xm1 xdut.x xdut.vin xdut.vm xdut.vm )
set devs = ( $devs xm2 xdut.vm xdut.g2 vdd vdd )
set devs = ( $devs xm3 zero xdut.x xdut.g2 xdut.g2 )
set devs = ( $devs xmc zero xdut.vmc zero zero )
set devs = ( $devs xmvp vtune xdut.gvp vtune vdd )
set devs = ( $devs xmvn vtune xdut.gvn vtune vdd )
* the number of devices in DEVS
set ndev = 27
set fo = 1.571e9
op
let hi = v(vdd)
set hi = "$&hi"
set ok = 1
set allmax = 0
set alldev = none
* codes 0, 127 and 85 (on and off bits side by side), 60 ns each from the operating point (the rail
* and the bit nodes settle within 5 x 8 ns): device voltages over 10-60 ns, against the kit's 1.6 V
* for sg13_lv (VGS_MAX, VGD_MAX, VDS_MAX, VGB_MAX)
foreach code 0 127 85
  * the code's bits: 85 = bits 0, 2, 4, 6
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    alter $src dc = 0
  end
  if $code = 127
    foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
      alter $src dc = $hi
    end
  end
  if $code = 85
    foreach src vc0 vc2 vc4 vc6
      alter $src dc = $hi
    end
  end
  destroy all
  save all i(vmp) i(vmn) i(vdd)
  tran 5p 60n 10n 5p
  * device voltages
  let qmax = 0*vector(4)
  set qd0 = none
  set qd1 = none
  set qd2 = none
  set qd3 = none
  let kk = 0
  while kk < $ndev
    let j = kk*5 + 1
    set dn = $devs[$&j]
    let j = kk*5 + 2
    set nd = $devs[$&j]
    let j = kk*5 + 3
    set ng = $devs[$&j]
    let j = kk*5 + 4
    set ns = $devs[$&j]
    let j = kk*5 + 5
    set nb = $devs[$&j]
    let q = 0*vector(4)
    let q[0] = vecmax(abs(v($ng) - v($ns)))
    let q[1] = vecmax(abs(v($ng) - v($nd)))
    let q[2] = vecmax(abs(v($nd) - v($ns)))
    let q[3] = vecmax(abs(v($ng) - v($nb)))
    if q[0] > qmax[0]
      let qmax[0] = q[0]
      set qd0 = $dn
    end
    if q[1] > qmax[1]
      let qmax[1] = q[1]
      set qd1 = $dn
    end
    if q[2] > qmax[2]
      let qmax[2] = q[2]
      set qd2 = $dn
    end
    if q[3] > qmax[3]
      let qmax[3] = q[3]
      set qd3 = $dn
    end
    let kk = kk + 1
  end
  let vq = qmax[0]
  echo "vgs_max_code{$code}_v = $&vq"
  echo "bank_swing: code $code largest vgs on $qd0"
  let vq = qmax[1]
  echo "vgd_max_code{$code}_v = $&vq"
  echo "bank_swing: code $code largest vgd on $qd1"
  let vq = qmax[2]
  echo "vds_max_code{$code}_v = $&vq"
  echo "bank_swing: code $code largest vds on $qd2"
  let vq = qmax[3]
  echo "vgb_max_code{$code}_v = $&vq"
  echo "bank_swing: code $code largest vgb on $qd3"
  let vq = vecmax(qmax)
  if vq > $allmax
    set allmax = "$&vq"
    set alldev = "$qd0 $qd1 $qd2 $qd3 (vgs vgd vds vgb) at code $code"
  end
  * loss and capacitance at amplitude over the last 8 periods: the fundamental of V(TP) against the
  * in-phase and quadrature fundamentals of (I(TP) - I(TN)) / 2; the supply's mean current
  let t2 = 60e-9
  let t1 = t2 - 8/$fo
  let tw = t2 - t1
  set t1 = "$&t1"
  let idf = (i(vmp) - i(vmn))/2
  let ps = idf*sin(2*pi*$fo*time)
  let pc = idf*cos(2*pi*$fo*time)
  let pv = v(tp)*sin(2*pi*$fo*time)
  meas tran va integ pv from=$t1 to=60n > /dev/null
  meas tran gs integ ps from=$t1 to=60n > /dev/null
  meas tran gc integ pc from=$t1 to=60n > /dev/null
  meas tran iddm avg i(vdd) from=$t1 to=60n > /dev/null
  let amp = 2*va/tw
  let g = 2*gs/tw/amp
  let cc = 2*gc/tw/amp/(2*pi*$fo)*1e15
  let idd = -iddm*1e6
  if (g > 0) & (cc > 100)
    let rp = 1/g
    echo "rpar_code{$code}_ohm = $&rp"
    echo "c_code{$code}_ff = $&cc"
    echo "idd_code{$code}_ua = $&idd"
  else
    echo "bank_swing: code $code gave no sane loss or capacitance"
    set ok = 0
  end
  unlet gs gc iddm va
end
if $ok = 1
  echo "vmax_v = $allmax"
  echo "bank_swing: largest of all on $alldev"
end
.endc
.end
