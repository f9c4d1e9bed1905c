* lmv_block: the LMV cell oscillating alone at one corner, with a mismatch seed to start it
* python3 tools/sim.py benches/lmv_block.sp --corner tt --seed 1
.include $ROOT/cells/inductors.sp
.options method=gear reltol=1e-4
.param vb0v=0.550 vb3v=1.000 vtf=0.5
* vb0v: M0 at 1.8 mA at the balanced point (tt), 2.05 mA mean while oscillating; vb3v: X at
* 0.454 V at the balanced point (tt), M3's Vds - Vdsat 60 mV; vtf: VTUNE as a fraction of VDD

* supply: ramp 0 -> vdd in 100 ns through 1 ohm
VSUP VS 0 pwl(0 0 100n {vdd})
RSUP VS VDD 1

* RF port: 50 ohm to 0 V, DC-coupled, no tone
VRF  RFS 0 0
RRF  RFS RFIN 50
XLG  RFIN G0 lgate l=14.5n q=30
XLS  S0M 0 lsrc l=1.7n q=13
VM0  S0 S0M 0
XLTP VDD TP ltank l=5n q=13
XLTN VDD TN ltank l=5n q=13

XLMV G0 S0 TP TN IFP IFN VB0 VB3 VDD 0 lmv

* bank at code 64: D6 to VDD, the rest to 0 V, each through 1 kOhm; VTUNE = vdd/2 through 10 kOhm
XBANK TP TN VTUNE D0 D1 D2 D3 D4 D5 D6 VDD 0 bank
RD0 D0 0 1k
RD1 D1 0 1k
RD2 D2 0 1k
RD3 D3 0 1k
RD4 D4 0 1k
RD5 D5 0 1k
RD6 D6 VDD 1k
EVT VTH 0 VDD 0 {vtf}
RVT VTH VTUNE 10k

* prescaler load (20 fF) and the top cell's wire loads (30 fF per tank node, 13 fF per IF node,
* 20 fF on G0 and S0)
CLP TP 0 20f
CLN TN 0 20f
CWP TP 0 30f
CWN TN 0 30f
CWIP IFP 0 13f
CWIN IFN 0 13f
CWG G0 0 20f
CWS S0 0 20f

* bias stand-ins: ideal DC sources
VB0 VB0 0 {vb0v}
VB3 VB3 0 {vb3v}

* virtual-ground stand-in: transconductor-integrator of DC gain 1e4 and 300 MHz gain-bandwidth,
* Rf = 1 kOhm and Cf = 6 pF each side, output CM at the input CM, so Rf and Cf carry no DC
GA   0 NA IFP IFN 1m
RA   NA 0 10meg
CA   NA 0 0.53p
BOP  OUTP 0 V = 0.5*(v(IFP)+v(IFN)) + 0.5*v(NA)
BON  OUTN 0 V = 0.5*(v(IFP)+v(IFN)) - 0.5*v(NA)
RFP  OUTP IFN 1k
CFP  OUTP IFN 6p
RFN  OUTN IFP 1k
CFN  OUTN IFP 6p

.save v(tp) v(tn) v(ifp) v(ifn) v(xlmv.x) i(vm0)
.control
set num_threads=1
tran 5p 500n 0 10p
* over the last 100 ns: LO from rising zero crossings of TP - TN, amplitude per side (half the
* peak-to-peak; amp_v the smaller side's), IF-node CM, M0's drain, M0's mean current through lsrc
let vd = v(tp) - v(tn)
meas tran t1 when vd=0 rise=1 from=400n
meas tran t2 when vd=0 rise=121 from=400n
meas tran tpmax max v(tp) from=450n to=500n
meas tran tpmin min v(tp) from=450n to=500n
meas tran tnmax max v(tn) from=450n to=500n
meas tran tnmin min v(tn) from=450n to=500n
meas tran cmp avg v(ifp) from=400n to=500n
meas tran cmn avg v(ifn) from=400n to=500n
meas tran xav avg v(xlmv.x) from=400n to=500n
meas tran im0 avg i(vm0) from=400n to=500n
meas tran vdmax max vd from=480n to=500n
meas tran vdmin min vd from=480n to=500n
let ampp = (tpmax - tpmin)/2
let ampn = (tnmax - tnmin)/2
let amp = ampp
if ampn < ampp
  let amp = ampn
end
let afin = (vdmax - vdmin)/2
* settle: first 5 ns window from 0 whose differential amplitude is 90% of the final; settle_ns
* counts from the ramp's end (0 if the oscillation was already there), t90_ns from 0
let tset = -1
let t90 = -1
let tw = 0
while tw < 495e-9
  let twe = tw + 5e-9
  set ta = "$&tw"
  set tb = "$&twe"
  meas tran wmax max vd from=$ta to=$tb
  meas tran wmin min vd from=$ta to=$tb
  if (wmax - wmin)/2 >= 0.9*afin
    let t90 = tw + 5e-9
    let tset = 0
    if t90 > 100e-9
      let tset = t90 - 100e-9
    end
    let tw = 1
  end
  let tw = tw + 5e-9
end
* nothing under a figure's name unless the cell oscillates with at least 0.3 V per side
if (amp >= 0.3) & (t2 > t1) & (tset >= 0)
  let lo = 120/(t2 - t1)/1e6
  let cm = (cmp + cmn)/2
  let im = im0*1e3
  let ts = tset*1e9
  let t9 = t90*1e9
  echo "lo_mhz = $&lo"
  echo "amp_v = $&amp"
  echo "amp_tp_v = $&ampp"
  echo "amp_tn_v = $&ampn"
  echo "if_cm_v = $&cm"
  echo "x_v = $&xav"
  echo "i_m0_ma = $&im"
  echo "settle_ns = $&ts"
  echo "t90_ns = $&t9"
else
  echo "lmv_block: fail: no oscillation of at least 0.3 V per side (amp $&amp V)"
end
.endc
.end
