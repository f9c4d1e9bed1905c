* a two-device stand-in for the lmv cell's netlist (tests/test_devices.py): one MOS on ports only,
* one on an inner net, and a line that only looks like a device
.subckt lmv G0 S0 TP TN IFP IFN VB0 VB3 VDD VSS
XM1 TP TN IFP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XM0 X g S0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XC1 g G0 cap_cmim w=10u l=10u
.ends lmv
