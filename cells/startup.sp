* startup: pulls the constant-gm bias out of its zero-current state (PG at VDD, NG at VSS) and
* turns itself off once the bias runs. Running, it draws only the leaker's current (0.18-0.44 uA
* over the start-up bench's corner and temperature runs) against its 1 uA budget.
* Junction areas (as, ad, ps, pd) are left at 0, so the kit computes them from w and ng.

.subckt startup PG NG VDD VSS
* MS: injector from PG to NG. With the bias off, YS near VDD and NG at 0 V, it conducts tens of
* uA: it pulls the PMOS diode's gate line PG down and lifts NG. Once NG runs (0.5 V) and YS is
* pulled to VSS, its Vgs is -0.5 V. Minimum length and 2 um for drive while the supply still
* ramps: the bias settles 10 ns after a 100 ns ramp at tt (design notes, bias and startup 2).
XMS PG YS NG VSS sg13_lv_nmos w=2u l=0.13u ng=1
* MPU1-2: the leaker that lifts YS: two minimum-width PMOS of L = 10 um in series, gates on VSS:
* 0.29 uA at tt (0.18-0.44 uA over the corners), the start-up's whole running current
XMPU1 YS VSS YM VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMPU2 YM VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
* MPD: detector on NG, short channel for its threshold (gmid vth tt nmos L=0.13: 0.42 V against
* 0.22 V at L = 1 um): it stays off while NG idles at 0.2-0.3 V in the bias's low-current state
* during the ramp, and running (NG 0.5 V) it sinks several times the leaker, YS about 10 mV
XMPD YS NG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CU: 54 fF MIM (6 um x 6 um) from VDD to YS, so that on a fast supply ramp YS follows VDD at
* once instead of waiting for the leaker (YS carries about 10 fF of gates and drains)
XCU VDD YS cap_cmim w=6u l=6u
XWU YS VSS cparasitic c=2f
.ends startup
