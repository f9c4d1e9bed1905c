vgstab: loop gain of the vgamp differential and common-mode loops by Tian's method
* Rows vg_phase_margin and cmfb_phase_margin: signoff sim signoff/ramlmv.toml vgstab --corner tt

* supply: one source through 1 Ohm feeds the amplifier under test, the bias cell and its
* start-up, and the impedance amplifier, each through its own 0 V sensor
VDD0 vdd0 0 {vdd}
RDD vdd0 vdd 1
VIA vdd vdda dc 0
VIB vdd vddb dc 0
VIZ vdd vddz dc 0
* VBN from the bias cell, pulled out of its zero-current state by its start-up, at this corner's
* real current; VB0 and VB3 are left unloaded (their replicas hold them without the LMV cell)
XBIAS vb0 vb3 vbn pg ng vddb 0 bias
XSU pg ng vddb 0 startup
* the reference's current read-out, as in the start-up bench: V(xbias.rs) over the same rppd
* (1 um x 23.3 um) carrying a known 10 uA at this corner and temperature
IRR 0 rr 10u
XRR rr 0 0 rppd w=1u l=23.3u
* IF-node CM: V_S = VDD - Vgs1 from the bias cell's own replica of one LMV switching finger (gate
* and drain at VDD, at the bias unit, as M1 at the balanced point), buffered; VOFS adds the rise
* of the IF nodes' mean while the LMV oscillates
EVS vs0 0 xbias.vsr 0 1
VOFS vs vs0 dc 0

* amplifier under test, probe between OA/OB (ap, an) and FBP/FBN (bp, bn)
XDUT inp inn ap an bp bn vbn vdda 0 vgamp_core
VIP ap bp dc 0 ac 0
VIN an bn dc 0 ac 0
IIP 0 bp dc 0 ac 0
IIN 0 bn dc 0 ac 0
* LMV side of the inputs (ramlmv architecture, Budgets, stability): C_diff 4.5 / 5.5 pF, C_par
* 0.1 / 0.5 pF, 60 Ohm / 5 kOhm to the IF-node CM (60 Ohm: the commutating cell's 1/gm, about
* 85 Ohm a side at tt), and 300 Ohm between; every corner of that box is run
CDIF inp inn 5p
CPP inp 0 0.1p
CPN inn 0 0.1p
RLP inp vs 60
RLN inn vs 60
* outputs: 1 pF each, 10 kOhm between them
COP bp 0 1p
CON bn 0 1p
ROUT bp bn 10k

* input impedance: a whole vgamp, inputs held at V_S through 1 H (open at 4.42 MHz), driven by
* +-0.5 A
XZ zip zin zop zon vbn vddz 0 vgamp
LZP zip vs 1
LZN zin vs 1
IZP 0 zip dc 0 ac 0
IZN 0 zin dc 0 ac 0
CZOP zop 0 1p
CZON zon 0 1p
RZO zop zon 10k

.control
set num_threads=1

* balanced point at both LMV resistance ends; the bias point is right when the output CM is within
* 50 mV of the input CM and the first stage conducts with its pair above its tail. A wrong bias
* point or a reference under 5 uA (the zero-current state) withholds every figure.
set bad = 0
set ocm_w = 0
set pair_w = 1000
set tail_w = 1000
foreach rl 60 5k
  alter rlp = $rl
  alter rln = $rl
  op
  * the bias must run: its reference current from V(RS), and the VBN line's current
  let ib = v(xbias.rs) / (v(rr) / 10e-6)
  let ibu = 1e6 * ib
  let ivbn = 1e6 * @n.xbias.xmnb.nsg13_lv_nmos[ids]
  echo vgstab: op rl $rl bias reference $&ibu uA, VBN line $&ivbn uA
  if ib < 5e-6
    echo vgstab: the bias sits at its zero-current state at rl $rl
    let tmp = $bad + 1
    set bad = $&tmp
  end
  if $rl = 60
    set ib_w = $&ibu
    set ivbn_w = $&ivbn
  end
  let vds1 = v(xdut.d1) - v(xdut.st)
  let vds2 = v(xdut.d2) - v(xdut.st)
  let m1 = vds1 - @n.xdut.xm1.nsg13_lv_nmos[vdss]
  let m2 = vds2 - @n.xdut.xm2.nsg13_lv_nmos[vdss]
  let mm = m1
  if m2 < m1
    let mm = m2
  end
  let psat = 1000 * mm
  let tsat = 1000 * (v(xdut.st) - @n.xdut.xmt.nsg13_lv_nmos[vdss])
  let oerr = 1000 * ((v(bp) + v(bn)) / 2 - (v(inp) + v(inn)) / 2)
  let i1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
  let i9 = @n.xdut.xm9a.nsg13_lv_pmos[ids]
  let ipc = @n.xdut.xmpca.nsg13_lv_pmos[ids]
  let vs_v = v(vs)
  let ocm_v = (v(bp) + v(bn)) / 2
  let vrep_v = v(xdut.vrep)
  echo vgstab: op rl $rl vs $&vs_v vrep $&vrep_v ocm $&ocm_v ocm_err_mv $&oerr pair_sat_mv $&psat tail_sat_mv $&tsat
  let vst = v(xdut.st)
  let vd1 = v(xdut.d1)
  let vcx = v(xdut.cx)
  echo vgstab: op rl $rl st $&vst d1 $&vd1 cx $&vcx i_m1 $&i1 i_m9 $&i9 i_mpc $&ipc
  if abs(oerr) > 50
    echo vgstab: wrong bias point at rl $rl: output CM $&oerr mV from the input CM
    let tmp = $bad + 1
    set bad = $&tmp
  end
  if vds1 < 0.05
    echo vgstab: wrong bias point at rl $rl: input pair off or in deep triode
    let tmp = $bad + 1
    set bad = $&tmp
  end
  if abs(oerr) > abs($ocm_w)
    set ocm_w = $&oerr
  end
  if psat < $pair_w
    set pair_w = $&psat
  end
  if tsat < $tail_w
    set tail_w = $&tsat
  end
  if $rl = 60
    let idd_ma = 1000 * i(via)
    set idd_w = $&idd_ma
  end
  destroy $curplot
end

* the IF nodes' mean 0.2 V up (the LMV oscillating): IF nodes held at V_S + 0.2 V through 1 Ohm
alter rlp = 1
alter rln = 1
alter vofs dc = 0.2
op
let ib = v(xbias.rs) / (v(rr) / 10e-6)
if ib < 5e-6
  echo vgstab: the bias sits at its zero-current state with the IF mean 0.2 V up
  let tmp = $bad + 1
  set bad = $&tmp
end
let m1 = v(xdut.d1) - v(xdut.st) - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let tail_osc = 1000 * (v(xdut.st) - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let pair_osc = 1000 * m1
let oerr = 1000 * ((v(bp) + v(bn)) / 2 - (v(inp) + v(inn)) / 2)
let ipc = @n.xdut.xmpca.nsg13_lv_pmos[ids]
echo vgstab: op IF mean +0.2 V: pair_sat_mv $&pair_osc tail_sat_mv $&tail_osc ocm_minus_icm_mv $&oerr impc $&ipc
set posc_w = $&pair_osc
set tosc_w = $&tail_osc
destroy $curplot
alter vofs dc = 0
alter rlp = 60
alter rln = 60

* input impedance at 4.42 MHz (per side, differential drive)
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac lin 1 4.42meg 4.42meg
let zin_ohm = mag(v(zip) - v(zin))
set zplot = $curplot
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* loop gains over the load box, Tian's method: a voltage source in series between the driver node
* a (OA, OB) and the load node b (FBP, FBN), a current source into b; +-0.5 on the two sides for
* the differential loop, +0.5 on both for the common-mode loop; D/S the difference or sum
set dm_pm_w = 1000
set cm_pm_w = 1000
set ugf_w = 1e12
set gain_w = 1e9
set ndm = 0
set ncm = 0
foreach rl 60 300 5k
  alter rlp = $rl
  alter rln = $rl
  foreach cd 4.5p 5.5p
    alter cdif = $cd
    foreach cp 0.1p 0.5p
      alter cpp = $cp
      alter cpn = $cp
      foreach mode 1 2
        if $mode = 1
          set ph2 = 180
        else
          set ph2 = 0
        end
        * run 1: voltage injection, Tv = -D/S(v(a)) / D/S(v(b)); the DM run also gives the
        * loaded DC gain, v(OA-OB)/v(INP-INN) at 100 Hz
        alter @vip[acmag] = 0.5
        alter @vin[acmag] = 0.5
        alter @vin[acphase] = $ph2
        ac dec 20 100 3g
        if $mode = 1
          let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
          let av = mag((v(ap) - v(an)) / (v(inp) - v(inn)))
          let a0 = av[0]
        else
          let tv = -(v(ap) + v(an)) / (v(bp) + v(bn))
          let a0 = 0
        end
        set p1 = $curplot
        alter @vip[acmag] = 0
        alter @vin[acmag] = 0
        * run 2: current injection, Ti = -X / (1 + X), X = D/S(i(V))
        alter @iip[acmag] = 0.5
        alter @iin[acmag] = 0.5
        alter @iin[acphase] = $ph2
        ac dec 20 100 3g
        if $mode = 1
          let x = i(vip) - i(vin)
        else
          let x = i(vip) + i(vin)
        end
        alter @iip[acmag] = 0
        alter @iin[acmag] = 0
        let ti = -x / (1 + x)
        let tv = {$p1}.tv
        let a0 = {$p1}.a0
        * T = (Tv Ti - 1) / (Tv + Ti + 2); PM = 180 deg + arg T at |T| = 1, the worst crossing
        let t = (tv * ti - 1) / (tv + ti + 2)
        let mg = mag(t)
        let phd = cph(t) * 180 / pi
        * low-frequency phase into (-180, 180]; a negative real T at 100 Hz is positive feedback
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
        if real(t[0]) < 0
          echo vgstab: positive feedback at 100 Hz in loop $mode (1 dm, 2 cm), rl $rl cd $cd cp $cp
          let pm = 0
        end
        if fc < 0
          echo vgstab: no unity crossing in loop $mode (1 dm, 2 cm), rl $rl cd $cd cp $cp
          let tmp = $bad + 1
          set bad = $&tmp
        end
        let t0r = real(t[0])
        let t0i = imag(t[0])
        echo vgstab: loop $mode rl $rl cd $cd cp $cp pm $&pm fc $&fc t0 $&t0r $&t0i a0 $&a0
        if $mode = 1
          let tmp = $ndm + 1
          set ndm = $&tmp
          if pm < $dm_pm_w
            set dm_pm_w = $&pm
          end
          if fc < $ugf_w
            set ugf_w = $&fc
          end
          if a0 < $gain_w
            set gain_w = $&a0
          end
        else
          let tmp = $ncm + 1
          set ncm = $&tmp
          if pm < $cm_pm_w
            set cm_pm_w = $&pm
          end
        end
        destroy $p1
        destroy $curplot
      end
    end
  end
end

* figures, each printed only when its measurement was made: margins worst over the load box,
* dm_ugf_mhz the lowest DM crossover, dc_gain_db the lowest loaded gain; pair and tail margins the
* least of the two LMV resistance ends, ocm_err_mv the larger
if $bad = 0
  if $ndm = 12
    let dm_pm_deg = $dm_pm_w
    let dm_ugf_mhz = $ugf_w / 1e6
    let dc_gain_db = 20 * log10($gain_w)
    print dm_pm_deg dm_ugf_mhz dc_gain_db
  end
  if $ncm = 12
    let cm_pm_deg = $cm_pm_w
    print cm_pm_deg
  end
end
let zin_ohm = {$zplot}.zin_ohm
if $bad = 0
  let pair_sat_mv = $pair_w
  let tail_sat_mv = $tail_w
  let ocm_err_mv = $ocm_w
  let idd_ma = $idd_w
  let pair_osc_sat_mv = $posc_w
  let tail_osc_sat_mv = $tosc_w
  let i_bias_ua = $ib_w
  let i_vbn_ua = $ivbn_w
  print zin_ohm pair_sat_mv tail_sat_mv ocm_err_mv idd_ma pair_osc_sat_mv tail_osc_sat_mv
  print i_bias_ua i_vbn_ua
end
.endc
.end
