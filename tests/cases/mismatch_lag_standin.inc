* STAND-IN LAG WINDOWS
* The source tap alone carries lag_tap_CODE. Of its charge, lag_CODE (1 - exp(-t / tau))
* stays off the feedback capacitance, and the rest lowers OUT - SUM from 0.1 V. The
* record holds its value after the code-31 window. The current's corners at the read
* times put time points there. The deck sets the windows, tau_1, glitch (a step of the
* record over the middle reading at code 1) and drift (the record's slope ahead of the
* code-1 window, from 1 us after the code-31 window).
.param lag_tap_1=23n lag_tap_31=0.72u lag_1=90f lag_31=-4f tau_31=0.6u
.param lag_off_1={lag_on_1+4*lag_step_1} lag_off_31={lag_on_31+4*lag_step_31}
ilag1 0 sp pwl(0 0 {lag_on_1} 0 {lag_on_1+1n} {lag_tap_1} {lag_on_1+2*lag_step_1} {lag_tap_1}
+ {lag_on_1+3*lag_step_1} {lag_tap_1} {lag_off_1} {lag_tap_1} {lag_off_1+1n} 0)
ilag31 0 sp pwl(0 0 {lag_on_31} 0 {lag_on_31+1n} {lag_tap_31} {lag_on_31+2*lag_step_31} {lag_tap_31}
+ {lag_on_31+3*lag_step_31} {lag_tap_31} {lag_off_31} {lag_tap_31} {lag_off_31+1n} 0)
vmsp sp 0 0
vmsn sn 0 0
bout out sum v = {0.1
+ - (time > lag_on_31 ? (lag_tap_31*(min(time, lag_off_31) - lag_on_31 - 0.5n)
+     - lag_31*(1 - exp(-(min(time, lag_off_31) - lag_on_31)/tau_31)))/77.5p : 0)
+ - (time > lag_on_1 ? (lag_tap_1*(time - lag_on_1 - 0.5n) - lag_1*(1 - exp(-(time - lag_on_1)/tau_1)))/2.5p : 0)
+ + (time > lag_on_1 + 2.5*lag_step_1 ? (time < lag_on_1 + 3.5*lag_step_1 ? glitch : 0) : 0)
+ + drift*(min(max(time, lag_off_31 + 1u), lag_on_1) - lag_on_1)}
vsum sum 0 1.45

* CAPACITOR ARRAY
* 31 units of 2.5 pF, named as in the integrator
.subckt standin_unit a
c1 a 0 2.5p
.ends
.subckt standin_array a
xc0_0 a standin_unit
xc1_0 a standin_unit
xc1_1 a standin_unit
xc2_0 a standin_unit
xc2_1 a standin_unit
xc2_2 a standin_unit
xc2_3 a standin_unit
xc3_0 a standin_unit
xc3_1 a standin_unit
xc3_2 a standin_unit
xc3_3 a standin_unit
xc3_4 a standin_unit
xc3_5 a standin_unit
xc3_6 a standin_unit
xc3_7 a standin_unit
xc4_0 a standin_unit
xc4_1 a standin_unit
xc4_2 a standin_unit
xc4_3 a standin_unit
xc4_4 a standin_unit
xc4_5 a standin_unit
xc4_6 a standin_unit
xc4_7 a standin_unit
xc4_8 a standin_unit
xc4_9 a standin_unit
xc4_10 a standin_unit
xc4_11 a standin_unit
xc4_12 a standin_unit
xc4_13 a standin_unit
xc4_14 a standin_unit
xc4_15 a standin_unit
.ends
xint sum standin_array

* The measurement's lists of the array's units
.control
set array_1 = ( @c.xint.xc0_0.c1[capacitance] )
set array_31 = ( @c.xint.xc0_0.c1[capacitance] @c.xint.xc1_0.c1[capacitance] @c.xint.xc1_1.c1[capacitance] @c.xint.xc2_0.c1[capacitance] @c.xint.xc2_1.c1[capacitance] @c.xint.xc2_2.c1[capacitance] @c.xint.xc2_3.c1[capacitance] @c.xint.xc3_0.c1[capacitance] @c.xint.xc3_1.c1[capacitance] @c.xint.xc3_2.c1[capacitance] @c.xint.xc3_3.c1[capacitance] @c.xint.xc3_4.c1[capacitance] @c.xint.xc3_5.c1[capacitance] @c.xint.xc3_6.c1[capacitance] @c.xint.xc3_7.c1[capacitance] @c.xint.xc4_0.c1[capacitance] @c.xint.xc4_1.c1[capacitance] @c.xint.xc4_2.c1[capacitance] @c.xint.xc4_3.c1[capacitance] @c.xint.xc4_4.c1[capacitance] @c.xint.xc4_5.c1[capacitance] @c.xint.xc4_6.c1[capacitance] @c.xint.xc4_7.c1[capacitance] @c.xint.xc4_8.c1[capacitance] @c.xint.xc4_9.c1[capacitance] @c.xint.xc4_10.c1[capacitance] @c.xint.xc4_11.c1[capacitance] @c.xint.xc4_12.c1[capacitance] @c.xint.xc4_13.c1[capacitance] @c.xint.xc4_14.c1[capacitance] @c.xint.xc4_15.c1[capacitance] )
.endc
