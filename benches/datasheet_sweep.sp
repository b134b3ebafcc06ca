output current of both polarities at full scale against electrode voltage, out to the rails
.include circuits/bias.spice
.include circuits/dac_n.spice
.include circuits/dac_p.spice
.include circuits/splitter_n.spice
.include circuits/splitter_p.spice
.include circuits/booster_n.spice
.include circuits/booster_p.spice
.include circuits/integrator.spice

* SUPPLY, CODE 31, TRIM 16
* Both paths start disabled, which gives a reliable operating point, and are enabled at 1 us.
VDD VDD 0 {vdd}
VENS ENS 0 PWL(0 0 1u 0 1.005u {vdd})
REN ENS EN 500
VBIT BIT 0 {vdd}
VTL TLOW 0 0
VTH THIGH 0 {vdd}

* BIAS
IREF IREF 0 3u
XBIAS VDD 0 IREF IDN IDP IBN IBP IINT ICMP IMON IRN IRP bias
RCMP ICMP 0 200k  ; comparator input
RMON IMON 0 200k  ; supply monitor input

* SUM
VREF VREF 0 {vdd/2}
XINT VDD 0 VREF SUM OUT THIGH BIT BIT BIT BIT BIT IINT integrator

* ELECTRODE
* ELEC is held at VDD/2 while the paths settle, then ramped to the rail in 80 us.
* At 21 mV/us the wiring's displacement current is far below the plotted resolution.
VELN ELN 0 PWL(0 {vdd/2} 20u {vdd/2} 100u 0)
VELP ELP 0 PWL(0 {vdd/2} 20u {vdd/2} 100u {vdd})
VMEN ELN ELECN 0
VMEP ELECP ELP 0

* SINK PATH
XDN VDD 0 COMN IDN EN BIT BIT BIT BIT BIT dac_n
XSN VDD 0 COMN TAPN MAINN SUM EN IRN TLOW TLOW TLOW TLOW THIGH splitter_n
XBN VDD 0 TAPN MAINN ELECN EN IBN booster_n

* SOURCE PATH
XDP VDD 0 COMP IDP EN BIT BIT BIT BIT BIT dac_p
XSP VDD 0 COMP TAPP MAINP SUM EN IRP TLOW TLOW TLOW TLOW THIGH splitter_p
XBP VDD 0 TAPP MAINP ELECP EN IBP booster_p

* CONVERGENCE
.nodeset v(COMN)=0.4 v(TAPN)=0.4 v(MAINN)=0.4 v(COMP)={vdd-0.45} v(TAPP)={vdd-0.45} v(MAINP)={vdd-0.45}
.option method=gear reltol=1e-4 klu gshunt=1e-11

.control
save v(eln) v(elp) i(VMEN) i(VMEP)
tran 20n 100u 20u

* SWEEP
* Columns: time, ELEC of the sink path, its current, then the same for the source path.
wrdata sweep.dat v(eln) i(VMEN) v(elp) i(VMEP)
let points = length(time)
echo "sweep_points = $&points"
.endc
.end
