output paths of both polarities at codes 31 and 1, mid trim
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
* Both paths are on from on_31 to off_31 at code 31 and from on_1 to off_1 at code 1.
* Each enable follows 10 us of idle, so the DAC bias lines settle as they do between cycles.
.param on_31=10u off_31=22u on_1=32u off_1=56u
.csparam on_31={on_31}
.csparam off_31={off_31}
.csparam on_1={on_1}
.csparam off_1={off_1}

* SUPPLY, CODE AND TRIM 16
* The rails ramp up from 0 V with both paths off, so the run starts from a trivial
* operating point. B0 stays high and UPPER carries B1 to B4.
VDD VDD 0 pwl(0 0 1u {vdd})
VEN ENS 0 pwl(0 0 {on_31} 0 {on_31+50n} {vdd} {off_31} {vdd} {off_31+50n} 0
+ {on_1} 0 {on_1+50n} {vdd} {off_1} {vdd} {off_1+50n} 0)
REN ENS EN 1k
VLSB LSBS 0 pwl(0 0 1u {vdd})
RLSB LSBS LSB 1k
VUPPER UPPERS 0 pwl(0 0 1u {vdd} {off_31+2u} {vdd} {off_31+2.01u} 0)
RUPPER UPPERS UPPER 1k
VTL TLOWS 0 0
RTL TLOWS TLOW 1k
VTH THIGHS 0 pwl(0 0 1u {vdd})
RTH THIGHS THIGH 1k

* BIAS
IREF IREF_PIN 0 pwl(0 0 1u 3u)
RIREF IREF_PIN 0 20meg
XBIAS VDD 0 IREF_PIN IDN IDP IBN IBP IINT ICMP IMON IRN IRP bias
RCMP ICMP 0 200k  ; comparator input
RMON IMON 0 200k  ; supply monitor input

* SUM
* The integrator is held in reset, so SUM stays at VREF while both taps drain into it.
VREF VREF_SRC 0 pwl(0 0 1u {vdd/2})
RREF VREF_SRC VREF 20
XINT VDD 0 VREF SUM OUT THIGH LSB UPPER UPPER UPPER UPPER IINT integrator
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
XDP VDD 0 COMP IDP EN LSB UPPER UPPER UPPER UPPER dac_p
XSP VDD 0 COMP TAPP MAINP SUMP EN IRP TLOW TLOW TLOW TLOW THIGH splitter_p
XBP VDD 0 TAPP MAINP ELECP EN IBP booster_p

* SOLVER
* The off trim stacks leave nodes held only by leakage, which the shunt makes solvable.
.option method=gear reltol=1e-4 klu gshunt=1e-11

* The run folder holds the array's unit list for the netlist in use.
.include array_units.inc
.include benches/mismatch_paths_measure.inc
.end
