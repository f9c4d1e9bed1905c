ramlmv model_osc: LO, amplitude and pushing by M0's current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ramlmv.sp

.param code=64
* DC supply: both runs start from the operating point, which sets the slow bias and gate networks
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
* RF: 50 ohm at 0 V
Rrf rfin 0 50
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
* the prescaler's load
Clp lop 0 20f
Cln lon 0 20f
* code bits, D6 MSB, each through 1 kOhm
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
Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv
* into M0's gate net g (behind R_b from VB0): 0 in the first run, M0's current + 2% in the second
Ik 0 xdut.xlmv.g dc 0
* v(xdut.xls.m): the voltage on lsrc's series resistance, M0's source current times it
.save v(lop) v(lon) v(xdut.xls.m)

.control
set num_threads=1
* step ceiling 8 ps, for the model bench's 3 CPU-minutes a corner: trap runs an LC oscillator slow
* by (omega h)^2/12, about 0.55 MHz more than at the channel's 4 ps, in both runs alike; K_I reads
* 1.8% above its 4 ps, 200-300 ns value at tt (6 ps: 2.2%; design notes, model 3), and the LO
* printed here is the model's, not a row's
set tmax = 8p
* window 50-70 ns: the LO is up 12-14 ns after the op (tt, ss_cold); the two runs' LO
* difference then relaxes with M0's gate network (R_b into C_b + Cgs + Cex, 24 ns), and from
* 50 ns on K_I reads 2.2-2.8% above its value 200 ns on. Early is also exact: meas returns its
* times to 7 digits, 0.01 ps here, 0.1 ps past 100 ns
set twin = 50n
set tend = 70n
* the amplitude floor over the window's last 2 ns (3 LO periods)
set tfloor = 68n

* lsrc's series resistance (cells/inductors.sp): M0's current is the voltage on it over it
op
let rls = @r.xdut.xls.r1[resistance]
set rls = "$&rls"
let i0 = v(xdut.xls.m)/rls
set i0 = "$&i0"
* injected current: gm times R_b (with VB0's own source resistance) measured as the op's
* response to 1 uA, and ik scaled to 2% of M0's current at the op (0.23 uA at tt; oscillating,
* the two runs' mean currents read 1.8% apart)
alter @ik[dc] = 1u
op
let gr = (v(xdut.xls.m)/$rls - $i0)/1u
let ik = 0.02*$i0/gr
set ik = "$&ik"

set ok = 1
foreach run 1 2
  * a fresh circuit, so that rusage counts this run alone
  reset
  if $run eq 2
    alter @ik[dc] = $ik
  end
  tran $tmax $tend 0 $tmax
  set p$run = $curplot
  let ta = -1
  let t2 = -1
  let tb = -1
  meas tran ta when v(lop)=v(lon) rise=1 from=$twin > /dev/null
  meas tran t2 when v(lop)=v(lon) rise=2 from=$twin > /dev/null
  meas tran tb when v(lop)=v(lon) rise=last from=$twin > /dev/null
  * whole LO periods between the first and the last rising crossing
  let nper = floor((tb - ta)/(t2 - ta) + 0.5)
  if (ta > 0) & (t2 > ta) & (tb > t2) & (nper >= 10)
    let lo = nper/(tb - ta)
    meas tran q integ v(xdut.xls.m) from=$&ta to=$&tb > /dev/null
    let im = q/(tb - ta)/$rls
    meas tran pmax max v(lop) from=$twin to=$tend > /dev/null
    meas tran pmin min v(lop) from=$twin to=$tend > /dev/null
    meas tran nmax max v(lon) from=$twin to=$tend > /dev/null
    meas tran nmin min v(lon) from=$twin to=$tend > /dev/null
    let ap = pmax - pmin
    let an = nmax - nmin
    let amp = 0.25*(ap + an - abs(ap - an))
    meas tran pmax max v(lop) from=$tfloor to=$tend > /dev/null
    meas tran pmin min v(lop) from=$tfloor to=$tend > /dev/null
    meas tran nmax max v(lon) from=$tfloor to=$tend > /dev/null
    meas tran nmin min v(lon) from=$tfloor to=$tend > /dev/null
    let ap = pmax - pmin
    let an = nmax - nmin
    let aend = 0.25*(ap + an - abs(ap - an))
    if aend < 0.3
      echo "model_osc: run $run: $&aend V per side at the end of its window, under 0.3 V"
      set ok = 0
    end
  else
    echo "model_osc: run $run: no LO in the window"
    set ok = 0
  end
  let points = length(time)
  echo "points_$run = $&points"
  * ngspice's own count; its analysis time reads the wall clock, the CPU's only on a free core
  echo "rusage of run $run:"
  rusage time tranpoints rejected
end

if $ok eq 1
  * run 1 at M0's operating current, run 2 (k) with the injected current
  let f1 = {$p1}.lo/1e6
  let a1 = {$p1}.amp
  let i1 = {$p1}.im*1e3
  let f2 = {$p2}.lo/1e6
  let a2 = {$p2}.amp
  let i2 = {$p2}.im*1e3
  let ki = (f2 - f1)/(i2 - i1)
  let di = 100*(i2/i1 - 1)
  let ikua = $ik*1e6
  echo "lo_mhz = $&f1"
  echo "amp_v = $&a1"
  echo "i_m0_ma = $&i1"
  echo "lo_k_mhz = $&f2"
  echo "amp_k_v = $&a2"
  echo "i_m0_k_ma = $&i2"
  echo "i_step_pct = $&di"
  echo "ik_ua = $&ikua"
  * K_I only from currents 1-4% apart
  if (di > 1) & (di < 4)
    echo "k_i_mhz_per_ma = $&ki"
  else
    echo "model_osc: M0's currents $&di % apart, outside 1-4%: no K_I"
  end
end
.endc
.end
