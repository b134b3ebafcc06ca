splitter_p tap share of one full-scale sourcing phase
.include circuits/bias.spice
.include circuits/dac_p.spice
.include circuits/booster_p.spice
.include circuits/integrator.spice
.param tenable=5u tdisable=105u tstop=125u

* SUPPLY, CODE 31, TRIM 16
vsup vdd 0 {vdd}
vens ens 0 pwl(0 0 {tenable} 0 {tenable+5n} {vdd} {tdisable} {vdd} {tdisable+5n} 0)
ren ens en 500
vhigh high_src 0 {vdd}
rbit high_src bit 1k
rtrim_hi high_src trim_hi 1k
rreset high_src reset 1k
rtrim_lo trim_lo 0 1k

* BIAS
* IREF is a 3 uA sink with 20 MOhm across it. Outputs that no block here uses
* are loaded near their working level.
iref iref 0 3u
rirefp iref 0 20meg
xbias vdd 0 iref idacn idacp ibstn ibstp iint icmp imon irepn irepp bias
ridacn idacn 0 200k
rirepn irepn 0 200k
ribstn vdd ibstn 200k
ricmp icmp 0 200k
rimon imon 0 200k

* SUM
* The integrator is held in reset, so SUM stays at VREF while the tap feeds it.
vref vref_src 0 {vdd/2}
rref vref_src vref 20
xint vdd 0 vref sum out reset bit bit bit bit bit iint integrator
vmtap sum_tap sum 0
xwsum sum 0 cparasitic c=150f
xwout out 0 cparasitic c=100f

* SOURCE PATH
xdac vdd 0 com idacp en bit bit bit bit bit dac_p
xsplit vdd 0 com tap main sum_tap en irepp trim_lo trim_lo trim_lo trim_lo trim_hi splitter_p
xboost vdd 0 tap main elec en ibstp booster_p

* ELECTRODE
xwelec elec 0 cparasitic c=400f
vmelec elec electrode 0
rs electrode ch 8k
chelm ch vret 200n
rf ch vret 100meg
rret vret vref 0.1

.nodeset v(com)={vdd-0.45} v(tap)={vdd-0.45} v(main)={vdd-0.45}
.option method=gear reltol=1e-4 klu gshunt=1e-11
.csparam t_enable={tenable}
.csparam t_disable={tdisable}
.csparam t_stop={tstop}
.include benches/split_measure.inc
.end
