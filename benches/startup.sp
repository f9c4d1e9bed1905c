* startup: the bias and its start-up from a 100 ns and a 100 us supply ramp, with their loads
* Row bias_startup: signoff sim signoff/ramlmv.toml startup --corner tt. No figure is printed when
* the bias never starts, a run does not settle by its end, or a measurement cannot be made.

.include $ROOT/cells/inductors.sp
.options method=gear reltol=1e-4
.param tramp=100n

* supply: a ramp from 0 through 1 ohm; the bias's and the start-up's pins through 0 V sensors
VSUP vsup 0 PWL(0 0 {tramp} {vdd})
RSUP vsup vdd 1
VIB vdd vddb 0
VIS vdd vdds 0

* the blocks
XBIAS vb0 vb3 vbn pg ng vddb 0 bias
XSU pg ng vdds 0 startup

* their loads, the cells themselves: lmv's G0 network behind the inductors and the 50 ohm source
* on VB0, M3-M4's feeds on VB3, the amplifier's mirrors on VBN. The tank nodes sit at VDD, the
* tank's DC, so the cell holds its DC point and cannot oscillate; the bank is no load of the bias.
* RF source: 50 ohm at 0 V, DC-coupled, into the gate inductor
RSRC rfin 0 50
XLG rfin g0 lgate l=14.5n q=30
XLS s0x 0 lsrc l=1.7n q=13
VIM0 s0 s0x 0
XLMV g0 s0 vdd vdd ifp ifn vb0 vb3 vdd 0 lmv
XVG ifp ifn outp outn vbn vdd 0 vgamp
COP outp 0 1p
CON outn 0 1p
ROD outp outn 10k

* the zero-current state: a second bias, no start-up, same ramp
VIBZ vdd vddz 0
XBZ vb0z vb3z vbnz pgz ngz vddz 0 bias

* read-out of R_S at this corner and temperature: the same rppd at a known 10 uA
IRR 0 rr 10u
XRR rr 0 0 rppd w=1u l=23.3u
* and of R_A (1 um x 72 um), the threshold-referenced branch's resistor
IRA 0 ra 10u
XRA ra 0 0 rppd w=1u l=72u

.control
set num_threads=1
save v(xbias.rs) v(xbias.a) v(ra) v(xbz.rs) v(rr) v(vb0) v(vb3) v(vbn) v(xlmv.g) v(xlmv.x) v(ifp) i(vib) i(vis) i(vim0)
* each run leaves its results in shell variables, since vectors stay in their own plot
set nruns = 0
foreach k 1 2
  if $k = 1
    set run = fast
    alterparam tramp=100n
    reset
    tran 0.5n 1.1u 0 0.5n
    let tend = 100e-9
    let tlate = 1.0e-6
  else
    set run = slow
    alterparam tramp=100u
    reset
    tran 10n 101.2u 0 10n
    let tend = 100e-6
    let tlate = 101.0e-6
  end
  let n = length(time)
  let rref = v(rr)[n-1] / 10e-6
  let ib = v(xbias.rs) / rref
  let ibf = ib[n-1]
  let ig = v(xlmv.g)
  let igf = ig[n-1]
  let im = i(vim0)
  let imf = im[n-1]
  meas tran v_rs_late find v(xbias.rs) at=$&tlate
  let drift = abs(v_rs_late / rref - ibf) / ibf
  * last time out of the band, less the ramp's end; settled before the end counts as 0. The bias
  * current is read on its two resistors (V / R_S, V / R_A), which still read once the cells are
  * extracted; the later of the two parts' times within 5% counts, since then their sum is too
  let bad = abs(ib - ibf) gt 0.05 * ibf
  let str = vecmax(bad * time) - tend
  let str = abs((str gt 0) * str * 1e9)
  let iv = v(xbias.a) / (v(ra)[n-1] / 10e-6)
  let ivf = iv[n-1]
  let badv = abs(iv - ivf) gt 0.05 * ivf
  let stv = vecmax(badv * time) - tend
  let stv = abs((stv gt 0) * stv * 1e9)
  let st = (str gt stv) * str + (str le stv) * stv
  set str_$run = "$&str"
  set stv_$run = "$&stv"
  * M0's gate within 4 mV (5% of M0's current at gm/ID 12); the stand-in M0's current within 5%
  let badg = abs(ig - igf) gt 4e-3
  let stg = vecmax(badg * time) - tend
  let stg = abs((stg gt 0) * stg * 1e9)
  let badm = abs(im - imf) gt 0.05 * abs(imf)
  let stm = vecmax(badm * time) - tend
  let stm = abs((stm gt 0) * stm * 1e9)
  * the second bias, no start-up: its reference current at the end, its settling time against the
  * first bias's final current (the run's length when it has not started)
  let zf = v(xbz.rs)[n-1] / rref * 1e6
  let izb = v(xbz.rs) / rref
  let badz = abs(izb - ibf) gt 0.05 * ibf
  let stz = vecmax(badz * time) - tend
  let stz = abs((stz gt 0) * stz * 1e9)
  set stz_$run = "$&stz"
  if (ibf gt 5e-6) & (ivf gt 2e-6)
    if drift lt 0.01
      let nr = $nruns + 1
      set nruns = "$&nr"
    else
      echo "startup: the bias still drifts at the end of the $run run"
    end
  else
    echo "startup: the bias never started in the $run run"
  end
  set st_$run = "$&st"
  set stg_$run = "$&stg"
  set stm_$run = "$&stm"
  set zf_$run = "$&zf"
  if $k = 1
    * the interface, read at the end of the fast-ramp run
    let i_bias_ua = ibf * 1e6
    let i_vth_ua = ivf * 1e6
    set f_i_vth_ua = "$&i_vth_ua"
    let isup = i(vib) + i(vis)
    let i_supply_ua = isup[n-1] * 1e6
    let isu = i(vis)
    let startup_ua = isu[n-1] * 1e6
    let vb0_v = v(vb0)[n-1]
    let vb3_v = v(vb3)[n-1]
    let vbn_v = v(vbn)[n-1]
    let m0_ma = imf * 1e3
    let x_v = v(xlmv.x)[n-1]
    let vs_v = v(ifp)[n-1]
    set f_i_bias_ua = "$&i_bias_ua"
    set f_i_supply_ua = "$&i_supply_ua"
    set f_startup_ua = "$&startup_ua"
    set f_vb0_v = "$&vb0_v"
    set f_vb3_v = "$&vb3_v"
    set f_vbn_v = "$&vbn_v"
    set f_m0_ma = "$&m0_ma"
    set f_x_v = "$&x_v"
    set f_vs_v = "$&vs_v"
  end
end

* figures only when both runs started and settled
if $nruns = 2
  let a = $st_fast
  let b = $st_slow
  let bias_settle_ns = (a gt b) * a + (a le b) * b
  let a = $stg_fast
  let b = $stg_slow
  let vb0_settle_ns = (a gt b) * a + (a le b) * b
  let a = $stm_fast
  let b = $stm_slow
  let m0_settle_ns = (a gt b) * a + (a le b) * b
  let a = $zf_fast
  let b = $zf_slow
  let zero_state_ua = (a gt b) * a + (a le b) * b
  let a = $str_fast
  let b = $str_slow
  let ref_settle_ns = (a gt b) * a + (a le b) * b
  let a = $stv_fast
  let b = $stv_slow
  let vth_settle_ns = (a gt b) * a + (a le b) * b
  echo "bias_settle_ns = $&bias_settle_ns"
  echo "ref_settle_ns = $&ref_settle_ns"
  echo "vth_settle_ns = $&vth_settle_ns"
  echo "vb0_settle_ns = $&vb0_settle_ns"
  echo "m0_settle_ns = $&m0_settle_ns"
  echo "bias_settle_fast_ns = $st_fast"
  echo "bias_settle_slow_ns = $st_slow"
  echo "zero_state_ua = $&zero_state_ua"
  echo "zero_state_fast_ua = $zf_fast"
  echo "zero_state_slow_ua = $zf_slow"
  echo "nostartup_settle_fast_ns = $stz_fast"
  echo "nostartup_settle_slow_ns = $stz_slow"
  echo "i_bias_ua = $f_i_bias_ua"
  echo "i_vth_ua = $f_i_vth_ua"
  echo "i_supply_ua = $f_i_supply_ua"
  echo "startup_ua = $f_startup_ua"
  echo "vb0_v = $f_vb0_v"
  echo "vb3_v = $f_vb3_v"
  echo "vbn_v = $f_vbn_v"
  echo "m0_ma = $f_m0_ma"
  echo "x_v = $f_x_v"
  echo "vs_v = $f_vs_v"
else
  echo "startup: no figure: the bias did not start or settle in every run"
end
.endc
.end
