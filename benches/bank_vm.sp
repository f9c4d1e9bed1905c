bank_vm: loop gain, output impedance and step response of the bank's VM rail
* Sign-off bench "bank_vm" (row vm_phase_margin). The run adds the corner models, .temp,
* .param vdd and the cells; this deck instantiates the bank alone and reaches the rail's inner
* nodes (xdut.vm, xdut.x, xdut.g2) by name, so the rail is the cell's own and nothing is copied.
* It runs on the bank's extraction (tools/pexmerge.py names each MOS by its drain, gate and
* source nets): M1 is xm_x_vin_vm, M2 xm_vm_g2_vdd, M3 xm_g2_x_vss.
*
* The rail (cells/bank.sp, "VM rail"): a flipped voltage follower. One loop: VM -> M1's source
* -> X (R_B) -> M3 (follower) -> G2 -> M2 -> VM. Its load range has two ends: code 0, every
* bit off, the seven bit PMOS conducting from VM into their Nk nodes (each an RC of about 5 ns
* into the bit's MIMs: capacitance below 30 MHz, a resistive damping load above), and code 127,
* every bit on, the bit PMOS off: VM carries only M1, the decoupling and the junctions.
*
* Fixture (ramlmv architecture, Benches): supply from {vdd} through 1 ohm; TP and TN at VDD (as
* through the tank inductors); codes through 1 kOhm; VTUNE = vdd/2 through 10 kOhm.
*
* Loop gain: the cell has no wire to cut, so the loop is broken at a node instead. A 1 F
* capacitor from a loop node to VSS holds that node at AC ground and leaves the DC point as it
* is. With the rail's output impedance Z (the loop closed) and Zh (the node held), Blackman's
* formula at VM gives the return ratio about that break, T = Zh / Z - 1 (VM held stops the loop,
* so the short-circuit ratio is 0): the forward path's gain with every node loaded as in the
* closed loop. The break at G2 (M2's gate, the loop's last inner node) gives the figures. The
* break at X (M1's drain) is a cross-check, printed in the log only: it agrees within 1 deg where
* M1 is saturated, and means nothing where M1 is at the edge of triode (ff_hot: its drain then
* feeds back to its source, and that return ratio falls to 2.4 dB). The G2 break was checked
* against Tian's method with a probe in series with M2's gate, in a scratch copy of the cell
* (tt, code 127): unity gain at 33.4 MHz in both, 57.4 deg here against 55.9 deg by Tian (M2's
* gate-drain capacitance is counted on the other side of the break); with VIN's capacitor, 82.2
* against 79.7 deg (design notes, bank 23).
* PM = 180 deg + arg T at |T| = 1, worst over every unity crossing and both codes.
*
* Figures:
*   vm_pm_deg                 worst phase margin (both codes, every crossing; break at G2)
*   vm_pm0_deg, vm_pm127_deg  phase margin at code 0 and at code 127
*   vm_ugf_mhz                lowest unity-gain frequency of T (break at G2), either code
*   vm_t0_db                  lowest low-frequency loop gain (1 kHz, break at G2)
*   vm_zlf_ohm                largest output impedance at 1 kHz (either code)
*   vm_zpeak_ohm, vm_zpeak_mhz, vm_zpeak_ratio
*                             largest |Z(VM)| from 1 kHz to 3 GHz, its frequency (0.001 MHz when
*                             |Z| never rises above its 1 kHz value), and the ratio of that peak
*                             to the 1 kHz value (the code with the larger ratio)
*   vm_v, vm_v127             VM's DC level at code 0 and at code 127
*   m1_sat_mv                 M1's |Vds| - |Vdsat| (least of the two codes): the loop's gain
*                             rests on M1 in saturation
*   idd0_ua, idd127_ua        the bank's supply current at codes 0 and 127
*   vm_overshoot_pct          a 2 uA load step drawn from VM (1 ns edges) at each code: largest
*                             excursion of VM beyond its final step, in % of that step (worst
*                             of on-step and off-step, both codes)
*   vm_settle_ns              time after the load step for VM to stay within 10% of its final
*                             step (worst)
* A figure is printed only if every measurement behind it was found and is sane: the loop's
* gain at 1 kHz positive and above 1, a unity crossing found, M1 conducting, the load step
* settled within its window. One run takes about 30 s of CPU.

VDD0 vdd0 0 {vdd}
RDD vdd0 vdd 1
VTP TP vdd 0
VTN TN vdd 0
VVT vt 0 {vdd/2}
RVT vt VTUNE 10k
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VC5 c5 0 0
VC6 c6 0 0
RD0 c0 d0 1k
RD1 c1 d1 1k
RD2 c2 d2 1k
RD3 c3 d3 1k
RD4 c4 d4 1k
RD5 c5 d5 1k
RD6 c6 d6 1k
XDUT TP TN VTUNE d0 d1 d2 d3 d4 d5 d6 vdd 0 bank
* AC test current into VM, and the load step drawn from VM (transient)
IZ 0 xdut.vm dc 0 ac 0
IST xdut.vm 0 dc 0
* the breaks: 1 F holds the node at AC ground when switched in (1e-21 F otherwise)
CHG xdut.g2 0 1e-21
CHX xdut.x 0 1e-21

.control
set num_threads=1
set ok = 1
set pm_w = 1000
set ugf_w = 1e12
set t0_w = 1e12
set zlf_w = 0
set zpk_w = 0
set zpf_w = 0
set zr_w = 0
set m1_w = 1000
set os_w = -1000
set st_w = 0
* the supply's level, for the codes' high level
op
let hi = v(vdd0)
set hi = "$&hi"
destroy $curplot
foreach code 0 127
  if $code = 0
    set lvl = 0
  else
    set lvl = $hi
  end
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    alter $src dc = $lvl
  end

  * ---- operating point
  op
  let vmv = v(xdut.vm)
  let vx = v(xdut.x)
  let vg2 = v(xdut.g2)
  let idd = -1e6 * i(vdd0)
  let i1 = 1e6 * abs(@n.xdut.xm_x_vin_vm.nsg13_lv_pmos[ids])
  let i2 = 1e6 * abs(@n.xdut.xm_vm_g2_vdd.nsg13_lv_pmos[ids])
  let i3 = 1e6 * abs(@n.xdut.xm_g2_x_vss.nsg13_lv_pmos[ids])
  let m1 = 1000 * (abs(@n.xdut.xm_x_vin_vm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm_x_vin_vm.nsg13_lv_pmos[vdss]))
  echo "bank_vm: code $code op vm $&vmv x $&vx g2 $&vg2 idd_ua $&idd i_m1_ua $&i1 i_m2_ua $&i2 i_m3_ua $&i3 m1_sat_mv $&m1"
  if $code = 0
    set vm0 = "$&vmv"
    set idd0 = "$&idd"
  else
    set vm127 = "$&vmv"
    set idd127 = "$&idd"
  end
  if m1 < $m1_w
    set m1_w = "$&m1"
  end
  if i1 < 1
    echo "bank_vm: code $code: M1 carries under 1 uA; the rail is not biased"
    set ok = 0
  end
  destroy $curplot

  * ---- output impedance, loop closed
  alter @iz[acmag] = 1
  ac dec 40 1k 3g
  let z = mag(v(xdut.vm))
  set pz = $curplot
  let zlf = z[0]
  let zpk = vecmax(z)
  let k = 0
  let n = length(z)
  let kp = 0
  while k < n
    if z[k] = zpk
      let kp = k
    end
    let k = k + 1
  end
  let fr = real(frequency)
  let zpf = fr[kp] / 1e6
  let zr = zpk / zlf
  echo "bank_vm: code $code z_lf_ohm $&zlf z_peak_ohm $&zpk at $&zpf MHz ratio $&zr"
  if zlf > $zlf_w
    set zlf_w = "$&zlf"
  end
  if zr > $zr_w
    set zr_w = "$&zr"
    set zpk_w = "$&zpk"
    set zpf_w = "$&zpf"
  end

  * ---- loop gain about each break
  foreach b 1 2
    if $b = 1
      set brk = chg
    else
      set brk = chx
    end
    alter $brk = 1
    ac dec 40 1k 3g
    let t = v(xdut.vm) / {$pz}.v(xdut.vm) - 1
    alter $brk = 1e-21
    let mg = mag(t)
    let phd = cph(t) * 180 / pi
    let sh = 360 * floor((phd[0] + 180) / 360)
    let phd = phd - sh
    let lf = ln(real(frequency))
    let n = length(mg)
    let pm = 1000
    let fc = -1
    let k = 0
    while k < n - 1
      let up = mg[k] >= 1
      let dn = mg[k + 1] >= 1
      if up ne dn
        let fr = ln(mg[k]) / (ln(mg[k]) - ln(mg[k + 1]))
        let pk = 180 + phd[k] + fr * (phd[k + 1] - phd[k])
        if pk < pm
          let pm = pk
        end
        if fc < 0
          let fc = exp(lf[k] + fr * (lf[k + 1] - lf[k]))
        end
      end
      let k = k + 1
    end
    let t0r = real(t[0])
    let t0db = 20 * log10(mg[0])
    let fcm = fc / 1e6
    echo "bank_vm: code $code break $brk t0_db $&t0db pm_deg $&pm ugf_mhz $&fcm"
    * the break at G2 is the figure; the break at X is a cross-check, printed only (with M1 at
    * the edge of triode, as at ff_hot, M1's drain feeds back to its source and that return
    * ratio no longer measures the loop)
    if $b = 1
      if t0r < 1
        echo "bank_vm: code $code break $brk: loop gain at 1 kHz not above 1 (or positive feedback)"
        set ok = 0
      end
      if fc < 0
        echo "bank_vm: code $code break $brk: no unity crossing"
        set ok = 0
      end
      if pm < $pm_w
        set pm_w = "$&pm"
      end
    end
    if $b = 1
      if $code = 0
        set pm0 = "$&pm"
      else
        set pm127 = "$&pm"
      end
      if fc < $ugf_w
        set ugf_w = "$&fc"
      end
      if t0db < $t0_w
        set t0_w = "$&t0db"
      end
    end
    destroy $curplot
  end
  destroy $pz
  alter @iz[acmag] = 0

  * ---- load step: 2 uA drawn from VM at 20 ns, released at 120 ns (1 ns edges)
  alter @ist[pwl] = [ 0 0 20n 0 21n 2u 120n 2u 121n 0 ]
  tran 10p 220n
  alter @ist[pwl] = [ 0 0 1 0 ]
  meas tran v0 find v(xdut.vm) at=19n > /dev/null
  meas tran v1 find v(xdut.vm) at=119n > /dev/null
  meas tran v2 find v(xdut.vm) at=219n > /dev/null
  * on-step: VM falls by s1 (> 0); off-step: it rises back by s2
  let s1 = v0 - v1
  let s2 = v2 - v1
  let tm = time
  let dv = v(xdut.vm)
  let won = (tm gt 21n) * (tm lt 119n)
  let wof = (tm gt 121n)
  * excursion beyond the final step, in % of the step
  let e1 = vecmax(won * (v1 - dv)) / s1 * 100
  let e2 = vecmax(wof * (dv - v2)) / s2 * 100
  * last time outside 10% of the final step
  let o1 = won * (abs(dv - v1) gt 0.1 * s1) * (tm - 20n)
  let o2 = wof * (abs(dv - v2) gt 0.1 * s2) * (tm - 120n)
  let t1 = vecmax(o1) * 1e9
  let t2 = vecmax(o2) * 1e9
  let s1m = s1 * 1000
  echo "bank_vm: code $code step_mv $&s1m overshoot_pct $&e1 $&e2 settle_ns $&t1 $&t2"
  if (s1 < 1e-5) | (s2 < 1e-5) | (t1 > 90) | (t2 > 90)
    echo "bank_vm: code $code: the load step did not settle in its window"
    set ok = 0
  end
  if e1 > $os_w
    set os_w = "$&e1"
  end
  if e2 > $os_w
    set os_w = "$&e2"
  end
  if t1 > $st_w
    set st_w = "$&t1"
  end
  if t2 > $st_w
    set st_w = "$&t2"
  end
  destroy $curplot
end

* ---- figures (each printed only when every measurement behind it was made)
if $ok = 1
  let vm_pm_deg = $pm_w
  let vm_pm0_deg = $pm0
  let vm_pm127_deg = $pm127
  let vm_ugf_mhz = $ugf_w / 1e6
  let vm_t0_db = $t0_w
  let vm_zlf_ohm = $zlf_w
  let vm_zpeak_ohm = $zpk_w
  let vm_zpeak_mhz = $zpf_w
  let vm_zpeak_ratio = $zr_w
  let vm_v = $vm0
  let vm_v127 = $vm127
  let m1_sat_mv = $m1_w
  let idd0_ua = $idd0
  let idd127_ua = $idd127
  let vm_overshoot_pct = $os_w
  let vm_settle_ns = $st_w
  print vm_pm_deg vm_pm0_deg vm_pm127_deg vm_ugf_mhz vm_t0_db
  print vm_zlf_ohm vm_zpeak_ohm vm_zpeak_mhz vm_zpeak_ratio
  print vm_v vm_v127 m1_sat_mv idd0_ua idd127_ua vm_overshoot_pct vm_settle_ns
else
  echo "bank_vm: a measurement failed or the rail is not biased; no figures"
end
.endc
.end
