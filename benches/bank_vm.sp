bank_vm: loop gain, output impedance and step response of the bank's VM rail
* Row vm_phase_margin, on the bank's extraction: signoff sim signoff/ramlmv.toml bank_vm --corner tt
* (about 30 s of CPU). A figure is printed only if every measurement behind it is found and sane.

* fixture: supply through 1 ohm, TP and TN at VDD (as through the tank inductors), codes through
* 1 kOhm, VTUNE = vdd/2 through 10 kOhm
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
* the breaks: 1 F holds the node at AC ground when switched in (1e-21 F otherwise) and leaves
* the DC point as it is; the cell has no wire to cut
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
* code 0: every bit PMOS conducts from VM into its Nk (an RC of about 5 ns into the bit's MIMs:
* capacitance below 30 MHz, a resistive damping load above); code 127: every bit on, the bit PMOS
* off, VM carries only M1, the decoupling and the junctions
foreach code 0 127
  if $code = 0
    set lvl = 0
  else
    set lvl = $hi
  end
  foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
    alter $src dc = $lvl
  end

  * operating point; the rail's devices by the names that tools/pexmerge.py gives them (drain,
  * gate, source): M1 xm_x_vin_vm, M2 xm_vm_g2_vdd, M3 xm_g2_x_vss. M1's gain needs saturation.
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

  * output impedance, loop closed; its peak over 1 kHz-3 GHz (0.001 MHz when |Z| never rises
  * above its 1 kHz value)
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

  * loop gain about each break, by Blackman's formula at VM: T = Zh / Z - 1, Z with the loop
  * closed and Zh with the node held (VM held stops the loop); PM = 180 deg + arg T at |T| = 1,
  * worst over every crossing and both codes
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

  * load step: 2 uA drawn from VM at 20 ns, released at 120 ns (1 ns edges); overshoot beyond the
  * final step in % of it, settling to within 10% of it, each the worst of both steps and codes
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

* figures (each printed only when every measurement behind it was made)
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
