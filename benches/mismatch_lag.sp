integrator lag of the source path at codes 1 and 31, mid trim
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include circuits/bias.spice
.include circuits/dac_n.spice
.include circuits/dac_p.spice
.include circuits/splitter_n.spice
.include circuits/splitter_p.spice
.include circuits/booster_n.spice
.include circuits/booster_p.spice
.include circuits/integrator.spice
.param vdd=2.9
.temp 27

* SCHEDULE
* The integrator integrates the source path alone from lag_on_31 at code 31 and from
* lag_on_1 at code 1, each 4 steps long. At code 31 the reset opens 1 us ahead. At code 1
* it opens 2 us after the code changes and 16 us ahead, because SUM returns to VREF through
* the 75 pF of unselected units with a time constant of about 4 us, and the record would
* carry that drift into the lag.
.param lag_on_31=14u lag_step_31=1u lag_on_1=38u lag_step_1=4u
.param lag_off_31={lag_on_31+4*lag_step_31}
.csparam lag_on_31={lag_on_31}
.csparam lag_step_31={lag_step_31}
.csparam lag_on_1={lag_on_1}
.csparam lag_step_1={lag_step_1}

* SUPPLY, CODE AND TRIM 16
* The rails ramp up from 0 V at code 31 with both paths off and the reset closed, where
* the reset loop settles fastest. The sink path stays off and loads SUM as in the channel.
VDD VDD 0 pwl(0 0 1u {vdd})
VEN ENS 0 0
REN ENS EN 1k
VENP ENPS 0 pwl(0 0 {lag_on_31} 0 {lag_on_31+50n} {vdd} {lag_off_31} {vdd} {lag_off_31+50n} 0
+ {lag_on_1} 0 {lag_on_1+50n} {vdd})
RENP ENPS ENP 1k
VLSB LSBS 0 pwl(0 0 1u {vdd})
RLSB LSBS LSB 1k
VUPPER UPPERS 0 pwl(0 0 1u {vdd} {lag_off_31+2u} {vdd} {lag_off_31+2.01u} 0)
RUPPER UPPERS UPPER 1k
VTL TLOWS 0 0
RTL TLOWS TLOW 1k
VTH THIGHS 0 pwl(0 0 1u {vdd})
RTH THIGHS THIGH 1k
VRST RSTS 0 pwl(0 0 1u {vdd} {lag_on_31-1u} {vdd} {lag_on_31-0.95u} 0
+ {lag_off_31} 0 {lag_off_31+50n} {vdd} {lag_off_31+4u} {vdd} {lag_off_31+4.05u} 0)
RRST RSTS RST 1k

* BIAS
IREF IREF_PIN 0 pwl(0 0 1u 3u)
RIREF IREF_PIN 0 20meg
XBIAS VDD 0 IREF_PIN IDN IDP IBN IBP IINT ICMP IMON IRN IRP bias
RCMP ICMP 0 200k  ; comparator input
RMON IMON 0 200k  ; supply monitor input

* SUM
VREF VREF_SRC 0 pwl(0 0 1u {vdd/2})
RREF VREF_SRC VREF 20
XINT VDD 0 VREF SUM OUT RST LSB UPPER UPPER UPPER UPPER IINT integrator
VMSN SUM SUMN 0
VMSP SUMP SUM 0

* ELECTRODES
* Each path drives its own R_S into VREF, which stands for C_H at the start of the phase.
VMEN ELECN_RS ELECN 0
RSN ELECN_RS VREF 8k
VMEP ELECP ELECP_RS 0
RSP ELECP_RS VREF 8k

* SINK PATH
XDN VDD 0 COMN IDN EN LSB UPPER UPPER UPPER UPPER dac_n
XSN VDD 0 COMN TAPN MAINN SUMN EN IRN TLOW TLOW TLOW TLOW THIGH splitter_n
XBN VDD 0 TAPN MAINN ELECN EN IBN booster_n

* SOURCE PATH
XDP VDD 0 COMP IDP ENP LSB UPPER UPPER UPPER UPPER dac_p
XSP VDD 0 COMP TAPP MAINP SUMP ENP IRP TLOW TLOW TLOW TLOW THIGH splitter_p
XBP VDD 0 TAPP MAINP ELECP ENP IBP booster_p

* SOLVER
* The off trim stacks leave nodes held only by leakage, which the shunt makes solvable.
.option method=gear reltol=1e-4 klu gshunt=1e-11

* The run folder holds the array's unit list for the netlist in use.
.include array_units.inc
.include benches/mismatch_lag_measure.inc
.end
