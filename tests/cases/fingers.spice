* three fingers of one device as Magic writes them (source and drain alternate), a dummy tied
* off, a second device, a resistor and a wiring capacitor (tests/test_pexmerge.py)
.subckt pair A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=4u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=4u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X5 B A VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
X6 A G VSS rppd l=9.5u w=0.5u b=0
Cw0 A B 1.5e-16
.ends pair
