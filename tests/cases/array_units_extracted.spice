* Integrator body in the form of an extracted netlist: numbered instances,
* lower-case bit nets, shorted dummies, and a cell before it whose own
* SUM to BP0 capacitor is no unit of the array.
.subckt integrator_tap SUM BP0
X1 SUM BP0 cap_cmim l=40.77u w=40.77u
.ends

.subckt integrator VDD VSS VREF SUM OUT RST B0 B1 B2 B3 B4 IB
X167 SUM bp3 cap_cmim l=40.77u w=40.77u
X79 SUM bp3 cap_cmim l=40.77u w=40.77u
X204 SUM bp3 cap_cmim l=40.77u w=40.77u
X335 SUM bp3 cap_cmim l=40.77u w=40.77u
X26 SUM bp3 cap_cmim l=40.77u w=40.77u
X39 SUM bp3 cap_cmim l=40.77u w=40.77u
X276 SUM bp3 cap_cmim l=40.77u w=40.77u
X50 SUM bp3 cap_cmim l=40.77u w=40.77u
X189 SUM bp0 cap_cmim l=40.77u w=40.77u
X300 SUM bp4 cap_cmim l=40.77u w=40.77u
X31 SUM bp4 cap_cmim l=40.77u w=40.77u
X261 SUM bp4 cap_cmim l=40.77u w=40.77u
X111 SUM bp4 cap_cmim l=40.77u w=40.77u
X21 SUM bp4 cap_cmim l=40.77u w=40.77u
X46 SUM bp4 cap_cmim l=40.77u w=40.77u
X224 SUM bp4 cap_cmim l=40.77u w=40.77u
X216 SUM bp4 cap_cmim l=40.77u w=40.77u
X37 SUM bp4 cap_cmim l=40.77u w=40.77u
X125 SUM bp4 cap_cmim l=40.77u w=40.77u
X48 SUM bp4 cap_cmim l=40.77u w=40.77u
X284 SUM bp4 cap_cmim l=40.77u w=40.77u
X219 SUM bp4 cap_cmim l=40.77u w=40.77u
X32 SUM bp4 cap_cmim l=40.77u w=40.77u
X291 SUM bp4 cap_cmim l=40.77u w=40.77u
X65 SUM bp4 cap_cmim l=40.77u w=40.77u
X116 SUM bp1 cap_cmim l=40.77u w=40.77u
X324 SUM bp1 cap_cmim l=40.77u w=40.77u
X323 SUM bp2 cap_cmim l=40.77u w=40.77u
X33 SUM bp2 cap_cmim l=40.77u w=40.77u
X297 SUM bp2 cap_cmim l=40.77u w=40.77u
X301 SUM bp2 cap_cmim l=40.77u w=40.77u
X205 VSS VSS cap_cmim l=40.77u w=40.77u
X27 VSS VSS cap_cmim l=40.77u w=40.77u
X115 VSS VSS cap_cmim l=40.77u w=40.77u
X25 VSS VSS cap_cmim l=40.77u w=40.77u
X500 bp0 B0B OUT VSS sg13_hv_nmos w=1u l=0.45u
C1 SUM VSS 4.2f
.ends
