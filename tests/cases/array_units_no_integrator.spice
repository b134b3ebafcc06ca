* A netlist with no integrator in it
.subckt comparator VDD VSS INP INM OUT IB
X1 SUM BP0 cap_cmim l=40.77u w=40.77u
.ends
