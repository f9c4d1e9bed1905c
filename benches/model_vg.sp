model_vg: the virtual-ground amplifier's transimpedance and noise at the IF, for the model
* One of the model bench's block runs (benches/model.py). vgamp with its real bias and start-up,
* its outputs loaded as in every bench (1 pF each, 10 kOhm between). Its inputs see the LMV cell
* at the IF: each input held at the cell's IF level (vif) through half the cell's differential IF
* output resistance (rlmv, from the model: the LMV cell paper's equation 5 and Appendix I), made
* noiseless because the switches' own noise is a term of its own, the cell's C_diff between the
* inputs and the cell's own capacitance on each. A differential test current: I_IF of the paper's
* equation 7 (into INP, out of INN).
.include $SIGNOFF_HEADER
* ngspice refuses .noise under KLU
.options sparse
.include $SIGNOFF_NETLIST
.param vif=0.68 rlmv=2k cdiff=5p clmv=0.27p
.csparam fif=4.42e6

VDD vdd 0 {vdd}
XB vb0 vb3 vbn pg ng vdd 0 bias
XS pg ng vdd 0 startup
XV inp inn outp outn vbn vdd 0 vgamp
Cop outp 0 1p
Con outn 0 1p
Rod outp outn 10k
VCM cm 0 {vif}
RLP inp cm {rlmv/2} noisy=0
RLN inn cm {rlmv/2} noisy=0
CD inp inn {cdiff}
CLP inp 0 {clmv}
CLN inn 0 {clmv}
Iin inn inp dc 0 ac 1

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
.endc
.end
