* bank_ac: the tank bank alone at 1.571 GHz: per-side C and Rpar, bit weights and DNL, the LO steps
* of a 5 nH tank, varactor tuning, bit-node settling (signoff sim signoff/bank.toml bank_ac)
.options method=gear reltol=1e-4

VDD  VDD 0 {vdd}
* tank nodes at VDD, driven in antiphase; per side Y = (I(TP) - I(TN)) / 2, C = Im(Y) / omega,
* Rpar = 1 / Re(Y), so a bit whose two off nodes differ counts as the tank sees it
VTP  TP  0 dc {vdd} ac 1 0
VTN  TN  0 dc {vdd} ac 1 180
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
save i(vtp) i(vtn) v(vdd) v(vtune) i(vdd)
* values are kept in shell variables: each ac run opens a new plot
op
let hi = v(vdd)
set hi = "$&hi"
let vmid = v(vtune)
set vmid = "$&vmid"
let w0 = 2*pi*1.571e9
set w0 = "$&w0"
set ok = 1
let t = -i(vdd)*1e6
set idd0 = "$&t"
* code 0
ac lin 1 1.571e9 1.571e9
let y = (i(vtn) - i(vtp))/2
let t = imag(y)/$w0*1e15
set c0 = "$&t"
let t = real(y)
set g0 = "$&t"
* one-hot codes: weight and change of per-side conductance (negative: the bit is lossier off)
set k = 0
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $src dc = $hi
  ac lin 1 1.571e9 1.571e9
  let y = (i(vtn) - i(vtp))/2
  let t = imag(y)/$w0*1e15 - $c0
  set cb$k = "$&t"
  let t = (real(y) - $g0)*1e6
  set gb$k = "$&t"
  alter $src dc = 0
  let kk = $k + 1
  set k = "$&kk"
end
* code 127; the bank's supply current at codes 0 and 127
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $src dc = $hi
end
op
let t = -i(vdd)*1e6
set idd127 = "$&t"
ac lin 1 1.571e9 1.571e9
let y = (i(vtn) - i(vtp))/2
let t = imag(y)/$w0*1e15
set c127 = "$&t"
let t = real(y)
set g127 = "$&t"
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $src dc = 0
end
* codes 2^K - 1 (bits 0..K-1 on), K = 1..6: C per side in cm1 .. cm6. Two bit nodes coupled by C
* on one side give about 2 C s_j s_k less with both bits on than their one-hot weights add up to,
* so each carry 2^K - 1 -> 2^K loses every such pair below K; the one-hot figures cannot see it
set k = 1
foreach src vc0 vc1 vc2 vc3 vc4 vc5
  alter $src dc = $hi
  ac lin 1 1.571e9 1.571e9
  let y = (i(vtn) - i(vtp))/2
  let t = imag(y)/$w0*1e15
  set cm$k = "$&t"
  let kk = $k + 1
  set k = "$&kk"
end
foreach src vc0 vc1 vc2 vc3 vc4 vc5
  alter $src dc = 0
end
* varactor at code 0
set k = 0
foreach vt 0.2 0.6 1.0
  alter vvt dc = $vt
  ac lin 1 1.571e9 1.571e9
  let y = (i(vtn) - i(vtp))/2
  let t = imag(y)/$w0*1e15 - $c0
  set cv$k = "$&t"
  let kk = $k + 1
  set k = "$&kk"
end
alter vvt dc = $vmid

* settling: code 127 -> 0 at 10 ns, 0 -> 127 at 160 ns; each node's final value at the end of
* each half (159 and 309 ns), tau = (t(3 mV) - t(30 mV)) / ln 10 between the last crossings of
* 30 mV and 3 mV from it, the worst of A/B and of turning off and on
destroy all
delete all
save v(xdut.a0) v(xdut.b0) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
save v(xdut.a4) v(xdut.b4) v(xdut.a5) v(xdut.b5) v(xdut.a6) v(xdut.b6)
foreach src vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $src pwl = [ 0 $hi 10n $hi 11n 0 160n 0 161n $hi ]
end
tran 20p 310n
let taub = vector(7)
foreach b 0 1 2 3 4 5 6
  set tb = 0
  foreach n a$b b$b
    meas tran voff find v(xdut.$n) at=159n > /dev/null
    meas tran von find v(xdut.$n) at=309n > /dev/null
    let u1 = voff - 0.03
    let u2 = voff - 0.003
    let d1 = von + 0.03
    let d2 = von + 0.003
    meas tran tu1 when v(xdut.$n)=u1 cross=last from=10n to=159n > /dev/null
    meas tran tu2 when v(xdut.$n)=u2 cross=last from=10n to=159n > /dev/null
    meas tran td1 when v(xdut.$n)=d1 cross=last from=160n to=309n > /dev/null
    meas tran td2 when v(xdut.$n)=d2 cross=last from=160n to=309n > /dev/null
    if (voff > 0.2) & (von < 0.1) & (tu1 > 10n) & (tu2 > tu1) & (tu2 < 140n) & (td1 > 160n) & (td2 > td1) & (td2 < 290n)
      let tau = (tu2 - tu1)/ln(10)*1e9
      if tau > $tb
        set tb = "$&tau"
      end
      let tau = (td2 - td1)/ln(10)*1e9
      if tau > $tb
        set tb = "$&tau"
      end
    else
      echo "bank_ac: node $n did not settle in the window; no tau"
      set ok = 0
    end
    unlet tu1 tu2 td1 td2 voff von
  end
  let taub[$b] = $tb
end
let taumax = vecmax(taub)

* figures, printed only when every measurement is found and sane
let c0 = $c0
let c127 = $c127
let g0 = $g0
let g127 = $g127
let wb = vector(7)
let wb[0] = $cb0
let wb[1] = $cb1
let wb[2] = $cb2
let wb[3] = $cb3
let wb[4] = $cb4
let wb[5] = $cb5
let wb[6] = $cb6
let lsb = mean(wb)*7/127
* CADD: code 0 of the tank bench at tt, sample 1 (1705.5 MHz: 1742 fF) less this bank's c0 (743 fF)
let cadd = 999
* KCH: the share of the bank's own steps that the oscillating channel shows at tt (tank bench
* against this bench: LSB 5.61 fF against 6.36 fF); the c_bit, w_bit, lsb and dnl figures are the
* bank's own, without it
let kch = 0.88
let ctk = 2*pi*sqrt(5e-9*1e-15)
let rp0 = 1/g0
let rp127 = 1/g127
let cvmid = 0
let cv02 = $cv0
let cv06 = $cv1
let cv10 = $cv2
let cvar = cv10 - cv02
if (c0 > 100) & (c0 < 5000) & (c127 > c0) & (g0 > 0) & (g127 > 0) & (lsb > 0) & ($ok eq 1)
  echo "c0_ff = $&c0"
  echo "c127_ff = $&c127"
  echo "lsb_ff = $&lsb"
  echo "rpar0_ohm = $&rp0"
  echo "rpar127_ohm = $&rp127"
  let f0 = 1/(ctk*sqrt(c0 + cadd))/1e6
  let f127 = 1/(ctk*sqrt(c0 + kch*mean(wb)*7 + cadd))/1e6
  echo "fmax_mhz = $&f0"
  echo "fmin_mhz = $&f127"
  * one-hot weights over code 0; dnl_{2^K-1}_{2^K} = (W_K - sum_{j<K} W_j) / LSB - 1. Between codes
  * c and c+1 C moves by W_K - sum_{j<K} W_j, K the lowest set bit of c+1, so the largest of the
  * 127 steps is the largest of seven, each taken at its lowest capacitance, code 2^K - 1
  let below = 0
  let smax = 0
  let smin = 1e9
  set k = 0
  foreach p 1 2 4 8 16 32 64
    let w = wb[$k]
    echo "c_bit{$k}_ff = $&w"
    let wn = wb[$k]/lsb/$p
    echo "w_bit{$k}_lsb = $&wn"
    if $k > 0
      let dnl = (wb[$k] - below)/lsb - 1
      let cm1 = $p - 1
      echo "dnl_{$&cm1}_{$p} = $&dnl"
    end
    let ca = c0 + kch*below + cadd
    let cb = ca + kch*(wb[$k] - below)
    let st = abs(1/(ctk*sqrt(ca)) - 1/(ctk*sqrt(cb)))/1e6
    if st > smax
      let smax = st
    end
    if st < smin
      let smin = st
    end
    let below = below + wb[$k]
    let kk = $k + 1
    set k = "$&kk"
  end
  echo "step_mhz = $&smax"
  * from the totals: dnl_carry_K over the LSB of the totals, (C(127) - C(0)) / 127
  let lsbt = (c127 - c0)/127
  echo "lsb_total_ff = $&lsbt"
  let cmk = vector(7)
  let cmk[0] = c0
  let cmk[1] = $cm1
  let cmk[2] = $cm2
  let cmk[3] = $cm3
  let cmk[4] = $cm4
  let cmk[5] = $cm5
  let cmk[6] = $cm6
  let scmax = 0
  foreach k 0 1 2 3 4 5 6
    let chi = c0 + wb[$k]
    if $k > 0
      let dnlc = (chi - cmk[$k])/lsbt - 1
      echo "dnl_carry_$k = $&dnlc"
    end
    let ca = c0 + kch*(cmk[$k] - c0) + cadd
    let cb = ca + kch*(chi - cmk[$k])
    let st = abs(1/(ctk*sqrt(ca)) - 1/(ctk*sqrt(cb)))/1e6
    if st > scmax
      let scmax = st
    end
  end
  echo "step_carry_mhz = $&scmax"
  echo "step_min_mhz = $&smin"
  echo "cvar_02_ff = $&cv02"
  echo "cvar_06_ff = $&cv06"
  echo "cvar_10_ff = $&cv10"
  echo "cvar_ff = $&cvar"
  let c63 = c0 + kch*(wb[0] + wb[1] + wb[2] + wb[3] + wb[4] + wb[5]) + cadd
  let f63 = 1/(ctk*sqrt(c63))
  let dlo = (1/(ctk*sqrt(c63 + kch*cv02)) - f63)/1e6
  let dhi = (1/(ctk*sqrt(c63 + kch*cv10)) - f63)/1e6
  echo "lo_vt02_mhz = $&dlo"
  echo "lo_vt10_mhz = $&dhi"
  let sgn = 1
  if dhi < dlo
    let sgn = -1
  end
  * +1 if LO rises with VTUNE, -1 if it falls
  echo "vtune_sign = $&sgn"
  foreach b 0 1 2 3 4 5 6
    let tb = taub[$b]
    echo "tau_bit{$b}_ns = $&tb"
  end
  echo "tau_ns = $&taumax"
  echo "g_bit0_us = $gb0"
  echo "g_bit1_us = $gb1"
  echo "g_bit2_us = $gb2"
  echo "g_bit3_us = $gb3"
  echo "g_bit4_us = $gb4"
  echo "g_bit5_us = $gb5"
  echo "g_bit6_us = $gb6"
  echo "idd0_ua = $idd0"
  echo "idd127_ua = $idd127"
else
  echo "bank_ac: a measurement failed or the AC runs gave no sane capacitance; no figures"
end
.endc
.end
