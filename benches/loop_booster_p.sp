booster_p loop gain at full scale and code 1
.include circuits/bias.spice
.include circuits/dac_p.spice
.include circuits/splitter_p.spice
.include circuits/integrator.spice

* SUPPLY, CODE, TRIM 16
* B0 stays high and UPPER carries B1 to B4, so the code is 31 or 1.
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
REN high en 1k
RLSB high lsb 1k
VUPPER upper_src 0 {vdd}
RUPPER upper_src upper 1k
RTH high thigh 1k
RTL tlow 0 1k

* BIAS
* Outputs that no block here uses are loaded near their working level.
IREF iref 0 3u
RIREF iref 0 20meg
XBIAS vdd 0 iref idn idp ibn ibp iint icmp imon irn irp bias
RIDN idn 0 200k
RIBN vdd ibn 200k
RIRN irn 0 200k
RCMP icmp 0 200k
RMON imon 0 200k

* SUM AND ELECTRODE
* The integrator is held in reset, which gives SUM a DC path. The electrode sits at VREF through R_S.
VREF vref_src 0 {vdd/2}
RREF vref_src vref 20
XINT vdd 0 vref sum out thigh lsb upper upper upper upper iint integrator
RS elec vref 8k

* SOURCE PATH
XDAC vdd 0 com idp en lsb upper upper upper upper dac_p
XSPLIT vdd 0 com tap main sum en irp tlow tlow tlow tlow thigh splitter_p
XBOOST vdd 0 btap main elec en ibp booster_p

* LOOP INJECTION
VINJ btap tap DC 0 AC 1
IINJ 0 main DC 0 AC 0

* CONVERGENCE
* Nodesets at the settled operating point at ff, 70 C, 2.9 V (note "Booster stability bench at
* ff, 70 C, 2.9 V"). The shunt keeps the off trim stacks solvable.
.nodeset v(com)={vdd-0.34} v(tap)={vdd-0.5} v(main)={vdd-0.5} v(xboost.out)={vdd-1.42}
.nodeset v(xboost.x)={vdd-1.0} v(xboost.d)={vdd-1.0} v(xboost.t)={vdd-1.34} v(sum)={vdd/2} v(out)={vdd/2}
.option method=gear reltol=1e-4 klu gshunt=1e-11

.include benches/loop_measure.inc
.end
