* STAND-IN PATHS
* Each current is its settled value times one shape: 1.5 for the first 1 us after
* the enable, 1.0 to the enable's fall, then 0.3 for 0.1 us. Against the settled
* value, the on window carries 0.495 us and the off window 0.038 us of current.
* The deck sets on_31, off_31, on_1, off_1, drift (MAIN_P moves by it over the
* last 6 us of code 1) and sum_shift (SUM against VREF).
.param tap_n_31=0.7u elec_n_31=92.3u tap_p_31=0.72u elec_p_31=92u
.param tap_n_1=22n elec_n_1=2.978u tap_p_1=23n elec_p_1=2.95u

.subckt shape_source n value_31=1 value_1=1
ishape 0 n pwl(0 0
+ {on_31} 0 {on_31+10n} {1.5*value_31} {on_31+1u} {1.5*value_31} {on_31+1.01u} {value_31}
+ {off_31} {value_31} {off_31+10n} {0.3*value_31} {off_31+0.11u} {0.3*value_31} {off_31+0.12u} 0
+ {on_1} 0 {on_1+10n} {1.5*value_1} {on_1+1u} {1.5*value_1} {on_1+1.01u} {value_1}
+ {off_1} {value_1} {off_1+10n} {0.3*value_1} {off_1+0.11u} {0.3*value_1} {off_1+0.12u} 0)
.ends

xtn sn shape_source value_31={tap_n_31} value_1={tap_n_1}
vmsn sn 0 0
xen en shape_source value_31={elec_n_31} value_1={elec_n_1}
vmen en 0 0
xtp sp shape_source value_31={tap_p_31} value_1={tap_p_1}
vmsp sp 0 0
xep ep shape_source value_31={elec_p_31} value_1={elec_p_1}
vmep ep 0 0

* OFFSETS
* TAP_N - MAIN_N is +0.3 mV and TAP_P - MAIN_P is -0.2 mV.
vtapn tapn 0 0.4
vmainn mainn 0 0.3997
vtapp tapp 0 2.45
vmainp mainp 0 pwl(0 2.4502 {off_1-6u} 2.4502 {off_1} {2.4502+drift})
vvref vref 0 1.45
vsum sum 0 {1.45+sum_shift}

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
