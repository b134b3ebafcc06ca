output compliance of both polarities at full scale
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
* The integrator is held in reset, so SUM stays at VREF while both taps drain into it.
VREF VREF 0 {vdd/2}
XINT VDD 0 VREF SUM OUT THIGH BIT BIT BIT BIT BIT IINT integrator
VMSN SUM SUMN 0
VMSP SUMP SUM 0

* ELECTRODE
* ELEC is held at VDD/2 while the paths settle, then stepped to its limit in eight steps of 5 us.
* Each step is read at the end of its hold, when the wiring no longer charges.
VELN ELN 0 PWL(0 {vdd/2} 20u {vdd/2}
+ 21u {vdd/2-1/8*(vdd/2-0.62)} 25u {vdd/2-1/8*(vdd/2-0.62)}
+ 26u {vdd/2-2/8*(vdd/2-0.62)} 30u {vdd/2-2/8*(vdd/2-0.62)}
+ 31u {vdd/2-3/8*(vdd/2-0.62)} 35u {vdd/2-3/8*(vdd/2-0.62)}
+ 36u {vdd/2-4/8*(vdd/2-0.62)} 40u {vdd/2-4/8*(vdd/2-0.62)}
+ 41u {vdd/2-5/8*(vdd/2-0.62)} 45u {vdd/2-5/8*(vdd/2-0.62)}
+ 46u {vdd/2-6/8*(vdd/2-0.62)} 50u {vdd/2-6/8*(vdd/2-0.62)}
+ 51u {vdd/2-7/8*(vdd/2-0.62)} 55u {vdd/2-7/8*(vdd/2-0.62)}
+ 56u {vdd/2-8/8*(vdd/2-0.62)} 60u {vdd/2-8/8*(vdd/2-0.62)})
VELP ELP 0 PWL(0 {vdd/2} 20u {vdd/2}
+ 21u {vdd/2+1/8*(vdd/2-0.68)} 25u {vdd/2+1/8*(vdd/2-0.68)}
+ 26u {vdd/2+2/8*(vdd/2-0.68)} 30u {vdd/2+2/8*(vdd/2-0.68)}
+ 31u {vdd/2+3/8*(vdd/2-0.68)} 35u {vdd/2+3/8*(vdd/2-0.68)}
+ 36u {vdd/2+4/8*(vdd/2-0.68)} 40u {vdd/2+4/8*(vdd/2-0.68)}
+ 41u {vdd/2+5/8*(vdd/2-0.68)} 45u {vdd/2+5/8*(vdd/2-0.68)}
+ 46u {vdd/2+6/8*(vdd/2-0.68)} 50u {vdd/2+6/8*(vdd/2-0.68)}
+ 51u {vdd/2+7/8*(vdd/2-0.68)} 55u {vdd/2+7/8*(vdd/2-0.68)}
+ 56u {vdd/2+8/8*(vdd/2-0.68)} 60u {vdd/2+8/8*(vdd/2-0.68)})
VMEN ELN ELECN 0
VMEP ELECP ELP 0

* SINK PATH
XDN VDD 0 COMN IDN EN BIT BIT BIT BIT BIT dac_n
XSN VDD 0 COMN TAPN MAINN SUMN EN IRN TLOW TLOW TLOW TLOW THIGH splitter_n
XBN VDD 0 TAPN MAINN ELECN EN IBN booster_n

* SOURCE PATH
XDP VDD 0 COMP IDP EN BIT BIT BIT BIT BIT dac_p
XSP VDD 0 COMP TAPP MAINP SUMP EN IRP TLOW TLOW TLOW TLOW THIGH splitter_p
XBP VDD 0 TAPP MAINP ELECP EN IBP booster_p

* CONVERGENCE
* The off trim stacks leave nodes held only by leakage, which the shunt makes solvable.
.nodeset v(COMN)=0.4 v(TAPN)=0.4 v(MAINN)=0.4 v(COMP)={vdd-0.45} v(TAPP)={vdd-0.45} v(MAINP)={vdd-0.45}
.option method=gear reltol=1e-4 klu gshunt=1e-11

.include benches/compliance_measure.inc
.end
