model_dc: DC sweeps of M0 and of both switching pairs, for the model
* One of the model bench's block runs (benches/model.py). M0 in the extracted lmv cell: VB0 swept
* about its value in the channel (vb0v) with the tank nodes at VDD, its current read in lsrc's
* ground return. The pairs cannot be driven apart inside the cell (M3-M4's gates are AC-coupled,
* M1-M2's are the tank): each is a replica of the kit's device at the cell's size, drains at their
* DC level, sources on a common tail carrying M0's current (itail), swept in its differential
* gate voltage and in its tail current.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/inductors.sp
.param vb0v=0.55 vb3v=1.0 vif=0.68 itail=1.3m
.csparam vb0v=0.55 itail=1.3m

VDD vdd 0 {vdd}
VB0 vb0 0 {vb0v}
VB3 vb3 0 {vb3v}
VTP tp 0 {vdd}
VTN tn 0 {vdd}
XLS s0m 0 lsrc l=1.7n q=13
V0 s0 s0m 0
XL 0 s0 tp tn ifp ifn vb0 vb3 vdd 0 lmv

* M3-M4 replica: gates at VB3 +- vd/2, drains at the IF level
VD vd 0 0
E3P g3p vb3 vd 0 0.5
E3N g3n vb3 vd 0 -0.5
VI3 ifr d3 0
VI4 ifr d4 0
VIF ifr 0 {vif}
XM3 d3 g3p t34 0 sg13_lv_nmos w=192u l=0.13u ng=48
XM4 d4 g3n t34 0 sg13_lv_nmos w=192u l=0.13u ng=48
IT34 t34 x34 {itail}
VT34 x34 0 0
* M1-M2 replica: gates at VDD +- vd/2, drains at VDD
E1P g1p vdd vd 0 0.5
E1N g1n vdd vd 0 -0.5
VI1 vdd d1 0
VI2 vdd d2 0
XM1 d1 g1p t12 0 sg13_lv_nmos w=192u l=0.13u ng=48
XM2 d2 g1n t12 0 sg13_lv_nmos w=192u l=0.13u ng=48
* the same tail current as M3-M4's, so that one sweep moves both
FT12 t12 0 VT34 1

.control
let v1 = vb0v - 0.1
let v2 = vb0v + 0.1
set v1 = "$&v1"
set v2 = "$&v2"
let i1 = 0.7 * itail
let i2 = 1.3 * itail
let di = 0.05 * itail
set i1 = "$&i1"
set i2 = "$&i2"
set di = "$&di"
dc vb0 $v1 $v2 2m
let im0 = i(v0)
echo "@@m0"
print im0
dc vd -0.8 0.8 10m it34 $i1 $i2 $di
let i34 = (i(vi3) - i(vi4)) / 2
let i12 = (i(vi1) - i(vi2)) / 2
echo "@@pairs"
print i34 i12
echo "@@end"
.endc
.end
