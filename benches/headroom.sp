ramlmv headroom: operating point of the whole channel at the balanced point
* Row headroom: signoff sim signoff/ramlmv.toml headroom --corner ss_cold. Vds - Vdsat of M0-M4,
* of the amplifier's input pair and of its tail (mV); the row takes the least, M0 left out.
.include $ROOT/cells/ramlmv.sp
* an op that fails its Newton, gmin and source stepping is an error, never a transient stand-in
.options notrop
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
* DC supplies, no RF tone and no mismatch sample: the symmetric cell does not start and sits at
* its balanced point
Rrf rfin 0 50
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
Clp lop 0 20f
Cln lon 0 20f
* code 64: D6 high
Vd6 ds6 0 {vdd}
Rd6 ds6 d6 1k
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 0 1k
Xdut rfin outp outn lop lon vtune d0 d1 d2 d3 d4 d5 d6 vdd 0 ramlmv
.control
op
* lmv is extracted: tools/pexmerge.py names each MOS by its drain, gate and source nets as the
* extraction orders them (M1 xm_tp_tn_ifp, M2 xm_ifn_tp_tn, M3 xm_ifp_g3_x, M4 xm_x_g4_ifn, M0
* xm_s0_g_x; some with drain and source swapped), so each margin is |Vds| - |Vdsat|
let m1 = abs(@n.xdut.xlmv.xm_tp_tn_ifp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlmv.xm_tp_tn_ifp.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xlmv.xm_ifn_tp_tn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlmv.xm_ifn_tp_tn.nsg13_lv_nmos[vdss])
let m3 = abs(@n.xdut.xlmv.xm_ifp_g3_x.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlmv.xm_ifp_g3_x.nsg13_lv_nmos[vdss])
let m4 = abs(@n.xdut.xlmv.xm_x_g4_ifn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlmv.xm_x_g4_ifn.nsg13_lv_nmos[vdss])
let m0 = abs(@n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlmv.xm_s0_g_x.nsg13_lv_nmos[vdss])
let pa = @n.xdut.xvg.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xvg.xcore.xm1.nsg13_lv_nmos[vdss]
let pb = @n.xdut.xvg.xcore.xm2.nsg13_lv_nmos[vds] - @n.xdut.xvg.xcore.xm2.nsg13_lv_nmos[vdss]
let tl = @n.xdut.xvg.xcore.xmt.nsg13_lv_nmos[vds] - @n.xdut.xvg.xcore.xmt.nsg13_lv_nmos[vdss]
* the least of the seven, as min(a, b) = (a + b - |a - b|) / 2
let least = m1
let least = (least + m2 - abs(least - m2)) / 2
let least = (least + m3 - abs(least - m3)) / 2
let least = (least + m4 - abs(least - m4)) / 2
let least = (least + pa - abs(least - pa)) / 2
let least = (least + pb - abs(least - pb)) / 2
let least = (least + tl - abs(least - tl)) / 2
let least = 1000 * least
let mv1 = 1000 * m1
let mv2 = 1000 * m2
let mv3 = 1000 * m3
let mv4 = 1000 * m4
let mv0 = 1000 * m0
let mvpa = 1000 * pa
let mvpb = 1000 * pb
let mvtl = 1000 * tl
let vx = v(xdut.xlmv.x)
let vs = 0.5 * (v(xdut.ifp) + v(xdut.ifn))
let idd = -1000 * i(vsup)
echo "m1_margin_mv = $&mv1"
echo "m2_margin_mv = $&mv2"
echo "m3_margin_mv = $&mv3"
echo "m4_margin_mv = $&mv4"
echo "m0_margin_mv = $&mv0"
echo "pair_p_margin_mv = $&mvpa"
echo "pair_n_margin_mv = $&mvpb"
echo "tail_margin_mv = $&mvtl"
echo "x_v = $&vx"
echo "if_cm_v = $&vs"
echo "idd_ma = $&idd"
echo "sat_margin_mv = $&least"
.endc
.end
