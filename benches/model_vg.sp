model_vg: the virtual-ground amplifier's transimpedance and noise at the IF, for the model
* One of the model bench's block runs (benches/model.py). The whole top cell, split at the
* amplifier's inputs ($RAMLMV_IF, as model_rlmv), so that every device, the amplifier's and the bias
* cell's among them, takes the mismatch that it takes in the channel at the same seed: the kit
* draws each instance's mismatch in the netlist's order, and a deck of the amplifier and the bias
* cell alone drew other values (design notes, model 13). The lmv cell's IF nodes are held at the
* cell's IF level, so that the cell is still; the amplifier, with its real bias and start-up, has
* its outputs loaded as in every bench (1 pF each, 10 kOhm between). Its inputs see the LMV cell
* at the IF: each input held at the cell's IF level (vif) through half the cell's differential IF
* output resistance (rlmv, measured while the cell commutates: model_rlmv), made noiseless because
* the switches' own noise is a term of its own, the cell's C_diff between the inputs and the
* cell's own capacitance on each. A differential test current: I_IF of the paper's equation 7
* (into the cell's side of INP, out of INN). The tone runs: model_rlmv's tone, in series with the
* inputs, at f_IF and at model_rlmv's ft, for the noise gain (ramlmv/model.py, if_port).
.include $SIGNOFF_HEADER
* ngspice refuses .noise under KLU
.options sparse
.include $SIGNOFF_NETLIST
$RAMLMV_IF
.param vif=0.68 rlmv=2k cdiff=5p clmv=0.27p
.csparam fif=4.42e6 ft=40e6

VDD vdd 0 {vdd}
* the RF pin on the source's 50 Ohm, VTUNE at mid-rail, the code pins low
Rrf rfin 0 50
Vvt vts 0 {vdd/2}
Rvt vts vtune 10k
Xdut rfin outp outn lop lon vtune 0 0 0 0 0 0 0 vdd 0 cm cm inp inn ramlmv_if
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
VCM cm 0 {vif}
RLP ip cm {rlmv/2} noisy=0
RLN in cm {rlmv/2} noisy=0
CD ip in {cdiff}
CLP ip 0 {clmv}
CLN in 0 {clmv}
Iin in ip dc 0 ac 1
* the tone's sources, as in model_rlmv: 0 V but in the tone runs
VTP inp ip dc 0 ac 0
VTN inn in dc 0 ac 0

.control
set fif = "$&fif"
op
let voff = v(outp) - v(outn)
echo "v_out_offset_v = $&voff"
ac lin 1 $fif $fif
let zt = abs(v(outp) - v(outn))
let zin = abs(v(inp) - v(inn))
echo "z_t_ohm = $&zt"
echo "z_in_ohm = $&zin"
noise v(outp,outn) iin lin 1 $fif $fif 1
echo "@@noise if"
print all
echo "@@end"
* the tone runs: v(inp) - v(ip) = 1/2, v(inn) - v(in) = -1/2
alter @iin[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
set ft = "$&ft"
ac lin 1 $fif $fif
let v_ifd = v(ip) - v(in)
let x = v(inp) - v(inn)
let v_od = v(outp) - v(outn)
let i_d = (i(vtp) - i(vtn))/2
foreach q v_ifd x v_od i_d
  let re = real($q)
  let im = imag($q)
  echo "tone if $q re = $&re"
  echo "tone if $q im = $&im"
end
ac lin 1 $ft $ft
let v_ifd = v(ip) - v(in)
let x = v(inp) - v(inn)
let v_od = v(outp) - v(outn)
let i_d = (i(vtp) - i(vtn))/2
foreach q v_ifd x v_od i_d
  let re = real($q)
  let im = imag($q)
  echo "tone t $q re = $&re"
  echo "tone t $q im = $&im"
end
.endc
.end
